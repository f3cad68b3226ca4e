# ======================================================================
# test_spice_reader.py  The SPICE reader of the model and the reduction
# ======================================================================
# gainmodel/netlist.py reads SPICE for the model, and layout/reduce_netlist.py
# imports the same reader with two options of its own: comments=True, for it
# copies the extraction's header, and repeated="fail", for a merged device
# keeps one value of each parameter.

import subprocess
import sys
from pathlib import Path

import pytest

from gainmodel.netlist import NetlistError, logical_lines, read_netlist, split_card

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

TEXT = """* header
.subckt cell a b
+ c

X1 a b sky130_fd_pr__cap_mim_m3_1
* between the line and its continuation
+ w=2 l=2
.ends cell
"""


# ----------------------------------------------------------------------
# Continuation lines and comments
# ----------------------------------------------------------------------

def test_continuations_joined_and_comments_skipped():
    assert list(logical_lines(TEXT, "cell.spice")) == [
        ("cell.spice, line 2", ".subckt cell a b c"),
        ("cell.spice, line 5", "X1 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2"),
        ("cell.spice, line 8", ".ends cell"),
    ]


def test_comments_kept_as_lines_of_their_own():
    # A continuation after a comment goes on with that comment, as the
    # reduction has always read it.
    assert list(logical_lines(TEXT, "cell.spice", comments=True)) == [
        ("cell.spice, line 1", "* header"),
        ("cell.spice, line 2", ".subckt cell a b c"),
        ("cell.spice, line 4", ""),
        ("cell.spice, line 5", "X1 a b sky130_fd_pr__cap_mim_m3_1"),
        ("cell.spice, line 6", "* between the line and its continuation w=2 l=2"),
        ("cell.spice, line 8", ".ends cell"),
    ]


@pytest.mark.parametrize("comments", [False, True])
def test_continuation_of_nothing_fails(comments):
    with pytest.raises(NetlistError, match="cell.spice, line 1: a continuation line follows nothing"):
        list(logical_lines("+ w=2\n.ends\n", "cell.spice", comments=comments))


def test_continuation_after_only_a_comment_fails_when_comments_are_skipped():
    with pytest.raises(NetlistError, match="line 2: a continuation line follows nothing"):
        list(logical_lines("* header\n+ w=2\n", "cell.spice"))
    assert list(logical_lines("* header\n+ w=2\n", "cell.spice", comments=True)) == [
        ("cell.spice, line 1", "* header w=2")]


# ----------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------

def test_device_split_into_name_fields_and_parameters():
    name, positional, parameters = split_card("here", "XM1 d g s b nfet W=1 l=0.15 m=2")
    assert name == "XM1"
    assert positional == ["d", "g", "s", "b", "nfet"]
    assert parameters == {"w": "1", "l": "0.15", "m": "2"}


def test_parameter_given_twice_keeps_the_last_by_default():
    _, _, parameters = split_card("here", "X1 a b mim w=2 l=2 W=3")
    assert parameters == {"w": "3", "l": "2"}
    _, _, parameters = split_card("here", "X1 a b mim w=2 l=2 W=3", repeated="last")
    assert parameters == {"w": "3", "l": "2"}


def test_parameter_given_twice_fails_when_asked():
    with pytest.raises(NetlistError, match="here: parameter 'W=3' is given twice"):
        split_card("here", "X1 a b mim w=2 l=2 W=3", repeated="fail")


@pytest.mark.parametrize("repeated", ["last", "fail"])
@pytest.mark.parametrize("line, words", [
    ("X1 a b mim w= l=2", "parameter 'w=' has no name or no value"),
    ("X1 a b mim =2 l=2", "parameter '=2' has no name or no value"),
    ("X1 a b mim w=2 l", "'l' stands among the parameters with no value"),
])
def test_garbled_parameters_fail(repeated, line, words):
    with pytest.raises(NetlistError, match=words):
        split_card("here", line, repeated=repeated)


def test_unknown_repeated_option_fails():
    with pytest.raises(ValueError, match="repeated"):
        split_card("here", "X1 a b mim w=2", repeated="first")


# ----------------------------------------------------------------------
# The two callers
# ----------------------------------------------------------------------

def test_model_reads_a_doubled_parameter_as_its_last(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(TEXT.replace("w=2 l=2", "w=2 l=2 w=3"))
    device, = read_netlist(path)["cell"].devices
    assert device.parameters == {"w": "3", "l": "2"}


def test_reduction_fails_on_a_doubled_parameter(tmp_path):
    source = tmp_path / "extra.spice"
    source.write_text((CASES / "small_array.spice").read_text().replace(
        "X5 sump bottomp sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09",
        "X5 sump bottomp sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09 W=4"))
    target = tmp_path / "reduced.spice"
    result = subprocess.run([sys.executable, "-m", "layout.reduce_netlist", source, target],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "line 10: parameter 'W=4' is given twice" in result.stderr
    assert not target.exists()


def test_reduction_copies_the_header_comment(tmp_path):
    target = tmp_path / "reduced.spice"
    result = subprocess.run([sys.executable, "-m", "layout.reduce_netlist",
                             CASES / "small_array.spice", target],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert lines[1] == "* small_array, written by hand in the form of Magic's extraction"
