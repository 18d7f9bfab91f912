Amarail follower offset at 0.3 V, mid-supply and VDDA-0.3 V
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

vin src 0 dc 0.3
rin src inp 1k
vfb out inn 0

* One DC sweep from 0.3 V up, one step past the top level. The 50 mV grid
* hits mid-supply and VDDA-0.3 V at every corner's supply.
.control
set num_threads=1
save v(out) v(src)
let mid = supply/2
let high = supply - 0.3
let stop = high + 0.06
dc vin 0.3 $&stop 0.05
let error = v(out) - v(src)
meas dc low find error at=0.3
meas dc middle find error at=$&mid
meas dc top find error at=$&high
let vos_mid_mv = middle*1000
let vos_shift_mv = (top - low)*1000
echo "vos_mid_mv = $&vos_mid_mv"
echo "vos_shift_mv = $&vos_shift_mv"
.endc
.end
