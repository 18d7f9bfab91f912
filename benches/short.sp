Amarail output into a short to either rail
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}

* Follower with OUT held at VSSA and the input at VDDA, then OUT at VDDA and
* the input at VSSA. The source on OUT moves between the rails only to reuse
* one operating point, and each level is held for 20 us.
vin src 0 pwl(0 {vdd} 20u {vdd} 21u 0)
rin src inp 1k
vforce out 0 pwl(0 0 20u 0 21u {vdd})
vfb out inn 0

* Taken from a transient, because a failed operating point would fall back
* to one silently and leave the level shifters undecided.
.control
set num_threads=1
save i(vforce) @rload[i] @cload[i] i(vdda)
tran 20n 41u 0 100n

* OUT's own current, less what the load draws from the forced node
let output = i(vforce) + @rload[i] + @cload[i]
meas tran sourced avg output from=15u to=20u
meas tran sunk avg output from=36u to=41u
let source_ma = sourced*1e3
let sink_ma = -sunk*1e3
echo "source_ma = $&source_ma"
echo "sink_ma = $&sink_ma"
.endc
.end
