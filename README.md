# Amarail

Amarail is the rail-to-rail input and output operational amplifier of a 3.3 V
microcontroller on IHP SG13G2, built from the kit's sg13_hv MOS devices. It
buffers or gains signals ahead of the on-chip ADC. A complementary input stage
has its tail currents steered by a square-root circuit, so that
sqrt(IN) + sqrt(IP) stays at 2 sqrt(Iref) and the transconductance holds over
the whole input common-mode range (the lecture "Rail-to-Rail OTA", section
"square-root circuit"). A folded-cascode summing stage adds the two pairs'
currents, a class-AB output stage with floating class-AB control and cascoded
Miller compensation drives the load, a bias block distributes the reference
current, and a test multiplexer lets the production tester read each pair's
offset on the analog test bus.

```
              VDDD-level control lines (10)
                           |
 INP --+--[ test_mux ]--INP_INT--+         +---------------+      +---------------+
 INN --+  ladder, gates, INN_INT-+-------->|  input_stage  |-DN*->|               |--GP-->+--------------+
 TBUS <---interlocks,    NONLY/PONLY ----->| N and P pairs,|-DP*->| summing_stage |--GN-->| output_stage |--> OUT
          level shifters                   | sqrt steering |      | folded cascode|<-MC*--| class AB, Cc |
              ^                            +---------------+      +---------------+       +--------------+
              +------------------ OUT (feedback and bus) ------------------------------------+
 IBIAS --> [ bias ] --> VBN VBNC VBP VBPC VSW IREF_SQ IABP IABN to every block
```

## Results

The input stage is drawn (`layout/input_stage.py`, `doc/input_stage_layout.png`)
and every bench of `signoff/amarail.toml` simulates its extracted netlist, with
the other four blocks as schematics that carry estimated wire loads. The test
scan runs the sequencer's RTL in ngspice through d_cosim, so the control lines
come from the RTL through the real level shifters. Every figure below comes
from `signoff run signoff/amarail.toml` on commit c564481, which has the
circuits and benches of this tree, over the five corners (tt, ss_cold,
ff_hot, sf, fs), and gives the worst corner. The clean-clone CI run recorded
under "Continuous integration" gave the same figures. Offsets are the mean
plus or minus 3 sigma of 50 fixed-seed mismatch samples at tt. The sign-off
options carry no convergence aid. signoff's own table calls these figures "on
the schematic", because four of the five blocks stay schematic. The table is
the one in `doc/datasheet.md`, which adds the conditions of each row. Only
SIGNOFF PASS signs a design off, and both configurations end in SIGNOFF PASS.
`signoff/pending` holds one line of our own, the trimmed-offset variant of the
specification, which is not built yet. The two stretch rows stay unmet and
are printed as notes.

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

Rows of our own:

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

The drawn input stage (223 x 198 um) passes its own configuration,
`signoff/input_stage.toml`, with SIGNOFF PASS (run on commit c564481): zero DRC
errors in the kit's deck, an LVS match with `analog/input_stage.spice`, the
row tail_balance_drawn (2.7 mV at the worst corner, sf, on the extracted
netlist), and the swapped-finger fault caught by LVS. The project's own check
of LU.b and of the wide-metal spacing finds no violation on the same GDS. The
other three planted faults are caught in the sign-off run: both Miller
capacitors drawn 17 um instead of 27 um by loop_pm (17.0 to 28.7 deg at every
corner), the square-root reference sink at half size by model_gm_flat_high
(1.58 to 1.63 at every corner), and the lost break-before-make gap by
sequencer_bench (14 880 failures). A fault reruns only the bench of its row
at every corner, so each is aimed at a short bench: the loop bench, which
measures the margin directly and now takes about 50 s a corner, for the
Miller capacitors, the gm block run alone (not the whole model bench) for the
square-root sink, and the sequencer's Icarus bench for the gap. The Miller capacitor's plate on GP, the
fault planted before, reads 59.9 deg at ff_hot with the smaller top mirror
and is no longer caught, so the slip was aimed afresh
(`doc/failures.md`).

At ss_cold a cold-start operating point of the open-loop deck converges at
every 50 mV step from 0.1 V to 2.9 V and on the same grid shifted by 25 mV
(scratch decks of this tree, extracted input stage, recorded in
`doc/failures.md`), where the circuit before the steering mends lost five
points. The supply budget by branch is in `doc/datasheet.md`.

The summing stage's devices keep at least 62 mV of VDS above the model's
VDSS at every corner, over the open-loop common-mode sweep and in the
follower at 0.1 V, mid-supply and VDDA-0.1 V (`make headroom` on commit
c564481, recorded in `runs/headroom/table.md`), where the tree before the
summing stage's mends had 18.8 mV.

