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
        "gain_range": 21,
        "temperature_k": 300.0,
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
        "r1_84_ohm": 2.5e3,
        "r2_84_ohm": 207.5e3,
        "rtg_ohm": 0.0,
        "rtg_84_ohm": 0.0,
        "cf_f": 53e-12,
        "cd_f": 26.5e-12,
        "c1_f": 4.5e-12,
        "tap_drop_v": 0.0,
        "tap_input_v": 0.04,
        "edge_swing_c": 0.0,
        "edge_swing_84_c": 0.0,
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
    (lambda raw: raw.pop("r1_84_ohm"), "missing: r1_84_ohm"),
    (lambda raw: raw.update(r1_84_ohm="2.5k"), "not a number"),
    (lambda raw: raw.update(r2_84_ohm=None), "not a number"),
    (lambda raw: raw.pop("rtg_84_ohm"), "missing: rtg_84_ohm"),
    (lambda raw: raw.update(rtg_ohm=-1.0), "outside"),
    (lambda raw: raw.update(temperature_k=27.0), "outside"),
    (lambda raw: raw.pop("edge_swing_84_c"), "missing: edge_swing_84_c"),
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


# The gain difference compares each common mode with its own, and keeps the larger, in either order and
# in both ranges
@pytest.mark.parametrize("gain_range", [21, 84])
@pytest.mark.parametrize("gm_a, transistor, expected", [
    ({"cm0": GM * 1.003, "cm200": GM * 1.001}, {"cm0": 1.0029, "cm200": 1.0030}, -0.2),
    ({"cm0": GM * 1.001, "cm200": GM * 1.003}, {"cm0": 1.0030, "cm200": 1.0029}, -0.2),
])
def test_gain_difference_per_common_mode(capsys, gain_range, gm_a, transistor, expected):
    p = ideal()
    p["gm_a_chopped_s"] = gm_a
    full_scale = 0.04 if gain_range == 21 else 0.01
    transistors = {"gain_cm0": gain_range * transistor["cm0"], "gain_cm200": gain_range * transistor["cm200"],
                   "input_pos": full_scale, "output_pos": gain_range * full_scale * gm_a["cm0"] / GM + 0.0042}
    if gain_range == 21:
        bench.report_agreement(p, transistors)
        suffix = ""
    else:
        bench.report_agreement_84(amplifier.range_parameters(p, 84), transistors)
        suffix = "_84"
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines[f"gain_error_diff{suffix}_pct"]) == pytest.approx(expected, abs=2e-3)
    assert float(lines[f"transistor_gain_error{suffix}_cm0_pct"]) == pytest.approx((transistor["cm0"] - 1) * 100)
    assert float(lines[f"agreement{suffix}_pct_fs"]) == pytest.approx(-0.2, abs=1e-6)
    assert len([name for name in lines if name.startswith("gain_error_diff")]) == 1


def test_range_parameters_give_84():
    print("model: 84 V/V range")
    p = ideal()
    high = amplifier.range_parameters(p, 84)
    assert amplifier.divider_gain(high) == pytest.approx(84.0, rel=1e-12)
    assert amplifier.nominal_gain(high) == 84.0
    assert amplifier.gain(high, "cm0") == pytest.approx(84.0, rel=1e-6)
    assert amplifier.gain_error_pct(high, "cm200") == pytest.approx(0.0, abs=1e-4)
    assert p["r1_ohm"] == 10e3 and p["gain_range"] == 21
    low = amplifier.range_parameters(p, 21)
    assert amplifier.gain(low, "cm0") == pytest.approx(21.0, rel=1e-6)
    with pytest.raises(ModelError, match="only 21 and 84"):
        amplifier.range_parameters(p, 42)
    with pytest.raises(ModelError, match="21 V/V range"):
        amplifier.range_parameters(high, 21)


def test_worst_gain_error_84_in_both_orders():
    p = ideal()
    p["gm_a_chopped_s"] = {"cm0": GM * 1.001, "cm200": GM * 0.997}
    assert amplifier.worst_gain_error_pct(amplifier.range_parameters(p, 84)) == pytest.approx(-0.3, rel=1e-3)
    p["gm_a_chopped_s"] = {"cm0": GM * 0.997, "cm200": GM * 1.001}
    assert amplifier.worst_gain_error_pct(amplifier.range_parameters(p, 84)) == pytest.approx(-0.3, rel=1e-3)


