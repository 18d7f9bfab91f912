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
from `signoff run signoff/amarail.toml` in the clean-clone CI run on commit
e7aa55f recorded under "Continuous integration", over the five corners (tt,
ss_cold, ff_hot, sf, fs), and gives the worst corner. Offsets are the mean
plus or minus 3 sigma of 50 fixed-seed mismatch samples at tt. The sign-off
options carry no convergence aid. signoff's own table calls these figures "on
the schematic", because four of the five blocks stay schematic. The table is
the one in `doc/datasheet.md`, which adds the conditions of each row. Only
SIGNOFF PASS signs a design off, and this tree ends in SIGNOFF OPEN with the
items of `signoff/pending` open.

| Row | Limit | Value (worst corner) | Conditions | Source | State |
|---|---|---|---|---|---|
| ugf_flat_low | at least 0.8 | 0.921 (ff_hot) | open-loop UGF over input CM 0.1 V to VDDA-0.1 V, least, relative to mid-rail | transistors | pending: no figure at ss_cold, where 5 of 57 points lost their operating point (0.914 over the others) |
| ugf_flat_high | at most 1.2 | 1.038 (ff_hot) | as above, greatest | transistors | pending, same cause (1.003 over the ss_cold points found) |
| dc_gain | at least 75 dB | 90.9 dB (ff_hot) | open loop, OUT at mid-supply | transistors | pending, same cause (110.7 dB at ss_cold) |
| loop_ugf | at least 4 MHz | 4.80 MHz (ff_hot) | unity-gain follower, stated load, at 0.3 V, mid-supply and VDDA-0.3 V | transistors | met |
| loop_pm | at least 55 deg | 57.6 deg (ff_hot) | as above | transistors | met |
| thd | at most -66 dB | -72.3 dB (sf) | follower, 10 kHz, 2.6 Vpp at mid-supply | transistors | met |
| offset_mid | 3 sigma at most 7.5 mV | 4.02 mV | mid-rail, tt | transistors | met |
| offset_shift | 3 sigma at most 12 mV | 4.76 mV | offset at VDDA-0.3 V less offset at 0.3 V, tt | transistors | met |
| supply_current | at most 400 uA | 379.1 uA | normal mode, tt | transistors | met |
| ladder_off | at most 100 nA | 1.76 nA (ff_hot) | ladder current in normal mode | transistors | met |
| noise_density (stretch) | at most 30 nV/rtHz | 76.6 nV/rtHz (ff_hot), 56.2 at best | input-referred at 10 kHz, .noise | transistors | unmet, printed |
| dynamic_range (stretch) | at least 100 dB | 88.7 dB (ff_hot), 92.5 at best | follower, full-scale 1 kHz sine against noise and distortion in 20 Hz to 20 kHz | model | unmet, printed |
| follow_typical | at most 10 mV | 0.11 mV | follower tracking error over a 0.1 V to VDDA-0.1 V ramp, tt | transistors | met |
| follow | at most 10 mV | 0.13 mV (ff_hot) | as above, every corner | transistors | met |
| step_overshoot | at most 20% | 18.0% (ff_hot) | follower small step at 0.3 V, mid-supply and VDDA-0.3 V | transistors | met |
| startup | at most 20 us | 6.01 us (ss_cold) | follower settled to 10 mV after VDDA power-up | transistors | met |
| test_scan | at most 1 mV | 0.026 mV (ff_hot) | bus reading against the amplifier's own offset, every valid tap and pair code, sequencer acting through d_cosim | transistors and RTL | met |
| model_thd | at most 3 dB | 0.56 dB (ss_cold) | model THD against the transistor transient, same corner | model and transistors | met |
| sequencer_bench | 0 | 0 failures | RTL against its cycle model, every cycle, directed and 60 000 random cycles | RTL in Icarus | met |
| sequencer_reset | 0 | 0 unknown outputs | from reset on, TEST and STROBE unknown during reset | RTL in Icarus | met |
| flow_drc | 0 | 0 | detailed-route DRC | routed sequencer | met |
| flow_antenna | 0 | 0 | check_antennas | routed sequencer | met |
| setup_slow / hold_slow | at least 0 ns | 2.294 / 0.302 ns | slow Liberty, flow SPEF, 5% derate | routed sequencer | met |
| setup_fast / hold_fast | at least 0 ns | 3.281 / 0.097 ns | fast Liberty, flow SPEF, 5% derate | routed sequencer | met |

