# Bench measurements
import math
import os
import sys

import numpy as np

CHOP_PERIOD = 10e-6
CLOCK_START = 1e-6
GAIN = 21.0
GAIN_HIGH = 84.0
SPAN = 2.1


class MeasureError(Exception):
    pass


# Read a table written by ngspice wrdata (wr_singlescale, wr_vecnames)
def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"column {name} missing (have {', '.join(table)})")
    return table[name]


def check_scale(t, start, stop):
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time or frequency scale is not increasing")
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    slack = 1e-6 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the data {t[0]:g} to {t[-1]:g}")


# Cut a window with interpolated end points
def window(t, v, start, stop):
    check_scale(t, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


# Average over whole chopping periods ending at stop
def period_average(t, v, stop, periods, period=CHOP_PERIOD):
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number of at least 1")
    start = stop - periods * period
    times, values = window(t, v, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


# Peak-to-peak ripple about the one-period moving average
def ripple_pp(t, v, stop, periods, period=CHOP_PERIOD):
    if periods < 2:
        raise MeasureError("ripple needs at least two periods")
    start = stop - periods * period
    times, values = window(t, v, start, stop)
    area = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    inner = (times >= start + period / 2) & (times <= stop - period / 2)
    centre = times[inner]
    moving = (np.interp(centre + period / 2, times, area) - np.interp(centre - period / 2, times, area)) / period
    residual = values[inner] - moving
    return float(residual.max() - residual.min())


# Amplitude of one tone by least squares, free of its phase
def sine_amplitude(t, v, frequency, start, stop, points_per_cycle=400):
    check_scale(t, start, stop)
    cycles = (stop - start) * frequency
    if cycles < 1 - 1e-9:
        raise MeasureError("the fit needs at least one whole cycle")
    count = int(round(cycles * points_per_cycle))
    grid = np.linspace(start, stop, count, endpoint=False)
    values = np.interp(grid, t, v)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(grid)))
    (a, b, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(a, b))


# Largest step across the given edges, with its sign
def edge_step(t, v, edges, before=50e-9, after=300e-9):
    if len(edges) == 0:
        raise MeasureError("no edges given")
    steps = []
    for edge in edges:
        check_scale(t, edge - before, edge + after)
        steps.append(float(np.interp(edge + after, t, v) - np.interp(edge - before, t, v)))
    return max(steps, key=abs)


# Largest excursion within a window after each edge, about the level just before it
def edge_excursion(t, v, edges, before=20e-9, after=100e-9):
    if len(edges) == 0:
        raise MeasureError("no edges given")
    worst = 0.0
    for edge in edges:
        times, values = window(t, v, edge, edge + after)
        check_scale(t, edge - before, edge)
        level = np.interp(edge - before, t, v)
        worst = max(worst, float(np.max(np.abs(values - level))))
    return worst


# Largest excursion within a window after each edge, about the level just before it, with its sign
# The kick of a chopping edge decays within about 1 us, and the next edge comes 5 us later.
def edge_kick(t, v, edges, before=20e-9, after=1e-6):
    if len(edges) == 0:
        raise MeasureError("no edges given")
    worst = 0.0
    for edge in edges:
        check_scale(t, edge - before, edge + after)
        _, values = window(t, v, edge, edge + after)
        excursion = values - np.interp(edge - before, t, v)
        largest = float(excursion[np.argmax(np.abs(excursion))])
        if abs(largest) > abs(worst):
            worst = largest
    return worst


# Integral nonlinearity and slope of the phase-averaged DC sweep
def inl_pct_fs(vin, phase1, phase2, span=SPAN):
    vin = np.asarray(vin)
    if len(vin) < 3 or len(phase1) != len(vin) or len(phase2) != len(vin):
        raise MeasureError("INL needs two equal sweeps of at least three points")
    average = (np.asarray(phase1) + np.asarray(phase2)) / 2
    slope, intercept = np.polyfit(vin, average, 1)
    if slope <= 0:
        raise MeasureError(f"transfer slope {slope:g} is not positive")
    deviation = average - (slope * vin + intercept)
    return float(np.max(np.abs(deviation)) / span * 100), float(slope)


