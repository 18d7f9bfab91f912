Amarail follower 50 mV steps at 0.3 V, mid-supply and VDDA-0.3 V
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.param low=0.3 mid={vdd/2} high={vdd-0.3}

* Each level settles, then steps up by 50 mV and back with 10 ns edges. The
* operating point is solved at the low level. OUT has settled to 0.5 uV
* 2.9 us after a step and to 1 uV 6 us after the 1 us ramp, which moves the
* overshoot by less than 0.002%.
vin src 0 pwl(0 {low} 1u {low} 1.01u {low+0.05} 4u {low+0.05} 4.01u {low}
+ 7u {low} 8u {mid} 14u {mid} 14.01u {mid+0.05} 17u {mid+0.05} 17.01u {mid}
+ 20u {mid} 21u {high} 27u {high} 27.01u {high+0.05} 30u {high+0.05} 30.01u {high} 33u {high})
rin src inp 1k
vfb out inn 0

.control
set num_threads=1
save v(out)
tran 2n 33u 0 5n
let edges = vector(6)
let edges[0] = 1u
let edges[1] = 4u
let edges[2] = 14u
let edges[3] = 17u
let edges[4] = 27u
let edges[5] = 30u
set worst = -1e3
let k = 0
while k lt 6
  let t0 = edges[k]
  let tb = t0 - 0.1u
  let te = t0 + 2.9u
  meas tran before find v(out) at=tb
  meas tran final find v(out) at=te
  meas tran top max v(out) from=t0 to=te
  meas tran bottom min v(out) from=t0 to=te
  if final gt before
    let over = (top - final)/(final - before)*100
  else
    let over = (bottom - final)/(final - before)*100
  end
  if over gt $worst
    set worst = "$&over"
  end
  let k = k + 1
end
echo "overshoot_pct = $worst"
.endc
.end
