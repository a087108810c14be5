# Gain bench tap extrapolation: the tap takes the settling ratio of the output of the same run
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import PERIOD, write_table  # noqa: E402


# A run whose whole-period means, counted back from its end, are the given values in time order
def held_means(t, means):
    back = np.minimum(np.floor((t[-1] - t) / PERIOD), len(means) - 1).astype(int)
    return np.asarray(means)[len(means) - 1 - back]


# The last four whole-period means of the tap and the output in the 21 V/V run at +40 mV, 200 mV common
# mode, on the schematic at ss, 3.6 V, -40 C with wcs passives (crossing cold_high, review case K2). The
# tap's own two extrapolations disagree by 1.04 uV; the same case run to 92.5 us settled at 40065.259 uV.
TAP_UV = [40060.893, 40063.288, 40064.272, 40064.899]
OUT_STEPS_UV = [588.587, 279.045, 132.293]
TAP_FINAL_UV = 40065.259


def cold_high_run():
    t = np.linspace(0, 42.5e-6, 8501)
    out_means = np.concatenate(([841.0e3], 841.0e3 + np.cumsum(OUT_STEPS_UV))) * 1e-6
    return t, held_means(t, np.array(TAP_UV) * 1e-6), held_means(t, out_means)


def test_cold_high_tap_with_the_output_ratio():
    t, vtap, vout = cold_high_run()
    with pytest.raises(MeasureError, match="disagree by 1.04e-06"):
        measure.extrapolated_average(t, vtap, 1e-6)
    ratio = measure.settling_ratio(t, vout, 20e-6)
    assert ratio == pytest.approx(132.293 / 279.045, rel=1e-3)
    estimate, last = measure.extrapolated_average(t, vtap, 1e-6, ratio=ratio)
    assert last == pytest.approx(TAP_UV[-1] * 1e-6, abs=1e-12)
    assert estimate == pytest.approx(TAP_FINAL_UV * 1e-6, abs=0.3e-6)


# Known answer: a geometric settling of ratio 0.45 with per-period scatter of 0.1 to 0.15 uV, which breaks the
# tap's own ratio, extrapolates to its final value with the ratio given
def test_given_ratio_over_scatter():
    t = np.linspace(0, 42.5e-6, 8501)
    final = 0.04
    scatter = np.array([0.0, 0.15, -0.1, 0.1]) * 1e-6
    means = final - 6e-6 * 0.45 ** np.arange(4) + scatter
    v = held_means(t, means)
    with pytest.raises(MeasureError):
        measure.extrapolated_average(t, v, 1e-6)
    estimate, _ = measure.extrapolated_average(t, v, 1e-6, ratio=0.45)
    assert estimate == pytest.approx(final, abs=0.3e-6)


# A tap that keeps drifting fails with any given ratio, and a given ratio must be a settling
def test_given_ratio_still_catches_a_drift():
    t = np.linspace(0, 42.5e-6, 8501)
    v = held_means(t, 0.04 + 2e-6 * np.arange(4))
    with pytest.raises(MeasureError, match="disagree"):
        measure.extrapolated_average(t, v, 1e-6, ratio=0.45)
    for ratio in (0.0, -0.3, 0.85):
        with pytest.raises(MeasureError, match="not a settling"):
            measure.extrapolated_average(t, v, 1e-6, ratio=ratio)


# The output's ratio is None when it has settled within a tenth of its tolerance, and its own rule holds
def test_settling_ratio():
    t = np.linspace(0, 42.5e-6, 8501)
    assert measure.settling_ratio(t, np.full_like(t, 0.84), 20e-6) is None
    v = held_means(t, 0.84 - 400e-6 * 0.47 ** np.arange(4))
    assert measure.settling_ratio(t, v, 20e-6) == pytest.approx(0.47, rel=1e-3)
    with pytest.raises(MeasureError, match="not a settling"):
        measure.settling_ratio(t, held_means(t, 0.84 - 400e-6 * 0.95 ** np.arange(4)), 20e-6)


# Whole gain bench with a scattered tap: the gm ratio comes out within the tap tolerance
def test_bench_gain_with_a_scattered_tap(tmp_path, capsys):
    t = np.linspace(0, 42.5e-6, 8501)
    ratio = 0.474
    for prefix, nominal, full in (("gain", 21, 0.04), ("gain84", 84, 0.01)):
        for common in ("cm0", "cm200"):
            for sign, level, scatter in (("pos", full, [0, 0.15, -0.1, 0.1]), ("neg", -full, [0, -0.15, 0.1, -0.05])):
                decay = ratio ** np.arange(4)
                vout = held_means(t, nominal * 1.002 * level - np.sign(level) * 1.2e-3 * decay)
                vtap = held_means(t, 1.001 * level - np.sign(level) * 4e-6 * decay + np.array(scatter) * 1e-6)
                write_table(tmp_path / f"{prefix}_{common}_{sign}.txt", ["time", "vdiff", "vout", "vtap"],
                            [t, level + 0 * t, vout, vtap])
    measure.bench_gain(str(tmp_path))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["error_pct"]) == pytest.approx(0.2, abs=1e-3)
    assert float(lines["gm_ratio_cm0_pct"]) == pytest.approx(0.1, abs=1e-6 / 0.08 * 100)
    assert float(lines["gm_ratio_84_cm200_pct"]) == pytest.approx(0.1, abs=1e-6 / 0.02 * 100)
