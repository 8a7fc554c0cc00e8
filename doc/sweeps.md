# Sweeps outside CI

Make targets that run a sign-off bench on more samples than CI does. Each writes its run folders
and a log under `build/`; the table below records every run, failures too. All figures are
schematic.

| target | what it runs | results in |
|---|---|---|
| `make sweep-drift` | drift bench, 100 mismatch samples (seeds 1-100), tt | build/sweep-drift/, drift_fit.txt |
| `make sweep-trim` | trim bench, 30 samples drawn with seed 2 (seeds 20001-20030, beyond CI's 1-30), tt and ss_cold; the supply_order runs come along at both corners | build/sweep-trim/ |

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
