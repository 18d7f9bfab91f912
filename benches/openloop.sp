Amarail open-loop gain and UGF over input common mode
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}
.csparam supply = {vdd}

* The 1 GH inductor closes the loop at DC only. The shift source keeps INN at
* the input's common mode while OUT stays at mid-supply, and follows VIN, so
* OUT is centred at every point of the sweep.
vin src 0 dc {vdd/2} ac 1
rin src inp 1k
eshift out shifted mid src 1
lfb shifted inn 1G
cfb inn 0 1

* INN at mid-rail for the seed transient
.ic v(inn)={vdd/2}

.control
set num_threads=1
let half = supply/2
let count = floor((supply - 0.2)/0.05 + 0.5) + 1
let middle = floor((half - 0.1)/0.05 + 0.5)

* We seed every point's operating point with its neighbour's solution. From
* zero it takes gmin stepping at every point, and at ss_cold some points fail
* every fallback. A .nodeset is released after the first converged Newton
* pass, so each solution is still the circuit's own.

* point deck, run.sp without this control block
shell cp run.sp point.sp
shell sed -i '"/^\.control/,/^\.endc/c .include nodeset.sp"' point.sp

* Seed for mid-rail. The .ic holds INN in the transient's operating point, so
* OUT sits at mid-supply through the shift source, whereas a plain power-up
* leaves OUT at a rail. That operating point takes gmin stepping (the one
* instance in the log), but it only seeds the first point. Longer steps end
* in NaN against the 1 GH inductor, so the transient is only long enough to
* write that state out.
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

echo "# vcm ugf gain_db" > ugf_cm.txt
set devmax = 0
set gainmin = 1e3
set ugfmin = 1e12
set ugfmax = 0
foreach step $order
  let value = 0.1 + 0.05*$step
  set vcm = "$&value"
  * upper half from the mid-rail solution
  if $step eq $&middle + 1
    shell cp midrail.ic solution.ic
  end

  * SHIFTED is INN at DC, and in the seed transient it is lost to roundoff
  shell sed -n -e '"/v(shifted)/d"' -e '"s/^\.ic /.nodeset /w nodeset.sp"' solution.ic
  source point.sp
  alter vin dc = $vcm

  * OUT against mid-supply
  op
  let dev = abs(v(out) - half)
  if dev gt $devmax
    set devmax = "$&dev"
  end
  wrnodev solution.ic

  * UGF and DC gain, and at mid-rail the curves for the datasheet
  ac dec 20 0.1 100meg
  meas ac ugf when vdb(out)=0
  let dc = vdb(out)[0]
  echo "$vcm $&ugf $&dc" >> ugf_cm.txt
  if ugf lt $ugfmin
    set ugfmin = "$&ugf"
  end
  if ugf gt $ugfmax
    set ugfmax = "$&ugf"
  end
  if dc lt $gainmin
    set gainmin = "$&dc"
    set gainvcm = "$vcm"
  end
  if $step eq $&middle
    let gain = vdb(out)[0]
    set gain = "$&gain"
    set ugfmid = "$&ugf"
    wrdata openloop_ac.txt vdb(out) vp(out)
    shell cp solution.ic midrail.ic
  end

  remcirc
  destroy all
end

* rows back in common-mode order
shell LC_ALL=C sort -g -o ugf_cm.txt ugf_cm.txt

let ratio_min = $ugfmin/$ugfmid
let ratio_max = $ugfmax/$ugfmid
let ugf_mid_mhz = $ugfmid/1e6
let out_dev_mv = $devmax*1000
echo "gain_db = $gain"
echo "ugf_ratio_min = $&ratio_min"
echo "ugf_ratio_max = $&ratio_max"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
echo "out_dev_mv = $&out_dev_mv"
echo "gain_min_db = $gainmin"
echo "gain_min_vcm_v = $gainvcm"
.endc
.end