# Phase margin at the first downward unity crossing of the loop gain
def phase_margin(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    check_scale(frequency, frequency[0], frequency[-1])
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain phase {phase[0]:.0f} deg at the lowest frequency: feedback is not negative")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below 1")
    high = below[0]
    low = high - 1
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    log_f = math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low]))
    crossing_phase = phase[low] + share * (phase[high] - phase[low])
    return 180.0 + float(crossing_phase), math.exp(log_f)


# Loop gain from the two runs of a Tian probe
def tian_loop_gain(v1, i1, v2, i2):
    # T = -1/(1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)) after "Loop Gain Simulation" (F. Wiedmann), section
    # Tian's Method. V is the load-side node of the series source, I the current through that source
    # from the load side, run 1 injects 1 V in series and run 2 injects 1 A into the load-side node.
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


# Settling time from whole-period averages between start and stop
def settle_time(t, v, band, period=CHOP_PERIOD, final_periods=5, start=None, stop=None):
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 3 * final_periods:
        raise MeasureError("run too short to find the final value")
    averages = [period_average(t, v, start + (k + 1) * period, 1, period) for k in range(count)]
    final = float(np.mean(averages[-final_periods:]))
    earlier = float(np.mean(averages[-2 * final_periods:-final_periods]))
    if abs(final - earlier) > band / 4:
        raise MeasureError(f"not settled by the end: the last averages moved {abs(final - earlier) * 1e3:.3f} mV")
    outside = [k for k, average in enumerate(averages) if abs(average - final) > band]
    settled = 0.0 if not outside else (outside[-1] + 1) * period
    return settled, final


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


# Settled input and output of the full-scale runs of one range at one common mode, and the tap when asked
# The loop holds the tap within a few uV of its final value from the start, so its whole-period means
# step by only 1 to 2 uV and then by the 0.1 to 0.4 uV that the solver's step pattern leaves from one
# period to the next, and the tap's own ratio of steps is then scatter. The tap and the output settle by
# the same dominant mode of the loop, so the tap is extrapolated with the ratio of the output's steps,
# which are a hundred times larger.
def gain_levels(folder, common, tap=True, prefix="gain"):
    levels = {}
    for sign in ("pos", "neg"):
        table = read_table(os.path.join(folder, f"{prefix}_{common}_{sign}.txt"))
        t = column(table, "time")
        stop = t[-1]
        vout = column(table, "vout")
        levels[sign] = [period_average(t, column(table, "vdiff"), stop, 3), extrapolated_average(t, vout, 20e-6)[0]]
        if tap:
            ratio = settling_ratio(t, vout, 20e-6)
            levels[sign].append(extrapolated_average(t, column(table, "vtap"), 1e-6, ratio=ratio)[0])
    if abs(levels["pos"][0] - levels["neg"][0]) < 1e-3:
        raise MeasureError("input step is too small")
    return levels


# Gain bench: full scale of each range at both common modes, each run extrapolated to its settled value
def bench_gain(folder):
    for prefix, nominal, suffix in (("gain", GAIN, ""), ("gain84", GAIN_HIGH, "_84")):
        worst = None
        for common in ("cm0", "cm200"):
            levels = gain_levels(folder, common, prefix=prefix)
            delta_in = levels["pos"][0] - levels["neg"][0]
            gain = (levels["pos"][1] - levels["neg"][1]) / delta_in
            ratio = (levels["pos"][2] - levels["neg"][2]) / delta_in
            error = (gain / nominal - 1) * 100
            print(f"{common}: gain {gain:.5f} V/V, error {error:+.4f} % against {nominal:g}, gmA/gmB {ratio:.5f}")
            figure(f"error{suffix}_{common}_pct", error)
            figure(f"gm_ratio{suffix}_{common}_pct", (ratio - 1) * 100)
            if worst is None or abs(error) > abs(worst):
                worst = error
        figure(f"error{suffix}_pct", worst)


