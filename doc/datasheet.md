# tislew datasheet

tislew is one output channel of a large LCD panel's source driver on IHP SG13G2. It is a 3.3 V
rail-to-rail class-AB follower that drives a panel data line (five RC sections, 150 pF and
5 kOhm in total) at about 25 uA of quiescent current with IN at mid-supply. Its input tails are boosted only while the
output lags the input. A few devices watch the gap between IN and OUT on their gates and add tail
current while it exceeds about 0.3 V, so the channel slews fast without a clock or an enable.
At start-up a 5-bit successive-approximation search trims the input offset, using the amplifier
itself as its comparator.

## Block diagram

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

B2, B3 and B4 form `tislew_core`, the drawn block. The channel `tislew` (circuits/tislew.sp)
contains the bias, the core, seven up-shifters and one down-shifter. The search logic is
rtl/tislew_sar.sv on sg13g2_stdcell, supplied from VDDL.

## Pins

Channel `tislew`:

| pin | direction | domain | description |
| --- | --- | --- | --- |
| VDD | supply | 3.3 V | amplifier supply |
| VSS | ground | | ground and substrate |
| VDDL | supply | 1.2 V | logic supply of the level shifters |
| IN | input | VDD | signal input; drives gates only, fed from a resistor-string DAC through about 10 kOhm |
| OUT | output | VDD | output to the data line |
| FB | input | VDD | feedback sense; tie to OUT at the pad |
| VMID | input | VDD | mid-supply reference (VDD/2) through about 10 kOhm; the input during the search |
| T4..T0 | input | VDDL | trim code, T4 the most significant bit |
| SRCH | input | VDDL | search mode (see Modes) |
| OPEN | input | VDDL | open-loop phase; acts only while SRCH is asserted |
| CMP | output | VDDL | asserted when OUT is above VMID in the open phase |

Search logic `tislew_sar`:

| pin | direction | domain | description |
| --- | --- | --- | --- |
| clk | input | VDDL | clock |
| rst_n | input | VDDL | asynchronous reset, active low |
| cmp | input | VDDL | from CMP, asynchronous to clk |
| trim[4:0] | output | VDDL | to T4..T0 |
| srch | output | VDDL | to SRCH |
| open | output | VDDL | to OPEN |
| done | output | VDDL | search finished, code held |

## Operating conditions

| parameter | min | typical | max | unit |
| --- | --- | --- | --- | --- |
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| input range, IN | 0.1 | | VDD - 0.1 | V |
| source resistance of IN and VMID | | 10 | | kOhm |
| load | | five RC sections, 150 pF and 5 kOhm | | |
| clock of the search logic | | 1 | | MHz |

Every row is judged at three corners: tt (typical process, 3.3 V, 27 C), ss_cold (slow, 3.0 V,
-20 C, VDDL 1.08 V, resistors and capacitors at wcs) and ff_hot (fast, 3.6 V, 85 C, VDDL 1.32 V,
bcs). The iq row is the idle supply current at tt after start-up, with IN at VDD/2 and the
line attached. The stability rows also use a 10 pF load, and each is the least margin over IN from
0.1 V to VDD - 0.1 V, read at 0.1 V, 0.3 V, 0.6 V, 1.0 V, VDD/2, VDD - 0.3 V and VDD - 0.1 V.
With either load the least margin falls at 1.0 V at tt and ff_hot and at VDD/2 at ss_cold
(extracted core, loop bench on commit f834e11, the circuits of the results table). The rows
pm_10p_band and pm_line_band read the current switch's hand-over band, IN from 0.9 V to 1.3 V in
25 mV steps, with fast transistors and passives at 3.0 V, VDDL 1.08 V, -20 C and 85 C; the table
gives them in the ff_hot column.

## Modes

| SRCH | OPEN | input pair sees | boost | use |
| --- | --- | --- | --- | --- |
| 0 | 0 or 1 | IN against FB | on | normal follower |
| 1 | 0 | VMID against FB | off | search, follower phase. OUT settles to VMID plus the offset at the code under trial. |
| 1 | 1 | VMID against VMID | off | search, open phase. OUT runs away in the direction of the residual offset, and the down-shifter compares it with VMID. |

The input block decodes OPEN together with SRCH on the 3.3 V side, so a level shifter that powers
up in a random state can never leave the channel open-loop in normal mode. While SRCH is
asserted, one DAC unit is added to one side, so the search rounds to the nearest code instead of
truncating.

