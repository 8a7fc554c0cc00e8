#!/usr/bin/env python3
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402

ROOT = bench.ROOT
LEVEL_NS = 10e3
READ_NS = 5e3
GRAY_LEVELS = 16
LOADS_R = [2e3, 5e3, 10e3, 20e3]
LOADS_C = [100e-12, 150e-12, 200e-12, 300e-12]
DRAWS = 1000
TRIM_SEED = 7
TRIM_STEP_NS = 10.0  # the search has no line edge to resolve


def load_parameters(path):
    parameters = json.loads(Path(path).read_text())
    required = {"VDD", "SLEW_RISE", "SLEW_FALL", "TAU_US", "LSB_MV", "OFFSET_MV", "IQ_UA"}
    if not required <= parameters.keys():
        raise bench.BenchError(f"{path}: missing {sorted(required - parameters.keys())}")
    return parameters


def euler_circuit(count):
    """A closed walk over the levels that takes every ordered pair exactly once."""
    unused = {i: [j for j in range(count) if j != i] for i in range(count)}
    stack, walk = [0], []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def errors_after_steps(trace, stimulus, read_ns=READ_NS):
    t, vin, _, vfar = trace
    times = np.array([time_ns for time_ns, _ in stimulus[1:-1]]) * 1e-9 + read_ns * 1e-9
    if times[-1] > t[-1]:
        raise bench.BenchError("the trace ends before the last reading")
    return np.interp(times, t, vfar) - np.interp(times, t, vin)


def pattern(parameters, folder):
    vdd = parameters["VDD"]
    levels = np.linspace(0.1, vdd - 0.1, GRAY_LEVELS)
    walk = euler_circuit(GRAY_LEVELS)
    steps = list(zip(walk[:-1], walk[1:]))
    if len(steps) != GRAY_LEVELS * (GRAY_LEVELS - 1) or len(set(steps)) != len(steps):
        raise bench.BenchError("the walk does not take every step once")
    stimulus = [(0.0, levels[walk[0]])]
    stimulus += [((k + 1) * LEVEL_NS, levels[level]) for k, level in enumerate(walk[1:])]
    stimulus.append(((len(walk)) * LEVEL_NS, levels[walk[-1]]))
    trace = bench.run_model(parameters, stimulus, folder, "pattern")
    errors = errors_after_steps(trace, stimulus)
    worst = int(np.argmax(np.abs(errors)))
    lines = [f"levels {GRAY_LEVELS} from 0.1 V to {vdd - 0.1:.2f} V, steps {len(steps)}, error read "
             f"{READ_NS / 1e3:.0f} us after each",
             f"far-end error: largest {abs(errors[worst]) * 1e3:.4f} mV on {levels[steps[worst][0]]:.3f} -> "
             f"{levels[steps[worst][1]]:.3f} V, mean {np.mean(np.abs(errors)) * 1e3:.4f} mV, "
             f"steps above 2 mV {int(np.sum(np.abs(errors) > 2e-3))}"]
    with open(folder / "pattern_steps.txt", "w") as table:
        table.write("from_v to_v error_mv\n")
        for (i, j), error in zip(steps, errors):
            table.write(f"{levels[i]:.4f} {levels[j]:.4f} {error * 1e3:.4f}\n")
    return lines


def load(parameters, folder):
    lines = ["line R (kOhm) | C (pF) | rise error (mV) | fall error (mV) | settle rise (us) | settle fall (us)"]
    start = 10e3
    stimulus = bench.step_stimulus(start)
    for resistance in LOADS_R:
        for capacitance in LOADS_C:
            run = dict(parameters, LINE_R=resistance, LINE_C=capacitance)
            trace = bench.run_model(run, stimulus, folder, "load", sample_ns=2.0)
            rise, fall = np.abs(errors_after_steps(trace, stimulus))
            t, _, _, vfar = trace
            settle = [settled_us(t, vfar, (start + k * 10e3) * 1e-9, (start + (k + 1) * 10e3) * 1e-9) for k in (0, 1)]
            lines.append(f"{resistance / 1e3:g} | {capacitance * 1e12:g} | {rise * 1e3:.4f} | {fall * 1e3:.4f} | "
                         f"{settle[0]} | {settle[1]}")
    return lines


def settled_us(t, v, t_step, t_end):
    try:
        return f"{bench.settling_time(t, v, t_step, t_end) * 1e6:.3f}"
    except bench.BenchError:
        return f"over {(t_end - t_step) * 1e6 - 0.5:g}"


