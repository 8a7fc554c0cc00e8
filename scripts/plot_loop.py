#!/usr/bin/env python3
"""Loop gain and phase of the follower at typical, with the line and with 10 pF, at mid-supply
and at the input level with the least margin into 10 pF."""

import subprocess
import sys
from pathlib import Path

import wave_data

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build/plots/loop_curve.sp"
RUN = ROOT / "build/plot-loop"
COLUMNS = ("freq_hz", "gain_line_db", "phase_line_deg", "gain_10p_db", "phase_10p_deg")

INCLUDE = ".include $ROOT/benches/loop.inc\n"
# written at each input level after the loop bench's phase lines, into its run folder
ANCHOR = "  let p2 = 180/pi*cph(t2)\n"
WRITE = """  set aplot = $curplot
  setplot new
  let freq_hz = real({$aplot}.frequency)
  let gain_line_db = {$aplot}.m1
  let phase_line_deg = {$aplot}.p1
  let gain_10p_db = {$aplot}.m2
  let phase_10p_deg = {$aplot}.p2
  setscale freq_hz
  set wr_singlescale
  set wr_vecnames
  wrdata loop_curve_{$lb}.data gain_line_db phase_line_deg gain_10p_db phase_10p_deg
  setplot $aplot
"""


def make_deck():
    """The loop bench with its shared part, benches/loop.inc, written in and patched."""
    deck = (ROOT / "benches/loop.sp").read_text()
    shared = (ROOT / "benches/loop.inc").read_text()
    if deck.count(INCLUDE) != 1:
        raise wave_data.WaveError("benches/loop.sp: no single line " + INCLUDE.strip())
    if shared.count(ANCHOR) != 1:
        raise wave_data.WaveError("benches/loop.inc: no single line " + ANCHOR.strip())
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text(deck.replace(INCLUDE, shared.replace(ANCHOR, ANCHOR + WRITE)))


def worst_label(log_text):
    """Label of the input level with the least margin into 10 pF, from the bench's printout."""
    margins = {}
    for line in log_text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.startswith("pm_10p_deg_in_"):
            try:
                margins[name[len("pm_10p_deg_"):]] = float(value)
            except ValueError as error:
                raise wave_data.WaveError(f"{name}: not a number: {value!r}") from error
    if not margins:
        raise wave_data.WaveError("no pm_10p_deg_in_* line in the loop bench's log")
    return min(margins, key=margins.get)


def crossing(data, gain, phase):
    """Frequency and phase margin where the gain first falls through 0 dB."""
    f, g, p = data["freq_hz"], data[gain], data[phase]
    for i in range(1, len(f)):
        if g[i - 1] > 0 >= g[i]:
            k = g[i - 1] / (g[i - 1] - g[i])
            return f[i - 1] + k * (f[i] - f[i - 1]), 180 + p[i - 1] + k * (p[i] - p[i - 1])
    raise wave_data.WaveError(f"{gain}: no 0 dB crossing")


def level_name(label):
    """'mid-supply', 'VDD - 0.3 V' or '0.3 V' for the bench's labels in_mid, in_vdd_0v3, in_0v3."""
    level = label[len("in_"):]
    if level == "mid":
        return "mid-supply"
    if level.startswith("vdd_"):
        return "VDD - " + level[len("vdd_"):].replace("v", ".") + " V"
    return level.replace("v", ".") + " V"


def plot(curves, label, png):
    """curves: (data, input level label, line style) for each level drawn."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for data, level, style in curves:
        for gain, phase, name, color in (("gain_line_db", "phase_line_deg", "line", "tab:blue"),
                                         ("gain_10p_db", "phase_10p_deg", "10 pF", "tab:red")):
            ugb, margin = crossing(data, gain, phase)
            text = f"{name}, IN at {level_name(level)}: {ugb / 1e6:.2f} MHz, {margin:.1f} deg"
            top.semilogx(data["freq_hz"], data[gain], color=color, lw=1.0, ls=style, label=text)
            bottom.semilogx(data["freq_hz"], data[phase], color=color, lw=1.0, ls=style)
            bottom.plot([ugb], [margin - 180], "o", color=color, ms=3)
    top.axhline(0, color="0.5", lw=0.5)
    bottom.axhline(-180, color="0.5", lw=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_ylim(-60, 100)
    bottom.set_ylim(-270, 0)
    top.set_title(f"loop gain, {label}", fontsize=8)
    top.legend(fontsize=7, loc="lower left")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        print("usage: plot_loop.py OUT.png", file=sys.stderr)
        return 2
    make_deck()
    subprocess.run(["signoff", "sim", "scripts/plots.toml", "loop_curve", "--corner", "tt",
                    "--out", str(RUN)], cwd=ROOT, check=False)
    folder = RUN / "spec/loop_curve/tt"
    try:
        try:
            log_text = (folder / "run.log").read_text(errors="replace")
        except OSError as error:
            raise wave_data.WaveError(f"{folder / 'run.log'}: cannot read: {error}") from error
        levels = ["in_mid"] + [w for w in [worst_label(log_text)] if w != "in_mid"]
        curves = [(wave_data.read_columns(folder / f"loop_curve_{level}.data", COLUMNS), level, style)
                  for level, style in zip(levels, ("-", "--"))]
        label = f"commit {wave_data.commit_here()}, bench loop, tt, {wave_data.view_of(folder)}"
        plot(curves, label, argv[1])
    except wave_data.WaveError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1
    print(f"plot_loop: {label} -> {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
