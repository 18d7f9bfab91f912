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
the other four blocks as schematics that carry estimated wire loads. Every
figure below comes from `signoff run signoff/amarail.toml` in the clean-clone
CI run recorded under "Continuous integration", over the five corners (tt,
ss_cold, ff_hot, sf, fs), and gives the worst corner. Offsets are the 3-sigma
of 50 fixed-seed mismatch samples at tt. The sign-off options carry no
convergence aid. signoff's own table calls these figures "on the schematic",
because four of the five blocks stay schematic. Only SIGNOFF PASS signs a
design off, and this tree ends in SIGNOFF OPEN with the items of
`signoff/pending` open.

| Row | Limit | Figure (worst corner) | Source | State |
|---|---|---|---|---|
| ugf_flat_low / ugf_flat_high | 0.8 to 1.2 | 0.939 (ff_hot) to 1.041 (sf) at tt, sf, fs and ff_hot | extracted input stage | pending: the ss_cold sweep loses a few operating points |
| dc_gain | at least 75 dB | 85.7 dB (ff_hot) at the same four corners | extracted input stage | pending, same cause |
| openloop_out_centred (own) | at most 100 mV | 0.14 mV (ff_hot) at the same four corners | extracted input stage | pending, same cause |
| loop_ugf | at least 4 MHz | 4.27 MHz (ff_hot) | extracted input stage | met |
| loop_pm | at least 55 deg | 58.8 deg (ff_hot) | extracted input stage | met |
| thd | at most -66 dB | -72.4 dB (sf) | extracted input stage | met |
| offset_mid | 3-sigma at most 7.5 mV | 4.02 mV | extracted input stage | met |
| offset_shift | 3-sigma at most 12 mV | 4.75 mV | extracted input stage | met |
| supply_current | at most 400 uA | 316.6 uA (tt) | extracted input stage | met |
| ladder_off | at most 100 nA | 1.76 nA (ff_hot) | extracted input stage | met |
| follow_typical / follow | at most 10 mV | 0.13 mV (tt) and 0.20 mV (ff_hot) | extracted input stage | met |
| step_overshoot | at most 20% | 16.1% (ff_hot) | extracted input stage | met |
| startup | at most 20 us | 6.00 us (ss_cold) | extracted input stage | met |
| test_scan | at most 1 mV | 0.026 mV (ff_hot) | extracted input stage | met, control lines driven by the testbench |
| tail_balance (own) | within 150 mV of VDDA/2 | -3.5 mV (ss_cold) | extracted input stage | met |
| tscan_deselected_tail (own) | at most 2 uA | 0.0007 uA (ff_hot) | extracted input stage | met |
| tscan_selected_tail_low / _high (own) | 32 to 48 uA | 39.6 to 40.4 uA | extracted input stage | met |
| reset_inp_peak (own) | at most 100 uA | 79.5 uA (ff_hot) | extracted input stage | met |
| reset_inp_charge (own) | at most 3 pC | 1.39 pC (ff_hot) | extracted input stage | met |
| noise_density (stretch) | at most 30 nV/rtHz | 76.6 nV/rtHz (ff_hot), 56.2 at best | extracted input stage | unmet, printed |
| model_thd, dynamic_range, sequencer and flow rows | | not built | | pending |

The drawn input stage passes its own configuration, `signoff/input_stage.toml`,
with SIGNOFF PASS in the same CI run: zero DRC errors in the kit's deck, an LVS
match with `analog/input_stage.spice`, the row tail_balance_drawn (-3.5 mV
at the worst corner, on the extracted netlist), and the swapped-finger fault
caught by LVS. The project's own check of LU.b and of the wide-metal spacing
finds no violation on the same GDS. The Miller-capacitor fault (one capacitor's
plate on GP) is caught by loop_pm at ff_hot.

Runs outside CI are recorded in `doc/crossings.md` (the crossings of slow and
cold, fast and hot at low supply, and passives against transistors) and in
`runs/offset/tt_300.txt` (300 offset samples at tt, whose mean plus or minus
3 sigma reaches 4.13 mV at mid-rail and 4.48 mV on the shift, beside 4.02 and
4.75 mV from the 50 samples of CI).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V analog supply and ground |
| VDDD | supply | 1.2 V logic supply of the level shifters' inputs |
| INP, INN, OUT | analog | amplifier pins, a unity-gain follower in every testbench |
| IBIAS | analog input | 5 uA sourced into the pin, doubled inside to Iref = 10 uA |
| TBUS | analog output | shared analog test bus |
| LADDER_EN, TAP0, TAP1, TAP2, PIN_OFF, FB_EN, BUS_OUT, BUS_IN, NONLY, PONLY | VDDD-level inputs | test controls, all low in normal mode |

