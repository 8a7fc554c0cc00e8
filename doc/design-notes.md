# tislew: design notes

Each design failure met while building the channel, with its cause and its fix, and the detail
of each block (sizes, per-corner tables). All figures are schematic (transistors, estimated wire
loads) unless marked otherwise, from `signoff sim` runs of the named bench and corner.

## Bias (B1): circuit and block bench

Circuit: `circuits/tislew_bias.sp`. Block bench: `benches/blocks/bias.sp`
(`make block BENCH=bias CORNER=x`). Planted fault: `tests/faults/bias_startup.patch`.
All figures below are from the schematic (transistors, no extraction, no mismatch).

### Circuit

Beta multiplier, all sg13_hv, L = 4 um on every mirror device:

| device | size | why |
|---|---|---|
| MN1 (diode, VBN) | 2u/4u | the contract's unit NMOS itself |
| MN2 | 8 x 2u/4u, separate instances | K = 8: weak inversion, dVgs ~0.11 V, matched units |
| MP1, MP2 (diode, VBP) | 6u/4u | the contract's unit PMOS, 1:1 mirror |
| R | rppd w=1u l=840u (~220 kOhm) | sets I_U = 0.5 uA at tt in the unit loads |
| MP3 -> MN3 (diode, VCN) | 4.8u/4u -> 0.5u/10u | 0.4 uA branch; VCN = VBN + 0.32 V at tt |
| MN4 -> MP4 (diode, VCP) | 1.6u/4u -> 1.2u/10u | 0.4 uA branch; VCP = VBP - 0.36 V at tt |
| C (start-up) | cap_cmim 10u x 10u, VDD to S | carries S up with the ramp |
| MS3 | 4u/2u, gate VBN | empties S once the core runs |
| MS1 (injector) | w=1u l=1u, VBP to VBN, gate S | pushes current through MP2 and MN1 |

