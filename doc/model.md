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
section's RC. iq is IQ_UA.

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
| OPEN_RATE | V/us per mV | 0.015 | not fitted: the plan's open-loop estimate; only its sign acts on cmp |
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

Runs of `signoff sim signoff/tislew.toml model --corner C` on commit COMMIT, extracted core,
other blocks schematic, no mismatch.

RESULTS

The model settles later than the transistors at every corner. After the slew the transistors'
near end overshoots the target by 46 to 48 mV on the rising step and 15 to 54 mV on the falling
one, for about a microsecond, which pushes the far end onward; the first-order model does not
overshoot. Fed to the same line with its
overshoot clipped at the target, the transistors' near end at tt settles the far end in
2.56 us rising and 2.64 us falling, against 2.21 and 2.32 us as simulated.

## Sweeps

Each sweep runs once, outside CI, from the parameters of the model bench run RUN at tt
(`make model-fit`, into build/model-fit). Results and each file's table are in the sweep's
folder under build/.

SWEEPS

## Limitations

- The follower is first order, so the large-signal overshoot of the near end is not modelled.
- The slews and the settling constant are fitted on the specification's line. For other loads
  the model keeps them, while the transistors' output stage, which is current-limited at the
  start of a step into a 1 kOhm first section, is not; the load sweep is an extrapolation.
- The comparison is ideal: the down-shifter's offset and hysteresis (at most 15 mV at OUT) and
  the comparator's resolution (about 0.1 mV) are not in the model, so the trim sweep shows the
  SAR's rounding alone.
