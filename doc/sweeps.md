# Sweeps outside CI

Make targets that run a sign-off bench on more samples than CI does. Each writes its run folders
and a log under `build/`; the table below records every run, failures too. All figures are
schematic but those of sweep-margin, which simulates the extracted core.

| target | what it runs | results in |
|---|---|---|
| `make sweep-drift` | drift bench, 100 mismatch samples (seeds 1-100), tt | build/sweep-drift/, drift_fit.txt |
| `make sweep-trim` | trim bench, 30 samples drawn with seed 2 (seeds 20001-20030, beyond CI's 1-30), tt and ss_cold; the supply_order runs come along at both corners | build/sweep-trim/ |
| `make sweep-crossings` | block benches bias, core, trimdac, loop and loop_band at the crossings ss_hot, ff_hot_lo, ff_cold_hi, sf_cold, fs_cold, ss_rcbcs, ff_rcwcs; lsup and lsdn there and at ls_sf, ls_fs (benches/blocks.toml) | build/sweeps/crossings/, build/sweeps/crossings_ls/ |
| `make sweep-margin` | the sign-off benches loop and loop_band on the drawn core (extracted) at tt, ss_cold and ff_hot, each at 3.0 / 3.6 V and -20 / 85 C: the twelve crossings of process, supply and temperature, the passives at each process's own corner | build/sweeps/margin/ |

## Runs

| date | commit | target | samples | result |
|---|---|---|---|---|
| 2026-12-24 | cebac7a | sweep-drift | 100 at tt | all 100 met trim_drift (at most 1 mV): worst \|offset\| at 85 C 0.635 mV (sample 39), 17 samples above 0.5 mV; drift sigma 0.051 mV; drift per code of distance from code 16, fitted over the samples, 0.0039 mV (plan: within 0.04 mV); codes found 13-20 |
| 2026-12-24 | cebac7a | sweep-trim | not run in full (30 samples at two corners is ~1 h at two runs at a time) | the partial run below |
| 2026-12-24 | cebac7a | the sweep's command with `--samples 6` (seeds 20001-20006) | 6 at tt, 6 at ss_cold, and the four supply-order runs | all 16 ran and met their rows (offset at most 1 mV): worst 0.612 mV (ss_cold, seed 20006, code 16), at tt 0.598 mV (seed 20006); rounds = 1 in every run; codes 16-18; offset before trim (code 16) -2.66 to +0.60 mV; supply order, no mismatch: code 16, 0.017 mV at tt, 0.014 mV at ss_cold |
| 2026-12-24 | 3a38969 (circuits of 2724037, benches with 20 us ramps) | `make sweep-trim VIEW=--schematic JOBS=7` | stopped after 22 minutes to free the machine for CI: 27 of the 30 tt samples finished, none of the 30 at ss_cold | all 27 met the offset row: worst \|offset\| 0.603 mV (seed 20016), codes 14-18; rounds = 0 on seed 20016 (code 18 left +0.603 mV where code 17 gave -0.533 mV, a search that did not round), 1 on the other 26; offset before trim (code 16) -2.35 to +2.16 mV; single-pair offsets at code 16, 0.3 V: -8.90 to +8.49 mV, VDD - 0.3 V: -4.83 to +5.70 mV |
| 2026-12-25 | cc4519e (circuits of 9f298c3) | `make sweep-trim VIEW=--schematic JOBS=2` | 30 at tt, 30 at ss_cold, and the four supply-order runs | tt: all 30 met the offset row, worst \|offset\| 0.622 mV (seed 20019), codes 13-19, rounds = 1 in every run; ss_cold: 27 printed their offset, worst 0.711 mV (seed 20007), codes 13-18; three stopped on "timestep too small" (seed 20017 at 20.9 us, on the supply ramp, and 20019 at 101 us, in the search, with no figure; 20026 at 158 us, after its offset); rounds = 0 on seeds 20007 and 20020, where code k + 1 read 0.036 and 0.007 mV less than code k, a tie within the search's resolution; offset before trim (code 16) up to 3.49 mV in magnitude; single-pair offsets at code 16 up to 5.07 mV (0.3 V) and 5.02 mV (VDD - 0.3 V); supply order 0.017-0.027 mV. The trim bench ran at reltol 1e-3 |
| 2026-12-25 | cc4519e | the three stopped ss_cold runs, copies of their run folders run with plain ngspice at the header's reltol of 1e-4 (the trim bench's `.options reltol=1e-3` line removed) | 3 | all three ran through and met the row: seed 20017 code 16, 0.241 mV; 20019 code 16, 0.672 mV; 20026 code 15, 0.081 mV (neighbours -1.338 / +1.361 mV, rounds = 1). The trim bench now keeps the header's reltol (design notes, "Trim runs that stopped on a follower's landing") |
| 2026-12-26 | 212fe18 | the loop part of sweep-crossings (`signoff sim benches/blocks.toml loop --corner` the seven crossings) | 7 | all 7 ran and met pm_line and pm_10p at every input level; least 57.9 deg into 10 pF (ff_hot_lo, 1.0 V); section "Loop bench over the input range" |
| 2026-12-26 | e1b57b6, then 212fe18 | the trimdac part of sweep-crossings at fs_cold (`signoff sim benches/blocks.toml trimdac --corner fs_cold`) | 1 each | e1b57b6 (4.2 kOhm nulling resistors, since reverted) ran through: LSB 1.141 mV, range up / down 17.29 / 18.49 mV, while the fold nodes still fell to a few mV at the end of the supply ramp (FBL 3.5 mV at 21.3 us in a copy that saves them); 212fe18 stopped on "timestep too small" at 20.85 us (trouble with node i0), as on f24c4f7, and stays listed
| 2026-12-26 | f834e11 | `make sweep-margin JOBS=8` | 24 (12 loop, 12 loop_band) | 23 of 24 ran through and met pm_line and pm_10p at every level: least 56.42 deg into 10 pF (fast, 3.0 V, -20 C, IN = 1.025 V) and 63.59 deg into the line (slow, 3.0 V, 85 C, 1.15 V); the 24th, loop_band at typical, 3.6 V, -20 C, found no operating point at six levels from 0.95 V and was stopped by hand after 1.1 V; its bench then read the last good level's plot again (mended in commit 923540e: such a level voids the worst); copies of that run with optran's step at 10 ns gave 61.93 / 66.54 deg at least (10 pF / line, 1.075 V); design notes, "Margin in the hand-over band at fast transistors and 3.0 V" |
| 2026-12-26 | f834e11 | the core, trimdac, loop and loop_band part of sweep-crossings (`signoff sim benches/blocks.toml core trimdac loop loop_band --corner` the seven crossings `-j 6`) | 28 | 27 ran through and met their figures; trimdac at fs_cold stopped on "timestep too small" at 20.85 us, as on 212fe18, and stays listed; section "Circuits of commit f834e11" |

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
ended and printed their figures (exit 0), with no 'timestep too small' and no ngspice error. The
core bench was then changed to read the Miller current in the capacitors themselves (section P2
below), and its seven crossings were run again on commit ae985b5 with the sweep's command
(`signoff sim benches/blocks.toml core --corner ... -j 3`, into build/sweeps/crossings_core/),
again to the end without error; the core rows below are from that run, and its slews and
cascode currents equal those of the first. Every core run prints `ft_polyfit @ N failed` from
`deriv` up to seven times, all at 33.03 us, on the 0.3 V -> VDD - 0.3 V transit, which is no
measured step.

