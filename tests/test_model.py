# Amplifier model tests
import copy
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import amplifier, bench, params  # noqa: E402
from model.amplifier import ModelError  # noqa: E402

GM = 100e-6
FCHOP = 1e5


# Build an ideal amplifier: equal pairs, an exact divider and no switch charge
def ideal():
    vin = np.linspace(-0.05, 0.05, 41)
    return {
        "corner": "tt",
        "fchop_hz": FCHOP,
        "gm_a_chopped_s": {"cm0": GM, "cm200": GM},
        "gm_a_static_s": {"cm0": GM, "cm200": GM},
        "gm_b_chopped_s": GM,
        "out1_conductance_s": 1e-12,
        "out1_current_a": {"phase1": 0.0, "phase2": 0.0, "all": 0.0, "dem": 0.0, "dem_s1": 0.0, "dem_s2": 0.0},
        "out_amp_gain": 1e9,
        "out_amp_offset_v": 0.0,
        "r1_ohm": 10e3,
        "r2_ohm": 200e3,
        "cf_f": 53e-12,
        "cd_f": 26.5e-12,
        "c1_f": 4.5e-12,
        "tap_drop_v": 0.0,
        "tap_input_v": 0.04,
        "edge_swing_c": 0.0,
        "curves": {"vin": vin.tolist(), "gm_a_cm0": [GM] * 41, "gm_b_cm0": [GM] * 41,
                   "gm_a_cm200": [GM] * 41, "gm_b_cm200": [GM] * 41},
        "noise": {"frequency_hz": [1e3, 1e4, 1e5, 1e6, 1e7], "density_v": [40e-9] * 5},
    }


def test_ideal_gain_is_21():
    print("model: ideal amplifier")
    p = ideal()
    assert amplifier.gain(p, "cm0") == pytest.approx(21.0, abs=1e-6)
    assert amplifier.gain_error_pct(p, "cm200") == pytest.approx(0.0, abs=1e-5)
    assert amplifier.residual_offset(p) == 0.0
    assert amplifier.worst_inl_pct_fs(p) == pytest.approx(0.0, abs=1e-9)


def test_gm_ratio_sets_gain():
    p = ideal()
    p["gm_a_chopped_s"]["cm0"] = GM * 1.002
    assert amplifier.gain_error_pct(p, "cm0") == pytest.approx(0.2, rel=1e-3)
    p["gm_a_chopped_s"]["cm0"] = GM * 0.998
    assert amplifier.gain_error_pct(p, "cm0") == pytest.approx(-0.2, rel=1e-3)


def test_worst_gain_error_in_both_orders():
    p = ideal()
    p["gm_a_chopped_s"] = {"cm0": GM * 1.001, "cm200": GM * 0.997}
    assert amplifier.worst_gain_error_pct(p) == pytest.approx(-0.3, rel=1e-3)
    p["gm_a_chopped_s"] = {"cm0": GM * 0.997, "cm200": GM * 1.001}
    assert amplifier.worst_gain_error_pct(p) == pytest.approx(-0.3, rel=1e-3)
    p["gm_a_chopped_s"] = {"cm0": GM * 1.003, "cm200": GM * 0.999}
    assert amplifier.worst_gain_error_pct(p) == pytest.approx(0.3, rel=1e-3)


# A tap current of 2 fchop C V through R1 || R2 raises the gain by 2 fchop C (R1 || R2)
def test_tap_loading():
    p = ideal()
    capacitance = 0.3e-12
    source = 10e3 * 200e3 / 210e3
    p["tap_drop_v"] = 2 * FCHOP * capacitance * 0.04 * source
    assert amplifier.tap_capacitance(p) == pytest.approx(capacitance, rel=1e-9)
    expected = 2 * FCHOP * capacitance * source * 100
    assert amplifier.gain_error_pct(p, "cm0") == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.0571, abs=1e-4)


def test_divider_ratio():
    p = ideal()
    p["r2_ohm"] = 200e3 * 1.001
    assert amplifier.gain(p, "cm0") == pytest.approx(1 + 20.02, rel=1e-9)


def test_finite_loop_gain():
    p = ideal()
    p["out_amp_gain"] = 2100.0
    p["out1_conductance_s"] = GM / 10
    # T = 10 * 2100 / 21 = 1000
    assert amplifier.loop_gain(p) == pytest.approx(1000.0)
    assert amplifier.gain(p, "cm0") == pytest.approx(21 / 1.001, rel=1e-9)


# One group's charge Q per edge gives 2 fchop Q / gm of offset
def test_charge_per_edge_offset():
    p = ideal()
    p["out1_current_a"]["dem"] = 1e-9
    p["out1_current_a"]["dem_s1"] = 1e-9
    p["out1_current_a"]["dem_s2"] = 1e-9
    charges = amplifier.edge_charges(p)
    assert charges["s3_s3b"] == pytest.approx(5e-15)
    assert charges["s1"] == 0.0 and charges["s2"] == 0.0
    assert amplifier.residual_offset(p) == pytest.approx(10e-6, rel=1e-6)
    assert amplifier.group_offsets(p)["s3_s3b"] == pytest.approx(10e-6, rel=1e-6)


