# Amarail datasheet

Amarail is a rail-to-rail input and output operational amplifier for a 3.3 V
microcontroller on IHP SG13G2, built from the kit's sg13_hv MOS devices. A
complementary input stage has its tail currents steered by a square-root
circuit, so that sqrt(IN) + sqrt(IP) stays near 2 sqrt(Iref) and the
transconductance holds over the whole input common-mode range. A folded-cascode
summing stage, a class-AB output stage with cascoded Miller compensation, a
bias block and a test multiplexer complete the analog macro. A small test
sequencer lets the production tester read each input pair's offset on the
analog test bus.

In normal mode the application closes the loop around INP, INN and OUT, and
the test multiplexer connects the pins straight to the amplifier. In test mode
the sequencer disconnects the pins, feeds OUT back to the inverting input,
drives the non-inverting input from a resistor ladder and routes the
amplifier's input and output in turn to TBUS.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground |
| VDDD | supply | logic supply of the sequencer and the level shifters' inputs |
| INP, INN | analog input | amplifier inputs, rail to rail |
| OUT | analog output | amplifier output, rail to rail |
| IBIAS | analog input | bias current sourced into the pin, doubled inside to Iref = 10 uA |
| TBUS | analog output | shared analog test bus, driven only in test mode |
| CLK | logic input | sequencer clock |
| RST_N | logic input | asynchronous reset of the sequencer, active low |
| TEST[1:0] | logic input | test mode and pair selection, asynchronous |
| STROBE | logic input | step request, asynchronous |

The ten control lines between the sequencer and the analog macro (LADDER_EN,
TAP0, TAP1, TAP2, PIN_OFF, FB_EN, BUS_OUT, BUS_IN, NONLY, PONLY) are internal.
Each enters the macro through a latch level shifter that draws no static
current in either state. Its latch powers up low while VDDD is absent, and its
complement pull-down holds it low as VDDD rises with the line low, so the
amplifier powers up in normal mode in either supply order. A line that is high
when VDDD collapses stays latched until VDDD returns with the line low.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Die temperature | -40 | 27 | 105 | C |
| IBIAS | | 5 | | uA |
| IBIAS pin voltage | 0.82 | 0.91 | 0.99 | V |
| Load on OUT | | 10 kOhm to mid-supply in parallel with 10 pF, plus 2 pF of test bus | | |
| Signal source resistance | | 1 | | kOhm |
| CLK frequency | | 50 | | MHz |

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, resistors and
capacitors at wcs), ff_hot (3.6 V, 105 C, at bcs), sf and fs (3.3 V, 27 C).

IBIAS sinks the bias current into an NMOS diode, so the pin sits at that
diode's gate voltage, 0.82 V at ff_hot to 0.99 V at ss_cold (0.91 V at tt;
operating points of the open-loop deck, schematic, scratch runs). The
microcontroller's current source must therefore hold 5 uA with its output at
up to 1.0 V above VSSA. The benches drive the pin from an ideal current
source.

## Test modes

| TEST | Mode | Pairs |
|---|---|---|
| 00 | normal | both, steered |
| 01 | test | N pair only |
| 10 | test | P pair only |
| 11 | test | both, steered |

In test mode each rising edge of STROBE advances one step, and after the sixth
step the sequence starts again.

| Step | Tap | Tap voltage | TBUS carries |
|---|---|---|---|
| 1 | low | 2/22 VDDA | amplifier input |
| 2 | low | 2/22 VDDA | OUT |
| 3 | mid | 11/22 VDDA | amplifier input |
| 4 | mid | 11/22 VDDA | OUT |
| 5 | high | 20/22 VDDA | amplifier input |
| 6 | high | 20/22 VDDA | OUT |

The tester takes the difference of the two readings at each tap, which is the
selected pair's offset. The tap voltage itself is not known to better than a
few millivolts, which is why both readings are taken. At the low tap only the
P pair has headroom and at the high tap only the N pair, so the N-only reading
at the low tap and the P-only reading at the high tap are stepped through but
carry no information.

