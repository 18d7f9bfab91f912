Amarail open-loop gain and UGF over input common mode
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

* The 1 GH inductor closes the loop at DC only. The series source shifts INN
* to VCM, so both inputs sit at VCM while OUT stays at mid-supply.
vin src 0 dc {vdd/2} ac 1
rin src inp 1k
vshift out shifted 0
lfb shifted inn 1G
cfb inn 0 1

.control
set num_threads=1
let half = supply/2
set half = "$&half"
let last = supply - 0.1 + 1e-6
set last = "$&last"

* mid-rail reference
op
ac dec 20 0.1 100meg
let gain = vdb(out)[0]
meas ac ugf when vdb(out)=0
set gain = "$&gain"
set ugfmid = "$&ugf"

* sweep in 50 mV steps
set vcm = 0.1
set rmin = 1e9
set rmax = 0
set cmworst = 0
set outdev = 0
while $vcm le $last
  let shift = $half - $vcm
  alter vin dc = $vcm
  alter vshift dc = shift
  op
  let dev = abs(v(out) - $half)
  if dev gt $outdev
    set outdev = "$&dev"
  end
  ac dec 20 0.1 100meg
  meas ac ugf when vdb(out)=0
  let ratio = ugf/$ugfmid
  if ratio lt $rmin
    set rmin = "$&ratio"
    set cmworst = $vcm
  end
  if ratio gt $rmax
    set rmax = "$&ratio"
  end
  destroy all
  let next = $vcm + 0.05
  set vcm = "$&next"
end

let ugf_mid_mhz = $ugfmid/1e6
let lowest_ugf_cm_mv = abs($cmworst - $half)*1000
let out_dev_mv = $outdev*1000
echo "gain_db = $gain"
echo "ugf_ratio_min = $rmin"
echo "ugf_ratio_max = $rmax"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
echo "lowest_ugf_cm_mv = $&lowest_ugf_cm_mv"
echo "out_dev_mv = $&out_dev_mv"
.endc
.end
