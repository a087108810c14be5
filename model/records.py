# Model records of a sign-off run
import argparse
import csv
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402
from model import amplifier, params
from model.amplifier import ModelError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
HIGH_GAIN = 84
RIPPLE_LIMIT = 5e-3
STATIC = re.compile(r"^static_cm0_uv = (\S+)$")


def log(message):
    print(f"records: {message}", flush=True)


def corner_parameters(runs, corner):
    return params.load(os.path.join(runs, "spec", "model", corner, "params.json"))


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle)
        writer.writerows(rows)
    log(f"wrote {path} ({len(rows) - 1} rows)")


# Transfer curve and its deviation from the best straight line, from the gm curves of the pairs
def inl_rows(parameters):
    rows = [["corner", "common_mode_mv", "vin_mv", "vout_v", "deviation_pct_fs"]]
    for corner, p in parameters.items():
        for common in ("cm0", "cm200"):
            vin, vout = amplifier.transfer_curve(p, common)
            slope, intercept = np.polyfit(vin, vout, 1)
            deviation = (vout - (slope * vin + intercept)) / amplifier.SPAN * 100
            for point in range(len(vin)):
                rows.append([corner, common[2:], f"{vin[point] * 1e3:.3f}", f"{vout[point]:.7f}",
                             f"{deviation[point]:.6f}"])
    return rows


def noise_rows(parameters):
    rows = [["corner", "frequency_hz", "unchopped_nv", "folded_baseband_nv"]]
    for corner, p in parameters.items():
        folded = amplifier.folded_density(p) * 1e9
        for frequency, density in zip(p["noise"]["frequency_hz"], p["noise"]["density_v"]):
            rows.append([corner, f"{frequency:.6g}", f"{density * 1e9:.4f}", f"{folded:.4f}"])
    return rows


# Static offset of every mismatch sample, as an offset bench printed it, and its sample folder
def static_offsets(runs, corner, bench="offset"):
    folders = sorted(glob.glob(os.path.join(runs, "spec", bench, f"{corner}_sample_*")),
                     key=lambda path: int(path.rsplit("_", 1)[1]))
    if not folders:
        raise ModelError(f"no {bench} samples at {corner} under {runs}")
    samples = []
    for folder in folders:
        path = os.path.join(folder, "run.log")
        if not os.path.isfile(path):
            raise ModelError(f"{path}: missing")
        with open(path, errors="replace") as handle:
            values = [STATIC.match(line.strip()) for line in handle]
        values = [match.group(1) for match in values if match]
        if not values:
            raise ModelError(f"{path}: no static_cm0_uv")
        try:
            samples.append((int(folder.rsplit("_", 1)[1]), float(values[0]) * 1e-6, folder))
        except ValueError:
            raise ModelError(f"{path}: unreadable static_cm0_uv '{values[0]}'") from None
    return samples


# Peak-to-peak output about its moving mean over the last two chopping periods of a zero-input run
def measured_ripple(folder):
    try:
        table = measure.read_table(os.path.join(folder, "offset_cm0.txt"))
        t = measure.column(table, "time")
        return measure.ripple_pp(t, measure.column(table, "vout"), t[-1], 2)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


# Ripple of every mismatch sample: the transistors' at zero input, and the model's at zero input and at
# +40 mV, where the edge charge adds its kick
def ripple_rows(runs, parameters):
    rows = [["corner", "sample", "static_offset_uv", "transistor_zero_input_mvpp", "model_zero_input_mvpp",
             "model_40mv_mvpp", "model_loop_settle_us", "meets_5_mvpp"]]
    for corner, p in parameters.items():
        for sample, offset, folder in static_offsets(runs, corner):
            measured = measured_ripple(folder)
            square = amplifier.square_ripple_pp(p, offset)
            ripple = amplifier.ripple_pp(p, raw=offset)
            rows.append([corner, sample, f"{offset * 1e6:.2f}", f"{measured * 1e3:.3f}", f"{square * 1e3:.3f}",
                         f"{ripple * 1e3:.3f}", loop_settle(p, offset),
                         "yes" if max(measured, ripple) <= RIPPLE_LIMIT else "no"])
    return rows


# Time from the ripple loop's release until the model's zero-input ripple stays within the limit
def loop_settle(p, offset):
    if "ripple_loop" not in p:
        return ""
    periods = amplifier.ripple_loop_settle_periods(p, offset, RIPPLE_LIMIT)
    return "never" if periods is None else f"{periods / p['fchop_hz'] * 1e6:.0f}"


# Ripple of every 84 V/V mismatch sample: the transistors' at zero input, and the model's from the sample's
# static offset, alone and with the edge charge of nominal matching, where model parameters are given
def ripple84_rows(runs, parameters=None):
    rows = [["corner", "sample", "static_offset_uv", "transistor_zero_input_mvpp", "model_zero_input_mvpp",
             "model_with_edge_mvpp", "model_loop_settle_us", "meets_5_mvpp"]]
    for corner in CORNERS:
        p84 = None if parameters is None else amplifier.range_parameters(parameters[corner], HIGH_GAIN)
        for sample, offset, folder in static_offsets(runs, corner, "offset84"):
            measured = measured_ripple(folder)
            model = ["", "", ""]
            if p84 is not None:
                model = [f"{amplifier.square_ripple_pp(p84, offset) * 1e3:.3f}",
                         f"{amplifier.ripple_pp(p84, raw=offset) * 1e3:.3f}", loop_settle(p84, offset)]
            rows.append([corner, sample, f"{offset * 1e6:.2f}", f"{measured * 1e3:.3f}", *model,
                         "yes" if measured <= RIPPLE_LIMIT else "no"])
    return rows


