* summing stage cut down to three devices
.subckt other A B
xm9 A B B B sg13_hv_nmos w=1u l=1u
.ends

.subckt summing_stage VDDA VSSA DN DP VB
* top source
xm1 DN VB VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2

XM2 DP VB
+ VSSA VSSA sg13_hv_nmos w=10u l=1u
xm3 DN VB DP VSSA sg13_hv_nmos w=10u l=1u
xcw1 DN VSSA cparasitic c=20f
.ends
