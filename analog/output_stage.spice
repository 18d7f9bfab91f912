* Amarail class-AB output stage and its bias stacks
.subckt output_stage VDDA VSSA GP GN OUT MCP MCN IABP IABN VABP VABN

* output pair
* Twelve times the stack replicas, about 120 uA quiescent current. The output
* pole then sits high enough for Miller capacitors small enough to keep the
* loop UGF above 4 MHz with the capacitors at wcs (ff, 105 C, 3.6 V).
* Both see the full supply, so L is 0.5 um (P) and 0.6 um (N).
xm1 OUT GP VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=12
xm2 OUT GN VSSA VSSA sg13_hv_nmos w=48u l=0.6u ng=8

* Miller capacitors
* about 1.1 pF each, bottom plate on OUT
xc1 MCP OUT cap_cmim w=27u l=27u
xc2 MCN OUT cap_cmim w=27u l=27u

* PMOS bias stack
* one output finger, then half the class-AB PMOS
xm3 PS PS VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=1
xm4 IABP IABP PS VDDA sg13_hv_pmos w=30u l=1u ng=3
* IABP is VABP, joined in the top level

* NMOS bias stack
* one output finger, then half the class-AB NMOS
xm5 NS NS VSSA VSSA sg13_hv_nmos w=6u l=0.6u ng=1
xm6 IABN IABN NS VSSA sg13_hv_nmos w=15u l=1u ng=3
* IABN is VABN, joined in the top level

* short-circuit clamps
* With OUT shorted the loop drives GP to VSSA and the output PMOS sources
* 34 mA at ff, -40 C, 3.6 V. xcl1 follows VABN, two NMOS VGS up, and holds
* GP about one VGS above VSSA against the summing stage's 40 uA pull-down,
* which leaves 25 mA there. In a closed loop GP stays well above that floor,
* so the clamp is off and loads no gain node (no loop, THD or slew figure
* moved when it was added). xcl2 holds GN below VABP the same way.
xcl1 VDDA VABN GP VSSA sg13_hv_nmos w=5u l=1u ng=1
xcl2 VSSA VABP GN VDDA sg13_hv_pmos w=10u l=1u ng=1

* wire loads
xcw1 GP VSSA cparasitic c=30f
xcw2 GN VSSA cparasitic c=30f
xcw3 OUT VSSA cparasitic c=50f
.ends
