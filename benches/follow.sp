Amarail follower tracking over a 0.1 V to VDDA-0.1 V ramp
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}

vin src 0 pwl(0 0.1 20u 0.1 1.02m {vdd-0.1} 1.04m {vdd-0.1})
rin src inp 1k
vfb out inn 0

.control
set num_threads=1
save v(out) v(src)
tran 0.1u 1.04m 0 0.5u
let err = abs(v(out) - v(src))
meas tran worst max err from=10u to=1.04m
let err_mv = worst*1000
echo "err_mv = $&err_mv"
.endc
.end
