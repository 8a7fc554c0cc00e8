# tislew: design notes

Each design failure met while building the channel: what failed, its cause, its fix. Block
detail (sizes, per-corner tables) is in the block notes beside this file: notes-bias.md (B1),
notes-ls.md (B5), notes-sar.md (search logic and its harness), notes-benches.md (the trim and
channel benches). All figures here are schematic (transistors, estimated wire loads) unless
marked otherwise, from `signoff sim` runs of the named bench and corner.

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

Detail and per-corner tables: notes-dac.md.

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

## Bias (B1), level shifters (B5), search logic: failures met (detail in the block notes)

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


## Drawn core (layout/tislew_core.py)

The core is drawn by `make layout`. The script reads circuits/tislew_core.sp and its three
block files, places the kit's PCells in five rows and routes them on straight tracks: each
device terminal leaves by a vertical Metal1 stub (drains and sources up, gates down) to a
Metal2 track in the channel beside its row, and a net that lies in more than one channel, or is
a port, gets one vertical Metal3 line that joins its tracks. A net reached from both sides of a
channel shares one track where no stubs cross. Signal ports end on Metal3 at the top edge; VDD
(top) and VSS (bottom) are 3 um Metal2 rails, joined by Metal3 rails at both sides.

| row (bottom to top) | left | middle | right (OUT edge) |
|---|---|---|---|
| 0, NMOS | rising detector, falling detector's bias, dead zones, line inputs | NMOS pair (ABBA, dummies, ptap ring), tails; current switch and its hand-over copies | output NMOS, class-AB stacks |
| 1, NMOS | loop-opening gates, decode | DAC reference and steering switches, fold sinks and cascodes (interdigitated), the reference's long NMOS in a ptap ring | nulling resistors |
| 2 | boost resistors (folded), DAC array | line limiters (32 um fingers) | Miller capacitors |
| 3, PMOS | fold sources and the falling line's copies, cascodes (interdigitated) | PMOS pair (4-finger ABBA blocks, dummies, ntap ring in its SP well) | output PMOS, class-AB stacks |
| 4, PMOS | falling detector, summing and line mirrors (interdigitated) | loop-opening gates, decode | tails, current switch, hand-over and rising-line copies |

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

The layout measures 203.7 um x 176.7 um (36,000 um2). scripts/layout_rules.py finds the worst
N+ point 9.3 um from a substrate tie, and no space beside a wide line below its bound (Metal1
0.33 um, Metal2 and Metal3 0.60 um).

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
