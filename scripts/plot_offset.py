#!/usr/bin/env python3
"""Offset at mid-supply before the search (code 16) and after it, each mismatch sample."""

import re
import sys
from pathlib import Path

import wave_data

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT_MV = 1.0
NAMES = ("offset_untrimmed_signed_mv", "offset_signed_mv", "code")


def read_samples(folder):
    """{corner: [(sample, before mV, after mV, code)]}, signed OUT - IN."""
    samples = {c: [] for c in CORNERS}
    for run in sorted(Path(folder).glob("*_sample_*")):
        corner, _, number = run.name.rpartition("_sample_")
        if corner not in samples:
            continue
        try:
            log = (run / "run.log").read_text(errors="replace")
        except OSError as error:
            raise wave_data.WaveError(f"{run}: cannot read run.log: {error}") from error
        found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
        missing = [n for n in NAMES if n not in found]
        if missing:
            raise wave_data.WaveError(f"{run}/run.log: {', '.join(missing)} not printed")
        try:
            samples[corner].append((int(number), float(found[NAMES[0]]), float(found[NAMES[1]]),
                                    int(float(found["code"]))))
        except ValueError as error:
            raise wave_data.WaveError(f"{run}/run.log: {error}") from error
    if not any(samples.values()):
        raise wave_data.WaveError(f"{folder}: no sample runs")
    return {c: sorted(v) for c, v in samples.items() if v}


def plot(samples, label, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    colors = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    for k, (corner, runs) in enumerate(samples.items()):
        x = [n + 0.2 * (k - 1) for n, *_ in runs]
        ax.plot(x, [r[1] for r in runs], "x", color=colors[corner], ms=5, label=f"{corner}, before")
        ax.plot(x, [r[2] for r in runs], "o", color=colors[corner], ms=4, label=f"{corner}, after")
    ax.axhspan(-LIMIT_MV, LIMIT_MV, color="0.9", zorder=0)
    ax.axhline(0, color="0.5", lw=0.5)
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("OUT - IN at mid-supply (mV)")
    ax.set_title(f"offset before and after the search, {label}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) != 4:
        print("usage: plot_offset.py TRIM_RUN_FOLDER COMMIT OUT.png", file=sys.stderr)
        return 2
    try:
        samples = read_samples(argv[1])
        first = Path(argv[1]) / f"{next(iter(samples))}_sample_1"
        label = f"commit {argv[2]}, bench trim, {wave_data.view_of(first)}"
        plot(samples, label, argv[3])
    except wave_data.WaveError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1
    print(f"plot_offset: {sum(len(v) for v in samples.values())} samples, {label} -> {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
