Amarail follower 50 mV steps at 0.3 V, mid-supply and VDDA-0.3 V
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.param low=0.3 mid={vdd/2} high={vdd-0.3}

* Each level settles, then steps up by 50 mV and back with 10 ns edges.
vin src 0 pwl(0 {low} 20u {low} 20.01u {low+0.05} 25u {low+0.05} 25.01u {low}
+ 30u {low} 31u {mid} 45u {mid} 45.01u {mid+0.05} 50u {mid+0.05} 50.01u {mid}
+ 55u {mid} 56u {high} 70u {high} 70.01u {high+0.05} 75u {high+0.05} 75.01u {high} 80u {high})
rin src inp 1k
vfb out inn 0

.control
set num_threads=1
save v(out)
tran 2n 80u 0 5n
let edges = vector(6)
let edges[0] = 20u
let edges[1] = 25u
let edges[2] = 45u
let edges[3] = 50u
let edges[4] = 70u
let edges[5] = 75u
set worst = -1e3
let k = 0
while k lt 6
  let t0 = edges[k]
  let tb = t0 - 0.1u
  let te = t0 + 4.9u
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
