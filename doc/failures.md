# Design failures

Each note gives what failed, the run that showed it, its cause and the fix.
A run named by bench and corner, such as (tscan, tt), is
`signoff sim signoff/amarail.toml BENCH --corner CORNER` on the schematic of
that time. A run of a block alone was a scratch ngspice deck of that block
with ideal sources around it, which is not kept in the project.

## P-tail limiter conducted backwards

In P-only mode the P pair drew 67 uA instead of 40 uA (input stage alone, tt,
mid tap, operating point). M126 had its gate at VSSA, so it conducted in both
directions. Once M123 gave more than Ib6, the excess flowed back through M126
into the P tail and nothing capped IP. M126 is now diode-connected from the P
tail to the limiter node, so it turns off when the limiter node rises above the
tail, and IP stops at Ib2 (40.1 uA in the same run).

## PONLY left the current switch on

With the override as first planned, PONLY grounded the M122 mirror input but
left the switch gate at VSW. At the mid tap the switch conducted in reverse and
the N pair drew 139 uA (input stage alone, tt, PONLY asserted). PONLY now also
pulls the switch gate to VSSA behind the series gate that cuts off VSW. The N
pair then carries nothing and the P pair 40 uA.

## Single-pair ends unequal in gm

With the P pair at W = 40 um the N-only end had 1.18 times the mid-rail gm
and the P-only end 0.95 times (input stage alone, tt, DC sweep of VCM). At
IN = 0 the square-root loop gives IP of about 3.5 Iref rather than 4 Iref,
because M125 at zero current still has a gate voltage well above the square
law's. The P pair was widened to 60 um, which put both ends at 1.09 to 1.10
times the mid-rail gm at tt. In the whole amplifier the P-only end then still
had 0.95 times the mid-rail UGF (openloop, tt), so the P pair went to 68 um,
which holds the UGF within 0.977 to 1.029 of its mid-rail value at tt.

## Phase margin lost where the P pair works

In the whole amplifier the follower's phase margin was 48.5 degrees at
mid-supply and 53 degrees at 0.3 V, against 68 degrees where only the N pair
works (loop, tt), and a 50 mV step overshot by 28% (step, tt). The P pair at
68/8 um had a gate capacitance of about 0.55 pF a device, which put its fT near
12 MHz and loaded its tail node heavily, so the common-mode part of the signal
reached the summing stage late. The P pair was cut to 34/4 um at the same W/L.
The lowest margin rose to 57.5 degrees and the overshoot fell to 16.5%, with
the mid-rail offset spread unchanged (sigma 1.38 mV over 50 seeds).

## Phase margin at ff_hot

With 2 x 1.1 pF of Miller capacitance the follower's lowest phase margin was
53.9 degrees at ff_hot (loop, mid-supply), against 55 degrees. The output
pole, about 13 MHz with 60 uA in the output pair and 12 pF of load, sits too
close to a 5 MHz UGF there. Each capacitor was raised to about 1.25 pF. The
lowest margin became 58.5 degrees at ff_hot and 61.4 degrees at tt, and the
lowest loop UGF 4.38 MHz at ff_hot (loop, stand-in test multiplexer of pass
gates while the real one was being built).

## Operating point of the whole circuit not found

With the test multiplexer in place, ngspice found no operating point for any
bench whose input sat at mid-supply (every tt bench but follow and step failed
with "timestep too small" after gmin and source stepping). The blocks each
converged alone. Four changes, each tried by bisecting the netlist, brought
it back:
- The level shifters were latches held in reset by a latching VDDD detector.
  Both are bistable, so they are now ratioed shifters (a weak PMOS load against
  an input NMOS in series with an NMOS gated by VDDD), which also give a low
  output while VDDD is absent.
- The interlock waited on the actual gate drives of the other switches, which
  closed loops through the logic. It is now feed-forward from the shifted
  lines, with the delay stage still holding the pin gates' closing back.
- The idle ladder floated between two open switches. The bottom device is now
  always on, so the ladder sits at VSSA through its resistors.
- Short rppd straps joined ports that are one net (MCP to DNP, VABP to IABP).
  They are gone, and the nets are joined in the top level.
Even so, gmin stepping still failed, and the first cut shipped with a 1e9 Ohm
shunt on every node, 1000 first iterations and no gmin stepping in the
sign-off options, and still lost open-loop points and 2 of 50 offset samples.
That fix was at the wrong depth. The next section has the cause.

## Operating point needed a shunt on every node