# INL bench: DC sweeps in each static phase, in both ranges
def bench_inl(folder):
    for prefix, nominal, suffix in (("inl", GAIN, ""), ("inl84", GAIN_HIGH, "_84")):
        worst = worst_gain = None
        for common in ("cm0", "cm200"):
            sweeps = []
            for phase in ("ph1", "ph2"):
                table = read_table(os.path.join(folder, f"{prefix}_{common}_{phase}.txt"))
                sweeps.append((column(table, "vdiff"), column(table, "vout")))
            if not np.allclose(sweeps[0][0], sweeps[1][0], atol=1e-6):
                raise MeasureError("the two phase sweeps have different inputs")
            inl, slope = inl_pct_fs(sweeps[0][0], sweeps[0][1], sweeps[1][1])
            error = (slope / nominal - 1) * 100
            print(f"{common}: INL {inl:.5f} %FS, DC gain {slope:.5f} V/V ({error:+.4f} % against {nominal:g})")
            figure(f"inl{suffix}_{common}_pct_fs", inl)
            figure(f"dc_gain_err{suffix}_{common}_pct", error)
            worst = inl if worst is None else max(worst, inl)
            worst_gain = error if worst_gain is None else max(worst_gain, error, key=abs)
        figure(f"inl{suffix}_pct_fs", worst)
        figure(f"dc_gain_err{suffix}_pct", worst_gain)


# Final value of a geometric settling from its last whole-period averages
# The loop settles by a near-constant ratio per chopping period, so Aitken's extrapolation of three
# successive averages gives the final value. Two overlapping triples must agree within tolerance. A
# triple whose two steps alternate in sign and both lie within tolerance is a settled wobble, which
# brackets the final value, so its last average stands. Steps of one sign that shrink slowly still
# fail, because their tail can exceed the tolerance. A ratio given by the caller, measured on a node
# that settles by the same mode with larger steps, replaces the ratio of each triple's own steps.
def extrapolated_average(t, v, tolerance, period=CHOP_PERIOD, ratio=None):
    if ratio is not None and not 0 < ratio < 0.8:
        raise MeasureError(f"a given settling ratio of {ratio:.3f} is not a settling")
    averages = [period_average(t, v, t[-1] - k * period, 1, period) for k in (3, 2, 1, 0)]
    estimates = []
    for first, middle, last in (averages[0:3], averages[1:4]):
        step, previous = last - middle, middle - first
        if abs(step) < tolerance / 10:
            estimates.append(last)
            continue
        if ratio is not None:
            estimates.append(last + step * ratio / (1 - ratio))
            continue
        own = step / previous
        if not 0 < own < 0.8:
            if own < 0 and abs(step) < tolerance and abs(previous) < tolerance:
                estimates.append(last)
                continue
            raise MeasureError(f"not a settling: successive period averages change by a ratio of {own:.3f}")
        estimates.append(last + step * own / (1 - own))
    if abs(estimates[1] - estimates[0]) > tolerance:
        raise MeasureError(f"extrapolations disagree by {abs(estimates[1] - estimates[0]):.3g}")
    return estimates[1], averages[-1]


# Ratio of the last two steps of the whole-period averages, for a node that extrapolated_average accepts
# with its own steps; None when those steps are already within a tenth of the tolerance
def settling_ratio(t, v, tolerance, period=CHOP_PERIOD):
    extrapolated_average(t, v, tolerance, period)
    averages = [period_average(t, v, t[-1] - k * period, 1, period) for k in (2, 1, 0)]
    step, previous = averages[2] - averages[1], averages[1] - averages[0]
    if abs(step) < tolerance / 10:
        return None
    ratio = step / previous
    return ratio if 0 < ratio < 0.8 else None


# Settled offset of one common mode, from a cancelled start
def offset_level(folder, common, gain=GAIN):
    table = read_table(os.path.join(folder, f"offset_{common}.txt"))
    t = column(table, "time")
    return extrapolated_average(t, column(table, "vout") / gain, 0.2e-6)


