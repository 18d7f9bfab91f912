Amarail supply current over the input range and ladder current in normal mode
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}

* Mid-supply, down to 0.3 V, then up to VDDA-0.3 V at 20 mV/us. At that rate
* the 12 pF load draws only 0.24 uA, and the ramp reads as a DC sweep.
.param tramp = {(vdd - 0.6)/20e3}
.csparam tramp = {tramp}
vin src 0 pwl(0 {vdd/2} 20u {vdd/2} 25u 0.3 35u 0.3 {35u + tramp} {vdd - 0.3})
rin src inp 1k
vfb out inn 0

* Taken from a transient, because a failed operating point would fall back
* to one silently and leave the level shifters undecided.
.control
set num_threads=1
let tend = 45u + tramp
set tend = "$&tend"

save i(vdda) v(inp) v(out) @rload[i] @cload[i]
save v(x1.xmux.ladder0) v(x1.xmux.ladder1)
save @n.x1.xbias.xmp.nsg13_hv_pmos[ids] @n.x1.xbias.xmpc.nsg13_hv_pmos[ids]
save @n.x1.xbias.xmppc.nsg13_hv_pmos[ids] @n.x1.xbias.xmsw1.nsg13_hv_pmos[ids]
save @n.x1.xbias.xmsq.nsg13_hv_nmos[ids] @n.x1.xbias.xmabn.nsg13_hv_pmos[ids]
save @n.x1.xsum.xm1.nsg13_hv_pmos[ids] @n.x1.xsum.xm2.nsg13_hv_pmos[ids]
save @n.x1.xout.xm1.nsg13_hv_pmos[ids] @n.x1.xout.xm3.nsg13_hv_pmos[ids]
tran 20n $tend 0 50n

* VDDA less what OUT sources into the load
let load = @rload[i] + @cload[i]
let sourced = (load + abs(load))/2
let supply = -i(vdda) - sourced

* Peak over the input range
meas tran inet max supply from=30u to=$tend
meas tran tpeak max_at supply from=30u to=$tend
meas tran vpeak find v(inp) at=$&tpeak
meas tran lpeak find load at=$&tpeak
let idd_ua = inet*1e6
let load_ua = lpeak*1e6
echo "idd_ua = $&idd_ua"
echo "load_ua = $&load_ua"
echo "idd_vin_v = $&vpeak"

* Ladder at mid-supply
meas tran vunit avg v(x1.xmux.ladder1) from=15u to=20u
meas tran vbottom avg v(x1.xmux.ladder0) from=15u to=20u
let ladder_na = abs(vunit - vbottom)/1.5k*1e9
echo "ladder_na = $&ladder_na"

* Branches drawn from VDDA
* The input stage is simulated from its extracted layout, which renames its
* devices, so its share is what is left after the other blocks. That remainder
* also holds the test multiplexer, whose logic draws only leakage here.
let branch_bias = @n.x1.xbias.xmp.nsg13_hv_pmos[ids] + @n.x1.xbias.xmpc.nsg13_hv_pmos[ids]
let branch_bias = branch_bias + @n.x1.xbias.xmppc.nsg13_hv_pmos[ids] + @n.x1.xbias.xmsw1.nsg13_hv_pmos[ids]
* the summing stage's gate line for its bottom sources is a bias line too
let branch_bias = branch_bias + @n.x1.xsum.xmfp.nsg13_hv_pmos[ids]
let branch_summing = @n.x1.xsum.xm1.nsg13_hv_pmos[ids] + @n.x1.xsum.xm2.nsg13_hv_pmos[ids]
let branch_stacks = @n.x1.xout.xm3.nsg13_hv_pmos[ids] + @n.x1.xbias.xmabn.nsg13_hv_pmos[ids]
let branch_output = @n.x1.xout.xm1.nsg13_hv_pmos[ids] - sourced
let branch_input = supply - branch_bias - branch_summing - branch_stacks - branch_output

* Square-root loop reference, M124 and M121 into the bias block's sink
let branch_sqrt = @n.x1.xbias.xmsq.nsg13_hv_nmos[ids]

* At 0.3 V, mid-supply and VDDA-0.3 V
let high = tend - 5u
set high = "$&high"
foreach name supply branch_bias branch_summing branch_stacks branch_output branch_input branch_sqrt
  meas tran reading avg $name from=30u to=35u
  let reading_ua = reading*1e6
  echo "{$name}_0p3_ua = $&reading_ua"
  meas tran reading avg $name from=15u to=20u
  let reading_ua = reading*1e6
  echo "{$name}_mid_ua = $&reading_ua"
  meas tran reading avg $name from=$high to=$tend
  let reading_ua = reading*1e6
  echo "{$name}_high_ua = $&reading_ua"
end
.endc
.end
