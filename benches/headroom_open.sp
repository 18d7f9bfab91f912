Amarail summing-stage headroom over the open-loop input common mode
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

* The open-loop bench's circuit. The 1 GH inductor closes the loop at DC
* only, and the shift source holds INN at the input's common mode while OUT
* stays at mid-supply.
vin src 0 dc {vdd/2}
rin src inp 1k
eshift out shifted mid src 1
lfb shifted inn 1G
cfb inn 0 1

* INN at mid-rail for the seed transient
.ic v(inn)={vdd/2}

.control
set num_threads=1
let half = supply/2
let count = floor((supply - 0.2)/0.1 + 0.5) + 1
let middle = floor((half - 0.1)/0.1 + 0.5)

* device list from the summing stage's netlist
shell python3 $ROOT/benches/headroom_table.py devices devices.sp
source devices.sp

* Each point's operating point is seeded with its neighbour's solution, as in
* the open-loop bench, because fresh ones at ss_cold fail every fallback at
* some points. The .nodeset is released after the first converged Newton
* pass, so each solution is still the circuit's own.

* point deck, run.sp without this control block
shell cp run.sp point.sp
shell sed -i '"/^\.control/,/^\.endc/c .include nodeset.sp"' point.sp

* mid-rail seed, a transient just long enough to write the state out
tran 0.1p 10p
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
while index lt count
  set order = ( $order "$&index" )
  let index = index + 1
end

echo "# supply $&supply" > headroom.txt
echo "# case vin device vds vdss vsat" >> headroom.txt
set least = 1e3
foreach step $order
  let value = 0.1 + 0.1*$step
  set vcm = "$&value"
  if $step eq $&middle + 1
    shell cp midrail.ic solution.ic
  end

  * SHIFTED is INN at DC, and in the seed transient it is lost to roundoff
  shell sed -n -e '"/v(shifted)/d"' -e '"s/^\.ic /.nodeset /w nodeset.sp"' solution.ic
  source point.sp
  alter vin dc = $vcm
  op
  wrnodev solution.ic
  if $step eq $&middle
    shell cp solution.ic midrail.ic
  end

  let index = 1
  foreach device $devices
    set model = $models[$&index]
    set path = n.x1.xsum.{$device}.n{$model}
    let vds = @{$path}[vds]
    let vdss = @{$path}[vdss]
    let vsat = @{$path}[vsat]
    echo "openloop $vcm $device $&vds $&vdss $&vsat" >> headroom.txt
    if vsat lt $least
      set least = "$&vsat"
      set leastvin = $vcm
    end
    let index = index + 1
  end

  remcirc
  destroy all
end

* rows back in common-mode order, the two comment lines first
shell LC_ALL=C sort -s -k2g -o headroom.txt headroom.txt

let least_mv = $least*1000
echo "least_margin_mv = $&least_mv"
echo "least_margin_vin_v = $leastvin"
echo "devices_read = $#devices"
.endc
.end
