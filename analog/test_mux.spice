* Test multiplexer: level shifters, switch interlocks, tap ladder
.subckt test_mux VDDA VSSA VDDD INP INN OUT TBUS INP_INT INN_INT NONLY_HV NONLY_HV_B PONLY_HV PONLY_HV_B
+ LADDER_EN TAP0 TAP1 TAP2 PIN_OFF FB_EN BUS_OUT BUS_IN NONLY PONLY

* VDDD present detector
* vddd_low is latched high by xdet_pl until xdet_n pulls it down. The weak path through
* xdet_pd and xdet_pw lets it rise again when VDDD goes away and costs a few nA while
* VDDD is up. The MIM cap keeps it at VDDA while VDDA ramps with VDDD absent.
xdet_n vddd_low VDDD VSSA VSSA sg13_hv_nmos w=2u l=0.6u        $ wins over xdet_pl near VDDD = 0.8 V
xdet_pl vddd_low vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=10u   $ latch pull-up, weak
xdet_pd det_d det_d VDDA VDDA sg13_hv_pmos w=0.3u l=20u        $ drops one VT off the weak path
xdet_pw vddd_low VDDD det_d VDDA sg13_hv_pmos w=0.3u l=40u     $ weak path, long for nA
xdet_c VDDA vddd_low cap_cmim w=6u l=6u                        $ follows VDDA ramp
xdet_i0_n vddd_ok vddd_low VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xdet_i0_p vddd_ok vddd_low VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xdet_i1_n vddd_ok_b vddd_ok VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xdet_i1_p vddd_ok_b vddd_ok VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xdet_cok vddd_ok VSSA cap_cmim w=4u l=4u                       $ holds ok low at power-up

