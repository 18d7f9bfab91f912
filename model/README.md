# Amarail behavioural model

The model is the unity-gain follower written as two states. The input stage gives gm(VCM) times the input difference less vos(VCM), limited to the slew current, and drives a Miller integrator with the measured DC gain and a second pole. INN is OUT, so the loop closes as in the follower benches. Every parameter comes from block runs at the corner of the bench that uses it, on the extracted input stage and the schematics of the other four blocks.

## Equations

With y the integrator's output in volts of OUT and v = OUT - VDDA/2:

```
Cm dy/dt = clip(gm(vcm) (vin - OUT - vos(vcm)), -Islew_fall, Islew_rise) + i_fold - gm_mid hold(y)
dv/dt    = 2 pi f2 (y - v)

gm(vcm)  = gm_n(vcm) + gm_p(vcm)
vos(vcm) = (gm_n vos_n + gm_p vos_p) / (gm_n + gm_p)
i_fold   = tau_n dIN/dt + tau_p dIP/dt
```

The common mode vcm is the input, because the follower holds INN within a few millivolts of INP. hold(y) is the input difference that keeps OUT at a level into the stated load with VCM at mid-supply, less its value at mid-supply. Its slope at zero is 1/A0, and its bend toward the rails is the output stage losing gain into 10 kOhm. The integration is BDF2 at a fixed step with Newton on each step (`follow` in `amarail_model.py`). For THD the step is 25 ns, and the last two of three periods at 10 kHz go through `benches/thd_fft.py` exactly as the thd bench's record does.

The fold term i_fold is the one addition to gm, offset, slew, DC gain and the second pole. Without it the model gives -81.4 dB at tt against -72.7 dB on transistors. A follower ramp at the 10 kHz sine's peak slope showed the tracking error falling by up to 40% inside the pair crossover, in proportion to d(IN - IP)/dVCM. A change of tail current splits into the two fold nodes of its pair. The output branch passes its half at once, but the mirror that cancels it answers only after the fold mirror's delay, so a moving common mode adds to the signal current. We measure the two delays directly with an AC current step into the fold nodes.

## Block runs

All runs include the corner's header and cell netlist, `analog/amarail.spice` and `benches/normal_mode.inc`. The open-loop runs use the open-loop bench's set-up (1 GH from OUT to INN with the shift source), with OUT held at a level set by its own source.

| Run | Set-up | Gives |
|---|---|---|
| gm sweep | DC sweep of VCM from 0.1 V to VDDA-0.1 V in 50 mV steps, twice, with -0.5 and +0.5 uA forced into GP | gm_n and gm_p from the pair currents (fold-node KCL) over the input difference that the loop sets, IN and IP, the input offset |
| hold sweep | VCM at mid-supply, OUT set from 0.1 V to VDDA-0.1 V | hold(y) |
| open-loop AC | one point at mid-supply, 0.1 Hz to 100 MHz | A0, UGF and excess phase, so Cm (from the gain at 10 kHz) and f2 |
| fold steps | 0.5 A AC into each fold node of one pair, at 10 kHz | tau_n, tau_p |
| noise | .noise of the follower as in the noise bench, 1 Hz to 10 MHz | input-referred spectrum |
| THD | the thd bench's transient, 10 kHz, 2.6 Vpp | thd_tran_db |
| step | follower step from VDDA/2 - 1 V to VDDA/2 + 1 V with 10 ns edges | slew rate up and down, Islew = SR Cm |

vos_n and vos_p are the gm sweep's input offsets at VDDA/2 + 0.6 V and VDDA/2 - 0.6 V, where one pair works alone. The forced current moves the input difference by about 12 mV, so gm is a central difference over 6 mV on either side. The DC sweeps start from one operating point each and converge at every point at every corner with the sign-off options and no shunt. A failed analysis, a short sweep, an ngspice error or a transient operating point stops the bench with a non-zero exit.

The bench leaves these tables in its run folder for the datasheet and for `long_runs.py`:

| File | Columns |
|---|---|
| gm_table.txt | vcm, IN, IP, gm_n, gm_p, gm, square-law gm_n, gm_p and total, measured over square law, input offset |
| output_table.txt | OUT less mid-supply, hold |
| ac_table.txt | frequency, open-loop gain, phase |
| noise_table.txt | frequency, input-referred density |
| model_parameters.txt | vos_n, vos_p, Cm, f2, tau_n, tau_p, Islew up and down |

The square law is gm = K sqrt(I_tail) for each pair. K_n is fitted at VDDA-0.1 V, where the N pair carries the whole tail, and K_p at 0.1 V for the P pair. Inside the crossover the measured gm falls to 0.90 to 0.91 of the square law's at every corner (gm bench, CI run on commit 38b4382).