## Files

| Path | What it holds |
|---|---|
| `analog/` | the hand-written SPICE subcircuits of the input stage, summing stage, output stage and bias, `amarail.spice` that connects the blocks, and `test_mux.spice`, typed out by `test_mux_netlist.py` beside it |
| `layout/input_stage.py` | the KLayout script that draws the input stage into `build/gds/input_stage.gds` |
| `layout/rules.py` | our own measurement of LU.b and the wide-metal spacing on a GDS |
| `layout/plot_layout.py` | makes `doc/input_stage_layout.png` |
| `benches/` | plain ngspice testbench decks, `thd_fft.py` that measures the THD record, and `crossings.sh` for the crossings |
| `benches/tscan_deck.py` | types out `benches/tscan.sp` from its step timing |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/amarail.toml` | the sign-off configuration with two corners of passives against transistors, used outside CI |
| `tests/` | pytest tests of the project's own measurement code, with their inputs made from `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/design_review.rst` | the design review table |
| `doc/failures.md` | design failures met on the way, with cause and fix |
| `doc/crossings.md` | results of the corner crossings |

## Use

The project needs tools that come with the machine and are not installed by
it: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, and
`signoff`, the sign-off command that judges every row of the specification.
Python 3 with numpy, pytest and the klayout module runs the measurement
scripts and their tests (`.ci/run` installs them).

    make            # runs every testbench at the typical corner and prints its figures
    make test       # pytest, the layout rule check, signoff run on each configuration, the pending list
    make crossings  # outside CI: each block's shortest bench at the corner crossings
    make offset300  # outside CI: 300 offset samples at tt

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, the list of figures
not met yet and parts not built yet, which `make test` prints at its end.

## Continuous integration

`.ci/run` installs make, Python's pytest, numpy and klayout where they are
missing, then runs `make test`: pytest (70 tests of the THD script and of the layout rule
check), the GDS build and the rule check, `signoff run` on
`signoff/amarail.toml` and on `signoff/input_stage.toml`, and a print of
`signoff/pending`. On a clean clone with an empty HOME on 8 cores it took
681 s. `signoff run signoff/amarail.toml` ended in SIGNOFF OPEN with every
failing item on the pending list, and `signoff run signoff/input_stage.toml`
in SIGNOFF PASS. The slowest bench was the open-loop sweep at ss_cold (611 s),
and the other four corners of it took 343 to 366 s.

## Known limits

- The open-loop sweep runs a fresh operating point at each of its 50 mV steps,
  because ngspice computes one for every AC analysis. With the extracted input
  stage it converges at every point at tt, sf, fs and ff_hot, but at ss_cold a
  few points are lost (0.65 V and 0.80 V in the CI run), so that run gives no
  figure and the rows of that bench stay pending. Over the points that did
  converge at ss_cold the ratios were 0.957 to 1.070 and the gain 98.0 dB. The
  design failures, under "Open-loop points lost at ss_cold with the extracted
  input stage", record the three attempts.
- At ff with the passives at wcs (105 C, 3.6 V), a crossing outside the
  sign-off corners, the loop UGF is 3.59 MHz against 4 MHz (`doc/crossings.md`).
  It stands in the pending list.
- The benches drive the ten control lines from VDDD-level sources with 2 ns
  edges through 1 kOhm, so the test_scan rows are met without the sequencer
  acting. The Python model, the test sequencer with its OpenROAD flow and
  their two planted faults are not built.
- In test mode each asserted control line's level shifter draws its input
  pair's current, about 0.1 to 0.2 mA. With all ten lines high, a state the
  sequencer never drives, VDDA drew 1.56 mA at tt and 2.10 mA at ff_hot (a
  scratch copy of the idd bench with the lines tied to VDDD, not kept),
  against 316.6 uA in normal mode. The specification limits the supply
  current in normal mode only.
- Input noise at 10 kHz is 56 to 77 nV/rtHz over the corners against the
  30 nV/rtHz stretch row. The summing stage's mirror and folding sources
  dominate it.