# Figures that a bench's post printed into a sample folder
def printed(folder, names):
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: missing")
    values = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in names:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise ModelError(f"{path}: unreadable {match.group(1)} '{match.group(2)}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


# Ripple of every mismatch sample with the ripple loop connected, as the offset bench printed it
def ripple_loop_rows(runs):
    rows = [["corner", "sample", "static_offset_uv", "with_loop_21_mvpp", "with_loop_84_mvpp", "meets_5_mvpp"]]
    for corner in CORNERS:
        if not glob.glob(os.path.join(runs, "spec", "offset", f"{corner}_sample_*")):
            continue
        for sample, offset, folder in static_offsets(runs, corner):
            loop = printed(folder, ("ripple_mvpp", "ripple_84_mvpp"))
            ripple21, ripple84 = loop["ripple_mvpp"] * 1e-3, loop["ripple_84_mvpp"] * 1e-3
            rows.append([corner, sample, f"{offset * 1e6:.2f}", f"{ripple21 * 1e3:.3f}", f"{ripple84 * 1e3:.3f}",
                         "yes" if max(ripple21, ripple84) <= RIPPLE_LIMIT else "no"])
    if len(rows) == 1:
        raise ModelError(f"no offset samples under {runs}")
    return rows


def write_ripple_loop(arguments, source):
    write(os.path.join(arguments.output, "ripple_loop_mismatch.csv"),
          [source, "Zero-input ripple of each offset mismatch sample with the ripple loop connected: the last two periods of",
           "the 0 V hold at 21 V/V and one period at 84 V/V after it, and the static offset, input-referred"],
          ripple_loop_rows(arguments.runs))


def write_ripple84(arguments, source):
    parameters = None
    if arguments.model_runs:
        parameters = {corner: corner_parameters(arguments.model_runs, corner) for corner in CORNERS}
        model = [f"The model columns take the model bench parameters of {arguments.model_runs} at each corner,",
                 "set to 84 V/V by amplifier.range_parameters, alone (zero input) and with the edge charge of nominal matching"]
    else:
        model = ["The model columns are empty, because no model run folder was given (--model-runs),",
                 "and the model needs the parameters that the model bench measures at each corner"]
    rows = ripple84_rows(arguments.runs, parameters)
    write(os.path.join(arguments.output, "ripple84_mismatch.csv"),
          [source, "Ripple of each offset84 mismatch sample at 84 V/V: the transistors' last two chopping periods at zero input",
           "and 0 V common mode, and the static offset that the deck cancels, input-referred", *model,
           "meets_5_mvpp judges the transistor ripple"],
          rows)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the model records of a sign-off run")
    parser.add_argument("runs", help="the run folder of signoff/csa.toml, for example build/signoff/csa, "
                        "or with --ripple84 that of doc/records/ripple84.toml")
    parser.add_argument("output", help="folder for the CSV files")
    parser.add_argument("--run-name", required=True, help="the run that made the folder, named in each file")
    parser.add_argument("--ripple84", action="store_true", help="write ripple84_mismatch.csv alone")
    parser.add_argument("--model-runs", help="with --ripple84, a run folder of signoff/csa.toml for the model columns")
    parser.add_argument("--ripple-loop", action="store_true",
                        help="write ripple_loop_mismatch.csv alone from offset bench samples with the loop connected")
    arguments = parser.parse_args(argv)
    if not arguments.run_name.strip():
        raise ModelError("name the run that made the folder with --run-name")
    if arguments.model_runs and not arguments.ripple84:
        raise ModelError("--model-runs goes with --ripple84")
    if arguments.ripple84 and arguments.ripple_loop:
        raise ModelError("--ripple84 and --ripple-loop are two runs")
    source = f"Generated by model/records.py from {arguments.run_name}"

    # record the mismatch run with the ripple loop connected
    if arguments.ripple_loop:
        os.makedirs(arguments.output, exist_ok=True)
        write_ripple_loop(arguments, source)
        return 0

    # record the 84 V/V mismatch run
    if arguments.ripple84:
        os.makedirs(arguments.output, exist_ok=True)
        write_ripple84(arguments, source)
        return 0

    parameters = {corner: corner_parameters(arguments.runs, corner) for corner in CORNERS}
    os.makedirs(arguments.output, exist_ok=True)
    write(os.path.join(arguments.output, "inl_curve.csv"),
          [source, "Model transfer curve from the gm curves of the two pairs (block runs, both static phases averaged)"],
          inl_rows(parameters))
    write(os.path.join(arguments.output, "noise_spectrum.csv"),
          [source, "Input-referred .noise of the unchopped path (transistors, phase 1) and the model's folded density"],
          noise_rows(parameters))
    write(os.path.join(arguments.output, "ripple_mismatch.csv"),
          [source, "Ripple of each offset mismatch sample: the transistors' last two chopping periods at zero input (offset bench),",
           "and the model's from the sample's static offset, alone (zero input) and with the edge charge of nominal matching (+40 mV),",
           "and the model's time from the ripple loop's release until the zero-input ripple stays within 5 mVpp; the loop is not",
           "connected in csa, so the transistor column and meets_5_mvpp are without it"],
          ripple_rows(arguments.runs, parameters))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, OSError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        sys.exit(1)