Code k steers k DAC units to one summing node and 31 - k to the other. A fixed unit balances the
DAC on code 16, where the search starts, so a channel without mismatch trims to about zero. The
unit current mixes a PTAT part with a part that falls with temperature, so the step follows the
offset's own temperature dependence and a code found cold still holds hot (row trim_drift).

## Offset search

After rst_n rises, the search logic runs the sequence below. Each count is a
parameter of rtl/tislew_sar.sv (WAIT, FOLLOW, OPEN_CYC).

| phase | cycles | SRCH | OPEN | code |
| --- | --- | --- | --- | --- |
| reset release, synchronised | 2 | 1 | 0 | 16 |
| bias and follower settle | 40 | 1 | 0 | 16 |
| each bit, 4 down to 0: follower | 4 | 1 | 0 | bits decided, bit under trial set |
| open loop, CMP sampled on the last edge | 12 | 1 | 1 | unchanged |
| resolve | 1 | 1 | 0 | bit kept (CMP = 0) or cleared (CMP = 1) |
| done | until reset | 0 | 0 | held, DONE asserted |

The search takes 2 + 40 + 5 x (4 + 12 + 1) = 127 cycles, 127 us at the specified clock. A reset gives
SRCH = 1, OPEN = 0, code 16 and DONE = 0.

After DONE the clock may run on or stop: flip-flops hold the code and DONE. The trim bench keeps
it running while it reads the offsets; the channel bench stops it after the search.

Reset rule: rst_n must stay low until both VDD and VDDL are within their ranges, and the clock
must not run above VDDL while VDDL is still rising. The 40 waiting cycles then cover the bias,
which settles soon after the end of the supply ramp (row bias_settle). The benches ramp both
supplies in 20 us and release rst_n 3.3 us after the ramp ends, 0.7 us before a clock edge. The
supply_order row repeats the search with VDDL 50 us before VDD and 50 us after it.

While VDDL is absent, each up-shifter powers up with its output low, which means normal mode and
code 0. The channel then follows as an untrimmed buffer until the search runs. The bias start-up
is armed by the supply ramp through a capacitor. It started at every corner and crossing with
ramps of 1 us, 100 us and 1 ms (bias block bench), and at tt, ss_cold and ff_hot with ramps of
10 ms and 100 ms. Supply dips without a full ramp down were not run. A bias that collapses with
VDD held up does not restart until VDD falls.

## Results

<!-- results table: scripts/datasheet_table.py writes below -->
From the sign-off run of commit 923540e (its spec/table.md and spec/values.csv). A corner with more than one run (mismatch samples, or the cases a row lists) gives its worst, with the count in brackets.

