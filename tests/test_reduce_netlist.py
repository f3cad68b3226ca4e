# ======================================================================
# test_reduce_netlist.py  Merging of the extracted array's devices
# ======================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases"


def run_reduce(source, target):
    # As the Makefile runs it: a module, from the project's root
    return subprocess.run([sys.executable, "-m", "layout.reduce_netlist", source, target],
                          capture_output=True, text=True, cwd=ROOT)


def reduce(case, tmp_path):
    target = tmp_path / "reduced.spice"
    return run_reduce(CASES / case, target), target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line[:1] in ("X", "C"):
            name, *fields = line.split()
            found[name] = fields
    return found


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


# ----------------------------------------------------------------------
# Known merge result
# ----------------------------------------------------------------------

def test_header_and_ports_kept(tmp_path):
    result, target = reduce("small_array.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert ".subckt small_array vdd vss inp sump bottomp p1 p1b outp" in lines
    assert lines[-1] == ".ends small_array"
    assert "5 MOSFETs into 3, 4 MIM units into 3, 3 capacitors into 2" in result.stdout


def test_parallel_fingers_merged_with_drain_and_source_swapped(tmp_path):
    _, target = reduce("small_array.spice", tmp_path)
    found = devices(target)
    assert set(found) == {"X0", "X3", "X4", "X5", "X7", "X8", "C0", "C1"}

    assert found["X0"][:5] == ["bottomp", "p1", "inp", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    merged = parameters(found["X0"])
    assert merged["m"] == merged["mult"] == "3"
    assert (merged["w"], merged["l"]) == ("3", "0.15")
    assert float(merged["ad"]) == pytest.approx(0.495)
    assert float(merged["as"]) == pytest.approx((0.495 + 0.93 + 0.93) / 3)
    assert float(merged["ps"]) == pytest.approx((3.33 + 6.62 + 6.62) / 3, rel=1e-5)

    for single in ("X3", "X4"):
        assert "m" not in parameters(found[single])


def test_mim_units_merged_by_plate_order(tmp_path):
    _, target = reduce("small_array.spice", tmp_path)
    found = devices(target)
    assert found["X5"][:2] == ["sump", "bottomp"]
    assert parameters(found["X5"])["m"] == "2"
    assert found["X7"][:2] == ["bottomp", "sump"]
    assert "m" not in parameters(found["X7"])


def test_wiring_capacitors_summed_by_net_pair(tmp_path):
    _, target = reduce("small_array.spice", tmp_path)
    found = devices(target)
    assert found["C0"][:2] == ["sump", "vss"]
    assert float(found["C0"][2]) == pytest.approx(66.5e-15)
    assert float(found["C1"][2]) == pytest.approx(0.56e-15)


# ----------------------------------------------------------------------
# Lines that cannot be read
# ----------------------------------------------------------------------

def test_garbled_line_fails(tmp_path):
    (tmp_path / "reduced.spice").write_text("* older netlist\n")
    result, target = reduce("small_array_garbled.spice", tmp_path)
    assert result.returncode != 0
    assert "line 8" in result.stderr
    assert "'ps'" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("line", [
    "R0 sump vss 100",
    "X9 sump vss sky130_fd_pr__res_xhigh_po_0p35 l=10",
    "X9 sump sky130_fd_pr__cap_mim_m3_1 l=2.09 w=2.09",
    "C9 sump vss",
])
def test_unknown_or_short_line_fails(tmp_path, line):
    text = (CASES / "small_array.spice").read_text().replace(".ends", line + "\n.ends")
    source = tmp_path / "extra.spice"
    source.write_text(text)
    target = tmp_path / "reduced.spice"
    result = run_reduce(source, target)
    assert result.returncode == 1
    assert "line 17" in result.stderr
    assert not target.exists()
