# tislew

tislew is one output channel of a large LCD panel's source driver on IHP SG13G2: a 3.3 V
rail-to-rail class-AB follower for a panel data line (five RC sections, 150 pF and 5 kOhm) at
very low quiescent current. Its input tails are boosted only while the output lags the input,
so it slews fast with no clock, and a 5-bit successive-approximation search trims its offset at
start-up, using the amplifier itself as the comparator. Every block is a hand-written SPICE
subcircuit on the kit's sg13_hv devices (sg13_lv on the 1.2 V side of the level shifters), rppd
and cap_cmim. The search logic is SystemVerilog, run inside ngspice through d_cosim.

```
  VDD 3.0-3.6 V                                                      VDDL 1.08-1.32 V
  +------------------+ VBP VCP VCN VBN (gate lines)
  | B1 tislew_bias   |------+------------------+------------------+
  | beta multiplier, |      |                  |                  |
  | start-up         |      v                  v                  v
  +------------------+ +------------------+ GP,GN +------------------+
  IN ---10k--+-------->| B2 tislew_input  |------>| B4 tislew_output |--+--> OUT ==[5 x 1k/30p]==> FAR
             |         | N+P pairs with   | HP,HN | class-AB CS pair,|  |
  VMID -10k--|--+----->| current switch,  |------>| floating AB bias,|  +--> FB (tied to OUT at the pad)
             |  |      | folded cascode,  |       | Cc + rppd to     |  |
             |  |      | 5-bit steered    |       | GP and GN        |  |
             |  |      | DAC, TGs         |<- BN BPR BPF --+         |  |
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

B2, B3 and B4 form `tislew_core`, the drawn block (layout/tislew_core.py). The datasheet,
doc/datasheet.md, gives the pins, conditions, modes, the search's timing and every result.

## Results

Binding rows of the specification, worst over the corners tt, ss_cold and ff_hot, from the
sign-off run of commit 923540e on the extracted core. The datasheet's table has every row at
each corner.

| row | limit | worst | corner | run and view |
| --- | --- | --- | --- | --- |
| quiescent current, IN at mid-supply | at most 35 uA | 25.06 uA | tt | sign-off run of commit 923540e, extracted core |
| near-end slew, rising | at least 4 V/us | 6.91 V/us | ss_cold | sign-off run of commit 923540e, extracted core |
| near-end slew, falling | at least 4 V/us | 6.85 V/us | ss_cold | sign-off run of commit 923540e, extracted core |
| far-end error 5 us after the step, rising / falling | at most 2 mV | 0.325 / 0.152 mV | ff_hot | sign-off run of commit 923540e, extracted core |
| offset after trim, 10 mismatch samples a corner | at most 1 mV | 0.604 mV | ss_cold | sign-off run of commit 923540e, extracted core |
| phase margin, line / 10 pF, worst over IN from 0.1 V to VDD - 0.1 V | at least 55 deg | 65.1 / 58.7 deg | ss_cold / ff_hot | sign-off run of commit 923540e, extracted core |
| phase margin, line / 10 pF, over IN from 0.9 V to 1.3 V (the hand-over band) | at least 55 deg | 65.1 / 56.4 deg | fast, 3.0 V, 85 / -20 C | sign-off run of commit 923540e, extracted core |
| DC follower error, 0.1 V to VDD - 0.1 V | at most 3 mV | 0.261 mV | ff_hot | sign-off run of commit 923540e, extracted core |
| bias settled after the supply ramp | at most 20 us | 0 us | every corner | sign-off run of commit 923540e, extracted core |
| trim range from the balance code, up / down | at least 15 mV | 17.46 / 18.64 mV | ff_hot | sign-off run of commit 923540e, extracted core |
| gray-level pattern, far-end error | at most 2 mV | 0.325 mV | ff_hot | sign-off run of commit 923540e, extracted core |

Open rows and parts stand in `signoff/pending`, which CI prints.

## Commands

    make test      # what CI runs: unit tests, then signoff run on each configuration
    .ci/run        # CI itself: installs the Python packages, then make test

`make sim BENCH=quiescent CORNER=tt` runs one sign-off bench at one corner, and
`make block BENCH=lsup CORNER=ls_sf` one block bench (benches/blocks.toml, with the
specification's crossings as corners).

## Tools

The project needs `signoff`, the sign-off tool of this machine: `make signoff` builds the search
logic and the drawn core, then `signoff run signoff/tislew.toml` runs every bench of the
configuration at the corners of the locked limits, with fixed-seed mismatch samples, and holds
each figure to the specification. Only a last line **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`. It also needs ngspice with d_cosim
(Icarus `ivlng`), Icarus Verilog, Verilator, Yosys with slang, OpenROAD and its flow scripts under
`$FLOW_HOME`, Magic and Netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with
pytest, matplotlib, numpy and klayout (`.ci/run` installs the last four).

## Files

| path | contents |
| --- | --- |
| `circuits/` | one block a file, and the channel `tislew.sp` |
| `layout/tislew_core.py` | the drawn core, placed from the kit's PCells by klayout.db |
| `benches/` | sign-off decks, the fixture, the search logic's harness; `benches/blocks/` the block benches |
| `rtl/tislew_sar.sv` | the search logic |
| `benches/logic/` | the search logic's self-checking bench around the model, and its reset test |
| `flow/` | the search logic through the kit's stock OpenROAD flow |
| `model/` | the real-number model, its command bench and its sweeps |
| `scripts/` | layout rules, layout picture, the datasheet's curves and results table |
| `signoff/` | the configurations, the locked limits (copies) and the pending list |
| `tests/` | tests of the scripts; `tests/faults/` the planted faults |
| `doc/` | datasheet, design notes, design review, sweeps, the model's records |
