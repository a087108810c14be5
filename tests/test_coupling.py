# Phase-line coupling table tests
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import coupling  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def rows(name):
    return {row[0]: row[1:] for row in coupling.table(coupling.couplings(os.path.join(CASES, name)))}


def test_capacitors_of_one_pair_add_up():
    # 0.5 fF and 1 fF, written in both net orders
    assert rows("coupling_known.spice")["out1"][0] == pytest.approx(1.5)


def test_each_phase_line_keeps_its_own_coupling():
    table = rows("coupling_known.spice")
    assert table["c1"][:2] == pytest.approx((0.0, 2.0))
    assert table["dio"][:2] == pytest.approx((0.0, 0.25))
    assert table["ga1"][:2] == pytest.approx((0.1, 0.0))
    assert table["m2"][:2] == pytest.approx((0.0, 0.0))


def test_difference_is_first_minus_second():
    table = rows("coupling_known.spice")
    assert table["out1"][2] == pytest.approx(1.5)
    assert table["c1"][2] == pytest.approx(-2.0)


def test_largest_difference_in_either_order():
    low, high = ("c1", 0.1, 0.3, -0.2), ("out1", 0.9, 0.4, 0.5)
    assert coupling.largest_difference([low, high])[0] == "out1"
    assert coupling.largest_difference([high, low])[0] == "out1"
    negative = ("dio", 0.0, 0.7, -0.7)
    assert coupling.largest_difference([high, negative])[0] == "dio"
    assert coupling.largest_difference([negative, high])[0] == "dio"


def test_garbled_value_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.couplings(os.path.join(CASES, "coupling_garbled.spice"))


def test_missing_phase_line_fails():
    with pytest.raises(coupling.NetlistError, match="d2b"):
        coupling.couplings(os.path.join(CASES, "coupling_no_phase.spice"))


def test_missing_file_fails():
    assert coupling.main(os.path.join(CASES, "no_such_netlist.spice")) == 1


def test_table_prints(capsys):
    assert coupling.main(os.path.join(CASES, "coupling_known.spice")) == 0
    assert "largest difference -2.0000 fF, at c1" in capsys.readouterr().out
