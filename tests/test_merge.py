# Finger merge tests
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge  # noqa: E402

CELL = """* cell, extracted by Magic
.subckt cell a b g vdd
X0 a g b vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X1 b g a vdd sg13_hv_pmos ad=3p pd=8u as=4p ps=10u w=5u l=1u pre_layout=0
X2 a g b vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=9p pd=9u as=9p ps=9u w=5u l=1u pre_layout=0
C0 a b 1f
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


# Two fingers with swapped ends merge, with their areas summed on each net
def test_swapped_fingers_merge():
    out, kept, dropped = merge.merge(CELL.splitlines())
    found = devices(out)
    assert (kept, dropped) == (3, 1)
    assert sorted(found) == ["X0", "X2"]
    words = dict(word.split("=") for word in found["X0"][6:])
    assert found["X0"][1:5] == ["a", "g", "b", "vdd"]
    assert merge.number(words["w"]) == pytest.approx(10e-6)
    assert words["ng"] == "2" and words["l"] == "1u" and words["pre_layout"] == "0"
    assert merge.number(words["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert merge.number(words["as"]) == pytest.approx(2e-12 + 3e-12)
    assert merge.number(words["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert "C0 a b 1f" in out and out[-1] == ".ends cell"


def test_other_length_stays_apart():
    found = devices(merge.merge(CELL.splitlines())[0])
    assert dict(word.split("=") for word in found["X2"][6:])["ng"] == "1"


def test_missing_width_fails():
    with pytest.raises(merge.MergeError, match="no w"):
        merge.merge([".subckt c a b", "X0 a b a b sg13_hv_nmos l=1u", ".ends c"])


def test_garbled_number_fails():
    with pytest.raises(merge.MergeError, match="not a number"):
        merge.merge([".subckt c a b", "X0 a b c b sg13_hv_nmos w=lots l=1u", ".ends c"])


def test_missing_ends_fails():
    with pytest.raises(merge.MergeError, match="ends"):
        merge.merge([".subckt c a b", "X0 a b c b sg13_hv_nmos w=1u l=1u"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(merge.MergeError):
        merge.main(["merge.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
