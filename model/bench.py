# Model bench
import glob
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from model import amplifier, params  # noqa: E402
from model.amplifier import ModelError  # noqa: E402

FCHOP = 1e5
PERIOD = 1 / FCHOP
EDGE_STOP = 32.5e-6
PORT_INPUT = 0.04
EDGE_RUNS = 11
# Demodulator alone, with S1, with S2, the balanced pair at cm0 and port B alone
OFFSET_EDGE_RUNS = (1, 2, 3, 4, 5, 8, 9)
STEP = 1e-4
CELL_INCLUDE = re.compile(r"^\.include\s+\S*cells/csa\.spice\s*$", re.IGNORECASE)
ECHO = re.compile(r"^(\w+) = (\S+)$")
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
PASSIVES = ("r1_ohm", "r2_ohm", "r1_84_ohm", "r2_84_ohm", "rtg_ohm", "rtg_84_ohm", "cf_f", "ctap_f", "c1_f")


def log(message):
    print(f"model: {message}", flush=True)


# Write the kit's model loader, the amplifier top level and the C1 copy beside the decks
def prepare(folder, netlist):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    libraries = sorted(glob.glob(os.path.join(kit, "*.osdi")))
    if not libraries:
        raise ModelError(f"no compiled device models in {kit}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        handle.writelines(f"osdi {library}\n" for library in libraries)

    with open(os.path.join(ROOT, "cells", "csa.spice")) as handle:
        top = [line for line in handle if not line.lower().startswith(".include")]
    with open(os.path.join(folder, "csa_top.spice"), "w") as handle:
        handle.writelines(top)

    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt out_amp .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ModelError(f"{netlist}: no out_amp subcircuit")
    miller = re.search(r"^xc1 out1 out (cap_cmim .*)$", body.group(0), re.MULTILINE)
    if not miller:
        raise ModelError(f"{netlist}: no C1 (xc1 out1 out) in out_amp")
    with open(os.path.join(folder, "miller.spice"), "w") as handle:
        handle.write(f"vmiller miller 0 dc 0 ac 0\nxc1 miller 0 {miller.group(1)}\n")


# Sense and integrating capacitor areas of the ripple loop, whose ratios set its gain
# Every capacitor is the same cap_cmim, so the ratio of drawn areas is the ratio of capacitances at any
# corner.
def ripple_loop_capacitors(netlist):
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt rrl .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ModelError(f"{netlist}: no rrl subcircuit")
    areas = {}
    for name, first, second, width, length in re.findall(
            r"^(xc\w+) (\S+) (\S+) cap_cmim w=([0-9.]+)u l=([0-9.]+)u", body.group(0), re.MULTILINE):
        areas[name] = (first, second, float(width) * float(length))
    sense = [area for first, _, area in areas.values() if first == "out"]
    alone = [area for first, second, area in areas.values() if first == "out" and second == "a"]
    if "xci" not in areas or len(alone) != 1 or len(sense) < 2:
        raise ModelError(f"{netlist}: rrl needs Cint (xci) and sense capacitors from out, one of them on a")
    cint = areas["xci"][2]
    return {"cs_cint": sum(sense) / cint, "cs_cint_84": alone[0] / cint}


# Copy a deck into the run folder, pointing an amplifier deck at the corner's netlist
# A run list replaces the deck's own "foreach run" list, and a pair of lines (drop) leaves out the
# lines from the first up to the second, so that a bench can take some runs of a deck alone.
def copy_deck(source, folder, name, runs=None, drop=None):
    lines = []
    loops = 0
    dropping = False
    found = []
    with open(source) as handle:
        for line in handle:
            if drop is not None and line.strip() in drop:
                found.append(line.strip())
                dropping = line.strip() == drop[0]
            if dropping:
                continue
            if CELL_INCLUDE.match(line.strip()):
                lines += [".include header.spice\n", ".include cells.spice\n", ".include csa_top.spice\n"]
            elif runs is not None and line.strip().startswith("foreach run "):
                lines.append("foreach run " + " ".join(str(run) for run in runs) + "\n")
                loops += 1
            else:
                lines.append(line)
    if runs is not None and loops != 1:
        raise ModelError(f"{source}: {loops} 'foreach run' lines, one expected")
    if drop is not None and found != list(drop):
        raise ModelError(f"{source}: the lines '{drop[0]}' and then '{drop[1]}' are not there once each")
    with open(os.path.join(folder, name), "w") as handle:
        handle.writelines(lines)


# Run one deck and check that it ran to its end
def simulate(folder, deck):
    stem = os.path.splitext(deck)[0]
    log_path = os.path.join(folder, f"{stem}.run.log")
    log(f"running {deck}")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors or "Total analysis time" not in text:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise ModelError(f"{deck} failed: {detail} (see {log_path})")
    echoes = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                echoes[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return echoes


def echoed(echoes, name, deck):
    if name not in echoes:
        raise ModelError(f"{deck} printed no {name}")
    return echoes[name]


# Mean of a column over the last whole chopping period, checked against the period before
# The step between the last two period means must lie within tolerance, as the gain bench requires of
# a settled wobble (measure.extrapolated_average). An alternating pair whose step exceeds the tolerance
# fails, however it brackets the mean, because nothing shows that its alternation shrinks. The gain
# bench's whole rule (Aitken's extrapolation of two overlapping triples) is not used here: the edge
# currents settle within the first period and their period means then scatter by 0.1 to 1.6 pA, above
# a tenth of the 10 pA tolerance, so its ratio test rejected 4 of the 11 edge runs at tt, and it would
# need four whole periods (42.5 us runs).
def settled_mean(t, v, periods, tolerance):
    stop = t[-1]
    last = measure.period_average(t, v, stop, periods)
    before = measure.period_average(t, v, stop - PERIOD, periods)
    if abs(last - before) <= tolerance:
        return last
    raise ModelError(f"not settled: period means {before:.6g} and {last:.6g}")


# Largest swing of the charge that flows into out1 around an edge, beyond its mean current
def edge_swing(t, current, edges, before=50e-9, after=1e-6):
    mean = measure.period_average(t, current, t[-1], 1)
    swings = []
    for edge in edges:
        inside = (t >= edge - before) & (t <= edge + after)
        if np.count_nonzero(inside) < 10:
            raise ModelError(f"too few points around the edge at {edge:g} s")
        times, values = t[inside], current[inside] - mean
        charge = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(times))])
        swings.append(charge.max() - charge.min())
    return float(max(swings))


