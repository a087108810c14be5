# Model parameter file
import json
import math
import os

from model.amplifier import ModelError

# Scalars with the range that a working amplifier can give them
SCALARS = {
    "fchop_hz": (1e3, 1e7),
    "gm_b_chopped_s": (1e-7, 1e-1),
    "out1_conductance_s": (1e-12, 1e-2),
    "out_amp_gain": (1.0, 1e9),
    "out_amp_offset_v": (-0.1, 0.1),
    "r1_ohm": (1.0, 1e9),
    "r2_ohm": (1.0, 1e9),
    "r1_84_ohm": (1.0, 1e9),
    "r2_84_ohm": (1.0, 1e9),
    "rtg_ohm": (0.0, 1e6),
    "rtg_84_ohm": (0.0, 1e6),
    "temperature_k": (200.0, 450.0),
    "cf_f": (1e-15, 1e-9),
    "cd_f": (1e-15, 1e-9),
    "c1_f": (1e-15, 1e-9),
    "tap_drop_v": (-0.01, 0.01),
    "tap_input_v": (1e-3, 1.0),
    "edge_swing_c": (0.0, 1e-9),
    "edge_swing_84_c": (0.0, 1e-9),
}
COMMON_MODES = ("cm0", "cm200")
CURRENTS = ("phase1", "phase2", "all", "dem", "dem_s1", "dem_s2")
RIPPLE_LOOP = ("gm_s", "cs_cint", "cs_cint_84")


def scalar(name, value, low=-math.inf, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value) or not low <= value <= high:
        raise ModelError(f"parameter {name} = {value!r} lies outside {low:g} to {high:g}")
    return float(value)


def series(name, values, length=None):
    if not isinstance(values, list) or len(values) < 3:
        raise ModelError(f"parameter {name} needs a list of at least three numbers")
    if length is not None and len(values) != length:
        raise ModelError(f"parameter {name} has {len(values)} points, {length} expected")
    return [scalar(f"{name}[{index}]", value) for index, value in enumerate(values)]


def group(name, values, keys, low=-math.inf, high=math.inf):
    if not isinstance(values, dict) or set(values) != set(keys):
        raise ModelError(f"parameter {name} needs exactly the keys {', '.join(keys)}")
    return {key: scalar(f"{name}.{key}", values[key], low, high) for key in keys}


# Check every field, so that a garbled file stops the model before any figure
# The file describes the 21 V/V range, and amplifier.range_parameters derives the 84 V/V one from it.
def validate(raw):
    if not isinstance(raw, dict):
        raise ModelError("the parameter file does not hold an object")
    missing = [name for name in list(SCALARS) + ["gm_a_chopped_s", "gm_a_static_s", "out1_current_a",
                                                   "curves", "noise", "corner"] if name not in raw]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    p = {name: scalar(name, raw[name], *limits) for name, limits in SCALARS.items()}
    p["corner"] = str(raw["corner"])
    p["gain_range"] = 21
    p["gm_a_chopped_s"] = group("gm_a_chopped_s", raw["gm_a_chopped_s"], COMMON_MODES, 1e-7, 1e-1)
    p["gm_a_static_s"] = group("gm_a_static_s", raw["gm_a_static_s"], COMMON_MODES, 1e-7, 1e-1)
    p["out1_current_a"] = group("out1_current_a", raw["out1_current_a"], CURRENTS, -1e-3, 1e-3)
    curves = raw["curves"]
    if not isinstance(curves, dict):
        raise ModelError("parameter curves is not an object")
    names = ("vin", "gm_a_cm0", "gm_b_cm0", "gm_a_cm200", "gm_b_cm200")
    for name in names:
        if name not in curves:
            raise ModelError(f"parameter curves.{name} missing")
    vin = series("curves.vin", curves["vin"])
    p["curves"] = {"vin": vin}
    for name in names[1:]:
        p["curves"][name] = series(f"curves.{name}", curves[name], len(vin))
    noise = raw["noise"]
    if not isinstance(noise, dict) or "frequency_hz" not in noise or "density_v" not in noise:
        raise ModelError("parameter noise needs frequency_hz and density_v")
    frequency = series("noise.frequency_hz", noise["frequency_hz"])
    p["noise"] = {"frequency_hz": frequency,
                  "density_v": series("noise.density_v", noise["density_v"], len(frequency))}

    # ripple loop, which is not connected in csa, so the amplifier terms do not need it
    if "ripple_loop" in raw:
        p["ripple_loop"] = group("ripple_loop", raw["ripple_loop"], RIPPLE_LOOP, 1e-9, 1e3)
    return p


# Check the parameters of the residual offset alone, from the short offset bench
OFFSET_SCALARS = ("fchop_hz", "gm_b_chopped_s", "out1_conductance_s", "out_amp_gain", "out_amp_offset_v",
                  "r1_ohm", "r2_ohm", "rtg_ohm", "tap_drop_v", "tap_input_v")
OFFSET_CURRENTS = ("phase1", "phase2", "dem", "dem_s1", "dem_s2")


def validate_offset(raw):
    missing = [name for name in OFFSET_SCALARS + ("gm_a_static_s", "out1_current_a") if name not in raw]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    p = {name: scalar(name, raw[name], *SCALARS[name]) for name in OFFSET_SCALARS}
    p["gain_range"] = 21
    p["gm_a_static_s"] = group("gm_a_static_s", raw["gm_a_static_s"], COMMON_MODES, 1e-7, 1e-1)
    p["out1_current_a"] = group("out1_current_a", raw["out1_current_a"], OFFSET_CURRENTS, -1e-3, 1e-3)
    return p


def load(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        try:
            raw = json.load(handle)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
    return validate(raw)


def save(path, p):
    with open(path, "w") as handle:
        json.dump(p, handle, indent=1, sort_keys=True)
        handle.write("\n")