The other recorded runs outside CI were made again on commit c564481 too.
Later commits changed the circuits only in a comment of the output stage
(f03cfe2), so `runs/crossings/`, `runs/headroom/`, `runs/model/`,
`runs/offset/` and `runs/testmode/` stand for this tree and are not stale.
- `make crossings` runs each block's shortest bench and the short bench at
  six crossings of the specification's ranges, among them fast devices when
  cold at 3.6 V and passives at wcs against fast transistors. Every block
  works and all 102 rows are met (`doc/crossings.md`). Fast devices when
  cold at 3.6 V give the largest short-circuit current, 25.1 mA sourced and
  26.6 mA sunk, and the passives at wcs the least loop UGF, 4.34 MHz with
  67.2 deg.
- `make offset300` gives 5.13 mV at mid-rail and 4.78 mV for the shift, each
  the larger of mean plus or minus 3 sigma over 300 samples at tt
  (`runs/offset/tt_300.txt`), against 4.89 and 4.36 mV from the 50 samples
  of CI.
- `make model-long` gives the long model records at every corner
  (`runs/model/summary.txt`), quoted in `doc/datasheet.md`.
- `make testmode` reads the supply current in each state that the sequencer
  holds in test mode (`runs/testmode/`), quoted in `doc/datasheet.md`.

## Pins and modes

`doc/datasheet.md` gives the pins, the operating conditions, the test modes
with the tester's timing rules, every figure with its source and run, and the
gate voltages above the kit's rating. The analog macro (`analog/amarail.spice`)
takes the sequencer's ten control lines as VDDD-level inputs.

## Files

| Path | What it holds |
|---|---|
| `analog/` | the hand-written SPICE subcircuits of the input stage, summing stage, output stage and bias, `amarail.spice` that connects the blocks, and `test_mux.spice`, typed out by `test_mux_netlist.py` beside it |
| `rtl/test_sequencer.sv` | the test sequencer |
| `flow/` | the ORFS configuration, SDC and Tcl of the sequencer on ihp-sg13g2, `run.sh` that runs the stock flow into `build/flow`, `flow_figures.py` that reads its reports, and `plot_layout.py` that makes `doc/sequencer_layout.png` |
| `model/` | the Python model of the follower, its block runs and its two command benches (`model/README.md`) |
| `layout/input_stage.py` | the KLayout script that draws the input stage into `build/gds/input_stage.gds` |
| `layout/rules.py` | our own measurement of LU.b and the wide-metal spacing on a GDS |
| `layout/plot_layout.py` | makes `doc/input_stage_layout.png` |
| `benches/` | plain ngspice testbench decks, `headroom_table.py` that tabulates the headroom benches' records, `thd_fft.py` that measures the THD record, `gate_stress.py` that lists gate voltages, the sequencer's Icarus testbenches with `sequencer.sh`, `flow.sh` that reads the routed sequencer, and `crossings.sh` for the crossings |
| `benches/tscan_deck.py` | types out `benches/tscan.sp`, the test scan with the sequencer in d_cosim (`tscan_sequencer.sv` wraps it in one input and one output vector) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/amarail.toml` | the sign-off configuration with the crossing corners (passives against transistors, fast devices when cold at 3.6 V), the headroom benches and the test-mode supply bench, used outside CI |
| `tests/` | pytest tests of the project's own measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/datasheet.md` | the datasheet |
| `doc/plot_curves.py` | makes the datasheet's curves from the records of a sign-off run |
| `doc/design_review.rst` | the design review table |
| `doc/failures.md` | design failures met on the way, with cause and fix |
| `doc/crossings.md` | results of the corner crossings |
| `runs/` | results of the longer runs kept out of CI |

## Use

The project needs tools that come with the machine and are not installed by
it: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog with
ngspice's d_cosim bridge for it, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off command
that judges every row of the specification. Python 3 with numpy, scipy, pytest
and the klayout module runs the model, the measurement scripts and their tests
(`.ci/run` installs them), and matplotlib makes the curves.

    make            # runs every testbench at the typical corner and prints its figures
    make test       # pytest, the layout rule check, the flow, signoff run on each configuration, the pending list
    make flow       # the stock ORFS flow on the test sequencer, about 80 s
    make sequencer  # the sequencer's Icarus testbenches alone
    make curves     # after make test: the datasheet's curves from the sign-off records
    make crossings  # outside CI: each block's shortest bench at the corner crossings
    make offset300  # outside CI: 300 offset samples at tt
    make headroom   # outside CI: summing-stage margins at every corner, into runs/headroom
    make model-long # outside CI: long model records and spectra at every corner
    make testmode   # outside CI: supply current in each test-mode state, into runs/testmode

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, the list of figures
not met yet and parts not built yet, which `make test` prints at its end.

## Continuous integration