The causes were two, both in the test multiplexer's logic, found by bisecting
a bare `op` of the follower at mid-supply with plain options (method=gear,
reltol=1e-4) through a scratch configuration that swapped parts of the
multiplexer for ties, at ss_cold where it failed last.

The level shifters held their normal-mode state with a weak load. The
shifted node sat high on a 0.5/10 um PMOS (about 11 uS), so while gmin
stepping pulled every node towards VSSA, every control line looked asserted
down to a gmin of about 1e-6, and the solution had to jump when the loads
won. A first redesign, a PMOS mirror pulling the node up against a 2 uA sink,
still stalled at a gmin of 1.2e-7, because gmin drew current through the idle
mirror diode and the mirror copied it onto the node. Each line now has its
complement made by an inverter on VDDD, and that complement holds the shifted
node at VSSA through a strong NMOS in normal mode (20/0.6 um in the end, see
the ss_cold note below), which is where gmin stepping pulls it too. The input pair and the mirror only act while the line
is high, the sink keeps the node low while VDDD is absent, and a 300 kOhm rhigh
keeps the idle mirror gate at VDDA.

With the shifters tied off, dynamic gmin stepping still reached 1e-12 at
ss_cold and then failed on the last solve with no gmin at all, with every
node NaN ("non-convergence, node ibias is nan"). The tap and feedback request
NANDs had PIN_OFF in their stacks, so in normal mode two off devices sat in
series and the node between them had no DC path. A run with a 1e-13 shunt
converged, and comparing it with a 1e-11 shunt moved only those four nodes.
PIN_OFF now gates each request through a transmission gate with a pull-down
behind it, so no node is left between two off devices. Every stacked device is
now as many times an inverter's width as its stack is high, because the
five-high PMOS stack of the pin request was the other piece whose removal
alone let ss_cold converge.

The pin-gate delay, a 0.5/20 um pull-down against a fast PMOS reset, is now a
balanced inverter driving an rhigh and the 2.4 pF cmim. At 130 kOhm the delay
was too short at ff_hot, where the peak current through INP after a reset at
the high tap reached 150.8 uA against 100 uA (tscan, ff_hot, in the sign-off
run), so the rhigh is now about 320 kOhm, which gives 79.5 uA there (tscan,
ff_hot). The startup bench ramps VDDA from zero, where most nodes have no DC
path, and lost its operating point at sf and fs, so it now starts with every
node at 0 V (uic), as a powered-down die does. The offset bench no longer
starts from a supply ramp at all: it is a DC sweep of the follower from 0.3 V
to VDDA-0.3 V at full supply. The sign-off
options carry no aid, and the bare `op` converges in dynamic gmin stepping at
all five corners.

## Current spike through INP after a reset at the high tap

Once the pin gate drivers were made strong, the pin gates closed about 25 ns
after the soft gate, before INP_INT had discharged, and the peak current
through INP's 1 kOhm reached 0.92 to 1.2 mA at every corner (tscan) against
the 100 uA of our own row. The delay capacitor was raised from 12 x 12 um to
40 x 40 um and the delay device lengthened to 20 um, so the soft gate has
several of its time constants to bring INP_INT to the pin first. The peak is
now 71 to 80 uA (tscan at tt, ss_cold and ff_hot) with 1.1 to 1.3 pC in all.

## Bus reading off by 10 mV at the low tap in P-only mode

The test scan read 9.97 mV of error at the low tap with PONLY, and the P pair
carried 57.9 uA instead of 40 uA (tscan, tt). M126 had its well at the P tail.
With PONLY at the low tap the limiter node rose well above the tail and
forward-biased M126's drain junction, which fed 18 uA into the P pair and
disturbed the input. M126's well now sits at VDDA. The error fell to 0.008 mV
and the selected pair carries 39.9 to 40.3 uA.

## Tail balance 280 mV low at ff_hot

A DC sweep of the follower put IN = IP at 1.52 V at ff_hot, where VDDA/2 is
1.80 V, and at the top of the range the N tail carried 47 uA instead of 40 uA
(balance, ff_hot). The current switch was 20/2 um against the pair's 8 um.
It was rebuilt from six of the pair's units (84/8 um), so that it has the
pair's L and, at the balance point, its current density. The balance did not
move (1.524 V, balance at ff_hot). Its drain, the M122 diode at 20/4 um, sat
at about 0.65 V at ff_hot, only just above the N tail, so the switch worked
in triode near the balance point, and at the top of the range the N tail rose
above that diode and the switch conducted backwards into it. M122 and its copy
are now 2/8 um, which lifts the mirror input above the tail. The balance is
within 15 mV of VDDA/2 at every corner on the schematic (balance, all five
corners) and the N tail stays at 40 uA at the top.

