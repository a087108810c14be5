# Chopper DDA amplifier model
import copy
import math

import numpy as np

# Nominal gains 1 + R2/R1 of the 84-unit string, 80/4 units at the 21 V/V tap and 83/1 at the 84 V/V tap
GAIN = 21.0
GAIN_84 = 84.0
NOMINAL = {21: GAIN, 84: GAIN_84}
SPAN = 2.1
FULL_SCALE = 0.05
FULL_SCALE_84 = 0.0125
FULL_SCALES = {21: FULL_SCALE, 84: FULL_SCALE_84}
BAND = 1e3
BOLTZMANN = 1.380649e-23

# Cf and Cd hang on the 21 V/V tap, 4 of the 84 equal units above vref, in both ranges
UNITS = 84
CF_TAP_UNITS = 4


class ModelError(Exception):
    pass


def parallel(first, second):
    return first * second / (first + second)


def nominal_gain(p):
    return NOMINAL[p["gain_range"]]


def full_scale(p):
    return FULL_SCALES[p["gain_range"]]


# Feedback divider
def divider_gain(p):
    return 1 + p["r2_ohm"] / p["r1_ohm"]


def divider_source_ohm(p):
    return parallel(p["r1_ohm"], p["r2_ohm"])


# Units from vref up to the Cf node, the 21 V/V tap
def cf_node_ohm(p):
    return (p["r1_ohm"] + p["r2_ohm"]) * CF_TAP_UNITS / UNITS


# Source resistance of the tap, the divider and the closed tapsel gate in series
def tap_source_ohm(p):
    return divider_source_ohm(p) + p["rtg_ohm"]


# Tap loading by S2 and the pair B gates
# Each S2 edge moves a pair B gate from vref onto the tap and takes Cgg (Vtap - Vref), so the tap sees
# a conductance of 2 fchop Cgg towards vref. Its source resistance R1 || R2 + Rtg turns that into a gain
# error. The charge passes the tapsel gate on its way, so Rtg adds 2 fchop Cgg Rtg like a divider
# resistance, not 4 fchop Cgg Rtg. A 20 kohm resistor in series with the chop_fb tap input moved the
# out1 current of the tt edge runs by 1.93 fchop Cgg R. The edge runs measure the drop at the tap pin.
def tap_capacitance(p):
    current = p["tap_drop_v"] / tap_source_ohm(p)
    return current / (2 * p["fchop_hz"] * p["tap_input_v"])


def tap_loading(p):
    return 2 * p["fchop_hz"] * tap_capacitance(p) * tap_source_ohm(p)


# Impedance of the string at the tap with out held by the loop
# The chosen tap has R1 to vref and the rest of the bottom units up to the Cf node, where Cd and Cf go
# to AC ground in parallel with the units up to out.
def tap_impedance(p, frequency):
    upper = p["r1_ohm"] + p["r2_ohm"] - cf_node_ohm(p)
    node = 1 / (1 / upper + 2j * math.pi * frequency * (p["cf_f"] + p["cd_f"]))
    return 1 / (1 / p["r1_ohm"] + 1 / (cf_node_ohm(p) - p["r1_ohm"] + node))


# Thermal noise of the tap source, 4kT (Re Ztap + Rtg), which port B takes as an input
def tap_noise_power(p, frequency):
    return 4 * BOLTZMANN * p["temperature_k"] * (tap_impedance(p, frequency).real + p["rtg_ohm"])


# Input-referred density of the chosen tap, S^2 = S21^2 - 4kT Re Z21 + 4kT Re Z
def tap_noise_density(measured, chosen, frequency, density):
    power = density ** 2 - tap_noise_power(measured, frequency) + tap_noise_power(chosen, frequency)
    if np.any(power <= 0):
        raise ModelError("the noise spectrum lies below the thermal noise of its own tap")
    return np.sqrt(power)


