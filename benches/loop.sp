Amarail follower loop gain over input 0.3 V to VDDA-0.3 V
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
let last = floor((supply - 0.6)/0.1 + 0.5)
set ugfmin = 1e12
set pmmin = 1e3
echo "# vin ugf_hz pm_deg" > loop_cm.txt

* 0.1 V steps, the last one placed exactly at VDDA-0.3 V
let k = 0
while k le last
  let level = 0.3 + k*0.1
  if k eq last
    let level = supply - 0.3
  end
  alter vin dc = level
  echo "input at $&level V"

  * 1 to 20 MHz holds the UGF (4 to 6 MHz) at every corner
  ac dec 40 1meg 20meg
  let gain = -v(out)/v(inn)
  let mag = db(gain)
  let phase = 180 + cph(gain)*180/pi
  meas ac ugf when mag=0
  meas ac pm find phase when mag=0
  echo "$&level $&ugf $&pm" >> loop_cm.txt
  if ugf lt $ugfmin
    set ugfmin = "$&ugf"
    set ugfvin = "$&level"
  end
  if pm lt $pmmin
    set pmmin = "$&pm"
    set pmvin = "$&level"
  end
  destroy all
  let k = k + 1
end

let ugf_mhz = $ugfmin/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_vin_v = $ugfvin"
echo "pm_deg = $pmmin"
echo "pm_vin_v = $pmvin"
.endc
.end