Rows of our own:

| Row | Limit | Value (worst corner) | Conditions | Source | State |
|---|---|---|---|---|---|
| openloop_out_centred | at most 100 mV | 0.14 mV (ff_hot) | OUT against mid-supply over the open-loop sweep | transistors | pending, as the open-loop rows (the ss_cold DC sweep loses its first point) |
| tail_balance | within 150 mV | -3.6 mV (ss_cold) | common mode where IN = IP, less VDDA/2 | transistors | met |
| tscan_deselected_tail | at most 2 uA | 0.0008 uA (ff_hot) | deselected pair's tail at a judged N-only or P-only step | transistors and RTL | met |
| tscan_selected_tail_low / _high | 32 to 48 uA | 39.6 to 40.4 uA | selected pair's tail at the same steps | transistors and RTL | met |
| tscan_wrong_steps | 0 | 0 | reads where a wrong tap, bus or mode line is driven or the bus input is over 50 mV from its tap | transistors and RTL | met |
| reset_inp_peak | at most 100 uA | 79.9 uA (ff_hot) | current through INP when RST_N falls at the high tap | transistors and RTL | met |
| reset_inp_charge | at most 3 pC | 1.38 pC (ff_hot) | charge through INP in the 3 us after that reset | transistors and RTL | met |
| model_gm_flat_low / _high | 0.9 to 1.25 | 0.974 to 1.201 (ss_cold) | model's gm into the gain nodes over 0.1 V to VDDA-0.1 V, relative to mid-rail | model | met |
| gate_voltage_max | at most 3.65 V | 3.603 V (ff_hot) | largest gate-to-channel voltage, four operating states | transistors | met |

The drawn input stage passes its own configuration, `signoff/input_stage.toml`,
with SIGNOFF PASS in the same CI run: zero DRC errors in the kit's deck, an LVS
match with `analog/input_stage.spice`, the row tail_balance_drawn (-3.6 mV
at the worst corner, on the extracted netlist), and the swapped-finger fault
caught by LVS. The project's own check of LU.b and of the wide-metal spacing
finds no violation on the same GDS. The other three planted faults are caught
in the same run: the Miller capacitor's plate on GP by loop_pm at ff_hot
(53.6 deg), the square-root reference sink at half size by model_gm_flat_high
(1.79 to 1.88 at every corner), and the lost break-before-make gap by
sequencer_bench (14 880 failures).

