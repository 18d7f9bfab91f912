Amarail follower loop gain over input 0.1 V to VDDA-0.1 V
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
echo "# vin ugf_hz pm_deg gain10_db" > loop_cm.txt

* Points 2 to last+2 are 0.3 V to VDDA-0.3 V, the range of ugf_mhz and
* pm_deg, with the last one placed exactly at VDDA-0.3 V. Two more points on
* each side reach 0.1 V and VDDA-0.1 V. There the output pair leaves
* saturation, so the loop gain and the UGF are least at those two edges. The
* margin dips instead in the crossover of the input pairs, which the 0.1 V
* grid covers.
let k = 0
while k le last + 4
  let level = 0.3 + (k - 2)*0.1
  if k ge last + 2
    let level = supply - 0.3 + (k - last - 2)*0.1
  end
  alter vin dc = level
  echo "input at $&level V"

  * from 10 Hz, for the loop gain at DC, to past the UGF (4 to 6 MHz)
  ac dec 40 10 20meg
  let gain = -v(out)/v(inn)
  let mag = db(gain)
  let phase = 180 + cph(gain)*180/pi
  meas ac ugf when mag=0
  meas ac pm find phase when mag=0
  meas ac gain10 find mag at=10
  echo "$&level $&ugf $&pm $&gain10" >> loop_cm.txt

  if k eq 0
    set pmlow = "$&pm"
    set gainlow = "$&gain10"
  end
  if k eq last + 4
    set pmhigh = "$&pm"
    set gainhigh = "$&gain10"
  end
  if k ge 2 & k le last + 2
    if ugf lt $ugfmin
      set ugfmin = "$&ugf"
      set ugfvin = "$&level"
    end
    if pm lt $pmmin
      set pmmin = "$&pm"
      set pmvin = "$&level"
    end
  end
  destroy all
  let k = k + 1
end

let ugf_mhz = $ugfmin/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_vin_v = $ugfvin"
echo "pm_deg = $pmmin"
echo "pm_vin_v = $pmvin"

* edges
let pm_edge = min($pmlow, $pmhigh)
let gain_edge = min($gainlow, $gainhigh)
echo "pm_edge_deg = $&pm_edge"
echo "pm_low_edge_deg = $pmlow"
echo "pm_high_edge_deg = $pmhigh"
echo "gain10_edge_db = $&gain_edge"
echo "gain10_low_edge_db = $gainlow"
echo "gain10_high_edge_db = $gainhigh"
.endc
.end