# Slope of a straight fit
def slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def read_edge_run(folder, index):
    table = measure.read_table(os.path.join(folder, f"edge_{index}"))
    t = measure.column(table, "time")
    if abs(t[-1] - EDGE_STOP) > 1e-9:
        raise ModelError(f"edge run {index} stops at {t[-1]:g} s")
    current = -measure.column(table, "iout1")
    return {
        "current": settled_mean(t, current, 1, 10e-12),
        "tap": measure.period_average(t, measure.column(table, "vtap"), t[-1], 1),
        "input": measure.period_average(t, measure.column(table, "vdiff"), t[-1], 1),
        "t": t,
        "raw": current,
    }


def read_edge_runs(folder, indices):
    return {index: read_edge_run(folder, index) for index in indices}


def difference(runs, plus, minus, key):
    return runs[plus][key] - runs[minus][key]


# Take gmB from port B alone
def port_b_gm(runs):
    step_b = difference(runs, 8, 9, "tap")
    if abs(step_b) < PORT_INPUT:
        raise ModelError(f"the port B runs differ by only {step_b:g} V at the tap")
    return -difference(runs, 8, 9, "current") / step_b


# Edge figures that the residual offset needs
def offset_edges(runs):
    return {
        "gm_b_chopped_s": port_b_gm(runs),
        "edge_currents": {"dem": runs[1]["current"], "dem_s1": runs[2]["current"], "dem_s2": runs[3]["current"]},
        "tap_unloaded_gain": PORT_INPUT * amplifier.GAIN,
        "tap_measured": difference(runs, 4, 5, "tap") / 2,
    }


def reduce_offset_edges(folder):
    return offset_edges(read_edge_runs(folder, OFFSET_EDGE_RUNS))