# Parameters of one gain range
# The file holds the 21 V/V range. The edge runs drove its tap with gsel low, and the same gate charge
# leaves a drop at the 84 V/V tap in proportion to that tap's source resistance, so the drop is scaled
# by it. The noise run also held the 21 V/V tap, whose thermal noise is swapped for the chosen one.
# The edge kick grows with the tap signal, so each range takes it from an edge run at its own input.
def range_parameters(p, gain_range):
    if gain_range not in NOMINAL:
        raise ModelError(f"no {gain_range} V/V range, only 21 and 84")
    if p["gain_range"] != 21:
        raise ModelError("choose a range from the parameters of the 21 V/V range")
    chosen = copy.deepcopy(p)
    chosen["gain_range"] = gain_range
    if gain_range == 21:
        return chosen
    chosen.update(r1_ohm=p["r1_84_ohm"], r2_ohm=p["r2_84_ohm"], rtg_ohm=p["rtg_84_ohm"],
                  edge_swing_c=p["edge_swing_84_c"])
    chosen["tap_drop_v"] = p["tap_drop_v"] * tap_source_ohm(chosen) / tap_source_ohm(p)
    frequency = np.asarray(p["noise"]["frequency_hz"], dtype=float)
    density = np.asarray(p["noise"]["density_v"], dtype=float)
    chosen["noise"]["density_v"] = tap_noise_density(p, chosen, frequency, density).tolist()
    return chosen


# Loop gain through port B at DC
def first_stage_gain(p):
    return p["gm_b_chopped_s"] / p["out1_conductance_s"]


def loop_gain(p):
    return first_stage_gain(p) * p["out_amp_gain"] / divider_gain(p)


# Closed-loop gain, G = (gmA/gmB)(1 + R2/R1)(1 + 2 fchop Cgg (R1 || R2 + Rtg)) / (1 + 1/T)
def gain(p, common):
    ratio = p["gm_a_chopped_s"][common] / p["gm_b_chopped_s"]
    return ratio * divider_gain(p) * (1 + tap_loading(p)) / (1 + 1 / loop_gain(p))


def gain_error_pct(p, common):
    return (gain(p, common) / nominal_gain(p) - 1) * 100


# Worst gain error over the common modes, as the gain bench picks it
def worst_gain_error_pct(p):
    errors = [gain_error_pct(p, common) for common in sorted(p["gm_a_chopped_s"])]
    return max(errors, key=abs)


# Net charge per edge that each switch group leaves behind the demodulator
# A group's charge is the change of the mean out1 current when that group is clocked, over 2 fchop.
def edge_charges(p):
    two_f = 2 * p["fchop_hz"]
    currents = p["out1_current_a"]
    static = (currents["phase1"] + currents["phase2"]) / 2
    return {
        "s1": (currents["dem_s1"] - currents["dem"]) / two_f,
        "s2": (currents["dem_s2"] - currents["dem"]) / two_f,
        "s3_s3b": (currents["dem"] - static) / two_f,
    }


# Mean out1 current at zero input under chopping
# The unchopped part of the static current stays, each group adds 2 fchop Q, and the out_amp offset
# moves out1 off the diode level through the output conductance of the first stage.
def residual_current(p):
    currents = p["out1_current_a"]
    static = (currents["phase1"] + currents["phase2"]) / 2
    charge = sum(edge_charges(p).values())
    return static + 2 * p["fchop_hz"] * charge + p["out1_conductance_s"] * p["out_amp_offset_v"]


# Residual offset as the offset bench reads it, the output at zero input over the nominal gain
def residual_offset(p):
    port_b = residual_current(p) / p["gm_b_chopped_s"]
    return divider_gain(p) * (1 + tap_loading(p)) / (1 + 1 / loop_gain(p)) * port_b / nominal_gain(p)


def group_offsets(p):
    scale = divider_gain(p) * (1 + tap_loading(p)) / nominal_gain(p) / p["gm_b_chopped_s"]
    two_f = 2 * p["fchop_hz"]
    return {name: two_f * charge * scale for name, charge in edge_charges(p).items()}


# Raw offset of a static phase, the part that chopping moves to fchop
def raw_offset(p):
    currents = p["out1_current_a"]
    return (currents["phase1"] - currents["phase2"]) / 2 / p["gm_a_static_s"]["cm0"]