# Offset bench: shorted input at two common modes, each run from a cancelled start
def bench_offset(folder, gain=GAIN):
    offsets = []
    for common in ("cm0", "cm200"):
        final, last = offset_level(folder, common, gain)
        print(f"{common}: offset {final * 1e6:.3f} uV, last period {last * 1e6:.3f} uV")
        offsets.append(final)
    figure("offset_uv", offsets[0] * 1e6)
    figure("offset_cm200_uv", offsets[1] * 1e6)
    figure("offset_worst_uv", max(offsets, key=abs) * 1e6)
    figure("shift_uv", (offsets[1] - offsets[0]) * 1e6)
    table = read_table(os.path.join(folder, "offset_cm0.txt"))
    figure("ripple_mvpp", ripple_pp(column(table, "time"), column(table, "vout"), column(table, "time")[-1], 2) * 1e3)


# Supply bench: average current over whole periods
def bench_supply(folder):
    table = read_table(os.path.join(folder, "supply.txt"))
    t = column(table, "time")
    figure("idd_ua", period_average(t, column(table, "idd"), t[-1], 5) * 1e6)


# The nine chopping edges of the last five periods before a time
def chopping_edges(end, periods=5):
    first = math.ceil((end - periods * CHOP_PERIOD - CLOCK_START) / (CHOP_PERIOD / 2))
    return [CLOCK_START + k * CHOP_PERIOD / 2 for k in range(first, first + 2 * periods - 1)]


# Step and burst gain errors, ripple, edge steps and edge kick of a shunt transfer run
def shunt_figures(t, vdiff, vout, step_end, burst_freq, fit_start, fit_stop, gain):
    step_in = period_average(t, vdiff, step_end, 5)
    step_out = period_average(t, vout, step_end, 5)
    burst_in = sine_amplitude(t, vdiff, burst_freq, fit_start, fit_stop)
    burst_out = sine_amplitude(t, vout, burst_freq, fit_start, fit_stop)
    if abs(step_in) < 1e-3 or burst_in < 1e-3:
        raise MeasureError("input step or burst is too small")
    step_error = (step_out / step_in / gain - 1) * 100
    burst_error = (burst_out / burst_in / gain - 1) * 100
    print(f"step: in {step_in * 1e3:.4f} mV, out {step_out:.5f} V, error {step_error:+.4f} %")
    print(f"burst: in {burst_in * 1e3:.4f} mV, out {burst_out:.5f} V, error {burst_error:+.4f} %")
    figure("step_err_pct", step_error)
    figure("burst_err_pct", burst_error)
    figure("gain_err_pct", max(step_error, burst_error, key=abs))
    figure("ripple_mvpp", ripple_pp(t, vout, step_end, 5) * 1e3)
    edges = chopping_edges(step_end)
    figure("edge_step_mv", edge_step(t, vout, edges) * 1e3)
    # The row holds the magnitude, so that a kick of either sign counts; the signed figure is for reading.
    kick = edge_kick(t, vout, edges)
    figure("edge_kick_signed_mv", kick * 1e3)
    figure("edge_kick_mv", abs(kick) * 1e3)
    return step_in, edges


# Transfer bench: DC step, then a burst at burst_freq from burst_start to the end
def bench_transfer(folder, step_end, burst_start, burst_freq):
    table = read_table(os.path.join(folder, "transfer.txt"))
    t = column(table, "time")
    vdiff = column(table, "vshunt")
    vout = column(table, "vout")
    cycles = math.floor((t[-1] - burst_start) * burst_freq + 1e-9)
    fit_start = t[-1] - (cycles - 1) * (1 / burst_freq)
    _, edges = shunt_figures(t, vdiff, vout, step_end, burst_freq, fit_start, t[-1], GAIN)
    swings = [ripple_pp(t, column(table, name), step_end, 5) for name in ("vc1", "vc2")]
    figure("dem_swing_mv", max(swings) * 1e3)
    spikes = [edge_excursion(t, column(table, name), edges) for name in ("vc1", "vc2")]
    figure("dem_spike_mv", max(spikes) * 1e3)


