# Corner crossings

The five sign-off corners pair slow transistors with cold, low supply and
slow passives, and fast transistors with hot, high supply and fast passives.
The crossings below take the other combinations that the specification's
ranges allow, each with the shortest bench of every block: balance for the
input stage, loop for the summing and output stages, startup for the bias,
idd and tscan for the test multiplexer, and short for the output stage's
clamps. Every bench simulates the extracted input stage with the other blocks
as schematics.

`make crossings` ran them (`benches/crossings.sh`) on commit c564481, and each
figure below was read from the log it kept in `runs/crossings/CASE.BENCH.txt`.
A case is run as `signoff sim crossings/amarail.toml BENCH --corner CASE`,
where `crossings/amarail.toml` is the sign-off configuration with three more
corners: ss_res_bcs (ss, -40 C, 3.0 V, res and cap bcs), ff_res_wcs (ff,
105 C, 3.6 V, res and cap wcs) and ff_cold (ff, -40 C, 3.6 V, passives bcs).
Supply crossings add `--at vdd=...` to a sign-off corner. The whole run took
8.3 minutes with four runs at once. Later commits changed the circuits only in
a comment of the output stage.

| Case | CASE | tail_balance (mV) | loop_ugf (MHz) | loop_pm (deg) | loop_gain_edge (dB) | startup (us) | supply (uA) | ladder (nA) | test_scan (mV) | wrong steps | reset peak (uA) | reset charge (pC) | short, sourced (mA) | short, sunk (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V | `ss_cold` | 2.02 | 5.52 | 67.2 | 84.9 | 7.19 | 372.1 | 1.4e-5 | 0.017 | 0 | 52.1 | 1.08 | 10.3 | 12.7 |
| ss, -40 C, 3.6 V | `ss_cold --at vdd=3.6` | 1.97 | 5.53 | 67.4 | 81.8 | 7.50 | 383.6 | 3.4e-5 | 0.019 | 0 | 66.4 | 1.22 | 17.0 | 19.5 |
| ff, 105 C, 3.0 V | `ff_hot --at vdd=3.0` | 2.79 | 5.23 | 61.8 | 76.9 | 7.05 | 372.4 | 1.31 | 0.015 | 0 | 74.8 | 1.13 | 13.3 | 13.7 |
| ss, passives bcs | `ss_res_bcs` | 2.02 | 6.69 | 62.4 | 84.9 | 7.26 | 372.1 | 1.2e-5 | 0.015 | 0 | 68.6 | 1.07 | 10.3 | 12.7 |
| ff, passives wcs | `ff_res_wcs` | 2.62 | 4.34 | 67.2 | 60.03 | 6.94 | 381.9 | 2.14 | 0.020 | 0 | 61.1 | 1.26 | 20.7 | 19.8 |
| ff, -40 C, 3.6 V | `ff_cold` | 1.99 | 7.03 | 61.4 | 71.9 | 6.82 | 392.0 | 0.08 | 0.015 | 0 | 83.3 | 1.23 | 25.1 | 26.6 |

Every block works at every crossing, and all 102 rows that these benches
judge are met. The test scan runs the sequencer through d_cosim at each case.

Two cases carry the thinnest margins. With fast devices when cold at 3.6 V the
output's short-circuit current is largest, and before the clamps in the
class-AB control it was 34.2 mA sourced and 32.0 mA sunk, over our own 30 mA
row (design failures, "Output current into a short at ff, -40 C, 3.6 V"). The
same case draws the most supply current, 392.0 uA at a 2.27 V input against
400 uA, although the specification holds that row at tt. With the passives at
wcs the MIM Miller capacitors are largest, so the loop UGF is least
(4.34 MHz); the first run of these crossings, with the output pair at half
its present width and 29 um Miller capacitors, gave 3.59 MHz there, and the
trials that led to the present output stage are in the design failures under
"Loop UGF at ff with the passives at wcs".
