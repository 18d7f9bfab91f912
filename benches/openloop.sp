Amarail open-loop gain and UGF over input common mode
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

* The 1 GH inductor closes the loop at DC only. The shift source keeps INN at
* the input's common mode while OUT stays at mid-supply, and follows VIN, so
* a DC sweep of VIN holds OUT centred at every point.
vin src 0 dc {vdd/2} ac 1
rin src inp 1k
eshift out shifted mid src 1
lfb shifted inn 1G
cfb inn 0 1

.control
set num_threads=1
let half = supply/2
let last = supply - 0.1 + 1e-6
set last = "$&last"

* OUT against mid-supply over the sweep
save v(out)
dc vin 0.1 $last 0.05
let dev = abs(v(out) - half)
meas dc outdev max dev
let out_dev_mv = outdev*1000
set out_dev_mv = "$&out_dev_mv"
destroy all

* mid-rail reference
ac dec 20 0.1 100meg
let gain = vdb(out)[0]
meas ac ugf when vdb(out)=0
set gain = "$&gain"
set ugfmid = "$&ugf"
* gain and phase at mid-rail, and UGF against common mode, for the datasheet
wrdata openloop_ac.txt vdb(out) vp(out)
echo "# vcm ugf" > ugf_cm.txt

* UGF in 50 mV steps, each AC from its own operating point
set vcm = 0.1
set rmin = 1e9
set rmax = 0
while $vcm le $last
  alter vin dc = $vcm
  ac dec 20 0.1 100meg
  meas ac ugf when vdb(out)=0
  echo "$vcm $&ugf" >> ugf_cm.txt
  let ratio = ugf/$ugfmid
  if ratio lt $rmin
    set rmin = "$&ratio"
  end
  if ratio gt $rmax
    set rmax = "$&ratio"
  end
  destroy all
  let next = $vcm + 0.05
  set vcm = "$&next"
end

let ugf_mid_mhz = $ugfmid/1e6
echo "gain_db = $gain"
echo "ugf_ratio_min = $rmin"
echo "ugf_ratio_max = $rmax"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
echo "out_dev_mv = $out_dev_mv"
.endc
.end