`.ci/run` installs make, Python's pytest, numpy, scipy and klayout where they
are missing, checks that ngspice, Icarus, OpenROAD, Yosys, OpenSTA and signoff
are on the machine, then runs `make test`: pytest (the tests of the project's
own measurement code, the model, the flow reader and the sequencer bench's
script, and the headroom table's reader), the GDS build and the rule check,
the stock flow on the sequencer, the d_cosim image of the sequencer,
`signoff run` on `signoff/amarail.toml` and on `signoff/input_stage.toml`,
and a print of `signoff/pending`. On a clean clone of commit c106b17 with an
empty HOME on 8 cores it took 624 s (spec 383 s and faults 155 s of the
sign-off run), pytest passed 226 tests, both `signoff run
signoff/amarail.toml` and `signoff run signoff/input_stage.toml` ended in
SIGNOFF PASS, and the pending list printed its one line. The slowest bench
was the test scan with the sequencer in d_cosim (144 to 169 s a corner,
ss_cold the longest), then the open-loop sweep (95 to 122 s a corner) and the
loop sweep (46 to 55 s). That run gave every figure of this README and the
datasheet to the printed digits, the same as the sign-off run on commit
c564481. The clean-clone run on commit 38dd892, before the loop bench was
seeded and the test scan and step decks were shortened, took 774 s.

## Known limits

- At ss_cold the circuit's operating point is found by ngspice's dynamic gmin
  stepping from a cold start at every 50 mV step of the open-loop deck, on
  two grids 25 mV apart, but the margin is thin: with a 1/256 copy of IN into
  the P tail the open-loop grids stayed clean while the follower lost its
  operating point at 0.1 V and 0.3 V (doc/failures.md). The open-loop and
  loop benches seed each point from its neighbour, so their figures do not
  depend on this.
- The test scan runs the sequencer in ngspice through d_cosim. The tester's
  clock runs at 50 MHz only after each of its own edges, for the cycles that
  the sequencer needs to act on that edge and three more, because with a
  free-running clock a 10 us slice of the scan took 180 s (near half an hour
  for the whole scan at each corner), and no device couples CLK to the analog
  blocks. The sequencer's outputs
  leave d_cosim 1 ns after the clock edge, because d_cosim cannot take back
  a rejected analog step (the design failures give both).
- The model's gm, the signal current into the gain nodes, spans 0.99 to 1.12
  of its mid-rail value over the common mode, while the open-loop UGF spans
  0.98 to 1.10 (both from the sign-off run on commit c564481). Near the UGF the P
  pair's mirrored half arrives late through the floating source, which
  flattens the UGF (`model/README.md`). The model takes one second pole from
  mid-rail and is not used for the UGF against common mode.
- Dynamic range in 20 kHz is 91.2 to 93.6 dB on the model against the 100 dB
  stretch row (sign-off run on commit c564481), set by the input stage's 1/f
  noise.
- The follower's loop gain at 10 Hz with the input at VDDA-0.1 V is 60.03 dB
  at ff_hot against the 60 dB row of our own (sign-off run on commit
  c564481). The output PMOS is in triode there, and the class-AB NMOS carries
  the whole output branch with 2.17 V across it, so its substrate current
  loads the gain node. Three tries on the summing stage and the output pair
  moved it by at most 0.9 dB (`doc/failures.md`).
- The level shifters are latches with no static current, and VDDD carries
  only leakage (at most 19 nA, ff_hot) in every state. In test mode VDDA
  draws up to 493.9 uA at tt and 519.4 uA at ff_hot in the states that the
  sequencer holds (`make testmode` on commit c564481, `runs/testmode/`), the
  largest with the P pair alone at the mid tap. The ladder takes about 100 uA of that. A line
  that is high when VDDD collapses stays latched until VDDD returns with the
  line low. The specification limits the supply current in normal mode only.
- The falling slew rate is a quarter of the rising one (7.21 against
  28.6 V/us at tt, model bench, sign-off run on commit c564481), because on a
  falling step the current switch takes the N tail away before the P tail
  arrives through the square-root chain. No row judges it; a slew boost is
  planned after the trimmed variant (`doc/failures.md`).
- While the sequencer enters a test code, INP_INT is joined to neither the
  pin nor a tap for two clock cycles (break before make), and in scratch
  probes of the test-mode supply deck it dipped to about -0.46 V at tt and
  -0.53 V at ss_cold in that time, where the switches' junctions begin to
  conduct. It recovers when the tap gate closes, no row
  judges it, and the multiplexer has not been changed for it. INP_INT also
  goes below VSSA while the sequencer changes a test code and under a
  rail-to-rail input step in normal mode. Then the off switches, and on a
  change of code also the input stage's copy mirror, can see more than
  3.65 V gate to channel for a short time, which no row bounds:
  gate_voltage_max bounds only the four settled states.
- The step bench's overshoot is good to about half a point of percentage:
  with a 2.5 ns largest timestep instead of 5 ns it reads 8.09% instead of
  8.66% at ff_hot (scratch run), against the 20% row.
- Input noise at 10 kHz is 61.5 to 83.5 nV/rtHz over the corners against the
  30 nV/rtHz stretch row (sign-off run on commit c564481). The summing stage's
  mirror and folding sources dominate it, and the shorter top mirror raised it
  from 75.6 nV/rtHz at ff_hot.
