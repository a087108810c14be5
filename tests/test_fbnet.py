# Feedback string writer tests
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "cells"))
import fbnet  # noqa: E402


def units(text):
    return re.findall(r"^xr(\d+) (\S+) (\S+) vss rppd w=(\S+) l=(\S+) b=0$", text, re.M)


# The committed netlist must be what the script writes
def test_committed_netlist_is_current():
    with open(os.path.join(ROOT, "cells", "fbnet.spice")) as handle:
        assert handle.read() == fbnet.netlist()


def test_string_is_one_chain_of_equal_units():
    found = units(fbnet.netlist())
    assert len(found) == 84
    assert len({(w, l) for _, _, _, w, l in found}) == 1
    below = {upper: lower for _, upper, lower, _, _ in found}
    node, count = "out", 0
    while node != "vref":
        node, count = below[node], count + 1
    assert count == 84


# Count units from each tap down to vref, so a tap one node off is caught
def test_taps_sit_four_and_one_units_above_vref():
    below = {upper: lower for _, upper, lower, _, _ in units(fbnet.netlist())}

    def depth(node):
        count = 0
        while node != "vref":
            node, count = below[node], count + 1
        return count

    assert depth("tap21") == 4
    assert depth("tap84") == 1
    assert depth("out") / depth("tap21") == 21
    assert depth("out") / depth("tap84") == 84


def test_capacitors_hang_on_the_21_tap():
    text = fbnet.netlist()
    assert len(re.findall(r"^xcf\d+ tap21 out cap_cmim", text, re.M)) == 8
    assert len(re.findall(r"^xcd\d+ tap21 vref cap_cmim", text, re.M)) == 4