# Range bench: DC step and one burst period at 84 V/V, then gsel low and high again at the step level
def bench_range(folder, step_end=160e-6, burst_freq=1e3, down=1.16e-3, up=1.36e-3, stop=1.56e-3):
    table = read_table(os.path.join(folder, "range.txt"))
    t = column(table, "time")
    vdiff = column(table, "vshunt")
    vout = column(table, "vout")
    gsel = column(table, "vgsel")

    # check the gsel levels around both edges
    high = float(np.max(gsel))
    for first, last, selected in ((t[0], down, True), (down + 1e-6, up, False), (up + 1e-6, stop, True)):
        _, values = window(t, gsel, first, last)
        if np.any((values > high / 2) != selected):
            state = "high" if selected else "low"
            raise MeasureError(f"gsel is not {state} from {first * 1e6:.0f} to {last * 1e6:.0f} us")

    # gain of the step and of the burst, ripple and edge steps
    step_in, _ = shunt_figures(t, vdiff, vout, step_end, burst_freq, step_end, step_end + 1 / burst_freq, GAIN_HIGH)

    # settling after each gsel edge
    # Each final level must also give the gain of its range, because a hold in the wrong range passes the band.
    changes = []
    for name, edge, end, gain in (("down", down, up, GAIN), ("up", up, stop, GAIN_HIGH)):
        settled, final = settle_time(t, vout, 2.1e-3, start=edge, stop=end)
        held = final / step_in
        print(f"range {name}: final output {final:.5f} V against vref, {held:.3f} V/V, settled {settled * 1e6:.0f} us")
        if abs(held / gain - 1) > 0.1:
            raise MeasureError(f"gsel {name} gives {held:.3f} V/V, not {gain:g} V/V")
        figure(f"change_{name}_us", settled * 1e6)
        changes.append(settled)
    figure("change_us", max(changes) * 1e6)


# Start-up bench: settling from a supply ramp that starts at 0 with vref present
def bench_startup(folder, low_supply_end=3e-6):
    table = read_table(os.path.join(folder, "startup.txt"))
    t = column(table, "time")
    settled, final = settle_time(t, column(table, "vout"), 2.1e-3)
    print(f"final output {final:.5f} V against vref")
    figure("settle_us", settled * 1e6)
    current = column(table, "iref")
    check_scale(t, t[0], low_supply_end)
    early = t <= low_supply_end
    figure("iref_peak_ua", float(np.max(np.abs(current[early]))) * 1e6)
    figure("iref_avg_ua", period_average(t, current, t[-1], 10) * 1e6)


# Loop bench: probe runs in each static phase, in both ranges
def bench_loop(folder):
    for prefix, suffix in (("loop", ""), ("loop84", "_84")):
        worst = None
        for phase in ("ph1", "ph2"):
            table = read_table(os.path.join(folder, f"{prefix}_{phase}.txt"))
            frequency = column(table, "frequency")
            runs = [column(table, f"{name}_re") + 1j * column(table, f"{name}_im") for name in ("v1", "i1", "v2", "i2")]
            loop_gain = tian_loop_gain(*runs)
            margin, unity = phase_margin(frequency, loop_gain)
            print(f"{prefix} {phase}: loop gain {20 * math.log10(abs(loop_gain[0])):.1f} dB at {frequency[0]:g} Hz, "
                  f"unity at {unity / 1e6:.3f} MHz, margin {margin:.2f} deg")
            figure(f"pm{suffix}_{phase}_deg", margin)
            figure(f"ugf{suffix}_{phase}_mhz", unity / 1e6)
            worst = margin if worst is None else min(worst, margin)
        figure(f"pm{suffix}_deg", worst)


