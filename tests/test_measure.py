# Bench measurement tests
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = measure.CHOP_PERIOD


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t / t[-1] * stop


# Read tables
def test_read_table_known(tmp_path):
    path = tmp_path / "a.txt"
    write_table(path, ["time", "v"], [[0, 1, 2], [5, 6, 7]])
    table = measure.read_table(str(path))
    assert list(table["v"]) == [5, 6, 7]


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text", [
    "time v\n0 1\n1 x\n",
    "time v\n0 1\n1\n",
    "time v\n0 1\n",
    "time v\n0 1\n1 nan\n",
    "",
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(str(path))


def test_column_missing():
    with pytest.raises(MeasureError, match="column"):
        measure.column({"time": np.zeros(2)}, "vout")


# Average over whole periods
def test_period_average_removes_ripple():
    t = uneven_time(20 * PERIOD, 40000)
    v = 0.5 + 0.2 * np.sin(2 * np.pi * t / PERIOD) + 0.1 * np.sign(np.sin(2 * np.pi * t / PERIOD))
    assert measure.period_average(t, v, 20 * PERIOD, 5) == pytest.approx(0.5, abs=2e-4)


def test_period_average_scales():
    t = np.linspace(0, 10 * PERIOD, 5001)
    assert measure.period_average(t, 2 * t / t[-1], t[-1], 5) == pytest.approx(1.5, rel=1e-6)


def test_period_average_outside():
    t = np.linspace(0, 3 * PERIOD, 100)
    with pytest.raises(MeasureError, match="outside"):
        measure.period_average(t, t, t[-1], 5)


def test_period_average_unordered():
    t = np.array([0, 2, 1, 3]) * PERIOD
    with pytest.raises(MeasureError, match="increasing"):
        measure.period_average(t, t, 3 * PERIOD, 1)


# Ripple
def test_ripple_known():
    t = np.linspace(0, 10 * PERIOD, 20001)
    v = 1.0 + 50 * t + 1e-3 * np.sign(np.sin(2 * np.pi * t / PERIOD + 0.1))
    assert measure.ripple_pp(t, v, t[-1], 5) == pytest.approx(2e-3, rel=0.01)
    assert measure.ripple_pp(t, 1.0 + 0.5e-3 * np.sin(2 * np.pi * t / PERIOD), t[-1], 5) == pytest.approx(1e-3, rel=0.01)


def test_ripple_short():
    t = np.linspace(0, 10 * PERIOD, 2001)
    with pytest.raises(MeasureError):
        measure.ripple_pp(t, t, t[-1], 1)


# Tone amplitude
def test_sine_amplitude_known():
    t = uneven_time(3e-3, 60000)
    v = 0.7 + 0.84 * np.cos(2 * np.pi * 1e3 * t - 1.1) + 1e-3 * np.sin(2 * np.pi * 1e5 * t)
    assert measure.sine_amplitude(t, v, 1e3, 1e-3, 3e-3) == pytest.approx(0.84, rel=1e-4)


def test_sine_amplitude_half():
    t = np.linspace(0, 2e-3, 20001)
    full = measure.sine_amplitude(t, np.sin(2 * np.pi * 1e3 * t), 1e3, 0, 2e-3)
    half = measure.sine_amplitude(t, 0.5 * np.sin(2 * np.pi * 1e3 * t), 1e3, 0, 2e-3)
    assert full / half == pytest.approx(2, rel=1e-6)


def test_sine_amplitude_short():
    t = np.linspace(0, 2e-3, 2001)
    with pytest.raises(MeasureError, match="whole cycle"):
        measure.sine_amplitude(t, t, 1e3, 0, 0.5e-3)


