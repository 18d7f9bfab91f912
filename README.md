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

RESULTS_TABLE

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

CI_TIME