# Ripple-loop bench: correction per period for a ripple of known size and phase, in both ranges
# The stimulus rises while p1 is high, the ripple that a raw offset current into f1 makes, so the loop
# must answer with a correction I(f1) - I(f2) that falls.
def bench_rrl(folder, ripple=5e-3, periods=3):
    for suffix in ("21", "84"):
        table = read_table(os.path.join(folder, f"rrl_ripple_{suffix}.txt"))
        t = column(table, "time")
        rising, falling = phase_slopes(t, column(table, "vout"), column(table, "vp1"))
        if not rising > 0 > falling:
            raise MeasureError(f"the stimulus does not rise while p1 is high ({rising:g}, {falling:g} V/s)")
        swing = (rising - falling) / 2 * CHOP_PERIOD / 2
        if abs(swing / ripple - 1) > 0.1:
            raise MeasureError(f"the stimulus swings {swing * 1e3:.3f} mVpp, not {ripple * 1e3:g}")
        correction = column(table, "correction")
        late = period_average(t, correction, t[-1], 1)
        early = period_average(t, correction, t[-1] - periods * CHOP_PERIOD, 1)
        print(f"{suffix} V/V: correction {early * 1e9:.2f} to {late * 1e9:.2f} nA over {periods} periods")
        figure(f"gain_{suffix}_na", (late - early) / periods * 1e9)

    # integrator input of a slow output ramp with no ripple, per volt of output
    table = read_table(os.path.join(folder, "rrl_ramp_21.txt"))
    t = column(table, "time")
    stop, start = t[-1], t[-1] - periods * CHOP_PERIOD
    rise = period_average(t, column(table, "vout"), stop, 1) - period_average(t, column(table, "vout"), start, 1)
    if rise < 10e-3:
        raise MeasureError(f"the ramp rises only {rise * 1e3:.3f} mV")
    drift = period_average(t, column(table, "vint"), stop, 1) - period_average(t, column(table, "vint"), start, 1)
    figure("ramp_mv_per_v", drift / rise * 1e3)

    # correction in step with the chopper on a quiet output, which S3 turns into offset
    table = read_table(os.path.join(folder, "rrl_quiet_21.txt"))
    t = column(table, "time")
    figure("demod_na", demodulated(t, column(table, "correction"), column(table, "vp1"), periods) * 1e9)
    figure("idd_ua", period_average(t, column(table, "iloop"), t[-1], 1) * 1e6)


# Mean slope of a waveform while p1 is high and while it is low, over whole phases
# Each phase is read 100 ns inside its edges, away from the switch kicks at the edges.
def phase_slopes(t, v, p1, guard=100e-9):
    phase = phase_sign(p1)
    edges = np.nonzero(np.diff(phase))[0] + 1
    if len(edges) < 3:
        raise MeasureError("fewer than two whole chopper phases")
    slopes = {1.0: [], -1.0: []}
    for first, last in zip(edges[:-1], edges[1:]):
        start, stop = t[first] + guard, t[last] - guard
        if stop <= start:
            raise MeasureError(f"a chopper phase of {(t[last] - t[first]) * 1e9:.0f} ns is too short")
        slopes[phase[first]].append((np.interp(stop, t, v) - np.interp(start, t, v)) / (stop - start))
    if not slopes[1.0] or not slopes[-1.0]:
        raise MeasureError("no whole phase of one sign")
    return float(np.mean(slopes[1.0])), float(np.mean(slopes[-1.0]))


# Sign of the chopper phase, +1 while p1 is high
def phase_sign(p1):
    p1 = np.asarray(p1, dtype=float)
    high = np.max(p1)
    if not high > 0.5:
        raise MeasureError(f"p1 never rises (highest {high:g} V)")
    return np.where(p1 > high / 2, 1.0, -1.0)


# Part of a waveform in step with the chopper, over whole periods, fitted beside a straight trend
# The loop runs open on the bench, so the integrator drifts, and a drift alone must read zero.
def demodulated(t, v, p1, periods, period=CHOP_PERIOD, points_per_period=400):
    t = np.asarray(t, dtype=float)
    stop = t[-1]
    start = stop - periods * period
    check_scale(t, start, stop)
    grid = np.linspace(start, stop, periods * points_per_period, endpoint=False)
    phase = np.interp(grid, t, phase_sign(p1))
    basis = np.column_stack((np.ones_like(grid), grid - start, phase))
    (_, _, step), *_ = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)
    return float(step)