* Level shifters VDDD to VDDA
* The second input device has its gate on VDDD and its source on the input, so no VDDD
* inverter is needed. Each latch is held reset and its output forced low until vddd_ok.
* LADDER_EN
xls_ladder_en_na ls_ladder_en_a LADDER_EN VSSA VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_ladder_en_nb ls_ladder_en_b VDDD LADDER_EN VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_ladder_en_pa ls_ladder_en_a ls_ladder_en_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_ladder_en_pb ls_ladder_en_b ls_ladder_en_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_ladder_en_ra ls_ladder_en_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_ladder_en_rb ls_ladder_en_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_ladder_en_o_p0 ladder_en_s ls_ladder_en_a ls_ladder_en_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_ladder_en_o_p1 ls_ladder_en_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_ladder_en_o_n0 ladder_en_s ls_ladder_en_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_ladder_en_o_n1 ladder_en_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* TAP0
xls_tap0_na ls_tap0_a TAP0 VSSA VSSA sg13_hv_nmos w=2u l=0.6u  $ input, wide for VDDD = 1.08 V
xls_tap0_nb ls_tap0_b VDDD TAP0 VSSA sg13_hv_nmos w=2u l=0.6u  $ input, wide for VDDD = 1.08 V
xls_tap0_pa ls_tap0_a ls_tap0_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_tap0_pb ls_tap0_b ls_tap0_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_tap0_ra ls_tap0_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_tap0_rb ls_tap0_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_tap0_o_p0 tap0_s ls_tap0_a ls_tap0_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_tap0_o_p1 ls_tap0_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_tap0_o_n0 tap0_s ls_tap0_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_tap0_o_n1 tap0_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* TAP1
xls_tap1_na ls_tap1_a TAP1 VSSA VSSA sg13_hv_nmos w=2u l=0.6u  $ input, wide for VDDD = 1.08 V
xls_tap1_nb ls_tap1_b VDDD TAP1 VSSA sg13_hv_nmos w=2u l=0.6u  $ input, wide for VDDD = 1.08 V
xls_tap1_pa ls_tap1_a ls_tap1_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_tap1_pb ls_tap1_b ls_tap1_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_tap1_ra ls_tap1_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_tap1_rb ls_tap1_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_tap1_o_p0 tap1_s ls_tap1_a ls_tap1_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_tap1_o_p1 ls_tap1_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_tap1_o_n0 tap1_s ls_tap1_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_tap1_o_n1 tap1_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* TAP2
xls_tap2_na ls_tap2_a TAP2 VSSA VSSA sg13_hv_nmos w=2u l=0.6u  $ input, wide for VDDD = 1.08 V
xls_tap2_nb ls_tap2_b VDDD TAP2 VSSA sg13_hv_nmos w=2u l=0.6u  $ input, wide for VDDD = 1.08 V
xls_tap2_pa ls_tap2_a ls_tap2_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_tap2_pb ls_tap2_b ls_tap2_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_tap2_ra ls_tap2_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_tap2_rb ls_tap2_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_tap2_o_p0 tap2_s ls_tap2_a ls_tap2_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_tap2_o_p1 ls_tap2_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_tap2_o_n0 tap2_s ls_tap2_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_tap2_o_n1 tap2_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* PIN_OFF
xls_pin_off_na ls_pin_off_a PIN_OFF VSSA VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_pin_off_nb ls_pin_off_b VDDD PIN_OFF VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_pin_off_pa ls_pin_off_a ls_pin_off_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_pin_off_pb ls_pin_off_b ls_pin_off_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_pin_off_ra ls_pin_off_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_pin_off_rb ls_pin_off_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_pin_off_o_p0 pin_off_s ls_pin_off_a ls_pin_off_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_pin_off_o_p1 ls_pin_off_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_pin_off_o_n0 pin_off_s ls_pin_off_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_pin_off_o_n1 pin_off_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* FB_EN
xls_fb_en_na ls_fb_en_a FB_EN VSSA VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_fb_en_nb ls_fb_en_b VDDD FB_EN VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_fb_en_pa ls_fb_en_a ls_fb_en_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_fb_en_pb ls_fb_en_b ls_fb_en_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_fb_en_ra ls_fb_en_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_fb_en_rb ls_fb_en_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_fb_en_o_p0 fb_en_s ls_fb_en_a ls_fb_en_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_fb_en_o_p1 ls_fb_en_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_fb_en_o_n0 fb_en_s ls_fb_en_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_fb_en_o_n1 fb_en_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* BUS_OUT
xls_bus_out_na ls_bus_out_a BUS_OUT VSSA VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_bus_out_nb ls_bus_out_b VDDD BUS_OUT VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_bus_out_pa ls_bus_out_a ls_bus_out_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_bus_out_pb ls_bus_out_b ls_bus_out_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_bus_out_ra ls_bus_out_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_bus_out_rb ls_bus_out_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_bus_out_o_p0 bus_out_s ls_bus_out_a ls_bus_out_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_bus_out_o_p1 ls_bus_out_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_bus_out_o_n0 bus_out_s ls_bus_out_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_bus_out_o_n1 bus_out_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* BUS_IN
xls_bus_in_na ls_bus_in_a BUS_IN VSSA VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_bus_in_nb ls_bus_in_b VDDD BUS_IN VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_bus_in_pa ls_bus_in_a ls_bus_in_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_bus_in_pb ls_bus_in_b ls_bus_in_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_bus_in_ra ls_bus_in_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_bus_in_rb ls_bus_in_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_bus_in_o_p0 bus_in_s ls_bus_in_a ls_bus_in_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_bus_in_o_p1 ls_bus_in_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_bus_in_o_n0 bus_in_s ls_bus_in_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_bus_in_o_n1 bus_in_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* NONLY
xls_nonly_na ls_nonly_a NONLY VSSA VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_nonly_nb ls_nonly_b VDDD NONLY VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_nonly_pa ls_nonly_a ls_nonly_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_nonly_pb ls_nonly_b ls_nonly_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_nonly_ra ls_nonly_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_nonly_rb ls_nonly_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_nonly_o_p0 nonly_s ls_nonly_a ls_nonly_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_nonly_o_p1 ls_nonly_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_nonly_o_n0 nonly_s ls_nonly_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_nonly_o_n1 nonly_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
* PONLY
xls_ponly_na ls_ponly_a PONLY VSSA VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_ponly_nb ls_ponly_b VDDD PONLY VSSA sg13_hv_nmos w=2u l=0.6u $ input, wide for VDDD = 1.08 V
xls_ponly_pa ls_ponly_a ls_ponly_b VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_ponly_pb ls_ponly_b ls_ponly_a VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ latch, weak
xls_ponly_ra ls_ponly_a vddd_ok VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ reset
xls_ponly_rb ls_ponly_b vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.3u l=0.6u $ reset
xls_ponly_o_p0 ponly_s ls_ponly_a ls_ponly_o_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_ponly_o_p1 ls_ponly_o_1 vddd_ok_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xls_ponly_o_n0 ponly_s ls_ponly_a VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xls_ponly_o_n1 ponly_s vddd_ok_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic

* Complements
xinv_ladder_en_n ladder_en_sb ladder_en_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xinv_ladder_en_p ladder_en_sb ladder_en_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xinv_tap1_n tap1_sb tap1_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xinv_tap1_p tap1_sb tap1_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xinv_tap2_n tap2_sb tap2_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xinv_tap2_p tap2_sb tap2_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xinv_pin_off_n pin_off_sb pin_off_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xinv_pin_off_p pin_off_sb pin_off_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xinv_bus_out_n bus_out_sb bus_out_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xinv_bus_out_p bus_out_sb bus_out_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xinv_bus_in_n bus_in_sb bus_in_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xinv_bus_in_p bus_in_sb bus_in_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xinv_nonly_n nonly_sb nonly_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xinv_nonly_p nonly_sb nonly_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic

* Ladder enable
xlad_buf_n ladder_en_g ladder_en_sb VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xlad_buf_p ladder_en_g ladder_en_sb VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xlad_p ladder22 ladder_en_sb VDDA VDDA sg13_hv_pmos w=40u l=0.5u ng=8 $ switch, about 60 Ohm
xlad_n ladder0 ladder_en_g VSSA VSSA sg13_hv_nmos w=20u l=0.6u ng=4 $ switch, about 60 Ohm

* Ladder, 22 units of 1.5 kOhm
xrl0 ladder0 ladder1 VSSA rppd w=2u l=11.34u                   $ l trimmed for end resistance
xrl1 ladder1 ladder2 VSSA rppd w=2u l=11.34u                  
xrl2 ladder2 ladder3 VSSA rppd w=2u l=11.34u                  
xrl3 ladder3 ladder4 VSSA rppd w=2u l=11.34u                  
xrl4 ladder4 ladder5 VSSA rppd w=2u l=11.34u                  
xrl5 ladder5 ladder6 VSSA rppd w=2u l=11.34u                  
xrl6 ladder6 ladder7 VSSA rppd w=2u l=11.34u                  
xrl7 ladder7 ladder8 VSSA rppd w=2u l=11.34u                  
xrl8 ladder8 ladder9 VSSA rppd w=2u l=11.34u                  
xrl9 ladder9 ladder10 VSSA rppd w=2u l=11.34u                 
xrl10 ladder10 ladder11 VSSA rppd w=2u l=11.34u               
xrl11 ladder11 ladder12 VSSA rppd w=2u l=11.34u               
xrl12 ladder12 ladder13 VSSA rppd w=2u l=11.34u               
xrl13 ladder13 ladder14 VSSA rppd w=2u l=11.34u               
xrl14 ladder14 ladder15 VSSA rppd w=2u l=11.34u               
xrl15 ladder15 ladder16 VSSA rppd w=2u l=11.34u               
xrl16 ladder16 ladder17 VSSA rppd w=2u l=11.34u               
xrl17 ladder17 ladder18 VSSA rppd w=2u l=11.34u               
xrl18 ladder18 ladder19 VSSA rppd w=2u l=11.34u               
xrl19 ladder19 ladder20 VSSA rppd w=2u l=11.34u               
xrl20 ladder20 ladder21 VSSA rppd w=2u l=11.34u               
xrl21 ladder21 ladder22 VSSA rppd w=2u l=11.34u               
xcw_ladder2 ladder2 VSSA cparasitic c=15f
xcw_ladder11 ladder11 VSSA cparasitic c=15f
xcw_ladder20 ladder20 VSSA cparasitic c=15f

* Tap and feedback requests, higher tap wins
xt2_req_n0 t2_req_b tap2_s t2_req_1 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt2_req_n1 t2_req_1 pin_off_s VSSA VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt2_req_p0 t2_req_b tap2_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xt2_req_p1 t2_req_b pin_off_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xt1_req_n0 t1_req_b tap1_s t1_req_1 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt1_req_n1 t1_req_1 pin_off_s t1_req_2 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt1_req_n2 t1_req_2 tap2_sb VSSA VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt1_req_p0 t1_req_b tap1_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xt1_req_p1 t1_req_b pin_off_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xt1_req_p2 t1_req_b tap2_sb VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xt0_req_n0 t0_req_b tap0_s t0_req_1 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt0_req_n1 t0_req_1 pin_off_s t0_req_2 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt0_req_n2 t0_req_2 tap1_sb t0_req_3 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt0_req_n3 t0_req_3 tap2_sb VSSA VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xt0_req_p0 t0_req_b tap0_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xt0_req_p1 t0_req_b pin_off_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xt0_req_p2 t0_req_b tap1_sb VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xt0_req_p3 t0_req_b tap2_sb VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xfb_req_n0 fb_req_b fb_en_s fb_req_1 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xfb_req_n1 fb_req_1 pin_off_s VSSA VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xfb_req_p0 fb_req_b fb_en_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xfb_req_p1 fb_req_b pin_off_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic

* Tap and feedback gates close only once the pin gates and the other taps are open
xt0_on_p0 t0_on t0_req_b t0_on_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt0_on_p1 t0_on_1 pin_busy t0_on_2 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt0_on_p2 t0_on_2 t1_gn t0_on_3 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt0_on_p3 t0_on_3 t2_gn VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u   $ logic
xt0_on_n0 t0_on t0_req_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u  $ logic
xt0_on_n1 t0_on pin_busy VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u  $ logic
xt0_on_n2 t0_on t1_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xt0_on_n3 t0_on t2_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xt1_on_p0 t1_on t1_req_b t1_on_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt1_on_p1 t1_on_1 pin_busy t1_on_2 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt1_on_p2 t1_on_2 t0_gn t1_on_3 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt1_on_p3 t1_on_3 t2_gn VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u   $ logic
xt1_on_n0 t1_on t1_req_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u  $ logic
xt1_on_n1 t1_on pin_busy VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u  $ logic
xt1_on_n2 t1_on t0_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xt1_on_n3 t1_on t2_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xt2_on_p0 t2_on t2_req_b t2_on_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt2_on_p1 t2_on_1 pin_busy t2_on_2 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt2_on_p2 t2_on_2 t0_gn t2_on_3 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xt2_on_p3 t2_on_3 t1_gn VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u   $ logic
xt2_on_n0 t2_on t2_req_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u  $ logic
xt2_on_n1 t2_on pin_busy VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u  $ logic
xt2_on_n2 t2_on t0_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xt2_on_n3 t2_on t1_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xfb_on_p0 fb_on fb_req_b fb_on_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xfb_on_p1 fb_on_1 pin_busy VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xfb_on_n0 fb_on fb_req_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u  $ logic
xfb_on_n1 fb_on pin_busy VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u  $ logic
xt0_dp_n t0_gp t0_on VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xt0_dp_p t0_gp t0_on VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xt0_dn_n t0_gn t0_gp VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xt0_dn_p t0_gn t0_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xt1_dp_n t1_gp t1_on VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xt1_dp_p t1_gp t1_on VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xt1_dn_n t1_gn t1_gp VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xt1_dn_p t1_gn t1_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xt2_dp_n t2_gp t2_on VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xt2_dp_p t2_gp t2_on VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xt2_dn_n t2_gn t2_gp VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xt2_dn_p t2_gn t2_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xfb_dp_n fb_gp fb_on VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xfb_dp_p fb_gp fb_on VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xfb_dn_n fb_gn fb_gp VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xfb_dn_p fb_gn fb_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic

* Pin gates
* A small soft gate closes first and brings INP_INT/INN_INT to the pin through about
* 100 kOhm, so the charge left by a tap or OUT is not dumped into the source. The main
* gate follows after the delay stage. Both open at once.
xpin_req_p0 pin_req pin_off_s pin_req_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xpin_req_p1 pin_req_1 tap0_s pin_req_2 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xpin_req_p2 pin_req_2 tap1_s pin_req_3 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xpin_req_p3 pin_req_3 tap2_s pin_req_4 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xpin_req_p4 pin_req_4 fb_en_s VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xpin_req_n0 pin_req pin_off_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xpin_req_n1 pin_req tap0_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xpin_req_n2 pin_req tap1_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xpin_req_n3 pin_req tap2_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xpin_req_n4 pin_req fb_en_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xsw_none_p0 sw_none t0_gn sw_none_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xsw_none_p1 sw_none_1 t1_gn sw_none_2 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xsw_none_p2 sw_none_2 t2_gn sw_none_3 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xsw_none_p3 sw_none_3 fb_gn VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xsw_none_n0 sw_none t0_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xsw_none_n1 sw_none t1_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xsw_none_n2 sw_none t2_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xsw_none_n3 sw_none fb_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xsoft_n0 soft_gp pin_req soft_1 VSSA sg13_hv_nmos w=1u l=0.6u  $ logic
xsoft_n1 soft_1 sw_none VSSA VSSA sg13_hv_nmos w=1u l=0.6u     $ logic
xsoft_p0 soft_gp pin_req VDDA VDDA sg13_hv_pmos w=1u l=0.5u    $ logic
xsoft_p1 soft_gp sw_none VDDA VDDA sg13_hv_pmos w=1u l=0.5u    $ logic
xsoft_dn_n soft_gn soft_gp VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xsoft_dn_p soft_gn soft_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xdly_n pin_dly_b soft_gn VSSA VSSA sg13_hv_nmos w=0.3u l=20u   $ delay, weak pull-down
xdly_p pin_dly_b soft_gn VDDA VDDA sg13_hv_pmos w=1u l=0.5u    $ delay, fast reset
xdly_c pin_dly_b VSSA cap_cmim w=6u l=6u                       $ delay
xdly_i_n pin_dly pin_dly_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xdly_i_p pin_dly pin_dly_b VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xmain_n0 main_b soft_gn main_1 VSSA sg13_hv_nmos w=1u l=0.6u   $ logic
xmain_n1 main_1 pin_dly VSSA VSSA sg13_hv_nmos w=1u l=0.6u     $ logic
xmain_p0 main_b soft_gn VDDA VDDA sg13_hv_pmos w=1u l=0.5u     $ logic
xmain_p1 main_b pin_dly VDDA VDDA sg13_hv_pmos w=1u l=0.5u     $ logic
xmain_i_n main main_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xmain_i_p main main_b VDDA VDDA sg13_hv_pmos w=1u l=0.5u       $ logic
xpin_dp_n pin_gp main VSSA VSSA sg13_hv_nmos w=1u l=0.6u       $ driver
xpin_dp_p pin_gp main VDDA VDDA sg13_hv_pmos w=4u l=0.5u       $ driver
xpin_dn_n pin_gn main_b VSSA VSSA sg13_hv_nmos w=2u l=0.6u     $ driver
xpin_dn_p pin_gn main_b VDDA VDDA sg13_hv_pmos w=2u l=0.5u     $ driver
xsoft_chk_n soft_open soft_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xsoft_chk_p soft_open soft_gn VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xpin_chk_n pin_open pin_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xpin_chk_p pin_open pin_gn VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xbusy_n0 pin_busy soft_open busy_1 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xbusy_n1 busy_1 soft_gp busy_2 VSSA sg13_hv_nmos w=1u l=0.6u   $ logic
xbusy_n2 busy_2 pin_open busy_3 VSSA sg13_hv_nmos w=1u l=0.6u  $ logic
xbusy_n3 busy_3 pin_gp VSSA VSSA sg13_hv_nmos w=1u l=0.6u      $ logic
xbusy_p0 pin_busy soft_open VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xbusy_p1 pin_busy soft_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u   $ logic
xbusy_p2 pin_busy pin_open VDDA VDDA sg13_hv_pmos w=1u l=0.5u  $ logic
xbusy_p3 pin_busy pin_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u    $ logic

* Switches
xsw_inp_n INP pin_gn INP_INT VSSA sg13_hv_nmos w=20u l=0.6u ng=4 $ pin gate, about 300 Ohm
xsw_inp_p INP pin_gp INP_INT VDDA sg13_hv_pmos w=40u l=0.5u ng=8 $ pin gate, about 300 Ohm
xsw_inn_n INN pin_gn INN_INT VSSA sg13_hv_nmos w=20u l=0.6u ng=4 $ pin gate, about 300 Ohm
xsw_inn_p INN pin_gp INN_INT VDDA sg13_hv_pmos w=40u l=0.5u ng=8 $ pin gate, about 300 Ohm
xsw_inp_soft_n INP soft_gn INP_INT VSSA sg13_hv_nmos w=0.3u l=8u $ soft gate, limits current
xsw_inp_soft_p INP soft_gp INP_INT VDDA sg13_hv_pmos w=0.3u l=4u $ soft gate, limits current
xsw_inn_soft_n INN soft_gn INN_INT VSSA sg13_hv_nmos w=0.3u l=8u $ soft gate, limits current
xsw_inn_soft_p INN soft_gp INN_INT VDDA sg13_hv_pmos w=0.3u l=4u $ soft gate, limits current
xsw_tap0_n ladder2 t0_gn INP_INT VSSA sg13_hv_nmos w=2u l=0.6u $ few kOhm
xsw_tap0_p ladder2 t0_gp INP_INT VDDA sg13_hv_pmos w=4u l=0.5u $ few kOhm
xsw_tap1_n ladder11 t1_gn INP_INT VSSA sg13_hv_nmos w=2u l=0.6u $ few kOhm
xsw_tap1_p ladder11 t1_gp INP_INT VDDA sg13_hv_pmos w=4u l=0.5u $ few kOhm
xsw_tap2_n ladder20 t2_gn INP_INT VSSA sg13_hv_nmos w=2u l=0.6u $ few kOhm
xsw_tap2_p ladder20 t2_gp INP_INT VDDA sg13_hv_pmos w=4u l=0.5u $ few kOhm
xsw_fb_n OUT fb_gn INN_INT VSSA sg13_hv_nmos w=2u l=0.6u       $ few kOhm
xsw_fb_p OUT fb_gp INN_INT VDDA sg13_hv_pmos w=4u l=0.5u       $ few kOhm
xsw_bo_n OUT bo_gn TBUS VSSA sg13_hv_nmos w=2u l=0.6u          $ few kOhm, DC read
xsw_bo_p OUT bo_gp TBUS VDDA sg13_hv_pmos w=4u l=0.5u          $ few kOhm, DC read
xsw_bi_n INP_INT bi_gn TBUS VSSA sg13_hv_nmos w=2u l=0.6u      $ few kOhm, DC read
xsw_bi_p INP_INT bi_gp TBUS VDDA sg13_hv_pmos w=4u l=0.5u      $ few kOhm, DC read