Status "met" holds a figure to its row or to the bench's own condition. The core bench is held to
a P2 ratio of at least 0.7 (design review P2) and to fold cascodes never below 50 nA (design
review R1). Core figures: the lowest P2 ratio of the twelve steps (its step), the slew of the
0.3 <-> 2.7 V steps into the line (20-80%), and the cascodes below 50 nA. Unless named, these
are the same at every crossing: XMCNL on both rising steps from 0.3 V, XMCNR on both falling
steps to 0.3 V, XMCPR on 0.3 -> 2.7 V, each for tens to hundreds of nanoseconds (doc/design-notes.md).

| bench | crossing | figures | status |
| --- | --- | --- | --- |
| bias | ss_hot | I_U 502 nA, settle 0 / 3.45 / 0 us (100 us / 1 us / 1 ms ramp), cascode margins 0.278 / 0.283 V | met |
| bias | ff_hot_lo | I_U 653 nA, settle 0 / 3.11 / 0 us, margins 0.298 / 0.310 V | met |
| bias | ff_cold_hi | I_U 523 nA, settle 0 / 2.72 / 0 us, margins 0.242 / 0.229 V | met |
| bias | sf_cold | I_U 444 nA, settle 0 / 3.68 / 0 us, margins 0.234 / 0.213 V | met |
| bias | fs_cold | I_U 436 nA, settle 0 / 4.06 / 0 us, margins 0.228 / 0.214 V | met |
| bias | ss_rcbcs | I_U 585 nA, settle 0 / 3.98 / 0 us, margins 0.275 / 0.270 V | met |
| bias | ff_rcwcs | I_U 438 nA, settle 0 / 2.24 / 0 us, margins 0.236 / 0.234 V | met |
| core | ss_hot | P2 0.614 (2.7 -> 0.3 V, line), 0.620 (10 pF), 0.673 / 0.674 (0.8 -> 0.3 V); slew 7.64 / 6.67 V/us | missed: P2, cascodes |
| core | ff_hot_lo | P2 0.411 (2.7 -> 0.3 V, line), 0.419 (10 pF), 0.593 / 0.612 (0.3 -> 2.7 V), 0.661 / 0.662 (0.8 -> 0.3 V); slew 9.39 / 7.11 V/us; XMCNL keeps 0.08 uA on 0.3 -> 0.8 V | missed: P2, cascodes |
| core | ff_cold_hi | P2 0.747 (0.3 -> 2.7 V, line); slew 12.34 / 6.64 V/us; XMCPR keeps 0.10 uA | missed: cascodes |
| core | sf_cold | P2 0.736 (2.7 -> 0.3 V, 10 pF); slew 9.51 / 8.83 V/us | missed: cascodes |
| core | fs_cold | P2 0.751 (0.8 -> 0.3 V, line); slew 9.47 / 8.74 V/us | missed: cascodes |
| core | ss_rcbcs | P2 0.695 (0.8 -> 0.3 V, line), 0.698-0.699 on both falling steps; slew 11.42 / 10.50 V/us | missed: P2, cascodes |
| core | ff_rcwcs | P2 0.724 (0.3 -> 2.7 V, line); slew 8.16 / 5.03 V/us | missed: cascodes |
| trimdac | ss_hot | LSB 1.309 mV, range up / down 19.70 / 21.07 mV, balance 0.010 mV | met |
| trimdac | ff_hot_lo | LSB 1.189 mV, range 17.87 / 19.10 mV, balance 0.029 mV | met |
| trimdac | ff_cold_hi | LSB 1.122 mV, range 17.00 / 18.17 mV, balance 0.016 mV | met |
| trimdac | sf_cold | LSB 1.231 mV, range 18.70 / 20.01 mV, balance 0.004 mV | met |
| trimdac | fs_cold | LSB 1.164 mV, range 17.65 / 18.88 mV, balance 0.003 mV | met (it stopped here before, R17) |
| trimdac | ss_rcbcs | LSB 1.249 mV, range 18.87 / 20.17 mV, balance 0.004 mV | met |
| trimdac | ff_rcwcs | LSB 1.172 mV, range 17.71 / 18.94 mV, balance 0.031 mV | met |
| loop | ss_hot | PM 65.9 deg line (UGB 0.77 MHz), 68.0 deg 10 pF (1.42 MHz) | met |
| loop | ff_hot_lo | PM 67.7 deg line (1.21 MHz), 62.1 deg 10 pF (2.17 MHz) | met |
| loop | ff_cold_hi | PM 69.2 deg line (1.48 MHz), 63.2 deg 10 pF (2.49 MHz) | met |
| loop | sf_cold | PM 68.0 deg line (1.09 MHz), 64.9 deg 10 pF (1.94 MHz) | met |
| loop | fs_cold | PM 68.0 deg line (1.08 MHz), 65.1 deg 10 pF (1.92 MHz) | met |
| loop | ss_rcbcs | PM 68.1 deg line (1.29 MHz), 62.3 deg 10 pF (2.27 MHz) | met |
| loop | ff_rcwcs | PM 68.0 deg line (0.89 MHz), 69.1 deg 10 pF (1.55 MHz) | met |
| lsup | ls_sf | flip 67.3 / 1.47 ns (Y rise / fall), Y at power-up at most 0.17 uV in every case, pull-down ratio 72, Y = A after both supply orders | met |
| lsup | ls_fs | flip 52.0 / 0.53 ns (Y rise / fall), Y at power-up at most 0.14 uV in every case, pull-down ratio 189, Y = A after both supply orders | met |
| lsup | ss_hot | flip 65.2 / 2.17 ns (Y rise / fall), Y at power-up at most 0.22 uV in every case, pull-down ratio 47, Y = A after both supply orders | met |
| lsup | ff_hot_lo | flip 49.6 / 1.04 ns (Y rise / fall), Y at power-up at most 0.26 uV in every case, pull-down ratio 84, Y = A after both supply orders | met |
| lsup | ff_cold_hi | flip 55.7 / 0.50 ns (Y rise / fall), Y at power-up at most 0.16 uV in every case, pull-down ratio 210, Y = A after both supply orders | met |
| lsup | sf_cold | flip 54.0 / 0.88 ns (Y rise / fall), Y at power-up at most 0.15 uV in every case, pull-down ratio 109, Y = A after both supply orders | met |
| lsup | fs_cold | flip 53.2 / 0.70 ns (Y rise / fall), Y at power-up at most 0.14 uV in every case, pull-down ratio 142, Y = A after both supply orders | met |
| lsup | ss_rcbcs | flip 49.0 / 1.08 ns (Y rise / fall), Y at power-up at most 0.18 uV in every case, pull-down ratio 82, Y = A after both supply orders | met |
| lsup | ff_rcwcs | flip 71.6 / 0.85 ns (Y rise / fall), Y at power-up at most 0.19 uV in every case, pull-down ratio 139, Y = A after both supply orders | met |
| lsdn | ls_sf | trip 1.06 / -0.51 mV, hysteresis 1.57 mV, decision 126 / 83 ns, off current 12.2 nA, Y off 0.02 uV | met |
| lsdn | ls_fs | trip 1.00 / -0.51 mV, hysteresis 1.51 mV, decision 100 / 85 ns, off current 10.1 nA, Y off 0.01 uV | met |
| lsdn | ss_hot | trip 1.24 / -0.76 mV, hysteresis 2.01 mV, decision 122 / 106 ns, off current 10.2 nA, Y off 0.02 uV | met |
| lsdn | ff_hot_lo | trip 1.23 / -0.69 mV, hysteresis 1.92 mV, decision 125 / 99 ns, off current 10.3 nA, Y off 0.26 uV | met |
| lsdn | ff_cold_hi | trip 1.04 / -0.47 mV, hysteresis 1.51 mV, decision 124 / 81 ns, off current 12.2 nA, Y off 0.06 uV | met |
| lsdn | sf_cold | trip 1.03 / -0.54 mV, hysteresis 1.56 mV, decision 105 / 86 ns, off current 10.1 nA, Y off 0.03 uV | met |
| lsdn | fs_cold | trip 1.00 / -0.50 mV, hysteresis 1.50 mV, decision 101 / 85 ns, off current 10.1 nA, Y off 0.01 uV | met |
| lsdn | ss_rcbcs | trip 1.11 / -0.65 mV, hysteresis 1.76 mV, decision 110 / 97 ns, off current 10.1 nA, Y off 0.01 uV | met |
| lsdn | ff_rcwcs | trip 1.13 / -0.56 mV, hysteresis 1.69 mV, decision 134 / 88 ns, off current 12.2 nA, Y off 0.08 uV | met |
### Circuits of commit 8628b0f