def test_group_charges_have_their_signs():
    p = ideal()
    p["out1_current_a"].update({"dem": 1e-9, "dem_s1": 0.6e-9, "dem_s2": 1.3e-9})
    charges = amplifier.edge_charges(p)
    assert charges["s1"] == pytest.approx(-2e-15)
    assert charges["s2"] == pytest.approx(1.5e-15)
    assert amplifier.residual_offset(p) == pytest.approx(9e-6, rel=1e-6)


def test_static_part_and_out_amp_offset():
    p = ideal()
    p["out1_current_a"].update({"phase1": 0.3e-9, "phase2": 0.1e-9, "dem": 0.2e-9, "dem_s1": 0.2e-9,
                                "dem_s2": 0.2e-9})
    assert amplifier.residual_offset(p) == pytest.approx(2e-6, rel=1e-6)
    assert amplifier.raw_offset(p) == pytest.approx(1e-6, rel=1e-6)
    p["out1_conductance_s"] = 20e-9
    p["out_amp_offset_v"] = 1e-3
    assert amplifier.residual_offset(p) == pytest.approx(2.2e-6, rel=1e-3)


# A square wave of +-Vos through 1 + Z2/R1: each step passes with gain 1, then relaxes towards 21 Vos
def test_square_ripple():
    p = ideal()
    tau = 200e3 * 53e-12
    half = 1 / (2 * FCHOP)
    decay = math.exp(-half / tau)
    # steady state of a one-pole response to +-Vos steps, gain 1 at the step and 21 at DC
    high = 1 + 20 * (1 - decay) / (1 + decay)
    assert amplifier.square_ripple_pp(p, 1e-3) == pytest.approx(2e-3 * high, rel=1e-9)
    assert amplifier.square_ripple_pp(p, -1e-3) == amplifier.square_ripple_pp(p, 1e-3)
    assert 2e-3 * high == pytest.approx(11.3e-3, abs=0.1e-3)
    p["out1_current_a"]["phase1"] = 0.1e-9
    p["out1_current_a"]["phase2"] = -0.1e-9
    p["edge_swing_c"] = 9e-15
    assert amplifier.ripple_pp(p) == pytest.approx(2e-6 * high + 2e-3, rel=1e-9)


def test_white_noise_folds_to_itself():
    p = ideal()
    assert amplifier.folded_density(p) == pytest.approx(40e-9, rel=1e-9)
    assert amplifier.white_floor(p) == pytest.approx(40e-9)


# A 1/f corner fk returns as 0.8525 Sw fk/fchop
def test_flicker_noise_folds():
    p = ideal()
    frequency = np.logspace(0, 8, 801)
    white = 40e-9
    corner = 20e3
    p["noise"] = {"frequency_hz": frequency.tolist(),
                  "density_v": (white * np.sqrt(1 + corner / frequency)).tolist()}
    expected = white * math.sqrt(1 + 0.8525 * corner / FCHOP)
    assert amplifier.folded_density(p) == pytest.approx(expected, rel=2e-3)
    assert amplifier.flicker_corner(p) == pytest.approx(corner, rel=1e-3)
    assert amplifier.white_floor(p) == pytest.approx(white, rel=1e-3)


def test_dynamic_range():
    p = ideal()
    noise = 40e-9 * math.sqrt(1e3)
    assert amplifier.dynamic_range_db(p) == pytest.approx(20 * math.log10(0.05 / math.sqrt(2) / noise))
    assert amplifier.dynamic_range_db(p) == pytest.approx(88.9, abs=0.1)


# A pair A gm that rises as 1 + c v^2 gives Vb = Va + c Va^3 / 3, whose bow is known
def test_inl_from_gm_curves():
    p = ideal()
    vin = np.asarray(p["curves"]["vin"])
    bow = 20.0
    p["curves"]["gm_a_cm200"] = (GM * (1 + bow * vin ** 2)).tolist()
    assert amplifier.inl_pct_fs(*amplifier.transfer_curve(p, "cm0")) == pytest.approx(0.0, abs=1e-9)
    fine = np.linspace(-0.05, 0.05, 401)
    expected = amplifier.inl_pct_fs(fine, 21 * (fine + bow * fine ** 3 / 3))
    assert amplifier.worst_inl_pct_fs(p) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(0.331, abs=0.001)
    p["curves"]["gm_a_cm0"], p["curves"]["gm_a_cm200"] = p["curves"]["gm_a_cm200"], p["curves"]["gm_a_cm0"]
    assert amplifier.worst_inl_pct_fs(p) == pytest.approx(expected, rel=2e-3)


