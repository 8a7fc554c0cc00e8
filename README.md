# tislew

tislew is one channel of a large LCD panel's source driver on IHP SG13G2: a 3.3 V rail-to-rail
class-AB output buffer whose input tails are boosted only while the output lags the input (the
input-output time-difference boost: no clock, no enable), trimmed for offset at start-up by a
5-bit successive-approximation search that uses the amplifier itself as its comparator. Its
worth is slew into a loaded data line (five RC sections, 150 pF and 5 kOhm) at very low
quiescent current. Every block is a hand-written SPICE subcircuit on the kit's sg13_hv devices
(sg13_lv on the 1.2 V side of the level shifters), rppd and cap_cmim; the search logic is
synthesisable SystemVerilog that runs inside ngspice through d_cosim.

## Block diagram

```
  VDD 3.0-3.6 V                                                      VDDL 1.08-1.32 V
  +------------------+ VBP VCP VCN VBN (gate lines)
  | B1 tislew_bias   |------+------------------+------------------+
  | beta multiplier, |      |                  |                  |
  | start-up         |      v                  v                  v
  +------------------+ +------------------+ GP,GN +------------------+
  IN ---10k--+-------->| B2 tislew_input  |------>| B4 tislew_output |--+--> OUT ==[5 x 1k/30p]==> FAR
             |         | N+P pairs with   |       | class-AB CS pair,|  |
  VMID -10k--|--+----->| current switch,  |       | floating AB bias,|  +--> FB (tied to OUT at the pad)
             |  |      | folded cascode,  |       | Cc + rppd to     |  |
             |  |      | 5-bit steered    |       | GP and GN        |  |
             |  |      | DAC, TGs         |<- BN, BP ------+         |  |
             |  |      +------------------+                |         |  |
             +--|----->| B3 tislew_boost  |----------------+<--------|--+ OUT
                |      | IN-OUT gap on    |
                |      | gates, current   |
                |      | grows with it,   |     T4..T0 SRCH OPEN  +--------------------+
                |      | capped; off in   |<---- 7 x B5 lsup <----| rtl/tislew_sar.sv  |
                |      | search           |                       |                    |
                +----->| B5 tislew_lsdn   |------ CMP (1.2 V) --->| (d_cosim in benches)|
         OUT --------->| OUT vs VMID      |                       +--------------------+
                       +------------------+
```

B2 + B3 + B4 form `tislew_core`, the block to be drawn. `circuits/tislew.sp` (wiring only)
instantiates the bias, the core, seven up-shifters and one down-shifter.

## Results

