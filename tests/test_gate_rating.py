# Gate rating script tests
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gate_rating  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PORTS = ["vdd", "vss", "inp", "inn", "vref", "out", "ibias", "clk", "gsel"]


def run(name):
    return gate_rating.check([os.path.join(CASES, name)], "csa", PORTS, {"vdd", "clk"})


def test_short_inverter_is_listed():
    devices, short = run("gate_rating_short.spice")
    assert len(devices) == 5
    assert sorted(d["name"] for d in short) == ["xinv.xn", "xinv.xp"]


def test_low_gate_is_not_listed():
    _, short = run("gate_rating_short.spice")
    assert "xpair.xa" not in [d["name"] for d in short]


def test_pmos_path_carries_vdd():
    # the follower gate sits on a node that a PMOS joins to vdd
    _, short = run("gate_rating_short.spice")
    names = [d["name"] for d in short]
    assert "xpair.xf" not in names
    devices, _ = run("gate_rating_short.spice")
    follower = [d for d in devices if d["name"] == "xpair.xf"][0]
    assert follower["l"] == pytest.approx(0.6e-6)


def test_garbled_netlist_fails():
    with pytest.raises(gate_rating.NetlistError):
        run("gate_rating_garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(gate_rating.NetlistError):
        run("no_such_file.spice")


def test_main_exit_codes(capsys):
    assert gate_rating.main(["gate_rating.py", os.path.join(CASES, "gate_rating_short.spice")]) == 1
    assert "2 below" in capsys.readouterr().out
    assert gate_rating.main(["gate_rating.py", os.path.join(CASES, "gate_rating_garbled.spice")]) == 2