* Bus gates, BUS_OUT wins
xbo_on_p0 bo_on bus_out_sb bo_on_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xbo_on_p1 bo_on_1 bi_gn VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u   $ logic
xbo_on_n0 bo_on bus_out_sb VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xbo_on_n1 bo_on bi_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xbi_on_p0 bi_on bus_in_sb bi_on_1 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xbi_on_p1 bi_on_1 bus_out_s bi_on_2 VDDA sg13_hv_pmos w=1.5u l=0.5u $ logic
xbi_on_p2 bi_on_2 bo_gn VDDA VDDA sg13_hv_pmos w=1.5u l=0.5u   $ logic
xbi_on_n0 bi_on bus_in_sb VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xbi_on_n1 bi_on bus_out_s VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xbi_on_n2 bi_on bo_gn VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u     $ logic
xbo_dp_n bo_gp bo_on VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xbo_dp_p bo_gp bo_on VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xbo_dn_n bo_gn bo_gp VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xbo_dn_p bo_gn bo_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xbi_dp_n bi_gp bi_on VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xbi_dp_p bi_gp bi_on VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic
xbi_dn_n bi_gn bi_gp VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u      $ logic
xbi_dn_p bi_gn bi_gp VDDA VDDA sg13_hv_pmos w=1u l=0.5u        $ logic

* Pair select, NONLY wins
xnonly_o_n NONLY_HV nonly_sb VSSA VSSA sg13_hv_nmos w=1u l=0.6u $ output
xnonly_o_p NONLY_HV nonly_sb VDDA VDDA sg13_hv_pmos w=2u l=0.5u $ output
xnonly_ob_n NONLY_HV_B nonly_s VSSA VSSA sg13_hv_nmos w=1u l=0.6u $ output
xnonly_ob_p NONLY_HV_B nonly_s VDDA VDDA sg13_hv_pmos w=2u l=0.5u $ output
xponly_n0 ponly_nand ponly_s ponly_1 VSSA sg13_hv_nmos w=1u l=0.6u $ logic
xponly_n1 ponly_1 nonly_sb VSSA VSSA sg13_hv_nmos w=1u l=0.6u  $ logic
xponly_p0 ponly_nand ponly_s VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xponly_p1 ponly_nand nonly_sb VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xponly_o_n PONLY_HV ponly_nand VSSA VSSA sg13_hv_nmos w=1u l=0.6u $ output
xponly_o_p PONLY_HV ponly_nand VDDA VDDA sg13_hv_pmos w=2u l=0.5u $ output
xponly_i_n ponly_and ponly_nand VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u $ logic
xponly_i_p ponly_and ponly_nand VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ logic
xponly_ob_n PONLY_HV_B ponly_and VSSA VSSA sg13_hv_nmos w=1u l=0.6u $ output
xponly_ob_p PONLY_HV_B ponly_and VDDA VDDA sg13_hv_pmos w=2u l=0.5u $ output

* Wire loads
xcw_tbus TBUS VSSA cparasitic c=50f
xcw_inp INP_INT VSSA cparasitic c=20f
xcw_inn INN_INT VSSA cparasitic c=20f
.ends test_mux
