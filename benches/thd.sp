Amarail follower THD, 10 kHz 2.6 Vpp at mid-supply
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}

vin src 0 sin({vdd/2} 1.3 10k)
rin src inp 1k
vfb out inn 0

.control
set num_threads=1
save v(out) v(src)
tran 0.5u 300u 0 0.25u
linearize v(out) v(src)
wrdata thd_wave.txt v(out) v(src)
.endc
.end