# Closed-loop -3 dB bandwidth: the first frequency where the gain falls 3 dB below its low-frequency value
def bandwidth_3db(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    check_scale(frequency, frequency[0], frequency[-1])
    if magnitude[0] <= 0:
        raise MeasureError("no gain at the lowest frequency")
    if magnitude[1] < magnitude[0] / math.sqrt(2):
        raise MeasureError("the gain is already 3 dB down at the second frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls 3 dB below its low-frequency value")
    high = below[0]
    low = high - 1
    share = (math.log(magnitude[low]) - math.log(level)) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    bandwidth = math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))
    peaking = 20 * math.log10(float(np.max(magnitude[:high + 1])) / magnitude[0])
    return bandwidth, float(magnitude[0]), peaking


# Settling of a step at step_time: the time after it until the output stays within band of its final value
# The final value comes from a DC run at the step's end value, and the run must end inside half the band.
def step_settling(t, v, step_time, band, final):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    check_scale(t, step_time, t[-1])
    if band <= 0:
        raise MeasureError("the band must be positive")
    if abs(v[-1] - final) > band / 2:
        raise MeasureError(f"not settled by the end: {abs(v[-1] - final) * 1e3:.3f} mV from the final value")
    if abs(final - float(np.interp(step_time, t, v))) < 10 * band:
        raise MeasureError("the step is smaller than ten bands")
    outside = np.nonzero((t >= step_time) & (np.abs(v - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    # interpolate where the excursion last comes back to the band
    last = outside[-1]
    e0, e1 = abs(v[last] - final), abs(v[last + 1] - final)
    share = (e0 - band) / (e0 - e1)
    return float(t[last] + share * (t[last + 1] - t[last]) - step_time)


# Bandwidth bench: -3 dB bandwidth and full-scale step settling of each range, choppers held static
def bench_bandwidth(folder, step_time=5e-6):
    for prefix, nominal, suffix in (("bw", GAIN, ""), ("bw84", GAIN_HIGH, "_84")):
        table = read_table(os.path.join(folder, f"{prefix}_ac.txt"))
        response = column(table, "h_re") + 1j * column(table, "h_im")
        bandwidth, gain, peaking = bandwidth_3db(column(table, "frequency"), response)
        if abs(gain / nominal - 1) > 0.02:
            raise MeasureError(f"{prefix}: low-frequency gain {gain:.3f} V/V, not {nominal:g} V/V")
        levels = column(read_table(os.path.join(folder, f"{prefix}_dc.txt")), "vout")
        start, final = float(levels[0]), float(levels[-1])
        if abs((final - start) / SPAN - 1) > 0.05:
            raise MeasureError(f"{prefix}: the step swings {final - start:.3f} V, not the {SPAN:g} V span")
        step = read_table(os.path.join(folder, f"{prefix}_step.txt"))
        t, vout = column(step, "time"), column(step, "vout")
        if abs(float(np.interp(step_time, t, vout)) - start) > 0.001 * SPAN:
            raise MeasureError(f"{prefix}: the transient does not start at the DC level before the step")
        one = step_settling(t, vout, step_time, 0.01 * SPAN, final)
        tenth = step_settling(t, vout, step_time, 0.001 * SPAN, final)
        print(f"{prefix}: {gain:.3f} V/V, -3 dB at {bandwidth / 1e3:.2f} kHz, peaking {peaking:.2f} dB, "
              f"settles to 1 % FS in {one * 1e6:.2f} us and to 0.1 % FS in {tenth * 1e6:.2f} us")
        figure(f"bw{suffix}_khz", bandwidth / 1e3)
        figure(f"peaking{suffix}_db", peaking)
        figure(f"settle{suffix}_1pct_us", one * 1e6)
        figure(f"settle{suffix}_01pct_us", tenth * 1e6)


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: measure.py BENCH [ARGUMENTS]")
    bench, arguments = argv[1], [float(value) for value in argv[2:]]
    benches = {
        "gain": bench_gain,
        "inl": bench_inl,
        "offset": bench_offset,
        "supply": bench_supply,
        "transfer": bench_transfer,
        "startup": bench_startup,
        "range": bench_range,
        "loop": bench_loop,
        "rrl": bench_rrl,
        "bandwidth": bench_bandwidth,
    }
    if bench not in benches:
        raise MeasureError(f"unknown bench {bench}")
    benches[bench](run_folder(), *arguments)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        sys.exit(1)
