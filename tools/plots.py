#!/usr/bin/env python3
# Datasheet plots
import argparse
import glob
import io
import math
import os
import re
import sys

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PLOTS = ["transfer", "inl", "offset", "loop", "noise", "ripple_loop", "layout"]
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
COMMON_MODES = {"cm0": "0 mV", "cm200": "200 mV"}
DRAWN_CELLS = ["chop_in", "chop_fb", "dda_in"]

# Transfer bench stimulus and zoom window
BURST_START = 160e-6
ZOOM_START = BURST_START - 3 * measure.CHOP_PERIOD

# Limits of the specification
INL_LIMIT_PCT_FS = 0.1
OFFSET_LIMIT_UV = 60.0
MARGIN_LIMIT_DEG = 55.0
NOISE_LIMIT_NV = 60.0
NOISE_FREQUENCY = 100e3
RIPPLE_LIMIT_MVPP = 5.0

SIZE_INCHES = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


def report(text):
    print(f"plots: {text}", flush=True)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror.lower()}") from None


# Read the figures printed as "name = value"
def read_figure(path, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(path), re.M)
    if not values:
        raise PlotError(f"{path}: no {name} line")
    try:
        value = float(values[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} = {values[-1]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is not finite")
    return value


def run_folder(runs, bench, corner):
    folder = os.path.join(runs, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing run folder")
    return folder


def sample_folders(runs, corner):
    pattern = os.path.join(runs, "spec", "offset", f"{corner}_sample_*")
    numbered = []
    for folder in glob.glob(pattern):
        match = re.search(r"_sample_(\d+)$", folder)
        if match and os.path.isdir(folder):
            numbered.append((int(match.group(1)), folder))
    if not numbered:
        raise PlotError(f"{pattern}: no mismatch samples")
    return [folder for _, folder in sorted(numbered)]


# Read the corner from the title line that signoff writes
def corner_conditions(folder):
    path = os.path.join(folder, "run.sp")
    first = read_text(path).partition("\n")[0]
    match = re.match(r"\*\s*run at (\w+), ([-\d.]+) V, ([-\d.]+) C\b", first)
    if not match:
        raise PlotError(f"{path}: no corner on the title line")
    return match.groups()


def corner_label(corner, folder):
    process, supply, temperature = corner_conditions(folder)
    conditions = f"{supply} V, {temperature} °C"
    return f"{corner} ({conditions})" if process == corner else f"{corner} ({process}, {conditions})"


# Name the netlist that a run simulated
def netlist_source(folders):
    sources = set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        text = read_text(path)
        cells = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
        if not cells:
            raise PlotError(f"{path}: no subcircuit")
        extracted = [cell for cell in cells if re.search(rf"^\*\s*{re.escape(cell)}, extracted\b", text, re.M)]
        if not extracted:
            sources.add("all cells schematic")
        elif len(extracted) == len(cells):
            sources.add("all cells extracted")
        else:
            sources.add(f"{join_words(extracted)} extracted, other cells schematic")
    if len(sources) != 1:
        raise PlotError(f"the runs mix netlists: {'; '.join(sorted(sources))}")
    return sources.pop()


def join_words(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, layout="constrained", **options)
    return figure, axes


def title(figure, text, source):
    figure.suptitle(f"{text}\n{source}", fontsize=11)


# Save with a palette of 256 colours to keep the layout picture below 150 kB
def save(figure, output, name):
    path = os.path.join(output, f"{name}.png")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(path, optimize=True)
    width, height = image.size
    report(f"wrote {path} ({width} x {height} px, {os.path.getsize(path) / 1e3:.0f} kB)")
    return path


# Read the transfer run at tt
def transfer_trace(runs):
    folder = run_folder(runs, "transfer", "tt")
    table = measure.read_table(os.path.join(folder, "transfer.txt"))
    t = measure.column(table, "time")
    vshunt = measure.column(table, "vshunt")
    vout = measure.column(table, "vout")
    measure.check_scale(t, ZOOM_START, BURST_START)
    step_gain = (measure.period_average(t, vout, BURST_START, 5)
                 / measure.period_average(t, vshunt, BURST_START, 5))
    ripple = measure.ripple_pp(t, vout, BURST_START, 5)
    return {"folder": folder, "time": t, "vshunt": vshunt, "vout": vout, "step_gain": step_gain, "ripple": ripple}


def plot_transfer(runs, output):
    trace = transfer_trace(runs)
    report(f"transfer, {len(trace['time'])} points, step gain {trace['step_gain']:.4f} V/V, "
           f"ripple {trace['ripple'] * 1e3:.3f} mVpp")
    t = trace["time"]
    ideal = measure.GAIN * trace["vshunt"]
    figure, (whole, zoom) = new_figure(2, 1, height_ratios=[3, 2])
    title(figure, f"Shunt transfer at {corner_label('tt', trace['folder'])}", netlist_source([trace["folder"]]))

    # Draw the whole run
    whole.plot(t * 1e3, trace["vout"], color="tab:blue", linewidth=0.8, label="V(out) - V(vref)")
    whole.plot(t * 1e3, ideal, color="black", linewidth=0.8, linestyle="--", label="21 x V(shunt)")
    whole.axvspan(ZOOM_START * 1e3, BURST_START * 1e3, color="tab:orange", alpha=0.3, label="zoom below")
    whole.set_xlim(0, t[-1] * 1e3)
    whole.set_xlabel("Time (ms)")
    whole.set_ylabel("Output (V)")
    whole.legend(loc="lower left", fontsize=8)
    whole.grid(alpha=0.3)

    # Draw the last periods of the DC step
    inside = (t >= ZOOM_START) & (t <= BURST_START)
    zoom.plot(t[inside] * 1e6, trace["vout"][inside] * 1e3, color="tab:blue", linewidth=0.8, label="V(out) - V(vref)")
    zoom.plot(t[inside] * 1e6, ideal[inside] * 1e3, color="black", linewidth=0.8, linestyle="--", label="21 x V(shunt)")
    zoom.set_xlim(ZOOM_START * 1e6, BURST_START * 1e6)
    zoom.set_xlabel("Time (µs)")
    zoom.set_ylabel("Output (mV)")
    zoom.set_title(f"End of the DC step, ripple {trace['ripple'] * 1e3:.2f} mVpp over five chopping periods",
                   fontsize=9)
    zoom.legend(loc="lower left", fontsize=8)
    zoom.grid(alpha=0.3)
    return save(figure, output, "transfer")


# Rebuild the INL curves of one corner
def inl_curves(folder):
    curves = {}
    for common in COMMON_MODES:
        sweeps = [measure.read_table(os.path.join(folder, f"inl_{common}_{phase}.txt")) for phase in ("ph1", "ph2")]
        vin = measure.column(sweeps[0], "vdiff")
        if len(vin) != len(measure.column(sweeps[1], "vdiff")) or not np.allclose(vin, sweeps[1]["vdiff"], atol=1e-6):
            raise PlotError(f"{folder}: the two phase sweeps of {common} have different inputs")
        phase1 = measure.column(sweeps[0], "vout")
        phase2 = measure.column(sweeps[1], "vout")
        inl, slope = measure.inl_pct_fs(vin, phase1, phase2)

        # Rebuild the residual about the fitted line, which passes through the centroid of the sweep
        average = (phase1 + phase2) / 2
        deviation = (average - np.mean(average) - slope * (vin - np.mean(vin))) / measure.SPAN * 100
        if not math.isclose(float(np.max(np.abs(deviation))), inl, rel_tol=1e-6, abs_tol=1e-12):
            raise PlotError(f"{folder}: the INL curve of {common} does not reproduce {inl:.6g} %FS")
        curves[common] = {"vin": vin, "deviation": deviation, "inl": inl, "slope": slope}
    return curves


def plot_inl(runs, output):
    folders = {corner: run_folder(runs, "inl", corner) for corner in CORNERS}
    figure, axes = new_figure()
    title(figure, f"INL against input at tt, slow and fast (limit {INL_LIMIT_PCT_FS:g} %FS)",
          netlist_source(folders.values()))
    for corner, folder in folders.items():
        label = corner_label(corner, folder)
        for common, curve in inl_curves(folder).items():
            report(f"inl {corner} {common}, {curve['inl']:.5f} %FS, slope {curve['slope']:.5f} V/V")
            style = "-" if common == "cm0" else "--"
            axes.plot(curve["vin"] * 1e3, curve["deviation"], style, color=COLOURS[corner], linewidth=1.2,
                      label=f"{label}, common mode {COMMON_MODES[common]}: {curve['inl']:.4f} %FS")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(-50, 50)
    axes.set_xlabel("Input V(inp) - V(inn) (mV)")
    axes.set_ylabel("INL (% of 2.1 V)")
    axes.legend(fontsize=7, loc="best")
    axes.grid(alpha=0.3)
    return save(figure, output, "inl")


# Reduce one set of offset samples
def offset_statistics(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise PlotError("a 3-sigma figure needs at least two samples")
    mean = float(np.mean(values))

    # Use the sample sigma (n - 1), which is what the sign-off 3sigma statistic uses
    sigma = float(np.std(values, ddof=1))
    edge = mean + math.copysign(3 * sigma, mean)
    return {"mean": mean, "sigma": sigma, "figure": abs(mean) + 3 * sigma, "edge": edge}


def offset_samples(runs, corner):
    folders = sample_folders(runs, corner)
    if len({corner_conditions(folder) for folder in folders}) != 1:
        raise PlotError(f"the {corner} samples ran at different corners")
    samples = {common: [] for common in COMMON_MODES}
    for folder in folders:
        path = os.path.join(folder, "post.log")
        samples["cm0"].append(read_figure(path, "offset_uv"))
        samples["cm200"].append(read_figure(path, "offset_cm200_uv"))
    return folders, samples


# Collect the statistics of every corner and the worst corner of the offset row
def offset_table(runs):
    table = {}
    for corner in CORNERS:
        folders, samples = offset_samples(runs, corner)
        table[corner] = {"folders": folders, "label": corner_label(corner, folders[0]), "samples": samples,
                         "statistics": {common: offset_statistics(values) for common, values in samples.items()}}
    worst = max(CORNERS, key=lambda corner: table[corner]["statistics"]["cm0"]["figure"])
    return table, worst


def plot_offset(runs, output):
    table, worst = offset_table(runs)
    figure, axes = new_figure()
    title(figure, "Residual input offset of the mismatch samples at tt, slow and fast",
          netlist_source([folder for entry in table.values() for folder in entry["folders"]]))
    for position, (corner, entry) in enumerate(table.items()):
        for shift, common in zip((-0.15, 0.15), COMMON_MODES):
            values = entry["samples"][common]
            statistics = entry["statistics"][common]
            report(f"offset {corner} {common}, {len(values)} samples, mean {statistics['mean']:.3f} uV, "
                   f"sigma {statistics['sigma']:.3f} uV, |mean| + 3 sigma {statistics['figure']:.3f} uV")
            x = position + shift
            marker = "o" if common == "cm0" else "s"
            axes.scatter(np.full(len(values), x), values, s=14, marker=marker, color=COLOURS[corner], alpha=0.6)
            axes.hlines(statistics["mean"], x - 0.08, x + 0.08, color="black", linewidth=1)
            axes.hlines(statistics["edge"], x - 0.1, x + 0.1, color="black", linewidth=2)
            axes.annotate(f"{statistics['figure']:.1f}", (x, statistics["edge"]), textcoords="offset points",
                          xytext=(0, 5 if statistics["edge"] >= 0 else -12), ha="center", fontsize=8)
    report(f"offset row worst at {worst}, {table[worst]['statistics']['cm0']['figure']:.3f} uV")

    # Mark the limits and explain the symbols
    for limit in (-OFFSET_LIMIT_UV, OFFSET_LIMIT_UV):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.text(len(CORNERS) - 0.55, OFFSET_LIMIT_UV - 7, f"limit ±{OFFSET_LIMIT_UV:g} µV", color="tab:red",
              ha="right", fontsize=8)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.scatter([], [], s=14, marker="o", color="grey", label="sample, common mode 0 mV")
    axes.scatter([], [], s=14, marker="s", color="grey", label="sample, common mode 200 mV")
    axes.plot([], [], color="black", linewidth=1, label="mean")
    axes.plot([], [], color="black", linewidth=2,
              label="mean ± 3σ on the side of the mean, labelled |mean| + 3σ (µV)")
    axes.set_xticks(range(len(CORNERS)), [entry["label"] for entry in table.values()])
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylim(-1.2 * OFFSET_LIMIT_UV, 1.2 * OFFSET_LIMIT_UV)
    axes.set_ylabel("Input offset (µV)")
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3, axis="y")
    return save(figure, output, "offset")


# Read the static offset and one ripple column of a record
def record_columns(path, column):
    text = read_text(path)
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    header = lines[0].split(",") if lines else []
    source = next((line[2:] for line in text.splitlines() if line.startswith("# Generated by")), None)
    if "static_offset_uv" not in header or column not in header or source is None:
        raise PlotError(f"{path}: no static_offset_uv and {column} columns under a Generated line")
    offsets, ripples = [], []
    for line in lines[1:]:
        fields = line.split(",")
        try:
            offsets.append(abs(float(fields[header.index("static_offset_uv")])) * 1e-3)
            ripples.append(float(fields[header.index(column)]))
        except (IndexError, ValueError):
            raise PlotError(f"{path}: unreadable row '{line}'") from None
    if not offsets:
        raise PlotError(f"{path}: no rows")
    source = re.split(r" \(| on 20", source.replace("Generated by model/records.py from ", ""))[0].split(",")[0]
    return np.array(offsets), np.array(ripples), source


# Zero-input ripple over the raw offset of the mismatch samples, with and without the ripple loop
def plot_ripple_loop(records, output):
    series = [
        ("ripple_mismatch.csv", "transistor_zero_input_mvpp", "21 V/V without the loop", "tab:blue", "o", 0.35),
        ("ripple84_mismatch.csv", "transistor_zero_input_mvpp", "84 V/V without the loop", "tab:red", "o", 0.35),
        ("ripple_loop_mismatch.csv", "with_loop_21_mvpp", "21 V/V with the loop", "tab:blue", "s", 0.9),
        ("ripple_loop_mismatch.csv", "with_loop_84_mvpp", "84 V/V with the loop", "tab:red", "s", 0.9),
    ]
    figure, axes = new_figure()
    sources = []
    for name, column, label, colour, marker, alpha in series:
        offsets, ripples, source = record_columns(os.path.join(records, name), column)
        report(f"ripple {label}: {len(ripples)} samples, {ripples.min():.3f} to {ripples.max():.3f} mVpp")
        axes.scatter(offsets, ripples, s=16, marker=marker, color=colour, alpha=alpha, label=label)
        if source not in sources:
            sources.append(source)
    figure.suptitle("Zero-input ripple of the mismatch samples over their raw offset\n" + "\n".join(sources), fontsize=10)
    axes.axhline(RIPPLE_LIMIT_MVPP, color="black", linestyle="--", linewidth=1)
    axes.text(0.05, RIPPLE_LIMIT_MVPP * 1.1, f"limit {RIPPLE_LIMIT_MVPP:g} mVpp", fontsize=8)
    axes.set_yscale("log")
    axes.set_xlabel("Static raw offset, input-referred, magnitude (mV)")
    axes.set_ylabel("Output ripple (mVpp)")
    axes.legend(fontsize=8, loc="center right")
    axes.grid(alpha=0.3, which="both")
    return save(figure, output, "ripple_loop")


# Compute the loop gain of each phase
def loop_curves(folder):
    curves = {}
    for phase in ("ph1", "ph2"):
        table = measure.read_table(os.path.join(folder, f"loop_{phase}.txt"))
        frequency = measure.column(table, "frequency")
        runs = [measure.column(table, f"{name}_re") + 1j * measure.column(table, f"{name}_im")
                for name in ("v1", "i1", "v2", "i2")]
        gain = measure.tian_loop_gain(*runs)
        margin, unity = measure.phase_margin(frequency, gain)
        curves[phase] = {"frequency": frequency, "magnitude_db": 20 * np.log10(np.abs(gain)),
                         "phase_deg": np.degrees(np.unwrap(np.angle(gain))), "margin": margin, "unity": unity}
    return curves


def plot_loop(runs, output):
    folders = {corner: run_folder(runs, "loop", corner) for corner in CORNERS}
    figure, (magnitude, phase) = new_figure(2, 1, sharex=True)
    title(figure, "Loop gain with the choppers held in each phase, 10 pF load, at tt, slow and fast",
          netlist_source(folders.values()))
    for corner, folder in folders.items():
        curves = loop_curves(folder)
        label = corner_label(corner, folder)
        for name, curve in curves.items():
            report(f"loop {corner} {name}, unity at {curve['unity'] / 1e6:.3f} MHz, margin {curve['margin']:.2f} deg")
            style = "-" if name == "ph1" else "--"
            magnitude.semilogx(curve["frequency"], curve["magnitude_db"], style, color=COLOURS[corner], linewidth=1,
                               label=f"{label} {name}: {curve['unity'] / 1e6:.2f} MHz, {curve['margin']:.1f}°")
            phase.semilogx(curve["frequency"], curve["phase_deg"], style, color=COLOURS[corner], linewidth=1)
        worst = min(curves.values(), key=lambda curve: curve["margin"])
        phase.plot(worst["unity"], worst["margin"] - 180, "o", color=COLOURS[corner], markersize=4)

    # Mark unity gain and the margin limit
    magnitude.axhline(0, color="black", linewidth=0.5)
    phase.axhline(MARGIN_LIMIT_DEG - 180, color="tab:red", linestyle="--", linewidth=1)
    phase.text(1.5, MARGIN_LIMIT_DEG - 180 - 40, f"{MARGIN_LIMIT_DEG:g}° margin limit", color="tab:red", fontsize=8)
    magnitude.set_xlim(1, 100e6)
    magnitude.set_ylim(-60, 120)
    phase.set_ylim(-360, 0)
    phase.set_yticks(range(-360, 1, 90))
    magnitude.set_ylabel("Magnitude (dB)")
    phase.set_ylabel("Phase (°)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.legend(fontsize=7, loc="upper right", ncol=2)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    return save(figure, output, "loop")


# Read the noise spectrum at tt
def noise_spectrum(runs):
    folder = run_folder(runs, "noise", "tt")
    table = measure.read_table(os.path.join(folder, "noise_spectrum.txt"))
    frequency = measure.column(table, "frequency")
    density = measure.column(table, "inoise_spectrum")
    measure.check_scale(frequency, 10, 10e6)
    if np.any(density <= 0):
        raise PlotError(f"{folder}: the noise density is not positive")
    at_point = math.exp(np.interp(math.log(NOISE_FREQUENCY), np.log(frequency), np.log(density))) * 1e9

    # Hold the spectrum against the figure that the bench printed, so that a wrong plot or phase is caught
    printed = read_figure(os.path.join(folder, "run.log"), "vn_ph1_nv")
    if not math.isclose(at_point, printed, rel_tol=0.01):
        raise PlotError(f"{folder}: the spectrum gives {at_point:.3f} nV/rtHz at 100 kHz, "
                        f"the bench printed {printed:g}")
    return {"folder": folder, "frequency": frequency, "density_nv": density * 1e9, "at_point": at_point}


def plot_noise(runs, output):
    spectrum = noise_spectrum(runs)
    report(f"noise, {len(spectrum['frequency'])} points, {spectrum['at_point']:.3f} nV/rtHz at 100 kHz")
    figure, axes = new_figure()
    title(figure, f"Input-referred noise of the unchopped path in phase 1 at {corner_label('tt', spectrum['folder'])}, "
          "estimated by .noise", netlist_source([spectrum["folder"]]))
    axes.loglog(spectrum["frequency"], spectrum["density_nv"], color="tab:blue", linewidth=1.2)
    axes.plot(NOISE_FREQUENCY, spectrum["at_point"], "o", color="tab:blue")
    axes.annotate(f"{spectrum['at_point']:.1f} nV/√Hz at 100 kHz", (NOISE_FREQUENCY, spectrum["at_point"]),
                  textcoords="offset points", xytext=(0, -22), ha="center", fontsize=9)
    axes.plot(NOISE_FREQUENCY, NOISE_LIMIT_NV, "v", color="tab:red")
    axes.annotate(f"limit {NOISE_LIMIT_NV:g} nV/√Hz", (NOISE_FREQUENCY, NOISE_LIMIT_NV), textcoords="offset points",
                  xytext=(0, 8), ha="center", color="tab:red", fontsize=9)
    axes.set_xlim(spectrum["frequency"][0], spectrum["frequency"][-1])
    axes.set_ylim(bottom=min(20, 0.5 * float(np.min(spectrum["density_nv"]))))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.grid(alpha=0.3, which="both")
    return save(figure, output, "noise")


# Render one drawn cell from its GDS
def render_cell(folder, cell, width):
    path = os.path.join(folder, f"{cell}.gds")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, make layout draws it")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    if not os.path.isfile(properties):
        raise PlotError(f"{properties}: missing, the kit's layer colours are needed")
    view = lay.LayoutView()
    try:
        view.load_layout(path, True)
    except RuntimeError as error:
        raise PlotError(f"{path}: not a readable layout ({error})") from None
    cell_view = view.active_cellview()
    if not cell_view.is_valid() or cell_view.cell is None or cell_view.cell.name != cell:
        raise PlotError(f"{path}: the top cell is not {cell}")
    box = cell_view.cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{path}: {cell} is empty")
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    image = plt.imread(io.BytesIO(view.get_pixels_with_options(width, height).to_png_data()))
    return image, box.width(), box.height()


def plot_layout(folder, output):
    cells = {}
    for cell in DRAWN_CELLS:
        image, width, height = render_cell(folder, cell, 600)
        report(f"layout {cell}, {width:.2f} x {height:.2f} um")
        cells[cell] = (image, width, height)

    # Give the tallest cell the full height and share the rest of the width between the others
    aspects = {cell: width / height for cell, (_, width, height) in cells.items()}
    tallest = min(aspects, key=aspects.get)
    plot_width, plot_height = 7.6, 4.2
    others = sum(aspect for cell, aspect in aspects.items() if cell != tallest)
    shared_height = min(plot_height, (plot_width - aspects[tallest] * plot_height) / others)
    ratios = [aspects[cell] * (plot_height if cell == tallest else shared_height) for cell in DRAWN_CELLS]
    figure, axes = new_figure(1, len(DRAWN_CELLS), width_ratios=ratios)
    figure.suptitle(f"Drawn input stage ({join_words(DRAWN_CELLS)}), each cell to its own scale", fontsize=11)
    for panel, (cell, (image, width, height)) in zip(axes, cells.items()):
        panel.imshow(image, interpolation="antialiased")
        panel.set_title(f"{cell}\n{width:.1f} x {height:.1f} µm", fontsize=9)
        panel.set_axis_off()
    return save(figure, output, "layout")


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Draw the datasheet plots from a signoff run.")
    parser.add_argument("runs", help="the run folder of one configuration, for example build/signoff/csa")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"comma-separated plots out of {','.join(PLOTS)}")
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"), help="folder with the drawn cells")
    parser.add_argument("--records", default=os.path.join(ROOT, "doc", "records"), help="folder with the ripple records")
    arguments = parser.parse_args(argv[1:])
    chosen = [name for name in arguments.only.split(",") if name]
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown or not chosen:
        parser.error(f"unknown plot {', '.join(unknown)}" if unknown else "no plot chosen")
    try:
        if not os.path.isdir(os.path.join(arguments.runs, "spec")):
            raise PlotError(f"{arguments.runs}: no spec folder of a signoff run")
        os.makedirs(arguments.output, exist_ok=True)
        makers = {
            "transfer": lambda: plot_transfer(arguments.runs, arguments.output),
            "inl": lambda: plot_inl(arguments.runs, arguments.output),
            "offset": lambda: plot_offset(arguments.runs, arguments.output),
            "loop": lambda: plot_loop(arguments.runs, arguments.output),
            "noise": lambda: plot_noise(arguments.runs, arguments.output),
            "ripple_loop": lambda: plot_ripple_loop(arguments.records, arguments.output),
            "layout": lambda: plot_layout(arguments.gds, arguments.output),
        }
        for name in PLOTS:
            if name in chosen:
                report(f"drawing {name}")
                makers[name]()
    except (PlotError, MeasureError) as error:
        print(f"plots: error: {error}", file=sys.stderr, flush=True)
        return 1
    report(f"done, {join_words([name for name in PLOTS if name in chosen])} in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