def trim_sigma(samples_folder):
    offsets = []
    for log in sorted(Path(samples_folder).glob("*sample_*/run.log")):
        match = re.search(r"^offset_untrimmed_signed_mv\s*=\s*(\S+)", log.read_text(), re.M)
        if match:
            offsets.append(float(match.group(1)))
    if len(offsets) < 5:
        raise bench.BenchError(f"{samples_folder}: {len(offsets)} trim samples with an untrimmed offset, need 5")
    return float(np.std(offsets, ddof=1)), len(offsets)


def trim(parameters, folder, samples_folder):
    sigma, count = trim_sigma(samples_folder)
    draws = np.random.default_rng(TRIM_SEED).normal(0.0, sigma, DRAWS) + parameters["OFFSET_MV"]
    top = folder / "trim_top.sv"
    with open(top, "w") as handle:
        handle.write(TRIM_TOP_HEAD)
        for k, offset in enumerate(draws):
            handle.write(TRIM_INSTANCE.format(k=k, offset=float(offset), lsb=float(parameters["LSB_MV"]),
                                              vdd=float(parameters["VDD"]), step=TRIM_STEP_NS))
        handle.write("endmodule\n")
    binary = folder / "trim.vvp"
    sources = [ROOT / "rtl/tislew_sar.sv", ROOT / "model/tislew_model.sv", top]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tislew_model_trim", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise bench.BenchError("iverilog: " + compiled.stderr.strip()[:300])
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    found = [tuple(map(float, line.split()[1:])) for line in ran.stdout.splitlines() if line.startswith("draw ")]
    if ran.returncode != 0 or len(found) != DRAWS:
        raise bench.BenchError(f"vvp: {len(found)} of {DRAWS} searches ended")
    found = np.array(sorted(found))
    if not np.array_equal(found[:, 0], np.arange(DRAWS)):
        raise bench.BenchError("a search reported twice or not at all")
    codes, residual = found[:, 1], found[:, 2]
    in_range = np.abs(draws - parameters["OFFSET_MV"]) < 15 * parameters["LSB_MV"]
    (folder / "trim_draws.txt").write_text("untrimmed_mv code residual_mv\n" + "".join(
        f"{d:.4f} {int(c)} {r:.4f}\n" for d, c, r in zip(draws, codes, residual)))
    return [f"sigma {sigma:.4f} mV from {count} trim samples at {samples_folder}, LSB {parameters['LSB_MV']:.4f} mV, "
            f"draws {DRAWS} (seed {TRIM_SEED})",
            f"residual after trim: largest {np.max(np.abs(residual)):.4f} mV, within LSB/2 "
            f"{int(np.sum(np.abs(residual) <= parameters['LSB_MV'] / 2 + 1e-9))}, above 1 mV "
            f"{int(np.sum(np.abs(residual) > 1.0))}, draws beyond the DAC's 15 LSB {int(np.sum(~in_range))}, "
            f"codes {int(codes.min())}-{int(codes.max())}"]


TRIM_TOP_HEAD = """`timescale 1ns / 1ps
module tislew_model_trim;
  logic clk = 1'b0, rst_n = 1'b0;
  always #500 clk = ~clk;
  initial begin
    #2300 rst_n = 1'b1;
    #130000 $finish;
  end
"""

TRIM_INSTANCE = """  real vin{k}, vnear{k}, vfar{k}, iq{k};
  logic [4:0] code{k};
  logic srch{k}, open{k}, done{k}, cmp{k};
  tislew_sar sar{k} (.clk, .rst_n, .cmp(cmp{k}), .trim(code{k}), .srch(srch{k}), .open(open{k}), .done(done{k}));
  tislew_model #(.VDD({vdd!r}), .OFFSET_MV({offset!r}), .LSB_MV({lsb!r}), .STEP_NS({step!r}))
      model{k} (.vin(vin{k}), .code(code{k}), .srch(srch{k}), .open(open{k}), .vnear(vnear{k}),
                .vfar(vfar{k}), .iq(iq{k}), .cmp(cmp{k}));
  initial vin{k} = {vdd!r} / 2.0;
  always @(posedge done{k}) #100 $display("draw {k} %0d %.4f", code{k}, 1e3 * model{k}.offset);
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["pattern", "load", "trim"])
    parser.add_argument("parameters")
    parser.add_argument("folder")
    parser.add_argument("--samples", help="folder of trim runs (signoff sim ... trim --samples N)")
    options = parser.parse_args()
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameters = load_parameters(options.parameters)
        if options.sweep == "pattern":
            lines = pattern(parameters, folder)
        elif options.sweep == "load":
            lines = load(parameters, folder)
        else:
            if not options.samples:
                raise bench.BenchError("the trim sweep needs --samples")
            lines = trim(parameters, folder, options.samples)
    except bench.BenchError as error:
        print(f"model {options.sweep} failed: {error}", file=sys.stderr)
        return 1
    lines.insert(0, f"parameters from {options.parameters}")
    (folder / f"{options.sweep}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