# The gate charge is the same in both ranges, so the loading follows R1 || R2 + Rtg of the tap
def test_tap_loading_per_range():
    p = ideal()
    capacitance = 0.3e-12
    p["rtg_ohm"], p["rtg_84_ohm"] = 400.0, 420.0
    source = 10e3 * 200e3 / 210e3 + 400.0
    p["tap_drop_v"] = 2 * FCHOP * capacitance * 0.04 * source
    high = amplifier.range_parameters(p, 84)
    assert amplifier.tap_capacitance(high) == pytest.approx(capacitance, rel=1e-9)
    assert amplifier.tap_capacitance(p) == pytest.approx(capacitance, rel=1e-9)
    source_84 = 2.5e3 * 207.5e3 / 210e3 + 420.0
    assert amplifier.tap_loading(high) == pytest.approx(2 * FCHOP * capacitance * source_84, rel=1e-9)
    assert amplifier.tap_loading(high) / amplifier.tap_loading(p) == pytest.approx(source_84 / source, rel=1e-9)
    assert amplifier.gain_error_pct(high, "cm0") == pytest.approx(0.01734, abs=1e-5)
    assert amplifier.gain_error_pct(p, "cm0") == pytest.approx(0.05954, abs=1e-5)


# A raw offset of 1 mV steps the Cf node by 4 mV at 84 V/V, which relaxes towards 84 mV through 80 units
def test_square_ripple_84():
    p = ideal()
    high = amplifier.range_parameters(p, 84)
    relax = math.tanh(1 / (4 * FCHOP * 200e3 * 53e-12))
    assert amplifier.square_ripple_pp(high, 1e-3) == pytest.approx(2e-3 * (4 + 80 * relax), rel=1e-9)
    assert amplifier.square_ripple_pp(high, 1e-3) == pytest.approx(45.05e-3, abs=0.01e-3)
    assert amplifier.square_ripple_pp(p, 1e-3) == pytest.approx(2e-3 * (1 + 20 * relax), rel=1e-9)
    p["out1_current_a"]["phase1"] = 0.1e-9
    p["out1_current_a"]["phase2"] = -0.1e-9
    p["edge_swing_c"] = 9e-15
    p["edge_swing_84_c"] = 2.25e-15
    high = amplifier.range_parameters(p, 84)
    assert amplifier.ripple_pp(high) == pytest.approx(2e-6 * (4 + 80 * relax) + 0.5e-3, rel=1e-9)
    assert amplifier.ripple_pp(p) == pytest.approx(2e-6 * (1 + 20 * relax) + 2e-3, rel=1e-9)


def test_offset_does_not_depend_on_range():
    p = ideal()
    p["out1_current_a"].update({"phase1": 0.3e-9, "phase2": 0.1e-9, "dem": 0.2e-9, "dem_s1": 0.2e-9,
                                "dem_s2": 0.2e-9})
    high = amplifier.range_parameters(p, 84)
    assert amplifier.residual_offset(high) == pytest.approx(2e-6, rel=1e-6)
    assert amplifier.output(high, 0.01) == pytest.approx(84 * (0.01 + 2e-6), rel=1e-6)


# At low frequency the tap noise goes from 4kT (R1 || R2 + Rtg) of the 21 V/V tap to that of the 84 V/V tap
def test_noise_84_swaps_the_tap_term():
    p = ideal()
    p["rtg_ohm"], p["rtg_84_ohm"] = 400.0, 420.0
    high = amplifier.range_parameters(p, 84)
    four_kt = 4 * 1.380649e-23 * 300.0
    low = (40e-9) ** 2 - four_kt * (10e3 * 200e3 / 210e3 + 400) + four_kt * (2.5e3 * 207.5e3 / 210e3 + 420)
    assert high["noise"]["density_v"][0] == pytest.approx(math.sqrt(low), rel=1e-5)
    assert high["noise"]["density_v"][0] == pytest.approx(38.52e-9, abs=0.01e-9)
    # Cd and Cf short the Cf node at 10 MHz, which leaves R1 || 3 units at the 84 V/V tap
    top = (40e-9) ** 2 + four_kt * (2.5e3 * 7.5e3 / 10e3 + 420 - 400)
    assert high["noise"]["density_v"][-1] == pytest.approx(math.sqrt(top), rel=1e-4)
    assert p["noise"]["density_v"][0] == 40e-9
    assert amplifier.white_floor(high) < amplifier.white_floor(p)


def test_noise_below_the_tap_term_fails():
    p = ideal()
    p["noise"]["density_v"] = [10e-9] * 5
    with pytest.raises(ModelError, match="thermal noise of its own tap"):
        amplifier.range_parameters(p, 84)


