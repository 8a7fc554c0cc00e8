#!/usr/bin/env python3
"""The gray-level pattern at typical: IN, the near end and the far end of the line."""

import sys
from pathlib import Path

import wave_data

COLUMNS = ("time_s", "in_v", "out_v", "far_v")


def read_wave(path):
    return wave_data.read_columns(path, COLUMNS, volts=COLUMNS[1:])


def plot_wave(wave, label, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t0 = wave["time_s"][0]
    t_us = [(t - t0) * 1e6 for t in wave["time_s"]]
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot(t_us, wave["in_v"], color="0.6", lw=1.6, label="IN")
    ax.plot(t_us, wave["out_v"], color="tab:blue", lw=0.8, label="OUT (near end)")
    ax.plot(t_us, wave["far_v"], color="tab:red", lw=1.0, ls="--", label="far end")
    ax.set_xlabel("time from the pattern's start (us)")
    ax.set_ylabel("V")
    ax.set_title(f"gray-level pattern, {label}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) != 4:
        print("usage: plot_channel.py CHANNEL_RUN_FOLDER COMMIT OUT.png", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        wave = read_wave(folder / "channel_wave.data")
        label = f"commit {argv[2]}, bench channel, {folder.name}, {wave_data.view_of(folder)}"
    except wave_data.WaveError as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 1
    plot_wave(wave, label, argv[3])
    print(f"plot_channel: {len(wave['time_s'])} points, {label} -> {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