# Edge steps
@pytest.mark.parametrize("first,second", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_edge_step_picks_largest(first, second):
    t = np.linspace(0, 4e-6, 40001)
    v = np.where(t > 1e-6, first, 0.0) + np.where(t > 3e-6, second, 0.0)
    assert measure.edge_step(t, v, [1e-6, 3e-6]) == pytest.approx(min(first, second, key=lambda x: -abs(x)))


def test_edge_step_sign():
    t = np.linspace(0, 2e-6, 20001)
    assert measure.edge_step(t, np.where(t > 1e-6, 0.0, 2e-3), [1e-6]) == pytest.approx(-2e-3)


def test_edge_step_none():
    with pytest.raises(MeasureError):
        measure.edge_step(np.linspace(0, 1, 3), np.zeros(3), [])


# Spike after each edge, about the level before it
@pytest.mark.parametrize("sign", [1, -1])
def test_edge_excursion_known(sign):
    t = np.linspace(0, 20e-6, 200001)
    edges = [5e-6, 10e-6, 15e-6]
    level = np.where(t < 10e-6, 1.0, 1.05)
    spike = np.zeros_like(t)
    for edge, height in zip(edges, (4e-3, 9e-3, 2e-3)):
        inside = (t >= edge) & (t < edge + 50e-9)
        spike[inside] = sign * height * np.exp(-(t[inside] - edge) / 10e-9)
    assert measure.edge_excursion(t, 1.0 + spike, edges) == pytest.approx(9e-3, rel=1e-3)
    # a level step at an edge counts whole, with a spike of its own sign on top
    expected = 50e-3 + 9e-3 if sign > 0 else 50e-3
    assert measure.edge_excursion(t, level + spike, edges) == pytest.approx(expected, rel=1e-3)


def test_edge_excursion_outside_data():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.edge_excursion(t, np.ones_like(t), [0.95e-6])


# Edge kick: largest excursion in the 1 us after each chopping edge, about the level 20 ns before it
def kick_signal(heights, sign=1, before_bump=0.0):
    """A sawtooth-free level with a kick of the given height starting 15 ns after each edge and decaying
    in 150 ns, and, when asked, a bump of its own in the microsecond before each edge."""
    t = uneven_time(60e-6, 120000)
    edges = [41e-6, 46e-6, 51e-6, 56e-6]
    v = 0.84 + 0.2e-3 * np.sin(2 * np.pi * t / 37e-6)
    for edge, height in zip(edges, heights):
        start = edge + 15e-9
        x = np.clip(t - start, 0.0, None)
        v = v + np.where(t >= start, sign * height * (1 - np.exp(-x / 5e-9)) * np.exp(-x / 150e-9), 0.0)
        inside = (t > edge - 800e-9) & (t < edge - 300e-9)
        v = v + np.where(inside, before_bump, 0.0)
    return t, v, edges


def peak(height):
    """Largest value of the kick shape h (1 - exp(-x/5n)) exp(-x/150n)."""
    x = 5e-9 * np.log(1 + 150e-9 / 5e-9)
    return height * (1 - np.exp(-x / 5e-9)) * np.exp(-x / 150e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_kick_known(sign):
    t, v, edges = kick_signal([4e-3] * 4, sign)
    assert measure.edge_kick(t, v, edges) == pytest.approx(sign * peak(4e-3), rel=0.01)


def test_edge_kick_reads_after_the_edge():
    # a bump 10 times larger in the microsecond before each edge must not count
    t, v, edges = kick_signal([1e-3] * 4, 1, before_bump=-10e-3)
    assert measure.edge_kick(t, v, edges) == pytest.approx(peak(1e-3), rel=0.01)
    # edges half a phase late land between the kicks and see none of them
    late = [edge + 2.5e-6 for edge in edges]
    assert abs(measure.edge_kick(t, v, late)) < 0.1 * peak(1e-3)


@pytest.mark.parametrize("heights", [(1e-3, 2e-3, 3e-3, 5e-3), (5e-3, 3e-3, 2e-3, 1e-3), (1e-3, -5e-3, 2e-3, 4e-3)])
def test_edge_kick_unequal(heights):
    t, v, edges = kick_signal(heights)
    worst = max(heights, key=abs)
    assert measure.edge_kick(t, v, edges) == pytest.approx(peak(worst), rel=0.01)


def test_edge_kick_none_or_outside():
    t, v, edges = kick_signal([1e-3] * 4)
    with pytest.raises(MeasureError):
        measure.edge_kick(t, v, [])
    with pytest.raises(MeasureError):
        measure.edge_kick(t, v, [59.5e-6])


# The transfer bench prints the kick of the step's last five periods, as a magnitude and with its sign
def transfer_run(folder, kick, names=("time", "vshunt", "vout", "vc1", "vc2")):
    t = uneven_time(2.16e-3, 200000, seed=7)
    fine = (np.arange(101e-6, 160e-6, 5e-6)[:, None] + np.arange(0, 1e-6, 5e-9)).ravel()
    t = np.unique(np.concatenate((t, fine)))
    vshunt = np.where(t < 160e-6, 40e-3, 40e-3 * np.cos(2 * np.pi * 1e3 * (t - 160e-6)))
    vout = 21 * vshunt
    for edge in measure.chopping_edges(160e-6):
        x = np.clip(t - edge - 15e-9, 0.0, None)
        vout = vout + np.where(t >= edge + 15e-9, kick * (1 - np.exp(-x / 5e-9)) * np.exp(-x / 150e-9), 0.0)
    columns = {"time": t, "vshunt": vshunt, "vout": vout, "vc1": 0 * t + 1.0, "vc2": 0 * t + 1.0}
    write_table(folder / "transfer.txt", list(names), [columns[name] for name in names])


@pytest.mark.parametrize("kick", [3e-3, -3e-3])
def test_bench_transfer_edge_kick(tmp_path, capsys, kick):
    transfer_run(tmp_path, kick)
    measure.bench_transfer(str(tmp_path), 160e-6, 160e-6, 1e3)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["edge_kick_mv"]) == pytest.approx(abs(peak(kick)) * 1e3, rel=0.01)
    assert float(lines["edge_kick_signed_mv"]) == pytest.approx(peak(kick) * 1e3, rel=0.01)


def test_bench_transfer_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_transfer(str(tmp_path), 160e-6, 160e-6, 1e3)


def test_bench_transfer_garbled(tmp_path):
    transfer_run(tmp_path, 3e-3, names=("time", "vshunt", "vc1", "vc2"))
    with pytest.raises(MeasureError, match="vout"):
        measure.bench_transfer(str(tmp_path), 160e-6, 160e-6, 1e3)
    (tmp_path / "transfer.txt").write_text("time vshunt vout vc1 vc2\n0 0 0 1 1\n1e-6 0 x 1 1\n2e-6 0 0 1 1\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.bench_transfer(str(tmp_path), 160e-6, 160e-6, 1e3)


# Nonlinearity
def test_inl_known_bow():
    vin = np.linspace(-0.05, 0.05, 51)
    square = (vin / 0.05) ** 2
    bow = 2.1e-3 * (square - square.mean())
    out1 = 21 * vin + 0.01 + bow
    out2 = 21 * vin - 0.01 + bow
    # the bow is even and of zero mean, so the best line is 21 vin and the INL is its largest value
    assert measure.inl_pct_fs(vin, out1, out2)[0] == pytest.approx((1 - square.mean()) * 0.1, rel=1e-6)
    assert measure.inl_pct_fs(vin, 21 * vin + 2 * bow, 21 * vin + 2 * bow)[0] == pytest.approx((1 - square.mean()) * 0.2, rel=1e-6)


def test_inl_straight_line_is_zero():
    vin = np.linspace(-0.05, 0.05, 11)
    assert measure.inl_pct_fs(vin, 21 * vin + 3e-3, 21 * vin - 3e-3)[0] == pytest.approx(0, abs=1e-9)


def test_inl_slope_of_both_phases():
    vin = np.linspace(-0.05, 0.05, 11)
    _, slope = measure.inl_pct_fs(vin, 21.2 * vin + 3e-3, 20.9 * vin - 3e-3)
    assert slope == pytest.approx(21.05, rel=1e-9)


# Worst DC gain error of the two common modes in each range, in both orders
@pytest.mark.parametrize("gains", [(21.1, 20.8), (20.8, 21.1)])
def test_bench_inl_dc_gain(tmp_path, capsys, gains):
    for prefix, full, scale in (("inl", 0.05, 1), ("inl84", 0.0125, 4)):
        vin = np.linspace(-full, full, 51)
        for common, gain in zip(("cm0", "cm200"), gains):
            for phase, shift in (("ph1", 1e-3), ("ph2", -1e-3)):
                bow = 0.01 * (scale > 1) * (vin / full) ** 2
                write_table(tmp_path / f"{prefix}_{common}_{phase}.txt", ["vdiff", "vout"],
                            [vin, scale * gain * vin + shift + bow])
    measure.bench_inl(str(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["dc_gain_err_pct"]) == pytest.approx((20.8 / 21 - 1) * 100, rel=1e-6)
    assert float(lines["inl_pct_fs"]) == pytest.approx(0, abs=1e-6)
    assert float(lines["dc_gain_err_84_pct"]) == pytest.approx((4 * 20.8 / 84 - 1) * 100, rel=1e-6)
    # a bow of 10 mV at the ends leaves 1 - mean(u^2) of it about the best line, in % of 2.1 V
    u = np.linspace(-1, 1, 51)
    assert float(lines["inl_84_pct_fs"]) == pytest.approx(0.01 * (1 - np.mean(u ** 2)) / 2.1 * 100, rel=1e-6)


def test_bench_inl_missing_range(tmp_path):
    vin = np.linspace(-0.05, 0.05, 11)
    for common in ("cm0", "cm200"):
        for phase in ("ph1", "ph2"):
            write_table(tmp_path / f"inl_{common}_{phase}.txt", ["vdiff", "vout"], [vin, 21 * vin])
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_inl(str(tmp_path))


def test_inl_negative_slope():
    vin = np.linspace(-0.05, 0.05, 11)
    with pytest.raises(MeasureError, match="slope"):
        measure.inl_pct_fs(vin, -21 * vin, -21 * vin)


def test_inl_unequal_sweeps():
    with pytest.raises(MeasureError):
        measure.inl_pct_fs(np.arange(5), np.arange(5), np.arange(4))


# Phase margin
def two_pole(frequency, gain, pole1, pole2, sign=1):
    s = 1j * frequency
    return sign * gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 9, 901)
    loop_gain = two_pole(frequency, 1e5, 10, 2e6)
    unity = 1e6 / 1.0
    # exact crossing: |T| = 1 solved numerically on a fine grid
    fine = np.logspace(5, 7, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole(fine, 1e5, 10, 2e6)) - 1))]
    expected = 180 - math.degrees(math.atan(exact / 10) + math.atan(exact / 2e6))
    margin, crossing = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(exact, rel=0.01)
    assert unity < 2e6