## Open-loop points lost at ss_cold with the extracted input stage

With the input stage extracted, the open-loop sweep converged at every point
in dynamic gmin stepping at tt, ff_hot, sf and fs, but at ss_cold a few common
modes still failed, where OUT is held at mid-supply while both inputs sit
low: 0.15 V, 0.80 V and 2.25 V in a sign-off run with the shorter pin-gate
delay, and 0.65 V and 0.80 V in the clean-clone CI run (openloop, ss_cold). The same
circuit on the schematic input stage converged at 0.15 V, and so did the
follower at every common mode in 0.1 V steps (scratch decks of a bare `op`,
ss_cold). Three changes were tried, each on the failing point at 0.15 V and
then on the sweep:
1. The level shifters' complement on VDDD was widened to 100/0.5 um and the
   holding NMOS to 20/0.6 um, because at ss_cold VDDD leaves those devices
   0.1 to 0.2 V of overdrive and under a large gmin the control lines looked
   half asserted. The loop bench at ss_cold then converged at all three
   levels, but the open-loop point did not.
2. The VSW divider went from 1 uA to 10 uA, because a gmin of 1e-6 pulled VSW
   to 0.3 V. The late gmin retries at tt went away, the ss_cold point did not.
3. The shifter mirror went to 8:1 with a 0.5 uA sink, so that gmin drawn
   through the idle mirror diode reaches the shifted node at an eighth. The
   fold stayed at the same gmin (4.77e-5), so it does not come from the
   shifters.
Just above that gmin the N tail node reads 4.2 V with a 3.0 V supply and an
inverter output reads -0.64 V, which no branch of the circuit can drive, so the
stall sits in the hv device models' internal nodes under the diagonal gmin.
Leaving the junction areas of the extracted devices to the model, as the
schematic does, let the same point converge, which shows how close to a fold
it is. The rows judged by the open-loop bench at ss_cold stay in the pending
list with the figures of the other corners.

## Loop UGF at ff with the passives at wcs

The crossing of fast transistors at 105 C and 3.6 V with the MIM capacitors
at their wcs end gives a follower loop UGF of 3.59 MHz against 4 MHz
(`make crossings`, loop, ff_res_wcs), while ff_hot, with the capacitors at
bcs, has 4.27 MHz and 58.8 degrees. Two trials on a scratch copy raised the
output pair's quiescent current, to lift the output pole, and cut each Miller
capacitor from 29 um to 26.5 um square:
- output pair 1.5 times as wide: 4.20 MHz at ff_res_wcs, but 55.6 degrees and
  a 20.2% overshoot at ff_hot (loop and step, ff_hot), which misses the step
  row;
- output pair twice as wide: 4.19 MHz at ff_res_wcs, 56.6 degrees and 19.1% at
  ff_hot, and 379 uA of supply current at tt (idd, tt).
The second trial met every row it touched, but with under 2 degrees, 1% and
21 uA to spare, so it was not taken at first. A third trial kept the twice
wider output pair and gave the Miller capacitors 27 um: 4.06 MHz at
ff_res_wcs, 57.6 degrees and 18.0% overshoot at ff_hot, and 379 uA at tt
(loop at ff_res_wcs and ff_hot, step at ff_hot, idd at tt, on a scratch
copy). The Miller-capacitor fault is still caught at ff_hot (53.6 degrees).
That trial was taken. It spends 62 uA of the supply budget to meet the
crossing, and leaves 2.6 degrees, 2% and 21 uA of margin at the sign-off
corners.

## Test scan with the sequencer in d_cosim too slow for CI

With the sequencer acting through d_cosim and a free-running 50 MHz clock on
the CLK pin, the scan of three codes (96 us) did not finish in 12 minutes at
tt, and a 10 us slice of it took 180 s for 35 000 timepoints, which puts the
whole scan near half an hour a corner. The scan with
the control lines driven by sources had taken 94 s in all. Every clock edge
is a breakpoint, and the 20 fF pin capacitors behind 1 kOhm gave 20 ps
corners that the truncation error had to resolve (3 us slices: 10 800
timepoints with the capacitors, 3 900 without them, 220 with the clock held
low). No device couples CLK to the analog blocks, and the sequencer is static.
The tester now clocks in 0.7 us bursts around each of its own edges, and the
pin capacitors are left out (tscan, tt: 4.5 minutes).

