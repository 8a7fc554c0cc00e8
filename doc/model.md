# Real-number model

`model/tislew_model.sv` is a real-number SystemVerilog model of one tislew channel on its data
line, for Icarus (`iverilog -g2012`). It covers the boosted slew, the settling at both ends of
the line, the offset against the trim code, the quiescent current and the comparison of the
search's open phase. Its parameters are fitted at each corner by the model bench from
simulations of the transistor channel, and its far-end settling time is held to the extracted
channel's by the row model_agree.

## Ports

| port | direction | type | description |
| --- | --- | --- | --- |
| vin | input | real | IN, V |
| code | input | logic [4:0] | trim code T4..T0 |
| srch | input | logic | search mode |
| open | input | logic | open-loop phase, acts only with srch |
| vnear | output | real | OUT, the near end of the line, V |
| vfar | output | real | the far end of the line, V |
| iq | output | real | quiescent supply current, uA |
| cmp | output | logic | OUT > VMID, in search only |

## Equations

The model steps every STEP_NS. The input-referred offset is

    offset = OFFSET_MV + (code - BALANCE) * LSB_MV - (srch ? LSB_MV / 2 : 0)

A larger code steers more DAC current to summing node A and raises OUT, as the trimdac bench
shows, and the search element on node B takes half an LSB off while SRCH is high, so that the
search rounds. In normal mode and in the search's follower phase the near end follows the
target (IN plus offset in normal mode, VMID plus offset in search) as a first-order settling
under a slew limit:

    gap   = target - vnear
    slew  = SLEW_RISE + min(BOOST_RISE * max(gap - THRESHOLD_RISE, 0), CAP_RISE)     (gap > 0)
          = SLEW_FALL + min(BOOST_FALL * max(-gap - THRESHOLD_FALL, 0), CAP_FALL)   (gap < 0)
    dvnear/dt = clip(gap / TAU_US, -slew, slew)

The boost term is dropped in search, where the channel turns its boost off. In the open phase
(srch and open) the near end runs away from where it stands at OPEN_RATE times the offset, in
the offset's direction, clipped at the rails, and cmp is vnear > VMID. The near end drives five
RC sections of LINE_R / 5 and LINE_C / 5, integrated in substeps of at most a quarter of one
section's RC. iq is IQ_UA. An unknown srch or open counts as low, so that the reals stay
defined before the search logic's reset.

## Parameters

| parameter | unit | default | set by the model bench from |
| --- | --- | --- | --- |
| VDD, VMID | V | 3.3, VDD / 2 | the corner |
| SLEW_RISE, SLEW_FALL | V/us | 1.0 | 20-80% slew of the unboosted follower: the channel in its search follower phase, VMID stepped 0.3 V <-> 2.7 V |
| THRESHOLD_RISE, THRESHOLD_FALL | V | 0.3 | intercept of the rate-against-gap line of the boosted step |
| BOOST_RISE, BOOST_FALL | V/us per V | 20 | slope of that line |
| CAP_RISE, CAP_FALL | V/us | 8 | set so that the 20-80% time of the boosted step equals the transistors' |
| TAU_US | us | 0.1 | gap over rate while the rising step closes its last 100 mV to 10 mV |
| BALANCE | code | 16 | the DAC's balanced code (a fixed unit on node B), not fitted |
| LSB_MV | mV | 1.2 | half the offset difference of codes 17 and 15 |
| OFFSET_MV | mV | 0 | offset at code 16 (no mismatch in the bench) |
| IQ_UA | uA | 22 | supply current of the idle channel at code 16 |
| OPEN_RATE | V/us per mV | 0.015 | not fitted: an estimate of gm / Cc of the open loop; only the sign of the offset acts on cmp |
| LINE_R, LINE_C | Ohm, F | 5 kOhm, 150 pF | the line |
| STEP_NS | ns | 1 | time step |

Where the rate does not grow with the gap across the step (rising steps at every corner), the
boost is at its cap across the fitted window: the threshold is 0 and the slope 100 V/us per V.
Where a line with no cap is still slower than the transistors, its slope is raised until the
20-80% times agree.

## The model bench