def test_dynamic_range_84():
    p = ideal()
    high = amplifier.range_parameters(p, 84)
    noise = amplifier.folded_density(high) * math.sqrt(1e3)
    assert amplifier.dynamic_range_db(high) == pytest.approx(20 * math.log10(0.0125 / math.sqrt(2) / noise))
    assert amplifier.dynamic_range_db(high) == pytest.approx(
        amplifier.dynamic_range_db(p) - 20 * math.log10(4) + 20 * math.log10(40e-9 / amplifier.folded_density(high)))


# Over +-12.5 mV the bow of pair A gives a quarter of the cubic deviation per volt of its own full scale
def test_inl_84_over_its_full_scale():
    p = ideal()
    vin = np.asarray(p["curves"]["vin"])
    bow = 20.0
    p["curves"]["gm_a_cm200"] = (GM * (1 + bow * vin ** 2)).tolist()
    high = amplifier.range_parameters(p, 84)
    curve = amplifier.transfer_curve(high, "cm200")
    assert curve[0][0] == pytest.approx(-0.0125) and curve[0][-1] == pytest.approx(0.0125)
    fine = np.linspace(-0.0125, 0.0125, 401)
    expected = amplifier.inl_pct_fs(fine, 84 * (fine + bow * fine ** 3 / 3))
    assert amplifier.worst_inl_pct_fs(high) == pytest.approx(expected, rel=5e-3)
    assert expected == pytest.approx(0.331 / 16, rel=0.01)
    p["curves"]["vin"] = (vin / 5).tolist()
    with pytest.raises(ModelError, match="do not cover"):
        amplifier.worst_inl_pct_fs(amplifier.range_parameters(p, 84))


def test_loaded_parameters_are_the_21_range(tmp_path):
    path = tmp_path / "params.json"
    raw = ideal()
    del raw["gain_range"]
    path.write_text(json.dumps(raw))
    loaded = params.load(str(path))
    assert loaded["gain_range"] == 21
    assert amplifier.gain(amplifier.range_parameters(loaded, 84), "cm0") == pytest.approx(84.0, rel=1e-6)


def test_header_temperature(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib models mos_tt\n.temp -40\n.param vdd=3.0\n")
    assert bench.header_temperature(str(path)) == pytest.approx(233.15)
    path.write_text(".lib models mos_tt\n.param vdd=3.0\n")
    with pytest.raises(ModelError, match="0 .temp lines"):
        bench.header_temperature(str(path))
    path.write_text(".temp cold\n")
    with pytest.raises(ModelError, match="unreadable"):
        bench.header_temperature(str(path))


def test_missing_passive_echo_fails():
    with pytest.raises(ModelError, match="printed no r1_84_ohm"):
        bench.echoed({"r1_ohm": 10e3}, "r1_84_ohm", "passives.sp")




# A settled edge current that wobbles within the tolerance stands at its last mean, a drift does not
def test_settled_mean_wobble_and_drift():
    period = bench.PERIOD
    t = np.linspace(0, 32.5e-6, 6501)
    index = np.floor((t[-1] - t) / period)
    wobble = 4e-12 * (-1.0) ** index
    assert bench.settled_mean(t, 1e-6 + wobble, 1, 10e-12) == pytest.approx(1e-6 + 4e-12, abs=1e-13)
    with pytest.raises(ModelError, match="not settled"):
        bench.settled_mean(t, 1e-6 - 12e-12 * index, 1, 10e-12)


# An alternation that does not shrink fails once its step exceeds the tolerance, also below twice the
# tolerance, where the midpoint rule that this replaces took the midpoint of the last two means
@pytest.mark.parametrize("step", [11e-12, 15e-12, 19.9e-12])
def test_settled_mean_non_shrinking_alternation_fails(step):
    t = np.linspace(0, 32.5e-6, 6501)
    wobble = step / 2 * (-1.0) ** np.floor((t[-1] - t) / bench.PERIOD)
    with pytest.raises(ModelError, match="not settled"):
        bench.settled_mean(t, 1e-6 + wobble, 1, 10e-12)


# An alternation that has shrunk into the tolerance passes, at its last mean
def test_settled_mean_shrinking_alternation_passes():
    t = np.linspace(0, 32.5e-6, 6501)
    back = np.minimum(np.floor((t[-1] - t) / bench.PERIOD), 3).astype(int)
    means = 1e-6 + np.array([-20e-12, 10e-12, -5e-12, 2.5e-12])
    assert bench.settled_mean(t, means[3 - back], 1, 10e-12) == pytest.approx(means[-1], abs=1e-14)
    # the same alternation one period earlier still steps by more than the tolerance
    means = 1e-6 + np.array([40e-12, -20e-12, 10e-12, -5e-12])
    with pytest.raises(ModelError, match="not settled"):
        bench.settled_mean(t, means[3 - back], 1, 10e-12)


# Build the offset parameters of the short bench from the ideal amplifier
def offset_only():
    p = ideal()
    raw = {name: p[name] for name in params.OFFSET_SCALARS + ("gm_a_static_s",)}
    raw["out1_current_a"] = {name: p["out1_current_a"][name] for name in params.OFFSET_CURRENTS}
    return raw


def test_offset_parameters_give_the_full_model_offset():
    full = ideal()
    full["out1_current_a"].update(phase1=3e-9, phase2=1e-9, dem=4e-9, dem_s1=5e-9, dem_s2=2e-9)
    full["out_amp_offset_v"] = 1e-3
    full["out1_conductance_s"] = 1e-9
    raw = offset_only()
    raw["out1_current_a"] = {name: full["out1_current_a"][name] for name in params.OFFSET_CURRENTS}
    raw.update(out_amp_offset_v=1e-3, out1_conductance_s=1e-9)
    short = params.validate_offset(raw)
    assert amplifier.residual_offset(short) == pytest.approx(amplifier.residual_offset(full), rel=1e-12)
    assert amplifier.residual_offset(short) != pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw.pop("gm_b_chopped_s"), "missing: gm_b_chopped_s"),
    (lambda raw: raw.update(tap_drop_v="0"), "not a number"),
    (lambda raw: raw["out1_current_a"].pop("dem_s2"), "exactly the keys"),
    (lambda raw: raw["gm_a_static_s"].pop("cm200"), "exactly the keys"),
])
def test_garbled_offset_parameters_fail(change, message):
    raw = offset_only()
    change(raw)
    with pytest.raises(ModelError, match=message):
        params.validate_offset(raw)


