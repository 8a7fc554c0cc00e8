#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SETTLE_BAND = 5e-3  # V, the far end is settled once it stays this close to its final level
STEP_LOW, STEP_HIGH = 0.3, 2.7
FIT_WINDOW = (0.1, 0.9)  # share of the step over which slew and boost are fitted
FLAT_SLOPE = 1.0  # V/us per V: below it rate does not grow with the gap over the window
FLAT_SLOPE_SET = 100.0  # V/us per V, then: the boost is at its cap across the window
TAU_GAPS = (0.01, 0.1)  # V of IN-OUT gap over which the first-order settling is fitted

# times of the step deck (benches/model_step.sp), s
T_RISE, T_FALL, T_SMALL = 40e-6, 50e-6, 60e-6

MODEL_SOURCES = [ROOT / "model/tislew_model.sv", ROOT / "model/tislew_model_drive.sv"]


class BenchError(Exception):
    pass


def expand(text, variables):
    return re.sub(r"\$(\w+)", lambda m: variables.get(m.group(1), m.group(0)), text)


def ngspice(deck, folder):
    log = folder / (deck.stem + ".log")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(Error|Fatal)\b|error:|[Tt]imestep too small|aborted|interrupted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{deck.name}: ngspice failed: {(bad or ['exit %d' % done.returncode])[0]}")
    return done.stdout