`model` in `signoff/tislew.toml` is a command bench (`python3 model/bench.py`) over the cells
tislew_bias, tislew_core (extracted), tislew_lsup, tislew_lsdn and the kit's sg13g2_buf_1. At
each corner it runs two decks of its own in ngspice, each the whole channel (`circuits/tislew.sp`)
with its logic lines held through sg13g2 buffers:

- `benches/model_step.sp`: two channels on the line. One is in normal mode with IN stepped
  0.3 V -> 2.7 V -> 0.3 V, 10 us apart; the other is in the search follower phase with VMID
  stepped the same way, so its boost is off. 70 us of transient on a 2 ns grid.
- `benches/model_dc.sp`: three channels at codes 15, 16 and 17, IN at mid-supply, each on
  its own supply; offsets and the current of the channel at code 16 averaged over 50-60 us.

It fits the parameters, writes them to `model_parameters.json` in the run folder, runs the model
in Icarus (`model/tislew_model_drive.sv`) on the same step, and measures the far-end settling
time of both. The far end is settled once it stays within 5 mV of its mean over the last 0.5 us
before the next step. settle_err_pct is the worse of the rising and falling steps' differences,
in percent of the transistors' time. The bench fails, exit 1, when ngspice reports an error,
when a figure is missing or is no number, when a fit has too few samples or finds no boost, when
Icarus warns, and when a step does not settle. It takes about 4 minutes of one core a corner.

## Results

Runs of `signoff sim signoff/tislew.toml model --corner C` on commit 650731d, extracted core,
other blocks schematic, no mismatch (tt is `make model-fit`, into build/model-fit). Settling
times are of the far end, to within 5 mV; slews are of the near end, 20-80% of the step.

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| settle_err_pct (row model_agree, at most 15) | 10.43 | 14.26 | 8.36 |
| far-end settling, rising, transistors / model (us) | 2.206 / 2.436 | 2.202 / 2.472 | 2.316 / 2.478 |
| far-end settling, falling, transistors / model (us) | 2.318 / 2.522 | 2.174 / 2.484 | 2.296 / 2.488 |
| slew rising, transistors / model_slew_rise (V/us) | 9.66 / 9.73 | 7.68 / 7.66 | 9.56 / 8.18 |
| slew falling, transistors / model_slew_fall (V/us) | 5.54 / 5.54 | 7.21 / 7.20 | 6.78 / 6.79 |
| unboosted slew rising / falling (V/us) | 0.908 / 0.683 | 0.675 / 0.490 | 1.287 / 0.997 |
| TAU_US (us) | 0.018 | 0.016 | 0.109 |
| model_lsb_mv | 1.209 | 1.297 | 1.204 |
| OFFSET_MV | 0.046 | 0.041 | 0.101 |
| model_iq_ua | 22.45 | 17.37 | 29.82 |

The rising step's boost is at its cap across the fitted window at every corner (CAP_RISE 8.75,
7.01 and 8.27 V/us); the falling one's grows with the gap at tt and ff_hot (BOOST_FALL 4.58 and
5.43 V/us per V) and is at its cap at ss_cold (6.72 V/us). At ff_hot the approach is slower
(TAU_US 0.109 us), which limits the model's rising slew to 8.18 V/us against the transistors'
9.56. Each corner takes about 4 minutes of one core, most of it the step deck.

The model settles later than the transistors at every corner. After the slew the transistors'
near end overshoots the target by 46 to 48 mV on the rising step and 15 to 54 mV on the falling
one, for about a microsecond, which pushes the far end onward; the first-order model does not
overshoot. Fed to the same line with its
overshoot clipped at the target, the transistors' near end at tt settles the far end in
2.56 us rising and 2.64 us falling, against 2.21 and 2.32 us as simulated.

## Sweeps

Each sweep ran once, outside CI: model-pattern on commit 650731d, model-load and model-trim on
commit 41192ec, which changed only how the load sweep prints a step that does not settle. All
take the parameters of the tt run above (build/model-fit/spec/model/tt/model_parameters.json).
Far-end errors are |far end - IN| 5 us after a step and include the fitted offset at code 16
(0.046 mV).