# Output ripple from the raw offset and the charge of each edge
# The raw offset returns as a square wave at fchop. Each of its steps moves the Cf node at once by k
# times the step, k = Rcf/R1 with Rcf the units from vref up to that node, and Cf carries it to out.
# The output then moves towards the DC gain with the time constant Ru Cf of the units above the node
# for half a period, so the square wave reaches 2 Vos (k + (1 + R2/R1 - k) tanh(1 / (4 fchop Ru Cf)))
# peak to peak. That is about 11 Vos at 21 V/V, where k = 1 and Ru = R2, and 43 Vos at 84 V/V, where
# k = 4. The step leaves out the charge of Cd, which raises k by Cd/Cf. A scratch deck of the tt string
# behind an op-amp of 60 dB and 10 MHz gave 12.0 and 43.3 Vos (2026-12-25), so the model reads 10 %
# low at 21 V/V and within 1 % at 84 V/V. Behind 80 dB and 1 GHz the 21 V/V string gave 12.4 Vos.
# Each edge also kicks out1 by its charge swing, which the outer Miller capacitor C1 passes to out.
def square_ripple_pp(p, raw):
    step = cf_node_ohm(p) / p["r1_ohm"]
    tau = (p["r1_ohm"] + p["r2_ohm"] - cf_node_ohm(p)) * p["cf_f"]
    return 2 * abs(raw) * (step + (divider_gain(p) - step) * math.tanh(1 / (4 * p["fchop_hz"] * tau)))


def ripple_pp(p, raw=None):
    raw = raw_offset(p) if raw is None else raw
    return square_ripple_pp(p, raw) + p["edge_swing_c"] / p["c1_f"]


# Ripple-reduction loop
# A triangle of Vpp at out brings 2 Cs Vpp into Cint per period, and the holds give the transconductor
# vf2 - vf1 = 2 Vc, so its correction changes by 4 gm3 (Cs/Cint) Vpp per period. A raw offset current dI
# makes the triangle Vpp = R dI, so every period leaves (1 - g) of dI, with g = 4 gm3 (Cs/Cint) R.
def ripple_per_current(p, raw=1e-3):
    return square_ripple_pp(p, raw) / (raw * p["gm_a_static_s"]["cm0"])


def ripple_loop(p):
    if "ripple_loop" not in p:
        raise ModelError("the parameters hold no ripple loop")
    return p["ripple_loop"]


def ripple_loop_gain(p):
    loop = ripple_loop(p)
    ratio = loop["cs_cint_84"] if p["gain_range"] == 84 else loop["cs_cint"]
    return 4 * loop["gm_s"] * ratio * ripple_per_current(p)


# Ripple of a raw offset a whole number of periods after the loop's release, edge kick included
def ripple_after_loop(p, raw, periods):
    return square_ripple_pp(p, raw) * abs(1 - ripple_loop_gain(p)) ** periods + p["edge_swing_c"] / p["c1_f"]


# Whole periods from the release until the ripple stays within a limit, or None if it never does
def ripple_loop_settle_periods(p, raw, limit):
    edge = p["edge_swing_c"] / p["c1_f"]
    square = square_ripple_pp(p, raw)
    if square + edge <= limit:
        return 0
    shrink = abs(1 - ripple_loop_gain(p))
    if edge >= limit or shrink >= 1:
        return None
    return math.ceil(math.log((limit - edge) / square) / math.log(shrink))


# Input noise of the transconductor pair, whose current enters the folding nodes beside pair A's
def ripple_loop_noise(p):
    current = math.sqrt(2 * 4 * BOLTZMANN * p["temperature_k"] * 2 / 3 * ripple_loop(p)["gm_s"])
    return current / p["gm_a_static_s"]["cm0"]


