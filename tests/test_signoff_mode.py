# Sign-off mode tests
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "tools", "signoff_mode.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import signoff_mode  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def test_colon_row_keeps_the_ordinary_run():
    mode, reason = signoff_mode.choose(case("pending_binding"))
    assert mode == "ordinary"
    assert "2 binding rows (csa:spec:model_agreement, core:drc)" in reason


def test_binding_row_last_keeps_the_ordinary_run():
    binding, own = signoff_mode.read_pending(case("pending_binding_last"))
    assert binding == ["csa_schematic:spec:offset_nominal"]
    assert own == ["model", "datasheet"]
    assert signoff_mode.choose(case("pending_binding_last"))[0] == "ordinary"


# A colon in the reason must not count, only one in the key
def test_project_rows_alone_choose_release():
    binding, own = signoff_mode.read_pending(case("pending_project"))
    assert binding == []
    assert own == ["model", "offset_extracted", "ripple"]
    mode, reason = signoff_mode.choose(case("pending_project"))
    assert mode == "release"
    assert "no binding row and 3 rows" in reason


def test_empty_list_chooses_release():
    assert signoff_mode.read_pending(case("pending_empty")) == ([], [])
    assert signoff_mode.choose(case("pending_empty"))[0] == "release"


def test_comments_and_blank_lines_are_not_rows():
    assert signoff_mode.read_pending(case("pending_comments")) == ([], [])
    assert signoff_mode.choose(case("pending_comments"))[0] == "release"


def test_missing_list_fails():
    with pytest.raises(signoff_mode.PendingError, match="no such file"):
        signoff_mode.choose(case("pending_none"))


def test_folder_fails():
    with pytest.raises(signoff_mode.PendingError, match="folder"):
        signoff_mode.choose(CASES)


def test_empty_key_part_fails():
    with pytest.raises(signoff_mode.PendingError, match="line 2: cannot read the key 'csa::offset'"):
        signoff_mode.choose(case("pending_garbled"))


def test_binary_list_fails():
    with pytest.raises(signoff_mode.PendingError, match="not a text file"):
        signoff_mode.choose(case("pending_binary"))


# Run the script as CI does, which reads the mode from standard output alone
@pytest.mark.parametrize("name, mode", [("pending_binding", "ordinary"), ("pending_project", "release"),
                                        ("pending_empty", "release")])
def test_command_prints_the_mode(name, mode):
    result = subprocess.run([sys.executable, SCRIPT, case(name)], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout == f"{mode}\n"
    assert "binding row" in result.stderr


@pytest.mark.parametrize("name", ["pending_none", "pending_garbled", "pending_binary"])
def test_command_fails_without_a_mode(name):
    result = subprocess.run([sys.executable, SCRIPT, case(name)], capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "signoff_mode: error:" in result.stderr


def test_command_needs_one_list():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