| row | limit | unit | tt | ss_cold | ff_hot | view | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| iq | at most 35 | uA | 25.06 |  |  | extracted core | met |
| slew_rise | at least 4 | V/us | 8.571 | 6.906 | 10.76 | extracted core | met |
| slew_fall | at least 4 | V/us | 8.571 | 6.851 | 10.67 | extracted core | met |
| track_rise | at most 2 | mV | 0.07437 | 0.0538 | 0.3252 | extracted core | met |
| track_fall | at most 2 | mV | 0.08114 | 0.07262 | 0.1525 | extracted core | met |
| offset | at most 1 | mV | 0.5488 (10) | 0.6036 (10) | 0.4327 (10) | extracted core | met |
| pm_line | at least 55 | deg | 66.38 | 65.07 | 66.23 | extracted core | met |
| pm_10p | at least 55 | deg | 62.34 | 64.45 | 58.75 | extracted core | met |
| dc_error | at most 3 | mV | 0.02659 | 0.006655 | 0.2605 | extracted core | met |
| bias_settle | at most 20 | us | 0 | 0 | 0 | extracted core | met |
| trim_range_up | at least 15 | mV | 17.72 | 19.25 | 17.46 | extracted core | met |
| trim_range_down | at least 15 | mV | 18.94 | 20.6 | 18.64 | extracted core | met |
| function_tt | at most 2 | mV | 0.1018 |  |  | extracted core | met |
| function | at most 2 | mV | 0.1018 | 0.08058 | 0.3252 | extracted core | met |
| model_agree | at most 15 | % | 5.45 | 7.186 | 3.433 | model against extracted | met |
| logic_bench | at most 0 |  | 0 |  |  | RTL in Icarus | met |
| logic_reset | at most 0 |  | 0 |  |  | RTL in Icarus | met |
| flow_route | at most 0 |  | 0 |  |  | routed gates | met |
| flow_setup_slow | at least 0 | ns | 799.2 |  |  | routed gates | met |
| flow_hold_slow | at least 0 | ns | 0.296 |  |  | routed gates | met |
| flow_setup_fast | at least 0 | ns | 799.7 |  |  | routed gates | met |
| flow_hold_fast | at least 0 | ns | 0.125 |  |  | routed gates | met |
| iq_stretch | at most 20 | uA | 25.06 |  |  | extracted core | missed (stretch) |
| slew_rise_stretch | at least 8 | V/us |  | 6.906 |  | extracted core | missed (stretch) |
| slew_fall_stretch | at least 8 | V/us |  | 6.851 |  | extracted core | missed (stretch) |
| pm_10p_band | at least 55 | deg |  |  | 56.42 (2) | extracted core | met |
| pm_line_band | at least 55 | deg |  |  | 65.09 (2) | extracted core | met |
| trim_drift | at most 1 | mV | 0.6836 (30) |  |  | extracted core | met |
| supply_order | at most 1 | mV | 0.06848 (2) |  |  | extracted core | met |
| boost_delay | at most 50 | ns | 119.7 | 151.3 | 91.6 | extracted core | missed |
| ramp_ripple | at most 30 | mV | 67.26 (8) | 44.46 (8) | 50.81 (8) | extracted core | missed |
| ramp_boost_count | at most 1 | turn-ons | 1 (8) | 1 (8) | 1 (8) | extracted core | met |
| ramp_error | at most 2 | mV | 0.08238 (8) | 0.07301 (8) | 0.3294 (8) | extracted core | met |
| overshoot_rise | at most 30 | mV | 0.855 | 0.283 | 3.43 | extracted core | met |
| overshoot_fall | at most 30 | mV | 1.13 | 0.378 | 3.761 | extracted core | met |
| overshoot_swings | at most 1 | swings | 1 | 0 | 1 | extracted core | met |
| offset_untrimmed | no limit | mV | 2.962 (10) | 2.947 (10) | 3.047 (10) | extracted core | measured (stretch) |
| offset_single_lo | no limit | mV | 4.75 (10) | 4.701 (10) | 4.661 (10) | extracted core | measured (stretch) |
| offset_single_hi | no limit | mV | 3.743 (10) | 3.772 (10) | 3.511 (10) | extracted core | measured (stretch) |
<!-- end of the results table -->

The view says what each run simulated: "extracted core" is Magic's netlist of the drawn
tislew_core with the bias, the level shifters and the logic's buffers as schematics; "model
against extracted" compares the real-number model with that channel; the logic rows simulate
the RTL and the flow rows the routed gates of the stock OpenROAD flow.

The drawn core is judged on its own by signoff/tislew_core.toml. Its run on commit 923540e
ended in SIGNOFF PASS with these results:

