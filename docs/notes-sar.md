# Search logic (SAR) and its co-simulation harness: design notes

## Interface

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
  The section "Modes" of the architecture counts 120 us; the difference is the synchroniser (2)
  and one resolve cycle per bit (5), which give the sampled CMP a whole cycle to settle before
  it reaches the code register.
- CMP polarity (the interface rule): CMP = 1 means OUT > VMID in the open phase. A larger code
  steers more DAC current to summing node A, and the channel is wired so that CMP = 1 means
  "the code is too high": the bit under trial is cleared; CMP = 0 keeps it. A channel wired
  the other way sets `CMP_HIGH_CLEARS = 0` (iverilog `-P tislew_sar.CMP_HIGH_CLEARS=0`).
- `timescale 1ns/1ps` is in the RTL: d_cosim takes its tick from the time unit, and Icarus'
  default unit is 1 s.

## Harness: benches/sar_io.inc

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
rtl/tislew_sar.sv`; the model line is `d_cosim simulation="ivlng"
sim_args=["$ROOT/build/sar/tislew_sar.vvp"]` (ngspice's Icarus examples: the compiled file is
the first sim_args entry; ivlng.so loads libvvp and /usr/local/lib/ngspice/ivlng.vpi). $ROOT
works inside the included file: signoff inlines the include into the run's deck and points the
path at a link to the .vvp in the run folder. The .vvp must be built before any deck runs.

## What was run

- `make sar-lint` (verilator --lint-only -Wall): clean. `make sar`: clean (iverilog -Wall).
- Yosys `read_slang; synth`: 27 flip-flops with asynchronous reset, no latches.
- Block bench `signoff sim benches/blocks.toml sar` (`make sar-block`), five searches in one
  transient (targets 0, 31, 16, 15, 5), at tt and ss_cold (VDDL 1.08 V): code = target,
  done = 1, reset_ok = 1, open_us = 12, t_done_us = 126.7, failures = 0 at both. About 1.5
  minutes for one run.
- The same bench with the logic compiled at the wrong polarity: failures = 5 (the bench
  catches it).
- Not run: ff_hot and the crossings; the channel with the real amplifier and down-shifter.

## Testbench around the model (logic bench)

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

## OpenROAD flow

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

## Design failures

- alterparam + reset to repeat the search: the second run found a d_cosim with no ports
  ("This VVP simulation has already run and can not be reused"). Cause: an Icarus d_cosim
  instance runs once per ngspice process. Fix: the bench runs its searches in one transient,
  taking RSTN low between them; a deck that needs a new search needs a new ngspice run or a
  new RSTN pulse.
- Control vectors named `done`, `code`: `meas ... v(DONE)` then read the vector, not the node
  (measures "out of interval"). Fix: control vectors get names of no node (c_done, c_code).
- `>`/`<`/`&` in `let`: taken as redirections by ngspice's command parser. Fix: gt, lt, and.
- The first logic bench did not finish in 10 minutes. Cause: 103 copies of the model at its
  1 ns step over 460 us, about 47 million model steps at ~12 us each in Icarus. Fix: the bench
  runs the model at 10 ns steps, and the reset lanes run one search after their reset: 57 s with that model.
- The monitor failed the unchanged logic 1739 times, each OPEN seen one edge early. Cause: it
  counted the first edge after the release as edge 0. Fix: the count starts at 1.
- The flow printed every slack as 0.000 ns. Cause: `sta::worst_slack_cmd` returns seconds.
  Fix: `sta::format_time`, in the Liberty's ns.

Later addition (channel benches): the harness takes the compiled logic as an instance parameter,
`vvp` (default `$ROOT/build/sar/tislew_sar.vvp`), so that the trim bench can load its bench-only
wrapper `build/sar/tislew_sar_step.vvp` (`make sar-step`) through the same subcircuit.
