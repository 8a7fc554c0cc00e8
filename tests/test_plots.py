import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_boost  # noqa: E402
import plot_loop  # noqa: E402
import plot_offset  # noqa: E402
import plot_settling  # noqa: E402
import wave_data  # noqa: E402


def loop_data(ugb_hz, phase_deg):
    freq = [10 ** (2 + k / 40) for k in range(281)]
    gain = [-20 * math.log10(f / ugb_hz) for f in freq]
    return {"freq_hz": freq, "gain_line_db": gain, "phase_line_deg": [phase_deg] * len(freq),
            "gain_10p_db": gain[::-1], "phase_10p_deg": [phase_deg] * len(freq)}


def test_loop_crossing_known_answer():
    ugb, margin = plot_loop.crossing(loop_data(2e6, -120.0), "gain_line_db", "phase_line_deg")
    assert ugb == pytest.approx(2e6, rel=0.01)
    assert margin == pytest.approx(60.0)
    ugb, _ = plot_loop.crossing(loop_data(1e6, -120.0), "gain_line_db", "phase_line_deg")
    assert ugb == pytest.approx(1e6, rel=0.01)


def test_loop_without_crossing_fails():
    with pytest.raises(wave_data.WaveError):
        plot_loop.crossing(loop_data(2e6, -120.0), "gain_10p_db", "phase_10p_deg")


@pytest.mark.parametrize("low, high", [("in_0v3", "in_mid"), ("in_mid", "in_0v3")])
def test_loop_worst_level_either_order(low, high):
    log = f"pm_10p_deg_{high} = 60.8\npm_line_deg_{low} = 50.0\npm_10p_deg_{low} = 52.4\npm_10p_deg = 52.4\n"
    assert plot_loop.worst_label(log) == low


@pytest.mark.parametrize("log", ["", "pm_10p_deg = 52.4\n", "pm_10p_deg_in_0v3 = x\n"])
def test_loop_worst_level_garbled_fails(log):
    with pytest.raises(wave_data.WaveError):
        plot_loop.worst_label(log)


def test_loop_level_names():
    assert plot_loop.level_name("in_mid") == "mid-supply"
    assert plot_loop.level_name("in_0v3") == "0.3 V"
    assert plot_loop.level_name("in_vdd_0v1") == "VDD - 0.1 V"


def pattern(levels, step_s=10e-6, dt_s=20e-9):
    t, vin = [], []
    for k, level in enumerate(levels):
        for i in range(int(step_s / dt_s)):
            t.append(k * step_s + i * dt_s)
            vin.append(level)
    return {"time_s": t, "in_v": vin, "far_v": vin}


@pytest.mark.parametrize("levels, rise, fall", [((1.65, 0.3, 2.7, 0.3), 20e-6, 30e-6),
                                                ((1.65, 2.7, 0.3, 2.7), 30e-6, 20e-6)])
def test_settling_edges_in_both_orders(levels, rise, fall):
    found = plot_settling.edges(pattern(levels))
    assert found["rise"] == pytest.approx(rise, abs=30e-9)
    assert found["fall"] == pytest.approx(fall, abs=30e-9)


def test_settling_without_full_step_fails():
    with pytest.raises(wave_data.WaveError):
        plot_settling.edges(pattern((1.65, 0.3, 1.5, 0.3)))


def trim_run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_offset_samples_keep_their_signs(tmp_path):
    trim_run(tmp_path, "tt_sample_2", "code = 15\noffset_signed_mv = -0.25\noffset_untrimmed_signed_mv = 1.5\n")
    trim_run(tmp_path, "tt_sample_1", "code = 17\noffset_signed_mv = 0.5\noffset_untrimmed_signed_mv = -2.0\n")
    trim_run(tmp_path, "tt_dl_5e-05", "code = 16\noffset_signed_mv = 0.01\noffset_untrimmed_signed_mv = 0.01\n")
    assert plot_offset.read_samples(tmp_path) == {"tt": [(1, -2.0, 0.5, 17), (2, 1.5, -0.25, 15)]}


@pytest.mark.parametrize("text", ["", "code = 15\noffset_signed_mv = -0.25\n", "code = 15\noffset_signed_mv = x\noffset_untrimmed_signed_mv = 1\n"])
def test_offset_garbled_run_fails(tmp_path, text):
    trim_run(tmp_path, "tt_sample_1", text)
    with pytest.raises(wave_data.WaveError):
        plot_offset.read_samples(tmp_path)


def test_offset_without_runs_fails(tmp_path):
    with pytest.raises(wave_data.WaveError):
        plot_offset.read_samples(tmp_path)


def test_boost_slews_keep_their_names():
    log = ("r1 = 4e-05\nslew_boost_rise_vus = 9.5\nslew_boost_fall_vus = 5.5\n"
           "slew_plain_rise_vus = 0.9\nslew_plain_fall_vus = 0.7\n")
    assert plot_boost.figures(log) == {"slew_boost_rise_vus": 9.5, "slew_boost_fall_vus": 5.5,
                                       "slew_plain_rise_vus": 0.9, "slew_plain_fall_vus": 0.7}


def test_boost_missing_slew_fails():
    with pytest.raises(wave_data.WaveError):
        plot_boost.figures("slew_boost_rise_vus = 9.5\nslew_boost_fall_vus = 5.5\n")
