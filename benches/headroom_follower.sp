Amarail summing-stage headroom in the unity-gain follower
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

vin src 0 dc {vdd/2}
rin src inp 1k
vfb inn out dc 0

.control
set num_threads=1

* device list from the summing stage's netlist
shell python3 $ROOT/benches/headroom_table.py devices devices.sp
source devices.sp

echo "# supply $&supply" > headroom.txt
echo "# case vin device vds vdss vsat" >> headroom.txt
set least = 1e3

* 0.1 V, mid-supply and VDDA-0.1 V, each from a fresh operating point
let k = 0
while k le 2
  let level = 0.1 + k*(supply/2 - 0.1)
  set input = "$&level"
  alter vin dc = level
  op

  let index = 1
  foreach device $devices
    set model = $models[$&index]
    set path = n.x1.xsum.{$device}.n{$model}
    let vds = @{$path}[vds]
    let vdss = @{$path}[vdss]
    let vsat = @{$path}[vsat]
    echo "follower $input $device $&vds $&vdss $&vsat" >> headroom.txt
    if vsat lt $least
      set least = "$&vsat"
      set leastvin = $input
    end
    let index = index + 1
  end

  destroy all
  let k = k + 1
end

let least_mv = $least*1000
echo "least_margin_mv = $&least_mv"
echo "least_margin_vin_v = $leastvin"
echo "devices_read = $#devices"
.endc
.end
