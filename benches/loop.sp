Amarail follower loop gain at 0.3 V, mid-supply and VDDA-0.3 V
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

* Voltage injection between OUT and INN. INN is a gate, so the loop gain is
* -v(out)/v(inn) to well past the UGF.
vin src 0 dc {vdd/2}
rin src inp 1k
vinj inn out dc 0 ac 1

.control
set num_threads=1
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = supply/2
let levels[2] = supply - 0.3
set ugfmin = 1e12
set pmmin = 1e3
let k = 0
while k lt 3
  let level = levels[k]
  alter vin dc = level
  ac dec 40 1k 200meg
  let gain = -v(out)/v(inn)
  let mag = db(gain)
  let phase = 180 + cph(gain)*180/pi
  meas ac ugf when mag=0
  meas ac pm find phase when mag=0
  if ugf lt $ugfmin
    set ugfmin = "$&ugf"
  end
  if pm lt $pmmin
    set pmmin = "$&pm"
  end
  setplot const
  let k = k + 1
end
let ugf_mhz = $ugfmin/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $pmmin"
.endc
.end