Those bursts still held 35 to 50 cycles where the sequencer needs 2 to 9
rising edges (two for the reset synchroniser, nine for a code change while it
runs, five for a strobe and three to clear its synchroniser), and 86% of the
timepoints fell inside them. The tester now clocks exactly those edges after
each of its own edges, with three spare, 162 cycles in all instead of 890,
and the strobe is high for two cycles. Every figure of the scan agrees with
the burst deck's to five or six digits at tt, ss_cold and ff_hot, and the scan
takes about a third less time (tscan, tt: 227 s before, 146 s after). The
5 us steps stay, because 2.5 us into a judged step the amplifier's own offset
is still 4 uV and the selected tail 32 nA from their values at 5 us.

## Time reversal in Icarus under d_cosim

The first scan with clock bursts printed "time reversal in Icarus Shim VPI"
at 62.97 us (tscan, tt), where the change from P only to both pairs turns
the taps back on, and signoff voided the run although every figure was
printed. d_cosim cannot take back a timestep, and an analog step that held a
clock edge was rejected after Icarus had run to its end. With the
sequencer's outputs leaving d_cosim 200 ps after the edge, the control lines
began to switch within that step. Limiting the analog step to 2 ns did not
help, and 2 ns with 1 ns bridge delays stopped at the first strobe with a
timestep too small on BUS_IN. A delay of 1 ns in d_cosim alone ran clean
(tscan, tt, 5.5 minutes), and the figures did not move (bus error 0.0228 mV
in both runs).

## Test-mode operating point lost at ss_cold

The first gate-voltage bench solved each operating state as a DC operating
point, and at ss_cold the state "high tap, bus on OUT, N only" found none
(gmin, source stepping and the transient operating point all failed; the CI
run on commit 28dd7c3, gates at ss_cold). Bisection of the
control lines on a copy of that deck showed two causes. With only LADDER_EN
and PIN_OFF high, as during the sequencer's two-cycle entry, the pin, tap and
feedback gates are all open, so INP_INT and INN_INT have no DC path, and no
operating point exists. With every line of the N-only state high the point was
still lost, while the same state without NONLY converged; that cause was not
found. No chip sits in such a state at DC. The bench now reaches every state
by a transient from the normal-mode operating point, as the tester does, and
reads the device voltages after 15 us (gates, ss_cold and ff_hot).

## Gate voltage above VDDA in an off series stack

The transient gate-voltage bench found 3.29 V across a gate at ss_cold, where
VDDA is 3.0 V (CI run on commit 16c2723, gates at ss_cold). The pin-request NOR in the test multiplexer
has five PMOS in series. When the tap and feedback lines rise, its inner
nodes float and are coupled above VDDA by the gate edges, until the
drain-to-well junction holds them about 0.29 V up. At -40 C the leakage that
would pull them back is too small to act within the run. The devices stay
under the kit's 3.3 V rating at ss_cold, and at ff_hot the excess is 3 mV.
This is ordinary behaviour of a CMOS stack and was left as it is. The row
gate_voltage_max bounds the largest gate voltage at the supply maximum of
3.6 V with 50 mV beside it.

## Open-loop sweep at ss_cold after the wider output pair

With the output pair twice as wide, the open-loop bench at ss_cold lost the
operating point of its DC sweep's first point (0.1 V) and of five AC points
(0.3, 0.4, 0.6, 0.7 and 0.8 V), where it had lost two AC points before (CI run
on commit e7aa55f, openloop, ss_cold). Every other bench at ss_cold, the
model's DC sweeps with OUT held and the crossings still converge. The
open-loop rows were already pending for the same kind of loss, and they stay
so; the attempts on this loss are recorded under "Open-loop points lost at
ss_cold with the extracted input stage".

## Open-loop operating point at ss_cold, at its cause

The three attempts under "Open-loop points lost at ss_cold with the extracted
input stage" (wider shifter complement, 10 uA VSW divider, 8:1 shifter
mirror) worked on the level shifters' strength and on the gmin at which the
solve stalled, and none of them reached the cause. We found it with fast
decks: scratch copies of the open-loop bench's run.sp at ss_cold that solve
one fresh `op` for each common mode (`reset` before each, so no point starts
from its neighbour), on the 50 mV grid from 0.1 V to 2.9 V and on the same
grid shifted by 25 mV, because the lost points move with any change of the
netlist. A point counts as lost when dynamic gmin stepping fails. The landed
circuit lost 5 of 56 points on the shifted grid, all between 0.325 V and
0.875 V. Three structures decided it.

