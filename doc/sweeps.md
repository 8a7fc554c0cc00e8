# Sweeps outside CI

Make targets that run a sign-off bench on more samples than CI does. Each writes its run folders
and a log under `build/`; the table below records every run, failures too. All figures are
schematic.

| target | what it runs | results in |
|---|---|---|
| `make sweep-drift` | drift bench, 100 mismatch samples (seeds 1-100), tt | build/sweep-drift/, drift_fit.txt |
| `make sweep-trim` | trim bench, 30 samples drawn with seed 2 (seeds 20001-20030, beyond CI's 1-30), tt and ss_cold; the supply_order runs come along at both corners | build/sweep-trim/ |
| `make sweep-crossings` | block benches bias, core, trimdac and loop at the crossings ss_hot, ff_hot_lo, ff_cold_hi, sf_cold, fs_cold, ss_rcbcs, ff_rcwcs; lsup and lsdn there and at ls_sf, ls_fs (benches/blocks.toml) | build/sweeps/crossings/, build/sweeps/crossings_ls/ |

## Runs

| date | commit | target | samples | result |
|---|---|---|---|---|
| 2026-12-24 | cebac7a | sweep-drift | 100 at tt | all 100 met trim_drift (at most 1 mV): worst \|offset\| at 85 C 0.635 mV (sample 39), 17 samples above 0.5 mV; drift sigma 0.051 mV; drift per code of distance from code 16, fitted over the samples, 0.0039 mV (plan: within 0.04 mV); codes found 13-20 |
| 2026-12-24 | cebac7a | sweep-trim | not run in full (30 samples at two corners is ~1 h at two runs at a time) | the partial run below |
| 2026-12-24 | cebac7a | the sweep's command with `--samples 6` (seeds 20001-20006) | 6 at tt, 6 at ss_cold, and the four supply-order runs | all 16 ran and met their rows (offset at most 1 mV): worst 0.612 mV (ss_cold, seed 20006, code 16), at tt 0.598 mV (seed 20006); rounds = 1 in every run; codes 16-18; offset before trim (code 16) -2.66 to +0.60 mV; supply order, no mismatch: code 16, 0.017 mV at tt, 0.014 mV at ss_cold |

Per run of the partial trim sweep (signed OUT - IN in mV at the code found, and at code 16 before
trim):

| run | tt code | tt offset | tt untrimmed | ss_cold code | ss_cold offset | ss_cold untrimmed |
|---|---|---|---|---|---|---|
| seed 20001 | 17 | +0.327 | -0.870 | 17 | +0.423 | -0.864 |
| seed 20002 | 16 | -0.127 | -0.127 | 16 | -0.161 | -0.161 |
| seed 20003 | 18 | -0.098 | -2.658 | 18 | +0.089 | -2.635 |
| seed 20004 | 16 | -0.210 | -0.210 | 16 | -0.211 | -0.211 |
| seed 20005 | 17 | -0.093 | -1.309 | 17 | -0.037 | -1.343 |
| seed 20006 | 16 | +0.598 | +0.598 | 16 | +0.612 | +0.612 |
| no mismatch, VDDL 50 us before / after VDD | 16 / 16 | +0.017 / +0.017 | | 16 / 16 | +0.014 / +0.014 | |

## Crossings

`make sweep-crossings JOBS=3` on commit 5d94b91, 2026-12-24, schematic, no mismatch: all 46 runs
ended and printed their figures (exit 0), with no 'timestep too small' and no ngspice error.
The core bench's runs print `ft_polyfit @ N failed` from `deriv` one to four times each, all at
33.03 us, on the 0.3 V -> VDD - 0.3 V transit, which is no measured step. Status "met" holds a
figure to its row or the bench's own condition; the core bench's P2 ratio is held to 0.7 (design
review P2) and its fold cascodes to "never below 50 nA" (design review R1).

Core figures: the lowest P2 ratio of the twelve steps (its step), the slew of the 0.3 <-> 2.7 V
steps into the line (20-80%), and the cascodes that fall below 50 nA (the same three cases at
every crossing unless named: XMCNL on the rising steps from 0.3 V, XMCNR on the falling steps
to 0.3 V, XMCPR on 0.3 -> 2.7 V).

| bench | crossing | figures | status |
| --- | --- | --- | --- |
| bias | ss_hot | I_U 502 nA, settle 0 / 3.45 / 0 us (100 us / 1 us / 1 ms ramp), cascode margins 0.278 / 0.283 V | met |
| bias | ff_hot_lo | I_U 653 nA, settle 0 / 3.11 / 0 us, margins 0.298 / 0.310 V | met |
| bias | ff_cold_hi | I_U 523 nA, settle 0 / 2.72 / 0 us, margins 0.242 / 0.229 V | met |
| bias | sf_cold | I_U 444 nA, settle 0 / 3.68 / 0 us, margins 0.234 / 0.213 V | met |
| bias | fs_cold | I_U 436 nA, settle 0 / 4.06 / 0 us, margins 0.228 / 0.214 V | met |
| bias | ss_rcbcs | I_U 585 nA, settle 0 / 3.98 / 0 us, margins 0.275 / 0.270 V | met |
| bias | ff_rcwcs | I_U 438 nA, settle 0 / 2.24 / 0 us, margins 0.236 / 0.234 V | met |
| core | ss_hot | P2 0.556 (2.7 -> 0.3 V, line), also 0.557 (10 pF), 0.609 / 0.610 (0.8 -> 0.3 V); slew 7.64 / 6.67 V/us | missed: P2 and cascodes |
| core | ff_hot_lo | P2 0.451 (2.7 -> 0.3 V, line), also 0.460 (10 pF), 0.657 / 0.678 (0.3 -> 2.7 V); slew 9.39 / 7.11 V/us; XMCNL keeps 0.08 uA on 0.3 -> 0.8 V | missed: P2 and cascodes |
| core | ff_cold_hi | P2 0.829 (0.3 -> 2.7 V, line); slew 12.34 / 6.64 V/us; XMCPR keeps 0.10 uA | missed: cascodes |
| core | sf_cold | P2 0.729 (2.7 -> 0.3 V, 10 pF); slew 9.51 / 8.83 V/us | missed: cascodes |
| core | fs_cold | P2 0.738 (0.8 -> 0.3 V, line); slew 9.47 / 8.74 V/us | missed: cascodes |
| core | ss_rcbcs | P2 0.766 (0.8 -> 0.3 V, line); slew 11.42 / 10.50 V/us | missed: cascodes |
| core | ff_rcwcs | P2 0.658 (0.3 -> 2.7 V, line), also 0.666 (10 pF), 0.662 / 0.665 (0.8 -> 0.3 V); slew 8.16 / 5.03 V/us | missed: P2 and cascodes |
| trimdac | ss_hot | LSB 1.309 mV, range up / down 19.70 / 21.07 mV, balance 0.010 mV | met |
| trimdac | ff_hot_lo | LSB 1.189 mV, range 17.87 / 19.10 mV, balance 0.029 mV | met |
| trimdac | ff_cold_hi | LSB 1.122 mV, range 17.00 / 18.17 mV, balance 0.016 mV | met |
| trimdac | sf_cold | LSB 1.231 mV, range 18.70 / 20.01 mV, balance 0.004 mV | met |
| trimdac | fs_cold | LSB 1.164 mV, range 17.65 / 18.88 mV, balance 0.003 mV | met (ran through; it stopped here before) |
| trimdac | ss_rcbcs | LSB 1.249 mV, range 18.87 / 20.17 mV, balance 0.004 mV | met |
| trimdac | ff_rcwcs | LSB 1.172 mV, range 17.71 / 18.94 mV, balance 0.031 mV | met |
| loop | ss_hot | PM 65.9 deg line (UGB 0.77 MHz), 68.0 deg 10 pF (1.42 MHz) | met |
| loop | ff_hot_lo | PM 67.7 deg line (1.21 MHz), 62.1 deg 10 pF (2.17 MHz) | met |
| loop | ff_cold_hi | PM 69.2 deg line (1.48 MHz), 63.2 deg 10 pF (2.49 MHz) | met |
| loop | sf_cold | PM 68.0 deg line (1.09 MHz), 64.9 deg 10 pF (1.94 MHz) | met |
| loop | fs_cold | PM 68.0 deg line (1.08 MHz), 65.1 deg 10 pF (1.92 MHz) | met |
| loop | ss_rcbcs | PM 68.1 deg line (1.29 MHz), 62.3 deg 10 pF (2.27 MHz) | met |
| loop | ff_rcwcs | PM 68.0 deg line (0.89 MHz), 69.1 deg 10 pF (1.55 MHz) | met |

## P2: Miller current against the boosted tails

Core block bench (`make block BENCH=core CORNER=c`) at tt, ss_cold and ff_hot, commit 5d94b91,
2026-12-24, schematic, no mismatch, each follower on its own bias. Each cell gives the ratio of
the Miller current Cc d(OUT - GP)/dt + Cc d(OUT - GN)/dt (Cc = 1.5 pF each) to I_tail + 2 I_boost
(the static tail devices' current plus twice the line diodes' current), both averaged over 20-80%
of the step at the near end, then the two currents and the slew. Design review P2 asks at least
0.7: missed at ff_hot on 0.3 -> 2.7 V and at ss_cold on the falling steps to 0.3 V. Near the top
rail the ratio passes 1, because the current switch's hand-over copies in the fold sources add
Miller current that I_tail + 2 I_boost does not count. On the 0.5 V steps the gap falls through
the boost's threshold early in the step, so the 20-80% window is mostly unboosted.

| step | load | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| 0.3 -> 2.7 V | line | 0.77 (31.1 / 40.6 uA, 9.74 V/us) | 0.74 (24.5 / 33.2 uA, 7.67 V/us) | 0.63 (31.1 / 49.0 uA, 9.69 V/us) |
| 0.3 -> 2.7 V | 10 pF | 0.77 (31.3 / 40.6 uA, 10.39 V/us) | 0.73 (24.4 / 33.2 uA, 8.09 V/us) | 0.65 (32.1 / 49.1 uA, 10.68 V/us) |
| 2.7 -> 0.3 V | line | 0.86 (15.6 / 18.2 uA, 5.46 V/us) | 0.69 (22.6 / 32.7 uA, 7.12 V/us) | 0.85 (17.7 / 20.8 uA, 6.10 V/us) |
| 2.7 -> 0.3 V | 10 pF | 0.86 (14.4 / 16.8 uA, 5.52 V/us) | 0.69 (22.5 / 32.7 uA, 7.40 V/us) | 0.87 (16.3 / 18.9 uA, 6.23 V/us) |
| 0.3 -> 0.8 V | line | 0.86 (4.9 / 5.7 uA, 1.47 V/us) | 0.81 (2.5 / 3.1 uA, 0.77 V/us) | 0.90 (8.0 / 8.9 uA, 2.36 V/us) |
| 0.3 -> 0.8 V | 10 pF | 0.87 (4.9 / 5.7 uA, 1.68 V/us) | 0.81 (2.5 / 3.1 uA, 0.81 V/us) | 0.91 (8.1 / 8.9 uA, 2.81 V/us) |
| 0.8 -> 0.3 V | line | 0.71 (2.5 / 3.5 uA, 0.88 V/us) | 0.67 (1.9 / 2.9 uA, 0.73 V/us) | 0.73 (3.1 / 4.2 uA, 0.93 V/us) |
| 0.8 -> 0.3 V | 10 pF | 0.72 (2.5 / 3.5 uA, 0.97 V/us) | 0.68 (1.9 / 2.9 uA, 0.81 V/us) | 0.73 (3.1 / 4.2 uA, 1.03 V/us) |
| VDD - 0.3 -> VDD - 0.8 V | line | 0.96 (3.1 / 3.2 uA, 0.92 V/us) | 0.87 (2.2 / 2.5 uA, 0.66 V/us) | 1.05 (5.4 / 5.2 uA, 1.49 V/us) |
| VDD - 0.3 -> VDD - 0.8 V | 10 pF | 0.96 (3.1 / 3.2 uA, 0.99 V/us) | 0.87 (2.2 / 2.5 uA, 0.70 V/us) | 1.01 (5.1 / 5.0 uA, 1.54 V/us) |
| VDD - 0.8 -> VDD - 0.3 V | line | 1.33 (5.8 / 4.3 uA, 1.97 V/us) | 1.18 (4.3 / 3.7 uA, 1.55 V/us) | 1.43 (7.3 / 5.1 uA, 2.30 V/us) |
| VDD - 0.8 -> VDD - 0.3 V | 10 pF | 1.44 (6.5 / 4.5 uA, 2.70 V/us) | 1.27 (4.9 / 3.8 uA, 2.13 V/us) | 1.51 (7.9 / 5.3 uA, 3.03 V/us) |
