#!/usr/bin/env python3
"""A 0.3 V to 2.7 V step into the line, boosted (normal mode) against unboosted (SRCH=1)."""

import re
import subprocess
import sys
from pathlib import Path

import wave_data

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/plot-boost"
COLUMNS = ("time_s", "in_v", "out_boost_v", "far_boost_v", "out_plain_v", "far_plain_v")
EDGES_S = (40e-6, 60e-6)  # the step's edges in scripts/boost_step.sp
WINDOW_S = 8e-6


def figures(log):
    """The slews that the deck prints, name -> V/us."""
    found = dict(re.findall(r"^(slew_\w+_vus) = (\S+)$", log, re.M))
    names = [f"slew_{k}_{e}_vus" for k in ("boost", "plain") for e in ("rise", "fall")]
    missing = [n for n in names if n not in found]
    if missing:
        raise wave_data.WaveError(f"run.log: {', '.join(missing)} not printed")
    try:
        return {n: float(found[n]) for n in names}
    except ValueError as error:
        raise wave_data.WaveError(f"run.log: {error}") from error


def plot(data, slews, label, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for axis, edge, name, word in zip(axes, EDGES_S, ("rise", "fall"), ("rising", "falling")):
        keep = [i for i, t in enumerate(data["time_s"]) if edge - 0.5e-6 <= t <= edge + WINDOW_S]
        t_us = [(data["time_s"][i] - edge) * 1e6 for i in keep]
        axis.plot(t_us, [data["in_v"][i] for i in keep], color="0.6", lw=1.4, label="IN")
        axis.plot(t_us, [data["out_boost_v"][i] for i in keep], color="tab:blue", lw=1.0,
                  label=f"boosted, {slews[f'slew_boost_{name}_vus']:.2f} V/us")
        axis.plot(t_us, [data["out_plain_v"][i] for i in keep], color="tab:red", lw=1.0,
                  label=f"unboosted, {slews[f'slew_plain_{name}_vus']:.2f} V/us")
        axis.plot(t_us, [data["far_boost_v"][i] for i in keep], color="tab:blue", lw=0.8, ls=":")
        axis.plot(t_us, [data["far_plain_v"][i] for i in keep], color="tab:red", lw=0.8, ls=":")
        axis.set_xlabel(f"time from the {word} edge (us)")
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=6, loc="center right")
    axes[0].set_ylabel("V (solid: near end, dotted: far end)", fontsize=8)
    fig.suptitle(f"step into the line, {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        print("usage: plot_boost.py OUT.png", file=sys.stderr)
        return 2
    subprocess.run(["signoff", "sim", "scripts/plots.toml", "boost_step", "--corner", "tt",
                    "--out", str(RUN)], cwd=ROOT, check=False)
    folder = RUN / "spec/boost_step/tt"
    try:
        data = wave_data.read_columns(folder / "boost_step.data", COLUMNS, volts=COLUMNS[1:])
        slews = figures((folder / "run.log").read_text(errors="replace"))
        label = f"commit {wave_data.commit_here()}, deck scripts/boost_step.sp, tt, {wave_data.view_of(folder)}"
        plot(data, slews, label, argv[1])
    except (OSError, wave_data.WaveError) as error:
        print(f"plot_boost: {error}", file=sys.stderr)
        return 1
    print(f"plot_boost: {label} -> {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