At the P-only end two nodes were set by the difference of two nominally equal
sources. The M122 diode carried Ib1 less the switch's share of Ib7 (0.39 uA at
ss_cold), and the limiter node sat between Ib6 and M123, with Ib6 in triode at
0.16 V below 0.45 V (scratch operating points, ss_cold, schematic). Which
source won was left to PMOS against NMOS skew. Now:
- One more Ib1 finger (xmka, 2.5 uA) keeps M122 at IN + 2.5 uA at every
  common mode. The copy of IN subtracts a quarter of that finger (xmkac) after
  the quarter-scale mirror, so the square-root loop still sees IN alone.
- Ib6 and Ib2 each carry one finger more than 4 Iref (xmib6k, xmib2k), so the
  limiter takes at least 2.5 uA from the P tail at the P-only end and neither
  Ib6 nor M123 is pushed into triode by the other (6.5 uA through M126 at
  0.1 V, ss_cold).
- M126 is an NMOS cascode at VBNC instead of a PMOS diode with its well at
  VDDA (next note).
- At the N-only end M123 carries about 0.15 uA and the P tail sits between
  Ib2 and the limiter. Channel-length modulation leaves Ib2 with its extra
  finger the larger by about 0.5 uA at every corner, so the tail rises until
  Ib2 leaves saturation (2.78 V on a 3.0 V supply at ss_cold, 0.22 to 0.27 V
  below VDDA at the five corners; scratch operating points, schematic). A
  designed surplus was tried as well, a small copy of IN from the PMOS copy
  chain into the tail. At 1/64 it raised the open-loop UGF at 2.25 V by 9%
  (ugf_ratio_max 1.094 against 1.046 without it, openloop, tt, schematic),
  and at 1/256 by 2%. With the 1/256 copy both open-loop grids converged, but
  the follower's fresh operating point at 0.1 V and 0.3 V at ss_cold failed
  (the CI run on commit 0db2352 fell back to the transient operating point in
  the loop and follow benches, and the Miller-capacitor fault was no longer
  caught because its loop run at ss_cold gave no figure). Without the copy the
  follower converged at both inputs, so the copy was taken out and the N-only
  end keeps its surplus from channel-length modulation alone.

With these the shifted grid lost two points and the sign-off grid one, and
each still failed with the real test multiplexer in place and converged with
an ideal one. Two parts of it decided the rest, both by a weak high level
under the large gmin of the first homotopy steps. The lines into the input
stage (NONLY_HV_B, PONLY_HV_B and their partners) came from 1/0.6 um
inverters, so the input stage looked half in test mode, and the pin-gate
drivers (2/0.6 um) left the pins half open at low common mode. Each alone,
made ten times wider, let 0.575 V and 0.625 V converge. The pair-select
outputs are now ten times wider. Wider pin-gate drivers also helped at the
high common mode, but their fast edge put 126 uA into INP after a reset at
the high tap (tscan, ff_hot, scratch run; three times wider gave 139 uA),
against 100 uA, so they stay as they were (81.3 uA). At the high common
mode the level shifters' complement decided: with the complement inverters
driven ideally the lost points converged, and so they did with an LV PMOS in
each complement inverter, which has about 0.6 V of overdrive where an hv PMOS
has 0.2 V at 1.08 V and -40 C (the complement sees VDDD only). Its NMOS stays
hv, because an LV one leaks 25 nA from VDDD at ff_hot with the line low. The
shifters are latches now (below).
With every change in place, the extracted input stage and fresh operating
points, no point of either grid is lost at ss_cold (57 of 57 and 56 of 56
converge in dynamic gmin stepping, with no source stepping or transient
operating point).

The open-loop bench now also seeds each point's operating point from its
neighbour's solution as a nodeset, starting from mid-rail. That is not the
fix, and the mends above stand without it. It keeps every point of every
corner out of gmin and source stepping and cut the ss_cold run from 1118 s
to about 100 s.

## Level shifters held by a weak sink