Runs outside CI are recorded in `doc/crossings.md` (the crossings of slow and
cold, fast and hot at low supply, and passives against transistors), in
`runs/offset/tt_300.txt` (300 offset samples at tt, run with the earlier
output pair of half the width, whose mean plus or minus 3 sigma reaches
4.13 mV at mid-rail and 4.48 mV on the shift, beside 4.02 and 4.76 mV from the
50 samples of CI) and in `runs/model/` (long model records).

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
| `benches/` | plain ngspice testbench decks, `thd_fft.py` that measures the THD record, `gate_stress.py` that lists gate voltages, the sequencer's Icarus testbenches with `sequencer.sh`, `flow.sh` that reads the routed sequencer, and `crossings.sh` for the crossings |
| `benches/tscan_deck.py` | types out `benches/tscan.sp`, the test scan with the sequencer in d_cosim (`tscan_sequencer.sv` wraps it in one input and one output vector) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/amarail.toml` | the sign-off configuration with two corners of passives against transistors, used outside CI |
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
(`.ci/run` installs them).

    make            # runs every testbench at the typical corner and prints its figures
    make test       # pytest, the layout rule check, the flow, signoff run on each configuration, the pending list
    make flow       # the stock ORFS flow on the test sequencer, about 80 s
    make sequencer  # the sequencer's Icarus testbenches alone
    make curves     # after make test: the datasheet's curves from the sign-off records
    make crossings  # outside CI: each block's shortest bench at the corner crossings
    make offset300  # outside CI: 300 offset samples at tt
    make model-long # outside CI: long model records and spectra at every corner

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, the list of figures
not met yet and parts not built yet, which `make test` prints at its end.

## Continuous integration

`.ci/run` installs make, Python's pytest, numpy, scipy and klayout where they
are missing, checks that ngspice, Icarus, OpenROAD, Yosys, OpenSTA and signoff
are on the machine, then runs `make test`: pytest (204 tests of the project's
own measurement code, the model, the flow reader and the sequencer bench's
script), the GDS build and the rule check, the stock flow on the sequencer, the
d_cosim image of the sequencer, `signoff run` on `signoff/amarail.toml` and on
`signoff/input_stage.toml`, and a print of `signoff/pending`. On a clean clone
of commit db5576d with an empty HOME on 8 cores it took 1278 s.
`signoff run signoff/amarail.toml` ended in SIGNOFF OPEN with every failing
item on the pending list, and `signoff run signoff/input_stage.toml` in
SIGNOFF PASS. The slowest bench was the open-loop sweep at ss_cold (1118 s),
most of it spent in the operating-point fallbacks at the points it loses. The
other corners of it took 357 to 381 s, the test scan with the sequencer in
d_cosim 272 to 332 s a corner and the model bench 73 to 100 s. The figures in
this README and the datasheet come from the clean-clone run on commit e7aa55f,
which has the same circuits and benches and gave the same figures; that run
shared the machine with `make crossings` and took 1676 s.

## Known limits

- The open-loop sweep runs a fresh operating point at each of its 50 mV steps,
  because ngspice computes one for every AC analysis. With the extracted input
  stage it converges at every point at tt, sf, fs and ff_hot, but at ss_cold a
  few points are lost (0.3, 0.4, 0.6, 0.7 and 0.8 V in the CI run, and the
  first point of the DC sweep of OUT), so that run gives no figure and the
  rows of that bench stay pending. Over the points that did converge at
  ss_cold the ratios were 0.914 to 1.003 and the gain 110.7 dB. The design
  failures, under "Open-loop points lost at ss_cold with the extracted input
  stage", record the three attempts, and the wider output pair lost three
  more of these points.
- The test scan runs the sequencer in ngspice through d_cosim. The tester's
  clock runs at 50 MHz in bursts of 0.7 us around each of its own edges,
  because with a free-running clock a 10 us slice of the scan took 180 s (near
  half an hour for the whole scan at each corner), and no device couples CLK
  to the analog blocks. The sequencer's outputs
  leave d_cosim 1 ns after the clock edge, because d_cosim cannot take back
  a rejected analog step (the design failures give both).
- The model's gm, the signal current into the gain nodes, spans 0.97 to 1.20
  of its mid-rail value over the common mode, while the open-loop UGF spans
  0.92 to 1.04 at the corners where the sweep converges (both from the CI run
  on commit e7aa55f). Near the UGF the P
  pair's mirrored half arrives late through the floating source, which
  flattens the UGF (`model/README.md`). The model takes one second pole from
  mid-rail and is not used for the UGF against common mode.
- Dynamic range in 20 kHz is 88.7 to 92.5 dB on the model against the 100 dB
  stretch row (CI run on commit e7aa55f), set by the input stage's 1/f noise.
- In test mode each asserted control line's level shifter draws its input
  pair's current, about 0.1 to 0.2 mA. With all ten lines high, a state the
  sequencer never drives, VDDA drew 1.56 mA at tt and 2.10 mA at ff_hot (a
  scratch copy of the idd bench with the lines tied to VDDD, not kept, run
  with the earlier output pair that drew 316.6 uA in all in normal mode). The
  specification limits the supply current in normal mode only.
- Input noise at 10 kHz is 56 to 77 nV/rtHz over the corners against the
  30 nV/rtHz stretch row (CI run on commit e7aa55f). The summing stage's mirror and folding sources
  dominate it.
