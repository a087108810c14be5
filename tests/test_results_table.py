# Results table tests
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

LIMITS = {"gain_error": (-0.5, 0.5, "%"), "phase_margin": (55, None, "deg"), "noise": (None, 60, "nV/rtHz"),
          "supply_current": (None, 220, "uA", ["tt"])}


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},u,schematic\n" for r, w, v in rows))
    return str(path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_corner(tmp_path, order):
    rows = [("gain_error", "tt", 0.2), ("gain_error", "tt", -0.3), ("phase_margin", "slow", 70), ("phase_margin", "slow", 60)]
    table = results_table.read_values(write(tmp_path / "v.csv", rows[::order]))
    text = results_table.render(table, LIMITS, "a test run")
    assert "| gain_error | -0.5 to 0.5 | -0.3 | not run | not run | % |" in text
    assert "| phase_margin | at least 55 | not run | 60 | not run | deg |" in text
    assert "| noise | at most 60 | not run | not run | not run | nV/rtHz |" in text


def test_samples_fold_into_their_corner(tmp_path):
    rows = [("noise", "tt sample 1", 40), ("noise", "tt sample 2", 52), ("noise", '"slow, 3sigma of 20 samples"', 45)]
    text = results_table.render(results_table.read_values(write(tmp_path / "v.csv", rows)), LIMITS, "r")
    assert "| noise | at most 60 | 52 | 45 | not run |" in text


def test_garbled_values_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path / "v.csv", [("noise", "tt", "n/a")]))
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "missing.csv"))


def test_row_of_fewer_corners(tmp_path):
    rows = [("supply_current", "tt", 100)]
    text = results_table.render(results_table.read_values(write(tmp_path / "v.csv", rows)), LIMITS, "r")
    assert "| supply_current | at most 220 | 100 | not a row here | not a row here | uA |" in text


def test_rows_of_two_files_are_merged(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "gain_error"\nmin = -0.5\nmax = 0.5\nunit = "%"\n')
    config = tmp_path / "config.toml"
    config.write_text('include = "x"\n[[spec]]\nname = "model_offset"\nmin = -60\nmax = 60\nunit = "uV"\n')
    limits = results_table.read_limits(f"{locked},{config}")
    assert list(limits) == ["gain_error", "model_offset"]
    assert limits["model_offset"][:3] == (-60, 60, "uV")


def test_file_without_rows_fails(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "gain_error"\nmax = 0.5\n')
    empty = tmp_path / "empty.toml"
    empty.write_text('include = "x"\n')
    with pytest.raises(results_table.TableError, match="no"):
        results_table.read_limits(f"{locked},{empty}")
