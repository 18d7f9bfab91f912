* Amarail folded-cascode summing stage with floating class-AB control
.subckt summing_stage VDDA VSSA DNP DNM DPP DPM VBN VBNC VBP VBPC VABP VABN GP GN MCP MCN

* top mirror, gate taken from the mirror branch
* W/L = 60 keeps VDSAT near 0.22 V at 60 uA. The gate area sets the mirror's
* pole, which sits near the UGF: at 160u/4u the loop had 57.8 degrees at
* ff_hot. At 2 um the loop had 70 degrees, but the mirror's mismatch took the
* offset's 3 sigma to 7.0 mV, so L is 3 um (62 degrees and 4.9 mV).
xm1 DNM MT VDDA VDDA sg13_hv_pmos w=180u l=3u ng=18
xm2 DNP MT VDDA VDDA sg13_hv_pmos w=180u l=3u ng=18

* top cascodes
* Wide for a low VDSAT, since GP sits only 0.63 V below VDDA at ff_hot with
* the output sinking. VBPC puts DNP where xm2 at 60 uA and xm4 at 20 uA both
* keep about 60 mV above VDSAT.
xm3 MT VBPC DNM VDDA sg13_hv_pmos w=120u l=2u ng=12
xm4 GP VBPC DNP VDDA sg13_hv_pmos w=120u l=2u ng=12

* floating current source, mirror branch
* Same devices as the class-AB pair below, so both branches see the same
* stack. xm6 carries most of the branch current here and xm5 little (31 uA
* and 3.5 uA at tt, mid-supply), because VABP is set by the output branch's
* stack.
xm5 MB VABP MT VDDA sg13_hv_pmos w=60u l=1u ng=6
xm6 MT VABN MB VSSA sg13_hv_nmos w=30u l=1u ng=6

* class-AB control, output branch
* twice the stack devices, so 20 uA each gives the stack voltage.
* Wide devices keep the quiescent current from following the branch current.
xm7 GN VABP GP VDDA sg13_hv_pmos w=60u l=1u ng=6
xm8 GP VABN GN VSSA sg13_hv_nmos w=30u l=1u ng=6

* bottom cascodes
* wide for a low VDSAT above the folding sources. GN falls to 0.61 V at
* ff_hot, so this pair and the sources below must fit inside the output
* NMOS's VGS.
xm9 MB VBNC DPM VSSA sg13_hv_nmos w=80u l=2u ng=8
xm10 GN VBNC DPP VSSA sg13_hv_nmos w=80u l=2u ng=8

* bottom sources
* 40 uA each at half the unit's current density, for a low VDSAT, and long
* for offset. On VBN they would carry 80 uA.
xm11 DPM VBNF VSSA VSSA sg13_hv_nmos w=320u l=20u ng=32
xm12 DPP VBNF VSSA VSSA sg13_hv_nmos w=320u l=20u ng=32

* bottom source gate line
* 5 uA from half a VBP unit into an eighth of a bottom source
xmfp VBNF VBP VDDA VDDA sg13_hv_pmos w=20u l=5u ng=2
xmfn VBNF VBNF VSSA VSSA sg13_hv_nmos w=40u l=20u ng=4

* Miller taps
* MCP and MCN are the output-branch fold nodes DNP and DPP, joined in the top
* level. Short rppd straps here made the operating point fail, because a short
* rppd saturates under the large voltages of the first Newton steps.

* wire loads
xcw1 MCP VSSA cparasitic c=20f
xcw2 MCN VSSA cparasitic c=20f
.ends
