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


# Settling of the ripple below a limit
def test_settle_below_known():
    t = grid(100e-6)
    ripple = triangle(t, 20e-3 * np.exp(-t / 20e-6))
    settled = measure.settle_below(t, ripple, 5e-3)
    # the two-period window that ends at the settling time starts where the ripple is about 5 mVpp
    assert 25e-6 <= settled <= 55e-6
    assert measure.settle_below(t, ripple, 2.5e-3) > settled + 10e-6


def test_settle_below_never_and_always():
    t = grid(60e-6)
    assert measure.settle_below(t, triangle(t, 10e-3), 5e-3) == measure.NOT_SETTLED
    assert measure.settle_below(t, triangle(t, 2e-3), 5e-3) == 0.0


def test_settle_below_from_release():
    t = grid(100e-6)
    ripple = triangle(t, np.where(t < 70e-6, 10e-3, 1e-3))
    settled = measure.settle_below(t, ripple, 5e-3, release=40e-6)
    # the last window above the limit still holds the large ripple in its inner half
    assert settled == pytest.approx(70e-6 + PERIOD - 40e-6, abs=PERIOD / 2 + 1e-9)


def test_settle_below_short_run():
    t = grid(15e-6)
    with pytest.raises(MeasureError, match="too short"):
        measure.settle_below(t, triangle(t, 1e-3), 5e-3)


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


# Ripple bench: the loop released at the start, 21 V/V until 42.5 us and 84 V/V after
def ripple_run(path, loop_pp=(20e-3, 2e-3), end_pp=3e-3, drop=20e-6, stop=72.5e-6):
    t = grid(stop, 20e-9)
    pp = np.where(t < drop, loop_pp[0], loop_pp[1])
    pp = np.where(t > 42.5e-6, end_pp, pp)
    write_table(path, ["time", "vout"], [t, 21 * 9e-6 + triangle(t, pp)])


def test_bench_ripple_known(tmp_path, capsys):
    ripple_run(tmp_path / "ripple.txt")
    measure.bench_ripple(str(tmp_path))
    lines = figures(capsys)
    assert lines["ripple_mvpp"] == pytest.approx(2.0, rel=0.01)
    assert lines["ripple_84_mvpp"] == pytest.approx(3.0, rel=0.01)
    # the last window above 5 mVpp still holds the large ripple in its inner half
    assert lines["rrl_settle_us"] == pytest.approx(20 + 10 - 0.06, abs=5.01)


def test_bench_ripple_ranges_in_both_orders(tmp_path, capsys):
    ripple_run(tmp_path / "ripple.txt", loop_pp=(20e-3, 4e-3), end_pp=1e-3)
    measure.bench_ripple(str(tmp_path))
    lines = figures(capsys)
    assert lines["ripple_mvpp"] == pytest.approx(4.0, rel=0.01)
    assert lines["ripple_84_mvpp"] == pytest.approx(1.0, rel=0.01)


def test_bench_ripple_not_settled(tmp_path, capsys):
    ripple_run(tmp_path / "ripple.txt", loop_pp=(20e-3, 8e-3))
    measure.bench_ripple(str(tmp_path))
    assert figures(capsys)["rrl_settle_us"] == measure.NOT_SETTLED * 1e6


def test_bench_ripple_short_run(tmp_path):
    ripple_run(tmp_path / "ripple.txt", stop=55e-6)
    with pytest.raises(MeasureError, match="two periods are needed"):
        measure.bench_ripple(str(tmp_path))


def test_bench_ripple_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_ripple(str(tmp_path))
    (tmp_path / "ripple.txt").write_text("time vout\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.bench_ripple(str(tmp_path))