| check | limit | tt | ss_cold | ff_hot | view |
| --- | --- | --- | --- | --- | --- |
| DRC (the kit's KLayout deck) | no error | no error | | | layout |
| LVS | match | match | | | layout |
| core_pm_10p, phase margin as a follower into 10 pF, IN at VDD/2 | at least 55 deg | 63.2 | 64.5 | 60.1 | extracted |

## Reported figures

These are printed by the trim bench on 10 mismatch samples at each corner and judged against no
limit (stretch rows offset_untrimmed, offset_single_lo, offset_single_hi). Each is the signed
OUT - IN at code 16, before the search: at mid-supply, at 0.3 V where the PMOS pair works alone,
and at VDD - 0.3 V where the NMOS pair works alone. Sign-off run of commit 923540e, extracted
core.

| figure | tt | ss_cold | ff_hot | unit |
| --- | --- | --- | --- | --- |
| offset before trim, mid-supply | -1.47 to 2.96 | -1.46 to 2.95 | -1.36 to 3.05 | mV |
| single-pair offset at 0.3 V | -4.75 to 4.55 | -4.70 to 4.46 | -4.66 to 4.64 | mV |
| single-pair offset at VDD - 0.3 V | -3.74 to 2.70 | -3.77 to 2.69 | -3.51 to 2.92 | mV |

The same samples after the search are in the offset row above and in the curve below.

## Curves

Each curve names its run in its title. The pattern and settling curves are read from the
sign-off run of commit 923540e, and so is the offset curve. The boosted step and the loop gain were
simulated for this datasheet at tt. `make datasheet-plots` draws them all again, from the run
folder given as SIGNOFF_RUN (build/signoff/tislew by default).

![gray-level pattern](channel_tt.png)

The gray-level pattern after the start-up search: IN, the near end (OUT) and the far end of the
line, 10 us a level.

![far-end settling](settling_tt.png)

Far-end error after the 0.3 V to 2.7 V step and the step back. The dashed line is the 2 mV limit
and the dotted line the 5 us point where the rows track_rise and track_fall read it.

![boosted and unboosted step](boost_step_tt.png)

The same step into the line with the boost (normal mode) and without it. The unboosted channel is
the same circuit held in search mode (SRCH = 1, OPEN = 0), which turns the boost off and makes
the input pair follow VMID, so the step is applied to VMID as well (scripts/boost_step.sp). The
slews in the legend are measured at the near end, 20% to 80%.

![offset before and after trim](offset_trim.png)

Offset at mid-supply of each mismatch sample before the search (code 16) and after it. The
shaded band is the 1 mV limit.

![loop gain and phase](loop_tt.png)

Loop gain of the follower, measured by a probe in the feedback wire, with the line and with
10 pF, at mid-supply (solid) and at the input level with the least margin into 10 pF (dashed).
The legend gives the unity-gain frequency and the phase margin of each curve.

![layout of tislew_core](layout_core.png)

The drawn core, 237.0 um x 181.2 um. The input pairs are placed in common centroid, the
output pair at the right (OUT) edge, the Miller capacitors between them, and the boost's
detectors at the left beside the middle row.

## Sweeps outside CI

doc/sweeps.md records every sweep run outside CI, failures too, and doc/model.md the records that
use the real-number model. In short (the block and trim sweeps on the schematic, the model's from its fit at tt):

| sweep | result |
| --- | --- |
| drift, 100 mismatch samples at tt | all met trim_drift, worst 0.635 mV at 85 C; drift 0.0039 mV per code of distance from code 16 |
| trim, 30 seeds beyond CI's at tt and ss_cold (circuits of commit 9f298c3) | all 30 at tt met the offset row, worst 0.622 mV; 27 at ss_cold printed their offset, worst 0.711 mV; three ss_cold runs stopped at the bench's former reltol of 1e-3, and ran through and met the row at 1e-4 |
| model: every step between 16 gray levels, 240 steps | largest far-end error 5 us after a step 0.053 mV |
| model: line load 100-300 pF, 2-20 kOhm | far-end error within 2 mV up to a line RC of 1 us; 3.8 mV at 5 kOhm x 300 pF, 565 mV at 20 kOhm x 300 pF |
| model: offset after trim, 1,000 draws | largest 0.604 mV, every draw within LSB/2 |
| phase margin at the twelve crossings of typical, slow and fast process with 3.0 / 3.6 V and -20 / 85 C (extracted core, make sweep-margin on commit f834e11) | both rows met at every level of the loop and loop_band benches (at typical, 3.6 V, -20 C through copies of the run with a finer transient operating point, doc/sweeps.md); least 56.4 deg into 10 pF (fast, 3.0 V, -20 C, IN = 1.025 V) and 63.6 deg into the line (slow, 3.0 V, 85 C, IN = 1.15 V) |
| crossings of process, supply, temperature and passives (circuits of commit f24c4f7 for the bias; core, trim DAC, loop and loop_band on commit f834e11) | bias, core and loop met their figures everywhere, the loop at least 59.4 deg into 10 pF on the schematic (ff_hot_lo, IN = 1.05 V): every fold cascode carries at least 0.23 uA through the large steps and the Miller-current ratio is at least 0.91; the trim DAC met its figures at six crossings and stopped at fs_cold at the end of the supply ramp (see Open items); the level shifters, unchanged, met theirs at their last sweep |

## Open items

The missed rows in the table above are the project's own rows on the boost: boost_delay (its worst
steps leave a rail, where the detector that must act has its follower clipped) and ramp_ripple on
the 2 us ramp into 10 pF at tt and the 0.5-1 us ramps at ss_cold and ff_hot. The overshoot rows
into 10 pF, overshoot_swings among them, are met at every corner. The stretch rows on quiescent
current and on slew at ss_cold are missed. The trim DAC's block bench stops at the crossing
fs_cold at the end of the supply ramp, where the fold nodes fall while the bias lines settle. The
boost's slope stays under the pairs' gm, the Miller current during a boosted step is at least 0.9
of the boosted tails at every corner and crossing, and the fold cascodes stay on through every
step (core block bench, schematic). The plan's third stage is not built: the PD and OE modes, the
drawn bias, level shifters and channel with its LEF, a printed gain margin, the range of lumped
load, and the up-shifters' hold on a 10 ms supply ramp. signoff/pending lists every open item.
