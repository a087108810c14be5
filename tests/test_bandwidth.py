# Bandwidth bench tests: -3 dB bandwidth and step settling
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def first_order(frequency, gain, corner):
    return gain / (1 + 1j * frequency / corner)


# Known answer: a first-order low-pass is 3 dB down at its pole, with no peaking
@pytest.mark.parametrize("corner", [15e3, 3.7e3, 120e3])
def test_bandwidth_of_a_pole(corner):
    frequency = np.logspace(2, 7, 201)
    bandwidth, gain, peaking = measure.bandwidth_3db(frequency, first_order(frequency, 21, corner))
    assert bandwidth == pytest.approx(corner, rel=2e-3)
    assert gain == pytest.approx(21 / math.hypot(1, 100 / corner), rel=1e-9)
    assert peaking == pytest.approx(0, abs=1e-6)


# A second-order response with Q = 1 peaks by 1.25 dB and is 3 dB down at 1.27 times its natural frequency
def test_bandwidth_of_a_peaking_pair():
    frequency = np.logspace(2, 7, 2001)
    s = 1j * frequency / 10e3
    bandwidth, _, peaking = measure.bandwidth_3db(frequency, 84 / (s * s + s + 1))
    assert bandwidth == pytest.approx(10e3 * math.sqrt((1 + math.sqrt(5)) / 2), rel=2e-3)
    assert peaking == pytest.approx(20 * math.log10(2 / math.sqrt(3)), abs=0.01)


def test_bandwidth_without_a_roll_off_fails():
    frequency = np.logspace(2, 7, 51)
    with pytest.raises(MeasureError, match="never falls"):
        measure.bandwidth_3db(frequency, np.full(51, 21.0))
    with pytest.raises(MeasureError, match="not increasing"):
        measure.bandwidth_3db(frequency[::-1], first_order(frequency, 21, 15e3))


# Known answer: a first-order step settles to a band b of a step S in tau ln(S / b)
def step_run(tau, step=2.1, start=-1.05, step_time=5e-6, stop=155e-6, points=6001):
    t = np.linspace(0, stop, points)
    v = np.where(t < step_time, start, start + step * (1 - np.exp(-(t - step_time) / tau)))
    return t, v


@pytest.mark.parametrize("band", [0.021, 0.0021])
def test_step_settling_of_a_pole(band):
    tau = 10.6e-6
    t, v = step_run(tau)
    assert measure.step_settling(t, v, 5e-6, band, 1.05) == pytest.approx(tau * math.log(2.1 / band), rel=2e-3)


def test_step_settling_of_a_ringing_step():
    t = np.linspace(0, 155e-6, 15501)
    after = np.clip(t - 5e-6, 0, None)
    v = -1.05 + 2.1 * (1 - np.exp(-after / 8e-6) * np.cos(2 * np.pi * after / 20e-6))
    settled = measure.step_settling(t, v, 5e-6, 0.0021, 1.05)
    # the last excursion beyond 2.1 mV lies on the envelope 2.1 exp(-t/8 us) near a crest of the cosine
    assert 8e-6 * math.log(1000) - 10e-6 < settled <= 8e-6 * math.log(1000) + 1e-7
    assert np.all(np.abs(v[t > 5e-6 + settled + 1e-7] - 1.05) <= 0.0021 + 1e-9)


def test_unsettled_or_small_step_fails():
    t, v = step_run(30e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.step_settling(t, v, 5e-6, 0.0021, 1.05)
    t, v = step_run(10.6e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.step_settling(t, v, 5e-6, 0.0021, 1.06)
    t, v = step_run(5e-6, step=0.01)
    with pytest.raises(MeasureError, match="smaller than ten bands"):
        measure.step_settling(t, v, 5e-6, 0.0021, -1.04)


# Whole bench on both ranges
def bandwidth_folder(folder, corners, taus, gains=(21.0, 84.0), span=2.1):
    frequency = np.logspace(2, 6, 161)
    for prefix, gain, corner, tau in zip(("bw", "bw84"), gains, corners, taus):
        h = first_order(frequency, gain, corner)
        write_table(folder / f"{prefix}_ac.txt", ["frequency", "h_re", "h_im"], [frequency, h.real, h.imag])
        full = 1.05 / gain
        write_table(folder / f"{prefix}_dc.txt", ["v-sweep", "vdiff", "vout"],
                    [[-full, 0, full], [-full, 0, full], [-span / 2, 0, span / 2]])
        t, v = step_run(tau, step=span, start=-span / 2, stop=135e-6)
        write_table(folder / f"{prefix}_step.txt", ["time", "vdiff", "vout"], [t, np.where(t < 5e-6, -full, full), v])


def test_bench_bandwidth(tmp_path, capsys):
    bandwidth_folder(tmp_path, (14e3, 11.4e3), (11.4e-6, 13.3e-6))
    measure.bench_bandwidth(str(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["bw_khz"]) == pytest.approx(14, rel=3e-3)
    assert float(lines["bw_84_khz"]) == pytest.approx(11.4, rel=3e-3)
    assert float(lines["peaking_db"]) == pytest.approx(0, abs=1e-6)
    assert float(lines["settle_1pct_us"]) == pytest.approx(11.4 * math.log(100), rel=3e-3)
    assert float(lines["settle_01pct_us"]) == pytest.approx(11.4 * math.log(1000), rel=3e-3)
    assert float(lines["settle_84_01pct_us"]) == pytest.approx(13.3 * math.log(1000), rel=3e-3)


def test_bench_bandwidth_wrong_gain_fails(tmp_path):
    bandwidth_folder(tmp_path, (15e3, 12e3), (10e-6, 13e-6), gains=(21.0, 21.0))
    with pytest.raises(MeasureError, match="not 84 V/V"):
        measure.bench_bandwidth(str(tmp_path))


def test_bench_bandwidth_short_step_fails(tmp_path):
    bandwidth_folder(tmp_path, (15e3, 12e3), (10e-6, 13e-6), span=1.0)
    with pytest.raises(MeasureError, match="not the 2.1 V span"):
        measure.bench_bandwidth(str(tmp_path))


def test_bench_bandwidth_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.bench_bandwidth(str(tmp_path))
