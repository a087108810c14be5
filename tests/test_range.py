# Range bench reduction tests
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = measure.CHOP_PERIOD
STEP = 10e-3
DOWN = 1.16e-3
UP = 1.36e-3
STOP = 1.56e-3
SUPPLY = 3.3


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


# Shunt input, gsel and output of the range bench
# The ripple is a sawtooth that jumps by ripple at every clock edge, so its peak to peak is ripple and the
# step across an edge (50 ns before to 300 ns after) is 0.93 ripple.
def range_run(step_error=0.0, burst_error=0.0, tau_down=3e-6, tau_up=12e-6, ripple=3e-3,
              low_gain=21.0, edges=(DOWN, UP), stop=STOP, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(stop / 20e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t / t[-1] * stop
    burst = (t >= 160e-6) & (t < DOWN)
    vshunt = np.interp(t, [0, 10e-6, 11e-6], [0, 0, STEP])
    vshunt[burst] = STEP * np.cos(2 * np.pi * 1e3 * (t[burst] - 160e-6))
    vout = 84 * (1 + step_error / 100) * vshunt
    high = 84 * (1 + burst_error / 100) * STEP
    low = low_gain * STEP
    vout[t >= 160e-6] = 84 * (1 + burst_error / 100) * vshunt[t >= 160e-6]
    middle = (t >= DOWN) & (t < UP)
    vout[middle] = low + (high - low) * np.exp(-(t[middle] - DOWN) / tau_down)
    late = t >= UP
    vout[late] = high + (low - high) * np.exp(-(t[late] - UP) / tau_up)
    phase = (t - measure.CLOCK_START) / (PERIOD / 2)
    vout = vout + ripple * (0.5 - (phase - np.floor(phase)))
    vgsel = SUPPLY * np.ones_like(t)
    if edges:
        first, second = edges
        vgsel = np.interp(t, [first, first + 10e-9, second, second + 10e-9], [SUPPLY, 0, 0, SUPPLY])
    return t, vshunt, vout, vgsel


def write_run(folder, *args, names=("time", "vshunt", "vout", "vgsel"), **kwargs):
    write_table(folder / "range.txt", list(names), range_run(*args, **kwargs))


# Known figures, with the worse gain error and the slower change in either place
@pytest.mark.parametrize("step_error, burst_error, worst", [
    (0.4, -0.7, -0.7), (-0.7, 0.4, -0.7), (-0.4, 0.7, 0.7), (0.7, -0.4, 0.7)])
@pytest.mark.parametrize("tau_down, tau_up, down_us, up_us, ripple", [
    (3e-6, 12e-6, 20, 70, 3e-3), (12e-6, 3e-6, 70, 20, -3e-3)])
def test_bench_range_known(tmp_path, capsys, step_error, burst_error, worst, tau_down, tau_up, down_us, up_us, ripple):
    write_run(tmp_path, step_error, burst_error, tau_down, tau_up, ripple)
    measure.bench_range(str(tmp_path))
    values = figures(capsys)
    print(f"figures {values}")
    assert values["step_err_pct"] == pytest.approx(step_error, abs=0.01)
    assert values["burst_err_pct"] == pytest.approx(burst_error, abs=0.01)
    assert values["gain_err_pct"] == pytest.approx(worst, abs=0.01)
    assert values["ripple_mvpp"] == pytest.approx(abs(ripple) * 1e3, abs=0.05)
    assert values["edge_step_mv"] == pytest.approx(0.93 * ripple * 1e3, abs=0.05)
    # the sawtooth jumps by ripple at each edge, 20 ns after the level that the kick is read against
    assert values["edge_kick_signed_mv"] == pytest.approx(ripple * 1e3, abs=0.05)
    assert values["edge_kick_mv"] == pytest.approx(abs(ripple) * 1e3, abs=0.05)
    # the period averages of the two time constants cross 2.1 mV within 2 and 7 periods of the edge
    assert values["change_down_us"] == pytest.approx(down_us, abs=1e-3)
    assert values["change_up_us"] == pytest.approx(up_us, abs=1e-3)
    assert values["change_us"] == pytest.approx(70, abs=1e-3)


def test_bench_range_through_main(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, 0.2, -0.1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["measure.py", "range"])
    values = figures(capsys)
    assert list(values) == ["step_err_pct", "burst_err_pct", "gain_err_pct", "ripple_mvpp", "edge_step_mv",
                            "edge_kick_signed_mv", "edge_kick_mv", "change_down_us", "change_up_us", "change_us"]
    assert values["gain_err_pct"] == pytest.approx(0.2, abs=0.01)


def test_bench_range_not_settled(tmp_path):
    write_run(tmp_path, tau_down=60e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.bench_range(str(tmp_path))


def test_bench_range_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_range(str(tmp_path))


def test_bench_range_missing_column(tmp_path):
    write_run(tmp_path, names=("time", "vshunt", "vout", "vsel"))
    with pytest.raises(MeasureError, match="column vgsel missing"):
        measure.bench_range(str(tmp_path))


def test_bench_range_garbled(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "range.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "range.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.bench_range(str(tmp_path))


def test_bench_range_short_run(tmp_path):
    write_run(tmp_path, stop=1.5e-3)
    with pytest.raises(MeasureError, match="outside"):
        measure.bench_range(str(tmp_path))


@pytest.mark.parametrize("edges, state", [(None, "low"), ((DOWN, STOP), "high"), ((0.0, DOWN), "high")])
def test_bench_range_gsel_edges(tmp_path, edges, state):
    write_run(tmp_path, edges=edges)
    with pytest.raises(MeasureError, match=f"gsel is not {state}"):
        measure.bench_range(str(tmp_path))


def test_bench_range_no_range_change(tmp_path):
    write_run(tmp_path, low_gain=84.0)
    with pytest.raises(MeasureError, match="gsel down gives 84"):
        measure.bench_range(str(tmp_path))


def test_bench_range_no_input(tmp_path):
    t, vshunt, vout, vgsel = range_run()
    write_table(tmp_path / "range.txt", ["time", "vshunt", "vout", "vgsel"], [t, 0 * vshunt, vout, vgsel])
    with pytest.raises(MeasureError, match="too small"):
        measure.bench_range(str(tmp_path))


# A settling counted from a start time reads as the same settling from the start of a run
def test_settle_time_from_start():
    t = np.linspace(0, 600e-6, 60001)
    shifted = 1.0 - 0.5 * np.exp(-np.clip(t - 200e-6, 0, None) / 8e-6)
    shifted[t > 400e-6] = 3.0
    settled, final = measure.settle_time(t, shifted, 2.1e-3, start=200e-6, stop=400e-6)
    plain = t[t <= 200e-6]
    expected = measure.settle_time(plain, 1.0 - 0.5 * np.exp(-plain / 8e-6), 2.1e-3)
    print(f"settled {settled * 1e6:.1f} us at {final:.6f}")
    assert settled == pytest.approx(expected[0], abs=1e-9)
    assert settled == pytest.approx(40e-6, abs=1e-9)
    assert final == pytest.approx(1.0, abs=1e-6)