## Benches

| Bench | Command | Figures | CPU at each corner |
|---|---|---|---|
| model | `python3 model/bench.py` | thd_err_db, dr_db, gm_flat_min, gm_flat_max, thd_tran_db, thd_model_db and the parameters | 80 to 120 s, of which the model takes 1 to 2 s |
| gm | `python3 model/gm_bench.py` | gm_flat_min, gm_flat_max, sq_ratio_min, sq_ratio_max, sqrt_sum_min, sqrt_sum_max, gm_mid_us | 14 to 20 s |

gm_flat_min and gm_flat_max are the least and greatest total gm over 0.1 V to VDDA-0.1 V relative to gm at VDDA/2. sqrt_sum_min and sqrt_sum_max are (sqrt(IN) + sqrt(IP)) / sqrt(IN at VDDA-0.1 V), which the square-root circuit should hold at 1. dr_db is a full-scale 1 kHz sine (0.1 V to VDDA-0.1 V) against the noise and distortion from 20 Hz to 20 kHz in a 50 ms record, with the .noise spectrum played in through a seeded noise source.

`make model-long` runs `long_runs.py`, which reads the model bench's tables at each corner (or runs the bench) and writes `runs/model/summary.txt` and one averaged in-band spectrum per corner from 1 s records.

## Results

From the CI run on commit e7aa55f (`signoff run signoff/amarail.toml` in a clean clone), input stage extracted. The model figures come from the model with these block runs.

| Corner | thd_tran_db | thd_model_db | thd_err_db | dr_db | gm_flat_min | gm_flat_max | sqrt_sum_min | tau_n, tau_p (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | -72.51 | -72.84 | 0.34 | 91.59 | 0.985 | 1.181 | 0.946 | 7.8, -8.6 |
| ss_cold | -73.57 | -74.13 | 0.56 | 92.50 | 0.974 | 1.201 | 0.933 | 6.7, -7.5 |
| ff_hot | -72.69 | -72.47 | 0.22 | 88.69 | 0.991 | 1.173 | 0.940 | 9.1, -10.1 |
| sf | -72.31 | -72.72 | 0.41 | 91.46 | 0.979 | 1.194 | 0.945 | 7.8, -8.7 |
| fs | -72.72 | -72.95 | 0.23 | 91.72 | 0.991 | 1.166 | 0.946 | 7.7, -8.6 |

The dynamic range misses the 100 dB stretch row at every corner. In the 1 s records of `runs/model/summary.txt` (`make model-long` on commit c564481) the noise alone sits 96.5 to 97.0 dB below full scale, with the 1/f noise of the input stage (147 nV/rtHz at 1 kHz at tt, from the noise table of the CI run on commit 38b4382) as the larger part, and the distortion of the full-scale sine adds -92.8 to -96.4 dBFS. The model's UGF is 5 to 7% below the transistors' (5.22 against 5.53 MHz at tt in the same run), because f2 is fitted to the excess phase at the UGF and the real loop has more than two poles. This does not touch the THD, which depends on the loop gain at 10 kHz that Cm reproduces.

The open-loop bench's UGF changes far less over the common mode than gm does. With the earlier output pair of half the width (open-loop bench and scratch decks at each corner, not kept), at tt it was 5.03 MHz at 0.1 V and 4.88 MHz at mid-supply, a ratio of 1.03 where gm_flat_max is 1.18, and at the ends of the range at every corner the UGF was 0.98 to 1.07 of its value at mid-supply. The gm table is the one to trust below a few MHz. The open-loop gain times frequency at 100 kHz follows the table's gm ratios within 0.6% at every corner, and with GP and GN held at AC the current into the two gain nodes at 10 kHz is 93.0, 78.8 and 81.2 uS at 0.1 V, 1.65 V and 3.2 V (tt), within 1% of the table. The difference lies near the UGF. Half of the P pair's signal reaches GP through the bottom cascode, the floating source and the top mirror, and at 5 MHz that half arrives 59 degrees late and 10% short. The P pair then delivers 0.87 of its gm to the gain nodes at 5 MHz, against 0.96 for the N pair, which pulls the UGF to 0.86 to 0.90 of gm over Cm at 0.1 V and 0.96 to 0.98 at the top. At mid-supply the bench drives INP alone, so the common mode moves with half the input and the fold term lifts the UGF slightly above gm over Cm. A gm table shaped like the UGF ratio would put the model's THD 1.8 dB from the transistors' at tt instead of 0.3 dB.
