# Ripple-loop measurement tests
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import PERIOD, write_table  # noqa: E402


# p1 high in the first half of every period from start
def phase_p1(t, start=2.5e-6, high=3.3):
    position = np.mod(t - start, PERIOD)
    p1 = np.where(position < PERIOD / 2, high, 0.0)
    p1[t < start] = 0.0
    return p1


# Triangle of peak-to-peak pp that rises while p1 is high
def triangle(t, pp, start=2.5e-6):
    position = np.mod(t - start, PERIOD) / (PERIOD / 2)
    rising = position < 1
    shape = np.where(rising, position, 2 - position) - 0.5
    shape[t < start] = -0.5
    return pp * shape


def grid(stop, step=10e-9):
    return np.arange(0, stop + step / 2, step)


# Slopes in each chopper phase
def test_phase_slopes_known_and_swapped():
    t = grid(42.5e-6)
    v = 1.5 + triangle(t, 5e-3)
    rising, falling = measure.phase_slopes(t, v, phase_p1(t))
    assert rising == pytest.approx(1e3, rel=0.02)
    assert falling == pytest.approx(-1e3, rel=0.02)
    rising, falling = measure.phase_slopes(t, v, 3.3 - phase_p1(t))
    assert rising < 0 < falling


def test_phase_sign_needs_a_clock():
    with pytest.raises(MeasureError, match="never rises"):
        measure.phase_sign(np.zeros(100))


# Demodulated correction
def test_demodulated_square_drift_and_sign():
    t = grid(42.5e-6)
    p1 = phase_p1(t)
    square = np.where(p1 > 1, 1.0, -1.0)
    drift = 2e-9 * t / PERIOD
    assert measure.demodulated(t, 0.4e-9 * square + drift, p1, 3) == pytest.approx(0.4e-9, rel=0.05)
    assert measure.demodulated(t, -0.4e-9 * square + drift, p1, 3) == pytest.approx(-0.4e-9, rel=0.05)
    assert abs(measure.demodulated(t, drift, p1, 3)) < 0.01e-9


# Whole rrl bench from synthetic runs
def rrl_runs(folder, rates=(-20e-9, -6e-9), swing=5e-3, swap=False):
    t = grid(82.5e-6, 20e-9)
    p1 = phase_p1(t)
    if swap:
        p1 = np.where(t < 2.5e-6, 0.0, 3.3 - p1)
    for name, rate in zip(("ripple_21", "ripple_84"), rates):
        correction = rate * t / PERIOD
        write_table(folder / f"rrl_{name}.txt", ["time", "vout", "vp1", "correction", "iloop", "vint"],
                    [t, 1.5 + triangle(t, swing), p1, correction, np.full_like(t, 7.2e-6), np.zeros_like(t)])
    ramp = 1.5 + 1e3 * np.clip(t - 2.5e-6, 0, None)
    write_table(folder / "rrl_ramp_21.txt", ["time", "vout", "vp1", "correction", "iloop", "vint"],
                [t, ramp, p1, np.zeros_like(t), np.full_like(t, 7.2e-6), 0.02 * (ramp - 1.5)])
    square = np.where(p1 > 1, 1.0, -1.0)
    write_table(folder / "rrl_quiet_21.txt", ["time", "vout", "vp1", "correction", "iloop", "vint"],
                [t, np.full_like(t, 1.5), p1, 0.1e-9 * square + 1e-9 * t / PERIOD, np.full_like(t, 7.2e-6),
                 np.zeros_like(t)])


def figures(capsys):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_bench_rrl_known(tmp_path, capsys):
    rrl_runs(tmp_path)
    measure.bench_rrl(str(tmp_path))
    lines = figures(capsys)
    assert lines["gain_21_na"] == pytest.approx(-20.0, rel=0.01)
    assert lines["gain_84_na"] == pytest.approx(-6.0, rel=0.01)
    assert lines["ramp_mv_per_v"] == pytest.approx(20.0, rel=0.02)
    assert lines["demod_na"] == pytest.approx(0.1, rel=0.05)
    assert lines["idd_ua"] == pytest.approx(7.2, rel=1e-3)


def test_bench_rrl_stimulus_in_the_wrong_phase(tmp_path):
    rrl_runs(tmp_path, swap=True)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.bench_rrl(str(tmp_path))


def test_bench_rrl_stimulus_of_the_wrong_size(tmp_path):
    rrl_runs(tmp_path, swing=10e-3)
    with pytest.raises(MeasureError, match="swings"):
        measure.bench_rrl(str(tmp_path))


def test_bench_rrl_missing_run(tmp_path):
    rrl_runs(tmp_path)
    os.remove(tmp_path / "rrl_quiet_21.txt")
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_rrl(str(tmp_path))