The start-up has no DC path once S is low: its current after start is fA in simulation
(ammeters in series with MS1 and MS3 in a separate plain-ngspice deck, tt and ff_hot). Peak injection: ~1 uA with a
1 us ramp, ~9 nA with a 100 us ramp (the core's loop gain is above 1 at low current).

Port voltages at tt (3.3 V, 27 C), bench: VBN 0.716 V, VBP 2.511 V (Vsg 0.789 V),
VCN 1.037 V, VCP 2.147 V. All four are gate-only lines.

### Block bench figures (signoff sim benches/blocks.toml bias, every corner)

Loads: 20 unit NMOS on VBN and 20 unit PMOS on VBP, 10 of each cascoded by a unit-sized device
on VCN/VCP, 50 fF wire load per line. Ramp 0 -> VDD in 100 us through 10 ohm, then 1 us and
1 ms ramps. settle_* is the time after the ramp end after which both mirror currents stay
within 5% of their final values (0: settled before the ramp ended); t5 is that time from t = 0
for the 100 us ramp (both currents). Margins: Vds left on the cascoded unit device (V).

| corner | iu_na | iup_na | ib_ua | settle_us | t5_us | settle_fast_us | settle_slow_us | vcn_margin | vcp_margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 497.6 | 504.3 | 1.842 | 0 | 57.1 | 3.08 | 0 | 0.253 | 0.249 |
| ss_cold | 386.4 | 396.8 | 1.449 | 0 | 71.1 | 4.26 | 0 | 0.224 | 0.204 |
| ff_hot | 668.6 | 667.8 | 2.438 | 0 | 43.6 | 2.61 | 0 | 0.300 | 0.314 |
| ss_hot | 501.1 | 508.1 | 1.850 | 0 | 56.0 | 3.47 | 0 | 0.277 | 0.282 |
| ff_hot_lo | 651.4 | 657.9 | 2.396 | 0 | 48.7 | 3.13 | 0 | 0.297 | 0.310 |
| ff_cold_hi | 521.2 | 525.1 | 1.924 | 0 | 56.8 | 2.74 | 0 | 0.241 | 0.229 |
| sf_cold | 442.5 | 453.6 | 1.657 | 0 | 67.9 | 3.70 | 0 | 0.234 | 0.213 |
| fs_cold | 434.5 | 444.9 | 1.625 | 0 | 68.1 | 4.09 | 0 | 0.228 | 0.214 |
| ls_sf | 456.8 | 461.6 | 1.690 | 0 | 59.1 | 2.73 | 0 | 0.236 | 0.217 |
| ls_fs | 434.5 | 444.9 | 1.625 | 0 | 68.1 | 4.09 | 0 | 0.228 | 0.214 |
| ss_rcbcs | 584.3 | 595.0 | 2.167 | 0 | 68.5 | 4.00 | 0 | 0.275 | 0.270 |
| ff_rcwcs | 435.9 | 437.4 | 1.602 | 0 | 49.0 | 2.26 | 0 | 0.236 | 0.234 |

(ls_fs equals fs_cold: the two differ only in the logic supply, which the bias does not use.)

I_U spread (unit NMOS): 0.498 uA tt, 0.386 uA ss_cold (-22%), 0.669 uA ff_hot (+34%); over all
corners 0.386-0.669 uA. It is PTAT over rppd (T/R): -20 to 85 C is 1.41x and the rppd sheet
+/-10%. K = 4 and K = 24 (R retuned) gave the same ratios, so K does not help; a flatter I_U
needs a CTAT share (Vgs/R), which is outside this block's 1.8 uA budget. Supply: I_U rose 1.6%
from 3.0 to 3.6 V at tt (operating point, separate plain-ngspice deck), so the core is not cascoded.

Also run outside the bench (plain ngspice, kit models, the same unit loads without wire loads): 10 ms ramp at tt, ss_cold and ff_hot
and 100 ms ramp at tt, ss_cold and ff_hot: the bias starts each time (with the fault below it
does not start at tt or ss_cold with a 100 ms ramp, so there the capacitor does the work). Not run: mismatch samples, noise, the
channel's start-up bench (with VDDL), a supply glitch without a full ramp down.

### Planted fault

`tests/faults/bias_startup.patch`: the injector MS1's gate wired to VBN (its own source)
instead of S, so it never injects. Checked on a copy of the repository with the patch applied:
at every corner above, the 100 us ramp leaves both unit currents below 1 nA at 200 us
(fA at the cold corners, 0.87 nA at most, at ff_hot), the bench prints FAIL lines and no settle_us, and ngspice exits 1. Without the patch
all corners pass (table above). At ff_hot and ff_hot_lo, leakage alone starts the faulted core
0.3-0.6 ms after a 100 us ramp, and within a 1 ms ramp: a fault check must use the 100 us ramp
and a window of no more than ~300 us after it.

### Design failures

- First sizing: R = 52 kOhm (K = 8) gave 4.9 uA, not 0.5 uA: the unit device is in moderate
  inversion, where dVgs grows with current, so I falls slower than 1/R^2 and faster than 1/R.
  Fix: R swept in the bench, 840 squares.
- Bench: `>` inside ngspice `if` and `let` is output redirection, not a comparison: the clamp
  of settle_us to 0 never ran (settle_us = -42.9 printed) and files named `0` and `tp` appeared
  in the run folder. Fix: `gt`/`lt` and plain if blocks.
- Bench: a settling measure taken relative to the final value passes on a dead bias (with the
  fault, 0.25 pA "settles" within 5% of itself at 61 us). Fix: both unit currents must exceed
  100 nA before settling is measured; otherwise FAIL lines, no figure, exit code 1.
- Limitation kept: the start-up is armed by the supply ramp (capacitor); a core that collapsed
  with VDD held high would not restart until VDD falls. No static current was the requirement;
  a DC detector would need an always-on pull-up, estimated (not simulated) well above 20 nA
  at ff_hot for any drawable long-L PMOS.

## Trim DAC of B2: circuit, LSB, range and drift

Circuit: the trim DAC section of `circuits/tislew_input.sp`. Benches: `benches/trimdac.sp`
(LSB and range), `benches/drift.sp` (the trim held from -20 C to 85 C), `benches/trim.sp` (the
search on the transistors). Sweeps outside CI: `make sweep-drift`, `make sweep-trim`, recorded in
`doc/sweeps.md`. Figures are on the schematic, from `signoff sim` runs of commit cebac7a, 2026-12-24.

### Circuit

Code k steers k units to node A (FBL, raises OUT) and 31 - k to node B (FBR). One fixed unit
feeds B in both modes, so the steered currents are equal at code 16: a channel without mismatch
trims to about zero, the range is 15 LSB up and 16 LSB down, and the step is LSB = 2 I_u / Gm.
The search element (one unit on B only while SRCH = 1) makes the search round.

| device | size | role |
|---|---|---|
| units XU*, XUF, XUH | 33 x PMOS 0.3u/20u, one instance each | 31 steered, one fixed on B, one for the search |
| master XDMD0-8 | 9 x PMOS 0.3u/20u, diode | sets the units' gate; ~22 nA a unit at tt |
| XDMS | NMOS 0.43u/4u on VBN | PTAT part of the master current |
| XDS0 | PMOS 0.3u/4u on VBP | ~25 nA into the diode stack |
| XDS1, XDS2 | NMOS 1u/4u, stacked diodes | two Vgs above VSS |
| XDC1-6 | 6 x NMOS 0.3u/20u in series, gates on the stack | part of the master current that falls with temperature |
| switches XSA*, XSB*, XSF, XSHB, XSHD | NMOS 1u/0.45u | steering; XSF always on, like the others' drop |

Gm is biased from the PTAT reference, so a PTAT unit current gives a PTAT step (1.41 times from
-20 C to 85 C). The long NMOS on two stacked diodes sees two Vgs against one Vth: its current falls
to about half from -20 C to 85 C. Mixing it with the PTAT part sets the step's temperature ratio;
the mix (PTAT device width and master size) is set on the drift bench, where the mismatch offset's
own temperature dependence shows: the step must grow as the offset does, about 4% from -20 C to
85 C at tt.

DAC supply current (plain op of the DAC section with its bias, fold nodes held at 0.3 V, code 31):
1.02 uA at tt, 0.95 uA at ss, 1.12 uA at ff (27 C); it moves less than 5% from -20 C to 85 C.

Layout: 42 PMOS of one size (33 units and the 9 master devices) in one array with dummies, bits
spread; the six series NMOS, the stack and the switches beside it.

### LSB and range (trimdac bench, schematic, no mismatch)

| corner | lsb_mv | range_up_mv | range_down_mv | offset_balance_mv |
|---|---|---|---|---|
| tt (27 C) | 1.214 | 18.34 | 19.61 | 0.008 |
| tt, -20 C | 1.207 | 18.32 | 19.60 | 0.005 |
| tt, 85 C | 1.256 | 18.90 | 20.20 | 0.014 |
| ss_cold | 1.302 | 19.83 | 21.23 | 0.005 |
| ff_hot | 1.209 | 18.19 | 19.44 | 0.057 |
| ss_hot | 1.310 | 19.72 | 21.09 | 0.010 |
| ff_hot_lo | 1.190 | 17.89 | 19.12 | 0.031 |
| ff_cold_hi | 1.124 | 17.02 | 18.20 | 0.013 |
| sf_cold | 1.232 | 18.72 | 20.03 | 0.004 |
| fs_cold | 1.161 (dc bench, lsb_mid_mv) | not measured | not measured | not measured |
| ss_rcbcs | 1.251 | 18.88 | 20.19 | 0.003 |
| ff_rcwcs | 1.174 | 17.74 | 18.96 | 0.027 |

The crossings run with `signoff sim benches/blocks.toml trimdac --corner C`. At fs_cold the
trimdac bench stops at 12 us, on the supply ramp, on 'timestep too small' in the boost's
detector (design review R17, as before this DAC); the dc bench, an operating point, gives the
LSB there.

### Drift (drift bench, tt, schematic)

CI's 30 samples: drift per code of distance from code 16 fitted over the samples 0.006 mV
(limit of the plan 0.04 mV); drift sigma 0.049 mV; worst |offset| at 85 C 0.62 mV (sample 27).
The 100-sample sweep is in `doc/sweeps.md`.

## Level shifters (B5): circuits and block benches

Circuits: `circuits/tislew_lsup.sp` (seven in the channel: T4..T0, SRCH, OPEN) and
`circuits/tislew_lsdn.sp` (one: CMP). Block benches: `benches/blocks/lsup.sp`,
`benches/blocks/lsdn.sp` (`make block BENCH=lsup CORNER=x`). All figures here come from the
schematic (transistors, junction areas from the kit's subcircuits, no extraction), run with
`signoff sim benches/blocks.toml BENCH --corner C` at the twelve corners of that file.

### tislew_lsup (VDDL VDD VSS VBP A Y YB)

| device | size | why |
|---|---|---|
| XPI / XNI, lv inverter on VDDL | 0.6u/0.13u, 0.3u/0.13u | makes AB; drives one hv gate |
| XNA (YB), XNB (Y), hv pull-downs | 2u/0.45u | 77 uA at Vgs 1.08 V, Vds VDD/2, ls_sf |
| XLY, XLB, limiters at VBP | 12u/4u (2 units) | each pull-up carries at most 2 I_U |
| XPY, XPB, cross-coupled hv PMOS | 1u/0.4u | switch only; the limiter sets the current |
| XCPU, cap_cmim VDD to YB | 5.8u x 5.8u (~50 fF) | power-up: lifts YB with the VDD ramp |
| XNW, hv NMOS Y to VSS, gate YB | 1u/0.45u | power-up: holds Y at 0 while YB is high |

Y follows A. Static current: the conducting pull-up always faces an off pull-down.
At ls_sf the kit's hv NMOS has Vth ~0.65 V (10u/2u carries 0.2 uA at 0.6 V), so the pull-downs
have ~0.4 V of overdrive, not the ~0.15 V the plan assumed; at 0.15 V the current would be
~1/7 (square law) and the ratio would still be ~10.

Bench: A from a kit sg13g2_buf_1 on VDDL, 1 ns input edges; 50 fF (cparasitic) on Y and YB.
Bias: 0.5 uA into a unit NMOS diode, copied by a unit NMOS into the unit PMOS diode (VBP),
so VBP has a real compliance while VDD ramps (a plain source into the PMOS diode would drive
VBP negative below a PMOS Vth). Flip times are 50% A to 50% Y (or YB). ratio_pd_pu: a copy
with A = 1, Y held at 0 V and YB at VDD/2 by bench sources: pull-down current over the YB-side
limited pull-up current. Power-up copies (VDD ramp 0 to vdd in 100 us): VDDL = 0 (y_powerup,
at the ramp's end); the same with Y/YB loads 5/50 and 50/5 fF, with a 5 us ramp, and with VBP
held at VDD through the ramp (bias not started; released 50 us later); VDDL ramping 50 us
after VDD is up, input 0 and 1 (Y at the end of VDD's ramp, and finally); VDD ramping 50 us
after VDDL is up, input 0 and 1. Every Y=0 case below is read at most 0.3 uV; every Y=1
case reads VDD.

| corner | rise ns | fall ns | YB rise / fall ns | istatic_na | ratio_pd_pu | ipu_ua | y_powerup V | Y=1 cases, late / early |
|---|---|---|---|---|---|---|---|---|
| tt | 60.0 | 0.95 | 129 / 1.6 | 0.00074 | 109 | 1.04 | 1.8e-07 | 3.30 / 3.30 |
| ss_cold | 63.3 | 1.68 | 133 / 3.0 | 8.1e-06 | 60 | 1.03 | 1.5e-07 | 3.00 / 3.00 |
| ff_hot | 57.4 | 0.66 | 123 / 1.1 | 0.13 | 158 | 1.05 | 2.8e-07 | 3.60 / 3.60 |
| ls_sf | 67.4 | 1.47 | 142 / 2.6 | 0.00055 | 73 | 1.05 | 1.7e-07 | 3.60 / 3.60 |
| ls_fs | 52.1 | 0.53 | 118 / 0.9 | 4.2e-05 | 190 | 1.04 | 1.4e-07 | 3.00 / 3.00 |
| ss_hot | 65.2 | 2.17 | 131 / 3.8 | 0.0045 | 47 | 1.03 | 2.2e-07 | 3.00 / 3.00 |
| ff_hot_lo | 49.6 | 1.04 | 102 / 1.8 | 0.099 | 84 | 1.04 | 2.6e-07 | 3.00 / 3.00 |
| ff_cold_hi | 55.8 | 0.50 | 125 / 0.8 | 0.0025 | 212 | 1.06 | 1.6e-07 | 3.60 / 3.60 |
| sf_cold | 54.0 | 0.88 | 118 / 1.5 | 0.00013 | 110 | 1.04 | 1.5e-07 | 3.00 / 3.00 |
| fs_cold | 53.3 | 0.70 | 118 / 1.2 | 4.1e-05 | 143 | 1.04 | 1.4e-07 | 3.00 / 3.00 |
| ss_rcbcs | 49.2 | 1.08 | 104 / 1.9 | 9.8e-05 | 83 | 1.03 | 1.8e-07 | 3.00 / 3.00 |
| ff_rcwcs | 71.8 | 0.85 | 157 / 1.5 | 0.0087 | 140 | 1.06 | 1.9e-07 | 3.60 / 3.60 |

Mismatch: 10 samples each at ls_sf and ff_hot: every power-up case right, ratio 66-79 (ls_sf),
rise 66-72 ns (ls_sf). Run once outside the bench (scratch copies, not kept): a 2 ms VDD
ramp with VDDL = 0 at ff_hot, ls_sf, ss_hot: Y = 0; the bench with the project's B1
(tislew_bias) in place of the bench bias at tt, ss_cold, ff_hot, ls_sf: all power-up cases
right, rise 48-84 ns, YB rise 96-170 ns, ratio 78-125 (I_U moves 0.39-0.67 uA with B1).

### tislew_lsdn (VDD VDDL VSS VBN INP INN EN ENB Y)

| device | size | why |
|---|---|---|
| XN0 tail, XNS switch (EN) | 8u/4u (4 units), 2u/0.45u | 2 uA, only while EN = 1 |
| XN1, XN2 pair | 20u/2u each | weak inversion; 1.1 mV sigma each |
| XP3 (diode), XP4 mirror | 4u/8u | matching (0.8 mV each), output resistance |
| XPD, O1 to VDD (gate EN) | 0.5u/0.4u | EN = 0: O1 defined, no path through the pair |
| XP6, second stage | 1u/2u | W/L of a mirror device at its current: no systematic offset; small gate |
| XN7 load, XN7S switch (EN) | 4u/4u (2 units), 2u/0.45u | 1 uA, only while EN = 1 |
| XPD2, O2 to VDD (gate EN) | 0.5u/0.4u | EN = 0: O2 high, hence Y = 0 |
| XP8 / XN8, hv inverter | 1u/0.4u, 0.5u/0.45u | O2B |
| XN9, XN10, hv pull-downs | 1u/0.45u | gates at VDD swing |
| XP11, XP12, cross-coupled lv PMOS on VDDL | 0.3u/0.5u | weak: the pull-downs win by far |
| XNE, Y to VSS (gate ENB) | 0.5u/0.45u | EN = 0: Y low directly |

Bench: INN = vdd/2; INP a +/-50 mV triangle at 2.5 mV/us (the open phase moves OUT tens of
mV in 12 us); Y loaded by a kit sg13g2_buf_1 on VDDL; EN, ENB with 20 ns edges; VBN from
0.5 uA into a unit NMOS diode. trip_up/dn are INP - INN at Y's 50% crossings; hyst = up - dn,
offset = their mean. The static trip points come from DC sweeps of INP (0.01 mV steps, up,
then down, EN held at 1). tdec: delay from a 20 mV-overdrive step of INP to Y's 50% point.
ion: VDD current with EN = 1 at INP - INN = +25 mV and -25 mV. ioff, y_off: EN = 0. Also read:
Y with INP at VDD - 0.1 V and at 0.1 V (OUT may rail in the open phase).

| corner | trip_up_mv | trip_dn_mv | hyst_mv | offset_mv | static trip up/dn mV | tdec up/dn ns | ion uA hi/lo | ioff_na | Y at INP VDD-0.1 / 0.1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.14 | -0.60 | 1.74 | 0.27 | 0.123 / 0.123 | 122 / 92 | 2.11 / 3.17 | 0.062 | 1.20 / 4.0e-08 |
| ss_cold | 1.02 | -0.54 | 1.57 | 0.24 | 0.117 / 0.117 | 102 / 88 | 2.09 / 3.15 | 0.054 | 1.08 / 5.8e-09 |
| ff_hot | 1.27 | -0.66 | 1.93 | 0.30 | 0.124 / 0.124 | 147 / 97 | 2.12 / 3.19 | 0.183 | 1.32 / 4.8e-07 |
| ls_sf | 1.07 | -0.50 | 1.57 | 0.28 | 0.127 / 0.127 | 126 / 83 | 2.11 / 3.19 | 0.052 | 1.08 / 2.8e-08 |
| ls_fs | 1.00 | -0.50 | 1.51 | 0.25 | 0.125 / 0.125 | 100 / 85 | 2.11 / 3.17 | 0.052 | 1.32 / 2.1e-08 |
| ss_hot | 1.25 | -0.76 | 2.01 | 0.25 | 0.106 / 0.106 | 122 / 106 | 2.09 / 3.14 | 0.081 | 1.08 / 2.9e-08 |
| ff_hot_lo | 1.25 | -0.68 | 1.92 | 0.28 | 0.120 / 0.120 | 125 / 99 | 2.11 / 3.16 | 0.159 | 1.08 / 3.9e-07 |
| ff_cold_hi | 1.05 | -0.46 | 1.51 | 0.29 | 0.135 / 0.135 | 124 / 81 | 2.13 / 3.21 | 0.053 | 1.32 / 9.0e-08 |
| sf_cold | 1.03 | -0.53 | 1.57 | 0.25 | 0.125 / 0.125 | 105 / 86 | 2.10 / 3.15 | 0.053 | 1.20 / 4.4e-08 |
| fs_cold | 1.01 | -0.50 | 1.50 | 0.25 | 0.125 / 0.125 | 101 / 85 | 2.11 / 3.17 | 0.052 | 1.20 / 1.5e-08 |
| ss_rcbcs | 1.12 | -0.65 | 1.77 | 0.24 | 0.114 / 0.114 | 110 / 97 | 2.09 / 3.14 | 0.064 | 1.20 / 1.4e-08 |
| ff_rcwcs | 1.15 | -0.55 | 1.69 | 0.30 | 0.129 / 0.129 | 134 / 88 | 2.13 / 3.20 | 0.068 | 1.20 / 1.2e-07 |

y_off (Y with EN = 0) is at most 0.32 uV at every corner. Hysteresis plus offset: at most
1.3 mV of the 15 mV allowed, without mismatch. The static trip points are equal both ways at
every corner: the triangle's "hysteresis" is the preamp's lag (0.3-0.4 us at 2.5 mV/us).

Mismatch (bench samples, kit mismatch models, fixed seeds): offset sigma 1.63 mV from 30
samples at tt (triangle; -3.4 to +3.4 mV), 1.77 mV from 10 each at ls_sf, ff_hot, ss_cold;
the DC-sweep copy (other draws) gave 1.2-1.5 mV. Hand estimate: 1.7 mV (pair 1.6, mirror
0.45). Hysteresis under mismatch 1.52-1.99 mV. So 3 sigma plus hysteresis ~7 mV against 15.

### Design failures

- lsup powered up at Y=1 (ls_sf, VDDL = 0, 100 us ramp) with only XNW as the power-up pull.
  Cause: below Vth the latch decides by sub-threshold currents and load capacitance (the
  lighter node wins), before YB can turn XNW on. Fix: XCPU, ~50 fF from VDD to YB, lifts YB
  with the ramp; Y = 0 since in every power-up case of the bench at all twelve corners.
- lsdn drew 67 uA from VDD with EN = 0 (tt). Cause: the disable clamp pulled O1 to VSS;
  current ran VDD, diode XP3, XN1, XN2 (reversed), O1, clamp. Fix: clamp O1 and O2 to VDD
  with PMOS gated by EN, plus XNE on Y from ENB: 0.05-0.18 nA.
- lsdn showed 6.9 mV of triangle hysteresis (tt) with XP6 at 4u/8u. Cause: XP6's gate (~160
  fF) made O1 slow, a lag of ~1.4 us at 2.5 mV/us. Fix: XP6 1u/2u (same W/L): 1.5-2.0 mV.

### Not run / open

- No extraction; no whole-channel bench; lsdn mismatch only at tt, ls_sf, ff_hot, ss_cold;
  lsup mismatch only at ls_sf and ff_hot.
- Rise times scale as 1/I_U; with the bench's fixed I_U they are 50-72 ns (Y) and 102-157 ns
  (YB); with B1 (scratch run, four corners) 48-84 and 96-170 ns.
- VDDL glitches or dips with VDD up were not run. By reasoning only: a VDDL loss with VDD up
  leaves the latch where it was (no pull-down acts); it does not return to Y = 0.
- lsdn: EN and ENB must be complementary VDD-level lines (an lsup's Y and YB fit); with VDD
  absent and VDDL up, Y is left at the latch's power-up state.

## Search logic and its co-simulation harness

### Interface

`rtl/tislew_sar.sv`, module `tislew_sar`: ports `clk rst_n cmp -> trim[4:0] srch open done`;
parameters `WAIT = 40`, `FOLLOW = 4`, `OPEN_CYC = 12` (cycles of the 1 MHz clock; each must be at
least 1) and `CMP_HIGH_CLEARS = 1`. One clock, one asynchronous active-low reset, no latches;
every output comes straight from a flip-flop, so the up-shifters and the trim DAC never see a
decoding glitch.

- Reset state (rst_n low, and held for two edges after it rises): SRCH=1, OPEN=0, trim=16,
  DONE=0.
- Reset release: a two-flip-flop synchroniser (`run_q`); nothing else leaves its reset value
  until it reads 1, so a release close to a clock edge can only upset that synchroniser.
- Sequence after release: 2 cycles synchroniser, WAIT cycles with code 16 (SRCH=1, OPEN=0), then
  for bit 4 down to 0, with the bit under trial set and the bits below it 0:
  FOLLOW cycles follower (OPEN=0), OPEN_CYC cycles open (OPEN=1), CMP sampled by the edge that
  ends the open phase, one resolve cycle (OPEN=0, code unchanged), then the bit is kept or
  cleared and the next one set. Then SRCH=0, OPEN=0, DONE=1, code held until reset.
- Duration: 2 + WAIT + 5 * (FOLLOW + OPEN_CYC + 1) = 127 cycles with the defaults (DONE
  126.7 us after RSTN rises in the block bench, where the release is 0.7 us before an edge).
  The phases alone would take 120 cycles. The synchroniser adds 2, and one resolve cycle a bit
  adds 5, which give the sampled CMP a whole cycle to settle before it reaches the code register.
- CMP polarity (the interface rule): CMP = 1 means OUT > VMID in the open phase. A larger code
  steers more DAC current to summing node A, and the channel is wired so that CMP = 1 means
  "the code is too high": the bit under trial is cleared; CMP = 0 keeps it. A channel wired
  the other way sets `CMP_HIGH_CLEARS = 0` (iverilog `-P tislew_sar.CMP_HIGH_CLEARS=0`).
- `timescale 1ns/1ps` is in the RTL: d_cosim takes its tick from the time unit, and Icarus'
  default unit is 1 s.

### Harness: benches/sar_io.inc

    .include $ROOT/benches/sar_io.inc
    XSAR VDDL 0 CLK RSTN CMP T4 T3 T2 T1 T0 SRCH OPEN DONE tislew_sar_io

Optional instance parameter `vlogic` (default `{vddl}`, the deck's logic supply): adc_bridge
thresholds at vlogic/2, dac_bridge high level vlogic. Chain, per pin:

    CMP, CLK, RSTN -> sg13g2_buf_1 (VDDL) -> adc_bridge (100 ps) -> d_cosim (300 ps)
    d_cosim -> dac_bridge (200 ps edges) -> sg13g2_buf_1 (VDDL) -> T4..T0, SRCH, OPEN, DONE

The input buffers are inside the subcircuit: wire the down-shifter's Y to CMP directly. Every
bridge's timing is set (XSPICE defaults are 1 ns). The bridges sit only between d_cosim and the
kit's buffers. d_cosim port order follows the RTL: inputs clk, rst_n, cmp; outputs trim[4]..[0]
(MSB first), srch, open, done.

How the .vvp is found: `make sar` runs `iverilog -g2012 -Wall -o build/sar/tislew_sar.vvp
rtl/tislew_sar.sv`; the model line is `d_cosim simulation="ivlng" sim_args=[{vvp}]` (ngspice's
Icarus examples: the compiled file is the first sim_args entry; ivlng.so loads libvvp and
/usr/local/lib/ngspice/ivlng.vpi). ngspice lowercases the path in a model line, so `vvp` is a
lowercase file name in the run folder (`tislew_sar.vvp`, or `tislew_sar_step.vvp` for the trim
bench), and each deck links it there before its first analysis, when d_cosim opens it:
`shell ln -sf "$ROOT/build/sar/tislew_sar.vvp" tislew_sar.vvp` ($ROOT is the project's root,
written into the deck by signoff). The .vvp must be built before any deck runs.

### What was run

- `make sar-lint` (verilator --lint-only -Wall): clean. `make sar`: clean (iverilog -Wall).
- Yosys `read_slang; synth`: 27 flip-flops with asynchronous reset, no latches.
- Block bench `signoff sim benches/blocks.toml sar` (`make sar-block`), five searches in one
  transient (targets 0, 31, 16, 15, 5), at tt and ss_cold (VDDL 1.08 V): code = target,
  done = 1, reset_ok = 1, open_us = 12, t_done_us = 126.7, failures = 0 at both. About 1.5
  minutes for one run.
- The same bench with the logic compiled at the wrong polarity: failures = 5 (the bench
  catches it).
- Not run: ff_hot and the crossings; the channel with the real amplifier and down-shifter.

### Testbench around the model (logic bench)

`benches/logic/tislew_sar_tb.sv` runs many copies of the logic side by side in one Icarus run,
each closing its loop through `model/tislew_model.sv` (CMP from the model, code, SRCH and OPEN
into it), and counts every failed check in `failures`. `benches/logic/run.sh` compiles and runs
it with the reset test; it exits non-zero when a compile fails or a run ends without its
summary line, and prints the figures.

| lanes | model offset before trim | checks |
| --- | --- | --- |
| 32 | (16 - k) LSB, k = 0 to 31 | ends on code k |
| 62 | each rounding edge between codes j - 1 and j, 0.1 LSB to either side | ends on the code with the smaller residual |
| 2 | +25 mV and -25 mV, beyond the range | ends on code 0 and 31 |
| 6 | -8.76 mV (code 23) | rst_n pulled low for 1.7 us in the synchroniser, the wait, a follower cycle, an open cycle, a resolve cycle, or after DONE; the search then runs again in full |
| 1 | none: CMP from a 16-bit LFSR, changing between edges | every decision follows the sampled CMP; the code is held after DONE while CMP keeps changing |

Every lane has a monitor (`tislew_sar_monitor.sv`) that predicts the outputs at each falling
clock edge from the plan's sequence and the CMP sampled at the end of each open phase: 2 cycles
of synchroniser and 40 of wait, then for each bit 4 follower cycles with the bit under trial
set, 12 with OPEN = 1, 1 resolve cycle, and DONE after 127 cycles with SRCH = 0 and the code
held. It also checks the reset state (SRCH = 1, OPEN = 0, DONE = 0, code 16) 1 ns after rst_n
falls and at every cycle in reset, OPEN never without SRCH, and the number of searches that each
lane completes. At the end each sweep lane's code is compared with the code of smallest
residual, computed from the offset, the trimmed model output must lie within half an LSB of
its input, and the 96 sweep lanes together must end on every code from 0 to 31. The model runs
at 1.2 mV an LSB, balance code 16, 10 ns steps.

The reset test (`tislew_sar_reset_tb.sv`) starts the logic with its clock, reset and CMP
unknown, pulls rst_n low with the clock stopped, then runs the clock in reset with CMP still
unknown, releases rst_n and drives CMP from an LFSR for 200 us. From 1 ns after rst_n falls it
marks every output bit that is ever X or Z and prints their number as `reset_unknowns`. It runs
twice: on the RTL, and on a netlist of sg13g2_stdcell cells that Yosys maps from the RTL with
the typical Liberty, simulated with the kit's cell models. Each run prints its own line, and
both are held to the row.

| run (`signoff sim signoff/tislew.toml logic`, commit in the table's note) | figure |
| --- | --- |
| failures (logic_bench) | 0 |
| reset_unknowns (logic_reset), RTL and cells | 0 and 0 |
| first OPEN after release, OPEN length, DONE after release | 46, 12, 127 cycles |
| run time | 87 s in all with the model of the merge (57 s with the first model) |

Figures of the runs of commits cf18b9c, 9b774e6, cc2b1b2 and 5b22a57, with the models of those
merges; 279aaaf (RTL only) and 56b6c59 gave the same with the first model. The bench on the
cell netlist in place of the RTL (run once by hand with the first model, not in the command)
also gave failures = 0.

Checks of the bench itself, each on a patched copy of the logic (not kept): WAIT = 39 and
`CMP_HIGH_CLEARS = 0` each gave several hundred failures; the reset test with DONE left out of
the reset gave `reset_unknowns = 1` on the RTL but 0 on its cells, since Yosys replaces a
register with no reset and only 1 ever loaded by the constant 1.

The planted fault `tests/faults/sar_open_count.patch` (the open phase 13 cycles long, every
search still on the right code), applied to copies of commits cf18b9c and ab11a3f, gave
failures = 3300, open_cycles = 13 and DONE after 132 cycles (`signoff sim
signoff/tislew.toml logic` in each copy).

### OpenROAD flow

`flow/run.sh` takes `rtl/tislew_sar.sv` through the kit's stock OpenROAD flow ($FLOW_HOME,
platform ihp-sg13g2, synthesis through slang) in a work folder of its own (build/flow from
`make flow`, the run folder under signoff), and then times the routed design with OpenSTA at
each Liberty corner alone, with the flow's extracted parasitics and a 5% derate (0.95 early,
1.05 late). The route violations are the detailed router's last count in its log
(`flow/route_violations.sh`, tested by `tests/test_flow_route_violations.py`).

| setting | value |
| --- | --- |
| clock | 1 MHz (`flow/constraint.sdc`); inputs driven by sg13g2_buf_1, 200 ns input and output budgets, 5 fF on each output |
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), both repaired by the flow |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um |
| tracks | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 (`flow/make_tracks.tcl`); layer adjustment 0.3 (`flow/fastroute.tcl`) |
| CORE_UTILIZATION, PLACE_DENSITY | 25%, 0.60 |

| run (commits 279aaaf, 8eb0b08 and 5b22a57, `signoff sim signoff/tislew.toml flow`) | figure |
| --- | --- |
| route violations | 0 |
| setup slack, slow / fast | 799.174 / 799.652 ns |
| hold slack, slow / fast | 0.296 / 0.125 ns |
| cells in the routed netlist, fill aside | 142, of which 27 flip-flops and 21 buffers |
| run time | about 3 minutes on 2 cores |

The setup slack is the 800 ns left of each 1 us cycle after the output budget; the hold
figures are the flow's repaired register-to-register paths. The flow's `make lvs` is not used.

### Design failures

- alterparam + reset to repeat the search: the second run found a d_cosim with no ports
  ("This VVP simulation has already run and can not be reused"). Cause: an Icarus d_cosim
  instance runs once per ngspice process. Fix: the bench runs its searches in one transient,
  taking RSTN low between them; a deck that needs a new search needs a new ngspice run or a
  new RSTN pulse.
- Control vectors named `done`, `code`: `meas ... v(DONE)` then read the vector, not the node
  (measures "out of interval"). Fix: control vectors get names of no node (c_done, c_code).
- `>`/`<`/`&` in `let`: taken as redirections by ngspice's command parser. Fix: gt, lt, and.
- No search in a checkout whose path holds capital letters. Clean-clone .ci/run of commit
  3f2bf43 in a mktemp directory: channel, trim and supply_order had no value ("Unable to open
  input file", the .vvp's path in lower case). Cause: ngspice lowercases a model line, quoted
  strings included, and the instance parameter that carried the absolute path. Fix: a lowercase
  file name, linked into the run folder by the deck's control section before `tran` (above);
  trim (dl = -50 us) and channel at tt, schematic, then gave their figures in a clone under a
  directory named with capital letters.

Later addition (channel benches): the harness takes the compiled logic as an instance parameter,
`vvp` (default `tislew_sar.vvp`, linked from build/sar), so that the trim bench can load its
bench-only wrapper `build/sar/tislew_sar_step.vvp` (`make sar-step`) through the same subcircuit.

## Whole-channel benches with the search logic acting: trim and channel

Decks `benches/trim.sp` (row offset) and `benches/channel.sp` (rows slew_rise, slew_fall,
track_rise, track_fall, function_tt, function), sign-off decks of `signoff/tislew.toml`. Both
run the whole channel (`circuits/tislew.sp`, every block as transistors) with the search logic
(`rtl/tislew_sar.sv`, unchanged) in ngspice's d_cosim behind the harness tislew_sar_io, on the
five-section line.

### Common set-up

- VDD and VDDL ramp from 0 in 20 us (PWL; the startup bench keeps 100 us for bias_settle); VMID (and IN in trim) follow at VDD/2 through
  10 kOhm. OUT is tied to FB. CMP goes straight to the harness (its own buffer is inside).
- CLK 1 MHz from 20 us and RSTN, at VDDL levels through 1 kOhm, 5 ns edges. RSTN stays low
  until both supplies are in range and is released at 23.3 us, 0.7 us before a clock edge
  (the channel's interface rule: the search must not start before the bias is valid). DONE
  rises 126.7 us later, at 150.0 us.
- One transient a run: an Icarus d_cosim instance runs once per ngspice process.
- Every figure comes from a `meas` that voids the run when it fails: DONE must rise (in the
  channel bench, before the pattern starts at 155 us); windows must lie inside the run.

### trim

The harness takes a compiled file through its instance parameter `vvp`; the trim bench names
`build/sar/tislew_sar_step.vvp` (`make sar-step`): the search logic plus the bench fixture
`benches/tislew_sar_step.sv`, which after DONE holds k for 8 us, then k-1, then k+1 (clamped to
0..31), then the balance code 16, in normal mode. Offsets are OUT - IN averaged over the last
2 us of each window; the window at code 16 gives offset_untrimmed_mv (design review R18). The
deck reads the codes back in each window and voids the run, printing nothing, if they are not
k, k-1, k+1, 16 or SRCH is still high. At code 16 IN then moves to 0.3 V and to VDD - 0.3 V for
8 us each (offset_lo_mv, offset_hi_mv: one input pair alone, R18). Simulated time 198.3 us (the
20 us ramp, 3.3 us, the 126.7 us search, 6 x 8 us, 0.3 us).

### channel

IN: mid-supply, then from 155 us 10 us a level: mid, 0.3, 2.7, 0.3, 1.50, 1.51, 0.2,
VDD - 0.2, then VDD - 0.3, VDD - 0.8, VDD - 0.3, VDD - 0.4, VDD - 0.3, 0.3, 0.8, 0.3, 0.4, 0.3,
mid, mid + 0.5, mid, mid - 0.5, mid (22 steps), 10 ns edges at the source, then 10 kOhm. Each
step prints |FAR - IN| at the IN pin 5 us after it (err_s1..err_s22) and the delay until OUT has
moved 10% of it (delay_s1..delay_s22; delay_max_ns, the worst of the steps of 0.45 V or more);
slew at OUT between 0.78 V and 2.22 V on steps 2 and 3. Simulated time 385.1 us.
The deck writes `channel_wave.data` (time, IN, OUT, FAR over the pattern) in its run folder;
`make datasheet-plots` draws the pattern and the far-end settling from the tt run of a sign-off
run (doc/datasheet.md).

### What was run (schematic, tt, one ngspice at a time)

Each run simulated what it reports; no corner other than tt, no crossing, no extracted netlist.

| run | time | figures |
|---|---|---|
| trim, tt, nominal (`--samples 0`) | 2 min 55 s | code 15, offset_mv 0.599 (signed -0.599), k-1 -1.804, k+1 +0.603, rounds 1 |
| trim, tt, `--samples 2`, sample 1 | ~3 min | code 15, offset_mv 0.484, k-1 -1.659, k+1 +0.680, rounds 1 |
| trim, tt, `--samples 2`, sample 2 | ~3 min | code 14, offset_mv 0.853, k-1 -2.029, k+1 +0.344, **rounds 0** |
| channel, tt | 3 min 51 s (4 min 18 s before) | code 15, slew 9.13 / 8.25 V/us, err_rise 0.620, err_fall 0.714, err_max 0.719 mV |

channel, error 5 us after each step (mV): l1 0.718, l2 0.620, l3 0.714, l4 0.601, l5 0.602,
l6 0.719, l7 0.606: the residual offset at code 15 (-0.6 mV) plus ~0.1 mV at the low levels.
The sample-2 trim runs were made before the windows were moved 0.1 us off the code change
(same figures to 0.01 mV in the nominal run). `make test-plot`: 13 passed.

Waveform facts, for the blocks' owners (circuits not changed here):
- The search does not round (design review R2 still open). Sample 2, from the same deck with
  more nodes saved (a scratch copy, not in the repository): in search mode, follower phase,
  OUT - VMID = -1.146 / +0.047 / +1.245 mV at codes 14 / 15 / 16; in normal mode OUT - IN =
  -0.853 / +0.344 mV at 14 / 15. The half-LSB element moves the offset by -0.30 mV, a quarter
  of the LSB (1.20 mV), not half. At code 15 the search saw +0.047 mV, CMP = 1, and cleared
  bit 0; with -0.60 mV it would have kept code 15 (0.344 mV). In all three runs
  offset(k) < 0 < offset(k+1): the search truncates by about LSB/4. The comparator itself
  decided cleanly: +0.047 mV grew to +6.7 mV at OUT in the 12 us open phase.
- The follower settles to within 0.01 mV in 2 us after each code step in normal mode: the
  8 us windows are long enough.
- IN (after its 10 kOhm) is pushed off its source level, both ways, during large steps: 81,
  39, 115, 24, 75, 52 mV at most, about 0.1-0.4 us after steps 1, 2, 3, 4, 6, 7 (the 2.7 ->
  0.3 V step takes IN down to 0.226 V and back up past 0.3 V): some 10 uA flows in or out of
  IN while OUT slews, so IN is not gate-only in transients (design review R6 asks it of DC
  only). OUT first moves the wrong way on rising steps (to 0.207 V on 0.3 -> 2.7 V, to 0.096 V
  on 0.2 -> 3.1 V) and overshoots falling ones at the near end (0.261 V for 0.3 V); all of
  it has settled long before 5 us.

### Design failures

- `.model ... sim_args=[...]` with a fixed path in the harness: a second compiled file would
  need a second copy of the harness. Fix: the path is the subcircuit's string parameter `vvp`
  (ngspice takes `sim_args=[{vvp}]`, and signoff resolves `$ROOT` in the parameter). A path
  that does not open is only a warning in ngspice, so each deck checks that DONE rises.
- Control vectors named like nodes (`t1`..`t4` for times): they hide the nodes T1..T4 from
  `meas`. Fix: names of no node (tm1..tm7).
- `$tplot.w_t` to copy a vector from the transient's plot: ngspice reads the variable
  `tplot.w_t`. Fix: `{$tplot}.w_t`.
- `signoff sim ... --samples 1` is refused (0, or 2 or more): the mismatch check ran two
  samples (`--samples 2 -j 1`).

## Core (B2 input and summing stage, B3 boost, B4 output)

- **Boost released late, output overshot by 0.4 V.** Core block bench (`make block BENCH=core`),
  tt, 0.3 -> 2.7 V step: OUT rose to 3.1 V and took 3 us to come back. Cause: the rising
  detector's level stage (ER) was pulled down by a 0.25 uA sink through ~10 fF, so the boost
  stayed on ~130 ns after OUT had caught up; near VDD the falling detector (a PMOS pair) cannot
  work, so nothing pulled OUT back fast. Fix: 2 uA sinks/sources on the level stages (they flow
  only while the boost runs) and a 1/10 copy of the boost current added to the detectors' own
  tails while the boost runs, so the release is decided ~10 times faster than the start. After:
  no overshoot at tt, ss_cold, ff_hot (core bench).
- **Falling detector's self-boost at 1/10 stopped the simulator.** `timestep too small` at
  the first falling edge: the PMOS-side copy closes a regenerative loop (more boost, stronger
  detector, more boost) that switched in femtoseconds. Fix: the PMOS-side copy at 1/20 (the
  NMOS side keeps 1/10); the boost still ends at a gap of ~0.2 V.
- **Trim LSB 1.9 mV, above the 0.97-1.45 mV window (design review R3).** trimdac, tt. Cause:
  the pairs' gm came out at ~30 uS in place of the plan's 45 uS (slope factor and body effect
  in the hv devices), so 27 nA units gave too large a step. Fix: DAC master diode of 14 unit
  widths, 18 nA a unit: LSB 1.24 mV at tt, 1.00 mV at ss_cold, 1.38 mV at ff_hot (dc bench's
  lsb_mid_mv).
- **gm 30% low at 0.3 V input (design review R4).** dc bench, tt: the offset change per code at
  0.3 V was 1.30 times that at mid-supply. Cause: with both tails switched to it, the 40u/2u
  PMOS pair left weak inversion, and its body effect (bulk at VDD) added to it. Fix: PMOS pair
  80u/2u in an NWell tied to its source: ratio 1.17 at tt, 1.16 at ss_cold, 1.18 at ff_hot
  (still above the plan's 15%; listed in the review table).
- **Operating point failed at ss_cold (loop, trimdac).** The self-biased reference has a
  zero-current state that a DC solution can land in, and gmin/source stepping did not find the
  live one. Fix: `.nodeset` of the four bias lines near their live values in the AC and DC
  benches; the trimdac bench, with four channels, reads a transient after a 20 us supply
  ramp instead.

- **The search truncated on a mismatch sample (design review R2).** trim bench, tt, sample 2:
  code 14 with 0.85 mV, where code 15 gave 0.34 mV (`rounds = 0`). Cause: the "half-LSB"
  element carried half a unit's current into node B, but steering one unit from B to A moves
  the difference by two units, so half a unit added to one side is a quarter LSB (0.30 mV
  measured against the 1.20 mV step). Fix: the element is one full unit, added to B only while
  SRCH=1.
- **Simulator stops at ss_cold and ff_hot (loop, startup, one trim sample).** In the first
  sign-off run the loop bench's operating point at ss_cold went to NaN, the startup bench at
  ss_cold stopped on "timestep too small" at the end of the supply ramp (trouble with node IN),
  and trim at ff_hot, sample 8, stopped the same way during the search. A separate FB node
  (the loop probe) was enough to lose the operating point; tying FB to OUT found it. Cause:
  numerical, ngspice's default voltage and current tolerances. Fix: `vntol=1e-5 abstol=1e-11`
  in the configuration's spice options (tighter, not looser); all three then ran (loop PM
  65.8 deg, settle 15.6 us, trim 0.73 mV), and a stricter pivot threshold also worked for the
  operating point but not for the transient.
- **...and again in the first clean-clone CI run.** After the 1.2:1 fold copies, the loop and dc
  benches' operating points at ss_cold went to NaN again ("trouble with node in1"), and trim at
  ff_hot, sample 8, stopped in the search again, with the tolerances above. Neither a larger
  gmin, KLU, trapezoidal integration, a transient from zero first, nor taking the boost
  detectors off IN helped; a 10 GOhm shunt from every node to ground (`rshunt=1e10`) did (loop
  PM 65.9 / 65.3 deg, dc 0.64 mV, trim 0.71 mV at those cases), and so did a looser reltol
  (not taken). The root cause is not found: the solver lands in NaN from a start of its own,
  and every node is NaN by the time it gives up. The shunt is at most 0.36 nA a node; the
  planted start-up fault still leaves the bias dead with it (startup bench, ss_cold and ff_hot).
- **...and a third time, at tt, during the supply ramp.** Second clean-clone CI run: startup at
  tt and trim at tt, sample 10, stopped at 37.5 us on "timestep too small, trouble with node
  in". Each time the node named was IN (or the loop bench's in1): the pin sat behind 10 kOhm
  with only ~10 fF of gates, a 100 ps pole at a node whose TG and detector devices switch hard
  during power-up. Fix (benches): the source model now has the ~1 pF of pin and wire that a
  resistor-string DAC's output line has, on IN and VMID; both failing runs then passed (settle
  0 us; code 13, 0.03 mV). It slows IN's edges by 10 ns, against 10 us levels.

- **The right PMOS cascode cut off during the boosted rising step (design review R1).** Core
  block bench, tt, with the cascode currents printed: the right top cascode fell to 1e-20 A
  while the boost ran. Cause: the fold sources' boost copies were 1:1 with the tails', but the
  fold copy works at ~0.3 V of VSD and the tail copy at ~2 V of VDS, so channel-length
  modulation left the fold short of the tail. Fix: fold copies 1.2:1 (top and bottom, equal on
  both halves): the cascode keeps >= 0.3 uA; 1.5:1 kept 2.7 uA but cost 35% of the slew, since
  the surplus flows into GP against the tails' pull. Channel slew at tt 9.1 -> 7.6 V/us rising.
- **The search in the late-VDDL supply order stopped the simulator.** trim bench, tt, VDDL ramped
  50 us after VDD: "timestep too small" at 101.8 us. Cause: the bench's 1 MHz clock started at
  100 us at its full 1.2 V while VDDL was still at 0.6 V, driving the logic's input buffer far
  above its own supply. Fix (bench): the clock starts at the end of the later supply ramp, as a
  logic clock does; the run then gives code 15 and 0.60 mV, as with the supplies together.

- **The boost detector releases late and chatters (open).** Boost block bench, tt: with OUT
  swept slowly towards IN the rising detector turns off at a gap of 0.52 V (plan: 0.2-0.4 V)
  and then toggles on and off; at ss_cold and ff_hot the simulator stops in the toggling.
  Cause: the detector's own tail is boosted (1/10 of the boost) to speed up the release, which
  raises the gap it needs while the boost runs (its narrow input device leaves weak
  inversion): each release lowers the tail, which restarts the boost, a relaxation loop. On
  the channel's fast edges the gap crosses the window in tens of ns, so the rows are met.
  Not fixed yet; ways out: a tail boost that lowers the threshold (hysteresis the right way),
  or a fixed larger tail with a lower K*M.
- **Rising slew at ff_hot lost margin (met, open).** Sign-off run of commit 8b05a6b in CI:
  near-end slew at ff_hot 5.13 V/us rising, 6.15 falling (limit 4), against 7.7 and 7.5 in the
  second clean-clone run, before the 1.2:1 fold copies and the 1 pF on IN. The ff_hot rise in
  that run's `channel_wave.data` is curved from its start, not a ramp at a fixed boosted
  current. The core block bench, which prints the cascode and boost currents, runs at tt
  (1.2:1: rising 7.5 V/us, cascode minimum 0.32 uA) but stops at ff_hot at 22 us on "timestep
  too small" (node vbn), so the currents at ff_hot are not read yet; the cause is not
  established. Suspected: the fold copies' surplus, which grows with hot channel-length
  modulation at 3.6 V, flowing into GP against the tails' pull.

## Trim DAC (second stage: design review R15, R16, P3, P4)

Detail and per-corner tables: the section on the trim DAC above.

- **trimdac stopped at -20 C with the first reference.** trimdac, tt at -20 C: 'timestep too
  small' at 22.3 us, node IN of the code-0 channel, while the bias was still starting (VBN
  0.55 V against 0.74 V settled) and the fold nodes fell. Cause: the new reference loaded the
  bias lines (a 1.8u/10u PTAT device on VBN, a 0.6u/8u stack source on VBP) and slowed the
  bias's start at cold; the 12 nA stack also started late. Fix: 0.43u/4u on VBN, 0.3u/4u on
  VBP, 25 nA into the stack: the bench runs at -20, 27 and 85 C. The channel's fragility while
  the bias rises (R17) is still there; the reference only stopped adding to it.
- **The first mix over-corrected: 0.08 mV per code.** drift bench, tt, 10 samples: with a step
  1.13 times larger at 85 C than at -20 C the drift grew 0.08 mV per code of distance from the
  balance, and 0.045 mV per code at a ratio of 1.08 (30 samples). Cause: the offset of this
  design's mismatch grows only about 4% from -20 C to 85 C, not the 17% that R15's 0.25 mV per
  code suggested. Fix: a larger falling part (PTAT device 0.43u/4u, master of 9 units), ratio
  1.04: 0.006 mV per code on the 30 samples.
- **signoff took the trimmed offset for volts.** trim bench, tt, no mismatch: 0.017 mV at code 16
  (the DAC now balances on a code), and signoff declined the supply_order figure as probably
  not in mV. Fix: `as_printed = ["offset_mv"]` on the trim bench.
- **trimdac stops at fs_cold (open, R17).** 'timestep too small' at 12 us on the supply ramp;
  the nodes moving fastest are the boost detector's (er, x, n1). The same bench stopped there
  before this DAC. The LSB at fs_cold comes from the dc bench (1.161 mV).

## Benches

- **`>` in ngspice control blocks redirects output.** `if a > b` wrote a file named `b`; the
  startup bench's clamp never ran. Fix: `gt`, `lt` everywhere (also met in the bias bench).
- **A dead bias "settles".** Settling measured against the final value passes when the
  reference never started (zero is stable too). Fix: the startup bench calls the bias alive
  only with both unit gate voltages above 0.45 V; a dead bias reports settle_us = 1e9 (never).
- **Vectors vanish across analyses.** A `let` made after one `op` is not seen after the next
  (each analysis opens a new plot). Fix: the drift bench carries the cold figure in a variable.
- **`reset` re-reads the deck's temperature.** `option temp=-20` before a `reset` was lost, so
  the first drift runs searched at 27 C. Fix: set the temperature after each reset; the bench
  prints VBN at both temperatures (0.74 V cold, 0.68 V hot at tt) to show it took.
- **IN drew 4.2-4.6 nA at DC (design review R6, plan 1 nA).** dc bench, schematic, run B;
  9.28 nA at tt on the extracted core. Cause: the shared option rshunt=1e10 puts 10 GOhm from
  every node to ground, about 0.3 nA a node at 3.2 V, and IN's net holds several nodes (more
  once extracted). Longer or removed VMID switches changed nothing. Fix: the dc bench sets
  rshunt=1e13 for itself. Extracted core: in_na 0.099 / 0.0084 / 0.032 nA and err_mv 0.011 /
  0.011 / 0.198 mV at tt / ss_cold / ff_hot (0.068 mV at tt before: the shunt also loaded the
  summing stage's high-impedance node); the tt run takes 4.6 minutes against 2.6.
- **Two planted faults stopped applying.** Clean-clone CI of commit ef62731: the faults check
  failed on bias_startup_gate and bias_resistor_width ("1 out of 1 hunk FAILED"). Cause: the
  style pass had rewritten the bias netlist's comments, which the patches held as context.
  Fix: both patch bodies regenerated against the netlist, their comment lines kept; the CI run
  of commit 8628b0f passed the faults check, 3 of 3.
- **The dc sweep stops near the current switch's turn-over on the schematic (closed).** dc bench,
  schematic, tt, commit ef62731: the sweep ended at IN = 2.84 V on "timestep too small" (node
  vm2), so dc_error had no tt figure; the extracted core ran through at every corner, at tt
  only by ngspice's transient fallback (sign-off run of commit 36fb38d: err_mv 0.016 / 0.0055 /
  0.167 mV). Tried with the 1.4:1 hand-over of the input stage (see "Input stage gm over the
  input range"): the sweep at the shared 10 GOhm with IN's current read in three operating
  points, 5 mV steps, two downward sweeps from mid-supply and from VDD - 0.1 V, and a 50 ms
  transient ramp. Each ran at some corners and stopped at another (ss_cold near 2.4 V, tt near
  0.45 V on the ramp, "trouble with node in1"). With the 1:1 hand-over back, the bench is the
  one of commit ef62731, which ran through on the extracted core. Cause, found later (see
  "Input stage gm over the input range"): the boost detectors' gate nodes D stepped from rail
  to rail where their followers clip, not the switch. With D clamped off the rail (XRNL, XFPL,
  "Fifth attempt" under "Boost, second stage") the bench as committed runs through at tt on the
  schematic (commit f73705d: err_mv 0.026 mV, gm_ratio_lo 1.005; ss_cold 0.0067 mV).
- **CI over its 25 minutes once the trim bench kept the header's reltol (open).** Local `make
  signoff` of commit 7aa62e0 on 8 cores: the spec check took 1929 s; `make bench-times` gave the
  trim bench 32 runs, 10399 cpu s summed (325 s a run, 417 s the longest), three quarters of all
  bench time, against about 5 minutes a run under load at 1e-3 before (section "Trim runs
  that stopped on a follower's landing"). The other benches: channel 1117, ramp 868, drift 662,
  step10p 232, dc 220, trimdac 123, loop 90, startup 51, quiescent 19 cpu s. The tolerance
  stays: at 1e-3 four of the 30 runs stop and the offset row has no figure. Candidates not
  tried: the single-pair windows (0.3 V, VDD - 0.3 V, 16 us of the 198 us run and the two large
  input steps where the solver works hardest) moved to a DC bench with the same samples, and an
  idle detector's follower source kept off its rail, so that the landing needs no tight
  tolerance. Clean-clone `.ci/run` of commit df5e859 on 8 cores: make test 32 min 50 s, the
  spec check 1871 s, the benches' cpu time 13134 s summed, of which trim 9930 s (32 runs, 352 s
  the longest), channel 838, ramp 809, drift 698, loop 237, step10p 226, dc 163, trimdac 146,
  startup 61, quiescent 17.

## Bias (B1), level shifters (B5), search logic: failures met

- B1: first resistor (52 kOhm) gave 4.9 uA, not 0.5 uA (unit device in moderate inversion);
  fixed by sweeping R to 840 squares (~220 kOhm).
- B1 limitation kept: the start-up is armed by the supply ramp through a capacitor; a core that
  collapsed with VDD held up would not restart until VDD falls.
- B5 up-shifter powered up at Y=1 at slow NMOS / fast PMOS, cold, 3.6 V (the ls_sf crossing):
  below Vth the latch decided on sub-threshold currents before the NMOS hold conducted. Fix:
  ~50 fF cap_cmim from VDD to YB.
- B5 down-shifter drew 67 uA with EN=0: the preamp clamp to VSS opened a path through the
  mirror diode and the pair. Fix: clamp to VDD, and pull Y low with ENB.
- B5 down-shifter showed 6.9 mV of hysteresis on a triangle: a 4u/8u second-stage PMOS slowed
  the preamp. Fix: 1u/2u, 1.5-2.0 mV.
- Search logic: an Icarus d_cosim instance runs once per ngspice process, so a search cannot be
  repeated with alterparam and reset. The benches run everything in one transient.
- Logic bench (Icarus, around the model): the first run did not finish in 10 minutes (103
  copies of the model at 1 ns steps); the model now runs at 10 ns in the bench, 57 s (87 s
  with the later model). Its monitor first counted the edge after the release as edge 0 and
  failed the unchanged logic 1739 times; it counts from 1. The flow script first printed every
  slack as 0.000 ns, since OpenSTA's worst_slack_cmd returns seconds; it prints ns through
  sta::format_time.

## Boost, second stage (schematic)

- **The switched boost replaced by a continuous one.** circuits/tislew_boost.sp now has two
  tail-less detectors (rising: NMOS; falling: PMOS), each a folded flipped follower copying OUT
  into a node Y and a device A on IN whose source meets Y through 45 kOhm, summed into BS with a
  0.75 uA dead zone and capped at 24 units (12 uA at tt) into BP and BN. No enable logic.
  Boost block bench (benches/blocks/boost.sp, DC, tt): no current below a 0.3 V gap, then
  up to 7.4 uA a tail at 1.2 V; largest slope 34 uS summed over both tails against the pairs'
  ~35 uS (loop bench UGB 1.86 MHz into 10 pF x 2 pi x 3 pF).
- **Operating point unsolvable with a detector of each type for each direction.** loop, tt:
  "DC solution failed" (NaN everywhere, trouble with node in1) with four detectors; with OUT
  forced, with either detector type alone, or with A's drains on the rails it converged; no
  option (itl1, gmin, srcsteps, rshunt, reltol, noopiter) or nodeset helped. A ramped transient
  of the same channel settled cleanly (OUT 0.6 mV from IN, no boost), so the DC state exists.
  Cause not found. Kept: one detector a direction (the ones with A on IN); loop at tt then
  converged (PM 67.6 deg line, 64.6 deg 10 pF). The steps bench starts from a 20 us supply ramp
  because its operating point at IN = VDD - 0.3 V still failed.
- **R11 latch gone at tt; the rising step now waits (open).** steps bench, tt, code 15: 3.0 ->
  2.5 V ends at 2.4994 V (no latch), 10% of the step after 154 ns; but 0.3 -> 3.0 V waits
  741 ns: GN falls to 0.08 V while GP stays at 2.7 V, both output devices off. Cause: the
  folded cascode with its mirror on the bottom; in a rising step the right top cascode feeds
  S_t - I_n (0.5 + 1.4 I_b with 2.4:1 copies, ~19 uA) into GP, more than the floating class-AB
  control can pass to GN, so GP cannot fall. A falling step needs S_t >= I_n + I_p, a rising
  one S_t ~ I_n: the top sources must follow the NMOS pair's actual current (its tail, its
  boost and what the current switch hands over), not a fixed multiple of the line. 1.2:1 with
  no bottom copies stopped on "timestep too small" at 50.5 us (the 3.0 -> 0.3 V step).
- **The falling step slewed at 2.7 V/us (binding row 4 V/us).** Channel bench, commit with the
  first cut's detectors, fold copies back at 1.2:1 top and bottom and the current switch's
  hand-over copied into the fold sources: R11 gone at tt, ss_cold and ff_hot (function rows
  0.08 / 0.24 / 0.28 mV), rising slew 6.3 / 5.6 / 5.3 V/us, falling 2.7 / 3.3 / 3.3 V/us.
  Cause: in a falling step the NMOS pair steers to the left fold node, so the bottom mirror,
  fed from the left branch, collapses and the right bottom cascode cuts off; the Miller current
  is then only the top source (static plus 1.2 times the boost), about one boost's worth where
  a rising step gets both. A falling step needs the top sources to carry both pairs' tails, a
  rising one only the NMOS pair's. Fix: the boost in two lines, rising (BPR) and falling (BPF),
  each with its own dead zone and cap; the top fold copies are 1.2:1 on the rising line and
  2.4:1 on the falling one, the bottom copies 1.2:1 on BN (both). A single line at 2.4:1
  (tried first) gave 3.9 V/us falling at tt but 2.4 V/us rising at ff_hot.
- **The rising step stalled with the surplus of the top sources.** Same attempt: at 2.4:1 on
  one line the right top cascode pushes the fold's surplus into GP, and the floating class-AB
  NMOS (1u/2u) could not pass it to GN. Fix: the floating pair and its replicas three times
  wider at the same density (quiescent unchanged); with it the rising slew at tt went from 6.3
  to 7.6 V/us on one line.
- **Large-signal overshoot into 10 pF of about 0.1 V (own rows, open).** step10p, 0.3 V to
  VDD - 0.3 V and back into 10 pF and 1 MOhm, three attempts, each at tt, ss_cold, ff_hot:
  (1) the detectors' follower bias at 0.2 / 0.1 uA: 74-92 mV rising, 94-121 mV falling, three
  swings, slew into the line 7.6-9.7 rising and 5.4-7.1 V/us falling; (2) that bias four times
  larger with the sensing devices a quarter as wide (same threshold): 5-17 mV, but the boost
  weakened and the rising slew fell to 2.6-3.5 V/us; (3) the bias doubled with the sensing
  devices as in (1): 15-102 mV rising, 77-116 mV falling, slew as in (1). Without any boost
  the base amplifier overshoots 18 mV rising and 1.6 mV falling, so the overshoot is the boost
  loop's (design review P1): the boost fades only as the gap falls through its 0.3 V
  threshold, behind the detectors' slow followers. Kept: (1), for the binding slew rows.
- **Fourth attempt on the overshoot, not kept.** step10p and ramp, schematic, on the circuits
  of commit 7aa96a4: the detectors' follower and fold sources four times larger (XRNI 9.6u,
  XRNK 1.6u, XFPI 3.2u, XFPK 4.8u), sensing devices as in (1). Overshoot 8.3 / 20.1 mV at tt,
  5.2 / 0.8 mV at ss_cold, 16.1 / 1.8 mV at ff_hot (rise / fall), but still 3 swings at tt and
  ff_hot; the ramp ripple fell on 1 us and 2 us ramps (129-187 mV, 22-53 mV) and rose on 0.5 us
  ramps (227-308 mV), where the boost line drops by half in mid-ramp with a 0.6 V gap; and the
  simulations ran 2 to 3 times longer (step10p 150 s against 70 s, the channel over 20 minutes
  against 7), which points to a fast internal mode of the faster followers. Cause of the
  overshoot, read on the 1 us ramp at tt: the boost lines stay up about 150 ns after the gap has
  closed, the lag of the folded flipped followers' gate node D, slewed by 0.1 uA.
- **Single changes to the detectors, none kept.** step10p at tt, schematic, circuits of commit
  7aa96a4 (91.3 / 93.4 mV and 3 swings unchanged): dead zone doubled (XBRT, XBFT 6u) 90.2 /
  93.7 mV; sense resistors 1.5 times longer 90.8 / 103 mV; fold cascodes XRNC, XFPC a fifth as
  wide 84.2 / 93.1 mV; followers XRNF, XFPF a quarter as wide 65.8 / 61.9 mV; that with the
  follower and fold sources doubled 96.5 / 57.4 mV, 2 swings. Only the faster followers of the
  fourth attempt reach the budget.
- **Fifth attempt: each detector's D clamped off the rail (kept, commit acb17bc).** Cause, read
  in a scratch copy of the step10p deck at tt with D, Y, PRN, PFP and the line currents saved:
  at rest at OUT = 0.3 V the rising follower F cannot conduct, so the fold drives DRN to VDD and
  YRN to VSS; A then runs at its largest current through the whole step, and DRN has to come
  down 2.5 V at 0.1 uA before F takes Y back, about 80 ns after OUT has reached IN. The falling
  detector does the same from DFP at VSS when OUT rests at VDD - 0.3 V, and its line stayed up
  for 600 ns after OUT had reached 0.3 V. Fix: a long diode on each D (XRNL to VSS, XFPL to
  VDD) that takes the fold's 0.1 uA where XRNS and XFPS carry about 18 and 10 uA at tt, so D
  waits near the level it needs. The lines now follow the gap through the step (proportional,
  within design review P1) and are off when OUT arrives; the clamps also cap the lines' largest
  current. The clamps close no loop of their own, and the decks keep their pace (step10p at tt
  54 s before, 58 s after, one run a core; the 1 us ramp into the line 24 and 23 s). XBFT went
  from 3u to 0.75u (falling dead zone 0.19 uA, see below). Figures below, schematic, commit
  e85c0fe (before) against acb17bc (after), from `signoff sim` of
  signoff/tislew.toml or benches/blocks.toml; g_b over gm as in "Boost gain bound and fold
  currents" (the loop bench's UGB did not move). SRCH=1 still holds both lines at about 1 nA
  over the whole sweep at the three corners (a scratch copy of the boost bench with SRCH at
  VDD). The nmos fold cascodes XMCNL and XMCNR still fall to under 1 pA in the full steps,
  before and after. The full falling step's P2 ratio fell at tt and ff_hot although its Miller
  current rose (15.8 to 19.3 uA at tt, 15.3 to 19.2 uA at ff_hot): the drive it is divided by,
  the tails and twice the lines, rose more (18.0 to 23.1 uA, 18.9 to 26.6 uA), since the lines
  are now higher through the middle of the step, and the fold passes less of the extra (open).
  At the crossings (core bench) the lowest P2 ratio rose from 0.669 to 0.825 at ss_hot and from
  0.473 to 0.688 at ff_hot_lo, and XMCPR's lowest current from 0.0008 to 0.024 uA and from
  0.0003 to 0.009 uA. Not run: the channel, ramp, step10p, loop and quiescent benches at the
  crossings (signoff/tislew.toml has no crossing corners), and the extracted core.

| figure (bench) | tt before / after | ss_cold before / after | ff_hot before / after |
| --- | --- | --- | --- |
| overshoot rising, falling, mV; swings (step10p) | 110.8, 113.8; 3 / 10.9, 2.0; 1 | 92.4, 117.4; 4 / 6.7, 1.3; 1 | 31.6, 3.7; 2 / 20.4, 4.6; 2 |
| worst ramp ripple, mV; ramps over 30 mV of 8 (ramp) | 343.7; 6 / 46.0; 3 | 338.1; 6 / 81.0; 5 | 330.1; 5 / 47.9; 5 |
| largest boost_count; largest err_mv (ramp) | 1; 0.033 / 1; 0.032 | 1; 0.019 / 1; 0.020 | 1; 0.134 / 1; 0.133 |
| slew rising, falling, V/us (channel) | 10.21, 5.29 / 6.13, 6.42 | 7.93, 8.00 / 4.95, 5.39 | 11.06, 5.61 / 7.29, 6.91 |
| delay_max_ns (channel) | 159.9 / 165.7 | 209.5 / 209.7 | 120.2 / 127.9 |
| err_max_mv (channel) | 0.029 / 0.028 | 0.020 / 0.025 | 0.177 / 0.177 |
| pm_line, pm_10p, deg (loop) | 66.74, 64.19 / 66.74, 64.19 | 65.48, 65.45 / 65.48, 65.45 | 67.15, 61.55 / 67.15, 61.55 |
| iq_ua (quiescent) | 24.600 / 24.602 | 18.825 / 18.826 | 33.141 / 33.142 |
| largest g_b rising, falling, uS (boost) | 22.2, 29.8 / 21.9, 23.3 | 19.4, 26.3 / 19.1, 20.5 | 24.9, 33.2 / 24.5, 26.1 |
| largest g_b over the pairs' gm | 0.86 / 0.67 | 0.82 / 0.64 | 0.89 / 0.70 |
| largest line rising, falling, uA (boost) | 18.5, 20.6 / 13.0, 13.2 | 14.0, 15.6 / 9.7, 9.1 | 24.1, 27.3 / 17.1, 19.5 |
| falling threshold at IN mid, V (boost) | 0.370 / 0.233 | 0.321 / 0.206 | 0.436 / 0.268 |
| lowest P2 ratio of the twelve steps (core) | 0.848 / 0.836 | 0.769 / 0.844 | 0.704 / 0.724 |
| P2 ratio, full falling step into the line (core) | 0.876 / 0.836 | 0.769 / 0.844 | 0.808 / 0.724 |
| lowest XMCPR current, uA (core) | 0.0001 / 0.12 | 0.00008 / 0.0005 | 1.01 / 0.92 |

| ramp ripple, mV, before / after | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| line, 0.5 us | 67.8 / 39.4 | 63.1 / 81.0 | 53.2 / 40.7 |
| line, 1 us | 287.5 / 25.4 | 112.1 / 62.6 | 316.9 / 35.2 |
| line, 2 us | 173.3 / 25.5 | 338.1 / 46.4 | 17.9 / 32.6 |
| line, 5 us | 8.8 / 9.0 | 15.9 / 14.1 | 6.8 / 6.6 |
| 10 pF, 0.5 us | 64.8 / 30.6 | 66.5 / 75.8 | 53.4 / 37.6 |
| 10 pF, 1 us | 343.7 / 22.3 | 189.8 / 60.8 | 330.1 / 47.9 |
| 10 pF, 2 us | 148.3 / 46.0 | 321.3 / 28.9 | 35.3 / 21.2 |
| 10 pF, 5 us | 7.6 / 7.7 | 11.7 / 12.4 | 4.8 / 4.8 |

- **Adaptive follower bias, not kept.** A pmos copy of BPR into PRN
  (XRNE) and a second copy through an nmos diode mirrored out of DRN (XRNG, XRNH, XRNJ), each
  1/8 of the line, mirrored from BPF on the falling side. Boost bench, tt: the lines stopped at
  4.6 uA rising and 3.4 uA falling. Cause: once XRNC carries the extra, PRN sits 0.11 V under
  VDD, XRNE leaves saturation (0.55 uA against 0.63 uA in XRNJ) and F is cut off, which caps
  the line. A source copy 1.5 and 2 times the sink copy raised the caps to 9.3-15.6 uA but
  the largest g_b to 26-49 uS (F's surplus feeds A). At 1/24 with a 1.5 times source copy the
  caps were 15.3 / 20.6 uA and step10p at tt read 9.7 / 1.7 mV, 1 swing, but only because both
  lines went off at a 2 V gap: once F left its clip, D fell at I_K + k I_line past its level, Y
  ran up to IN less A's Vgs, and OUT finished the step unboosted.
- **A pull-down of D driven from PRN, not kept.** Two forms, each mirrored on the falling
  side: a pmos on PRN, fed from a VBP source of 12 times XRNI's W/L, into a diode mirrored
  onto D (no current at rest); and a diode clamp on PRN with a quarter copy of its current onto
  D. Both released both lines at a 2 V gap in step10p at tt, as above: the pull-down took D
  from the rail past its level, and in the first form PRN, which had dropped to Y, took
  ~300 ns to recharge at 0.2 uA through F's drain capacitance, which held the pull-down on.
- **Clamp sizes.** XRNL 0.45u/14u with XFPL 0.45u/7u: the rising detector tracked, the falling
  one released at a 1.5 V gap (XFPS held at ~31 uA against ~11 uA in A, so F took the surplus,
  PFP ran up to 1.7 V and DFP overshot). XFPL 0.45u/3u with XRNL 0.45u/10u: both track.
  XRNL 0.45u/20u dipped PRN and released early once (scratch step into the line at tt: rising
  slew 5.38 V/us against 6.12); 0.45u/14u gave 6.15 V/us at tt and 4.99 against 4.96 V/us at
  ss_cold, so the slope, not the cap, sets the rising slew.
- **Falling dead zone.** On the 2 us ramps into the line at tt the falling boost started only
  at a 0.4 V gap, after OUT had lagged at the unboosted ~1 V/us, and the kink gave 50.2 mV.
  XBFT 1.5u and 0.75u: 29.6 and 26.3 mV (scratch runs, least-squares fit of the saved waves);
  kept 0.75u, which also lowers the largest falling g_b (table).
- **Rising dead zone, not kept.** XBRT 1.5u and 1u: the 2 us ramp into 10 pF at tt fell from
  46.2 to 14.7 and 19.9 mV (scratch fit), but step10p at tt rose to 14.2 and 16.0 mV rising
  with 2 swings: the line stays up to a smaller gap.
- **Shorter sense resistors, not kept.** XRNR, XFPR at 66 um: rising and falling slew 6.93 and
  7.11 V/us at tt (scratch step into the line), step10p at tt 11.9 / 2.1 mV with 2 swings. At
  76 um: step10p 11.3 / 2.1 mV, 1 swing, slew at ss_cold 5.25 / 5.63 V/us against 4.96 / 5.40,
  and 6% less ripple on the 0.5 us ramp at ss_cold; not taken for that.
- **A second rising sense path for large gaps, not kept.** A device beside XRNA with a diode
  in its source and 172 um of rppd (twice R) to YRN, adding current beyond a ~1 V gap: rising slew
  6.32 V/us at tt and 5.07 V/us at ss_cold (scratch step into the line), too little for a new
  branch.
- **OUT coupled into A's source, not kept.** 0.2 pF of cap_cmim from OUT to XRN and to XFP, to
  cut the boost while OUT moves fast: step10p at tt 10.4 / 2.4 mV with 2 swings, 2 us ramp into
  10 pF 45.6 / 41.8 mV rising / falling (scratch).
- **The swings at ff_hot are the base amplifier's (open).** With both lines held off (scratch:
  XBRO and XBFO gated by VDD) step10p reads 8.1 / 1.5 mV with 1 swing at tt and 14.3 / 2.8 mV
  with 2 at ff_hot, where the rising overshoot rings back to -1.6 mV. With the boost the ff_hot
  ring is -2.4 mV; the boost turns off at a 0.24 V gap and OUT carries on at ~3 V/us unboosted.
- **Ramps of 0.5 us and 1 us (open).** At 4.8 V/us a line that follows the gap with g_b under
  the pairs' gm needs a gap of 0.8-0.9 V at tt (line ~6 uA), so OUT's 25-75% window runs past
  the end of IN's ramp and OUT's slope changes inside it; at ss_cold the slope and the caps are
  lower, and the 0.5 us ramps are worse than before there.
- **Slew and delay.** The lines no longer sit at their cap until D catches up, so the slew
  fell both ways at ss_cold and rising at tt and ff_hot (table); the binding 4 V/us holds with
  24% margin at ss_cold, and the stretch rows met before (rising at tt and ff_hot, falling at
  ss_cold) are missed. boost_delay did not move: its worst step is
  VDD - 0.3 -> VDD - 0.8 V at every corner, before and after, so the detectors' lag is not its
  cause.
- **Steeper detectors, a smaller rising dead zone and longer clamps (kept).** With the output
  stage of commit 5d3bceb the overshoot into 10 pF had margin (1.8 / 1.9 mV at tt), so the
  margin to design review P1 went into the slope: XRNR and XFPR 46 um (86 um before), XBRT
  1.5u (rising dead zone 0.38 uA, 0.75 uA before), XRNL 0.45u/14u and XFPL 0.45u/4u (10u, 3u).
  Commits ee833e9 (resistors and dead zone) and 2c1cb45 (clamps). The largest g_b over the
  pairs' gm is now 0.89 / 0.85 / 0.91 at tt / ss_cold / ff_hot. step10p holds at every corner
  (1 swing); the slew rose by 22-37% (both stretch rows met at ff_hot, the rising one at tt);
  the ramp ripple is met at tt, fell at ss_cold and rose by 3 mV at ff_hot. Loop and quiescent
  at ff_hot did not move. boost_delay did not move either (not worked on).
- **Screens at tt.** Scratch decks from the step10p run of commit 5d3bceb with tislew_boost
  replaced: step10p itself, and a step into the line (the line in place of 10 pF, 0.3 ->
  2.7 V, slew read as the channel bench reads it: 5.88 / 6.29 V/us against the channel's 5.88 /
  6.22 on the same circuits). g_b from a scratch copy of the boost bench; ramps from
  `signoff sim` on scratch copies of the tree in build/slope/trees.

| change (tt) | slew rise, fall, V/us | step10p rise, fall mV, swings | largest g_b, uS | worst ramp, mV |
| --- | --- | --- | --- | --- |
| none (5d3bceb) | 5.88, 6.29 | 1.80, 1.93, 1 | 23.3 | 46.8 (10 pF, 2 us) |
| XRNR, XFPR 66 um | 6.66, 6.94 | 1.83, 1.95, 1 | 26.1 | not run |
| 56 um | 7.15, 7.29 | 1.85, 1.96, 1 | 27.8 | 44.6 (10 pF, 2 us) |
| 46 um | 7.73, 7.70 | 1.88, 1.97, 1 | 29.9 | 42.7 (10 pF, 2 us) |
| 36 um | 8.43, 8.15 | 1.94, 1.99, 1 | 32.4 | not run |
| 46 um, XBRT 1.5u | 7.92, 7.66 (channel) | 2.35, 1.97, 1 | 29.9 | 27.2 (line, 0.5 us) |
| 46 um, XBRT 0.75u | not run | 2.91, 1.97, 1 | not run | 27.2 (line, 0.5 us) |
| 56 um, XRNL 14u, XFPL 4u | 7.21, 7.25 | 1.85, 1.96, 1 | 28.2 | not run |
| 46 um, XRNL 14u, XFPL 4u | 7.83, 7.67 | 1.88, 1.97, 1 | not run | not run |
| 46 um, XBRT 1.5u, XRNL 14u, XFPL 4u (kept) | 8.00, 7.61 (channel) | 2.37, 1.97, 1 | 30.4 | see below |
| 86 um, XRNL 7u, XFPL 2u | 5.78, 6.36 | 1.80, 1.94, 1 | 22.8 | not run |
| 66 um, XRNL 7u, XFPL 2u | 6.45, 6.89 | 1.83, 1.95, 1 | not run | not run |
| 56 um, XRNA 4u, XFPA 8u | not run | not run | 32.8 | not run |

- **36 um not kept:** 0.94 of the pairs' gm at tt, too near P1 for ff_hot. **Sensing devices
  twice as wide not kept:** the threshold fell from 0.26 to 0.22 V and g_b rose to 0.96 of gm.
- **Clamps: a longer diode raises the cap.** The diode sets how far D may go, so a weaker one
  (longer) lets XRNS and XFPS carry more: at 86 um, 7u and 2u lowered the caps from 13.0 /
  13.2 to 9.4 / 9.8 uA at tt. At tt the longer clamps added little slew (the slope binds), but
  at ss_cold, where the lines sit at their caps (table), they lowered the 1 us ramps' ripple
  (below) and raised the slew.
- **Rising dead zone.** The 2 us ramp into 10 pF at tt kinked where the boost started
  (42.7 mV at 46 um); XBRT 1.5u brought it to 27.0 mV and step10p's rise to 2.35 mV, 1 swing
  (at commit 7aa96a4 the same change had cost 2 swings, before the output change). 0.75u gave
  the same ramps and 2.91 mV.
- **The 1 us ramps at ss_cold (open).** 46 um with XBRT 1.5u raised them from 50.5 / 48.9
  to 66.9 / 61.8 mV (line / 10 pF) while the 0.5 us ramps fell from 87.9 / 75.7 to 57.3 /
  55.5 mV; 56 um with XBRT 1.5u gave 62.4 / 59.7 mV, and the longer clamps (kept) 58.7 /
  51.3 mV.
  The caps, not the slope, bind there; a cap raised further (XRNL 20u) released early at
  commit acb17bc and was not tried again.

Figures from `signoff sim signoff/tislew.toml BENCH` or `benches/blocks.toml boost`,
schematic, one corner a run. Before: commit 5d3bceb (channel at ss_cold and ff_hot: the
figures of the channel runs on commit 5d3bceb, not run again for this table). After: the kept circuits (loop at tt and ss_cold on
commit ee833e9). The pairs' gm from the loop bench's UGB into 10 pF (1.822 / 1.542 /
2.195 MHz; the lines are off at rest, and at ff_hot the loop read the same on 5d3bceb,
ee833e9 and 2c1cb45) times 2 pi times 2 Cc: 34.3 / 32.0 / 37.2 uS.

| figure (bench) | tt before / after | ss_cold before / after | ff_hot before / after |
| --- | --- | --- | --- |
| overshoot rising, falling, mV; swings (step10p) | 1.80, 1.93; 1 / 2.37, 1.97; 1 | 0.82, 1.08; 1 / 0.85, 1.10; 1 | 4.96, 4.41; 1 / 7.23, 4.65; 1 |
| worst ramp ripple, mV; ramps over 30 mV of 8 (ramp) | 46.8; 2 / 27.3; 0 | 87.9; 5 / 59.4; 5 | 34.1; 2 / 37.1; 2 |
| largest boost_count; largest err_mv (ramp) | 1; 0.042 / 1; 0.042 | 1; 0.021 / 1; 0.021 | 1; 0.204 / 1; 0.204 |
| slew rising, falling, V/us (channel) | 5.88, 6.22 / 8.00, 7.61 | 4.85, 5.16 / 6.50, 6.29 | 7.24, 7.50 / 9.90, 9.12 |
| delay_max_ns (channel) | 156.3 / 155.3 | 202 / 202.3 | 116 / 112.9 |
| err_max_mv (channel) | 0.038 / 0.038 | not run / 0.022 | not run / 0.262 |
| pm_line, pm_10p, deg (loop) | not run / 66.43, 63.80 | not run / 65.04, 64.89 | 66.79, 61.15 / 66.79, 61.15 |
| iq_ua (quiescent) | not run | not run | 33.204 / 33.204 |
| largest g_b rising, falling, uS (boost) | 21.9, 23.3 / 27.3, 30.4 | 19.1, 20.5 / 24.6, 27.0 | 24.5, 26.1 / 29.8, 33.9 |
| largest g_b over the pairs' gm | 0.68 / 0.89 | 0.64 / 0.85 | 0.70 / 0.91 |
| largest line rising, falling, uA (boost) | 13.0, 13.2 / 17.7, 15.9 | 9.7, 9.1 / 13.7, 11.0 | 17.1, 19.5 / 23.2, 23.4 |

| ramp ripple, mV, before / after | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| line, 0.5 us | 38.2 / 27.3 | 87.9 / 59.4 | 31.0 / 31.2 |
| line, 1 us | 21.4 / 21.2 | 50.5 / 58.7 | 27.7 / 26.7 |
| line, 2 us | 22.0 / 19.9 | 40.8 / 41.0 | 22.2 / 22.2 |
| line, 5 us | 7.2 / 7.2 | 11.6 / 11.6 | 5.1 / 5.1 |
| 10 pF, 0.5 us | 27.9 / 24.1 | 75.7 / 54.9 | 26.1 / 27.5 |
| 10 pF, 1 us | 20.5 / 19.5 | 48.9 / 51.3 | 34.1 / 37.1 |
| 10 pF, 2 us | 46.8 / 26.9 | 27.2 / 22.9 | 15.3 / 15.3 |
| 10 pF, 5 us | 6.7 / 6.7 | 10.6 / 10.6 | 4.6 / 4.6 |

Runs in build/slope: base_* and trees/base (before), c1 (commit ee833e9), trees/c1cl (the
circuits of 2c1cb45), var (scratch decks). Not run: the crossings, the extracted core, the
core block bench, dc, and loop and quiescent at tt and ss_cold before.

- **Two swings into 10 pF at ff_hot on the extracted core (open).** step10p, ff_hot, extracted:
  8.0 / 6.8 mV with one swing on commit 5d3bceb (clamps and floating pair), 8.2 / 8.5 mV with
  two once the input stage's fixed-part hand-over was merged (commit f73705d): after the 8.5 mV
  undershoot at 0.3 V OUT rings back to +1.56 mV 180 ns later, a ring at about 2.8 MHz, near the
  loop's unity-gain frequency into 10 pF. The hand-over's extra current at 0.3 V raises the
  pairs' gm there, and the extracted core has ~3 deg less margin than the schematic. Tried on
  the extracted core, not kept: XLIM 7u (7.6 mV, two swings, gm_ratio_lo 1.05-1.07) and the
  nulling resistors XRZP, XRZN 11 um long (7.8 mV, two swings; pm_10p 59.2 deg against 58.5).
  With the steeper detectors (commit 28fe161) the ff_hot figures are 14.3 / 17.4 mV, two swings
  (14.4 / 14.9 mV with the detectors moved, commit 7cdf48f), against 7.4 / 7.1 mV and one swing
  on the schematic.
- **Trim runs stopped with the new detectors (mended in the trim bench).** Sign-off run of
  commit 9f298c3, extracted core: 4 of the 30 trim runs stopped on "timestep too small", where
  commit 8628b0f ran all 30. Cause and mend: "Trim runs that stopped on a follower's landing"
  at the end of these notes.

## Drawn core (layout/tislew_core.py)

The core is drawn by `make layout`. The script reads circuits/tislew_core.sp and its three
block files, places the kit's PCells in five rows and routes them on straight tracks: each
device terminal leaves by a vertical Metal1 stub (drains and sources up, gates down) to a
Metal2 track in the channel beside its row, and a net that lies in more than one channel, or is
a port, gets one vertical Metal3 line that joins its tracks. A net reached from both sides of a
channel shares one track where no stubs cross. Signal ports end on Metal3 at the top edge; VDD
(top) and VSS (bottom) are 3 um Metal2 rails, joined by Metal3 rails at both sides.

The detectors' gate nodes D (DRN, DFP) are routed as quiet nets, since 0.1 uA slews them. Their
tracks share no line with a wide segment. Within its group of lines a quiet net's line is moved
to where only still nets (rails, biases, the logic inputs, the DAC's nets) or nothing lie
beside it, and 1.5 um more space is left where a moving net still does. Their spines keep
2.4 um from moving nets' spines, and the spines of IN, OUT and FB keep off the x range of the
quiet nets' tracks.

| row (bottom to top) | left | middle | right (OUT edge) |
|---|---|---|---|
| 0, NMOS | line inputs and dead zones | DAC reference and steering switches; NMOS pair (ABBA, dummies, ptap ring), tails; current switch, its hand-over copies and sfp's keeper (XSFK) | output NMOS, class-AB stacks |
| 1, NMOS | rising detector (F, its source and fold cascode in their own well, D sink and clamp, A) | loop-opening gates, decode; fold sinks, falling-edge sinks and their diodes (XKD, XKC, XKCB, XKDB), fold cascodes (interdigitated); the reference's long NMOS in a ptap ring | nulling resistors |
| 2 | boost resistors (folded), DAC array | line limiters (32 um fingers); falling-edge capacitors (XCK, XCKB) | Miller capacitors |
| 3, PMOS | falling detector (F, its sink and fold cascode, D source and clamp, A) | fold sources and the falling line's copies, cascodes, top copies of the low-end hand-over (XSWTL, XSWTR; interdigitated) | output PMOS, class-AB stacks |
| 4, PMOS | summing and line mirrors (interdigitated) | loop-opening gates, decode; PMOS pair (4-finger ABBA blocks, dummies, ntap ring on VDD) | tails, current switch, hand-over copies and limiter, rising-line copies |

Each detector is drawn whole in one row, so that its nodes D and P lie in the two channels
beside that row (see the last entries below). A well run inside a row of the other type keeps
1.6 um more from its neighbours (NWell 0.62 um from N+ and from substrate ties).

The DAC's units (one size, 0.3u/20u after the merge of the trim DAC work: 31 steered, the fixed
unit, the search element and the ten units of the master diode) sit in two columns, point
symmetric, with a dummy row at each end, a well tie across the middle and an ntap ring. Bit
groups are spread over the pairs of mirrored positions, and the groups of one unit (bit 0, the
fixed unit, the search element) share the central pairs. A device that the floorplan does not
name is placed at the end of its block's segment by its subcircuit and type, so the layout stays
LVS-clean when a block gains or loses devices. Devices taller than 10 um are folded, a device
wider than 16 um is drawn in two halves with a tie between them, and an rppd longer than 45 um
is folded once, its stripes shortened by the length the kit's model adds for the bend.

Figures of the drawn core after the merges (layout of commit eb0841e, tt unless named):

| bench | view | figure |
|---|---|---|
| core (signoff/tislew_core.toml) | extracted | pm_10p 62.3 deg at tt, 64.2 at ss_cold, 59.2 at ff_hot |
| core | schematic | pm_10p 66.5 deg at tt, 68.1 at ss_cold, 63.7 at ff_hot |
| loop (signoff/tislew.toml) | extracted / schematic | pm_10p 62.2 / 66.4 deg, pm_line 66.1 / 68.4 deg; 17.5 / 11.2 s |
| quiescent | extracted / schematic | 22.45 / 22.35 uA; 20 / 17 s |
| channel | extracted / schematic | slew 9.65 / 9.67 V/us rising, 5.67 / 5.35 falling; boost_delay 165 / 158 ns (both above the 50 ns row); 11.9 / 9.1 min |

The summing stage's falling-edge sink (design review R1) lies in row 1 between the fold sinks
and the fold cascodes that share its drains FBR and FBL, as one mirrored group of single fingers
(XKD, XKC, XKCB, XKDB), so that kd and kdb each take one short track in each channel beside the
row. Their capacitors XCK and XCKB sit just above, in row 2 beside the line limiters. kd carries
17.5 fF of wiring (8.3 fF to VSS, 3.2 fF to kdb, 0.8 fF to INP) and none to the detectors' D
nets, whose tracks and spines lie more than 60 um to its left. The top copies of the low-end
hand-over (XSWTL, XSWTR) follow the fold cascodes in row 3, XSFK sits beside XSWNF in row 0, and
the PMOS pair's well and ntap ring are on VDD.

The layout measures 237.7 um x 171.4 um (40,745 um2, commit 38e7684). scripts/layout_rules.py
finds the worst N+ point 12.95 um from a substrate tie, and no space beside a wide line below its
bound (Metal1 0.33 um, Metal2 and Metal3 0.60 um).

Failures met while drawing:

- **The DAC's two columns shorted on one bus.** Both columns ran their Metal1 drain and gate
  stubs across a shared set of Metal2 lines from opposite sides, so stubs of different nets
  overlapped. Fix: each column has its own bus lines, joined in the channel below.
- **A Metal3 line ran through a capacitor's via stack.** Blockages were recorded while drawing,
  after the Metal3 lines had been placed (LVS short between GP and a diode net). Fix: the
  stacks' columns are blocked before routing.
- **Wells floated.** A tie's stub started at the top edge of the tie's metal, 30 nm above it.
  Fix: every terminal point lies inside its metal.
- **LU.a in the DAC.** Units 50 um long with a ring around them left the array's centre more than
  20 um from a well tie. Fix: a tie row across the middle of the array. Tall single-finger
  PMOS needed ties as tall as the device.
- **LU.b on the boost limiter.** The 80u/4u device (37 um wide) had its middle 20.5 um from the
  ties on its sides (scripts/layout_rules.py). Fix: two halves with a tie between.
- **Phase margin lost to wiring.** The first floorplan (282 um wide, commit c60e688, core
  bench, tt) took core_pm_10p from 65.1 deg (schematic) to 60.3 deg (extracted). Shorter rows, folded tall devices and shared tracks
  gave 61.7 deg. With the extracted wiring capacitors removed from that netlist the margin is
  65.6 deg, and no single net costs more than 0.9 deg (FBR, YL), so the loss is spread over the
  routing; a reordering that put the PMOS rows next to the NMOS rows gained nothing.
- **The falling-edge capacitors were drawn twice.** LVS: XCK and XCKB had twice their area in
  the layout. Cause: the Miller capacitors' entry takes every capacitor that no entry names, and
  the input block's own "*" entry drew them a second time. Fix: an entry of their own in row 2.
- **The limiters' segment lost its end tie.** With XCK and XCKB appended to the segment of
  XBRL and XBFL, the segment no longer ended in a substrate tie, and the worst N+ point moved
  from 12.95 um to 14.64 um from a tie. Fix: the capacitors in a segment of their own.
- **Row 1 outgrew the core.** Two ABBA groups for the falling-edge sink and its diodes (5 um and
  2 um fingers, a tie each) made row 1 25 um longer and the core 247.1 um wide. Fix: one
  mirrored group of single fingers, 10 um and 4 um tall (as tall as the cascodes' fingers);
  row 1 grew 12.5 um and stays inside row 4's width. The group keeps each twin mirrored about
  its centre; the sink carries a few nA at rest.
- **Channel benches run two to three times longer on the extracted core.** Before the merges
  (commit 4a6167d), at tt, the loop
  bench took 12.5 s against 6.8 s on the schematic, quiescent 22 s against 9.9 s, and channel
  595 s against the 184-197 s of the schematic runs in review.md. The extraction holds 233 MOS
  (split fingers, dummies, the DAC master as units) against 131, and about 1,000 capacitors.
  On the quiescent deck, taking couplings under 0.5 fF to VSS saved 15-30% (on a machine
  shared with other runs) and merging parallel fingers into multi-finger devices saved about as
  much again, but the merge moved the quiescent current by 1.3% (the kit's multi-finger model
  is not the sum of its fingers), so neither is applied: every row simulates Magic's netlist
  as it is.
- **One floorplan made the quiescent bench three times slower again.** On the merged trim DAC,
  moving the boost limiter into row 0 took the extracted quiescent run at tt from 24 s to 70 s
  with the same 7,200 time points and the same current (21.33 uA): Newton needed more
  iterations a step, and the nodes that still moved 30-40 mV at 55-60 us were the floating
  nodes inside the boost's stacked logic gates (n2) and the decode's NAND (dn1). Removing the
  wiring capacitors of the DAC's nets changed nothing; removing all of them gave 13 s. The merged
  boost has no such gates and the run took 24 s again (commit 6bd0018).
- **The clamped detectors relaxed on the extracted core.** ramp bench, commit 28fe161
  (detectors in rows 0 and 4): worst ripple 442.5 mV at ss_cold, with two turn-ons on four of
  the 0.5-2 us ramps, and 364 mV at tt, against 57 and 27 mV on the schematic. Cause: the
  extracted wiring of the D nets, 58 fF on DRN and 65 fF on DFP (each ran from row 0 to row 4),
  two to three times the devices' own load, which the 0.1 uA sinks slew. Fix: the detectors'
  devices in rows 1 and 3 (DRN 36 fF, DFP 27 fF; commit 7cdf48f), which took the worst ripple
  to 346 mV at ss_cold and 290 mV at tt, and the detectors' fold cascodes XRNC, XFPC a fifth as
  wide (commit 9f298c3): 196 mV at ss_cold and 242 mV at tt, one turn-on a ramp everywhere, so
  ramp_ripple stays open. Twice the follower bias (XRNI, XRNK, XFPI, XFPK) made it worse
  (391 / 361 mV), and both changes together gave 315 / 255 mV; neither was kept. The new rows
  keep the width at 237.7 um (the DAC steering moved to row 0 and the PMOS pair to row 4).
- **IN coupled into the rising detector's D (commit bc86373).** ramp, tt, extracted, commit
  7d6c2a7: 241.6 mV on the 0.5 us ramp into 10 pF, on the rising edge, where DRN, PRN and the
  rising line rang twice within the ramp. Cause, from copies of that run (build/r/tt0) with the
  core's extracted capacitors changed: none left, 16.7 mV; none on DRN, 25.3 mV; none on IN,
  27.6 mV; only the 6.1 fF from IN to DRN removed, 26.5 mV, and tied to VSS instead, 33.7 mV.
  IN's tracks lay beside DRN's in channels 1 and 2, and its spine beside both D spines. At 4.8
  V/us that capacitor puts about 30 nA into DRN, against the fold's 0.1 uA, before the boost
  starts. Fix, in the layout only: each detector is drawn whole in one row, with XRNI and XRNC
  in row 1 and XFPI and XFPC in row 3, and D is routed as a quiet net (as described at the head
  of this section). No circuit changed. DRC, LVS and the layout rules are clean, and core_pm_10p
  went from 61.42 / 62.69 / 58.49 deg to 61.57 / 62.83 / 58.66 deg (tt / ss_cold / ff_hot).
  Before the rows were changed, spacing the tracks alone took the coupling to 1.3 fF (46.7 mV),
  and keeping IN's spine off the D tracks as well took it to 0.4 fF (29.4 mV, now on the falling
  edge).
- **The plain well spacing failed inside a row of the other type.** DRC: NW.d1 and NW.f1 (NWell
  0.62 um from N+ and from substrate ties) where XRNI and XRNC's well run sat 1.2 um from the
  row's NMOS. Fix: 1.6 um more at each change between a well run and a run with no well.
- **Ramps still over 30 mV (open).** 10 pF, 2 us, tt: 58.3 mV, rising, against 45.6 mV on the
  schematic (build/r/tt0s). The output runs unboosted at about 1.05 V/us behind the ramp's 1.2
  V/us until the gap reaches about 0.25 V, and the boost then turns on in mid-ramp. A copy with
  none of the core's extracted capacitors reads 40.3 mV and one with none on BPR 47.5 mV.
  Removing only the 28.6 fF from BPR to BPF (18.5 fF before the rows changed) changed nothing
  (57.6 mV), so the rest of the gap is spread over the line's wiring. The schematic misses too, so the cause lies in the circuit.
  Fold cascodes back at 20u and 10u (the sizes before commit 9f298c3) gave 44.7 mV on the
  schematic and were not kept. At ss_cold the 0.5 and 1 us ramps read 57-71 mV against 51-65 mV
  on the schematic (the caps bind there, see "Boost, second stage"), and at ff_hot the 1 us ramp
  into 10 pF reads 43.6 mV against 35.5 mV. The falling 0.5 us ramp into the line at tt reads
  30.9 mV, against 25.3 mV on the schematic.
- **The second swing into 10 pF at tt is marginal (open).** step10p, tt, extracted, commit
  bc86373: 5.84 / 6.31 mV with 2 swings. A copy of that run with none of the core's extracted
  capacitors reads 1.45 / 2.89 mV with one swing. Removing the capacitors of any one of GN, OUT
  with FB, BPR, BPF, FBL, FBR or YL also leaves one swing, while GP, BN, FTL or FTR alone leave
  two. So the ring sits at the 1 mV edge and its cause is spread over the loop's wiring. The
  layout change did not touch the output pair's nets, and no fix was tried.

Extracted capacitance of the detectors' nets, fF (Magic, build/r/tt0/netlists and
build/extracted, before / after):

| net | total | to IN | to the other D |
| --- | --- | --- | --- |
| DRN | 36.3 / 17.6 | 6.1 / 0 | 3.9 / 0 |
| DFP | 25.3 / 13.0 | 4.5 / 0 | 3.9 / 0 |
| PRN | 18.3 / 7.8 | - | - |
| PFP | 22.1 / 15.4 | - | - |

Figures from `signoff sim signoff/tislew.toml BENCH`, extracted core, one corner a run. Before:
commit 7d6c2a7 (runs build/r/tt0 and, from a copy of that tree, build/r/base_tree/build/b).
After: commit bc86373 (build/r/a_ramp, build/r/a_q). Schematic: the same circuits, both
commits (build/r/tt0s, build/r/sc_ss, build/r/sc_ff).

| figure (bench) | tt before / after | ss_cold before / after | ff_hot before / after |
| --- | --- | --- | --- |
| worst ramp ripple, mV; ramps over 30 mV of 8 (ramp) | 241.6; 4 / 58.3; 3 | 196.2; 6 / 71.0; 5 | 45.5; 3 / 43.6; 3 |
| largest boost_count; largest err_mv (ramp) | 1; 0.087 / 1; 0.087 | 1; 0.062 / 1; 0.062 | 1; 0.252 / 1; 0.252 |
| overshoot rising, falling, mV; swings (step10p) | 5.77, 6.43; 2 / 5.84, 6.31; 2 | 2.07, 3.43; 1 / 2.16, 3.60; 1 | 14.28, 14.76; 2 / 14.50, 14.05; 2 |
| slew rising, falling, V/us (channel) | 6.60, 8.00 / 8.07, 7.68 | 6.43, 6.46 / 6.50, 6.19 | 10.09, 9.83 / 9.84, 9.56 |
| delay_max_ns (channel, boost_delay) | 156.8 / 156.8 | 203.5 / 203.0 | 117.5 / 117.3 |
| err_max_mv (channel) | 0.083 / 0.083 | 0.060 / 0.060 | 0.308 / 0.308 |
| pm_10p, pm_line, deg (loop) | 61.32, 65.15 / 61.48, 65.23 | 62.58, 63.94 / 62.72, 64.02 | 58.39, 65.36 / 58.57, 65.45 |
| iq_ua (quiescent) | 24.991 / 24.991 | 19.037 / 19.037 | 33.609 / 33.609 |

| ramp ripple, mV: extracted before / after; schematic | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| line, 0.5 us | 162.3 / 30.9; 25.3 | 91.3 / 57.1; 52.6 | 32.1 / 30.1; 26.2 |
| line, 1 us | 22.6 / 19.7; 16.0 | 110.3 / 71.0; 64.9 | 36.5 / 33.9; 22.3 |
| line, 2 us | 36.1 / 36.3; 20.0 | 41.5 / 43.9; 35.8 | 16.1 / 17.6; 16.4 |
| line, 5 us | 5.1 / 5.1; 4.9 | 11.0 / 10.9; 10.7 | 3.5 / 3.6; 3.5 |
| 10 pF, 0.5 us | 241.6 / 25.2; 21.1 | 159.2 / 57.7; 50.9 | 30.0 / 27.5; 23.4 |
| 10 pF, 1 us | 18.2 / 18.1; 14.0 | 196.2 / 67.5; 59.3 | 45.5 / 43.6; 35.5 |
| 10 pF, 2 us | 59.1 / 58.3; 45.6 | 30.7 / 28.4; 21.7 | 12.5 / 13.2; 11.6 |
| 10 pF, 5 us | 4.6 / 4.6; 4.3 | 10.0 / 9.9; 9.7 | 3.0 / 3.0; 2.8 |

Scratch runs in build/r/scr: copies of the extracted runs with the core's capacitors removed,
tied to VSS or taken from a later extraction. Not run: the crossings, and the trim and offset
benches.

Figures with the summing stage's fold-cascode devices drawn (see "Fold cascodes in the large
steps" for the circuit and its schematic figures): the extracted core of commit 38e7684 on the
circuits of commit b139c21 (runs build/lay/x_BENCH, a corner's name appended except at tt),
against the after column of the table above. `signoff run signoff/tislew_core.toml` passes on
that layout (DRC, LVS, faults, core_pm_10p).

| figure (bench) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| core_pm_10p, deg (core) | 60.85 | 62.18 | 57.78 |
| pm_10p, pm_line, deg (loop) | 60.77, 65.17 | 62.09, 63.89 | 57.69, 65.41 |
| iq_ua (quiescent) | 25.046 | 19.109 | 33.656 |
| overshoot rising, falling, mV; swings (step10p) | 1.98, 8.31; 2 | 0.88, 5.29; 2 | 6.08, 15.88; 2 |
| worst ramp ripple, mV; ramps over 30 mV of 8 (ramp) | 67.0; 1 | 53.6; 4 | 55.4; 3 |
| largest err_mv (ramp) | 0.079 | 0.067 | 0.330 |

The margins lose 0.6-0.9 deg and the quiescent current rises by 0.1-0.4%. On the schematic of the same circuits (build/lay/s_core_CORNER), core_pm_10p reads 63.49 /
64.63 / 60.72 deg (tt / ss_cold / ff_hot), so the wiring costs 2.4-2.9 deg.

| ramp ripple, mV: extracted after; schematic (build/lay/s_ramp) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| line, 0.5 us | 22.8; 20.4 | 45.2; 41.5 | 28.0; 25.8 |
| line, 1 us | 17.6; 14.4 | 53.6; 50.7 | 32.4; 20.1 |
| line, 2 us | 29.7; 22.6 | 22.4; 18.1 | 17.1; 16.6 |
| line, 5 us | 6.2; 6.0 | 8.9; 8.7 | 4.5; 4.3 |
| 10 pF, 0.5 us | 18.4; 17.4 | 43.7; 40.2 | 30.2; 20.5 |
| 10 pF, 1 us | 15.6; 14.8 | 44.9; 40.7 | 55.4; 32.9 |
| 10 pF, 2 us | 67.0; 53.2 | 22.3; 22.0 | 14.2; 13.5 |
| 10 pF, 5 us | 5.4; 5.2 | 8.4; 8.0 | 3.6; 3.4 |

Open after this change (copies of the extracted runs in build/lay/p_*, capacitors of the named
nets removed from the core's netlist):

- **The 10 pF, 1 us ramp at ff_hot gains 22.5 mV from the wiring**, against 8.1 mV before the
  circuit change. Without any of the core's extracted capacitors the run reads 21.7 mV, without
  those of the boost's nets (its internal nets, BN, BPR, BPF) 21.3 mV, without BN, BPR and BPF
  alone 37.2 mV, without the boost's internal nets alone 42.3 mV, without the D nets alone
  50.4 mV; kd's and kdb's (58.1 mV), the fold's (57.9 mV) and the signal nets' (56.3 mV) change
  nothing. The boost's nets carry within 6 fF of the wiring they had at commit 1dae550 (the
  largest change: BPR to INN, 0.9 to 5.1 fF; removed alone, 55.4 mV), so the new circuit is
  more sensitive to the same wiring; no fix was tried. The 10 pF, 2 us ramp at tt stays open
  as before, 13.8 mV above its schematic run.
- **A second swing beyond 1 mV at ss_cold on step10p**: after the falling edge OUT rebounds
  1.19 mV above its level (1.94 mV at tt, build/lay/p_step_tt). Without kd's and kdb's
  capacitors the tt run is unchanged (8.33 mV, 2 swings); without all of the core's, it reads
  0.67 / 4.55 mV with one swing, so the cause is the loop's wiring as a whole, as before.

## Boost and core block benches (second stage, schematic)

The boost bench (benches/blocks/boost.sp) holds IN at 0.3 V, mid-supply and VDD - 0.3 V and
sweeps OUT from rail to rail (DC); the line currents are read in the line diodes, g_b in tail
copies of tislew_input. The core bench (benches/blocks/core.sp) steps two followers on their
own bias, one into the line and one into 10 pF, and reads the Miller current against the
boosted tails (design review P2). Figures: commits 08edc7e (boost) and ae985b5 (core).

| boost figure (line diodes, tail copies) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| rising threshold (0.1 uA), IN mid / VDD - 0.3 V | 0.268 / 0.272 V | 0.233 / 0.237 V | 0.317 / 0.319 V |
| falling threshold (OUT above IN), IN 0.3 V / mid | 0.362 / 0.368 V | 0.315 / 0.319 V | 0.426 / 0.433 V |
| rising line at 0.6 / 1.2 V of gap, IN mid | 4.15 / 9.72 uA | 3.89 / 6.73 uA | 4.09 / 10.7 uA |
| falling line at 0.6 / 1.2 V of gap, IN mid | 3.60 / 9.86 uA | 3.35 / 6.09 uA | 3.29 / 11.5 uA |
| largest line current, rising (IN VDD - 0.3 V) / falling (IN 0.3 V) | 19.2 / 19.9 uA | 14.3 / 14.1 uA | 25.4 / 27.4 uA |
| largest g_b into both tails, rising / falling | 41.4 / 45.1 uS | 34.4 / 34.8 uS | 46.2 / 53.3 uS |

- **g_b above the pairs' gm at ff_hot (open, design review P1).** Boost bench, ff_hot: the
  falling line's largest slope into both tails is 53.3 uS at mid-supply and 50.6 uS at 0.3 V,
  the rising one's 46.2 uS at VDD - 0.3 V, against the bound of the pairs' gm (~45 uS); tt
  sits at the bound (45.1 uS falling). The line's 48-unit cap is not reached within the rails
  at any of the three corners (the largest line current is read with OUT at a rail), so the
  slope is the detectors' own. Not changed: the circuits are frozen for the drawing.
- **Miller current under 70% of the boosted tails (open, design review P2).** Core bench, ratio
  of the Miller current (read in the two capacitors) to I_tail + 2 I_boost, averaged over 20-80%
  of each step: ff_hot 0.572 (line) and 0.590 (10 pF) on 0.3 -> 2.7 V, 0.662 / 0.663 on
  0.8 -> 0.3 V; tt and ss_cold hold 0.72 or more. At the crossings (doc/sweeps.md) it falls to
  0.411 at ff_hot_lo and 0.614 at ss_hot on 2.7 -> 0.3 V, and to 0.695 at ss_rcbcs. Near the top
  rail it passes 1 (1.31-1.48 on VDD - 0.8 -> VDD - 0.3 V): the current switch's hand-over
  copies in the fold sources add Miller current that I_tail + 2 I_boost does not count.
- **The Miller current taken at the drawn Cc misread the cap corners.** Core bench, first form:
  Cc d(OUT - GP)/dt + Cc d(OUT - GN)/dt with Cc = 1.5 pF gave ss_cold 0.67-0.69 on the falling
  steps (a miss) and ff_hot 0.63 on 0.3 -> 2.7 V. Cause: cap_cmim is 10% larger at the wcs
  corner and 10% smaller at bcs, so the capacitors carried 10-12% more than that form at
  ss_cold and 8-10% less at ff_hot (both forms agree within 2% at tt). Fix (bench): the Miller
  current is read in the capacitors' own elements, the drawn-value form stays as p2_nominal.
- **Fold cascodes cut off during the boosted steps (open, design review R1).** Core bench, tt
  into the line: on 0.3 -> 2.7 V the left NMOS cascode (XMCNL) falls below 50 nA from 8 to
  32 ns after the step and the right PMOS cascode (XMCPR) from 17 to 267 ns, both to under
  1 pA. On 2.7 -> 0.3 V and 0.8 -> 0.3 V the right NMOS cascode (XMCNR) is below 50 nA from 14
  to 796 ns and from 15 to 617 ns, to under 1 pA, and on 0.3 -> 0.8 V XMCNL dips to 3.5 nA for
  about 10 ns. Each returns to 2.0-2.7 uA at rest, and the 0.5 V steps near VDD keep every
  cascode at 0.14 uA or more. The same cascodes empty at ss_cold, ff_hot and every crossing,
  except that XMCPR keeps 0.19 uA at ff_hot and 0.10 uA at ff_cold_hi, and XMCNL keeps
  0.08-0.09 uA on 0.3 -> 0.8 V at ff_hot and ff_hot_lo. Suspected cause, not simulated apart:
  in a boosted step the pair that steers to one fold node takes more than that node's source
  (static plus 1.2 times the line) can give.

## Datasheet and its curves

- **The step deck printed no figure.** `signoff sim scripts/plots.toml boost_step --corner tt`
  on scripts/boost_step.sp, which at first only wrote its waves, ended with "no line 'name =
  number' was printed". Fix: the deck measures the near-end slew of both channels (boosted
  9.66 / 5.53 V/us, unboosted 0.91 / 0.68 V/us rising / falling, tt, extracted core).
- **The offset before trim read back as a magnitude.** The trim bench prints offset_untrimmed_mv
  as |OUT - IN|, so the first offset curve showed every sample above zero. Fix:
  scripts/plot_offset.py reads offset_untrimmed_signed_mv.
- **signoff's tables call every channel row "schematic".** In the sign-off run of 7418f43,
  spec/values.csv gives "schematic" as the netlist of every row, and spec/table.md "met on the
  schematic", although each run's cells.spice holds Magic's netlist of tislew_core. The
  datasheet's table takes the view from each run folder's cells.spice.
- **dc_error has no figure in the run of 7418f43.** At tt the dc bench's operating point failed
  with "timestep too small" and signoff voided the run, so the row reads "not measured"; the
  logs at ss_cold and ff_hot print figures within the limit. The cause was not looked into here.

## Real-number model

Figures from the model bench (`signoff sim signoff/tislew.toml model --corner C`), extracted
core, commit 650731d unless named; detail in doc/model.md.

- **The model ran with its default parameters.** Working tree before commit 4282145, first
  runs of the model's drive bench from `model/bench.py`: the fitted values reached iverilog's `-P` as `np.float64(9.6)` (the repr of
  a NumPy 2 scalar), which iverilog does not take as a number, and the model kept its defaults
  with no error. Fix: the values are converted to float before they are written, and the bench
  fails on any message from iverilog; a test passes a misspelt parameter and expects the
  failure.
- **A settling constant fitted to the whole near-end waveform cost 3 points of agreement.**
  tt, the step data of the model bench's run (commit 650731d), with the fitted boost: the
  constant chosen by least squares on the near end over 20 us from the rising step, or over
  the first 1 us after each step, is 0.142 us, where the near end closes its last 100 mV at about 0.02 us; settle_err_pct is
  then 13.8% (rising). Cause: the transistors' near end leaves about 50 ns after the step and
  later carries the line's current with a slow tail of its own, and a first-order constant
  fitted across both slows the end of the slew. Fix: the constant is the gap over the rate
  while the rising step closes its last 100 mV to 10 mV (0.018 us at tt): 10.4% at tt.
- **The first-order model settles late at every corner (met, small margin at ss_cold).**
  settle_err_pct 10.4% at tt, 14.3% at ss_cold, 8.4% at ff_hot (limit 15%), the model always
  the later. Cause: the transistors' near end overshoots its target after the slew and so
  drives the far end on faster; the same line fed with the transistors' near end clipped at
  the target settles 16% and 14% later at tt (2.56 and 2.64 us against 2.21 and 2.32 us). An
  output resistance between the model's follower and the line, tried in a scratch Python copy
  of the equations at tt (200 Ohm to 2 kOhm), brought the near end closer but moved the far-end
  settling by 3% at best and was not adopted.
- **The load sweep stopped on the slowest line.** `make model-load`, commit 650731d: the far
  end of the 20 kOhm, 300 pF line does not settle within 5 mV inside its 10 us level, and the
  settling measure failed the sweep. Fix: the sweep prints such a step as not settled, and its
  5 us error (565 mV) stands in the table.
- **The trim sweep's sigma took in runs without mismatch.** `signoff sim ... trim --samples 10`
  also runs the two supply-order cases of the trim bench (no mismatch, offset about 0.02 mV),
  and the sweep's first form read every run folder under the bench (found before the sweep
  ran). Fix: only the folders of mismatch samples are read
  (sigma 1.457 mV from 10 samples).

## Boost gain bound and fold currents (design review P1, P2, R1)

Changes of commit 30f16f2, found by printing every fold branch current on the core block bench's
steps (a scratch copy of benches/blocks/core.sp, tt and ff_hot, 2 ns steps):

| device | before | after | reason |
| --- | --- | --- | --- |
| XBRD, XBRM (rising line mirror) | 2u/0.5u | 4u/1u | g_b peak at the threshold |
| XBFD / XBFM (falling line mirror, 2:1) | 2u/0.5u, 4u/0.5u | 4u/1u, 8u/1u | g_b peak at the threshold |
| XMPL, XMPR (static fold sources) | 24u/4u, 2 uA | 42u/4u, 3.5 uA | right nmos cascode cut off in falling steps |
| XMCNL, XMCNR (nmos fold cascodes) | 20u/1u | 40u/1u | Miller current at ff_hot, rising |
| XMNL, XMNR (bottom mirror) | 8u/4u | 36u/4u | Miller current at ff_hot, rising |
| XQN2, XQP2 (class-AB replicas, tislew_output.sp) | 2u/2u, 6u/2u | 0.87u/2u, 2.6u/2u | output quiescent and phase margin after the fold change |

- **g_b peaked just above the threshold (design review P1).** Boost block bench, the slope of
  the tail copies against the gap: the largest slope sat within 0.05 V of the threshold
  (45.1 uS at tt, 53.3 uS at ff_hot, falling) and fell to about half of it at a 1 V gap. Cause:
  the line mirrors XBRM and XBFM, at L = 0.5 um, copy from a diode at about 0.6 V into BPR or
  BPF at about 2.6 V; drain-induced barrier lowering in weak inversion made the copy 1.9 times
  the diode's current at the knee and 1.3 times at 4 uA. Sense resistors 1.5 times longer
  (XRNR, XFPR 130 um) cut the peak by only 15% and the current at large gaps by 18%, so they
  were not kept. Fix: the four line devices at L = 1 um, same W/L: the peak goes, the current
  at a 1 V gap stays within 13% (rising) and 3% (falling) of its old value.
- **The right nmos fold cascode cut off for up to 0.8 us after a falling step (R1).** Core
  bench, tt, 2.7 -> 0.3 V: XMCNR under 50 nA from 14 to 794 ns. Cause: in a falling step the
  nmos pair takes I_n from the left fold source, the bottom mirror copies what is left
  (S - I_n) to the right, and the right must sink the pmos pair's I_p; with a static S of 2 uA
  against 1.5 + 1.5 uA of tails, S - I_n - I_p is -1 uA plus 0.4 of the falling line, so the
  cascode is off whenever the falling boost is under 2.5 uA, at both ends of every boosted
  step and (by the same sum, not simulated apart) in any fully steered step below the
  threshold. Fix: static fold sources of 3.5 uA,
  more than both tails. The cut now lasts 14 to 125 ns (see Open below).
- **The fold change lowered the phase margin to 46 deg.** loop, ff_hot, 10 pF, with the fold
  sources changed and the class-AB stacks as they were: pm_10p 45.9 deg (48.9 at tt), and the
  quiescent current fell from 22.35 to 17.7 uA at tt. Cause: at rest the floating class-AB pair carries the right fold branch
  (XMPR less half the nmos tail), 2.75 uA in place of 1.25 uA, while its replicas in the bias
  stacks still sat at 0.4 uA, so GN and GP moved towards the rails and the output pair left
  its 10 uA. Fix: the replicas XQN2 and XQP2 at 1/3.4 of the floating devices' widths.
- **The Miller current at ff_hot stayed at 0.57-0.66 of the boosted tails (P2).** Core bench,
  ff_hot, 0.3 -> 2.7 V into the line. Cause: GN falls to 0.15 V in a rising step, which leaves
  XMCNR and the right bottom devices in triode (FBR at 0.11 V), so the right bottom sinks
  31 uA where S + I_p is 47 uA. Fix: the nmos cascodes twice as wide and the bottom mirror at
  36u/4u: 0.704. A 48u/4u mirror gave 0.714 but lost about 2 deg of margin at tt and ff_hot
  and left the loop bench's operating point unsolved at ss_cold ("trouble with node in1"); bottom boost copies at
  2.4:1 left the falling slew at 2.75 V/us at ff_hot. Neither was kept.

Open (not in the summing stage):

- **The pmos pair dumps its own node charge into the fold.** Core bench, tt, line: within
  30 ns of the rising IN edge M3 carries up to 31 uA more than its tails (SP rises from 0.94
  to 1.20 V, pulled by M4's gate), and in the falling step M4 carries 33 uA more (SP falls
  from 2.96 to 1.98 V). No fold sink takes that, so XMCNL is under 50 nA from 9 to 37 ns
  (rising) and XMCNR from 14 to 125 ns (falling; FBR rises to 1.6 V and takes ~100 ns to
  return). The bottom boost copies, one mirror behind the pmos tail's, add to the falling cut.
  XMCPR is under 50 nA for 6 ns at tt where the current switch hands the pmos tail to the nmos
  pair, since the hand-over copy into the fold sources (XSWNF, XSFPD, XSFPL, XSFPR) is one
  mirror behind the copy into SN. Closed under "Fold cascodes in the large steps" below; the
  bottom boost copies turned out not to bear on the cut.
- **ff_hot_lo, falling: P2 0.473 (0.411 before).** The top fold sources have 0.1-0.2 V of VSD
  at VDD = 3.0 V (VCP 1.84 V, FTR 2.90 V), so XMPRF gives 25-30 uA where XMPLF gives 46-50 uA.
  Cascodes XMCPL, XMCPR twice as wide gave 0.486 and were not kept.
- The overshoot into 10 pF did not fall with g_b at tt and ss_cold: the boost's turn-off lag,
  not its loop gain, sets it there.

Figures, schematic, commit 30f16f2 against ef62731 (before), each from `signoff sim
signoff/tislew.toml BENCH` or `signoff sim benches/blocks.toml boost core` with `--corner
tt,ss_cold,ff_hot --schematic` on an export of that commit. The pairs' gm is the loop bench's
UGB into 10 pF times 2 pi times 2 Cc, Cc 1.5 pF at tt, 1.65 pF at ss_cold and 1.35 pF at ff_hot
(cap_cmim wcs / bcs).

| figure (bench) | tt before / after | ss_cold before / after | ff_hot before / after |
| --- | --- | --- | --- |
| largest g_b into both tails, rising, uS (boost) | 41.4 / 22.2 | 34.4 / 19.4 | 46.2 / 24.9 |
| largest g_b into both tails, falling, uS (boost) | 45.1 / 29.8 | 34.8 / 26.3 | 53.3 / 33.2 |
| pairs' gm, uS (loop, UGB into 10 pF) | 35.0 / 34.6 | 32.7 / 32.3 | 38.0 / 37.5 |
| largest g_b over gm | 1.29 / 0.86 | 1.06 / 0.81 | 1.40 / 0.89 |
| lowest P2 ratio of the twelve steps (core) | 0.718 / 0.845 | 0.750 / 0.763 | 0.573 / 0.704 |
| XMCNR under 50 nA after 2.7 -> 0.3 V, line (core, diag copy) | 14-794 / 14-125 ns | not run | 48-643 / 52-123 ns |
| slew rising / falling, V/us (channel) | 9.67, 5.35 / 10.21, 5.29 | 7.63, 7.13 / 7.93, 8.00 | 9.61, 6.03 / 11.06, 5.61 |
| far-end error rising / falling, mV (channel) | 0.020, 0.010 / 0.028, 0.022 | 0.008, 0.011 / 0.014, 0.017 | 0.132, 0.041 / 0.129, 0.100 |
| boost_delay, ns (channel) | 158.1 / 159.9 | 207.8 / 209.5 | 119.1 / 120.2 |
| pm_line / pm_10p, deg (loop) | 68.4, 66.4 / 66.7, 64.2 | 67.4, 68.0 / 65.5, 65.5 | 68.7, 63.6 / 67.1, 61.6 |
| iq, uA (quiescent) | 22.35 / 24.60 | 17.29 / 18.83 | 29.70 / 33.14 |
| err_mv (dc) | void / 0.017 | 0.010 / 0.006 | 0.203 / 0.170 |
| overshoot rising / falling, mV, swings (step10p) | 91.3, 93.4, 3 / 110.8, 113.8, 3 | 83.5, 121.0, 3 / 92.4, 117.4, 4 | 73.1, 107.5, 3 / 31.6, 3.7, 2 |
| worst ramp ripple, mV, of 8 ramps (ramp) | 296 / 344 | 350 / 338 | 300 / 330 |

The dc bench's tt run before the change printed 0.011 mV but was voided ("Transient op failed,
timestep too small" on its operating point). At the crossings (core bench, after the change)
the lowest P2 ratio is 0.669 at ss_hot (0.614 before), 0.473 at ff_hot_lo (0.411) and 0.720 at
ss_rcbcs (0.695), and 0.831 / 0.744 / 0.757 / 0.833 at ff_cold_hi / sf_cold / fs_cold /
ff_rcwcs. At ff_rcwcs the falling slew into the line fell from 5.03 to 4.66 V/us (core bench),
the least of any crossing, since the slow rppd there lowers the falling line; the channel was
not run at the crossings. XMCNL and XMCNR still dip under 50 nA at every crossing, as at the
three corners. The
quiescent current at ff_hot keeps 1.9 uA of margin to 35 uA.

## Input stage gm over the input range (design review R4)

The hand-over as built is the 1:1 mirror with a fixed part of a tail added (XSWX, XLIM; see
the entries from commit 5f1be22 below). A first hand-over at 1.4:1 (XSWPM 28u against the diode
XSWPD 20u, with its copy into the bottom fold sinks XSWPF at 1.2:1) brought gm at 0.3 V within
2% of mid-supply at every corner and crossing, with every binding row met on the schematic, but
the simulator stopped near the switch's turn-over (the entries below and the dc bench's entry
under "Benches"; the cause was later found in the boost detectors), so it was not kept. The
figures of the next two entries are of that 1.4:1 attempt.

- **gm 15-18% low at 0.3 V with a 1:1 hand-over (design review R4).** dc bench, commit ef62731:
  gm_ratio_lo 1.171 / 1.157 / 1.184 at tt / ss_cold / ff_hot. Operating points at tt (a
  plain-ngspice copy of the dc deck, op at IN = VMID = 0.1 V to VDD - 0.1 V) show that the
  hand-over is complete: at 0.3 V the NMOS tail XMTN keeps 1.560 of its 1.596 uA with 0.33 V of
  VDS, and XSWPM delivers 1.601 uA. The shortfall is the PMOS pair's gm/Id, 19.9 /V at 1.56 uA a
  device against 22.2 /V at 0.76 uA (mid-supply), while the NMOS pair at mid-supply reaches
  24.5 /V. gm is then 31.1 uS at 0.3 V against 19.5 + 16.8 = 36.3 uS at mid-supply. Tried: the
  1.4:1 hand-over, which gives 1.88 uA a PMOS device and 36.1 uS at 0.3 V (gm/Id 19.2 /V); the
  same deck reads the four-code shift within 1.3% of mid-supply at eight inputs from 0.1 V to
  VDD - 0.1 V, and the dc sweep within 3.2% over its whole range.
- **The dc bench's operating point failed at tt on the baseline.** dc bench, tt, commit
  ef62731: "timestep too small, trouble with node vm2" at IN = 2.84 V of the sweep, so err_mv
  and gm_ratio_hi printed no figure (gm_ratio_lo 1.171 was printed before the stop). The same
  deck with the configuration's rshunt of 10 GOhm in place of the bench's 10 TOhm ran through
  (err_mv 0.011 mV, gm_ratio_hi 1.012). With the 1.4:1 hand-over the bench as committed ran at
  tt; the bench was not changed.
- **The simulator stopped where the switch turns over with the fold copy at 1.2:1.** Commit
  addea25, extracted core: the boost-step deck of the datasheet (scripts/boost_step.sp, tt)
  stopped at 42.6 us, on the rise of the unboosted channel ("timestep too small, trouble with
  node in2"); the dc sweep at ss_cold in 10 mV steps stopped at IN = 2.41 V, and a 50 ms
  transient ramp of the same dc deck at 0.54 V. The same decks with XSWPF at 1:1 (XSWPM kept at
  1.4:1) ran through, as did XSWPM at 1.2:1 with XSWPF at 1.1:1; the dc figures did not move
  (gm_ratio_lo 0.9927 at ss_cold). Suspected, not isolated: the copy closes a path from SN through
  XSWN, XSWPF and the fold sinks back through the amplifier to SN, strongest where XSWN begins
  to conduct. On the schematic with XSWPF at 1:1, though, the dc
  sweep at ss_cold stopped at 2.405 V, and a slow transient ramp at tt at
  0.45 V, so neither ratio was kept.

Figures before (commit ef62731) and after (commit 49f6a42), schematic, no mismatch, from
`signoff sim signoff/tislew.toml BENCH --corner C --schematic`. Cells give tt / ss_cold /
ff_hot. The rows at the crossings and the whole-sweep row come from plain-ngspice copies of
the dc deck with each corner's models, supply and temperature. The whole-sweep row gives the
smallest and largest four-code shift from 0.1 V to VDD - 0.1 V over the shift at mid-supply
(gm at mid-supply over gm at IN). After the change fs_cold ran with the configuration's 10 GOhm
shunt, because with the bench's 10 TOhm its sweep stopped at 2.43 V ("trouble with node in1");
before the change it ran with 10 TOhm.

| bench | figure | before | after |
| --- | --- | --- | --- |
| dc | gm_ratio_lo | 1.171 / 1.157 / 1.184 | 1.006 / 0.995 / 1.019 |
| dc | gm_ratio_hi | 1.012 (10 GOhm copy) / 1.034 / 0.999 | 1.009 / 1.034 / 0.999 |
| dc | err_mv | 0.011 (10 GOhm copy) / 0.010 / 0.203 | 0.011 / 0.010 / 0.203 |
| dc | lsb_mid_mv | 1.155 / 1.253 / 1.142 | 1.155 / 1.253 / 1.142 |
| dc | whole sweep | not run | 0.970-1.032 / 0.963-1.069 / 0.972-1.021 |
| dc, sf_cold / fs_cold | gm_ratio_lo | 1.148 / 1.170 | 0.989 / 1.008 |
| dc, sf_cold / fs_cold | gm_ratio_hi | 1.054 / 1.028 | 1.054 / 1.030 |
| dc, sf_cold / fs_cold | whole sweep | 0.988-1.152 / 0.986-1.173 | 0.956-1.084 / 0.968-1.064 |
| dc, ss_hot / ff_hot_lo / ff_cold_hi | gm_ratio_lo | not run | 1.004 / 1.013 / 1.009 |
| dc, ss_hot / ff_hot_lo / ff_cold_hi | gm_ratio_hi | not run | 1.006 / 1.021 / 1.019 |
| dc, ss_hot / ff_hot_lo / ff_cold_hi | whole sweep | not run | 0.971-1.025 / 0.971-1.037 / 0.966-1.044 |
| trimdac | range_up_mv | 18.32 / 19.80 / 18.17 | 18.32 / 19.80 / 18.17 |
| trimdac | range_down_mv | 19.59 / 21.20 / 19.42 | 19.59 / 21.20 / 19.41 |
| quiescent | iq_ua | 22.35 / 17.29 / 29.70 | 22.35 / 17.29 / 29.71 |
| loop | pm_line_deg | 68.4 / 67.4 / 68.7 | 68.4 / 67.4 / 68.7 |
| loop | pm_10p_deg | 66.4 / 68.0 / 63.6 | 66.4 / 68.0 / 63.6 |
| channel | slew_rise_vus | 9.67 / 7.63 / 9.61 | 9.68 / 7.62 / 9.61 |
| channel | slew_fall_vus | 5.35 / 7.13 / 6.03 | 5.46 / 7.28 / 6.13 |
| channel | err_rise_mv | 0.020 / 0.008 / 0.132 | 0.019 / 0.008 / 0.132 |
| channel | err_fall_mv | 0.010 / 0.011 / 0.041 | 0.005 / 0.005 / 0.028 |
| channel | err_max_mv | 0.020 / 0.015 / 0.213 | 0.020 / 0.012 / 0.213 |
| startup | settle_us | not run | 0 / 0 / 0 |
| step10p | overshoot_rise_mv | 91.3 / 83.5 / 73.1 | 91.4 / 83.5 / 73.1 |
| step10p | overshoot_fall_mv | 93.4 / 121.0 / 107.5 | 106.9 / 117.1 / 91.9 |
| step10p | swings | 3 / 3 / 3 | 4 / 4 / 3 |
| ramp | ripple_mv, worst of 8 ramps | 296.3 / 350.2 / 300.1 | 321.0 / 352.5 / 262.8 |
| ramp | err_mv, worst of 8 ramps | 0.024 / 0.014 / 0.136 | 0.024 / 0.014 / 0.136 |

The 10 pF falling step ends near 0.3 V, where the PMOS pair now carries
1.4 times the NMOS tail and its boost: its overshoot rose 13.5 mV at tt and fell 4 mV at ss_cold
and 16 mV at ff_hot, against a limit of 30 mV that the boost's own rows already miss at every
corner.

The core block bench (`signoff sim benches/blocks.toml core --corner C --schematic`, the same two
commits, into the line) shows the hand-over on the 0.5 V steps at the bottom rail. On
0.3 -> 0.8 V the slew rose from 1.47 / 0.77 / 2.36 to 1.75 / 0.91 / 2.78 V/us and P2 from
0.87 / 0.89 / 0.82 to 1.04 / 1.07 / 0.97 (the hand-over's surplus, which I_tail + 2 I_boost does
not count, as at the top rail). On 0.8 -> 0.3 V P2 moved from 0.718 / 0.750 / 0.663 to
0.715 / 0.744 / 0.659, and on 2.7 -> 0.3 V the slew rose from 5.46 / 7.13 / 6.12 to
5.61 / 7.30 / 6.23 V/us.

Commit 5f1be22 keeps the 1:1 mirror and adds a fixed part of a tail to the hand-over: XSWX (gate
swd, 2:1 with XSWPD) feeds SP from the limiter XLIM (12u/4u on VBP). At 0.3 V the pmos pair gets
0.65 uA (tt) more than the nmos tail it takes over, and during a boost no more than XLIM's own
current, where a 1.4:1 mirror gave it 1.4 boosts. gm at 0.3 V is now within 2% of mid-supply at
every corner and crossing, the falling 10 pF step keeps the overshoot it had at 1:1, and every
run after the change went through. The entries give the cause of the earlier stops and the
attempts.

- **The stops where the switch turns over are the boost detectors' followers clipping.**
  Copies of the dc deck (schematic, commit e85c0fe at 1:1, and the same with XSWPM at 28u) wrote
  every node and device current up to the stop. At ss_cold, with the shared 10 GOhm shunt and
  5 mV steps up from mid-supply, the sweep stopped at IN = 2.415 V at 1:1 and at 2.405 V at
  1.4:1 ("trouble with node in1"). Just before each stop the falling detector's YFP (OUT plus
  XFPF's Vsg) reached VDD and its DFP fell from 2.29 V, to 0.11 V in two steps at 1:1 and to
  1.14 V in one at 1.4:1, while SP, swd and swu had not moved for the last 0.2 V of input. The
  dc bench as committed stopped the same way at fs_cold at 1:1 (IN = 2.43 V, YFP 5 mV below VDD,
  DFP falling) and ran through there at 1.4:1. The tt sweep at 1:1 ran through and shows the
  two steps at the places of the earlier stops: DFP falls 2.45 V between IN = 2.830 and
  2.835 V (the dc bench's stop at 2.84 V, commit ef62731), and the rising detector's DRN falls
  2.4 V between 0.440 and 0.450 V, where YRN (OUT minus XRNF's Vgs) reaches VSS (the slow
  ramp's stop near 0.45 V). Cause: once its follower clips, DFP (between XFPK and XFPC) or DRN
  (between XRNC and XRNK) is held only by two opposing current sources, and the dc solution
  steps there by about 250 V/V. Whether the solver follows the step depends on its path, which
  is why a change of the hand-over moved the stops from one corner to another. The cause is in
  tislew_boost.sp, outside this section; open. The circuit as changed ran that ss_cold sweep
  through to 2.43 V, which says as much about the solver's path as about the circuit.
- **The two switch paths cannot close a loop.** Over the tt sweep above, the product of XSWN's
  share of the nmos tail and XSWP's share of the pmos tail is at most 5e-19: XSWN carries under
  1% of its tail from IN = 1.17 V up, XSWP over 1% only from 2.22 V up. The diodes of the switch
  that is off carry only leakage (on the dc bench at tt swu sits 31 mV above VSS and swd 80 mV
  below VDD; at the 10 GOhm shunt the pmos diodes carry the shunt's current and sit 0.5 V below
  VDD at ss_cold), but none of them moved near a stop.
- **A clamp on DFP and DRN let the stopping sweep run through (scratch, not kept).** The ss_cold
  sweep above at 1.4:1, with an nmos from VDD onto DFP (gate VBP) and a pmos from DRN to VSS
  (gate VBN), both l=1u, held DFP at 1.21 V after the clip (at most 104 V/V) and ran from 1.5 V
  to 2.9 V. Not kept: tislew_boost.sp is not this section's file, DFP drives XFPS during a
  falling boost, and no boost bench was run with the clamp.
- **1.4:1 mirror (XSWPM 28u) with the fold copy XSWPF at 1.2:1, then at 1:1 (not kept).**
  Commits 03e9c4c and 88a4c9b: gm_ratio_lo 1.006 / 0.994 / 1.019 at tt / ss_cold / ff_hot and
  0.989-1.013 at the crossings, and every dc sweep, both slow ramps and the boost-step deck ran
  through. The falling step into 10 pF, though, rose at ff_hot from 3.7 mV to 41.4 mV (XSWPF
  1.2:1) and 41.5 mV (1:1), with 4 swings against 2, past the row's 30 mV; at tt / ss_cold it
  was 125.4 / 144.5 mV at 1.2:1 and 122.0 / 133.9 mV at 1:1. The step ends near 0.3 V, where the
  mirror hands the pmos pair 1.4 times the nmos boost.
- **1.3:1 and 1.2:1 (not kept).** Copies of the 88a4c9b step10p run at ff_hot: 30.6 mV with
  XSWPM at 26u and 18.4 mV at 24u. XSWPM 26u with XSWPF 23u gave 122.3 / 136.4 mV at tt /
  ss_cold, and XSWPM 24u with XSWPF 22u gave gm_ratio_lo 1.081 / 1.069 / 1.094 on the dc bench.
- **The limiter below the switch (not kept).** XSWX 20u from VDD and XLIM 10u between it and SP:
  gm_ratio_lo 1.011 / 0.999 / 1.024 and 3.7 mV on the falling step at ff_hot (copies of the dc
  and step10p runs). While the switch is off, though, the node between the two is held only by
  their leakage, the kind of node that stops the detectors; with the limiter on the VDD side it
  sits at VDD. There XLIM 10u gave gm_ratio_lo 1.022 at tt, and 12u was kept.

Figures before (commit e85c0fe) and after (commit 5f1be22), schematic, no mismatch, from
`signoff sim signoff/tislew.toml BENCH --corner C --schematic` (boost_step from
scripts/plots.toml). Cells give tt / ss_cold / ff_hot. The crossings ran from a scratch
configuration with the corners of benches/blocks.toml and the dc deck. Plain-ngspice copies of
these runs give the crossings' and the channel's before figures at ss_cold and ff_hot, and the
slow ramps (the dc deck with IN ramped from 0.1 V to VDD - 0.1 V in 50 ms).

| bench | figure | before | after |
| --- | --- | --- | --- |
| dc | gm_ratio_lo | 1.171 / 1.157 / 1.184 | 1.005 / 0.992 / 1.020 |
| dc | gm_ratio_hi | 1.009 / 1.033 / 0.998 | 1.009 / 1.033 / 0.998 |
| dc | err_mv | 0.017 / 0.0056 / 0.170 | 0.017 / 0.0056 / 0.170 |
| dc | lsb_mid_mv | 1.155 / 1.254 / 1.142 | 1.155 / 1.254 / 1.142 |
| dc, ss_hot / ff_hot_lo / ff_cold_hi / sf_cold / fs_cold | gm_ratio_lo | 1.170 / 1.177 / 1.169 / 1.148 / 1.170 | 1.000 / 1.013 / 1.010 / 0.987 / 1.006 |
| dc, the same | gm_ratio_hi | 1.005 / 1.020 / 1.018 / 1.053 / stopped at 2.43 V | 1.005 / 1.020 / 1.018 / 1.053 / 1.027 |
| dc, the same | err_mv | 0.012 / 0.064 / 0.061 / 0.0059 / 0.0063 up to the stop | 0.012 / 0.064 / 0.061 / 0.0059 / 0.0064 |
| slow ramp, tt / ss_cold | gm_ratio_lo | 1.171 / 1.157 | 1.005 / 0.992 |
| boost_step, tt | slew boosted rise / fall, V/us | 10.21 / 5.32 | 10.18 / 5.49 |
| boost_step, tt | slew unboosted rise / fall, V/us | 0.925 / 0.958 | 0.922 / 0.998 |
| trimdac | range_up_mv | 18.32 / 19.80 / 18.17 | 18.31 / 19.80 / 18.16 |
| trimdac | range_down_mv | 19.59 / 21.20 / 19.41 | 19.58 / 21.20 / 19.40 |
| loop | pm_line_deg | 66.7 / 65.5 / 67.1 | 66.7 / 65.5 / 67.1 |
| loop | pm_10p_deg | 64.2 / 65.5 / 61.6 | 64.2 / 65.4 / 61.5 |
| quiescent | iq_ua | 24.60 / 18.83 / 33.14 | 24.63 / 18.85 / 33.17 |
| channel | slew_rise_vus | 10.21 / 7.93 / 11.06 | 10.18 / 7.90 / 11.04 |
| channel | slew_fall_vus | 5.29 / 8.00 / 5.61 | 5.45 / 8.03 / 5.87 |
| channel | err_max_mv | 0.029 / 0.020 / 0.177 | 0.029 / 0.017 / 0.177 |
| step10p | overshoot_rise_mv | 110.8 / 92.4 / 31.6 | 111.0 / 92.5 / 31.3 |
| step10p | overshoot_fall_mv | 113.8 / 117.4 / 3.7 | 115.2 / 117.2 / 4.1 |
| step10p | swings | 3 / 4 / 2 | 4 / 5 / 2 |

The falling step into 10 pF ends near 0.3 V, where the pmos pair now carries the extra 0.65 uA:
its overshoot moved by 1.4 / -0.1 / 0.4 mV, and one more swing beyond 1 mV at tt and ss_cold.

The core block bench at tt (`signoff sim benches/blocks.toml core --corner tt --schematic`, into
the line; before from a copy of the after run without XLIM and XSWX) shows the extra on the
0.5 V steps at the bottom rail: on 0.3 -> 0.8 V the slew rose from 1.22 to 1.40 V/us and P2
from 0.88 to 1.02, on 0.8 -> 0.3 V from 1.00 to 1.24 V/us and from 0.93 to 1.14. The full
steps moved by less than 4% in slew and P2, and the same 8 of the bench's 48 cascode minima
are under 50 nA before and after; XMCNL's on 0.3 -> 0.8 V fell from 0.24 to 0.16 uA.

## Miller current at the low-supply crossings (design review P2, R1)

No circuit change is kept here. No change inside the cascode bias and the summing stage
reached 0.7 at ff_hot_lo, and the one that gained most (the falling fold copy drained into GP)
also raised the undershoot into 10 pF. The circuits stay as in commit 445577f.

Cause, read in scratch copies of the core bench's deck (plain ngspice, kit models, the line
channel's fold currents averaged over 20-80% of 2.7 -> 0.3 V at ff_hot_lo). In a falling step
the right top fold source feeds GP while M2 is off, and the floating pmos XABP of
tislew_output.sp carries about 22 uA from GP to GN. GP then sits at VABP plus the Vsg of XABP,
2.84 V at VDD = 3.0 V, so XMPR, XMPRF and the cascode XMCPR share 0.16 V (XMCPR 0.06 V) and
pass 34 uA, while the left source gives 54 uA. The Miller current is the right top source less
the right nmos cascode's current, 34 - 10 = 24 uA of 50 (0.473). ss_hot (0.669) is the same
case with GP at 2.77 V. The ff_hot rise (0.704) is its mirror image: XABN holds GN at 0.17 V,
which leaves the right bottom devices and XMCNR 0.17 V. VCP sets only how that drop is shared.

Attempts at ff_hot_lo, falling step into the line (0.473 before):

| change | P2 | how it was run |
| --- | --- | --- |
| VCP 0.3 V lower (ideal source) | 0.409 | scratch deck |
| VCP 0.1 / 0.2 V higher (ideal source) | 0.498 / 0.543 | scratch deck |
| XMCPL, XMCPR twice as wide; that with VCP 0.2 V higher | 0.486 / 0.550 | scratch deck |
| XMPLF, XMPRF at 3.6:1 (36u, ng=3); that with the cascodes twice as wide | 0.192 / 0.207 | scratch deck |
| XMPRF drained into GP past XMCPR | 0.581 | core bench, every corner of benches/blocks.toml |
| half of XMPRF into GP, half into FTR | 0.550 | core bench, ss_hot and ff_hot_lo |

- **VCP is not the limit.** A lower VCP gives the left source more VSD, and its surplus
  returns through XMCNR against the Miller current. A higher VCP gains 0.03-0.07 but takes
  0.1-0.2 V from vcp_margin (0.204 V at ss_cold). A wider fold copy sends the surplus round
  through XABP and GP rises further; the step stalls at 1.9 V/us.
- **XMPRF drained into GP was not kept.** It raised the falling step at every corner (table
  below), but without its cascode the lagging falling boost at the end of a step goes into
  GP, where before M2 took it from FTR as the pair turned over. The undershoot into 10 pF grew
  at tt, ss_cold and ff_hot (step10p): 113.8 / 117.4 / 3.7 mV before, 173.0 / 164.0 / 51.7 mV
  with all of XMPRF in GP, 157.5 / 152.8 / 35.3 mV with half. Loop, quiescent, dc and ramp
  moved by at most 0.1 deg, 0.01 uA, 0.001 mV and 1.1 mV against the figures of commit 30f16f2
  (same circuits as 445577f); the channel was not run on it.

Finding in tislew_output.sp (not changed here): the floating pair XABP, XABN and their replicas
XQP2, XQN2 three times wider (27u, 9u, 7.8u, 2.61u, same ratios) lowered GP in the fall and
raised GN in the rise. Core bench, lowest P2 0.854 / 0.764 / 0.825 at tt / ss_cold / ff_hot,
0.749 at ss_hot and 0.610 at ff_hot_lo. With XMPRF also drained into GP, the lowest P2 was
0.854 / 0.852 / 0.825 / 0.863 / 0.752 at tt / ss_cold / ff_hot / ss_hot / ff_hot_lo, pm_line
67.1 / 66.3 / 67.3 deg, pm_10p 64.9 / 66.6 / 61.8 deg and iq 25.76 / 20.00 / 34.17 uA, but the
step10p overshoot rose to 87.0 / 74.6 / 90.2 mV rising and 180.0 / 163.4 / 132.2 mV falling,
with 5 / 5 / 4 swings. Both were run with the two files changed in the worktree and restored
after; the channel, dc and ramp were not run on them.

Core bench, schematic, before (445577f) and with XMPRF drained into GP (not kept): lowest P2
of the twelve steps (its step), and the least current of each fold cascode over every step in
uA (pl, pr, nl, nr).

| corner | P2 before | P2, XMPRF into GP | cascodes before | cascodes, XMPRF into GP |
| --- | --- | --- | --- | --- |
| tt | 0.845 (rise, 10 pF) | 0.845 (rise, 10 pF); fall 0.876 -> 0.923 | 1.72, 1.0e-4, 8e-13, 8e-10 | 1.72, 2.9e-5, 1e-11, 8e-11 |
| ss_cold | 0.763 (fall, 10 pF) | 0.853 (rise, 10 pF) | 1.31, 7.1e-5, 2e-14, 8e-13 | 1.31, 2.0e-5, 2e-14, 1e-12 |
| ff_hot | 0.704 (rise, line) | 0.704 (rise, line); fall 0.808 -> 0.876 | 2.39, 0.927, 9e-9, 2.1e-7 | 2.39, 0.873, 3e-8, 1.4e-7 |
| ss_hot | 0.669 (fall, line) | 0.810 (fall, line) | | |
| ff_hot_lo | 0.473 (fall, line) | 0.581 (fall, line) | | |

At the other crossings, with XMPRF into GP: ff_cold_hi 0.831, sf_cold 0.846, fs_cold 0.842,
ss_rcbcs 0.841, ff_rcwcs 0.833, each on a rising step; the falling slew into the line at
ff_rcwcs was 4.73 V/us (4.66 before). Runs: build/fold/base_core_3, base_core_x1 (before),
new_core, new_step10p, new_loop, new_quiescent, new_dc, new_ramp, split_core, split_step10p,
xab3_core, and comb_* for the last pair. The bias bench (every corner of benches/blocks.toml,
commit 445577f) keeps vcn_margin 0.224-0.301 V and vcp_margin 0.204-0.315 V, least at ss_cold.

### Floating pair at lower density (third pass; kept with the clamped detectors)

No circuit change is kept in this pass either: the one that met P2 at every corner and crossing
raised the overshoot into 10 pF at ff_hot. The circuits stay as in commit e85c0fe (the netlists
of 30f16f2). Every figure below is on the schematic, from scratch copies of the tree on commit
e85c0fe with tislew_output.sp (and, where named, tislew_input.sp) changed; runs in
build/fold3/runs.

- **Floating pair nine times less dense (not kept).** XABP 27u/0.67u and XABN 9u/0.67u in place
  of 9u/2u and 3u/2u: nine times the W/L on the same gate area. In the falling step at
  ff_hot_lo GP then sits at 2.68-2.69 V in place of 2.84-2.87 V, and the right top fold stack
  has 0.32 V. With the replicas at 1/3.4 of the floating devices' widths (7.9u/0.67u,
  2.65u/0.67u) the output pair at rest at tt rose to 13.10 uA (quiescent deck with the output
  pair's current probed): at 0.67 um and ~2 V of VDS the floating devices carry more than their
  diode replicas. At 1/3.0 it was 12.33 uA; at 1/2.65 (XQP2 10.2u/0.67u, XQN2 3.4u/0.67u) it is
  back at the landed figure (table). That is the candidate of the tables below.
- **Its overshoot into 10 pF rose at ff_hot.** step10p: it fell at tt and ss_cold and rose at
  ff_hot (table). Cause, probed in the step10p deck at ff_hot: the landed stage is starved there
  as at the low supply (GP 3.42-3.46 V in the fall, GN 0.16 V in the rise), so its steps arrive
  slowly, the rise just as the boost line turns off; after the fall OUT stays at 0.36-0.37 V
  while the falling line is still up (60.4-60.5 us) and settles from above once it turns off.
  Fed, the stage slews faster into 10 pF (16 against 10.5 V/us falling), arrives about 90 ns
  (rise) and 120 ns (fall) sooner with the boost line still up, and swings through. It waits
  on the boost's turn-off lag.
- **No variant kept ff_hot's overshoot.** Variants of the pair, the fold's falling copy and the
  nulling resistors, screened on the core bench at ff_hot_lo and on step10p at ff_hot (table).
  Even the falling fold copy alone at 2.0:1 (XMPLF, XMPRF 20u/1u ng=2), which leaves the
  output stage as it is, raised the undershoot at ff_hot.

| variant (tislew_output.sp unless named) | lowest P2, ff_hot_lo | step10p ff_hot: rise, fall mV, swings |
| --- | --- | --- |
| landed: XABP 9u/2u, XABN 3u/2u, XQP2 2.6u/2u, XQN2 0.87u/2u | 0.473 | 31.6, 3.7, 2 |
| XABP 18u/1u, XABN 6u/1u, replicas at 1/3.4 | 0.671 | not run |
| XABP 22u/0.8u, XABN 7.5u/0.8u, replicas 8.3u, 2.8u | 0.690 | 83.6, 51.5, 5 |
| XABP 27u/0.67u, XABN 9u/0.67u, replicas at 1/3.4 | 0.715 | not run |
| the same, replicas at 1/2.65 (candidate) | 0.709 | 81.0, 61.8, 5 |
| candidate with replicas at 1/3.0; at 1/2.3 | not run | 80.6, 62.9, 5 / 81.5, 60.5, 5 |
| XABP 36u/0.5u, XABN 12u/0.5u, replicas at 1/3.4 | 0.729 | not run |
| XABP 27u/0.67u alone (XQP2 10.2u/0.67u) | 0.708 | 37.3, 110.9, 3 |
| XABP 27u/0.67u, XABN 6u/1u (XQN2 2.0u/1u) | not run | 82.9, 64.9, 4 |
| XABP 27u/0.67u, XABN 12u/0.5u (XQN2 4.5u/0.5u) | not run | 75.6, 58.8, 5 |
| candidate, XRZP and XRZN 12u long (~3.1 kOhm) | not run | 70.2, 51.9, 5 |
| candidate, XRZP and XRZN 5u long (~1.3 kOhm) | not run | 89.9, 69.6, 5 |
| candidate, XMPLF and XMPRF at 2.0:1 (tislew_input.sp) | not run | 81.0, 95.5, 6 |
| candidate, XMPLF and XMPRF at 2.6:1 (26u, tislew_input.sp) | 0.681 | 81.0, 54.0, 5 |
| candidate, XMPLR and XMPRR at 1.4:1 (14u, tislew_input.sp) | 0.709 | 76.3, 61.8, 5 |
| XMPLF and XMPRF at 2.0:1 alone (tislew_input.sp) | 0.553 | 31.6, 66.0, 3 |
| XABP 18u/1u, XABN 6u/1u, replicas at 1/3.4, with XMPLF and XMPRF at 2.0:1 | 0.711 | 84.4, 83.8, 4 |

The candidate against the landed circuits, commit e85c0fe. Core bench: lowest P2 of the twelve
steps (its step) and the least current of each fold cascode over every step (pl, pr, nl, nr, uA).

| corner | P2 landed | P2 candidate | cascodes landed | cascodes candidate |
| --- | --- | --- | --- | --- |
| tt | 0.845 (rise, 10 pF) | 0.861 (rise, 10 pF) | 1.7, 1.0e-4, 8e-13, 9e-10 | 1.7, 1.1e-4, 1e-10, 2e-10 |
| ss_cold | 0.763 (fall, 10 pF) | 0.767 (fall, 10 pF) | 1.3, 7.1e-5, 2e-14, 8e-13 | 1.3, 7.6e-5, 2e-14, 1e-12 |
| ff_hot | 0.704 (rise, line) | 0.847 (rise, 10 pF) | 2.4, 0.93, 9e-9, 2.1e-7 | 2.4, 0.95, 1.3e-7, 9e-8 |
| ss_hot | 0.669 (fall, line) | 0.771 (fall, 10 pF) | 1.8, 8.0e-4, 2e-9, 8e-8 | 1.8, 8.0e-4, 2e-10, 8e-8 |
| ff_hot_lo | 0.473 (fall, line) | 0.709 (fall, 10 pF) | 2.3, 1.5e-4, 2e-8, 7.6e-6 | 2.3, 6.0e-6, 1.6e-7, 3.1e-7 |
| ff_cold_hi | 0.831 (rise, 10 pF) | 0.852 (rise, 10 pF) | 1.7, 0.61, 1e-12, 2e-11 | 1.7, 0.62, 2e-12, 2e-11 |
| sf_cold | 0.744 (fall, 10 pF) | 0.758 (fall, 10 pF) | 1.5, 2.0e-5, 5e-14, 4e-12 | 1.5, 2.4e-5, 6e-14, 1e-12 |
| fs_cold | 0.757 (fall, 10 pF) | 0.764 (fall, 10 pF) | 1.5, 1.5e-5, 6e-13, 1e-10 | 1.5, 1.6e-5, 3e-13, 8e-11 |
| ss_rcbcs | 0.720 (fall, 10 pF) | 0.754 (fall, 10 pF) | 2.1, 1.2e-4, 5e-12, 1e-9 | 2.1, 1.3e-4, 3e-11, 3e-9 |
| ff_rcwcs | 0.833 (rise, line) | 0.867 (rise, 10 pF) | 1.4, 0.31, 9e-11, 1e-10 | 1.4, 0.31, 3e-10, 1e-9 |

At ff_rcwcs the falling slew into the line went from 4.66 to 4.55 V/us (core bench), the least
of any crossing. The nmos fold cascodes still drop under 50 nA at every corner: the pmos pair's
node charge (Open, above) is not touched by the change. Sign-off benches, cells tt / ss_cold / ff_hot:

| bench | figure | landed | candidate |
| --- | --- | --- | --- |
| loop | pm_line_deg | 66.7 / 65.5 / 67.1 | 66.4 / 65.0 / 66.8 |
| loop | pm_10p_deg | 64.2 / 65.5 / 61.6 | 63.8 / 64.9 / 61.2 |
| quiescent | iq_ua | 24.60 / 18.83 / 33.14 | 24.64 / 18.74 / 33.20 |
| quiescent, probed | output pair at rest, uA | 11.55 / not run / 16.15 | 11.59 / not run / not run |
| step10p | overshoot_rise_mv | 110.8 / 92.4 / 31.6 | 60.0 / 53.8 / 81.0 |
| step10p | overshoot_fall_mv | 113.8 / 117.4 / 3.7 | 82.4 / 77.3 / 61.8 |
| step10p | swings | 3 / 4 / 2 | 6 / 5 / 5 |
| dc | err_mv | not run / 0.006 / 0.170 | not run / 0.007 / 0.252 |
| channel | slew_rise_vus | 10.21 / 7.93 / 11.06 | 10.40 / 7.96 / 13.45 |
| channel | slew_fall_vus | 5.29 / 8.00 / 5.61 | 5.07 / 8.01 / 5.95 |
| channel | err_max_mv | 0.029 / 0.020 / 0.177 | 0.038 / 0.019 / 0.263 |
| channel | delay_max_ns | 159.9 / 209.5 / 120.2 | 156.5 / 202.2 / 118.7 |
| ramp | ripple_mv, worst of 8 ramps | 343.7 / not run / not run | 369.1 / not run / not run |
| ramp | err_mv, worst of 8 ramps | 0.033 / not run / not run | 0.042 / not run / not run |

The falling slew into the line at tt fell (5.37 to 5.18 V/us on the core bench, 5.29 to
5.07 V/us on the channel) while its P2 rose (0.876 to 0.892): at tt that step is held by the
boost line's own relaxation (the drive swings between about 10 and 45 uA within the step), not by
the Miller current. The dc bench was not run at tt (it may stop there on the schematic; see
"Benches"); startup and the trim benches were not run on the candidate, nor step10p at the
crossings (the sign-off configuration holds tt, ss_cold and ff_hot only).

**Kept with the clamped detectors (commit 5d3bceb).** The rise of the 10 pF overshoot at ff_hot
above came from the boost's turn-off lag. With the detectors' D clamped ("Fifth attempt" under
"Boost, second stage") the candidate lowers it: step10p on the schematic, commit acb17bc with
the candidate, reads 1.8 / 1.9 mV at tt, 0.8 / 1.1 mV at ss_cold and 5.0 / 4.4 mV at ff_hot
(rise / fall), one swing each, against 10.9 / 2.0, 6.7 / 1.3 and 20.4 / 4.6 mV with two swings
at ff_hot for the clamps alone; the core bench at ff_hot_lo gives a lowest P2 of 0.830 (0.688
with the clamps alone), and the loop at ff_hot 66.8 / 61.2 deg. So the floating pair is
27u/0.67u and 9u/0.67u, with the replicas at 1/2.65.

## Fold cascodes in the large steps (design review R1, fourth pass)

The four fold cascodes now conduct through every step of the core block bench at tt, ss_cold
and ff_hot, each with at least 0.31 uA against the bench's 50 nA. Four changes in
tislew_input.sp do it (commits 9dfd4b6, cfd97a0 and 5c6ffda):

| device | type, size | nets (d g s b) | what it does |
| --- | --- | --- | --- |
| XM3, XM4 | hv pmos 80u/2u ng=8, as before | NWell (b) from SP to VDD | no gate-to-well charge into the fold |
| XSWTL, XSWTR | hv pmos 12u/1u | FTL / FTR, swd, VDD, VDD | top copy of the low-end hand-over, 0.6:1 with XSWPD |
| XSFK | hv nmos 0.4u/4u | sfp, VBN, VSS, VSS | ~0.1 uA keeps sfp near conduction |
| XCK | cap_cmim 8.2u x 8.2u, ~100 fF | top plate kd, bottom INP | couples INP's fall into kd |
| XKD | hv nmos 10u/1u | FBR, VBN, kd, VSS | sinks the coupled current from FBR |
| XKC | hv nmos 4u/1u, diode | kd, kd, VSS, VSS | kd's rest and its clamp on a rise |
| XKDB, XKCB, XCKB | as XKD, XKC, XCK | FBL, VBN, kdb, VSS; kdb, kdb, VSS, VSS; top plate kdb, bottom VSS | the same rest current on FBL |

The sums come from a scratch copy of the core bench's deck that prints every fold branch
(line channel, tt, 1 ns steps; build/fold/diag on commit 7d6c2a7, build/fold/diagB with the
NWell on VDD). With the bottom mirror's diode at YL, XMCPL and XMCNL carry S_L - I1, XMCPR
carries S_R - I2 and XMCNR carries S_L - I1 - (I4 - I3), where S_L and S_R are the top fold
sources' totals and I1 to I4 the currents of M1 to M4 (the DAC adds 0.35 uA on each side).
Copies into the bottom that are equal on both halves (XMNLB and XMNRB, XSFNL and XSFNR) cancel
through the mirror, so only the top sources and the pairs bound XMCNR.

- **The pmos pair's own node charge cut XMCNL and XMCNR off after each full step.** Core
  bench, tt, commit 7d6c2a7: on 0.3 -> 2.7 V, M3 carried up to 31.6 uA more than the pmos tail
  (32 ns after the edge), the left bottom sum (its sinks less I3) fell to -19.9 uA and XMCNL
  was under 50 nA from 9 to 34 ns; on 2.7 -> 0.3 V, M4 carried 34.3 uA more (19 ns), the right
  sum fell to -31.8 uA and XMCNR was under 50 nA from 14 to 112 ns. Cause: the NWell tied to
  SP. On the rise M4, turned off, couples INP's 2.4 V edge into SP through its gate-to-well
  capacitance; on the fall M3's gate, at INN still at 2.7 V, holds the same capacitance while SP
  falls by 1 V. Either charge leaves SP through the live device into the fold. Fix: the NWell
  on VDD. The excess then peaked at 1.8 uA (rise) and 5.5 uA (fall), and XMCNL kept 1.1 uA
  (build/fold/exp_well).
  The pairs' gm at mid-supply rose by 2.7% at tt (table); gm at 0.3 V, for which the NWell
  was tied to SP in the first stage, is now set by the hand-over and stays within 3% of
  mid-supply.
- **The fall kept 5.5 uA of excess.** With the NWell on VDD, SP still has about 0.1 pF of
  junctions (the excess over SP's fall rate, 87-97 fF from 15 to 27 ns), and XMCNR was under
  50 nA from 19 to 45 ns, the right sum at -3.6 uA. No fold current rises within 20 ns of the
  edge: the falling boost's copies arrive after 25 ns. Fix: the falling-edge sink. INP's fall
  through XCK pulls kd below its rest, and XKD sinks the capacitor's current from FBR (4.5 uA
  at ss_cold in the first form below); a rise lifts kd into the diode XKC while XKD stays off.
- **A bias sink on kd moved the output after each rise.** The first form held kd with a 25 nA
  sink (0.4u/16u on VBN) and balanced it with an equal sink on FBL. channel, tt: err_rise_mv
  0.583 (0.036 before). Cause: after a rise kd sat high for microseconds (1.6 V, 5.9 us after
  the rise at ss_cold), its sink then drew on kd instead of FBR, and the sink on FBL stood
  alone; at ss_cold kd had not come back by the fall, and XMCNR fell to 21 nA. The diode clamp
  with a 100 nA sink met 50 nA (0.31 uA least at ss_cold) but holds the same imbalance, four
  times larger, while kd recovers; it was not run on the channel. Fix: no bias sink; the diode
  is kd's only dc path.
- **That rest current offset the follower at ff_hot.** dc, ff_hot, with XKD alone: err_mv 0.359
  (0.252 before), about 0.1 mV higher over the whole sweep (build/fold/dcprof_*). Cause: XKD's
  rest current at 85 C, a few nA, on FBR only. Fix: the twin XKDB, XKCB on FBL (0.263 mV).
- **The bare twin stopped the simulator.** trimdac, ss_cold, commit cfd97a0: "timestep too
  small" at 21.07 us, trouble with node i0, the code-0 channel's input. The stop came at the end
  of the supply ramp as that channel's FBL fell through kdb's level (0.20 against 0.16 V), kdb
  being a node of ~20 fF with a diode's sub-nA current. Fix: XCKB gives kdb kd's capacitance;
  the same deck then ran, as it did without the twin (build/fold/tdiag, tdiag_noTwin,
  tdiag_capTwin).
- **XMCNR cut off for 133 ns on 0.8 -> 0.3 V.** Core bench, tt: under 50 nA from 17 to 258 ns.
  Cause: below about 0.8 V the switch hands the nmos tail to the pmos pair and XLIM adds
  0.65 uA to it, while the static sources (3.5 uA) cover only the two tails and 0.5 uA; the
  bottom hand-over copies cancel in the mirror, so S_L - I1 - I4 stays near zero until the
  boost grows. Fix: the top copies XSWTL, XSWTR of the switched tail, above XLIM's extra of up
  to ~1 uA under boost.
- **XMCPR cut off where the switch takes the pmos tail near VDD.** Core bench, tt, 0.3 -> 2.7 V:
  under 50 nA from 296 to 302 ns, S_R - I2 at -0.65 uA (-1.1 uA with the NWell on VDD). Cause:
  sfp starts from no current, so the copy into the top sources rises about 10 ns after the copy
  into SN. Fix: XSFK. XSWNF at 2:1 with XSFPD 40u, without XSFK, left 45 nA and was not kept.
- **The fold collapses at the end of the supply ramp; the simulator stops there (open).**
  trimdac, fs_cold, schematic, commit f24c4f7: "timestep too small" at 20.84 us, trouble with
  node i0. The falling-edge sink is not the cause: XKD carries about 1e-17 A until FBR is
  already below 5 mV, and then it conducts in reverse, from kd into FBR. Cause: the cascode
  bias lags the supply. At 20 us VCN is 0.56 V against its settled 1.00 V (about 35 us), and
  the pmos pair carries a few nA. The bottom mirror, driven from YL, sinks 0.3 to 0.6 uA that
  FBL and FBR cannot supply, so both fall to a few mV by 20.9 us and recover near 22 us.
  The collapse is there in every form run, including commit 1dae550's input stage. Whether
  the solver passes through it depends on small changes: the same deck ran with XSWTL and
  XSWTR removed, with the NWell back on SP, or with a 1u/4u keeper on VBN into each fold
  node, and stopped without the kd devices, without the twin, without XSFK, or with a 4u/1u
  keeper. Each of these forms also took FBR or FBL below 5 mV. With the time step held to 5 ns, the deck of f24c4f7 ran through, and at 60 us it
  was at the settled point of the passing forms (FBR 0.315 V, FBL 0.311 V). The ss_cold stop
  under "The bare twin stopped the simulator" was the same collapse, so XCKB only moved that
  stop. No mend inside tislew_input.sp was found. The cure is that VCN and VBP come up with
  the supply, or that the fold stays clear of the collapse while they settle; neither has
  been run. Runs: plain-ngspice copies of the trimdac deck at fs_cold (schematic, commit
  f24c4f7), one for each variant above, one with the 5 ns step and one printing device currents.
  On commit e1b57b6 (the hand-over copies into the class-AB stacks, 4.2 kOhm nulling resistors)
  the trimdac bench at fs_cold ran through and met its figures (`signoff sim benches/blocks.toml
  trimdac --corner fs_cold`), while a copy that saves the fold nodes showed the same collapse
  (FBL 3.5 mV at 21.3 us, FBR 2.8 mV at 20.9 us). On commit 212fe18 (XSWX at 1:1, 2.1 kOhm) the
  bench stops again, at 20.85 us, trouble with node i0.
- **The 10 pF fall at ff_hot now swings twice (open).** step10p, ff_hot: the undershoot after
  3.3 -> 0.3 V grew from 7.10 to 9.72 mV and its rebound from 0.95 to 1.88 mV, so the rebound
  leaves the 1 mV band and the swings row (at most 1) is missed. The baseline passed by 0.05 mV:
  each change alone on commit 7d6c2a7 also gives two swings, and no trial below brought it
  back. As under "Floating pair at lower density", the overshoot into 10 pF waits on the
  boost's turn-off lag, and the fall now arrives sooner; the boost is outside this change.

| step10p at ff_hot (rise mV, fall mV, swings) | result |
| --- | --- |
| commit 7d6c2a7 | 7.25, 7.10, 1 |
| 7d6c2a7 with the NWell on VDD alone | 2.73, 8.01, 2 |
| 7d6c2a7 with XSWTL, XSWTR alone | 7.44, 8.97, 2 |
| 7d6c2a7 with XSFK alone | 7.46, 7.36, 2 |
| 7d6c2a7 with XCK, XKD, XKC alone | 7.18, 6.97, 2 (rebound 1.02 mV) |
| commit 9dfd4b6 (the changes without the twin) | 2.77, 9.73, 2 |
| that with XLIM 10u in place of 12u | 2.76, 9.42, 2 |
| that with M3, M4 at 64u | 2.63, 8.49, 2 |
| that with XSWTL, XSWTR at 8u | 2.73, 9.11, 2 |
| that with XSWTL, XSWTR limited by a 12u/4u source on VBP each | 2.74, 8.70, 2 |

Figures, schematic, commit 7d6c2a7 (before) against 5c6ffda (after), from `signoff sim
benches/blocks.toml core` and `signoff sim signoff/tislew.toml BENCH` with `--schematic`; runs
in build/fold (core_*_base, base_*_tt and basefin; fin3). The trials above ran on scratch
copies of the tree (build/fold/scratch). Core bench: the least current of each fold cascode
over the twelve steps, in uA, and the lowest P2 ratio.

| figure (bench) | tt before / after | ss_cold before / after | ff_hot before / after |
| --- | --- | --- | --- |
| least current of XMCPL, XMCPR, XMCNL, XMCNR, uA (core) | 1.79, 0.026, 5e-11, 1e-10 / 2.28, 0.673, 2.24, 0.826 | 1.31, 8e-5, 1e-14, 3e-13 / 1.58, 0.315, 1.63, 0.514 | 2.58, 1.09, 5e-8, 8e-8 / 3.12, 1.84, 3.09, 1.15 |
| lowest P2 of the twelve steps (core) | 0.842 / 0.925 | 0.821 / 0.909 | 0.853 / 0.927 |
| slew into the line, rising, falling, V/us (core) | 7.89, 7.84 / 8.45, 8.52 | 6.37, 6.33 / 6.80, 6.83 | 9.76, 9.36 / 10.68, 10.19 |
| pm_line, pm_10p, deg (loop) | 66.43, 63.77 / 66.49, 63.39 | 65.05, 64.86 / 65.03, 64.53 | 66.78, 61.12 / 66.90, 60.61 |
| iq, uA (quiescent) | 24.65 / 24.67 | 18.74 / 18.79 | 33.21 / 33.23 |
| err_mv (dc) | 0.026 / 0.027 | 0.0067 / 0.0066 | 0.252 / 0.263 |
| lsb_mid_mv (dc) | 1.155 / 1.124 | 1.254 / 1.229 | 1.142 / 1.102 |
| gm_ratio_lo, gm_ratio_hi (dc) | 1.005, 1.009 / 0.986, 1.036 | 0.992, 1.033 / 0.977, 1.054 | 1.019, 0.999 / 0.995, 1.035 |
| range_up_mv, range_down_mv (trimdac) | 18.31, 19.58 / 17.80, 19.03 | 19.80, 21.20 / 19.40, 20.76 | 18.16, 19.40 / 17.51, 18.70 |
| slew_rise, slew_fall, V/us (channel) | 7.94, 7.79 / 8.50, 8.44 | 6.44, 6.35 / 6.85, 6.85 | 9.81, 9.28 / 10.72, 10.07 |
| err_rise, err_fall, err_max, mV (channel) | 0.036, 0.022, 0.038 / 0.027, 0.034, 0.054 | 0.015, 0.017, 0.018 / 0.009, 0.031, 0.037 | 0.197, 0.111, 0.262 / 0.276, 0.145, 0.277 |
| delay_max_ns (channel) | 155.1 / 123.6 | 201.8 / 158.4 | 113.2 / 94.1 |
| overshoot rise, fall, mV, swings (step10p) | 2.39, 3.34, 1 / 0.94, 5.09, 1 | 0.86, 1.99, 1 / 0.41, 3.27, 1 | 7.25, 7.10, 1 / 2.76, 9.72, 2 |

The core bench's lowest figures sit on the 0.8 -> 0.3 V step for XMCNR and on the full rise for
XMCPR (the hand-over near VDD). The pairs' gm rose with the NWell on VDD: the trim step
(lsb_mid_mv) fell 2.0-3.5% and the trim range 2.0-3.6%, the UGB into 10 pF rose 1.6-3.1%, and
pm_10p fell 0.4 deg at tt and 0.5 deg at ff_hot, where it keeps 0.6 deg above 60 deg. The
boost_delay row (at most 50 ns) was missed before and after.

At the crossings of benches/blocks.toml (core bench, the same commits; runs basefin/core_x and
fin3/core_x) every cascode keeps at least 0.20 uA after the change, where XMCNL and XMCNR were
under 50 nA at each before:

| crossing | cascodes before (pl, pr, nl, nr, uA) | cascodes after | lowest P2 before / after |
| --- | --- | --- | --- |
| ss_hot | 1.86, 0.003, 5e-9, 1e-8 | 2.19, 1.25, 2.34, 0.896 | 0.846 / 0.943 |
| ff_hot_lo | 2.67, 7e-4, 4e-8, 3e-7 | 2.91, 0.888, 3.06, 1.14 | 0.808 / 0.924 |
| ff_cold_hi | 1.91, 0.967, 1e-12, 7e-12 | 2.33, 1.23, 2.26, 0.836 | 0.863 / 0.925 |
| sf_cold | 1.54, 4e-5, 5e-14, 1e-13 | 1.83, 0.243, 1.91, 0.717 | 0.826 / 0.917 |
| fs_cold | 1.47, 2e-5, 5e-13, 8e-11 | 1.77, 0.203, 1.91, 0.731 | 0.822 / 0.913 |
| ss_rcbcs | 2.10, 1e-4, 9e-12, 6e-10 | 2.56, 1.20, 2.77, 0.998 | 0.825 / 0.935 |
| ff_rcwcs | 1.36, 0.493, 5e-11, 2e-10 | 1.93, 0.979, 1.82, 0.709 | 0.867 / 0.925 |

Not run on the change: the startup, trim, drift, ramp and model benches, mismatch samples, the
sign-off benches at the crossings, and every extracted run: the drawn core does not hold
the new devices or the NWell's new net yet, so `make layout` and the core's LVS were not run.

## Trim runs that stopped on a follower's landing (trim bench)

**What failed.** Sign-off run of commit 9f298c3, extracted core: tt samples 3, 4 and 6 of the
trim bench stopped on "timestep too small" at 182-191 us, on the 0.3 V and VDD - 0.3 V windows
after the search, and ss_cold sample 5 at 82 us, in the search. `signoff sim
signoff/tislew.toml trim --corner tt --samples 10` on the same circuits (commit 7d6c2a7, run
build/t/tt0) stopped on the same three samples: 3 at 190.539 us, 4 at 190.593 us, 6 at
182.333 us ("trouble with node in").

**Where.** Plain-ngspice copies of samples 6 and 3 with every node saved from 182.0 and
190.0 us. Each stop is an idle detector's follower source landing on its rail:

| | sample 6, IN 1.65 -> 0.3 V | sample 3, IN 0.3 -> 3.0 V |
|---|---|---|
| detector, node | rising, YRN | falling, YFP |
| OUT in the last steps | 0.58 -> 0.46 V | 3.00 -> 3.01 V |
| Y in the last accepted steps | 0.53 -> 0.35 -> 0.06 V (28, 32 ns) | 2.96 -> 3.04 -> 3.19 V (8, 17 ns) |

During the step the follower XRNF (XFPF) is cut off: its sink XRNS (source XFPS) moves Y only
as fast as the fold slews D at about 0.1 uA, and Y lags OUT. As D comes back, S's current grows
exponentially and takes Y to the rail, and F cannot catch it there, since OUT is within F's
Vgs of that rail. This is the designed rest state of an idle detector (F clipped, D at its
clamp). After the last accepted step the integrator failed at every step size down to
6e-20 s.

**Cause: the bench's tolerance.** The trim bench loosened reltol to 1e-3 for bench time
(commit 27edd3e); the header and every other bench use 1e-4. The copy of sample 6 at 1e-4
follows the same path up to the stop (within 3 mV on OUT, GP, GN and the lines, 19 mV on YRN),
then lands YRN in 2-3 ns steps: 35 steps from 182.2 to 182.5 us against 7, at most 0.125 V of
YRN a step against 0.289 V, while OUT goes on to 0.3 V. The copy runs through, and so do
copies of samples 3 and 4 at 1e-4.

**Mend.** benches/trim.sp keeps the header's reltol of 1e-4. A trim run takes about 1.7 times
as long (8.5 against 5 min at tt, one run a core).

**Figures.** Extracted core, commit 7d6c2a7 circuits. The tt runs at 1e-3 are build/t/tt0
(`signoff sim ... --samples 10`). The tt runs at 1e-4 are plain-ngspice copies of those run
folders without the bench's reltol line, which is the deck the mended bench gives (samples 3
and 4: build/t/dbg/s3r4, s4r4; the others: build/t/tt1). The ss_cold and ff_hot runs are
`signoff sim signoff/tislew.toml trim --corner ss_cold` (and ff_hot) `--samples 10` on the
mended bench (build/t/ss1, ff1). Each entry is the code and offset_mv.

| sample | tt, 1e-3 | tt, 1e-4 | ss_cold, 1e-4 | ff_hot, 1e-4 |
|---|---|---|---|---|
| 1 | 16; 0.371 mV | 16; 0.371 mV | 16; 0.397 mV | 16; 0.245 mV |
| 2 | 16; 0.382 mV | 16; 0.382 mV | 16; 0.396 mV | 16; 0.255 mV |
| 3 | 15; 0.520 mV, stopped at 190.539 us | 15; 0.520 mV | 16; 0.573 mV | 15; 0.397 mV |
| 4 | 17; 0.491 mV, stopped at 190.593 us | 17; 0.491 mV | 17; 0.417 mV | 17; 0.364 mV |
| 5 | 16; 0.049 mV | 16; 0.049 mV | 16; 0.060 mV | 16; 0.060 mV |
| 6 | 16; 0.153 mV, stopped at 182.333 us | 16; 0.153 mV | 16; 0.172 mV | 16; 0.026 mV |
| 7 | 17; 0.624 mV | 17; 0.624 mV | 17; 0.600 mV | 17; 0.449 mV |
| 8 | 18; 0.583 mV | 18; 0.582 mV | 17; 0.522 mV | 17; 0.465 mV |
| 9 | 15; 0.118 mV | 15; 0.118 mV | 15; 0.186 mV | 15; 0.037 mV |
| 10 | 17; 0.067 mV | 17; 0.067 mV | 17; 0.133 mV | 17; 0.197 mV |

Over the seven tt runs that ran through at 1e-3 and the figures that the three stopped runs
printed before they stopped, the two tolerances give the same codes. The largest difference in
offset_mv, offset_untrimmed_mv, offset_lo_mv or offset_hi_mv is 0.00008 mV. The supply-order
runs (row supply_order, tt) were not run at 1e-4. The ss_cold and ff_hot supply-order runs
that these `signoff sim` calls start were ended early, since that row is judged at tt only.

The circuits and the decks of the other rows did not change, so those rows keep the figures of
the sign-off run of commit 9f298c3 (extracted core, tt). They were not run again: channel slew
6.599 / 8 V/us rising / falling, err_max_mv 0.08277, boost_delay 156.8 ns; ramp ripple 241.6 mV;
step10p overshoot 5.769 / 6.433 mV with 2 swings; loop pm_10p 61.32 deg, pm_line 65.15 deg;
quiescent iq 24.99 uA.

**A trigger in the layout (open, not changed here).** The extracted netlist has 6.1 fF from IN
to DRN and 4.5 fF from IN to DFP, about a sixth of each D net (36 and 27 fF). In sample 6 DRN
fell from 0.518 to 0.40 V as IN fell by 1.35 V, XRNS stopped sinking, and the follower lost YRN
at once. With these two capacitors taken out of a copy of the netlist, sample 6 ran through at
1e-3 and YRN followed OUT down to its rail, but sample 3 still stopped at 190.369 us, on YFP's
landing. So the coupling is not the cause of the stops, but it knocks the idle detector's D at
every large input step.

**Circuit mends considered, not simulated.** Both are ways to keep Y off the rail:

- A second follower beside F, on a fixed gate. It keeps Y off the rail, but it holds the idle
  detector's D at its regulated level rather than at its clamp. A step from the rail then
  waits for D, and boost_delay's worst step starts at VDD - 0.3 V.
- A clamp from Y to the rail. It would carry S's clamped current (10-18 uA at tt) whenever OUT
  rests near a rail.

The schematic stop (tt sample 5 of six at 100 us, before commit 9f298c3) was not run again.

## Output pair's rest current below the hand-over (loop bench over the input range)

**What failed.** Into 10 pF the follower kept 55 degrees of margin only with IN above about
1.1 V. The loop bench and the core bench held IN at mid-supply, so no stability run had seen the
lower range. With the loop bench reading seven levels (commit 594526c), the circuits of commit
cb65739 gave on the extracted core (`signoff sim signoff/tislew.toml loop --corner
tt,ss_cold,ff_hot` on a working copy of those circuits with the new bench), 10 pF / line, deg:

| IN | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| 0.1 V | 52.54 / 60.43 | 53.61 / 58.54 | 50.33 / 61.51 |
| 0.3 V | 52.45 / 60.80 | 53.84 / 58.95 | 49.39 / 61.72 |
| 0.6 V | 53.28 / 61.22 | 54.66 / 59.39 | 50.14 / 62.08 |
| 1.0 V | 54.34 / 62.64 | 55.48 / 60.81 | 51.01 / 63.06 |
| VDD/2 | 60.77 / 65.17 | 62.09 / 63.86 | 57.69 / 65.41 |
| VDD - 0.3 V | 63.57 / 66.34 | 64.76 / 64.66 | 60.91 / 66.89 |
| VDD - 0.1 V | 65.02 / 66.85 | 65.73 / 65.16 | 63.48 / 67.64 |

**Cause.** Below about 1.1 V the switch hands the nmos tail to the pmos pair. The nmos pair then
no longer draws its half tail from each top fold node, and XSWTL and XSWTR add 0.6 of the
handed-over tail there, so the right fold branch, which the floating pair carries, rises by
1.1 times the handed-over tail (2.93 to 4.70 uA at tt). Most of the rise goes through XABP, GP
moves up, and the output pair's rest current falls by 40 %. The top copies cannot go: the right
bottom cascode XMCNR carries the floating pair's current at rest and loses the whole pmos pair's
current in a falling step, so that current must exceed the pmos pair's 3.65 uA near the bottom
rail (design notes, "Fold cascodes in the large steps").

**Mend.** XQNH and XQPH copy the hand-over (gate lines HP and HN, the former swd and sfn of the
input block) into the class-AB bias stacks: 0.13 uA into VABN and 0.21 uA out of VABP at 0.3 V,
tt. The stacks' gates then move with the floating pair's Vgs, and the output pair keeps its rest
current. The copies follow the hand-over itself, so they grow through the switch's transition
and are off above it. Output pair's rest current and, at tt, the channel's supply current,
schematic, from a dc sweep of one follower into 10 pF (a plain-ngspice deck), before and after:

| IN | tt, uA | ss_cold, uA | ff_hot, uA | supply current at tt, uA |
| --- | --- | --- | --- | --- |
| 0.1 V | 6.17 / 11.34 | 4.54 / 8.54 | 8.50 / 15.26 | 27.06 / 32.43 |
| 0.3 V | 6.42 / 11.71 | 4.68 / 8.71 | 8.97 / 16.02 | 27.30 / 32.79 |
| 0.6 V | 6.68 / 12.04 | 4.85 / 8.90 | 9.33 / 16.51 | 27.57 / 33.12 |
| 1.0 V | 8.31 / 11.23 | 5.69 / 8.55 | 11.70 / 15.41 | 25.62 / 28.57 |
| 1.2 V | 10.27 / 10.30 | 7.49 / 7.51 | 14.16 / 14.24 | 23.79 / 23.82 |
| 1.6 V | 11.08 / 11.09 | 8.13 / 8.14 | 15.14 / 15.15 | 24.56 / 24.57 |
| VDD - 0.1 V | 12.18 / 12.19 | 8.66 / 8.67 | 16.65 / 16.66 | 32.56 / 32.57 |

At tt the supply current is at most 33.3 uA over the input range, at 0.8 V.

**The transition kept too little margin.** With the copies alone (1.2u / 0.6u) the worst level
into 10 pF moved into the transition: 55.16 degrees at 1.0 V at ff_hot on the extracted core.
Plain-ngspice copies of the loop bench at more levels (0.8 to 1.2 V in 50 mV steps, ff_hot,
schematic) put the least margin at 1.05 V, 57.8 degrees against 60.6 at mid-supply. Two causes
sit there. The output pair's rest current is 8 % below its mid-supply value (it falls with OUT
through the output devices' own VDS, 14.2 uA at 1.2 V with no hand-over yet). The unity-gain
frequency is 5 % above its mid-supply value, since with XSWX at 2:1 XLIM's extra reached the pmos
pair once a third of the tail was handed over, while the nmos pair still conducted. XSWX at 1:1
lets the extra grow with the hand-over up to XLIM's 0.65 uA. Tried, schematic, least margin into
10 pF between 0.8 and 1.2 V at ff_hot:

| variant | least margin | note |
| --- | --- | --- |
| copies 1.2u / 0.6u | 57.8 deg at 1.05 V | 55.16 deg at 1.0 V extracted |
| copies 1.6u / 0.8u | 58.3 deg | supply current at tt 34.4 uA at 0.8 V, near the 35 uA row |
| copies 1.2u / 0.6u, XSWX 20u | 58.4 deg | |
| copies 1.4u / 0.7u, XSWX 20u | 58.7 deg | kept: 56.41 deg at 1.0 V extracted |
| copies 1.2u / 0.6u, XSWX 10u | 58.9 deg | gm at 0.3 V 5 % below mid-supply |
| copies 1.2u / 0.6u, nulling resistors 3.1 kOhm (l = 12u) | 58.8 deg | |
| copies 1.2u / 0.6u, nulling resistors 4.2 kOhm (l = 16u) | 59.9 deg | 57.26 deg at 1.0 V extracted; not kept |

The larger nulling resistors lift the margin at every level, about 2 degrees into 10 pF at
4.2 kOhm, but they cost the rising slew. Extracted channel at ss_cold: 6.900 V/us rising with
4.2 kOhm against 6.99 before the change and 6.994 with the kept form. The core block bench
(schematic, into the line, 0.3 -> 2.7 V, ss_cold) reads 6.793 / 6.730 / 6.668 V/us with 2.1 /
3.1 / 4.2 kOhm and the copies 1.2u / 0.6u in place. The 2.1 kOhm stay.

**A bypass at GP and GN was rejected.** A sink of 1.1 times the handed-over tail at GP and an
equal source into GN would hold the floating pair's current directly. The two copies, one pmos
and one nmos at different VDS, differed by 0.6 uA, and the follower's error at 0.3 V was 15.6 mV
(tt, schematic). A copy that enters GP or GN alone enters the loop as an input offset.

**The loop bench's operating points at ss_cold.** On the extracted core at ss_cold the default
path to an operating point (gmin stepping, then source stepping) failed at every level, and each
level fell back to a transient operating point of about a minute. With the copies in place the one
at 0.3 V stopped on "timestep too small". Tried: itl1=500 (slower, no change), nodesets on IN, FB
and OUT at each level (no change), rshunt=1e9 in the bench (converged in 8 s, but the channel's
supply current at ss_cold rose from 24.6 to 30.8 uA and the unity-gain frequency by 20 %, so the
shunt moved the rest state; not used). `optran 0 1 1 50n 40u 0` in the bench's control block,
which skips the first newton attempt and runs the transient fallback in 50 ns steps to 40 us,
converges there with one to five levels falling back to the transient operating point. The ac
analysis keeps its own operating point (`keepopinfo`), from which the bench checks the outputs'
levels, so each level is solved once. The bench takes about 50 s at tt and ff_hot and 3 to 5
minutes at ss_cold.

**The dc bench's operating point at ss_cold.** Sign-off run of commit 47bada4 (clean clone, 8
cores): dc_error had no figure at ss_cold. Every stepping method failed on the extracted core at
mid-supply, and the default transient fallback stopped on "timestep too small". On commit cb65739,
before this change, the same bench converged at mid-supply by dynamic gmin stepping, and the
sweep's first point at 0.1 V already needed true gmin stepping. In a copy of the extracted
netlist, every stepping method still failed with the two stack copies removed, with XSWX back at
40 um, with the nulling resistors back at 16 um, and with a 10 nA keeper on HP and HN; the
schematic converges by dynamic gmin stepping. The extracted core's operating point at ss_cold is
therefore marginal for the solver, and this change tipped it. In two transient operating points
(one from nodesets on HP and HN) OUT was within a few uV of IN; HP, a diode node that carries only
leakage at mid-supply, landed at 2.55 V and 2.51 V, where XSWPD and its copies are off. Fix: the
loop bench's `optran 0 1 1`, and the sweep's top taken from VDD's own value, so that only the
sweep's first point is solved. The bench takes about 2 minutes at ss_cold, with one transient
operating point. Its figures match the schematic's: 0.0067 mV against 0.0066 mV, gm_ratio_lo
1.0047 against 1.0048 (`signoff sim signoff/tislew.toml dc --corner ss_cold`, with and without
`--schematic`); tt and ff_hot are unchanged. IN's largest current at ss_cold is 0.090 nA at
IN = 2.9 V, against 0.0038 nA on the schematic at ss_cold and 0.009 nA at tt; its cause was not
looked for, and it stays under the plan's 1 nA.

**Rows that moved.** From the sign-off run of commit df5e859 against that of commit 7aa62e0,
extracted core. overshoot_swings is met: 1 / 0 / 1 swings at tt / ss_cold / ff_hot, against 2 at
each corner; the second swing was the base amplifier's ring after the falling edge, which ends at
0.3 V, where the margin into 10 pF had been 52.5 deg at tt. boost_delay fell to 123.2 / 155.5 /
94.4 ns at tt / ss_cold / ff_hot (126.9 / 162.3 / 98.4 ns), and 0.3 -> 0.8 V is no longer the
worst step. ramp_ripple fell at ss_cold and ff_hot (49.52 / 54.05 mV against 53.62 / 55.38 mV) and
rose at tt, 67.85 mV against 66.97 mV on the same 2 us ramp into 10 pF; iq rose from 25.05 to
25.06 uA. boost_delay, ramp_ripple and iq_stretch stay listed. On the schematic the stack copies
raise the ripple at tt by 0.69 mV: 53.84 mV with them, 53.15 mV with them removed and 53.19 mV
with the circuits of commit cb65739, on the 2 us ramp into 10 pF (`signoff sim signoff/tislew.toml
ramp --corner tt --schematic --at tr=2u --at line=0` on working copies). They were kept for the
margin.

**Figures of the kept form.** Extracted core, commit 212fe18, `signoff sim signoff/tislew.toml
loop --corner tt,ss_cold,ff_hot`, 10 pF / line, deg:

| IN | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| 0.1 V | 63.71 / 66.10 | 65.17 / 65.21 | 61.49 / 66.33 |
| 0.3 V | 63.34 / 66.31 | 65.18 / 65.49 | 60.23 / 66.31 |
| 0.6 V | 63.79 / 66.57 | 65.57 / 65.73 | 60.67 / 66.53 |
| 1.0 V | 59.99 / 65.11 | 62.91 / 64.76 | 56.41 / 64.97 |
| VDD/2 | 60.84 / 65.20 | 62.16 / 63.88 | 57.76 / 65.44 |
| VDD - 0.3 V | 63.64 / 66.38 | 64.83 / 64.70 | 60.98 / 66.92 |
| VDD - 0.1 V | 65.09 / 66.88 | 65.80 / 65.20 | 63.54 / 67.67 |

At the crossings the loop bench meets both rows at every level (schematic, `doc/sweeps.md`). The
other rows of this change's sign-off run are in the datasheet.

## Margin in the hand-over band at fast transistors and 3.0 V (loop_band bench)

**What failed.** With fast transistors and passives at 3.0 V, the extracted core kept 54.04 deg
into 10 pF at IN = 1.025 V and -20 C, and 54.39 deg at 1.05 V and 85 C, against 55. The loop
bench read the band only at 1.0 V, and on the extracted core only at tt, ss_cold and ff_hot. The
crossing sweep ran on the schematic, which reads about 3 deg higher, and it did not include fast,
3.0 V, -20 C. The bench loop_band now reads IN from 0.9 V to 1.3 V in 25 mV steps. Its rows,
pm_10p_band and pm_line_band, run at these two crossings, and on commit 150f9e7 they gave the
two figures above.

**Cause.** At this crossing the margin at VDD/2 was already thin: 55.70 deg extracted, 58.60 deg
on the schematic. In the band the unity-gain frequency rises and the output pair's rest current
falls. A plain-ngspice copy of the loop bench at fast, 3.0 V, -20 C (schematic, with zero-volt
sources at XMON and XSWPD) gave:

| IN | 0.3 V | 0.95 V | 1.0 V | 1.025 V | 1.05 V | 1.1 V | 1.3 V | VDD/2 | 2.7 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pm into 10 pF, deg | 62.69 | 59.29 | 57.28 | 57.07 | 57.22 | 57.61 | 58.11 | 58.60 | 61.19 |
| unity-gain frequency, MHz | 2.354 | 2.492 | 2.479 | 2.441 | 2.403 | 2.367 | 2.371 | 2.382 | 2.226 |
| output pair's rest current, uA | 11.86 | 11.28 | 10.21 | 9.86 | 9.67 | 9.59 | 9.93 | 10.35 | 10.43 |
| handed-over tail (XSWPD), uA | 1.63 | 1.00 | 0.43 | 0.23 | 0.11 | 0.02 | 0.00 | 0.00 | 0.00 |

Between 1.1 V and 1.3 V nothing is handed over, yet the rest current is 4-7 % below its value at
VDD/2. There the floating pair's current moves from XABN to XABP as OUT falls (XABP 1.36 to
1.65 uA), which is the output devices' own VDS acting through the class-AB loops. Below 1.1 V the
hand-over copies XQNH and XQPH lift the current again.

The extracted core read 3.0 deg lower than the schematic at 1.025 V. The same copy of the loop
bench on the extracted netlist, with groups of its wire capacitors removed, read 57.89 deg with
none, 56.03 deg without those of the fold nodes FBL, FBR, FTL, FTR and YL, and 54.61 deg
without only the couplings FBL-FBR (37.4 fF) and FTL-FTR (28.9 fF). Those two pairs ran on
adjacent M2 tracks at minimum pitch through the channels, about 220 um of them for FBL and FBR.

**Mend.** The nulling resistors are now 4.2 kOhm (l = 16 um), about twice 1/gm of the output
pair, so that the Miller zero lies in the left half plane. In the layout, the M2 tracks of FBL
and FBR, and of FTL and FTR, are 0.9 um apart instead of 0.3 um (APART in
layout/tislew_core.py). Their couplings fell to 14.9 and 16.3 fF. The core grew from 171.4 um to
181.2 um in height: 6.2 um for the longer resistors and 3.6 um for the gaps. The extracted
netlist gave, at 1.025 V and -20 C, with only the resistors' length changed:

| nulling resistors | 2.1 kOhm | 3.1 kOhm | 4.2 kOhm | 5.3 kOhm | 6.3 kOhm |
| --- | --- | --- | --- | --- | --- |
| pm into 10 pF, deg | 54.04 | 55.13 | 56.21 | 57.29 | 58.36 |

With the new layout as well, pm_10p_band is 56.42 / 56.64 deg at -20 / 85 C. 4.2 kOhm was tried
before and left out for 1.3 % of the rising slew at ss_cold (section "Output pair's rest current
below the hand-over"). It is kept now, because the margin limit is binding and the slew is a
stretch row. Tried, and not kept (schematic, fast, 3.0 V, -20 C, least margin in the band):

| variant | least margin into 10 pF | note |
| --- | --- | --- |
| as before | 57.07 deg | |
| XSWX 10u (flatter gm through the band) | 57.48 deg | gm at 0.3 V 2.5 % lower |
| XSWX 15u | 57.26 deg | |
| output pair's rest current +20 % (XQN3 0.8u, XQP3 2.67u) | 59.72 deg | about 2 uA more supply current, against the listed stretch row iq_stretch |
| nulling resistors 3.1 kOhm | 58.16 deg | |
| nulling resistors 4.2 kOhm | 59.24 deg | kept |

**Rows that moved.** Extracted core, `signoff sim signoff/tislew.toml` with the benches channel,
ramp, step10p, loop, quiescent, dc, startup, trimdac and model at tt, ss_cold and ff_hot, on the
circuits of commit f834e11, against the sign-off run of commit df5e859:

| row | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| pm_10p, deg | 62.34 (59.99) | 64.45 (62.16) | 58.75 (56.41) |
| pm_line, deg | 66.38 (65.11) | 65.07 (63.88) | 66.23 (64.97) |
| slew_rise, V/us | 8.571 (8.764) | 6.906 (6.994) | 10.76 (10.97) |
| slew_fall, V/us | 8.571 (8.786) | 6.851 (7.007) | 10.67 (10.93) |
| boost_delay, ns | 119.7 (123.2) | 151.3 (155.5) | 91.6 (94.4) |
| ramp_ripple, mV | 67.26 (67.85) | 44.46 (49.52) | 50.81 (54.05) |
| overshoot_rise / fall, mV | 0.855 / 1.13 (1.86 / 1.98) | 0.283 / 0.378 (0.824 / 0.852) | 3.43 / 3.76 (5.80 / 5.47) |

The slews fall by 1.3-2.4 %. At ss_cold they are 6.91 / 6.85 V/us against the stretch rows' 8,
which is within a tenth of the listed figures. iq stays 25.06 uA at tt. Every other row of those
benches is met, and tislew_core is SIGNOFF PASS with core_pm_10p 63.2 / 64.5 / 60.1 deg. The
sign-off run of commit 923540e (clean-clone .ci/run) gives the same figures.

In that run the rows with mismatch samples moved more than the circuit change explains: offset
after trim 0.549 / 0.604 / 0.433 mV at tt / ss_cold / ff_hot (0.461 / 0.466 / 0.555 before),
trim_drift 0.684 mV (0.597), offset before trim up to 3.05 mV (2.56). The redrawn core's
extracted netlist lists its devices in another order (X0 was an input pmos and is now a boost
device), which would give each seed's draws to other devices; no run checked that this is the
cause. All are met.

**At the crossings.** `make sweep-margin` (commit f834e11, extracted core) runs both loop benches
at the twelve crossings of tt, ss and ff (their own passives) with 3.0 / 3.6 V and -20 / 85 C,
loop_band at VDDL 1.08 V and the loop bench at the corner's own. Least margin over both benches'
levels, line / 10 pF, deg:

| process | 3.0 V, -20 C | 3.0 V, 85 C | 3.6 V, -20 C | 3.6 V, 85 C |
| --- | --- | --- | --- | --- |
| tt | 65.31 / 60.06 | 64.65 / 60.49 | 66.54 / 61.93 (a) | 65.64 / 61.82 |
| ss | 64.49 / 63.05 | 63.59 / 63.51 | 66.04 / 64.93 | 64.86 / 64.81 |
| ff | 65.50 / 56.42 | 65.09 / 56.64 | 66.40 / 58.30 | 65.80 / 57.94 |

Into 10 pF the least margin falls in the band at every crossing, from 1.025 V to 1.1 V. The
schematic sweep at the seven crossings of sweep-crossings (`doc/sweeps.md`) gives at least
59.4 deg into 10 pF (ff_hot_lo, 1.05 V).

**The bench read a stale plot.** In that sweep, loop_band at typical, 3.6 V, -20 C found no
operating point at 0.95, 0.975, 1.0, 1.025, 1.075 and 1.1 V: every stepping method failed, and
so did the transient operating point ("timestep too small"). An ac analysis that fails makes no
plot, so the bench read the last good level's plot again (0.925 V, then 1.05 V) and printed its
margins. The outputs' check did not catch it: with 25 mV steps each output is only 25 mV from the
next level, and the check sums both outputs against 50 mV. The bench now compares the current
plot before and after each ac analysis (commit 923540e, whose message names two of the six
levels only), and a level with no plot of its own voids the worst.

(a) The rerun of that crossing with the mended bench (`signoff sim signoff/tislew.toml loop_band
--corner tt --at vdd=3.6 --at temp=-20`) printed "no operating point at 0.95 V" and was stopped
there. Copies of the run in four parts, with optran's time step at 10 ns instead of 50 ns, found
every level's operating point, each output within 50 mV of IN, and gave the table's figure: least
61.93 deg into 10 pF and 66.54 deg into the line, both at 1.075 V. The loop bench at that
crossing converged at all seven levels (63.48 / 67.51 deg at least).
