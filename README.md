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

The figures below come from single-bench runs of this session, before CI, each named in the
run column: B is `signoff sim` of the channel benches at tt, ss_cold and ff_hot on the schematic
(commit 2724037, the review table's run B); X is the same on the extracted core at ss_cold and
ff_hot (commit 58923e3); L is the layout work's runs on the extracted core at tt (commit
eb0841e, the same circuits); S is `make sweep-trim` (27 samples at tt, schematic, commit
3a38969). The sign-off run of CI on this commit has not been read into this table. Corners: tt
(3.3 V, 27 C), ss_cold (slow, 3.0 V, -20 C), ff_hot (fast, 3.6 V, 85 C).

| row | limit | tt | ss_cold | ff_hot | view | run | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| iq | <= 35 uA | 22.45 | | | extracted | L | met |
| slew_rise | >= 4 V/us | 9.65 | 7.68 | 9.56 | extracted | L, X | met |
| slew_fall | >= 4 V/us | 5.67 | 7.21 | 6.74 | extracted | L, X | met |
| track_rise | <= 2 mV | 0.019 | 0.058 | 0.185 | tt schematic, others extracted | B, X | met |
| track_fall | <= 2 mV | 0.010 | 0.065 | 0.103 | tt schematic, others extracted | B, X | met |
| offset | <= 1 mV | 0.603 (27 samples) | | | schematic | S | met where run; CI's 30 samples not run before CI |
| pm_line | >= 55 deg | 66.1 | 65.3 | 66.3 | extracted | L, X | met |
| pm_10p | >= 55 deg | 62.2 | 64.1 | 59.1 | extracted | L, X | met |
| core_pm_10p | >= 55 deg | 62.3 | 64.2 | 59.2 | extracted | L (`signoff run signoff/tislew_core.toml`) | met |
| dc_error | <= 3 mV | 0.007 | 0.062 | 0.237 | tt schematic, others extracted | B, X | met |
| bias_settle | <= 20 us | 0 | 0 | 0 | tt schematic, others extracted | B, X | met |
| trim_range_up | >= 15 mV | 18.32 | 19.80 | 18.17 | tt schematic, others extracted | B, X | met |
| trim_range_down | >= 15 mV | 19.59 | 21.19 | 19.41 | tt schematic, others extracted | B, X | met |
| function_tt, function | <= 2 mV | 0.020 | 0.066 | 0.264 | tt schematic, others extracted | B, X | met |
| boost_delay (own) | <= 50 ns | 159 | 214 | 129 | tt schematic, others extracted | B, X | missed, pending |
| ramp_ripple (own) | <= 30 mV | 298 | 278 | 310 | tt schematic, others extracted | B, X | missed, pending |
| ramp_boost_count (own) | <= 1 | 1 | 1 | 1 | tt schematic, others extracted | B, X | met |
| ramp_error (own) | <= 2 mV | 0.14 | 0.19 | 0.19 | tt schematic, others extracted | B, X | met |
| overshoot_rise / fall (own) | <= 30 mV | 92 / 94 | 98 / 119 | 81 / 118 | tt schematic, others extracted | B, X | missed, pending |
| model_agree, logic_bench, logic_reset, flow_* | | | | | none | none | not built, pending |

The drawn core is DRC and LVS clean (`signoff/tislew_core.toml`, 203.7 um x 176.7 um); the
project's own layout rules give 9.3 um as the farthest N+ point from a substrate tie (LU.b,
20 um) and 0.33 um on Metal1 and 0.60 um on Metal2 and Metal3 as the least space beside a wide
line. Everything not met or not built stands in `signoff/pending`, which CI prints.

![layout of tislew_core](docs/layout_core.png)

![channel at typical](docs/channel_tt.png)

The first landing's gray-level pattern at tt after the start-up search (code 15): IN, OUT at the
near end and the line's far end, drawn by `scripts/plot_channel.py` from the channel run of the
sign-off run of commit 8b05a6b (schematic, switched boost). It is not yet redrawn for the longer
pattern and the continuous boost (`make channel-plot`).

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