def values(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def read_columns(path, count):
    try:
        data = np.loadtxt(path, skiprows=1 if not _numeric(path) else 0, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if data.shape[1] != count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {count}")
    return data.T


def _numeric(path):
    with open(path) as handle:
        first = handle.readline().split()
    try:
        [float(word) for word in first]
        return bool(first)
    except ValueError:
        return False


def settling_time(t, v, t_step, t_end, band=SETTLE_BAND):
    """Time from t_step until v stays within band of its level over the last 0.5 us before t_end."""
    window = (t >= t_step) & (t <= t_end)
    tw, vw = t[window], v[window]
    tail = tw >= t_end - 0.5e-6
    if tw.size < 10 or tail.sum() < 2 or tw[-1] < t_end - 1e-9:
        raise BenchError(f"no waveform from {t_step * 1e6:.2f} to {t_end * 1e6:.2f} us")
    final = vw[tail].mean()
    outside = np.flatnonzero(np.abs(vw - final) > band)
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= tw.size or tw[outside[-1]] >= t_end - 0.5e-6:
        raise BenchError(f"not settled within {band * 1e3:.1f} mV by {t_end * 1e6:.2f} us")
    return tw[outside[-1] + 1] - t_step


def slew_20_80(t, v, t_step, low, high):
    rising = high > low
    level = lambda share: low + share * (high - low)
    after = t >= t_step
    times = []
    for share in (0.2, 0.8):
        crossed = np.flatnonzero(after & ((v >= level(share)) if rising else (v <= level(share))))
        if crossed.size == 0:
            raise BenchError(f"the step from {low} V never reaches {level(share):.2f} V")
        times.append(t[crossed[0]])
    if times[1] <= times[0]:
        raise BenchError("20% and 80% crossings out of order")
    return 0.6 * abs(high - low) / (times[1] - times[0]) / 1e6


def transit_us(unboosted, threshold, slope, cap, swing):
    """Time for the boosted follower to cross 20% to 80% of a step, from the gap it sees."""
    gap = np.linspace(0.2 * swing, 0.8 * swing, 601)
    rate = unboosted + np.clip(slope * (gap - threshold), 0.0, cap)
    return np.trapezoid(1.0 / rate, gap)


def fit_boost(t, vin, vnear, t_step, low, high, unboosted, slew):
    """Extra slew over the unboosted follower against the IN-OUT gap, as threshold, slope and cap.

    A straight line through rate against gap gives the threshold and a first slope; then the cap,
    or the slope where the cap is not reached, is set so that the 20-80% time equals the transistors'.
    """
    sign = 1.0 if high > low else -1.0
    swing = abs(high - low)
    rate = sign * np.gradient(vnear, t) / 1e6
    gap = sign * (vin - vnear)
    share = sign * (vnear - low) / swing
    reached = np.flatnonzero((t >= t_step) & (share >= FIT_WINDOW[1]))
    if reached.size == 0:
        raise BenchError(f"the step from {low} V never reaches {FIT_WINDOW[1]:.0%} of its swing")
    window = (t >= t_step) & (t < t[reached[0]]) & (share >= FIT_WINDOW[0])
    if window.sum() < 10:
        raise BenchError(f"too few samples of the step from {low} V in the fit window")
    if slew <= unboosted:
        raise BenchError(f"no boost on the step from {low} V: {slew:.2f} V/us boosted, {unboosted:.2f} unboosted")

    slope, intercept = np.polyfit(gap[window], rate[window], 1)
    if slope > FLAT_SLOPE:
        threshold = max(0.0, (unboosted - intercept) / slope)
    else:
        threshold, slope = 0.0, FLAT_SLOPE_SET
    target = 0.6 * swing / slew
    open_cap = slope * (swing - threshold) + 1.0
    if transit_us(unboosted, threshold, slope, open_cap, swing) > target:
        low_scale, high_scale = 1.0, 1e3
        for _ in range(60):
            scale = math.sqrt(low_scale * high_scale)
            if transit_us(unboosted, threshold, slope * scale, open_cap * scale, swing) > target:
                low_scale = scale
            else:
                high_scale = scale
        slope *= high_scale
        return threshold, slope, slope * (swing - threshold)
    low_cap, high_cap = 0.0, open_cap
    for _ in range(60):
        cap = 0.5 * (low_cap + high_cap)
        if transit_us(unboosted, threshold, slope, cap, swing) > target:
            low_cap = cap
        else:
            high_cap = cap
    return threshold, slope, high_cap


def run_model(parameters, stimulus, folder, name, sample_ns=10.0):
    folder = Path(folder)
    stimulus_file, trace_file, binary = (folder / f"{name}.{ext}" for ext in ("stim", "trace", "vvp"))
    stimulus_file.write_text("".join(f"{time_ns:.3f} {level:.6f}\n" for time_ns, level in stimulus))
    options = [f"-Ptislew_model_drive.{key}={float(value)!r}" for key, value in parameters.items()]
    options.append(f"-Ptislew_model_drive.SAMPLE_NS={sample_ns!r}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tislew_model_drive", "-o", str(binary), *options,
                               *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError("iverilog: " + (compiled.stderr.strip().splitlines() or ["failed"])[0])
    ran = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus_file}", f"+trace={trace_file}"],
                         capture_output=True, text=True)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise BenchError("vvp: " + (ran.stdout + ran.stderr).strip()[-200:])
    t_ns, vin, vnear, vfar = read_columns(trace_file, 4)
    return t_ns * 1e-9, vin, vnear, vfar


def step_stimulus(start_ns):
    """The deck's boosted step: low, up at start_ns, down 10 us later, and 10 us to settle."""
    return [(0.0, STEP_LOW), (start_ns, STEP_HIGH), (start_ns + 10e3, STEP_LOW), (start_ns + 20e3, STEP_LOW)]


def fit_tau(t, vin, vnear, t_step, low, high):
    """Gap over rate as the near end closes the last 100 mV to 10 mV of a step, before it first arrives."""
    sign = 1.0 if high > low else -1.0
    rate = sign * np.gradient(vnear, t) / 1e6
    gap = sign * (vin - vnear)
    arrived = np.flatnonzero((t >= t_step + 10e-9) & (gap <= 0.0))
    if arrived.size == 0:
        raise BenchError(f"the step from {low} V never arrives")
    window = (t >= t_step + 10e-9) & (t < t[arrived[0]]) & (gap >= TAU_GAPS[0]) & (gap <= TAU_GAPS[1]) & (rate > 0)
    if window.sum() < 3:
        raise BenchError(f"too few samples to fit the settling of the step from {low} V")
    return float(np.median(gap[window] / rate[window]))


def fit(folder, variables):
    for name in ("model_step", "model_dc"):
        deck = folder / f"{name}.sp"
        deck.write_text(expand((ROOT / "benches" / f"{name}.sp").read_text(), variables))

    step_log = ngspice(folder / "model_step.sp", folder)
    dc_log = ngspice(folder / "model_dc.sp", folder)
    step = values(step_log, ["slew_rise_vus", "slew_fall_vus", "unboosted_rise_vus", "unboosted_fall_vus"])
    dc = values(dc_log, ["offset_mv", "lsb_mv", "iq_ua"])
    t, vin, vnear, vfar, _, _ = read_columns(folder / "model_step.data", 6)

    parameters = {
        "VDD": float(variables["SIGNOFF_VDD"]),
        "SLEW_RISE": step["unboosted_rise_vus"],
        "SLEW_FALL": step["unboosted_fall_vus"],
        "LSB_MV": dc["lsb_mv"],
        "OFFSET_MV": dc["offset_mv"],
        "IQ_UA": dc["iq_ua"],
    }
    rise = fit_boost(t, vin, vnear, T_RISE, STEP_LOW, STEP_HIGH, parameters["SLEW_RISE"], step["slew_rise_vus"])
    fall = fit_boost(t, vin, vnear, T_FALL, STEP_HIGH, STEP_LOW, parameters["SLEW_FALL"], step["slew_fall_vus"])
    parameters.update(THRESHOLD_RISE=rise[0], BOOST_RISE=rise[1], CAP_RISE=rise[2],
                      THRESHOLD_FALL=fall[0], BOOST_FALL=fall[1], CAP_FALL=fall[2])
    # the falling step ends at the unboosted slew, so only the rising one shows the settling
    parameters["TAU_US"] = fit_tau(t, vin, vnear, T_RISE, STEP_LOW, STEP_HIGH)
    return parameters, step, (t, vfar)


def percent_errors(transistor, model):
    if set(transistor) != set(model) or min(transistor.values()) <= 0.0:
        raise BenchError("settling times missing or not positive")
    return {edge: 100 * abs(model[edge] - transistor[edge]) / transistor[edge] for edge in transistor}


def agreement(parameters, transistor, folder):
    t, vfar = transistor
    settle = {"rise": settling_time(t, vfar, T_RISE, T_FALL), "fall": settling_time(t, vfar, T_FALL, T_SMALL)}
    start = 10e3
    mt, _, mnear, mfar = run_model(parameters, step_stimulus(start), folder, "step", sample_ns=2.0)
    model = {"rise": settling_time(mt, mfar, start * 1e-9, (start + 10e3) * 1e-9),
             "fall": settling_time(mt, mfar, (start + 10e3) * 1e-9, (start + 20e3) * 1e-9)}
    errors = percent_errors(settle, model)
    slews = {"rise": slew_20_80(mt, mnear, start * 1e-9, STEP_LOW, STEP_HIGH),
             "fall": slew_20_80(mt, mnear, (start + 10e3) * 1e-9, STEP_HIGH, STEP_LOW)}
    return settle, model, errors, slews


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    variables = dict(os.environ, ROOT=str(ROOT))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if key not in variables:
            print(f"model bench: {key} is not set (run it from signoff)", file=sys.stderr)
            return 2
    try:
        parameters, step, transistor = fit(folder, variables)
        settle, model, errors, slews = agreement(parameters, transistor, folder)
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for key, value in sorted(parameters.items()):
        print(f"parameter {key} {value:.6g}")
    for edge in ("rise", "fall"):
        print(f"settle_{edge}_transistor_us = {settle[edge] * 1e6:.4f}")
        print(f"settle_{edge}_model_us = {model[edge] * 1e6:.4f}")
        print(f"settle_{edge}_err_pct = {errors[edge]:.3f}")
    print(f"settle_err_pct = {max(errors.values()):.3f}")
    print(f"transistor_slew_rise = {step['slew_rise_vus']:.4f}")
    print(f"transistor_slew_fall = {step['slew_fall_vus']:.4f}")
    print(f"model_slew_rise = {slews['rise']:.4f}")
    print(f"model_slew_fall = {slews['fall']:.4f}")
    print(f"model_lsb_mv = {parameters['LSB_MV']:.4f}")
    print(f"model_iq_ua = {parameters['IQ_UA']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