Each level shifter held its node low in normal mode with a strong NMOS, but
the node's other states hung on a 0.5 uA sink at VBN, an rhigh on the idle
mirror gate and an 8:1 mirror, and each asserted line drew its input pair's
current (1.56 mA with all ten lines high at tt). Each shifter is now a latch:
two strong NMOS pull-downs, one gated by the line and one by its complement,
cross-coupled PMOS loads with NMOS keepers, and MOS capacitors on the two
nodes. Either state is held by devices fully on and draws no current. With
VDDD absent both pull-downs are off, and the latch powers up low by its
capacitors on a fast VDDA ramp and by its weaker load on a slow one. A line
left high when VDDD collapses stays latched until VDDD returns with the line
low. The complement's PMOS is an LV device, for the reason given under
"Open-loop operating point at ss_cold, at its cause".

## P tail stepped to Ib2 below 0.45 V

At the P-only end the P tail carried Ib2 (40.2 uA) below about 0.45 V and
I(M123) (34.8 uA) above, an 11% step in IP (scratch operating points of the
open-loop deck, ss_cold, schematic), although the comment said the limiter
held IP at I(M123). M126 was a PMOS diode with its well at VDDA, and with the
tail near 1.25 V its body effect raised its threshold past the voltage it
had. The NMOS cascode at VBNC conducts at every common mode, so IP follows
I(M123) from 0.1 V up (36.2 uA at ss_cold), and the UGF at the bottom of the
range no longer rises by 4% (openloop, tt, schematic: 5.38 to 5.34 MHz from
0.1 V to 0.6 V, where it was 5.59 to 5.35 MHz). When M123 gives more than Ib6
(P-only mode) the limiter node rises and the cascode turns off, and VBNC sits
too low for it to conduct back into the tail. A PMOS diode with its well at
the tail would have had no body effect, but it conducts into the tail
through its drain junction whenever the limiter node rises.

## Supply current peaked between the bench's points

The idd bench read 379.1 uA with the input at mid-supply (tt), while the
amplifier's own current, the VDDA current less what OUT sources into the
load, was 436.8 uA at a 2.21 V input (idd over the range, tt, on the landed
circuit). The square-root loop copied IN twice at full scale (80 uA at the
N-only end), and the summing stage's top sources carry the N pair's current
as well. The copy chain now runs at a quarter of IN, every device a quarter as
wide, so M125 keeps its current density and VSG, and the two cascode
references in the bias block run at 5 uA instead of 10 uA, because only gates
hang on those lines. The peak fell to 373.2 uA at a 2.17 V input (idd over
the range, tt, scratch run of this tree).

## Quarter copy of M122 7% short

With xm122c drawn as a lone 0.5 um wide device beside the 2 um M122, the
copy carried 0.667 uA where a quarter of M122's 2.885 uA is 0.721 uA
(scratch operating point, ss_cold, schematic), a narrow-width error that
left the square-root loop short of IN at the N-only end. M122 is now four
0.5 um fingers and the copy one finger of the same width (0.728 uA in the same
run), drawn between M122's fingers.

## Tail balance moved with the steering mends

The drawn input stage's row tail_balance_drawn went from -3.6 mV (ss_cold,
the CI run on commit e7aa55f) to +1.3 to +1.7 mV over the five corners
(`signoff run signoff/input_stage.toml`, scratch run of the redrawn stage).
The schematic of the new stage gives the same values to 1 uV, and the old
schematic gives the old ones, so the drawing did not move it. The keep-alive
and the extra Ib2 and Ib6 fingers shift which common mode carries equal
tails by a few millivolts, and the balance stays well inside 150 mV.

## Phase margin set by the top mirror's pole

With the loop judged from 0.3 V to VDDA-0.3 V, the lowest margin was
57.8 degrees at ff_hot with the input at 2.1 V (CI run on commit 4bb87b9),
against a goal of 60 degrees before the summing and output stages are drawn.
The top mirror xm1 and xm2 (160u/4u each) hangs about 1.5 pF of gate on MT,
and the half of the signal that goes round the mirror arrives late near the
UGF. Four trials on scratch copies (fast decks of the loop bench, one
operating point and one AC sweep a point, extracted input stage, ff_hot):
- 80u/2u, the same W/L at a quarter of the gate area: 69.9 degrees, but the
  mirror's mismatch took the offset's 3 sigma at mid-rail from 4.12 mV to
  7.02 mV (offset, tt, 50 samples), too near 7.5 mV.
- 120u/3u: 64.0 degrees.
- 150u/2.5u, with the top cascodes at 120u/2u: 65.5 degrees (loop, ff_hot)
  and 6.00 mV of offset (offset, tt).
- 180u/3u, with the same cascodes: 62.0 degrees (loop, ff_hot) and 4.89 mV of
  offset (offset, tt). This one was taken.