def reduce_edges(folder):
    runs = read_edge_runs(folder, range(EDGE_RUNS))
    figures = offset_edges(runs)

    # Take gmA from the balanced runs, where the out1 current is small and gmB only corrects it:
    # gmA = (dJ + gmB dVtap) / dVin.
    gm_b = figures["gm_b_chopped_s"]
    gm_a = {}
    for common, (plus, minus) in (("cm0", (4, 5)), ("cm200", (6, 7))):
        step_a = difference(runs, plus, minus, "input")
        if abs(step_a) < PORT_INPUT:
            raise ModelError(f"the balanced runs {plus} and {minus} differ by only {step_a:g} V at port A")
        gm_a[common] = (difference(runs, plus, minus, "current") + gm_b * difference(runs, plus, minus, "tap")) / step_a

    edges = [12.5e-6, 17.5e-6, 22.5e-6, 27.5e-6]
    figures["gm_a_chopped_s"] = gm_a
    figures["edge_currents"]["all"] = runs[0]["current"]
    figures["edge_swing_c"] = edge_swing(runs[4]["t"], runs[4]["raw"], edges)
    figures["edge_swing_84_c"] = edge_swing(runs[10]["t"], runs[10]["raw"], edges)
    return figures


# Small-signal gm of each pair along the balanced sweep, both static phases averaged
def reduce_static(folder):
    def averaged(name):
        table = measure.read_table(os.path.join(folder, name))
        phase1, phase2 = measure.column(table, "phase1"), measure.column(table, "phase2")
        return measure.column(table, "vin"), (phase1 + phase2) / 2, phase1, phase2

    curves = {}
    for common in ("0", "200"):
        vin, balanced, phase1, phase2 = averaged(f"static_0{common}")
        vin_a, stepped_a, _, _ = averaged(f"static_1{common}")
        vin_b, stepped_b, _, _ = averaged(f"static_2{common}")
        if not (np.allclose(vin, vin_a, atol=1e-9) and np.allclose(vin, vin_b, atol=1e-9)):
            raise ModelError(f"the static sweeps at {common} mV have different inputs")
        curves[f"gm_a_cm{common}"] = (stepped_a - balanced) / STEP
        curves[f"gm_b_cm{common}"] = -(stepped_b - balanced) / STEP
        if common == "0":
            curves["vin"] = vin
            zero = int(np.argmin(np.abs(vin)))
            if abs(vin[zero]) > 1e-9:
                raise ModelError("the static sweep has no point at zero input")
            currents = (float(phase1[zero]), float(phase2[zero]))
    for name, values in curves.items():
        if name != "vin" and np.any(values <= 0):
            raise ModelError(f"{name} is not positive over the sweep")

    vin_out1, shifted, _, _ = averaged("static_out1")
    middle = int(np.argmin(np.abs(vin_out1)))
    local = slice(max(middle - 2, 0), middle + 3)
    zero = int(np.argmin(np.abs(curves["vin"])))
    return {
        "gm_a_static_s": {"cm0": float(curves["gm_a_cm0"][zero]), "cm200": float(curves["gm_a_cm200"][zero])},
        "out1_conductance_s": slope(vin_out1[local], shifted[local]),
        "phase_currents": currents,
        "curves": {name: values.tolist() for name, values in curves.items()},
    }


# Input offset of out_amp and its gain where the output crosses vref
def reduce_out_amp(folder):
    table = measure.read_table(os.path.join(folder, "out_amp"))
    vin, vout = measure.column(table, "vin"), measure.column(table, "vout")
    crossings = np.nonzero(np.diff(np.sign(vout)) != 0)[0]
    if len(crossings) != 1:
        raise ModelError(f"out_amp output crosses vref {len(crossings)} times in its sweep")
    index = int(crossings[0])
    fraction = vout[index] / (vout[index] - vout[index + 1])
    offset = vin[index] + fraction * (vin[index + 1] - vin[index])
    gain = -(vout[index + 1] - vout[index]) / (vin[index + 1] - vin[index])
    if gain <= 0:
        raise ModelError(f"out_amp gain {gain:g} is not inverting from out1")
    return {"out_amp_offset_v": float(offset), "out_amp_gain": float(gain)}


def reduce_noise(folder):
    table = measure.read_table(os.path.join(folder, "noise_spectrum.txt"))
    names = [name for name in table if name != "frequency"]
    if "frequency" not in table or len(names) != 1:
        raise ModelError("noise_spectrum.txt needs a frequency column and one density column")
    return {"frequency_hz": table["frequency"].tolist(), "density_v": table[names[0]].tolist()}