`make sweep-crossings JOBS=2` on commit addea25 (the fold sources carrying both tails, line
mirrors at L = 1 um, and a 1.4:1 hand-over of the input stage that was later taken back),
2026-12-25, schematic, no mismatch: all 46 runs ended and printed their figures. Bias, trimdac,
lsup and lsdn figures equal those of the first run within their last digit. The core bench was
run again on commit 8628b0f, the circuits as landed (1:1 hand-over), at the three corners and
the seven crossings (`signoff sim benches/blocks.toml core --corner ... --schematic`); the core
columns below are from that run. g_b is read on the boost block bench and set against the
pairs' gm, taken as the loop bench's UGB into 10 pF times 2 pi x 2 Cc (Cc 1.5 pF, +/-10% at the
cap corners); both benches work at mid-supply, where the hand-over carries no current, so their
figures from commits 36fb38d (crossings) and addea25 (corners) hold for the landed circuits.

| corner | lowest P2 (step) | cascodes under 50 nA | g_b / gm | PM line / 10 pF (deg) | slew 0.3 <-> 2.7 V, line (V/us) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.848 (rise) | XMCNL, XMCNR, XMCPR | 29.8 / 34.6 uS | 66.7 / 64.2 | 10.23 / 5.37 |
| ss_cold | 0.769 (fall) | XMCNL, XMCNR, XMCPR | 26.3 / 32.3 uS | 65.5 / 65.4 | 7.93 / 7.99 |
| ff_hot | 0.704 (rise) | XMCNL, XMCNR | 33.2 / 37.5 uS | 67.1 / 61.5 | 11.12 / 5.77 |
| ss_hot | 0.669 (fall) | XMCNL, XMCNR, XMCPR | 23.2 / 29.2 uS | 64.9 / 66.7 | 8.15 / 7.43 |
| ff_hot_lo | 0.473 (fall) | XMCNL, XMCNR, XMCPR | 29.3 / 36.4 uS | 66.4 / 60.4 | 10.89 / 8.28 |
| ff_cold_hi | 0.833 (rise) | XMCNL, XMCNR | 40.0 / 41.6 uS | 67.3 / 60.6 | 12.91 / 6.82 |
| sf_cold | 0.746 (fall) | XMCNL, XMCNR, XMCPR | 30.0 / 36.0 uS | 66.2 / 62.4 | 9.80 / 9.84 |
| fs_cold | 0.762 (fall) | XMCNL, XMCNR, XMCPR | 29.3 / 35.6 uS | 66.2 / 62.7 | 9.89 / 9.69 |
| ss_rcbcs | 0.724 (fall) | XMCNL, XMCNR, XMCPR | 29.4 / 37.9 uS | 66.6 / 60.2 | 11.81 / 11.58 |
| ff_rcwcs | 0.834 (rise) | XMCNL, XMCNR | 30.6 / 31.9 uS | 66.6 / 67.3 | 8.75 / 4.66 |

