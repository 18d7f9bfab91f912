Amarail tail balance over the input common mode
* Every block is included because the input-stage configuration lists only
* the input stage as a cell; signoff drops the copies of the cells it supplies.
.include $ROOT/analog/amarail.spice
.include $ROOT/analog/test_mux.spice
.include $ROOT/analog/bias.spice
.include $ROOT/analog/input_stage.spice
.include $ROOT/analog/summing_stage.spice
.include $ROOT/analog/output_stage.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

vin src 0 dc {vdd/2}
rin src inp 1k
vfb out inn 0

* Tails by KCL at the summing stage's fold nodes, which stay schematic
* when the input stage is extracted.
.control
set num_threads=1
save @n.x1.xsum.xm1.nsg13_hv_pmos[ids] @n.x1.xsum.xm2.nsg13_hv_pmos[ids]
+ @n.x1.xsum.xm3.nsg13_hv_pmos[ids] @n.x1.xsum.xm4.nsg13_hv_pmos[ids]
+ @n.x1.xsum.xm9.nsg13_hv_nmos[ids] @n.x1.xsum.xm10.nsg13_hv_nmos[ids]
+ @n.x1.xsum.xm11.nsg13_hv_nmos[ids] @n.x1.xsum.xm12.nsg13_hv_nmos[ids]
let last = supply - 0.1
dc vin 0.1 $&last 0.01
let tail_n = @n.x1.xsum.xm1.nsg13_hv_pmos[ids] + @n.x1.xsum.xm2.nsg13_hv_pmos[ids]
+ - @n.x1.xsum.xm3.nsg13_hv_pmos[ids] - @n.x1.xsum.xm4.nsg13_hv_pmos[ids]
let tail_p = @n.x1.xsum.xm11.nsg13_hv_nmos[ids] + @n.x1.xsum.xm12.nsg13_hv_nmos[ids]
+ - @n.x1.xsum.xm9.nsg13_hv_nmos[ids] - @n.x1.xsum.xm10.nsg13_hv_nmos[ids]
let excess = abs(tail_n) - abs(tail_p)
meas dc balance when excess=0
let balance_cm_mv = (balance - supply/2)*1000
let n_only_ua = abs(tail_n[length(tail_n)-1])*1e6
let p_only_ua = abs(tail_p[0])*1e6
echo "balance_cm_mv = $&balance_cm_mv"
echo "tail_n_top_ua = $&n_only_ua"
echo "tail_p_bottom_ua = $&p_only_ua"
.endc
.end