def test_phase_margin_positive_feedback():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(MeasureError, match="not negative"):
        measure.phase_margin(frequency, two_pole(frequency, 1e5, 10, 2e6, sign=-1))


def test_phase_margin_no_crossing():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="never"):
        measure.phase_margin(frequency, two_pole(frequency, 1e5, 1e6, 1e7))


# Tian probe
def probe_runs(gain, source, load):
    # driver of gain -a from the load node with source impedance, 1 V in series, then 1 A into the load node
    v1 = 1 / (1 + gain + source / load)
    i1 = -v1 / load
    v2 = 1 / (1 / load + (1 + gain) / source)
    i2 = (1 + gain) * v2 / source
    return v1, i1, v2, i2


def test_tian_recovers_return_ratio():
    frequency = np.logspace(0, 8, 81)
    s = 2j * np.pi * frequency
    gain = 1e4 / (1 + s / 100)
    source, load = 2e3 + 0 * s, 1 / (1e-4 + s * 10e-12)
    expected = gain * load / (source + load)
    assert np.allclose(measure.tian_loop_gain(*probe_runs(gain, source, load)), expected, rtol=1e-9)


def test_tian_sign():
    v1, i1, v2, i2 = probe_runs(np.array([100.0]), np.array([1e3]), np.array([1e4]))
    assert measure.tian_loop_gain(v1, i1, v2, i2).real[0] > 0
    assert measure.tian_loop_gain(v1, -i1, v2, -i2).real[0] != pytest.approx(100 * 1e4 / 1.1e4)