| target | what it runs | result |
| --- | --- | --- |
| `make model-pattern` | 16 levels evenly from 0.1 V to 3.2 V, every one of the 240 steps between them once (a closed walk), 10 us a level | largest error 0.053 mV (3.2 V -> 0.1 V), mean 0.046 mV, no step above 2 mV; 42 s |
| `make model-load` | the 0.3 V <-> 2.7 V step on lines of 2, 5, 10 and 20 kOhm and 100, 150, 200 and 300 pF | table below; 12 s |
| `make model-trim` | 1000 draws of the untrimmed offset (seed 7), the search logic `rtl/tislew_sar.sv` around one model each in Icarus, offset read in normal mode after DONE | largest residual 0.604 mV, every draw within LSB/2 (0.605 mV), none above 1 mV, codes 13-20; 7 min |

model-trim draws from a normal distribution about the fitted offset with the sigma of the
untrimmed offsets (`offset_untrimmed_signed_mv`) of the trim bench's 10 mismatch samples at tt,
`signoff sim signoff/tislew.toml trim --corner tt --samples 10`, run on commit b0ef5be (the same
circuits) into build/model-trim-samples: 1.457 mV. No draw lies beyond the DAC's 15 LSB. The
transistors' own largest residual on those samples was 0.305 mV.

Far-end error against the line (model-load). The near end of the model is an ideal source, so
lines of equal RC product give equal results; the slew and settling constant are those fitted
on 5 kOhm and 150 pF.

| line RC (us) | lines (kOhm x pF) | error rising / falling (mV) | settling rising / falling (us) |
| --- | --- | --- | --- |
| 0.2 | 2 x 100 | 0.046 / 0.046 | 0.72 / 0.91 |
| 0.3 | 2 x 150 | 0.046 / 0.046 | 1.03 / 1.17 |
| 0.4 | 2 x 200 | 0.046 / 0.046 | 1.34 / 1.45 |
| 0.5 | 5 x 100 | 0.046 / 0.046 | 1.65 / 1.75 |
| 0.6 | 2 x 300 | 0.046 / 0.046 | 1.96 / 2.06 |
| 0.75 | 5 x 150 | 0.042 / 0.051 | 2.44 / 2.52 |
| 1.0 | 5 x 200, 10 x 100 | 0.081 / 0.195 | 3.22 / 3.30 |
| 1.5 | 5 x 300, 10 x 150 | 3.76 / 4.24 | 4.80 / 4.87 |
| 2.0 | 10 x 200, 20 x 100 | 20.5 / 22.0 | 6.35 / 6.42 |
| 3.0 | 10 x 300, 20 x 150 | 109 / 114 | 8.62 / 8.65 |
| 4.0 | 20 x 200 | 250 / 258 | 9.35 / 9.36 |
| 6.0 | 20 x 300 | 565 / 569 | not settled within the 10 us level |

The 2 mV far-end error of the specification is met 5 us after the step up to a line RC of
1 us and missed from 1.5 us on.

The first run of model-load stopped on the 20 kOhm, 300 pF line, whose far end does not settle
within its 10 us level; the sweep now prints such a step as not settled.

## Planted fault

`tests/faults/bias_resistor_width.patch` draws the bias resistor of tislew_bias at twice its
width, so it has half its squares. The `[[fault]]` entry bias_resistor_width expects the row iq
to fail. On a patched copy of commit 4282145 the quiescent bench at tt gave 58.41 uA (limit
35 uA, extracted core), and the model bench at tt fitted model_iq_ua 58.41 uA with
settle_err_pct 1.35 (the clean channel: 22.45 uA). The fault was not run through
`signoff run --only faults`, which first simulates every row on a clean copy.

## Limitations

- The follower is first order, so the large-signal overshoot of the near end is not modelled.
- The slews and the settling constant are fitted on the specification's line. For other loads
  the model keeps them, while the transistors' output stage, which is current-limited at the
  start of a step into a 1 kOhm first section, is not; the load sweep is an extrapolation.
- The comparison is ideal: the down-shifter's offset and hysteresis (at most 15 mV at OUT) and
  the comparator's resolution (about 0.1 mV) are not in the model, so the trim sweep shows the
  SAR's rounding alone.