P2 is missed at ss_hot and ff_hot_lo, and the fold cascodes still drop under 50 nA everywhere
(design notes, sections "Boost gain bound and fold currents" and "Miller current at the
low-supply crossings"). g_b stays under the pairs' gm at every corner and crossing.

### Circuits as landed

Commit 9f298c3 (detectors' D clamped, steeper detectors, floating class-AB pair at lower
density, fixed-part hand-over of the input stage), 2026-12-25, schematic, no mismatch: the core
and loop block benches at the seven crossings (`signoff sim benches/blocks.toml core loop
--corner ss_hot,ff_hot_lo,ff_cold_hi,sf_cold,fs_cold,ss_rcbcs,ff_rcwcs`) and the core and boost
block benches at the three corners; every run ended. The bias, trimdac, lsup and lsdn benches
were not run again: the bias and the level shifters did not change, and the trim DAC's figures
come from the sign-off run at the corners and from commit addea25 at the crossings. The boost
bench was not run at the crossings. g_b over gm at the corners uses the pairs' gm of the loop
bench (34.3 / 32.0 / 37.2 uS); the phase margins at the corners are the sign-off run's
(datasheet).

| corner | lowest P2 (step) | cascodes under 50 nA | largest g_b / gm | PM line / 10 pF (deg) | slew 0.3 <-> 2.7 V, line (V/us) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.842 (fall, 10 pF) | XMCNL, XMCNR, XMCPR | 30.1 / 34.3 uS | datasheet | 7.89 / 7.84 |
| ss_cold | 0.821 (fall, 10 pF) | XMCNL, XMCNR, XMCPR | 26.7 / 32.0 uS | datasheet | 6.37 / 6.33 |
| ff_hot | 0.853 (fall, line) | XMCNL, XMCNR | 33.6 / 37.2 uS | datasheet | 9.76 / 9.36 |
| ss_hot | 0.846 (fall, 10 pF) | XMCNL, XMCNR, XMCPR | not run | 64.1 / 65.6 | 5.95 / 6.22 |
| ff_hot_lo | 0.808 (fall, line) | XMCNL, XMCNR, XMCPR | not run | 65.8 / 59.3 | 9.33 / 8.90 |
| ff_cold_hi | 0.863 (fall, 10 pF) | XMCNL, XMCNR | not run | 67.4 / 61.1 | 10.47 / 10.00 |
| sf_cold | 0.826 (fall, 10 pF) | XMCNL, XMCNR, XMCPR | not run | 65.9 / 62.1 | 7.77 / 7.87 |
| fs_cold | 0.822 (fall, 10 pF) | XMCNL, XMCNR, XMCPR | not run | 65.9 / 62.2 | 7.97 / 7.67 |
| ss_rcbcs | 0.825 (fall, 10 pF) | XMCNL, XMCNR, XMCPR | not run | 66.0 / 59.3 | 9.27 / 9.25 |
| ff_rcwcs | 0.867 (fall, line) | XMCNL, XMCNR | not run | 66.6 / 67.5 | 6.92 / 6.91 |

P2 is at least 0.7 at every corner and crossing. The nmos fold cascodes still drop under 50 nA
after the large steps everywhere, and XMCPR where the current switch hands over (design notes,
"Boost gain bound and fold currents"); that part of design review R1 stays open.

### Circuits with the fold cascodes kept on

`make sweep-crossings JOBS=4` on commit f24c4f7 (the input stage of design notes "Fold cascodes
in the large steps": pmos pair's NWell on VDD, falling-edge sink, top fold copy of the
hand-over), 2026-12-25, schematic, no mismatch. The bias, core, trimdac and loop benches ran at
the seven crossings; trimdac at fs_cold stopped on "timestep too small" at 20.84 us, at the end
of the supply ramp, so the make target ended there and the level shifters' part
(crossings_ls) did not run: lsup and lsdn did not change since their last sweep. Bias figures
equal those of the first run within their last digits (margins at least 0.213 V, settle at most
4.06 us). The drawn core (commit 32ad273) holds the same circuits.

| crossing | lowest P2 (step) | least fold cascode current, uA (device) | PM line / 10 pF (deg) | slew 0.3 <-> 2.7 V, line (V/us) | trim DAC LSB, range up / down |
| --- | --- | --- | --- | --- | --- |
| ss_hot | 0.943 (fall, line) | 0.896 (XMCNR) | 64.1 / 65.0 | 6.45 / 6.74 | 1.266 mV, 19.07 / 20.38 mV |
| ff_hot_lo | 0.924 (fall, line) | 0.888 (XMCPR) | 65.9 / 58.9 | 10.19 / 9.99 | 1.151 mV, 17.30 / 18.48 mV |
| ff_cold_hi | 0.925 (fall, line) | 0.836 (XMCNR) | 67.6 / 60.9 | 11.33 / 10.68 | 1.095 mV, 16.59 / 17.73 mV |
| sf_cold | 0.917 (fall, line) | 0.243 (XMCPR) | 66.0 / 61.8 | 8.39 / 8.58 | 1.204 mV, 18.30 / 19.57 mV |
| fs_cold | 0.913 (fall, line) | 0.203 (XMCPR) | 65.9 / 61.9 | 8.55 / 8.37 | no figure: stopped at 20.84 us |
| ss_rcbcs | 0.935 (fall, line) | 0.998 (XMCNR) | 66.1 / 59.0 | 10.04 / 10.10 | 1.221 mV, 18.43 / 19.70 mV |
| ff_rcwcs | 0.925 (fall, line) | 0.709 (XMCNR) | 66.6 / 67.0 | 7.48 / 7.35 | 1.134 mV, 17.13 / 18.31 mV |

Every fold cascode now carries at least 0.20 uA through every step at every crossing (design
review R1), and P2 is at least 0.91. The trimdac stop at fs_cold is listed in signoff/pending:
while the bias settles after the supply ramp (VCN 0.56 V at 20 us against 1.00 V, reached at
about 35 us) the fold nodes FBL and FBR fall to a few mV, and whether the solver gets through
depends on the path (design notes, "The fold collapses at the end of the supply ramp").

### Loop bench over the input range

The loop bench now reads seven input levels (0.1 V, 0.3 V, 0.6 V, 1.0 V, VDD/2, VDD - 0.3 V,
VDD - 0.1 V) and gives each row its worst. Its part of the sweep, `signoff sim benches/blocks.toml
loop --corner ss_hot,ff_hot_lo,ff_cold_hi,sf_cold,fs_cold,ss_rcbcs,ff_rcwcs`, ran on commit
212fe18, 2026-12-26, schematic, no mismatch, to the end without error. Before: the same bench on
the circuits of commit cb65739 (a working copy with the bench of commit 594526c). The table gives
the least margin over the levels, deg, and the level where it falls.

| crossing | line, before | 10 pF, before | line, after | 10 pF, after |
| --- | --- | --- | --- | --- |
| ss_hot | 58.4 (0.1 V) | 56.7 (0.3 V) | 63.7 (VDD - 0.3 V) | 65.0 (1.0 V) |
| ff_hot_lo | 61.9 (0.1 V) | 50.5 (0.3 V) | 65.7 (1.0 V) | 57.9 (1.0 V) |
| ff_cold_hi | 63.4 (0.1 V) | 52.3 (0.1 V) | 66.9 (1.0 V) | 59.3 (1.0 V) |
| sf_cold | 61.1 (0.1 V) | 52.6 (0.1 V) | 66.0 (VDD/2) | 61.8 (VDD/2) |
| fs_cold | 61.1 (0.1 V) | 53.5 (0.1 V) | 65.6 (1.0 V) | 60.7 (1.0 V) |
| ss_rcbcs | 62.3 (0.1 V) | 51.2 (0.3 V) | 66.1 (VDD/2) | 59.1 (VDD/2) |
| ff_rcwcs | 60.3 (0.1 V) | 58.0 (0.1 V) | 65.4 (1.0 V) | 65.0 (1.0 V) |

Before the change the margin into 10 pF was under 55 deg at five crossings, all below 1.1 V.
After it both rows are met at every level and crossing (design notes, "Output pair's rest
current below the hand-over").

### Circuits of commit f834e11

The nulling resistors at 4.2 kOhm and the fold's tracks drawn apart (design notes, "Margin in the
hand-over band at fast transistors and 3.0 V"). Schematic, no mismatch, 2026-12-26. Loop figures
are the least margin over each bench's levels, line / 10 pF, deg, with the level of the 10 pF
figure; the core's are its least P2 ratio and its least fold cascode current over the twelve
steps; the trim DAC's its LSB and its range up / down.

| crossing | loop | loop_band | core | trimdac |
| --- | --- | --- | --- | --- |
| ss_hot | 64.6 / 67.0 (VDD/2) | 64.6 / 65.7 (1.1 V) | 0.942, 1.04 uA | 1.267 mV, 19.07 / 20.38 mV |
| ff_hot_lo | 66.8 / 59.9 (1.0 V) | 66.4 / 59.4 (1.05 V) | 0.926, 0.97 uA | 1.151 mV, 17.30 / 18.49 mV |
| ff_cold_hi | 68.2 / 61.6 (1.0 V) | 67.8 / 61.1 (1.05 V) | 0.925, 0.98 uA | 1.096 mV, 16.59 / 17.74 mV |
| sf_cold | 67.1 / 63.9 (VDD/2) | 66.6 / 62.5 (1.075 V) | 0.913, 0.26 uA | 1.204 mV, 18.29 / 19.57 mV |
| fs_cold | 66.7 / 62.9 (1.0 V) | 66.5 / 62.7 (1.025 V) | 0.915, 0.23 uA | stopped at 20.85 us |
| ss_rcbcs | 67.2 / 61.1 (VDD/2) | 66.9 / 59.8 (1.15 V) | 0.934, 1.17 uA | 1.221 mV, 18.43 / 19.70 mV |
| ff_rcwcs | 66.5 / 67.1 (1.0 V) | 66.5 / 67.1 (0.975 V) | 0.925, 0.83 uA | 1.135 mV, 17.14 / 18.32 mV |

## P2: Miller current against the boosted tails

Core block bench (`make block BENCH=core CORNER=c`) at tt, ss_cold and ff_hot, commit ae985b5,
2026-12-24, schematic, no mismatch, each follower on its own bias. Each cell gives the ratio of
the Miller current to I_tail + 2 I_boost (the static tail devices' current plus twice the line
diodes' current), both averaged over 20-80% of the step at the near end; in brackets the same
ratio with the Miller current taken as Cc d(OUT - GP)/dt + Cc d(OUT - GN)/dt at the drawn
Cc = 1.5 pF; then the Miller current, I_tail + 2 I_boost, and the slew. The bench reads the
Miller current in the two capacitors themselves, because cap_cmim is 10% larger at the wcs
corner (ss_cold) and 10% smaller at bcs (ff_hot): the capacitors then carry 10-12% more than the
drawn-value form at ss_cold and 8-10% less at ff_hot, while at tt the two agree within 2%.

Design review P2 asks at least 0.7. It is missed at ff_hot on 0.3 -> 2.7 V (0.57 line, 0.59
10 pF) and on 0.8 -> 0.3 V (0.66 both). Near the top rail the ratio passes 1, because the current
switch's hand-over copies in the fold sources add Miller current that I_tail + 2 I_boost does not
count. On the 0.5 V steps the lines carry little over the window (I_tail + 2 I_boost 2.5-8.9 uA),
so they slew at 0.7-3.0 V/us.

| step | load | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| 0.3 -> 2.7 V | line | 0.77 [0.77] (31.1 / 40.6 uA, 9.74 V/us) | 0.81 [0.74] (27.0 / 33.2 uA, 7.67 V/us) | 0.57 [0.63] (28.0 / 49.0 uA, 9.69 V/us) |
| 0.3 -> 2.7 V | 10 pF | 0.77 [0.77] (31.4 / 40.6 uA, 10.39 V/us) | 0.81 [0.73] (26.9 / 33.2 uA, 8.09 V/us) | 0.59 [0.65] (29.0 / 49.1 uA, 10.68 V/us) |
| 2.7 -> 0.3 V | line | 0.88 [0.86] (15.9 / 18.2 uA, 5.46 V/us) | 0.77 [0.69] (25.0 / 32.7 uA, 7.12 V/us) | 0.78 [0.85] (16.3 / 20.8 uA, 6.10 V/us) |
| 2.7 -> 0.3 V | 10 pF | 0.88 [0.86] (14.8 / 16.8 uA, 5.52 V/us) | 0.76 [0.69] (24.9 / 32.7 uA, 7.40 V/us) | 0.80 [0.87] (15.0 / 18.9 uA, 6.23 V/us) |
| 0.3 -> 0.8 V | line | 0.87 [0.86] (4.9 / 5.7 uA, 1.47 V/us) | 0.89 [0.81] (2.8 / 3.1 uA, 0.77 V/us) | 0.82 [0.90] (7.3 / 8.9 uA, 2.36 V/us) |
| 0.3 -> 0.8 V | 10 pF | 0.87 [0.87] (5.0 / 5.7 uA, 1.68 V/us) | 0.89 [0.81] (2.8 / 3.1 uA, 0.81 V/us) | 0.83 [0.91] (7.4 / 8.9 uA, 2.81 V/us) |
| 0.8 -> 0.3 V | line | 0.72 [0.71] (2.5 / 3.5 uA, 0.88 V/us) | 0.75 [0.67] (2.2 / 2.9 uA, 0.73 V/us) | 0.66 [0.73] (2.8 / 4.2 uA, 0.93 V/us) |
| 0.8 -> 0.3 V | 10 pF | 0.73 [0.72] (2.5 / 3.5 uA, 0.97 V/us) | 0.76 [0.68] (2.2 / 2.9 uA, 0.81 V/us) | 0.66 [0.73] (2.8 / 4.2 uA, 1.03 V/us) |
| VDD - 0.3 -> VDD - 0.8 V | line | 0.97 [0.96] (3.1 / 3.2 uA, 0.92 V/us) | 0.96 [0.87] (2.4 / 2.5 uA, 0.66 V/us) | 0.95 [1.05] (4.9 / 5.2 uA, 1.49 V/us) |
| VDD - 0.3 -> VDD - 0.8 V | 10 pF | 0.96 [0.96] (3.1 / 3.2 uA, 0.99 V/us) | 0.96 [0.87] (2.4 / 2.5 uA, 0.70 V/us) | 0.92 [1.01] (4.6 / 5.0 uA, 1.54 V/us) |
| VDD - 0.8 -> VDD - 0.3 V | line | 1.36 [1.33] (5.9 / 4.3 uA, 1.97 V/us) | 1.33 [1.18] (4.9 / 3.7 uA, 1.55 V/us) | 1.31 [1.43] (6.7 / 5.1 uA, 2.30 V/us) |
| VDD - 0.8 -> VDD - 0.3 V | 10 pF | 1.48 [1.44] (6.7 / 4.5 uA, 2.70 V/us) | 1.43 [1.27] (5.5 / 3.8 uA, 2.13 V/us) | 1.38 [1.51] (7.3 / 5.3 uA, 3.03 V/us) |