def loop_runs(folder, prefix, poles):
    frequency = np.logspace(0, 9, 451)
    s = 2j * np.pi * frequency
    margins = {}
    for phase, pole2 in zip(("ph1", "ph2"), poles):
        gain = 1e5 / ((1 + s / 20) * (1 + s / pole2))
        runs = probe_runs(gain, 1e3 + 0 * s, 1e9 + 0 * s)
        names, columns = ["frequency"], [frequency]
        for name, run in zip(("v1", "i1", "v2", "i2"), runs):
            names += [f"{name}_re", f"{name}_im"]
            columns += [run.real, run.imag]
        write_table(folder / f"{prefix}_{phase}.txt", names, columns)
        margins[phase] = measure.phase_margin(frequency, gain * 1e9 / (1e9 + 1e3))[0]
    return margins


@pytest.mark.parametrize("poles", [(3e6, 1.5e6), (1.5e6, 3e6)])
def test_bench_loop(tmp_path, capsys, poles):
    margins = loop_runs(tmp_path, "loop", poles)
    margins_84 = loop_runs(tmp_path, "loop84", (poles[0] * 4, poles[1] * 4))
    measure.bench_loop(str(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["pm_deg"]) == pytest.approx(min(margins.values()), abs=0.01)
    assert float(lines["pm_84_deg"]) == pytest.approx(min(margins_84.values()), abs=0.01)
    assert abs(margins["ph2"] - margins["ph1"]) > 5
    assert min(margins_84.values()) > min(margins.values()) + 5


def test_bench_loop_missing_range(tmp_path):
    loop_runs(tmp_path, "loop", (3e6, 1.5e6))
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_loop(str(tmp_path))


# Settling
def test_settle_time_exponential():
    t = np.linspace(0, 400e-6, 40001)
    v = 1.0 - 0.5 * np.exp(-t / 20e-6)
    settled, final = measure.settle_time(t, v, 2.1e-3)
    # the period average lies within the band once t exceeds 20 us * ln(0.5 / 2.1 mV), rounded up to a period
    assert settled == pytest.approx(math.ceil(20e-6 * math.log(0.5 / 2.1e-3) / PERIOD) * PERIOD, abs=PERIOD)
    assert final == pytest.approx(1.0, abs=1e-6)


def test_settle_time_not_settled():
    t = np.linspace(0, 300e-6, 30001)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(t, 1.0 - np.exp(-t / 200e-6), 2.1e-3)


# Bench scripts on made-up runs
def gain_runs(folder, errors, prefix="gain", full=0.04, nominal=21):
    t = np.linspace(0, 42.5e-6, 8501)
    settling = np.exp(-t * math.log(1 / 0.42) / PERIOD)
    for common, error in errors.items():
        for sign, level in (("pos", full), ("neg", -full)):
            vdiff = level + 0 * t
            final = nominal * (1 + error / 100) * level
            vout = final - 2e-3 * np.sign(level) * settling + 1e-3 * np.sign(np.sin(2 * np.pi * t / PERIOD))
            vtap = vout / nominal
            write_table(folder / f"{prefix}_{common}_{sign}.txt", ["time", "vdiff", "vout", "vtap"], [t, vdiff, vout, vtap])


@pytest.mark.parametrize("errors,worst", [({"cm0": 0.3, "cm200": -0.45}, -0.45), ({"cm0": -0.45, "cm200": 0.3}, -0.45)])
def test_bench_gain(tmp_path, capsys, errors, worst):
    gain_runs(tmp_path, errors)
    gain_runs(tmp_path, {common: error / 2 for common, error in errors.items()}, "gain84", 0.01, 84)
    measure.bench_gain(str(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["error_pct"]) == pytest.approx(worst, abs=1e-3)
    assert float(lines["error_84_pct"]) == pytest.approx(worst / 2, abs=1e-3)


def test_bench_gain_missing_run(tmp_path):
    gain_runs(tmp_path, {"cm0": 0.1})
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_gain(str(tmp_path))


def test_bench_gain_missing_range(tmp_path):
    gain_runs(tmp_path, {"cm0": 0.1, "cm200": 0.2})
    with pytest.raises(MeasureError, match="gain84_cm0_pos.txt: missing"):
        measure.bench_gain(str(tmp_path))


# A settled tap whose period means wobble within the tolerance stands, one still moving by more does not
def test_extrapolated_average_settled_wobble():
    t = np.linspace(0, 42.5e-6, 8501)
    wobble = 0.3e-6 * (-1.0) ** np.floor((t[-1] - t) / PERIOD)
    estimate, _ = measure.extrapolated_average(t, 2e-3 + wobble, 1e-6)
    assert estimate == pytest.approx(2e-3, abs=1e-6)
    with pytest.raises(MeasureError, match="not a settling"):
        measure.extrapolated_average(t, 2e-3 + 5 * wobble, 1e-6)


# A slow settling of one sign with steps below the tolerance has not settled: at a ratio of 0.9 its
# tail is nine times its last step
def test_extrapolated_average_slow_tail():
    t = np.linspace(0, 42.5e-6, 8501)
    tail = np.exp(-t / (-PERIOD / math.log(0.9)))
    averages = [measure.period_average(t, tail, t[-1] - k * PERIOD, 1, PERIOD) for k in (1, 0)]
    v = 2e-3 + 0.5e-6 * tail / (averages[0] - averages[1])
    with pytest.raises(MeasureError, match="not a settling"):
        measure.extrapolated_average(t, v, 1e-6)


# Geometric settling with a square chopping ripple on top
def settling_run(final, start, ratio=0.42, stop=52.5e-6, ripple=2e-3):
    t = np.linspace(0, stop, 21001)
    tau = -PERIOD / math.log(ratio)
    square = ripple * np.sign(np.sin(2 * np.pi * t / PERIOD + 0.1))
    return t, final + (start - final) * np.exp(-t / tau) + square


@pytest.mark.parametrize("final, start", [(30e-6, 0.0), (-12e-6, 40e-6), (5e-6, 5e-6)])
def test_extrapolated_average(final, start):
    t, v = settling_run(final, start)
    estimate, last = measure.extrapolated_average(t, v, 0.2e-6)
    assert estimate == pytest.approx(final, abs=0.02e-6)
    if start != final:
        assert abs(last - final) > 0.1e-6


def test_extrapolated_average_not_settling():
    t, v = settling_run(30e-6, 0.0, ratio=0.9)
    with pytest.raises(MeasureError, match="not a settling"):
        measure.extrapolated_average(t, v, 0.2e-6)


def test_extrapolated_average_ringing():
    t, v = settling_run(30e-6, 0.0, ratio=0.42)
    v = v + 20e-6 * np.exp(-t / 20e-6) * np.cos(2 * np.pi * t / (2 * PERIOD))
    with pytest.raises(MeasureError):
        measure.extrapolated_average(t, v, 0.2e-6)


def offset_runs(folder, finals, starts=(0.0, 0.0)):
    for common, final, start in zip(("cm0", "cm200"), finals, starts):
        t, v = settling_run(final, start)
        write_table(folder / f"offset_{common}.txt", ["time", "vout"], [t, 21 * v])


@pytest.mark.parametrize("finals", [(30e-6, 42e-6), (42e-6, 30e-6)])
def test_bench_offset(tmp_path, capsys, finals):
    offset_runs(tmp_path, finals, starts=(10e-6, -20e-6))
    measure.bench_offset(str(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["offset_uv"]) == pytest.approx(finals[0] * 1e6, abs=0.05)
    assert float(lines["offset_cm200_uv"]) == pytest.approx(finals[1] * 1e6, abs=0.05)
    assert float(lines["shift_uv"]) == pytest.approx((finals[1] - finals[0]) * 1e6, abs=0.05)


def test_bench_offset_84_and_ripple(tmp_path, capsys):
    for common, final in (("cm0", 6e-6), ("cm200", 5e-6)):
        t, v = settling_run(final, 0.0, stop=62.5e-6)
        write_table(tmp_path / f"offset_{common}.txt", ["time", "vout"], [t, 84 * v])
    measure.bench_offset(str(tmp_path), 84)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["offset_worst_uv"]) == pytest.approx(6.0, abs=0.05)

    # a 2 mV square at the input swings the output by 2 x 84 x 2 mV
    assert float(lines["ripple_mvpp"]) == pytest.approx(336.0, rel=1e-3)


def test_bench_offset_missing_run(tmp_path):
    offset_runs(tmp_path, (30e-6, 42e-6))
    os.remove(tmp_path / "offset_cm200.txt")
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_offset(str(tmp_path))


def test_main_needs_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        measure.main(["measure.py", "supply"])


def test_main_unknown_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="unknown"):
        measure.main(["measure.py", "nokit"])


def test_bench_startup(tmp_path, capsys):
    t = np.linspace(0, 300e-6, 30001)
    vout = 0.84 * (1 - np.exp(-t / 15e-6))
    iref = np.where(t < 3e-6, -6e-6 * t / 3e-6, -4e-6) + np.where((t % 5e-6) < 1e-7, 50e-6, 0)
    write_table(tmp_path / "startup.txt", ["time", "vout", "iref"], [t, vout, iref])
    measure.bench_startup(str(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["settle_us"]) == pytest.approx(math.ceil(15 * math.log(0.84 / 2.1e-3) / 10) * 10, abs=10)
    assert float(lines["iref_peak_ua"]) == pytest.approx(50, rel=0.01)
    assert float(lines["iref_avg_ua"]) == pytest.approx(-4 + 50 * 0.1e-6 / 5e-6, rel=0.02)
