import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import sweeps  # noqa: E402


def exponential(t_step, tau, low, high, t_end=10e-6, dt=1e-9):
    t = np.arange(0.0, t_end, dt)
    v = np.where(t < t_step, low, high + (low - high) * np.exp(-(t - t_step) / tau))
    return t, v


@pytest.mark.parametrize("low, high", [(0.3, 2.7), (2.7, 0.3)])
def test_settling_time_of_an_exponential(low, high):
    t, v = exponential(1e-6, 0.3e-6, low, high)
    expected = 0.3e-6 * math.log(abs(high - low) / bench.SETTLE_BAND)
    assert bench.settling_time(t, v, 1e-6, 10e-6) == pytest.approx(expected, rel=0.01)


def test_settling_time_scales_with_tau():
    t, fast = exponential(1e-6, 0.2e-6, 0.3, 2.7)
    _, slow = exponential(1e-6, 0.4e-6, 0.3, 2.7)
    ratio = bench.settling_time(t, slow, 1e-6, 10e-6) / bench.settling_time(t, fast, 1e-6, 10e-6)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_settling_time_fails_when_never_settled():
    t = np.arange(0.0, 10e-6, 1e-9)
    v = 1.0 + 0.1 * np.sin(2 * np.pi * 1e6 * t)
    with pytest.raises(bench.BenchError):
        bench.settling_time(t, v, 1e-6, 10e-6)


def test_settling_time_fails_on_a_short_waveform():
    t, v = exponential(1e-6, 0.3e-6, 0.3, 2.7, t_end=5e-6)
    with pytest.raises(bench.BenchError):
        bench.settling_time(t, v, 1e-6, 10e-6)


@pytest.mark.parametrize("low, high", [(0.3, 2.7), (2.7, 0.3)])
def test_slew_of_a_ramp(low, high):
    t = np.arange(0.0, 2e-6, 1e-9)
    v = np.clip(low + np.sign(high - low) * 9.6e6 * np.clip(t - 0.5e-6, 0, None), min(low, high), max(low, high))
    assert bench.slew_20_80(t, v, 0.5e-6, low, high) == pytest.approx(9.6, rel=0.01)


def test_worst_error_in_both_orders():
    assert max(bench.percent_errors({"rise": 2.0, "fall": 2.0}, {"rise": 2.2, "fall": 2.1}).values()) == pytest.approx(10.0)
    assert max(bench.percent_errors({"rise": 2.0, "fall": 2.0}, {"rise": 2.1, "fall": 1.7}).values()) == pytest.approx(15.0)
    with pytest.raises(bench.BenchError):
        bench.percent_errors({"rise": 2.0}, {"rise": 2.1, "fall": 1.7})


def boosted_step(unboosted, threshold, slope, cap, tau, low, high, dt=1e-9):
    t = np.arange(0.0, 3e-6, dt)
    v = np.empty_like(t)
    v[0] = low
    sign = 1.0 if high > low else -1.0
    for k in range(1, t.size):
        gap = sign * (high - v[k - 1])
        slew = unboosted + min(max(slope * (gap - threshold), 0.0), cap)
        v[k] = v[k - 1] + sign * min(gap / tau, slew) * 1e6 * dt
    return t, np.full_like(t, high), v


@pytest.mark.parametrize("low, high", [(0.3, 2.7), (2.7, 0.3)])
def test_boost_fit_recovers_the_transit(low, high):
    t, vin, v = boosted_step(0.8, 0.2, 4.0, 20.0, 0.02, low, high)
    slew = bench.slew_20_80(t, v, 0.0, low, high)
    threshold, slope, cap = bench.fit_boost(t, vin, v, 0.0, low, high, 0.8, slew)
    assert threshold == pytest.approx(0.2, abs=0.05)
    assert 0.6 * 2.4 / bench.transit_us(0.8, threshold, slope, cap, 2.4) == pytest.approx(slew, rel=0.01)


def test_boost_fit_fails_without_boost():
    t, vin, v = boosted_step(0.8, 0.2, 0.0, 0.0, 0.02, 0.3, 2.7)
    with pytest.raises(bench.BenchError):
        bench.fit_boost(t, vin, v, 0.0, 0.3, 2.7, 0.8, bench.slew_20_80(t, v, 0.0, 0.3, 2.7))


def test_tau_fit_of_an_exponential():
    t, v = exponential(1e-6, 0.05e-6, 0.3, 2.7)
    vin = np.where(t < 1e-6, 0.3, 2.7)
    assert bench.fit_tau(t, vin, v, 1e-6, 0.3, 2.7) == pytest.approx(0.05, rel=0.02)


def test_values_missing_or_garbled():
    assert bench.values("a = 1.5\nb = 2", ["a", "b"]) == {"a": 1.5, "b": 2.0}
    with pytest.raises(bench.BenchError):
        bench.values("a = 1.5", ["a", "b"])
    with pytest.raises(bench.BenchError):
        bench.values("a = 1.5x\nb = 2", ["a", "b"])
    with pytest.raises(bench.BenchError):
        bench.values("a = nan\nb = 2", ["a", "b"])


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "w.data"
    path.write_text("t a\n1 2\n3\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(path, 2)


def test_model_step_and_a_wrong_parameter(tmp_path):
    parameters = {"SLEW_RISE": 1.0, "SLEW_FALL": 1.0, "CAP_RISE": 8.0, "CAP_FALL": 8.0, "TAU_US": 0.05}
    t, vin, vnear, vfar = bench.run_model(parameters, bench.step_stimulus(10e3), tmp_path, "step", sample_ns=2.0)
    slew = bench.slew_20_80(t, vnear, 10e-6, 0.3, 2.7)
    assert 5.0 < slew < 9.0
    assert abs(vfar[-1] - 0.3) < 1e-3
    with pytest.raises(bench.BenchError):
        bench.run_model({"SLEW_RISES": 1.0}, bench.step_stimulus(10e3), tmp_path, "bad")


def test_pattern_walk_takes_every_step_once():
    walk = sweeps.euler_circuit(16)
    steps = list(zip(walk[:-1], walk[1:]))
    assert len(steps) == 240 and len(set(steps)) == 240 and all(i != j for i, j in steps)


def test_trim_sigma_needs_samples(tmp_path):
    for k, offset in enumerate([-2.0, 1.0, 3.0]):
        (tmp_path / f"tt_sample_{k}").mkdir()
        (tmp_path / f"tt_sample_{k}" / "run.log").write_text(f"offset_untrimmed_signed_mv = {offset}\n")
    with pytest.raises(bench.BenchError):
        sweeps.trim_sigma(tmp_path)


def test_trim_rounds_every_draw(tmp_path, monkeypatch):
    samples = tmp_path / "samples"
    for k, offset in enumerate([-3.0, 2.0, 0.5, -1.0, 4.0, -5.0]):
        (samples / f"tt_sample_{k}").mkdir(parents=True)
        (samples / f"tt_sample_{k}" / "run.log").write_text(f"offset_untrimmed_signed_mv = {offset}\n")
    monkeypatch.setattr(sweeps, "DRAWS", 6)
    parameters = {"VDD": 3.3, "LSB_MV": 1.2, "OFFSET_MV": 0.0}
    sweeps.trim(parameters, tmp_path, samples)
    draws = np.loadtxt(tmp_path / "trim_draws.txt", skiprows=1)
    assert np.allclose(draws[:, 0] + (draws[:, 1] - 16) * 1.2, draws[:, 2], atol=1e-3)
    assert np.all(np.abs(draws[:, 2]) <= 0.6 + 1e-3)
