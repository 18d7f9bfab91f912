* Amarail folded-cascode summing stage with floating class-AB control
.subckt summing_stage VDDA VSSA DNP DNM DPP DPM VBN VBNC VBP VBPC VABP VABN GP GN MCP MCN

* top mirror, gate taken from the mirror branch
* 160u/4u keeps VDSAT near 0.2 V at 60 uA. L is 4 um rather than 10 um because
* the gate area of a 10 um mirror puts its pole near 3 MHz and costs 2 MHz of UGF.
xm1 DNM MT VDDA VDDA sg13_hv_pmos w=160u l=4u ng=16
xm2 DNP MT VDDA VDDA sg13_hv_pmos w=160u l=4u ng=16

* top cascodes
* wide for a low VDSAT, since GP sits only 0.6 V below VDDA at ff_hot
xm3 MT VBPC DNM VDDA sg13_hv_pmos w=80u l=2u ng=8
xm4 GP VBPC DNP VDDA sg13_hv_pmos w=80u l=2u ng=8

* floating current source, mirror branch
* Same devices as the class-AB pair below, so both branches see the same
* stack. xm6 carries the branch current here and xm5 is nearly off (34 uA and
* 0.6 uA at tt), because VABP is set by the output branch's stack.
xm5 MB VABP MT VDDA sg13_hv_pmos w=60u l=1u ng=6
xm6 MT VABN MB VSSA sg13_hv_nmos w=30u l=1u ng=6

* class-AB control, output branch
* twice the stack devices, so 20 uA each gives the stack voltage.
* Wide devices keep the quiescent current from following the branch current.
xm7 GN VABP GP VDDA sg13_hv_pmos w=60u l=1u ng=6
xm8 GP VABN GN VSSA sg13_hv_nmos w=30u l=1u ng=6

* bottom cascodes
* wide for a low VDSAT above the folding sources
xm9 MB VBNC DPM VSSA sg13_hv_nmos w=80u l=2u ng=8
xm10 GN VBNC DPP VSSA sg13_hv_nmos w=80u l=2u ng=8

* bottom sources
* 4x the VBN diode, 40 uA, long for offset
xm11 DPM VBN VSSA VSSA sg13_hv_nmos w=160u l=20u ng=16
xm12 DPP VBN VSSA VSSA sg13_hv_nmos w=160u l=20u ng=16

* Miller taps
* MCP and MCN are the output-branch fold nodes DNP and DPP, joined in the top
* level. Short rppd straps here made the operating point fail, because a short
* rppd saturates under the large voltages of the first Newton steps.

* wire loads
xcw1 MCP VSSA cparasitic c=20f
xcw2 MCN VSSA cparasitic c=20f
.ends
