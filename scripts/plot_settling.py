#!/usr/bin/env python3
"""Far-end error against time after the 0.3 V to 2.7 V step and the step back."""

import sys
from pathlib import Path

import plot_channel
import wave_data

LOW, HIGH = 0.3, 2.7
LIMIT_MV, READ_US = 2.0, 5.0
SPAN_US = 9.9


def edges(wave):
    """Times where IN leaves LOW for HIGH (rising) and HIGH for LOW (falling), first of each."""
    t, vin = wave["time_s"], wave["in_v"]
    middle = (LOW + HIGH) / 2
    found = {}
    for i in range(1, len(t)):
        if (vin[i - 1] - middle) * (vin[i] - middle) > 0:
            continue
        before = level_at(t, vin, t[i] - 1e-6)
        after = level_at(t, vin, t[i] + 2e-6)
        for name, start, end in (("rise", LOW, HIGH), ("fall", HIGH, LOW)):
            if name not in found and abs(before - start) < 0.02 and abs(after - end) < 0.02:
                found[name] = t[i]
    if set(found) != {"rise", "fall"}:
        raise wave_data.WaveError(f"no {LOW} V <-> {HIGH} V step in both directions")
    return found


def level_at(t, values, when):
    for i, ti in enumerate(t):
        if ti >= when:
            return values[i]
    return values[-1]


def error_after(wave, edge):
    """(us from the edge, |far end - IN| in mV) over SPAN_US."""
    t, vin, far = wave["time_s"], wave["in_v"], wave["far_v"]
    points = [((ti - edge) * 1e6, abs(f - v) * 1e3)
              for ti, v, f in zip(t, vin, far) if edge <= ti <= edge + SPAN_US * 1e-6]
    return [p[0] for p in points], [max(p[1], 1e-3) for p in points]


def plot(wave, label, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    found = edges(wave)
    for name, text in (("rise", "0.3 V to 2.7 V"), ("fall", "2.7 V to 0.3 V")):
        t_us, err = error_after(wave, found[name])
        ax.semilogy(t_us, err, lw=1.0, label=text)
    ax.axhline(LIMIT_MV, color="0.3", lw=0.8, ls="--")
    ax.axvline(READ_US, color="0.3", lw=0.8, ls=":")
    ax.set_xlim(0, SPAN_US)
    ax.set_ylim(1e-3, 5e3)
    ax.set_xlabel("time from the step (us)")
    ax.set_ylabel("|far end - IN| (mV)")
    ax.set_title(f"far-end settling, {label}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) != 4:
        print("usage: plot_settling.py CHANNEL_RUN_FOLDER COMMIT OUT.png", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        wave = plot_channel.read_wave(folder / "channel_wave.data")
        label = f"commit {argv[2]}, bench channel, {folder.name}, {wave_data.view_of(folder)}"
        plot(wave, label, argv[3])
    except wave_data.WaveError as error:
        print(f"plot_settling: {error}", file=sys.stderr)
        return 1
    print(f"plot_settling: {label} -> {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
