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
let middle = floor((supply/2 - 0.1)/0.1 + 0.5)
set ugfmin = 1e12
set pmmin = 1e3
echo "# vin ugf_hz pm_deg gain10_db" > loop_cm.txt

* We seed every point's operating point with its neighbour's solution,
* because from zero every point takes gmin stepping. A .nodeset is released
* after the first converged Newton pass, so each solution is still the
* circuit's own.

* point deck, run.sp without this control block
shell cp run.sp point.sp
shell sed -i '"/^\.control/,/^\.endc/c .include nodeset.sp"' point.sp

* Seed at mid-rail. This operating point takes gmin stepping (the one
* instance in the log), but it only seeds the first point.
op
wrnodev solution.ic
remcirc
destroy all

* walk order, mid-rail down to 0.1 V, then up from mid-rail
let index = middle
set order = ( )
while index ge 0
  set order = ( $order "$&index" )
  let index = index - 1
end
let index = middle + 1
while index le last + 4
  set order = ( $order "$&index" )
  let index = index + 1
end

* Points 2 to last+2 are 0.3 V to VDDA-0.3 V, the range of ugf_mhz and
* pm_deg, with the last one placed exactly at VDDA-0.3 V. Two more points on
* each side reach 0.1 V and VDDA-0.1 V. There the output pair leaves
* saturation, so the loop gain and the UGF are least at those two edges. The
* margin dips instead in the crossover of the input pairs, which the 0.1 V
* grid covers.
foreach step $order
  let k = $step
  let level = 0.3 + (k - 2)*0.1
  if k ge last + 2
    let level = supply - 0.3 + (k - last - 2)*0.1
  end

  * upper half from the mid-rail solution
  if k eq middle + 1
    shell cp midrail.ic solution.ic
  end

  shell sed -n '"s/^\.ic /.nodeset /w nodeset.sp"' solution.ic
  source point.sp
  alter vin dc = level
  echo "input at $&level V"
  op
  wrnodev solution.ic
  if k eq middle
    shell cp solution.ic midrail.ic
  end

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
  remcirc
  destroy all
end

* rows back in input order
shell LC_ALL=C sort -g -o loop_cm.txt loop_cm.txt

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
