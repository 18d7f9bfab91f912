Amarail supply and ladder current in normal mode
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}

vin src 0 dc {vdd/2}
rin src inp 1k
vfb out inn 0

* Taken from a transient, because a failed operating point would fall back
* to one silently and leave the level shifters undecided.
.control
set num_threads=1
save i(vdda) v(x1.xmux.ladder0) v(x1.xmux.ladder1)
tran 20n 20u 0 50n
meas tran iavg avg i(vdda) from=15u to=20u
meas tran vunit avg v(x1.xmux.ladder1) from=15u to=20u
meas tran vbottom avg v(x1.xmux.ladder0) from=15u to=20u
let idd_ua = -iavg*1e6
let ladder_na = abs(vunit - vbottom)/1.5k*1e9
echo "idd_ua = $&idd_ua"
echo "ladder_na = $&ladder_na"
.endc
.end
