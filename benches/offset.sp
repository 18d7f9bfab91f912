Amarail follower offset at 0.3 V, mid-supply and VDDA-0.3 V
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc

* The supply ramps up from zero and the input then visits the three levels.
* Starting from a powered-down circuit gives every mismatch sample a defined
* starting point, where an operating point at full supply sometimes failed.
vdda vdda 0 pwl(0 0 10u {vdd})
vin src 0 pwl(0 0.3 40u 0.3 41u {vdd/2} 70u {vdd/2} 71u {vdd-0.3} 100u {vdd-0.3})
rin src inp 1k
vfb out inn 0

.control
set num_threads=1
save v(out) v(src)
tran 20n 100u 0 100n
let error = v(out) - v(src)
meas tran low avg error from=37u to=39.5u
meas tran mid avg error from=67u to=69.5u
meas tran high avg error from=97u to=99.5u
let vos_mid_mv = mid*1000
let vos_shift_mv = (high - low)*1000
echo "vos_mid_mv = $&vos_mid_mv"
echo "vos_shift_mv = $&vos_shift_mv"
.endc
.end
