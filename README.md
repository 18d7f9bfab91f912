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

Every figure below comes from the schematic (no layout is drawn yet), from
`signoff run signoff/amarail.toml` over the five corners (tt, ss_cold, ff_hot,
sf, fs) with the netlists in `analog/`, and gives the worst corner. Offsets
are the 3-sigma of 50 fixed-seed mismatch samples at tt. Only SIGNOFF PASS
signs a design off, and this first cut ends in SIGNOFF FAIL or OPEN until the
rows in `signoff/pending` are closed.

| Row | Limit | Figure | State |
|---|---|---|---|
| ugf_flat_low / ugf_flat_high | 0.8 to 1.2 | 0.959 to 1.145 where the operating point is found | pending: not found at some points at tt and ss_cold |
| dc_gain | at least 75 dB | 91.8 dB (ff_hot) where found | pending, same cause |
| loop_ugf | at least 4 MHz | 4.40 MHz (ff_hot) | met |
| loop_pm | at least 55 deg | 58.2 deg (ff_hot) | met |
| thd | at most -66 dB | -73.6 dB (sf) | met |
| offset_mid | 3-sigma at most 7.5 mV | 4.23 mV (`signoff sim signoff/amarail.toml offset --corner tt`, all 50 samples converged in that run) | pending: 2 samples stop in the full run |
| offset_shift | 3-sigma at most 12 mV | 4.20 mV (same run) | pending, same cause |
| supply_current | at most 400 uA | 321.5 uA (tt) | met |
| ladder_off | at most 100 nA | 1.76 nA (ff_hot) | met |
| noise_density (stretch) | at most 30 nV/rtHz | 83.4 nV/rtHz (ff_hot), 57.6 at best | unmet, printed |
| follow_typical | at most 10 mV | 0.12 mV (tt) | met |
| follow | at most 10 mV | 0.18 mV (ff_hot) | met |
| step_overshoot | at most 20% | 11.8% (ff_hot) | met |
| startup | at most 20 us | 5.39 us (ss_cold) | met |
| test_scan | at most 1 mV | 0.023 mV (ff_hot) | met, with the control lines driven by the testbench |
| tscan_deselected_tail (own) | at most 2 uA | 0.008 uA (ff_hot) | met |
| tscan_selected_tail_low / _high (own) | 32 to 48 uA | 39.5 to 40.3 uA | met |
| reset_inp_peak (own) | at most 100 uA | 81.5 uA (sf) | met |
| reset_inp_charge (own) | at most 3 pC | 1.34 pC (ff_hot) | met |
| model_thd, dynamic_range, sequencer and flow rows | | not built | pending |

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
| `analog/` | one hand-written SPICE subcircuit for each block, and `amarail.spice` that connects them |
| `benches/` | plain ngspice testbench decks, one for each row group, and `thd_fft.py` that measures the THD record |
| `benches/tscan_deck.py` | types out `benches/tscan.sp` from its step timing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the project's own measurement code, with their inputs in `tests/cases/` |
| `doc/design_review.rst` | the design review table |
| `doc/failures.md` | design failures met on the way, with cause and fix |

## Use

The project needs two tools that come with the machine and are not installed
by it: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command that judges every row of the specification. Python 3 with
numpy and pytest runs the measurement script and its tests (`.ci/run`
installs them).

    make          # runs every testbench at the typical corner and prints its figures
    make test     # pytest, then signoff run on each configuration, then the pending list

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, the list of figures
not met yet and parts not built yet, which `make test` prints at its end.

## Continuous integration

`.ci/run` installs make, Python's pytest and numpy where they are missing, then
runs `make test`: the pytest tests of `benches/thd_fft.py`, `signoff run` on
`signoff/amarail.toml`, and a print of `signoff/pending`. On a clean clone with an
empty HOME on 8 cores it took 482 s, and `signoff run` ended in SIGNOFF OPEN,
with every failing item on the pending list.

## Known limits of this first cut

- ngspice finds the operating point of the whole circuit only with a 1e9 Ohm
  shunt from every node to ground (`rshunt` in the sign-off options), with gmin
  stepping off. The shunt is not part of the circuit. It lowers the open-loop
  gain by about 2 dB at tt (95.2 dB from `signoff sim ... openloop --corner tt`
  with a pass-gate stand-in for the test multiplexer and no shunt, 93.3 dB from
  the same bench with the real multiplexer and the shunt) and moves the other figures by far less than their margins. Some
  operating points are still not found; those rows stand in
  `signoff/pending` with the reason. `doc/failures.md` has the history.
- Only the schematic is simulated. The input stage is not drawn yet, so the
  UGF-flatness rows, which the specification holds on the extracted input
  stage, are judged on the schematic for now.
- The Python model, the test sequencer with its OpenROAD flow, the drawn input
  stage and the four planted faults are not built. The benches drive the ten
  control lines from VDDD-level sources with 2 ns edges through 1 kOhm,
  so the test_scan row is met without the sequencer acting.
- Input noise at 10 kHz is 57 to 83 nV/rtHz over the corners (noise bench in
  the sign-off run above), against
  the 30 nV/rtHz stretch row. The summing stage's mirror and folding sources
  dominate it.
