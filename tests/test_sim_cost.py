# Simulation cost tests
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sim_cost  # noqa: E402


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_sum_by_bench(tmp_path, capsys):
    write_log(tmp_path, "gain", "tt", "x\nTotal analysis time (seconds) = 120.5\n")
    write_log(tmp_path, "gain", "fast", "Total analysis time (seconds) = 80\n")
    write_log(tmp_path, "offset", "tt_sample_1", "Total analysis time (seconds) = 55.25\n")
    totals, missing, count = sim_cost.collect([str(tmp_path)])
    assert totals == {"gain": 200.5, "offset": 55.25}
    assert missing == [] and count == 3
    assert sim_cost.main(["sim_cost.py", str(tmp_path)]) == 0
    assert "simulation cost: 256 core-seconds in 3 ngspice runs" in capsys.readouterr().out


def test_last_figure_counts(tmp_path):
    write_log(tmp_path, "loop", "tt", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 7\n")
    assert sim_cost.collect([str(tmp_path)])[0] == {"loop": 7.0}


def test_failed_run_is_listed(tmp_path):
    write_log(tmp_path, "gain", "tt", "Total analysis time (seconds) = 10\n")
    write_log(tmp_path, "transfer", "tt", "Error: timestep too small\n")
    totals, missing, _ = sim_cost.collect([str(tmp_path)])
    assert totals == {"gain": 10.0}
    assert len(missing) == 1 and "transfer" in missing[0]


def test_garbled_time_fails(tmp_path):
    write_log(tmp_path, "gain", "tt", "Total analysis time (seconds) = lots\n")
    with pytest.raises(sim_cost.CostError, match="unreadable"):
        sim_cost.collect([str(tmp_path)])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(sim_cost.CostError, match="no such folder"):
        sim_cost.collect([str(tmp_path / "none")])


def test_no_logs_fails(tmp_path):
    with pytest.raises(sim_cost.CostError, match="no ngspice log"):
        sim_cost.collect([str(tmp_path)])


def test_command_bench_logs_count(tmp_path):
    write_log(tmp_path, "gain", "tt", "Total analysis time (seconds) = 10\n")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "edge.run.log").write_text("Total analysis time (seconds) = 30\n")
    (folder / "static.run.log").write_text("Total analysis time (seconds) = 4\n")
    (folder / "post.log").write_text("Total analysis time (seconds) = 1000\n")
    totals, missing, count = sim_cost.collect([str(tmp_path)])
    assert totals == {"gain": 10.0, "model": 34.0}
    assert missing == [] and count == 3