# The offset difference is the model less the transistors, so its sign follows the larger one
@pytest.mark.parametrize("transistor, expected", [(3e-6, -3.0), (-2e-6, 2.0)])
def test_offset_difference_sign(capsys, transistor, expected):
    bench.report_offset(params.validate_offset(offset_only()), transistor)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["offset_uv"]) == pytest.approx(0.0, abs=1e-9)
    assert float(lines["transistor_offset_uv"]) == pytest.approx(transistor * 1e6)
    assert float(lines["offset_diff_uv"]) == pytest.approx(expected)


def test_offset_without_transistor_figure_prints_no_difference(capsys):
    bench.report_offset(params.validate_offset(offset_only()), None)
    assert "offset_diff_uv" not in capsys.readouterr().out


# A run list replaces the deck's one foreach line, and a deck without one fails
def test_copy_deck_with_a_run_list(tmp_path):
    source = tmp_path / "edge.sp"
    source.write_text("* Edge\n.control\nforeach run 0 1 2 3\n  echo $run\nend\n.endc\n.end\n")
    bench.copy_deck(str(source), str(tmp_path), "short.sp", (1, 3))
    assert "foreach run 1 3\n" in (tmp_path / "short.sp").read_text()
    bench.copy_deck(str(source), str(tmp_path), "whole.sp")
    assert "foreach run 0 1 2 3\n" in (tmp_path / "whole.sp").read_text()
    source.write_text("* Edge\n.control\necho none\n.endc\n.end\n")
    with pytest.raises(ModelError, match="0 'foreach run' lines"):
        bench.copy_deck(str(source), str(tmp_path), "short.sp", (1, 3))


# A dropped section goes from its first line up to its second, which stays
def test_copy_deck_drops_a_section(tmp_path):
    source = tmp_path / "offset.sp"
    source.write_text("* Offset\n.control\ntran 1n 1u\n* second\ntran 1n 2u\nrusage time\n.endc\n.end\n")
    bench.copy_deck(str(source), str(tmp_path), "first.sp", drop=("* second", "rusage time"))
    assert (tmp_path / "first.sp").read_text() == "* Offset\n.control\ntran 1n 1u\nrusage time\n.endc\n.end\n"
    with pytest.raises(ModelError, match="not there once each"):
        bench.copy_deck(str(source), str(tmp_path), "first.sp", drop=("rusage time", "* second"))
    with pytest.raises(ModelError, match="not there once each"):
        bench.copy_deck(str(source), str(tmp_path), "first.sp", drop=("* third", "rusage time"))


