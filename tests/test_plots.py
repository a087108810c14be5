# Datasheet plot tests
import math
import os
import shutil
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest
from PIL import Image

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import plots  # noqa: E402
from plots import MeasureError, PlotError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "plots", "runs")
SPEC = os.path.join(CASE, "spec")
SCRIPT = os.path.join(ROOT, "tools", "plots.py")

# Sizes of the test cells in um
CELL_SIZES = {"chop_in": (10.0, 5.0), "chop_fb": (8.0, 8.0), "dda_in": (4.0, 12.0)}


def copy_case(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASE, runs)
    return runs


# Draw the test cells at run time, because GDS files are never committed
def draw_cells(folder, sizes=CELL_SIZES):
    os.makedirs(folder, exist_ok=True)
    for cell, (width, height) in sizes.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
        top.shapes(layout.layer(1, 0)).insert(db.DBox(1, 1, width / 2, height / 2))
        layout.write(os.path.join(str(folder), f"{cell}.gds"))
    return str(folder)


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def bow_inl(target):
    vin = np.linspace(-50e-3, 50e-3, 51)
    spread = np.max(vin ** 2) - np.mean(vin ** 2)
    return target, -target * np.mean(vin ** 2) / spread


# Check the transfer figures
def test_transfer_known():
    trace = plots.transfer_trace(CASE)
    assert trace["step_gain"] == pytest.approx(21 * 1.002, rel=1e-6)
    assert trace["ripple"] == pytest.approx(2e-3, rel=1e-3)


