Design review
=============

The plan was reviewed before design work by readers who had no part in it, then read a second
time, and the first landing was simulated and reviewed again, with a last reading of the plan's
second stage. The second landing was simulated and reviewed, and the plan's third stage read.
Each fault is a row below: the failing case, its severity, the fix (or the reason for none) and
the test or run that covers it. R1-R10 come from the review of the plan, S1 and S2 from its
second reading, R11-R18 from the first landing's simulations, P1-P5 from the review of the
second stage, R19-R25 from the second landing's simulations, Q1-Q5 from the reading of the third
stage, and L1 and L2 from stability runs of the landed channel over its input range.

Runs named in the table:

- run A: sign-off run of commit 8b05a6b in ``.ci/run`` on a clean clone (schematic, first landing).
- run B: ``signoff sim signoff/tislew.toml channel loop quiescent dc startup trimdac step10p ramp
  --corner tt,ss_cold,ff_hot`` on commit 2724037 (schematic, the second-stage circuit).
- run C: the sign-off run of the datasheet's results table (extracted core).
- block sims: ``make block BENCH=x CORNER=y`` or ``signoff sim`` of one bench at one corner,
  commit named in the row. Sweeps outside CI are recorded in ``doc/sweeps.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - 0.3 to 2.7 V step: the boosted tail collapses its fold node and the cascode cuts off;
       1-2 V/us.
     - major
     - Boost mirrored into the tails and into the fold sources of both sides. Second stage:
       the fold sources follow what their pair carries (R11, P2), and the static fold sources
       carry both tails (3.5 uA). Fourth pass: the pmos pair's NWell on VDD (tied to SP, its
       gate-to-well charge ran into the fold in every large step), a falling-edge sink on FBR
       with its twin on FBL, a top fold copy of the low-end hand-over, and sfp held near
       conduction.
     - Channel slew rows at every corner (run C); core block bench prints the cascode currents
       and the Miller current: every fold cascode carries at least 0.31 uA at tt, ss_cold and
       ff_hot and 0.20 uA at the crossings (commit f24c4f7, schematic; ``doc/sweeps.md``).
   * - R2
     - A constant half-step leaves the search truncating; residual up to 1 LSB.
     - major
     - One unit added to node B only while SRCH = 1.
     - Trim bench prints the offset at k, k-1, k+1 and ``rounds`` (offset row, 30 samples);
       the sweep beyond CI's seeds found one search of 27 that did not round (seed 20016,
       0.603 mV at code 18 against 0.533 mV at 17, within the row; ``doc/sweeps.md``).
   * - R3
     - A PTAT LSB cannot hold the window over temperature.
     - major
     - Range measured from the balance code; LSB 1.0-1.45 mV; the step's temperature law
       set by the drift bench (R15, P4).
     - trimdac at the corners (run B: 1.21 / 1.30 / 1.21 mV) and at the crossings
       (``doc/sweeps.md``).
   * - R4
     - Near the rails one input pair carries gm alone.
     - minor
     - Current switch hands the idle tail over at 1:1 plus a fixed part of a tail (XSWX, XLIM),
       for the pmos pair's lower gm/Id at twice its current: gm within the plan's +/-15%
       from 0.1 V to VDD - 0.1 V.
     - dc bench ``gm_ratio_lo`` 1.013 / 1.005 / 1.022 and ``gm_ratio_hi`` 1.035 / 1.052 /
       1.033 at tt / ss_cold / ff_hot (run C); the crossings on the schematic before L1's
       change (design notes).
   * - R5
     - Phase margin with 10 pF near 50 degrees.
     - major
     - rppd nulling resistors, Cc 2 x 1.5 pF, output quiescent 10-12 uA.
     - loop bench (run B, IN at VDD/2: 66.1 / 67.7 / 63.3 deg with 10 pF); extracted core:
       core_pm_10p at VDD/2; loop bench over the input range, L1.
   * - R6
     - Detectors on IN load the 10 kOhm source; threshold unbounded.
     - major
     - Detectors sense IN and OUT on gates only; threshold against a bias current (0.3 V at
       tt). IN draws 0.009 / 0.090 / 0.032 nA at DC at tt / ss_cold / ff_hot (run C; plan:
       1 nA); the 4.2-4.6 nA of run B was the simulator's 10 GOhm shunt on IN's nodes.
     - dc bench ``in_na`` (run C, extracted core); boost block bench (``doc/sweeps.md``).
   * - R7
     - A latching down-shifter freezes CMP across the search.
     - major
     - Non-latching preamp, tail on only in search.
     - lsdn block bench at 12 corners (``doc/design-notes.md``); crossings (``doc/sweeps.md``).
   * - R8
     - Up-shifter fails at slow NMOS, fast PMOS, cold; random power-up state.
     - major
     - Pull-ups limited from B1; OPEN decoded with SRCH; Y = 0 at power-up.
     - lsup block bench at ls_sf and ls_fs; supply_order row.
   * - R9
     - The search could start before the bias settles.
     - major
     - 40-cycle wait; rst_n released after both supplies (interface rule).
     - trim and channel benches release rst_n after the later ramp; supply_order row; the
       logic bench's monitor holds SRCH, OPEN and code 16 through the wait (logic_bench row).
   * - R10
     - CI time grows past its budget.
     - minor
     - Per-bench budgets; the trim bench stops once its windows are read.
     - the per-bench times that ``make test`` prints (``make bench-times``).
   * - S1
     - The trim is held while a PTAT step grows with temperature: a channel trimmed cold
       over-corrects when hot.
     - major
     - The unit current mixes a PTAT part with one falling with temperature (R15).
     - trim_drift row on 30 samples; ``make sweep-drift`` on 100 (``doc/sweeps.md``).
   * - S2
     - Nothing ties rst_n to the amplifier supply.
     - major
     - Interface rule: rst_n low until VDD and VDDL are in range.
     - supply_order row (VDDL 50 us before and after VDD).
   * - R11
     - tt, code 15, line: IN 3.0 to 2.5 V latches OUT at VDD (also ss_cold, ff_hot). Near the
       top rail the NMOS pair carries both tails and both boosts, more than the fold sources.
     - critical
     - The current switch's hand-over is copied into the fold sources of the pair that takes
       it, 1.2:1; falling boost line into the top sources at 2.4:1.
     - Channel bench, longer pattern with 0.5 V steps from both rails, every corner (run B:
       function 0.02 / 0.02 / 0.21 mV).
   * - R12
     - The switched boost makes a sawtooth of 1-2 us ramps (0.45-0.65 V peak to peak).
     - major
     - Continuous detectors, no enable logic: the boost turns on once a ramp.
     - ramp bench, own rows: ``ramp_boost_count`` met (at most one turn-on a ramp at every
       corner); ``ramp_ripple`` missed (run C: up to 67.3 mV about the fitted line, 5 of 24
       ramps above 30 mV), listed.
   * - R13
     - The falling edge waits 0.22 us before the boost acts.
     - major
     - Continuous detectors. The 50 ns budget is not met: 92-151 ns to 10% of the step (run C),
       worst on VDD - 0.3 to VDD - 0.8 V, where the falling detector's follower is clipped.
     - Channel bench prints each step's delay (own row ``boost_delay``, run B), listed.
   * - R14
     - The boost rings 10 pF: 86 mV undershoot, three swings.
     - major
     - Each detector's gate node clamped off its rail (fifth attempt, design notes), so the
       lines follow the gap and are off when OUT arrives: 0.3-3.8 mV both ways, and at most one
       swing beyond 1 mV (run C).
     - step10p bench, own rows ``overshoot_rise``, ``overshoot_fall`` and ``overshoot_swings``
       met.
   * - R15
     - The PTAT step fails the drift limit on 4 of 100 samples.
     - major
     - Step temperature ratio 1.04 from -20 C to 85 C at tt.
     - drift bench: 0.006 mV per code on CI's 30 samples; 100 samples all met, worst 0.635 mV.
   * - R16
     - Without mismatch the search leaves half an LSB.
     - minor
     - One fixed unit on B: the DAC balances on code 16.
     - trimdac ``offset_balance_mv`` (run B: 0.008 / 0.005 / 0.061 mV); supply_order row
       (no mismatch, 0.017 mV).
   * - R17
     - Benches stop on 'timestep too small' where the boost snaps.
     - major
     - Continuous boost.
     - Every bench of run B ran through; crossings in ``doc/sweeps.md`` (fs_cold recorded there).
       Run C: every trim run ran through at the header's reltol of 1e-4 (at 1e-3, 4 of 30
       stopped where a detector's follower clips; design notes).
   * - R18
     - Offset before trim and the single-pair offsets are printed by no bench.
     - minor
     - The trim bench prints them (balance code, mid-supply, 0.3 V and VDD - 0.3 V).
     - Stretch rows with no bound in the sign-off run (run C): offset_untrimmed,
       offset_single_lo, offset_single_hi.
   * - P1
     - The boost's own loop is not bounded; ramps and light loads ring.
     - major
     - g_b at most the pairs' gm: line mirrors at L = 1 um, which removed the peak at the
       threshold. Largest g_b over gm 0.88 / 0.83 / 0.90 at tt / ss_cold / ff_hot with the
       steeper detectors (commit 9f298c3; 0.77-0.96 at the crossings on commit 36fb38d).
     - boost and loop block benches, schematic (commit 30f16f2 at the corners, 36fb38d at the
       crossings); ramp and step10p rows, listed.
   * - P2
     - dV(GP)/dt measures the wrong node.
     - minor
     - Compare the Miller current Cc d(OUT - GP)/dt + Cc d(OUT - GN)/dt with
       I_tail + 2 I_boost.
     - core block bench, commit 9f298c3, schematic: lowest ratio 0.842 / 0.821 / 0.853 at tt /
       ss_cold / ff_hot and at least 0.808 at the crossings (plan 0.7), with the floating
       class-AB pair at lower density (``doc/sweeps.md``).
   * - P3
     - A half-unit does not balance the DAC on a code.
     - minor
     - One full unit; range from the balance code.
     - trimdac rows at every corner.
   * - P4
     - A step flat within 10% still allows R15's drift.
     - major
     - The step tracks the offset's own temperature ratio.
     - drift bench slope (0.006 mV per code, limit of the plan 0.04).
   * - P5
     - The CI budget was not recomputed.
     - minor
     - Drift keeps its DC search; CI prints each bench's time.
     - the per-bench times of run C (``make bench-times``).
   * - R19
     - On a 10 ms supply ramp the up-shifters of T3..T0 come up high and the run stops.
     - major
     - Not built: a DC path in each up-shifter that holds Y low below its input's threshold.
     - none yet; listed (signoff/pending, review-R19-upshifter-ramp).
   * - R20
     - ``make sim BENCH=quiescent`` on a fresh clone stopped on the missing GDS.
     - minor
     - ``sim`` builds the search logic and the drawn core first, ``block`` the logic.
     - ``make test`` runs the README's two examples first, on CI's clean clone
       (``make readme-commands``).
   * - R21
     - The table stated superseded figures (R9, R12, R13, R17).
     - minor
     - Each row states what run C shows, and names it.
     - R9, R12, R13, R14, R17 and R6 against run C.
   * - R22
     - Slew per quiescent current fell with the static fold sources.
     - major
     - Not built: the plan's third stage (branch table at rest, the boost's cap at ss_cold).
     - stretch rows iq_stretch, slew_*_stretch (run C); SR x 150 pF / Iq 51.3 / 51.3 at tt
       against the plan's 60; listed (review-R22-branch-table).
   * - R23
     - A lumped 10 nF rings for tens of microseconds; no stable load range is stated.
     - minor
     - Not built: the loop bench swept over lumped C at tt and ff_hot, the range in the
       datasheet.
     - none yet; listed (review-R23-lumped-load).
   * - R24
     - CI does not fit a 2-core machine.
     - major
     - Not built: the trim bench's cost cut.
     - ``make bench-times`` in CI (run C: 16165 cpu s); listed (ci-time).
   * - R25
     - Margin into 10 pF near its limit; gain margin not reported.
     - major
     - Not built: 60 deg and 10 dB of gain margin at every corner.
     - loop benches (run C: pm_10p 58.75 deg at ff_hot, pm_10p_band 56.42 deg); no bench prints
       the gain margin; listed
       (review-R25-margin).
   * - Q1
     - Output disable would short the floating class-AB pair.
     - major
     - Not built: the PD and OE modes; VABP and VABN clamped with GP and GN.
     - none yet; listed (third-stage-modes).
   * - Q2
     - Holding only the boost lines leaves the detectors drawing current.
     - major
     - Not built: the boost held off inside the detectors in OE = 0, PD = 1 and search.
     - none yet; listed (third-stage-modes).
   * - Q3
     - The wake-up has no budget; the DAC reference is slow.
     - major
     - Not built: the wake-up budget node by node, a start-up assist that ends by itself.
     - none yet; listed (third-stage-modes).
   * - Q4
     - Standby floats the up-shifters and joins IN to VMID.
     - major
     - Not built: every VBP-limited shifter's gate to its safe rail in standby.
     - none yet; listed (third-stage-modes).
   * - Q5
     - The CPU budget cannot hold as planned.
     - major
     - Not built: the trim bench cut first.
     - ``make bench-times`` in CI (run C: trim 12038 of 16165 cpu s); listed (ci-time).
   * - L1
     - With IN below about 1.1 V the margin into 10 pF fell to 49-54 deg.
     - major
     - Hand-over copies (XQNH, XQPH) into both class-AB stacks hold the output pair's rest
       current.
     - loop bench, seven input levels (run C); crossings, ``doc/sweeps.md``.
   * - L2
     - At fast, 3.0 V the hand-over band kept 54.0 deg into 10 pF (extracted).
     - major
     - Nulling resistors 4.2 kOhm; the fold's tracks drawn apart.
     - ``loop_band`` rows (run C); ``make sweep-margin``.
