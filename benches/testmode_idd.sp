Amarail supply currents in each test-mode state that the sequencer holds
.include $ROOT/analog/amarail.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}
ibias 0 ibias {ibias}

* stated load and test bus
rload out mid 10k
cload out 0 12p
ctbus tbus 0 2p

* The bus is shared on the chip, and its other users and the pad define its
* level while both of our bus gates are open. 1 GOhm stands in for them.
rtbus tbus 0 1g

* Pins as in the test-mode scan, INP at 0.1 V and INN at mid-supply through
* 1 kOhm. In normal mode the amplifier therefore runs open loop with OUT at
* the low rail, and its current is not the follower's of the idd bench.
vin src 0 0.1
rin src inp 1k
rinn inn mid 1k

x1 vdda 0 vddd inp inn out ibias tbus ladder_en tap0 tap1 tap2 pin_off fb_en bus_out bus_in
+ nonly ponly amarail

* Sequence timing
* Normal mode until start, then TEST 01, 10 and 11 for one period each, with
* the six reads (tap0 to tap2, bus input then bus output) in every period.
* Entry, exit and the gaps between reads last two cycles of the 20 ns clock
* in the sequencer and here too. They are not read, because INP_INT or
* INN_INT floats in most of them.
* Each read is held 60 us. With the N pair alone at the low tap the follower
* has no working input pair, and the supply current creeps for about 40 us at
* ss_cold before it settles.
.param start = 10u
.param hold = 60u
.param short = 40n
.param edge = 1n
.param period = {7*short + 6*hold}
.param step0 = {short}
.param step1 = {step0 + hold + short}
.param step2 = {step1 + hold + short}
.param step3 = {step2 + hold + short}
.param step4 = {step3 + hold + short}
.param step5 = {step4 + hold + short}
.param stop = {start + 2*period + step5 + hold}
.csparam start = {start}
.csparam hold = {hold}
.csparam short = {short}
.csparam period = {period}
.csparam stop = {stop}

* Control lines at VDDD level through 1 kOhm
vladder ladder_en_src 0 pwl(0 0 {start} 0 {start + edge} {vddd})
vpinoff pin_off_src 0 pwl(0 0 {start} 0 {start + edge} {vddd})
vnonly nonly_src 0 pwl(0 0 {start} 0 {start + edge} {vddd}
+ {start + period} {vddd} {start + period + edge} 0)
vponly ponly_src 0 pwl(0 0 {start + period} 0 {start + period + edge} {vddd}
+ {start + 2*period} {vddd} {start + 2*period + edge} 0)
vtap0 tap0_src 0 pwl(0 0 {step0} 0 {step0 + edge} {vddd}
+ {step1 + hold} {vddd} {step1 + hold + edge} 0 {period} 0) td={start} r=0
vtap1 tap1_src 0 pwl(0 0 {step2} 0 {step2 + edge} {vddd}
+ {step3 + hold} {vddd} {step3 + hold + edge} 0 {period} 0) td={start} r=0
vtap2 tap2_src 0 pwl(0 0 {step4} 0 {step4 + edge} {vddd}
+ {step5 + hold} {vddd} {step5 + hold + edge} 0 {period} 0) td={start} r=0
vfb fb_en_src 0 pwl(0 0 {step0} 0 {step0 + edge} {vddd}
+ {step5 + hold} {vddd} {step5 + hold + edge} 0 {period} 0) td={start} r=0
vbusin bus_in_src 0 pwl(0 0
+ {step0} 0 {step0 + edge} {vddd} {step0 + hold} {vddd} {step0 + hold + edge} 0
+ {step2} 0 {step2 + edge} {vddd} {step2 + hold} {vddd} {step2 + hold + edge} 0
+ {step4} 0 {step4 + edge} {vddd} {step4 + hold} {vddd} {step4 + hold + edge} 0
+ {period} 0) td={start} r=0
vbusout bus_out_src 0 pwl(0 0
+ {step1} 0 {step1 + edge} {vddd} {step1 + hold} {vddd} {step1 + hold + edge} 0
+ {step3} 0 {step3 + edge} {vddd} {step3 + hold} {vddd} {step3 + hold + edge} 0
+ {step5} 0 {step5 + edge} {vddd} {step5 + hold} {vddd} {step5 + hold + edge} 0
+ {period} 0) td={start} r=0
rladder ladder_en_src ladder_en 1k
rtap0 tap0_src tap0 1k
rtap1 tap1_src tap1 1k
rtap2 tap2_src tap2 1k
rpinoff pin_off_src pin_off 1k
rfb fb_en_src fb_en 1k
rbusout bus_out_src bus_out 1k
rbusin bus_in_src bus_in 1k
rnonly nonly_src nonly 1k
rponly ponly_src ponly 1k

* Taken from a transient, because a failed operating point would fall back
* to one silently and leave the level shifters undecided.
.control
set num_threads=1
save i(vdda) i(vddd) @rload[i] @cload[i]
tran 20n $&stop 0 100n

* VDDA less what OUT sources into the load
let load = @rload[i] + @cload[i]
let sourced = (load + abs(load))/2
let supply = -i(vdda) - sourced
let logic = -i(vddd)

* Each state read over the last microsecond of its hold, VDDA first
let finish = start
let begin = finish - 1u
meas tran vdda_mean avg supply from=$&begin to=$&finish
let largest = vdda_mean*1e6
set largest_state = normal
echo "testmode_normal_ua = $&largest"

let code_index = 0
foreach code nonly ponly both
  let read_index = 0
  foreach read tap0_bus_in tap0_bus_out tap1_bus_in tap1_bus_out tap2_bus_in tap2_bus_out
    let finish = start + code_index*period + short + read_index*(hold + short) + hold
    let begin = finish - 1u
    meas tran vdda_mean avg supply from=$&begin to=$&finish
    let vdda_ua = vdda_mean*1e6
    echo "testmode_{$code}_{$read}_ua = $&vdda_ua"
    if vdda_ua gt largest
      let largest = vdda_ua
      set largest_state = "{$code}_{$read}"
    end
    let read_index = read_index + 1
  end
  let code_index = code_index + 1
end

echo "testmode_largest_state: $largest_state"
echo "testmode_largest_ua = $&largest"

* VDDD
let finish = start
let begin = finish - 1u
meas tran vddd_mean avg logic from=$&begin to=$&finish
let vddd_na = vddd_mean*1e9
echo "testmode_normal_vddd_na = $&vddd_na"

let code_index = 0
foreach code nonly ponly both
  let read_index = 0
  foreach read tap0_bus_in tap0_bus_out tap1_bus_in tap1_bus_out tap2_bus_in tap2_bus_out
    let finish = start + code_index*period + short + read_index*(hold + short) + hold
    let begin = finish - 1u
    meas tran vddd_mean avg logic from=$&begin to=$&finish
    let vddd_na = vddd_mean*1e9
    echo "testmode_{$code}_{$read}_vddd_na = $&vddd_na"
    let read_index = read_index + 1
  end
  let code_index = code_index + 1
end
.endc
.end