Top cascodes of 160u/4u, tried for gain, cost 6 degrees (58.1 degrees at
2.1 V), because their gate and junction area load the fold nodes. The faster
mirror also shortens the fold delay that sets the THD: -78.3 dB at ff_hot with
150u/2.5u, against -71.0 dB before (thd, ff_hot, scratch run).

## Miller-plate fault escaped the better margin

The planted fault that put the P-side Miller capacitor's plate on GP read
53.4 degrees against 55 before the mirror change and 59.9 degrees after it
(loop points at ff_hot, scratch deck), so loop_pm no longer caught it. Moving
both plates onto the gain nodes, plain Miller compensation, gave 55.2 degrees,
too close to the limit to be a reliable catch. The fault now draws both Miller
capacitors 17 um square instead of 27 um, a slip in one number: the loop UGF
rises to about 12 MHz and the margin falls to about 20 degrees at ff_hot.

## Summing-stage headroom at the corners

Operating-point margins (VDS less the model's VDSS) on the landed tree
(`make headroom`, extracted input stage): xm4 18.8 mV at ff_hot in the
follower at 0.1 V, xm9 and xm10 31 mV at ff_hot at 3.5 V, xm11 and xm12
41.6 mV at ss_cold. Each stack has room at every corner (at ff_hot the top
pair has 0.632 V of output VSG against 0.41 V of VDSS), but the cascode
biases put it in the wrong place and the bottom sources ran at a high
current density. Mends, each tried on scratch decks at ff_hot, ss_cold and tt:
- xm11 and xm12 twice as wide on a gate line of their own at half the unit's
  current density (a 40u/20u diode fed 5 uA from half a VBP unit), so each
  still sinks 40 uA: xm11 rose from 41.6 to 98.7 mV at ss_cold.
- The VBNC diode from 1u to 1.2u wide lowers DPP: xm9 and xm10 rose from 31
  to 74 mV at ff_hot, and xm11 kept 68 mV at ss_cold. At 1.5u it fell to
  32 mV.
- The VBPC diode from 1u to 1.25u wide with the top cascodes at 120u/2u
  raises DNP: xm4 rose from 18 to 62 mV at ff_hot at 0.1 V. With the mirror
  at W/L = 40, xm2 at 60 uA then kept too little at the top of the range, so
  the mirror is W/L = 60.
- A mirror of 160u/2u alone put MT so near VDDA that xm3 kept 13 mV and the
  mirror branch's floating source left saturation at 0.1 V.
- The output PMOS 1.25 and 1.5 times as wide, with its replica scaled to keep
  the quiescent current, raised GP and left xm4 below VDSAT at 0.1 V.
The supply current rose by 5 uA, the new gate line. With every mend the
least margin of any summing-stage device is 62.2 mV, xm4 at ff_hot in the
follower at 0.1 V (`make headroom` on the circuits of commit bff57dd).

## Follower loop gain at VDDA-0.1 V at ff_hot

With the input at 3.5 V at ff_hot the output PMOS sources 253 uA with 0.1 V
across it, in triode (gm 0.92 mS, gds 1.72 mS), and the class-AB PMOS xm7 is
off, so GN stays put and OUT follows GP alone at about half its swing. The
loop gain at 10 Hz was 59.1 dB against 60 dB (scratch deck, extracted input
stage). Attempts, each read at that point:
1. More room in the bottom stack (xm9 and xm10 from 31 to 74 mV): no change,
   58.1 dB with the 80u/2u mirror of the phase-margin trials.
2. A longer or wider top mirror, for a lower VDSAT and more output resistance
   at DNP: 120u/3u 59.2 dB, 160u/2u 59.9 dB, 180u/3u 60.0 dB. Longer top
   cascodes (160u/4u) gave 58.9 dB.
3. The output PMOS 1.25 and 1.5 times as wide with its replica: 58.4 and
   58.7 dB, and xm4 left saturation at 0.1 V.
The 180u/3u mirror with 120u/2u cascodes was taken for the phase margin and
the offset as well, and gives 60.03 dB (loop, ff_hot, sign-off run on commit
bff57dd). An AC current injected into GP with the loop opened at DC by a
1 GH inductor (scratch deck, 3.5 V, ff_hot) showed why the lever is weak: GP
sees 27 MOhm, and 88% of the current leaves through the bulk of xm8, the
class-AB NMOS, which carries the whole output branch (40 uA) with 2.17 V
across it. The slope of its substrate current, not the cascodes, sets the gain
node's resistance there. xm8 and its twins at 60u/2u gained 0.6 dB for
1.2 degrees of margin and were not taken.

## Output current into a short at ff, -40 C, 3.6 V

With OUT shorted to VSSA the loop drives GP to VSSA, and with OUT shorted to
VDDA it drives GN to VDDA, so the output pair conducts with the whole supply
on its gates. The short bench (a follower with OUT held at one rail by a 0 V
source and the input at the other) read 21.6 mA sourced and 20.7 mA sunk at
tt and 25.8 and 22.1 mA at ff_hot, but 34.2 and 32.0 mA with fast devices at
-40 C and 3.6 V (`signoff sim crossings/amarail.toml short --corner ff_hot
--at temp=-40` on the circuits of commit 1b05711), over the 30 mA
row of our own. Three ways of limiting it were tried, each judged by the
short at that crossing and by the follower's loop gain at 10 Hz at VDDA-0.1 V
at ff_hot (60.03 dB before, scratch decks from those runs):
1. A 1/200 replica of the output PMOS into an rppd of about 5 kOhm, whose
   voltage turns on an NMOS that lifts GP through a 1:10 PMOS mirror (and
   the same for the NMOS). It limited at 26.0 and 24.5 mA, but the loop gain
   fell to 59.90 dB. In normal operation the replica still puts about 14 mV
   on the resistor, and the sense NMOS's subthreshold slope feeds GP back
   into GP through the mirror, which loads the gain node. Without the mirror
   device the gain came back to 60.02 dB.
2. The replica's current compared with a copy of the class-AB stack's
   finger current, so that the mirror's gate is pinned at VDDA until the
   trip. The loop gain stayed at 60.02 dB and the limit was 24.5 and
   25.8 mA, but a 50 mV kick on the shorted OUT grew into a 2.5 MHz
   oscillation (22.1 to 27.1 mA after 2 us): the limit loop closes through
   GP and the fold node behind it, with the Miller capacitor there now tied
   to a fixed OUT.
3. Clamps in the class-AB control: an NMOS follower from VABN holds GP about
   one VGS above VSSA against the summing stage's 40 uA pull-down, and a PMOS
   follower from VABP holds GN below VDDA. They form no loop, and in normal
   operation they are reverse biased by more than a volt. This was taken:
   25.1 mA sourced and 26.6 mA sunk at the crossing, steady after the same
   kick, with the loop gain at 60.03 dB. The short current at the sign-off
   corners fell to 10.3 to 20.7 mA sourced and 12.7 to 19.8 mA sunk.
The clamp's floor tracks the NMOS threshold, which is highest when cold, so
the limit is tightest where the devices are strongest.

## Falling slew a quarter of the rising

A 2 V follower step at tt slews at 28.55 V/us rising and 7.21 V/us falling
(model bench, tt, sign-off run on commit c564481; it takes the rate between
20% and 80% of the step). Before M126 became an NMOS cascode the falling rate was
15.17 V/us (design review, section "Review of the steering at its edges").
On a falling step INN follows OUT, so the N tail node follows OUT down and
the current switch takes the N tail away as OUT passes the crossover. The P
tail is set only through the quarter-scale square-root chain, which lags by
about 100 ns. A probe of the tails by KCL at the fold nodes (scratch copy of
the model's follower deck, tt, on the circuits of commit 1b05711, before the
short-circuit clamps, which left both slew rates unchanged) shows IN + IP falling from 40 uA to 5.7 uA
about 150 ns into the step, while the P tail is still 0.6 uA, and IP
reaching 26 uA only after 300 ns. The Miller capacitors then discharge with
what little tail current there is.

This is stated and not mended here. A slew boost is planned after the
trimmed variant, with a goal of 14 V/us falling at tt, no quiescent current
added, and the limiter's DC accuracy kept. Two ways are known not to work:
- Going back to the PMOS M126 is no fix. It restored the falling slew only by
  leaking Ib2 into the P tail, which is the DC error of the limiter that the
  NMOS cascode removed.
- The P tail's own level is no trigger. In the falling step the P tail node
  bottoms at 1.319 V at tt and 1.348 V at ff_hot, which is its DC level with
  a 0.27 V and a 0.40 V input (design review, same section), so a boost
  triggered there would also act at a 0.3 V DC input, and it would sit near
  0 V in NONLY mode and at power-up. The trigger must be something that only
  a large step has, such as the N pair's full imbalance.
