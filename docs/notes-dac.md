# Design notes: the trim DAC of B2

Circuit: the trim DAC section of `circuits/tislew_input.sp`. Benches: `benches/trimdac.sp`
(LSB and range), `benches/drift.sp` (the trim held from -20 C to 85 C), `benches/trim.sp` (the
search on the transistors). Sweeps outside CI: `make sweep-drift`, `make sweep-trim`, recorded in
`doc/sweeps.md`. Figures are on the schematic, from `signoff sim` runs of commit cebac7a, 2026-12-24.

## Circuit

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

## LSB and range (trimdac bench, schematic, no mismatch)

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

## Drift (drift bench, tt, schematic)

CI's 30 samples: drift per code of distance from code 16 fitted over the samples 0.006 mV
(limit of the plan 0.04 mV); drift sigma 0.049 mV; worst |offset| at 85 C 0.62 mV (sample 27).
The 100-sample sweep is in `doc/sweeps.md`.
