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
corner. The idd figures at ss_cold, ss_cold at 3.6 V and ss_res_bcs were run
again alone after the idd bench was told that its tiny ladder figure is
printed as meant.

| Case | CASE | tail_balance (mV) | loop_ugf (MHz) | loop_pm (deg) | startup (us) | supply (uA) | ladder (nA) | test_scan (mV) | reset peak (uA) | reset charge (pC) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.0 V | `ss_cold` | -3.51 | 4.60 | 64.7 | 6.00 | 312.6 | 1.4e-5 | 0.020 | 51.4 | 1.19 |
| ss, -40 C, 3.6 V | `ss_cold --at vdd=3.6` | -3.58 | 4.60 | 64.9 | 5.90 | 319.2 | 3.4e-5 | 0.022 | 68.1 | 1.32 |
| ff, 105 C, 3.0 V | `ff_hot --at vdd=3.0` | -2.47 | 4.25 | 58.6 | 5.35 | 314.8 | 1.31 | 0.023 | 65.6 | 1.23 |
| ss, passives bcs | `ss_res_bcs` | -3.51 | 5.48 | 59.7 | 5.98 | 312.6 | 1.2e-5 | 0.018 | 64.6 | 1.17 |
| ff, passives wcs | `ff_res_wcs` | -2.86 | **3.59** | 63.6 | 5.10 | 320.1 | 2.14 | 0.030 | 60.9 | 1.39 |

Every block works at every crossing, and every row is met but one. With fast
transistors at 105 C and the MIM capacitors at their wcs end, the follower's
loop UGF falls to 3.59 MHz against 4 MHz. At ff_hot, with the same
transistors and the capacitors at bcs, it is 4.27 MHz with 58.8 degrees of
margin, so the spread of the Miller capacitors alone moves the UGF by about
16%, and a smaller capacitor would take the phase margin at ff_hot below
55 degrees. The case stands in the pending list as crossing_ff_res_wcs. More
output-stage current raises the output pole and lets the Miller capacitors
shrink. The two trials of that, recorded in the design failures under "Loop
UGF at ff with the passives at wcs", met the crossing but left the phase
margin and overshoot at ff_hot with too little to spare, so they were not
taken.

The tscan, loop and startup columns for ss_cold repeat the sign-off corner,
which the CI run covers as well.
