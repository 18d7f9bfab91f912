# Corner crossings

The five sign-off corners pair slow transistors with cold, low supply and
slow passives, and fast transistors with hot, high supply and fast passives.
The crossings below take the other combinations that the specification's
ranges allow, each with the shortest bench of every block: balance for the
input stage, loop for the summing and output stages, startup for the bias,
idd and tscan for the test multiplexer. Every bench simulates the extracted
input stage with the other blocks as schematics.

`make crossings` ran them (`benches/crossings.sh`), and each figure below was
read from the log it kept in `runs/crossings/CASE.BENCH.txt`. A case is run as
`signoff sim crossings/amarail.toml BENCH --corner CASE`, where
`crossings/amarail.toml` is the sign-off configuration with two more corners,
ss_res_bcs (ss, -40 C, 3.0 V, res and cap bcs) and ff_res_wcs (ff, 105 C,
3.6 V, res and cap wcs). Supply crossings add `--at vdd=...` to a sign-off
corner.

| Case | CASE | tail_balance (mV) | loop_ugf (MHz) | loop_pm (deg) | startup (us) | supply (uA) | ladder (nA) | test_scan (mV) | wrong steps | reset peak (uA) | reset charge (pC) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V | `ss_cold` | -3.56 | 5.20 | 63.0 | 6.01 | 372.5 | 1.4e-5 | 0.022 | 0 | 51.5 | 1.19 |
| ss, -40 C, 3.6 V | `ss_cold --at vdd=3.6` | -3.60 | 5.21 | 63.3 | 5.86 | 382.9 | 3.4e-5 | 0.023 | 0 | 68.2 | 1.32 |
| ff, 105 C, 3.0 V | `ff_hot --at vdd=3.0` | -2.47 | 4.79 | 57.3 | 5.31 | 376.2 | 1.31 | 0.024 | 0 | 66.0 | 1.23 |
| ss, passives bcs | `ss_res_bcs` | -3.56 | 6.18 | 58.2 | 5.98 | 372.5 | 1.2e-5 | 0.018 | 0 | 64.9 | 1.17 |
| ff, passives wcs | `ff_res_wcs` | -2.86 | 4.06 | 62.2 | 5.06 | 384.5 | 2.14 | 0.031 | 0 | 59.9 | 1.40 |

Every block works at every crossing, and every row is met. The test scan runs
the sequencer through d_cosim at each case. The first run of these crossings,
with the output pair at half its present width and 29 um Miller capacitors,
gave a loop UGF of 3.59 MHz at ff_res_wcs, where the MIM capacitors sit at
their wcs end, against 4.27 MHz at ff_hot with the capacitors at bcs. The
output pair is now twice as wide, which raises the output pole, and the
Miller capacitors are 27 um square, which brings the crossing to 4.06 MHz
and leaves 57.6 degrees at ff_hot. The three trials that led there are in the
design failures under "Loop UGF at ff with the passives at wcs". The table
above comes from `make crossings` on commit e7aa55f, before the steering
mends and the summing stage's mends, and is stale for the present circuit.
Only the loop at ff_res_wcs was run again, on commit bff57dd
(`signoff sim crossings/amarail.toml loop --corner ff_res_wcs`): 4.34 MHz and
67.2 degrees, with 60.03 dB of loop gain at 10 Hz at VDDA-0.1 V.
