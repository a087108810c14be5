# Simulation cost tests
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sim_cost  # noqa: E402


def write_log(folder, bench, corner, text, name="run.log"):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_sum_by_bench(tmp_path, capsys):
    write_log(tmp_path, "gain", "tt", "x\npoints = 100\nTotal analysis time (seconds) = 120.5\n")
    write_log(tmp_path, "gain", "fast", "points = 50\nTotal analysis time (seconds) = 80\n")
    write_log(tmp_path, "offset", "tt_sample_1", "points = 7\nTotal analysis time (seconds) = 55.25\n")
    cost = sim_cost.collect([str(tmp_path)])
    assert cost.seconds == {"gain": 200.5, "offset": 55.25}
    assert cost.missing == [] and cost.count == 3
    assert sim_cost.main(["sim_cost.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "simulation cost: 256 core-seconds in 3 ngspice runs, 157 time points in the 3 runs that print them" in out


# Known answer: the point lines of every deck form are summed per run and per bench
def test_points_known_answer(tmp_path, capsys):
    gain = "".join(f"points_gain{r}_cm{c}_{s} = {n}\n" for (r, c, s), n in zip(
        [(r, c, s) for r in ("", "84") for c in (0, 200) for s in ("pos", "neg")], range(1000, 9000, 1000)))
    write_log(tmp_path, "gain", "tt", gain + "Total analysis time (seconds) = 90\n")
    write_log(tmp_path, "offset", "tt", "points_cm0 = 7538\npoints_cm200 = 7462\nTotal analysis time (seconds) = 33\n")
    write_log(tmp_path, "model", "tt", "edge run 0: 3000 points\nedge run 1: 2500 points\n"
              "Total analysis time (seconds) = 30\n", name="edge.run.log")
    write_log(tmp_path, "model", "tt", "Total analysis time (seconds) = 4\n", name="static.run.log")
    cost = sim_cost.collect([str(tmp_path)])
    assert cost.points == {"gain": 36000, "offset": 15000, "model": 5500}
    assert cost.runs == {"gain": 1, "offset": 1, "model": 2}
    assert sim_cost.main(["sim_cost.py", str(tmp_path)]) == 0
    lines = {line.split()[0]: line for line in capsys.readouterr().out.splitlines()}
    assert lines["gain"].split()[1:4] == ["90", "s", "36,000"]
    assert "15,000 points" in lines["offset"]
    assert "5,500 points, 1 of its 2 runs printed no points line and are not in the sum" in lines["model"]


# A log with an analysis time and no points line is counted in seconds and named as such, not as zero points
def test_no_points_line_is_reported(tmp_path, capsys):
    write_log(tmp_path, "loop", "tt", "Total analysis time (seconds) = 3\n")
    write_log(tmp_path, "loop", "fast", "Total analysis time (seconds) = 4\n")
    write_log(tmp_path, "gain", "tt", "points = 10\nTotal analysis time (seconds) = 5\n")
    cost = sim_cost.collect([str(tmp_path)])
    assert cost.seconds["loop"] == 7.0
    assert len(cost.pointless["loop"]) == 2
    sim_cost.main(["sim_cost.py", str(tmp_path)])
    out = capsys.readouterr().out
    loop = next(line for line in out.splitlines() if line.startswith("loop"))
    assert "no points line in any of its 2 runs" in loop and " 0 points" not in loop
    assert "10 time points in the 1 runs that print them" in out


# The error echo of the noise deck is not a points line
def test_noise_error_is_not_points(tmp_path):
    write_log(tmp_path, "noise", "tt", "noise: error, the spectrum has 12 points\nTotal analysis time (seconds) = 1\n")
    assert sim_cost.collect([str(tmp_path)]).pointless["noise"]


@pytest.mark.parametrize("line", ["points = lots", "points_cm0 = -5", "points = 12.5", "edge run 3: many points",
                                  "points = 0"])
def test_garbled_points_fail(tmp_path, line):
    write_log(tmp_path, "gain", "tt", f"{line}\nTotal analysis time (seconds) = 10\n")
    with pytest.raises(sim_cost.CostError, match="time points"):
        sim_cost.collect([str(tmp_path)])


def test_last_figure_counts(tmp_path):
    write_log(tmp_path, "loop", "tt", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 7\n")
    assert sim_cost.collect([str(tmp_path)]).seconds == {"loop": 7.0}


def test_failed_run_is_listed(tmp_path, capsys):
    write_log(tmp_path, "gain", "tt", "points = 5\nTotal analysis time (seconds) = 10\n")
    write_log(tmp_path, "transfer", "tt", "points = 900\nError: timestep too small\n")
    cost = sim_cost.collect([str(tmp_path)])
    assert cost.seconds == {"gain": 10.0} and cost.points == {"gain": 5}
    assert len(cost.missing) == 1 and "transfer" in cost.missing[0]
    sim_cost.main(["sim_cost.py", str(tmp_path)])
    assert "not counted, no analysis time (a failed run)" in capsys.readouterr().out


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
    (folder / "edge.run.log").write_text("edge run 0: 40 points\nTotal analysis time (seconds) = 30\n")
    (folder / "static.run.log").write_text("Total analysis time (seconds) = 4\n")
    (folder / "post.log").write_text("points = 99\nTotal analysis time (seconds) = 1000\n")
    cost = sim_cost.collect([str(tmp_path)])
    assert cost.seconds == {"gain": 10.0, "model": 34.0}
    assert cost.points == {"gain": 0, "model": 40}
    assert cost.missing == [] and cost.count == 3


# A transient that stops early still reaches rusage, so its run is counted and named as stopped
def test_aborted_run_is_named(tmp_path, capsys):
    write_log(tmp_path, "startup", "slow", 'doAnalyses: TRAN:  Timestep too small; time = 2.76e-06: trouble with node "ibias"\n'
              "tran simulation(s) aborted\npoints = 145\nTotal analysis time (seconds) = 2.7\n")
    cost = sim_cost.collect([str(tmp_path)])
    assert cost.seconds == {"startup": 2.7} and cost.points == {"startup": 145}
    assert len(cost.aborted) == 1
    sim_cost.main(["sim_cost.py", str(tmp_path)])
    assert "counted, but an analysis stopped early (timestep too small)" in capsys.readouterr().out