The sequencer breaks every switch before it makes. PIN_OFF rises two CLK
cycles before a tap line, the tap lines are all low for two cycles between
taps, the bus gates are low for two cycles between readings, and on exit every
tap line falls two cycles before PIN_OFF. Interlocks behind the level shifters
keep the same order whatever the control lines do, so RST_N may be asserted
at any time. A change of TEST from one test code to another (01 to 10, say)
passes through the exit and entry sequence with the pins still cut off.

The tester must observe these rules:

| Rule | Value |
|---|---|
| STROBE high and low | at least 2 CLK cycles each |
| First STROBE after a change of TEST | at least 10 CLK cycles later (an earlier edge can be ignored) |
| STROBE to STROBE | at least 8 CLK cycles (an edge during the two-cycle gap is ignored) |
| TEST stable before it acts | 2 CLK cycles (a code held under one cycle is ignored, and one held for one to two cycles can act) |
| Settling before a TBUS reading | 5 us (the testbench's reading time) |
| Meter on TBUS | at least 1 GOhm input resistance (the test_scan figure holds for 1 GOhm with 2 pF; a 10 MOhm meter puts the reading error over 1 mV) |

CLK may be stopped between steps, because the sequencer is static. The
testbench clocks only after each of its own edges, for the cycles that the
sequencer needs to act on it and three more.

## Electrical characteristics

Every figure below comes from `signoff run signoff/amarail.toml` on commit
c564481, which ended in SIGNOFF PASS, and gives the worst of the five
corners. Source says what was
simulated: the transistors with the input stage extracted from its layout and
the other four blocks as schematics with estimated wire loads, the Python
model with its tables from those transistors at the same corner, the RTL in
Icarus, or the routed sequencer. Offsets are the mean plus or minus 3 sigma
of 50 fixed-seed mismatch samples at tt. Every binding row and every row of
our own is met, and a stretch row is printed and gates nothing.
`signoff/pending` holds one line, the trimmed-offset variant, which is not
built yet. Later commits changed the circuits only in a comment of the output
stage, so these figures and the recorded runs made on commit c564481 stand
for this tree.

| Row | Limit | Value (worst corner) | Conditions | Source | State |
|---|---|---|---|---|---|
| ugf_flat_low | at least 0.8 | 0.983 (ss_cold) | open-loop UGF over input CM 0.1 V to VDDA-0.1 V, least, relative to mid-rail | transistors | met |
| ugf_flat_high | at most 1.2 | 1.104 (ff_hot) | as above, greatest | transistors | met |
| dc_gain | at least 75 dB | 86.5 dB (ff_hot) | open loop, OUT at mid-supply | transistors | met |
| loop_ugf | at least 4 MHz | 5.25 MHz (ff_hot) | unity-gain follower, stated load, lowest over 0.3 V to VDDA-0.3 V in 0.1 V steps | transistors | met |
| loop_pm | at least 55 deg | 62.0 deg (ff_hot) | as above | transistors | met |
| thd | at most -66 dB | -74.7 dB (ff_hot) | follower, 10 kHz, 2.6 Vpp at mid-supply | transistors | met |
| offset_mid | 3 sigma at most 7.5 mV | 4.89 mV | mid-rail, tt | transistors | met |
| offset_shift | 3 sigma at most 12 mV | 4.36 mV | offset at VDDA-0.3 V less offset at 0.3 V, tt | transistors | met |
| supply_current | at most 400 uA | 378.1 uA | normal mode, tt, VDDA current less what OUT sources into the load, largest over 0.3 V to VDDA-0.3 V (at 2.17 V) | transistors | met |
| ladder_off | at most 100 nA | 1.76 nA (ff_hot) | ladder current in normal mode | transistors | met |
| noise_density (stretch) | at most 30 nV/rtHz | 83.5 nV/rtHz (ff_hot), 61.5 at best | input-referred at 10 kHz, .noise | transistors | unmet, printed |
| dynamic_range (stretch) | at least 100 dB | 91.2 dB (ff_hot), 93.6 at best | follower, full-scale 1 kHz sine against noise and distortion in 20 Hz to 20 kHz | model | unmet, printed |
| follow_typical | at most 10 mV | 0.11 mV | follower tracking error over a 0.1 V to VDDA-0.1 V ramp, tt | transistors | met |
| follow | at most 10 mV | 0.15 mV (ff_hot) | as above, every corner | transistors | met |
| step_overshoot | at most 20% | 8.7% (ff_hot) | follower small step at 0.3 V, mid-supply and VDDA-0.3 V | transistors | met |
| startup | at most 20 us | 7.34 us (sf) | follower settled to 10 mV after VDDA power-up | transistors | met |
| test_scan | at most 1 mV | 0.018 mV (sf) | bus reading against the amplifier's own offset, every valid tap and pair code, TBUS read by 1 GOhm and 2 pF, sequencer acting through d_cosim | transistors and RTL | met |
| model_thd | at most 3 dB | 0.50 dB (ss_cold) | model THD against the transistor transient, same corner | model and transistors | met |
| sequencer_bench | 0 | 0 failures | RTL against its cycle model, every cycle, directed and 60 000 random cycles | RTL in Icarus | met |
| sequencer_reset | 0 | 0 unknown outputs | from reset on, TEST and STROBE unknown during reset | RTL in Icarus | met |
| flow_drc | 0 | 0 | detailed-route DRC | routed sequencer | met |
| flow_antenna | 0 | 0 | check_antennas | routed sequencer | met |
| setup_slow / hold_slow | at least 0 ns | 2.294 / 0.302 ns | slow Liberty, flow SPEF, 5% derate | routed sequencer | met |
| setup_fast / hold_fast | at least 0 ns | 3.281 / 0.097 ns | fast Liberty, flow SPEF, 5% derate | routed sequencer | met |

Rows of our own guard the design's own mechanisms:

| Row | Limit | Value (worst corner) | Conditions | Source | State |
|---|---|---|---|---|---|
| openloop_out_centred | at most 100 mV | 0.03 mV (ff_hot) | OUT against mid-supply over the open-loop sweep | transistors | met |
| tail_balance | within 150 mV | 2.7 mV (sf) | common mode where IN = IP, less VDDA/2 | transistors | met |
| tscan_deselected_tail | at most 2 uA | 0.008 uA (ff_hot) | deselected pair's tail at a judged N-only or P-only step | transistors and RTL | met |
| tscan_selected_tail_low / _high | 32 to 48 uA | 39.6 to 42.9 uA | selected pair's tail at the same steps | transistors and RTL | met |
| tscan_wrong_steps | 0 | 0 | reads where a wrong tap, bus or mode line is driven or the bus input is over 50 mV from its tap | transistors and RTL | met |
| reset_inp_peak | at most 100 uA | 81.2 uA (ff_hot) | current through INP when RST_N falls at the high tap | transistors and RTL | met |
| reset_inp_charge | at most 3 pC | 1.26 pC (ff_hot) | charge through INP in the 3 us after that reset | transistors and RTL | met |
| model_gm_flat_low / _high | 0.9 to 1.25 | 0.987 (ss_cold) to 1.122 (ff_hot) | model's gm into the gain nodes over 0.1 V to VDDA-0.1 V, relative to mid-rail | model | met |
| gate_voltage_max | at most 3.65 V | 3.603 V (ff_hot) | largest gate-to-channel voltage, settled, four operating states | transistors | met |
| loop_pm_edge | at least 45 deg | 66.4 deg (ff_hot) | follower loop phase margin at 0.1 V and VDDA-0.1 V, the lower | transistors | met |
| loop_gain_edge | at least 60 dB | 60.03 dB (ff_hot) | follower loop gain at 10 Hz at 0.1 V and VDDA-0.1 V, the lower | transistors | met |
| openloop_gain_min | at least 75 dB | 86.1 dB (ff_hot) | least open-loop DC gain over the input CM sweep, OUT at mid-supply | transistors | met |
| short_source | at most 30 mA | 20.7 mA (ff_hot) | follower, OUT held at VSSA, input at VDDA | transistors | met |
| short_sink | at most 30 mA | 19.8 mA (ff_hot) | follower, OUT held at VDDA, input at VSSA | transistors | met |

Further figures from the same run, printed by the benches and judged by no
row:

| Figure | Value | Conditions | Source |
|---|---|---|---|
| Open-loop UGF at mid-rail | 5.37 to 5.70 MHz | open-loop bench | transistors |
| Follower loop UGF at 0.1 V and VDDA-0.1 V | 4.39 and 4.02 MHz (ff_hot) | loop bench | transistors |
| Square-law fit of the pairs | measured gm falls to 0.90 of the square law's inside the crossover | gm bench, CI run on commit e7aa55f | transistors |

### Slew rate

A 2 V step of the follower around mid-supply, with the stated load, slews at
these rates between 20% and 80% of the step (model bench, transistors, the
same run). The slew current is the rate times the Miller capacitance that the
model derives at that corner.

| Corner | Rising | Falling | Rising current | Falling current |
|---|---|---|---|---|
| tt | 28.6 V/us | 7.21 V/us | 64.6 uA | 16.3 uA |
| ss_cold | 26.8 V/us | 6.87 V/us | 66.5 uA | 17.0 uA |
| ff_hot | 29.5 V/us | 7.69 V/us | 60.4 uA | 15.8 uA |
| sf | 28.5 V/us | 7.15 V/us | 64.5 uA | 16.2 uA |
| fs | 28.6 V/us | 7.28 V/us | 64.7 uA | 16.5 uA |

The falling rate is a quarter of the rising one. On a rising step the N
tail takes the step at once. On a falling step INN follows OUT, so the N tail
node follows OUT down and the current switch takes the N tail away as OUT
passes the crossover, while the P tail is set only through the quarter-scale
square-root chain, which lags by about 100 ns. For about 100 ns the two
tails together carry under 13 uA (5.7 uA at least at tt, a scratch probe of
the tails at the fold nodes on the circuits of commit 1b05711, before the
short-circuit clamps, which left both slew rates unchanged), and the Miller capacitors
discharge with that. A slew boost for at least 14 V/us falling at tt is
planned after the trimmed variant (design failures, "Falling slew a quarter
of the rising").

### Output short circuit

The short bench holds OUT at one rail through a 0 V source with the
follower's input at the other rail and reads the current that OUT sources or
sinks, less what the load takes (short bench, transistors, the same run).

| Corner | Sourced into VSSA | Sunk from VDDA |
|---|---|---|
| tt | 15.3 mA | 16.7 mA |
| ss_cold | 10.3 mA | 12.7 mA |
| ff_hot | 20.7 mA | 19.8 mA |
| sf | 16.2 mA | 16.0 mA |
| fs | 14.4 mA | 17.4 mA |

Without a limit the loop drives GP to VSSA or GN to VDDA, and fast devices
when cold at 3.6 V then carried 34.2 mA sourced and 32.0 mA sunk. Two clamps
in the class-AB control bound the gate drive instead. An NMOS follower from
VABN holds GP about one NMOS VGS above VSSA, and a PMOS follower from VABP
holds GN as far below VDDA. They form no loop, and in normal operation GP and
GN stay more than a volt from these levels, so the clamps are reverse biased.
Their levels follow the thresholds, which are highest when cold, so the
limit is tightest where the devices are strongest. When the amplifier
saturates, open loop or with an input outside the follower's range, a clamp
conducts the summing stage's pull on GP or GN, about 25 uA more supply current
at tt with OUT at the low rail (see "Supply current in test mode"). The crossing with fast
devices at -40 C and 3.6 V is run by `make crossings` (`doc/crossings.md`).

The loop gain at 10 Hz with the input at VDDA-0.1 V is 60.03 dB at ff_hot
against 60 dB, the thinnest margin of any row. There the output PMOS sources
253 uA with 0.1 V across it, in triode, the class-AB PMOS is off, and the
class-AB NMOS carries the whole output branch with 2.17 V across it. Its
substrate current loads the gain node GP, which then sees about 27 MOhm
(design failures, "Follower loop gain at VDDA-0.1 V at ff_hot"). At the other
corners this gain is at least 81 dB.

The model's long records come from `make model-long` on commit c564481,
which runs a fresh model bench at each corner and then the long records from
its tables (`runs/model/summary.txt`). These are their worst corners, all
from the model:

| Figure | Value (worst corner) | Conditions |
|---|---|---|
| Follower THD, 1 kHz, 2.6 Vpp | -94.2 dB (ff_hot) | last 100 of 101 periods |
| Follower THD, 10 kHz, 2.6 Vpp | -75.0 dB (ff_hot) | as above |
| Follower THD, 20 kHz, 2.6 Vpp | -69.0 dB (ff_hot) | as above |
| Follower THD, 1 kHz, full scale (0.1 V to VDDA-0.1 V) | -92.9 dB (ff_hot) | as above |
| Dynamic range in 20 Hz to 20 kHz | 91.2 dB (ff_hot) | full-scale 1 kHz sine, 1 s record, noise seed 1 |

The offset over 300 fixed-seed samples at tt (`make offset300` on commit
c564481, `runs/offset/tt_300.txt`) is 5.13 mV at mid-rail and 4.78 mV for
the shift, each the larger of mean plus or minus 3 sigma, against 4.89 and
4.36 mV from the 50 samples of the sign-off run.

## Supply budget

The idd bench holds the follower at 0.3 V, at mid-supply and at VDDA-0.3 V
and reads the VDDA current of each branch (tt, `signoff sim` of the idd bench
on commit 1494d9e, input stage extracted). The input stage's share is what is left after the
other blocks, because extraction renames its devices. Its split below comes
from the schematic's operating points in the open-loop deck (tt, scratch
run), which agree with that remainder to 0.1 uA.

| Branch | 0.3 V | mid-supply | 3.0 V |
|---|---|---|---|
| Bias (unit, cascode and VSW references, the bottom sources' gate line) | 28.3 uA | 28.3 uA | 28.3 uA |
| Square-root reference (M124, M121) | 10.0 uA | 10.0 uA | 10.0 uA |
| Tails, Ib1 and Ib2 with their extra fingers | 85.6 uA | 85.4 uA | 84.7 uA |
| Copy of IN at a quarter, with its keep-alive subtraction | 0.8 uA | 5.8 uA | 20.5 uA |
| M123, the P tail copy | 36.4 uA | 9.8 uA | 0.2 uA |
| Summing stage top sources | 43.4 uA | 79.9 uA | 120.2 uA |
| Class-AB bias stacks | 20.1 uA | 20.1 uA | 20.1 uA |
| Output pair, less what OUT sources into the load | 127.9 uA | 124.8 uA | 83.2 uA |
| Total | 352.5 uA | 364.2 uA | 367.3 uA |

The total peaks between these points, at 378.1 uA with the input at 2.17 V,
where the N pair already carries most of its tail through the summing stage's
top sources while the output pair still carries its quiescent current. The
specification limits this figure to 400 uA at tt.

## Supply current in test mode

`make testmode` holds each state that the sequencer keeps for longer than
two clock cycles and reads the VDDA current less what OUT sources into the
load, over the last microsecond of a 60 us hold (`benches/testmode_idd.sp`,
transistors with the input stage extracted, commit c564481). The pins stand
as in the test scan, INP at 0.1 V and INN at mid-supply through 1 kOhm, so in
the first state the amplifier runs open loop with OUT at the low rail. The
bus reading of the input and of the output at one tap differ by under 0.4 uA,
and the table gives the larger, in uA.

| State | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| all lines low, amplifier open loop | 258.5 | 255.8 | 261.5 | 258.8 | 258.2 |
| N only, low tap | 378.7 | 359.7 | 392.9 | 378.1 | 378.4 |
| N only, mid tap | 455.6 | 432.7 | 479.6 | 455.5 | 455.7 |
| N only, high tap | 424.6 | 401.1 | 448.9 | 424.1 | 425.2 |
| P only, low tap | 463.4 | 442.4 | 486.3 | 463.9 | 462.8 |
| P only, mid tap | 493.9 | 469.3 | 519.4 | 493.9 | 494.0 |
| P only, high tap | 407.6 | 387.1 | 431.6 | 407.0 | 408.3 |
| both pairs, low tap | 451.8 | 430.4 | 473.3 | 452.1 | 451.5 |
| both pairs, mid tap | 463.3 | 440.3 | 487.6 | 463.3 | 463.4 |
| both pairs, high tap | 466.6 | 443.1 | 491.0 | 466.1 | 467.2 |

The both-pairs states are the follower's normal-mode current at that input
plus the ladder (3.3 V over 33.1 kOhm at tt), and the largest state is the P
pair alone at the mid tap, 519.4 uA at ff_hot. When the amplifier saturates
with OUT low (open loop in the first state, or the N pair alone at the low
tap, a step that is stepped through and not judged), the short-circuit clamp
that holds GN below VDDA takes the summing stage's current: the same deck
read 233.1 uA at tt in the first state and 323.5 uA at ff_hot with the N
pair alone at the low tap before the clamps. VDDD carries
only leakage in every state, at most 18.6 nA at ff_hot, because the level
shifters are latches with no static current. The earlier current-mode
shifters drew 1.61 mA from VDDA with all ten lines high.

## Summing-stage headroom

Each stack of the folded-cascode summing stage must fit inside an output
device's gate voltage: the top source xm2 and its cascode xm4 inside the
output PMOS's VSG, which falls to 0.63 V at ff_hot when the output sinks at
0.1 V, and the bottom source xm12 and its cascode xm10 inside the output
NMOS's VGS, 0.61 V at ff_hot when the output sources at VDDA-0.1 V. The
cascode reference diodes place the fold nodes so that both devices of a stack
keep room, and the bottom sources run at half the unit's current density on
a gate line of their own. `make headroom` reads every summing-stage device's
VDS less the model's VDSS at every corner, over the open-loop common-mode
sweep from 0.1 V to VDDA-0.1 V and in the follower at 0.1 V, mid-supply and
VDDA-0.1 V (`runs/headroom/table.md`, transistors with the input stage
extracted, made on commit c564481 with the short-circuit clamps, whose table
is the same as on commit bff57dd before them). The least margins are:

| Device | Role | Least margin | Where |
|---|---|---|---|
| xm1, xm2 | top mirror | 74 mV | ss_cold, open loop at 2.9 V |
| xm3, xm4 | top cascodes | 62 mV (xm4) | ff_hot, follower at 0.1 V |
| xm9, xm10 | bottom cascodes | 75 mV | ff_hot at 3.5 V |
| xm11, xm12 | bottom sources | 68 mV | ss_cold, flat from 2.2 V to 2.9 V |
| xm5 to xm8 | floating source and class-AB control | 0.98 V | ss_cold |

Before these mends the least margins were 18.8 mV (xm4), 31 mV (xm9 and
xm10) and 41.6 mV (xm11 and xm12).

## Gate voltages above the rating

The kit rates the hv gates at 3.3 V, and VDDA reaches 3.6 V. Operation above
VDDA = 3.3 V therefore exceeds the kit's gate rating by up to 0.3 V. Every
device that can see the full supply has the kit's rated length of 0.6 um (N)
or 0.5 um (P) or longer. The gates bench reaches four operating states by a
transient from the normal-mode operating point: normal mode with the input at
VSSA and at VDDA, and test mode at the low tap reading the input (P only) and
at the high tap reading OUT (N only). It takes the largest of the
gate-to-source, gate-to-drain and gate-to-bulk voltages of every hv device
after 15 us. At ff_hot (VDDA = 3.6 V, 105 C) in the sign-off run on commit
c564481:

| Block | Type | Devices over 3.3 V | Devices | Largest gate voltage |
|---|---|---|---|---|
| test_mux | NMOS | 130 | 142 | 3.600 V |
| test_mux | PMOS | 107 | 108 | 3.603 V |
| input_stage (extracted) | NMOS | 10 | 74 | 3.600 V |
| input_stage (extracted) | PMOS | 7 | 57 | 3.600 V |
| output_stage | NMOS | 0 | 4 | 3.006 V |
| output_stage | PMOS | 0 | 4 | 2.978 V |
| summing_stage | NMOS | 0 | 7 | 1.831 V |
| summing_stage | PMOS | 0 | 7 | 2.057 V |
| bias | NMOS | 0 | 6 | 1.941 V |
| bias | PMOS | 0 | 6 | 1.800 V |

The complement inverters' PMOS devices are LV devices on VDDD, which sees at
most 1.32 V, and are not in the table. In the test multiplexer these are the
level-shifter latches and their output logic, the
interlock gates, the tap, pin, feedback and bus switches and the ladder
enables, whose gates swing from rail to rail. In the input stage they are the
pair override switches, the tail switches, M122's copy, M126, and the input
pair devices while the input sits at a rail. The output pair saw 3.39 V and
3.40 V with OUT at a rail before the short-circuit clamps, which now keep GP
and GN a threshold away from the rails.

Inner nodes of an off series stack float and can sit above VDDA or below VSSA
after the control lines switch. The pin-request and tap-request gates of the
interlocks show this in test mode: at VDDA = 3.3 V (tt, sf, fs) four of their
devices see up to 3.45 V (tt) and 3.47 V (fs), and at ff_hot the largest is
3.603 V. The row gate_voltage_max bounds the settled states at 3.65 V.
While the sequencer enters or changes a test code, and under a rail-to-rail
input step in normal mode, INP_INT goes below VSSA and the off switches see
more than 3.65 V for a short time, which no row bounds.

## Curves

`doc/plot_curves.py` made these from the records of the same sign-off run
(its `make curves` reads `build/signoff/amarail/spec`), and each plot names
its bench in its corner.

Open-loop UGF against input common mode at each corner (open-loop bench,
transistors).

![UGF against common mode](ugf_vs_cm.png)

Follower loop UGF and phase margin against the input from 0.1 V to
VDDA-0.1 V at tt, ss_cold and ff_hot (loop bench, transistors). The rows
judge 0.3 V to VDDA-0.3 V, where the output pair stays in saturation, and the
margin at the two edges.

![Loop UGF and phase margin against the input](loop_vs_cm.png)

Open-loop gain and phase at mid-rail, tt (open-loop bench, transistors).

![Open-loop gain and phase](openloop_bode.png)

Harmonics of the 10 kHz, 2.6 Vpp follower at tt, from the transistor
transient beside the model with the same stimulus (thd and model benches).

![THD spectrum](thd_spectrum.png)

Offset at mid-rail and offset shift over the 50 mismatch samples at tt
(offset bench, transistors).

![Offset histogram](offset_histogram.png)

Input-referred noise at each corner (.noise in the model bench, transistors).

![Noise spectrum](noise_spectrum.png)

The drawn input stage (`layout/input_stage.py`, 223 x 198 um) and the routed
sequencer (`flow/run.sh`).

![Input stage layout](input_stage_layout.png)

![Routed sequencer](sequencer_layout.png)

## Known limits

- The open-loop and loop benches seed the operating point of each step from
  its neighbour's solution, starting from mid-rail, because ngspice starts
  every analysis from zero. From a cold start the operating point is found at every
  step of two grids 25 mV apart at ss_cold, with little margin (design
  failures, "Open-loop operating point at ss_cold, at its cause").
- The model's gm is the signal current into the gain nodes at 10 kHz, which
  varies more over the common mode (up to 1.20 of mid-rail) than the open-loop
  UGF does (up to 1.04 at tt). Near the UGF the P pair's mirrored half reaches
  the gain node through the floating source with about 60 degrees of lag,
  which flattens the UGF. The model takes one second pole from mid-rail, so it
  does not predict the UGF against common mode, and it is not used for it.
- Dynamic range in 20 kHz is 91.2 to 93.6 dB on the model against the
  100 dB stretch row (sign-off run on commit c564481). The input stage's
  1/f noise sets it.
- Input noise at 10 kHz is 61.5 to 83.5 nV/rtHz, above the 30 nV/rtHz
  stretch row at every corner (sign-off run on commit c564481). The summing
  stage's mirror and folding sources dominate it, and the shorter top mirror
  raised it from 75.6 nV/rtHz at ff_hot. ngspice's
  devices are silent in transient, so every noise figure here comes from
  .noise.
- Test mode draws more than the normal-mode limit, because the ladder takes
  about 100 uA and a single pair carries the whole tail (see "Supply current
  in test mode"). The supply current limit applies to normal mode.