# Ripple-reduction loop
def with_loop(gm=4e-6, ratio=0.5, ratio_84=0.1):
    p = ideal()
    p["ripple_loop"] = {"gm_s": gm, "cs_cint": ratio, "cs_cint_84": ratio_84}
    return p


def test_ripple_loop_gain():
    print("model: ripple loop gain")
    p = with_loop()
    per_current = amplifier.square_ripple_pp(p, 1e-3) / (1e-3 * GM)
    assert amplifier.ripple_per_current(p) == pytest.approx(per_current, rel=1e-9)
    assert amplifier.ripple_loop_gain(p) == pytest.approx(4 * 4e-6 * 0.5 * per_current, rel=1e-9)
    high = amplifier.range_parameters(p, 84)
    per_current_84 = amplifier.square_ripple_pp(high, 1e-3) / (1e-3 * GM)
    assert amplifier.ripple_loop_gain(high) == pytest.approx(4 * 4e-6 * 0.1 * per_current_84, rel=1e-9)
    assert amplifier.ripple_loop_gain(with_loop(gm=8e-6)) == pytest.approx(2 * amplifier.ripple_loop_gain(p))


def test_ripple_after_loop():
    p = with_loop()
    p["edge_swing_c"] = 4.5e-15
    square = amplifier.square_ripple_pp(p, 2e-3)
    shrink = abs(1 - amplifier.ripple_loop_gain(p))
    assert amplifier.ripple_after_loop(p, 2e-3, 0) == pytest.approx(square + 1e-3, rel=1e-9)
    assert amplifier.ripple_after_loop(p, 2e-3, 3) == pytest.approx(square * shrink ** 3 + 1e-3, rel=1e-9)
    assert amplifier.ripple_after_loop(p, -2e-3, 3) == amplifier.ripple_after_loop(p, 2e-3, 3)


# A gain of 0.5 halves a 50 mVpp square part each period, so it needs four periods to reach 5 mVpp, and a
# gain of 2.2 grows it
def test_ripple_loop_settle_periods():
    p = with_loop()
    raw = 50e-3 / amplifier.square_ripple_pp(p, 1.0)
    p["ripple_loop"]["gm_s"] *= 0.5 / amplifier.ripple_loop_gain(p)
    assert amplifier.ripple_loop_gain(p) == pytest.approx(0.5, rel=1e-9)
    assert amplifier.ripple_loop_settle_periods(p, raw, 5e-3) == 4
    assert amplifier.ripple_loop_settle_periods(p, raw / 100, 5e-3) == 0
    p["ripple_loop"]["gm_s"] *= 4.4
    assert amplifier.ripple_loop_settle_periods(p, raw, 5e-3) is None
    p["ripple_loop"]["gm_s"] /= 4.4
    p["edge_swing_c"] = 6e-3 * p["c1_f"]
    assert amplifier.ripple_loop_settle_periods(p, raw, 5e-3) is None


def test_ripple_loop_noise():
    p = with_loop(gm=4e-6)
    current = math.sqrt(2 * 4 * 1.380649e-23 * 300 * 2 / 3 * 4e-6)
    assert amplifier.ripple_loop_noise(p) == pytest.approx(current / GM, rel=1e-9)
    assert amplifier.ripple_loop_noise(with_loop(gm=16e-6)) == pytest.approx(2 * amplifier.ripple_loop_noise(p))


def test_ripple_loop_missing():
    with pytest.raises(ModelError, match="no ripple loop"):
        amplifier.ripple_loop_gain(ideal())


def test_ripple_loop_parameters():
    raw = with_loop()
    assert params.validate(raw)["ripple_loop"]["cs_cint"] == 0.5
    garbled = with_loop()
    garbled["ripple_loop"].pop("cs_cint_84")
    with pytest.raises(ModelError, match="ripple_loop"):
        params.validate(garbled)


# Sense capacitors from out over Cint: (100 + 200 + 200) / 500 and 100 / 500
def test_ripple_loop_capacitors():
    cases = os.path.join(os.path.dirname(__file__), "cases")
    ratios = bench.ripple_loop_capacitors(os.path.join(cases, "rrl_capacitors.spice"))
    assert ratios["cs_cint"] == pytest.approx(1.0, rel=1e-9)
    assert ratios["cs_cint_84"] == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(ModelError, match="Cint"):
        bench.ripple_loop_capacitors(os.path.join(cases, "rrl_capacitors_no_cint.spice"))
    with pytest.raises(ModelError, match="no rrl"):
        bench.ripple_loop_capacitors(os.path.join(cases, "coupling_known.spice"))