All figures are on the schematic (no part is drawn yet), from `signoff run signoff/tislew.toml`
inside `.ci/run` on a clean clone of commit 8b05a6b, 2026-12-24, 8 cores (spec group 705 s).
Clean-clone runs of the later commits ecc6e72 and 839f31b (docs only) and dfd9a82 (the benches'
source model and options moved into shared files, the same netlist) gave the same figures (their
values.csv files are identical byte for byte, and the table below was checked against them). CI time (R10): the whole of `.ci/run` took 12 minutes on ecc6e72
(spec group 711 s); in the run of 839f31b (spec group 661 s, benches run in parallel) each trim
sample took 105-133 s (32 runs), each channel corner 184-197 s, trimdac 19-23 s, and quiescent,
startup, loop, dc and each drift sample 2-9 s (from the run folders' file times). Offset and drift
rows give the worst of ten fixed-seed mismatch samples at each corner. Corners: tt (3.3 V, 27 C),
ss_cold (slow, 3.0 V, -20 C), ff_hot (fast, 3.6 V, 85 C).

| row | limit | tt | ss_cold | ff_hot | view | run | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| iq, VDD current idle at mid-supply | <= 35 uA | 21.2 |  |  | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| slew_rise, near end, 0.3 V to 2.7 V into the line | >= 4 V/us | 7.64 | 9.15 | 5.13 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| slew_fall, near end, 2.7 V to 0.3 V | >= 4 V/us | 7.75 | 7.54 | 6.15 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| track_rise, far end 5 us after the rising step | <= 2 mV | 0.63 | 0.57 | 0.65 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| track_fall, far end 5 us after the falling step | <= 2 mV | 0.70 | 0.59 | 0.79 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| offset at mid-supply after the search, 10 samples a corner | <= 1 mV | 0.67 | 0.52 | 0.71 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| pm_line, follower into the line | >= 55 deg | 67.5 | 65.9 | 68.3 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| pm_10p, follower into 10 pF | >= 55 deg | 64.6 | 65.4 | 62.3 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| dc_error, 0.1 V to VDD - 0.1 V, no mismatch | <= 3 mV | 0.73 | 0.64 | 0.89 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| bias_settle after a 100 us supply ramp | <= 20 us | 0 | 3.3 | 0 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| trim_range_up, balanced point to code 31 | >= 15 mV | 19.5 | 17.2 | 22.2 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| trim_range_down, balanced point to code 0 | >= 15 mV | 19.5 | 17.2 | 22.3 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| function_tt, gray-level pattern after the search | <= 2 mV | 0.73 |  |  | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| function, the same pattern at every corner | <= 2 mV | 0.73 | 0.62 | 0.80 | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| model_agree, model against transistors | <= 15 % |  |  |  | none | none: not built | pending: model not built |
| logic_bench, failed checks around the model | 0 |  |  |  | none | none: not built | pending: bench not built |
| logic_reset, outputs unknown after reset | 0 |  |  |  | none | none: not built | pending: test not built |
| flow_route, flow_setup/hold_slow/fast | 0 violations, >= 0 ns |  |  |  | none | none: not built | pending: flow not built |
| iq_stretch (stretch) | <= 20 uA | 21.2 |  |  | schematic | signoff run, 8b05a6b, 2026-12-24 | missed (stretch) |
| slew_rise_stretch (stretch) | >= 8 V/us |  | 9.15 |  | schematic | signoff run, 8b05a6b, 2026-12-24 | met (stretch) |
| slew_fall_stretch (stretch) | >= 8 V/us |  | 7.54 |  | schematic | signoff run, 8b05a6b, 2026-12-24 | missed (stretch) |
| trim_drift (own row): code found at -20 C, offset at 85 C, 10 samples | <= 1 mV | 0.90 |  |  | schematic | signoff run, 8b05a6b, 2026-12-24 | met |
| supply_order (own row): offset after the search, VDDL 50 us before / after VDD | <= 1 mV | 0.61 / 0.61 |  |  | schematic | signoff run, 8b05a6b, 2026-12-24 | met |

The verdict of that run is SIGNOFF OPEN: every row not met and every part not built stands in
`signoff/pending`, which CI prints. The planted bias start-up fault (tests/faults/) is caught:
it fails bias_settle.

![channel at typical](docs/channel_tt.png)

The gray-level pattern at tt after the start-up search (code 15): IN, OUT at the near end and
the line's far end, drawn by `scripts/plot_channel.py` from the channel run of the same sign-off
run.

## Commands

    make channel-plot      # the whole channel at typical: search, then the gray-level pattern;
                           # writes docs/channel_tt.png
    make test              # what CI runs (.ci/run): unit tests, the pending list, signoff run

One bench at one corner while designing: `make sim BENCH=loop CORNER=ss_cold` (sign-off decks
in `benches/`), or `make block BENCH=lsup CORNER=ls_sf` (block benches in `benches/blocks/`, with
the specification's crossings as corners in `benches/blocks.toml`).

## Tools this project needs

- `signoff`, the project's sign-off: `signoff run signoff/tislew.toml` runs every bench of the
  configuration at the corners of the locked limits, with the fixed-seed mismatch samples, and
  holds each figure to the specification. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
  `signoff/pending`, which CI prints.
- ngspice 45 with d_cosim (Icarus `ivlng`), Icarus Verilog, Verilator (lint), Magic and Netgen
  (signoff's extraction and LVS), KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
  pytest, matplotlib and klayout (`.ci/run` installs the last three).

## Interface

Ports of `tislew` (circuits/tislew.sp): `VDD VSS VDDL IN OUT FB VMID T4 T3 T2 T1 T0 SRCH OPEN CMP`.

- IN and VMID are driven through ~10 kOhm (a resistor-string DAC and its mid tap); IN sees gates
  only. FB is the feedback sense: tie it to OUT at the pad.
- T4..T0, SRCH, OPEN are 1.2 V logic from the search logic; CMP returns OUT > VMID at 1.2 V.
- Modes: SRCH=0 normal follower (boost on); SRCH=1, OPEN=0 search follower (INP=VMID, boost off,
  half-LSB element in); SRCH=1, OPEN=1 open loop, INP=INN=VMID, the amplifier is the
  comparator. OPEN acts only together with SRCH (decoded on the 3.3 V side).
- Search logic (`rtl/tislew_sar.sv`, 1 MHz): after reset it waits 40 cycles, then decides bits 4
  to 0 (4 cycles follower, 12 open, 1 to resolve each), then SRCH=0 and DONE=1 with the code held;
  127 cycles in all. CMP=1 clears the bit under trial.
- **Reset rule:** rst_n stays low until both VDD and VDDL are within their ranges; the search then
  starts only once the bias is valid (second review of the plan, case 2). The benches release
  rst_n 3.3 us after the end of the later supply ramp.
- Power-up: each up-shifter comes up at Y=0 (normal mode, code 0) while VDDL is absent.
- Trim: code k steers k units to one summing node and 31 - k to the other, and a fixed unit
  balances the DAC on code 16, where the search starts.

## Files

| path | contents |
| --- | --- |
| `circuits/` | one block a file (`tislew_bias`, `tislew_input`, `tislew_boost`, `tislew_output`, `tislew_core`, `tislew_lsup`, `tislew_lsdn`) and the channel `tislew.sp` (wiring only) |
| `layout/tislew_core.py` | the drawn core: the kit's PCells placed by klayout.db, `make layout` writes `build/gds/tislew_core.gds` |
| `benches/` | sign-off decks (quiescent, startup, loop, dc, trimdac, trim, channel, ramp, step10p, drift, core), the fixture (`fixture.inc`), the search logic's harness (`sar_io.inc`) and the trim bench's code stepper (`tislew_sar_step.sv`, a bench fixture) |
| `benches/blocks/`, `benches/blocks.toml` | block benches and the specification's crossings, used while designing |
| `rtl/tislew_sar.sv` | the search logic |
| `scripts/` | the channel plot, the layout picture, and `layout_rules.py` (LU.b and the space beside wide lines, measured on the GDS) |
| `signoff/` | the channel's configuration (kind models), the core's (kind analog), the locked limits (copies) and the pending list |
| `tests/` | tests of the project's scripts; `tests/faults/`, planted faults (deliberate test bugs applied to a copy) |
| `doc/design_review.rst` | the design review: every case, its fix and the run that covers it |
| `doc/sweeps.md` | sweeps outside CI: drift on 100 samples, trim beyond CI's seeds, the crossings |
| `docs/` | design notes (each failure, its cause and fix), block notes, plots |