# Noise folded by chopping
# A square-wave chopper moves the input-referred density at each odd harmonic k fchop to the baseband
# with weight 8/(pi k)^2 for both sidebands, so the 1/f part comes back as 0.8525 Sw fk/fchop (Enz and
# Temes, "Circuit techniques for reducing the effects of op-amp imperfections", the section on the
# chopper stabilization technique). Harmonics beyond the spectrum are taken at its last value.
def folded_density(p, harmonics=None):
    frequency = np.asarray(p["noise"]["frequency_hz"], dtype=float)
    density = np.asarray(p["noise"]["density_v"], dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ModelError("the noise spectrum needs rising frequencies and positive densities")
    fchop = p["fchop_hz"]
    top = int(frequency[-1] // fchop) if harmonics is None else harmonics
    power, weight = 0.0, 0.0
    for k in range(1, top + 1, 2):
        share = 8 / (math.pi * k) ** 2
        power += share * np.exp(np.interp(math.log(k * fchop), np.log(frequency), np.log(density ** 2)))
        weight += share
    power += (1 - weight) * density[-1] ** 2
    return math.sqrt(power)


# White floor and 1/f corner of the unchopped path
# Fit S^2 = Sw^2 (1 + fk/f) up to 500 kHz, weighting each point by its own level.
def noise_fit(p):
    frequency = np.asarray(p["noise"]["frequency_hz"], dtype=float)
    density = np.asarray(p["noise"]["density_v"], dtype=float)
    band = frequency <= 500e3
    if np.count_nonzero(band) < 3:
        raise ModelError("the noise spectrum has fewer than three points up to 500 kHz")
    power = density[band] ** 2
    basis = np.column_stack([np.ones(np.count_nonzero(band)), 1 / frequency[band]]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if white <= 0:
        raise ModelError("the noise spectrum has no white floor")
    return math.sqrt(white), max(flicker, 0.0) / white


def white_floor(p):
    return noise_fit(p)[0]


def flicker_corner(p):
    return noise_fit(p)[1]


# Dynamic range of a full-scale sine against the folded noise in the band
def dynamic_range_db(p):
    noise = folded_density(p) * math.sqrt(BAND)
    return 20 * math.log10(full_scale(p) / math.sqrt(2) / noise)


# Static transfer from the gm curves of the two pairs over the full scale of the range
# The loop holds the two pair currents equal, so dVb/dVa = gmA(Va) / gmB(Vb) along the input range.
# Integrate it outwards from zero on a fine grid (midpoint rule), with both curves from the balanced sweep.
def transfer_curve(p, common, points=401):
    curves = p["curves"]
    grid = np.asarray(curves["vin"], dtype=float)
    gm_a = np.asarray(curves[f"gm_a_{common}"], dtype=float)
    gm_b = np.asarray(curves[f"gm_b_{common}"], dtype=float)
    if np.any(np.diff(grid) <= 0):
        raise ModelError("the gm curves need a rising input")
    if np.any(gm_a <= 0) or np.any(gm_b <= 0):
        raise ModelError("the gm curves must be positive")
    low, high = max(grid[0], -full_scale(p)), min(grid[-1], full_scale(p))
    if low > -full_scale(p) + 1e-9 or high < full_scale(p) - 1e-9:
        raise ModelError(f"the gm curves do not cover ±{full_scale(p) * 1e3:g} mV")
    vin = np.linspace(low, high, points)
    if not np.any(np.isclose(vin, 0.0, atol=1e-12)):
        raise ModelError("the gm curves must span zero input symmetrically")
    start = int(np.argmin(np.abs(vin)))
    port_b = np.zeros_like(vin)
    for direction in (1, -1):
        index = start
        while 0 <= index + direction < len(vin):
            step = vin[index + direction] - vin[index]
            slope = np.interp(vin[index], grid, gm_a) / np.interp(port_b[index], grid, gm_b)
            guess = port_b[index] + slope * step
            middle = (np.interp(vin[index] + step / 2, grid, gm_a)
                      / np.interp((port_b[index] + guess) / 2, grid, gm_b))
            port_b[index + direction] = port_b[index] + middle * step
            index += direction
    # Port B may run a little past the sweep, where its gm is held at the last point.
    margin = 0.05 * (grid[-1] - grid[0])
    if port_b[0] < grid[0] - margin or port_b[-1] > grid[-1] + margin:
        raise ModelError("port B leaves the swept range by more than 5 % before port A ends")
    return vin, divider_gain(p) * (1 + tap_loading(p)) * port_b


def inl_pct_fs(vin, vout):
    slope, intercept = np.polyfit(vin, vout, 1)
    if slope <= 0:
        raise ModelError(f"transfer slope {slope:g} is not positive")
    return float(np.max(np.abs(vout - (slope * vin + intercept))) / SPAN * 100)


def worst_inl_pct_fs(p):
    return max(inl_pct_fs(*transfer_curve(p, common)) for common in ("cm0", "cm200"))


# Output against vref for an input at the common mode of 0 V
def output(p, vin):
    return gain(p, "cm0") * vin + nominal_gain(p) * residual_offset(p)


def agreement_pct_fs(p, vin, measured):
    return (output(p, vin) - measured) / SPAN * 100
