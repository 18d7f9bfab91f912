* Amarail top level
.subckt amarail VDDA VSSA VDDD INP INN OUT IBIAS TBUS LADDER_EN TAP0 TAP1 TAP2 PIN_OFF FB_EN
+ BUS_OUT BUS_IN NONLY PONLY

xmux VDDA VSSA VDDD vbn INP INN OUT TBUS inp_int inn_int nonly_hv nonly_hv_b ponly_hv ponly_hv_b
+ LADDER_EN TAP0 TAP1 TAP2 PIN_OFF FB_EN BUS_OUT BUS_IN NONLY PONLY test_mux

xbias VDDA VSSA IBIAS vbn vbnc vbp vbpc vsw iref_sq iabp iabn bias

xin VDDA VSSA inp_int inn_int dnp dnm dpp dpm vbn vbnc vbp vbpc vsw iref_sq
+ nonly_hv nonly_hv_b ponly_hv ponly_hv_b input_stage

* MCP, MCN are the fold nodes and VABP, VABN the stack nodes, so those ports share nets
xsum VDDA VSSA dnp dnm dpp dpm vbn vbnc vbp vbpc iabp iabn gp gn dnp dpp summing_stage

xout VDDA VSSA gp gn OUT dnp dpp iabp iabn iabp iabn output_stage

* Wire loads between blocks
xcw1 vbn VSSA cparasitic c=100f
xcw2 vbp VSSA cparasitic c=100f
xcw3 vbnc VSSA cparasitic c=60f
xcw4 vbpc VSSA cparasitic c=60f
xcw5 dnp VSSA cparasitic c=15f
xcw6 dnm VSSA cparasitic c=15f
xcw7 dpp VSSA cparasitic c=15f
xcw8 dpm VSSA cparasitic c=15f
xcw9 OUT VSSA cparasitic c=50f
.ends amarail