# Circuit temperature of the corner header in kelvin
def header_temperature(path):
    with open(path) as handle:
        values = [match.group(1) for match in map(TEMPERATURE.match, (line.strip() for line in handle)) if match]
    if len(values) != 1:
        raise ModelError(f"{path}: {len(values)} .temp lines, one expected")
    try:
        return float(values[0]) + 273.15
    except ValueError:
        raise ModelError(f"{path}: unreadable .temp '{values[0]}'") from None


# Transistor gains of one range, reduced as the gain bench reduces them
def reduce_gains(folder, prefix):
    figures = {}
    for common in ("cm0", "cm200"):
        levels = measure.gain_levels(folder, common, tap=False, prefix=prefix)
        step = levels["pos"][0] - levels["neg"][0]
        figures[f"gain_{common}"] = (levels["pos"][1] - levels["neg"][1]) / step
        if common == "cm0":
            figures["input_pos"], figures["output_pos"] = levels["pos"]
    return figures


# Transistor offset at 0 V common mode, reduced as the offset bench reduces it
def reduce_offset(folder):
    return measure.offset_level(folder, "cm0")[0]


# Parameters that the residual offset needs, common to both benches
def offset_fields(edges, static, out_amp, passives):
    r1, r2 = passives["r1_ohm"], passives["r2_ohm"]
    tap_input = edges["tap_unloaded_gain"] / (1 + r2 / r1)
    phase1, phase2 = static["phase_currents"]
    return {
        "fchop_hz": FCHOP,
        "gm_b_chopped_s": edges["gm_b_chopped_s"],
        "gm_a_static_s": static["gm_a_static_s"],
        "out1_conductance_s": static["out1_conductance_s"],
        "out1_current_a": {"phase1": phase1, "phase2": phase2, **edges["edge_currents"]},
        "out_amp_gain": out_amp["out_amp_gain"],
        "out_amp_offset_v": out_amp["out_amp_offset_v"],
        "r1_ohm": r1,
        "r2_ohm": r2,
        "rtg_ohm": passives["rtg_ohm"],
        "tap_input_v": tap_input,
        "tap_drop_v": tap_input - edges["tap_measured"],
    }


def build_parameters(corner, temperature, edges, static, out_amp, passives, noise):
    return {
        **offset_fields(edges, static, out_amp, passives),
        "corner": corner,
        "temperature_k": temperature,
        "gm_a_chopped_s": edges["gm_a_chopped_s"],
        "r1_84_ohm": passives["r1_84_ohm"],
        "r2_84_ohm": passives["r2_84_ohm"],
        "rtg_84_ohm": passives["rtg_84_ohm"],
        "cf_f": passives["cf_f"],
        "cd_f": passives["ctap_f"] - passives["cf_f"],
        "c1_f": passives["c1_f"],
        "edge_swing_c": edges["edge_swing_c"],
        "edge_swing_84_c": edges["edge_swing_84_c"],
        "curves": static["curves"],
        "noise": noise,
    }


def figure(name, value):
    measure.figure(name, value)


# Print the model's residual offset and its terms, and return the offset
def report_offset_terms(p):
    offset = amplifier.residual_offset(p)
    figure("offset_uv", offset * 1e6)
    for name, charge in amplifier.edge_charges(p).items():
        figure(f"charge_{name}_fc", charge * 1e15)
    for name, value in amplifier.group_offsets(p).items():
        figure(f"offset_{name}_uv", value * 1e6)
    figure("raw_offset_uv", amplifier.raw_offset(p) * 1e6)
    return offset


