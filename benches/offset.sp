Amarail follower offset at 0.3 V, mid-supply and VDDA-0.3 V
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

vin src 0 dc {vdd/2}
rin src inp 1k
vfb out inn 0

.control
set num_threads=1
alter vin dc = 0.3
op
let low = v(out) - v(src)
set low = "$&low"
alter vin dc = supply/2
op
let mid = v(out) - v(src)
set mid = "$&mid"
alter vin dc = supply - 0.3
op
let high = v(out) - v(src)
let vos_mid_mv = $mid*1000
let vos_shift_mv = (high - $low)*1000
echo "vos_mid_mv = $&vos_mid_mv"
echo "vos_shift_mv = $&vos_shift_mv"
.endc
.end
