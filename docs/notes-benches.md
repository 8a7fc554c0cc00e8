# Whole-channel benches with the search logic acting: trim and channel

Decks `benches/trim.sp` (row offset) and `benches/channel.sp` (rows slew_rise, slew_fall,
track_rise, track_fall, function_tt, function), sign-off decks of `signoff/tislew.toml`. Both
run the whole channel (`circuits/tislew.sp`, every block as transistors) with the search logic
(`rtl/tislew_sar.sv`, unchanged) in ngspice's d_cosim behind the harness tislew_sar_io, on the
five-section line.

## Common set-up

- VDD and VDDL ramp from 0 in 20 us (PWL; the startup bench keeps 100 us for bias_settle); VMID (and IN in trim) follow at VDD/2 through
  10 kOhm. OUT is tied to FB. CMP goes straight to the harness (its own buffer is inside).
- CLK 1 MHz from 20 us and RSTN, at VDDL levels through 1 kOhm, 5 ns edges. RSTN stays low
  until both supplies are in range and is released at 23.3 us, 0.7 us before a clock edge
  (the channel's interface rule: the search must not start before the bias is valid). DONE
  rises 126.7 us later, at 150.0 us.
- One transient a run: an Icarus d_cosim instance runs once per ngspice process.
- Every figure comes from a `meas` that voids the run when it fails: DONE must rise (in the
  channel bench, before the pattern starts at 155 us); windows must lie inside the run.

## trim

The harness takes a compiled file through its instance parameter `vvp`; the trim bench names
`build/sar/tislew_sar_step.vvp` (`make sar-step`): the search logic plus the bench fixture
`benches/tislew_sar_step.sv`, which after DONE holds k for 8 us, then k-1, then k+1 (clamped to
0..31), then the balance code 16, in normal mode. Offsets are OUT - IN averaged over the last
2 us of each window; the window at code 16 gives offset_untrimmed_mv (design review R18). The
deck reads the codes back in each window and voids the run, printing nothing, if they are not
k, k-1, k+1, 16 or SRCH is still high. At code 16 IN then moves to 0.3 V and to VDD - 0.3 V for
8 us each (offset_lo_mv, offset_hi_mv: one input pair alone, R18). Simulated time 198.3 us (the
20 us ramp, 3.3 us, the 126.7 us search, 6 x 8 us, 0.3 us).

## channel

IN: mid-supply, then from 155 us 10 us a level: mid, 0.3, 2.7, 0.3, 1.50, 1.51, 0.2,
VDD - 0.2, then VDD - 0.3, VDD - 0.8, VDD - 0.3, VDD - 0.4, VDD - 0.3, 0.3, 0.8, 0.3, 0.4, 0.3,
mid, mid + 0.5, mid, mid - 0.5, mid (22 steps), 10 ns edges at the source, then 10 kOhm. Each
step prints |FAR - IN| at the IN pin 5 us after it (err_s1..err_s22) and the delay until OUT has
moved 10% of it (delay_s1..delay_s22; delay_max_ns, the worst of the steps of 0.45 V or more);
slew at OUT between 0.78 V and 2.22 V on steps 2 and 3. Simulated time 385.1 us.
The deck writes `channel_wave.data` (time, IN, OUT, FAR over the pattern) in its run folder;
`make channel-plot` runs the bench at tt and `scripts/plot_channel.py` draws
`docs/channel_tt.png` (tests: `make test-plot`). The committed plot was drawn by `scripts/plot_channel.py` from the
`channel_wave.data` of the tt channel run inside the sign-off run of commit 8b05a6b (`.ci/run`,
clean clone, 2026-12-24).

## What was run (schematic, tt, one ngspice at a time)

Each run simulated what it reports; no corner other than tt, no crossing, no extracted netlist.

| run | time | figures |
|---|---|---|
| trim, tt, nominal (`--samples 0`) | 2 min 55 s | code 15, offset_mv 0.599 (signed -0.599), k-1 -1.804, k+1 +0.603, rounds 1 |
| trim, tt, `--samples 2`, sample 1 | ~3 min | code 15, offset_mv 0.484, k-1 -1.659, k+1 +0.680, rounds 1 |
| trim, tt, `--samples 2`, sample 2 | ~3 min | code 14, offset_mv 0.853, k-1 -2.029, k+1 +0.344, **rounds 0** |
| channel, tt (`make channel-plot`) | 3 min 51 s (4 min 18 s before) | code 15, slew 9.13 / 8.25 V/us, err_rise 0.620, err_fall 0.714, err_max 0.719 mV |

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

## Design failures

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