# Print the model's own figures
def report_model(p):
    figure("gain_error_pct", amplifier.worst_gain_error_pct(p))
    for common in ("cm0", "cm200"):
        figure(f"gain_error_{common}_pct", amplifier.gain_error_pct(p, common))
    figure("gm_ratio_chopped_pct", (p["gm_a_chopped_s"]["cm0"] / p["gm_b_chopped_s"] - 1) * 100)
    figure("gm_ratio_static_pct", (p["gm_a_static_s"]["cm0"] / p["curves"]["gm_b_cm0"][len(p["curves"]["vin"]) // 2] - 1) * 100)
    figure("rtg_ohm", p["rtg_ohm"])
    figure("tap_loading_pct", amplifier.tap_loading(p) * 100)
    figure("tap_capacitance_ff", amplifier.tap_capacitance(p) * 1e15)
    figure("loop_gain_db", 20 * np.log10(amplifier.loop_gain(p)))
    report_offset_terms(p)
    figure("ripple_mvpp", amplifier.ripple_pp(p) * 1e3)
    figure("inl_pct_fs", amplifier.worst_inl_pct_fs(p))
    figure("white_noise_nv", amplifier.white_floor(p) * 1e9)
    figure("flicker_corner_hz", amplifier.flicker_corner(p))
    figure("folded_noise_nv", amplifier.folded_density(p) * 1e9)
    figure("dr_db", amplifier.dynamic_range_db(p))
    if "ripple_loop" in p:
        figure("rrl_gm_us", p["ripple_loop"]["gm_s"] * 1e6)
        figure("rrl_loop_gain", amplifier.ripple_loop_gain(p))
        figure("rrl_noise_nv", amplifier.ripple_loop_noise(p) * 1e9)


# Print the model's figures of the 84 V/V range
def report_range(p):
    figure("r1_84_ohm", p["r1_ohm"])
    figure("r2_84_ohm", p["r2_ohm"])
    figure("rtg_84_ohm", p["rtg_ohm"])
    figure("gain_error_84_pct", amplifier.worst_gain_error_pct(p))
    for common in ("cm0", "cm200"):
        figure(f"gain_error_84_{common}_pct", amplifier.gain_error_pct(p, common))
    figure("tap_loading_84_pct", amplifier.tap_loading(p) * 100)
    figure("loop_gain_84_db", 20 * np.log10(amplifier.loop_gain(p)))
    figure("offset_84_uv", amplifier.residual_offset(p) * 1e6)
    figure("ripple_84_mvpp", amplifier.ripple_pp(p) * 1e3)
    figure("inl_84_pct_fs", amplifier.worst_inl_pct_fs(p))
    figure("white_noise_84_nv", amplifier.white_floor(p) * 1e9)
    figure("folded_noise_84_nv", amplifier.folded_density(p) * 1e9)
    figure("dr_84_db", amplifier.dynamic_range_db(p))
    if "ripple_loop" in p:
        figure("rrl_loop_gain_84", amplifier.ripple_loop_gain(p))


# Print the transistor gain errors of one range and return the larger model difference
def gain_difference(p, transistors, suffix):
    differences = []
    for common in ("cm0", "cm200"):
        error = (transistors[f"gain_{common}"] / amplifier.nominal_gain(p) - 1) * 100
        figure(f"transistor_gain_error{suffix}_{common}_pct", error)
        differences.append(amplifier.gain_error_pct(p, common) - error)
    return max(differences, key=abs)


# Print the transistor figures of the same corner and the model's distance from them
def report_agreement(p, transistors):
    figure("gain_error_diff_pct", gain_difference(p, transistors, ""))
    figure("output_pos_v", amplifier.output(p, transistors["input_pos"]))
    figure("transistor_output_pos_v", transistors["output_pos"])
    figure("agreement_pct_fs", amplifier.agreement_pct_fs(p, transistors["input_pos"], transistors["output_pos"]))


# The same for the 84 V/V range, where the offset has no run of its own here
def report_agreement_84(p, transistors):
    figure("gain_error_diff_84_pct", gain_difference(p, transistors, "_84"))
    figure("output_pos_84_v", amplifier.output(p, transistors["input_pos"]))
    figure("transistor_output_pos_84_v", transistors["output_pos"])
    figure("agreement_84_pct_fs", amplifier.agreement_pct_fs(p, transistors["input_pos"], transistors["output_pos"]))


# Reduce the transistor runs of one range, or leave its comparison out when they do not settle
# The comparison rows then fail as not measured, while the model's own figures still stand.
def transistor_figures(name, reduce, *arguments):
    try:
        return reduce(*arguments)
    except measure.MeasureError as error:
        log(f"no {name} comparison with the transistors, their waveforms could not be reduced: {error}")
        print(f"model: error: {name} transistor figures not reduced: {error}", file=sys.stderr)
        return None


# Copy the corner's header and netlist into the run folder
def start():
    folder = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    if not folder or not netlist or not header:
        raise ModelError("SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER must be set")
    for path, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if os.path.abspath(path) != os.path.abspath(os.path.join(folder, name)):
            with open(path) as source, open(os.path.join(folder, name), "w") as target:
                target.write(source.read())
    prepare(folder, netlist)
    return folder


# Run the block decks, the edge deck with the given runs
def run_blocks(folder, edge_runs):
    copy_deck(os.path.join(ROOT, "benches", "model", "edge.sp"), folder, "edge.sp", edge_runs)
    for deck in ("static", "passives"):
        copy_deck(os.path.join(ROOT, "benches", "model", f"{deck}.sp"), folder, f"{deck}.sp")
    edge_echoes = simulate(folder, "edge.sp")
    held = echoed(edge_echoes, "held_out1_v", "edge.sp")
    with open(os.path.join(folder, "levels.spice"), "w") as handle:
        handle.write(f".param dio_level={held:.9g}\n")
    copy_deck(os.path.join(ROOT, "benches", "model", "out_amp.sp"), folder, "out_amp.sp")
    simulate(folder, "static.sp")
    passive_echoes = simulate(folder, "passives.sp")
    simulate(folder, "out_amp.sp")
    return {name: echoed(passive_echoes, name, "passives.sp") for name in PASSIVES}


# Run an amplifier deck of the sign-off benches
def run_amplifier(folder, deck, drop=None):
    copy_deck(os.path.join(ROOT, "benches", f"{deck}.sp"), folder, f"amplifier_{deck}.sp", drop=drop)
    simulate(folder, f"amplifier_{deck}.sp")


# Whole model, compared with the transistors' gain in both ranges
def main():
    folder = start()
    passives = run_blocks(folder, range(EDGE_RUNS))
    for deck in ("gain", "noise"):
        run_amplifier(folder, deck)
    copy_deck(os.path.join(ROOT, "benches", "model", "rrl.sp"), folder, "rrl.sp")
    loop = {"gm_s": abs(echoed(simulate(folder, "rrl.sp"), "rrl_gm_s", "rrl.sp")),
            **ripple_loop_capacitors(os.path.join(folder, "cells.spice"))}

    parameters = build_parameters(os.environ.get("SIGNOFF_CORNER", ""),
                                  header_temperature(os.path.join(folder, "header.spice")),
                                  reduce_edges(folder), reduce_static(folder), reduce_out_amp(folder),
                                  passives, reduce_noise(folder))
    parameters["ripple_loop"] = loop
    path = os.path.join(folder, "params.json")
    params.save(path, parameters)
    log(f"parameters written to {path}")
    model = params.load(path)
    report_model(model)
    transistors = transistor_figures("21 V/V", reduce_gains, folder, "gain")
    if transistors:
        report_agreement(model, transistors)

    # model and comparison of the 84 V/V range
    high = amplifier.range_parameters(model, 84)
    report_range(high)
    transistors = transistor_figures("84 V/V", reduce_gains, folder, "gain84")
    if transistors:
        report_agreement_84(high, transistors)


# Print the model's residual offset and its distance from the transistors' offset
def report_offset(p, transistor):
    offset = report_offset_terms(p)
    if transistor is not None:
        figure("transistor_offset_uv", transistor * 1e6)
        figure("offset_diff_uv", (offset - transistor) * 1e6)


# Residual offset of the model alone, a short bench for the offset rows
# It runs the edge runs that the offset needs, the static sweeps, out_amp and the offset deck at 0 V
# common mode.
def main_offset():
    folder = start()
    passives = run_blocks(folder, OFFSET_EDGE_RUNS)
    run_amplifier(folder, "offset", drop=("* 200 mV common mode", "rusage time"))
    p = params.validate_offset(offset_fields(reduce_offset_edges(folder), reduce_static(folder),
                                             reduce_out_amp(folder), passives))
    report_offset(p, transistor_figures("offset", reduce_offset, folder))


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["offset"]:
            main_offset()
        elif sys.argv[1:]:
            raise ModelError(f"unknown argument {' '.join(sys.argv[1:])}, only 'offset'")
        else:
            main()
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