def test_port_b_that_leaves_its_range_fails():
    p = ideal()
    p["curves"]["gm_b_cm0"] = [GM / 1.2] * 41
    with pytest.raises(ModelError, match="leaves the swept range"):
        amplifier.transfer_curve(p, "cm0")


def test_agreement():
    p = ideal()
    assert amplifier.agreement_pct_fs(p, 0.04, 0.84) == pytest.approx(0.0, abs=1e-9)
    assert amplifier.agreement_pct_fs(p, 0.04, 0.84 + 0.0042) == pytest.approx(-0.2)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    params.save(str(path), ideal())
    loaded = params.load(str(path))
    assert amplifier.gain(loaded, "cm0") == pytest.approx(21.0, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw.pop("r1_ohm"), "missing: r1_ohm"),
    (lambda raw: raw.update(r2_ohm="200k"), "not a number"),
    (lambda raw: raw.update(cf_f=-1.0), "outside"),
    (lambda raw: raw["out1_current_a"].pop("dem"), "exactly the keys"),
    (lambda raw: raw["curves"]["gm_b_cm0"].pop(), "points"),
    (lambda raw: raw["curves"].pop("gm_a_cm200"), "curves.gm_a_cm200 missing"),
    (lambda raw: raw["noise"].pop("density_v"), "frequency_hz and density_v"),
    (lambda raw: raw.update(gm_b_chopped_s=float("nan")), "outside"),
])
def test_garbled_parameters_fail(tmp_path, change, message):
    raw = copy.deepcopy(ideal())
    change(raw)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ModelError, match=message):
        params.load(str(path))


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        params.load(str(tmp_path / "none.json"))
    path = tmp_path / "bad.json"
    path.write_text("{ r1_ohm: ")
    with pytest.raises(ModelError, match="not JSON"):
        params.load(str(path))


# Reductions of the block runs
def test_edge_swing_of_a_known_pulse():
    t = np.linspace(0, 20e-6, 20001)
    current = np.zeros_like(t)
    pulse = (t >= 12.5e-6) & (t < 12.51e-6)
    current[pulse] = 1e-6
    dip = (t >= 12.52e-6) & (t < 12.53e-6)
    current[dip] = -0.4e-6
    swing = bench.edge_swing(t, current, [12.5e-6])
    assert swing == pytest.approx(10e-15, rel=0.02)
    reversed_current = -current
    assert bench.edge_swing(t, reversed_current, [12.5e-6]) == pytest.approx(10e-15, rel=0.02)


def test_settled_mean():
    t = np.linspace(0, 32.5e-6, 3251)
    assert bench.settled_mean(t, np.full_like(t, 2e-9), 1, 1e-12) == pytest.approx(2e-9)
    with pytest.raises(ModelError, match="not settled"):
        bench.settled_mean(t, 1e-9 * t / 10e-6, 1, 1e-12)


def test_out_amp_crossing(tmp_path):
    vin = np.linspace(-2e-3, 2e-3, 401)
    vout = -5000 * (vin - 0.05e-3)
    rows = "\n".join(f"{a:.9e} {a:.9e} {b:.9e}" for a, b in zip(vin, vout))
    (tmp_path / "out_amp").write_text(" v-sweep vin vout\n" + rows + "\n")
    reduced = bench.reduce_out_amp(str(tmp_path))
    assert reduced["out_amp_offset_v"] == pytest.approx(0.05e-3, rel=1e-6)
    assert reduced["out_amp_gain"] == pytest.approx(5000, rel=1e-6)
    rows = "\n".join(f"{a:.9e} {a:.9e} {-b:.9e}" for a, b in zip(vin, vout))
    (tmp_path / "out_amp").write_text(" v-sweep vin vout\n" + rows + "\n")
    with pytest.raises(ModelError, match="not inverting"):
        bench.reduce_out_amp(str(tmp_path))


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(Exception, match="missing"):
        bench.reduce_out_amp(str(tmp_path))


# The gain difference compares each common mode with its own, and keeps the larger, in either order
@pytest.mark.parametrize("gm_a, transistor, expected", [
    ({"cm0": GM * 1.003, "cm200": GM * 1.001}, {"cm0": 21 * 1.0029, "cm200": 21 * 1.0030}, -0.2),
    ({"cm0": GM * 1.001, "cm200": GM * 1.003}, {"cm0": 21 * 1.0030, "cm200": 21 * 1.0029}, -0.2),
])
def test_gain_difference_per_common_mode(capsys, gm_a, transistor, expected):
    p = ideal()
    p["gm_a_chopped_s"] = gm_a
    transistors = {"gain_cm0": transistor["cm0"], "gain_cm200": transistor["cm200"], "offset": 0.0,
                   "input_pos": 0.04, "output_pos": 0.84}
    bench.report_agreement(p, transistors)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["gain_error_diff_pct"]) == pytest.approx(expected, abs=2e-3)
