Amarail follower start-up as VDDA ramps in 10 us
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc

* VDDA and the mid-supply reference ramp together, IBIAS and VDDD are present.
* Every node starts at 0 V (uic), as on a powered-down die, because with VDDA
* at zero most nodes have no DC path and no operating point exists.
vdda vdda 0 pwl(0 0 10u {vdd})
vin src 0 pwl(0 0 10u {vdd/2})
rin src inp 1k
vfb out inn 0

.control
set num_threads=1
save v(out) v(src)
tran 10n 40u 0 20n uic
let err = abs(v(out) - v(src))
meas tran settle when err=0.01 cross=last
let settle_us = settle*1e6
echo "settle_us = $&settle_us"
.endc
.end