def test_transfer_missing_column(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "spec" / "transfer" / "tt" / "transfer.txt"
    path.write_text(path.read_text().replace(" vout", " vext", 1))
    with pytest.raises(MeasureError, match="column vout missing"):
        plots.transfer_trace(str(runs))


def test_transfer_too_short(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "spec" / "transfer" / "tt" / "transfer.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:400]) + "\n")
    with pytest.raises(MeasureError, match="outside"):
        plots.transfer_trace(str(runs))


# Check the INL curves
# The whole bow sits in phase 1, so a script that read one phase would double it.
@pytest.mark.parametrize("corner, targets", [("tt", (0.05, 0.02)), ("slow", (0.03, 0.04)), ("fast", (0.08, 0.01))])
def test_inl_known_bow(corner, targets):
    curves = plots.inl_curves(os.path.join(SPEC, "inl", corner))
    for common, target in zip(("cm0", "cm200"), targets):
        curve = curves[common]
        end, centre = bow_inl(target)
        assert curve["inl"] == pytest.approx(target, rel=1e-6)
        assert curve["slope"] == pytest.approx(21, rel=1e-9)
        assert curve["deviation"][0] == pytest.approx(end, rel=1e-6)
        assert curve["deviation"][-1] == pytest.approx(end, rel=1e-6)
        assert curve["deviation"][25] == pytest.approx(centre, rel=1e-6)
        assert curve["deviation"][25] < 0


def test_inl_phases_with_different_inputs(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "spec" / "inl" / "tt" / "inl_cm0_ph2.txt"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = f"{float(fields[1]) + 1e-3:.10e}"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="different inputs"):
        plots.inl_curves(str(runs / "spec" / "inl" / "tt"))


def test_inl_missing_sweep(tmp_path):
    runs = copy_case(tmp_path)
    os.remove(runs / "spec" / "inl" / "slow" / "inl_cm200_ph1.txt")
    with pytest.raises(MeasureError, match="missing"):
        plots.inl_curves(str(runs / "spec" / "inl" / "slow"))


# Check the offset statistics
def test_offset_statistics_known():
    statistics = plots.offset_statistics([10, 12, 14, 16, 18])
    assert statistics["mean"] == pytest.approx(14)
    assert statistics["sigma"] == pytest.approx(math.sqrt(10), rel=1e-9)
    assert statistics["figure"] == pytest.approx(14 + 3 * math.sqrt(10), rel=1e-9)
    assert statistics["edge"] == pytest.approx(statistics["figure"])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_offset_statistics_sign_and_order(sign, order):
    values = [sign * value for value in [-20, -25, -15, -22, -18]][::order]
    statistics = plots.offset_statistics(values)
    figure = 20 + 3 * math.sqrt(14.5)
    assert statistics["figure"] == pytest.approx(figure, rel=1e-9)
    assert statistics["edge"] == pytest.approx(-sign * figure, rel=1e-9)


def test_offset_statistics_one_sample():
    with pytest.raises(PlotError, match="two samples"):
        plots.offset_statistics([5.0])


def test_offset_table_known():
    table, worst = plots.offset_table(CASE)
    assert [len(table[corner]["samples"]["cm0"]) for corner in plots.CORNERS] == [5, 5, 5]
    assert table["tt"]["statistics"]["cm200"]["mean"] == pytest.approx(14.5)
    assert table["slow"]["label"] == "slow (ss, 3 V, -40 °C)"
    assert worst == "fast"


# Swap the sample values of two corners, so that the worst corner moves with them
def test_offset_worst_in_both_orders(tmp_path):
    runs = copy_case(tmp_path)
    offset = runs / "spec" / "offset"
    for number in range(1, 6):
        slow = offset / f"slow_sample_{number}" / "post.log"
        fast = offset / f"fast_sample_{number}" / "post.log"
        slow_text, fast_text = slow.read_text(), fast.read_text()
        slow.write_text(fast_text)
        fast.write_text(slow_text)
    table, worst = plots.offset_table(str(runs))
    assert worst == "slow"
    assert table["fast"]["statistics"]["cm0"]["edge"] == pytest.approx(-(20 + 3 * math.sqrt(14.5)), rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("offset_uv = abc\noffset_cm200_uv = 1\n", "not a number"),
    ("offset_uv = nan\noffset_cm200_uv = 1\n", "not finite"),
    ("offset_uv = 1.5\n", "no offset_cm200_uv line"),
    ("", "no offset_uv line"),
])
def test_offset_garbled_log(tmp_path, text, message):
    runs = copy_case(tmp_path)
    (runs / "spec" / "offset" / "tt_sample_3" / "post.log").write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.offset_table(str(runs))


def test_offset_missing_log(tmp_path):
    runs = copy_case(tmp_path)
    os.remove(runs / "spec" / "offset" / "fast_sample_2" / "post.log")
    with pytest.raises(PlotError, match="post.log"):
        plots.offset_table(str(runs))


def test_offset_missing_corner(tmp_path):
    runs = copy_case(tmp_path)
    for number in range(1, 6):
        shutil.rmtree(runs / "spec" / "offset" / f"slow_sample_{number}")
    with pytest.raises(PlotError, match="no mismatch samples"):
        plots.offset_table(str(runs))


# Check the loop margins
# The worse phase is the second at tt and the first at slow.
def two_pole_margin(gain, first, second):
    low, high = 1.0, 1e9
    for _ in range(100):
        frequency = math.sqrt(low * high)
        if gain / math.sqrt((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2)) > 1:
            low = frequency
        else:
            high = frequency
    margin = 180 - math.degrees(math.atan(frequency / first) + math.atan(frequency / second))
    return margin, frequency


@pytest.mark.parametrize("corner, seconds", [("tt", (1e6, 300e3)), ("slow", (300e3, 1e6)), ("fast", (2e6, 2e6))])
def test_loop_known(corner, seconds):
    curves = plots.loop_curves(os.path.join(SPEC, "loop", corner))
    for phase, second in zip(("ph1", "ph2"), seconds):
        margin, unity = two_pole_margin(1e4, 10, second)
        assert curves[phase]["margin"] == pytest.approx(margin, abs=0.2)
        assert curves[phase]["unity"] == pytest.approx(unity, rel=0.01)
        assert curves[phase]["magnitude_db"][0] == pytest.approx(80, abs=0.1)


def test_loop_missing_column(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "spec" / "loop" / "fast" / "loop_ph2.txt"
    path.write_text(path.read_text().replace("i2_im", "i3_im", 1))
    with pytest.raises(MeasureError, match="column i2_im missing"):
        plots.loop_curves(str(runs / "spec" / "loop" / "fast"))


# Check the noise spectrum
def test_noise_known():
    spectrum = plots.noise_spectrum(CASE)
    assert spectrum["at_point"] == pytest.approx(40 * math.sqrt(1.1), rel=1e-6)
    assert spectrum["density_nv"][0] == pytest.approx(40 * math.sqrt(1001), rel=1e-6)


def test_noise_disagrees_with_bench(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "spec" / "noise" / "tt" / "run.log"
    path.write_text(path.read_text().replace(f"vn_ph1_nv = {40 * math.sqrt(1.1):.6f}",
                                             f"vn_ph1_nv = {80 * math.sqrt(1.1):.6f}"))
    with pytest.raises(PlotError, match="the bench printed"):
        plots.noise_spectrum(str(runs))


@pytest.mark.parametrize("edit", ["garble", "truncate", "remove"])
def test_noise_bad_spectrum(tmp_path, edit):
    runs = copy_case(tmp_path)
    path = runs / "spec" / "noise" / "tt" / "noise_spectrum.txt"
    lines = path.read_text().splitlines()
    if edit == "garble":
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif edit == "truncate":
        path.write_text("\n".join(lines[:40]) + "\n")
    else:
        os.remove(path)
    with pytest.raises(MeasureError):
        plots.noise_spectrum(str(runs))


# Check the title lines
def test_corner_labels():
    assert plots.corner_label("tt", os.path.join(SPEC, "inl", "tt")) == "tt (3.3 V, 27 °C)"
    assert plots.corner_label("fast", os.path.join(SPEC, "inl", "fast")) == "fast (ff, 3.6 V, 105 °C)"


def test_corner_garbled(tmp_path):
    runs = copy_case(tmp_path)
    (runs / "spec" / "inl" / "tt" / "run.sp").write_text("* inl bench\n.end\n")
    with pytest.raises(PlotError, match="no corner"):
        plots.corner_label("tt", str(runs / "spec" / "inl" / "tt"))


def test_netlist_source(tmp_path):
    folders = [os.path.join(SPEC, "loop", corner) for corner in plots.CORNERS]
    assert plots.netlist_source(folders) == "chop_in extracted, other cells schematic"
    runs = copy_case(tmp_path)
    path = runs / "spec" / "loop" / "slow" / "cells.spice"
    path.write_text(path.read_text().replace(", extracted by the project", ""))
    with pytest.raises(PlotError, match="mix netlists"):
        plots.netlist_source([str(runs / "spec" / "loop" / corner) for corner in plots.CORNERS])
    path.write_text("* no cells\n")
    with pytest.raises(PlotError, match="no subcircuit"):
        plots.netlist_source([str(path.parent)])


# Check the layout pictures
def test_layout_sizes(tmp_path):
    folder = draw_cells(tmp_path / "gds")
    for cell, (width, height) in CELL_SIZES.items():
        image, drawn_width, drawn_height = plots.render_cell(folder, cell, 200)
        assert (drawn_width, drawn_height) == pytest.approx((width, height))
        assert image.shape[:2] == (round(200 * height / width), 200)


def test_layout_missing_and_garbled(tmp_path):
    folder = draw_cells(tmp_path / "gds")
    os.remove(os.path.join(folder, "chop_fb.gds"))
    with pytest.raises(PlotError, match="missing"):
        plots.plot_layout(folder, str(tmp_path))
    with open(os.path.join(folder, "chop_fb.gds"), "w") as handle:
        handle.write("not a layout\n")
    with pytest.raises(PlotError, match="not a readable layout"):
        plots.plot_layout(folder, str(tmp_path))


def test_layout_wrong_top_cell(tmp_path):
    folder = draw_cells(tmp_path / "gds", {"chop_in": (1, 1), "chop_fb": (1, 1), "dda_in": (1, 1)})
    shutil.copy(os.path.join(folder, "chop_in.gds"), os.path.join(folder, "dda_in.gds"))
    with pytest.raises(PlotError, match="top cell is not dda_in"):
        plots.render_cell(folder, "dda_in", 100)


# Run the command line
def test_command_line_all(tmp_path):
    output = tmp_path / "plots"
    records = write_records(tmp_path / "records")
    result = run_script(CASE, output, "--gds", draw_cells(tmp_path / "gds"), "--records", records)
    assert result.returncode == 0, result.stderr
    assert "plots: done, transfer, inl, offset, loop, noise, ripple_loop and layout in" in result.stdout
    for name in plots.PLOTS:
        path = output / f"{name}.png"
        assert f"plots: wrote {path}" in result.stdout
        with Image.open(path) as image:
            assert image.size == (800, 500)
        assert os.path.getsize(path) < 150e3


def test_command_line_missing_file(tmp_path):
    runs = copy_case(tmp_path)
    os.remove(runs / "spec" / "transfer" / "tt" / "transfer.txt")
    result = run_script(runs, tmp_path / "plots", "--only", "transfer,inl")
    assert result.returncode == 1
    assert "transfer.txt: missing" in result.stderr
    assert "plots: done" not in result.stdout


def test_command_line_not_a_run(tmp_path):
    result = run_script(tmp_path, tmp_path / "plots")
    assert result.returncode == 1
    assert "no spec folder" in result.stderr


def test_command_line_unknown_plot(tmp_path):
    result = run_script(CASE, tmp_path / "plots", "--only", "bode")
    assert result.returncode == 2
    assert "unknown plot bode" in result.stderr


# Ripple records, with and without the loop
def write_record(path, header, rows, source="Generated by model/records.py from a test run, in a test"):
    lines = [f"# {source}", "# a comment", ",".join(header)] + [",".join(map(str, row)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_record_columns_known(tmp_path):
    path = tmp_path / "record.csv"
    write_record(path, ["corner", "sample", "static_offset_uv", "with_loop_21_mvpp"],
                 [["tt", 1, -2500.0, 0.9], ["tt", 2, 300.0, 1.4]])
    offsets, ripples, source = plots.record_columns(str(path), "with_loop_21_mvpp")
    assert offsets.tolist() == pytest.approx([2.5, 0.3])
    assert ripples.tolist() == pytest.approx([0.9, 1.4])
    assert source == "a test run"


def test_record_columns_missing_and_garbled(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        plots.record_columns(str(tmp_path / "none.csv"), "with_loop_21_mvpp")
    path = tmp_path / "record.csv"
    write_record(path, ["corner", "sample", "static_offset_uv"], [["tt", 1, 5.0]])
    with pytest.raises(PlotError, match="columns"):
        plots.record_columns(str(path), "with_loop_21_mvpp")
    write_record(path, ["corner", "sample", "static_offset_uv", "with_loop_21_mvpp"], [["tt", 1, 5.0, "x"]])
    with pytest.raises(PlotError, match="unreadable"):
        plots.record_columns(str(path), "with_loop_21_mvpp")


def write_records(records):
    records.mkdir()
    without = ["corner", "sample", "static_offset_uv", "transistor_zero_input_mvpp"]
    write_record(records / "ripple_mismatch.csv", without, [["tt", 1, 1000.0, 12.0], ["tt", 2, -3000.0, 36.0]])
    write_record(records / "ripple84_mismatch.csv", without, [["tt", 1, 1000.0, 43.0]])
    write_record(records / "ripple_loop_mismatch.csv", ["corner", "sample", "static_offset_uv", "with_loop_21_mvpp",
                                                        "with_loop_84_mvpp"], [["tt", 1, 1000.0, 0.8, 1.1]])
    return records


def test_ripple_loop_plot(tmp_path):
    records = write_records(tmp_path / "records")
    path = plots.plot_ripple_loop(str(records), str(tmp_path))
    assert Image.open(path).size == (800, 500)
    os.remove(records / "ripple84_mismatch.csv")
    with pytest.raises(PlotError, match="ripple84_mismatch.csv"):
        plots.plot_ripple_loop(str(records), str(tmp_path))
