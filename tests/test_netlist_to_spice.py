# ======================================================================
# test_netlist_to_spice.py  Gate-level register netlist to SPICE
# ======================================================================

import hashlib
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases"
SCRIPT = ROOT / "logic" / "netlist_to_spice.py"
PORTS  = "clock reset_n gain1 gain0 code1 code0"
RTL    = [ROOT / "logic" / name for name in ("gain_register.sv", "power_down.sv", "stage_control.sv")]

STAGE_CONTROL_PORTS = (".subckt stage_control vdd vss clk p1 reset_n pd gain3 gain2 gain1 gain0 "
                       "code3 code2 code1 code0 park_sample park_amplify standby hold")


def convert(case, tmp_path, ports=PORTS, netlist=None):
    target = tmp_path / "register.spice"
    source = netlist or CASES / case
    result = subprocess.run([sys.executable, SCRIPT, source, target, "--ports", ports,
                             "--cells", CASES / "register_cells.spice", "--rtl", *RTL],
                            capture_output=True, text=True)
    return result, target


def instances(path):
    return {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()
            if line.startswith("X")}


# ----------------------------------------------------------------------
# Known conversion
# ----------------------------------------------------------------------

def test_ports_in_the_order_given(tmp_path):
    result, target = convert("register_small.v", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert ".subckt small_register vdd vss clock reset_n gain1 gain0 code1 code0" in lines
    assert lines[-1] == ".ends small_register"


def test_pins_in_library_order_with_supplies(tmp_path):
    _, target = convert("register_small.v", tmp_path)
    found = instances(target)
    assert found["Xcode_0__DFF_PN0"] == ["clock", "net1", "reset_n", "vss", "vss", "vdd", "vdd",
                                        "held_0", "sky130_fd_sc_hd__dfrtp_1"]
    assert found["Xinput2"] == ["gain1", "vss", "vss", "vdd", "vdd", "net2", "sky130_fd_sc_hd__buf_2"]
    assert found["Xoutput4"][-2:] == ["code1", "sky130_fd_sc_hd__buf_2"]


def test_open_pin_gets_its_own_net(tmp_path):
    _, target = convert("register_small.v", tmp_path)
    flop = instances(target)["Xcode_1__DFF_PN0"]
    assert flop[7:] == ["held_1", "Xcode_1__DFF_PN0_Q_N_open", "sky130_fd_sc_hd__dfrbp_1"]


def test_numbered_net_is_never_ground(tmp_path):
    # Yosys's own nets are named _0_, _1_ and on.
    text = (CASES / "register_small.v").read_text().replace("net1", "_0_")
    netlist = tmp_path / "numbered.v"
    netlist.write_text(text)
    result, target = convert(None, tmp_path, netlist=netlist)
    assert result.returncode == 0, result.stderr
    found = instances(target)
    assert found["Xinput1"][5] == "n_0"
    assert found["Xcode_0__DFF_PN0"][1] == "n_0"
    assert all("0" not in pins[:-1] for pins in found.values())


def test_two_nets_of_one_spice_name_fail(tmp_path):
    text = (CASES / "register_small.v").read_text().replace("net1", "_2_").replace("net2", "n_2")
    netlist = tmp_path / "clash.v"
    netlist.write_text(text)
    result, target = convert(None, tmp_path, netlist=netlist)
    assert result.returncode == 1
    assert "would both be n_2" in result.stderr
    assert not target.exists()


def test_physical_cells_left_out_and_logic_kept(tmp_path):
    result, target = convert("register_small.v", tmp_path)
    assert set(instances(target)) == {"Xinput1", "Xinput2", "Xoutput3", "Xoutput4",
                                      "Xcode_0__DFF_PN0", "Xcode_1__DFF_PN0"}
    assert "6 cells" in result.stdout


def test_header_names_generator_module_and_every_source(tmp_path):
    _, target = convert("register_small.v", tmp_path)
    header = [line for line in target.read_text().splitlines() if line.startswith("*")]
    text = "\n".join(header)
    assert "Generated file" in text
    assert "logic/netlist_to_spice.py" in text
    assert "Gate-level small_register" in header[1]
    sources = [line for line in header if line.startswith("* RTL ")]
    assert sources == [f"* RTL {rtl} sha256 {hashlib.sha256(rtl.read_bytes()).hexdigest()}"
                       for rtl in RTL]


def test_missing_source_fails(tmp_path):
    (tmp_path / "register.spice").write_text("* older netlist\n")
    target = tmp_path / "register.spice"
    result = subprocess.run([sys.executable, SCRIPT, CASES / "register_small.v", target,
                             "--ports", PORTS, "--cells", CASES / "register_cells.spice",
                             "--rtl", RTL[0], tmp_path / "absent.sv"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "absent.sv" in result.stderr
    assert not target.exists()


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "register.spice").write_text("* older netlist\n")
    result, target = convert("register_garbled.v", tmp_path)
    assert result.returncode == 1
    assert "line 22" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("ports", [
    "clock reset_n gain1 gain0 code1",
    "clock reset_n gain1 gain0 code1 code0 code0",
    "clock reset_n gain1 gain0 code1 code2",
])
def test_ports_that_differ_from_the_module_fail(tmp_path, ports):
    result, target = convert("register_small.v", tmp_path, ports=ports)
    assert result.returncode == 1
    assert "ports given" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__buf_2 output4", "sky130_fd_sc_hd__buf_8 output4", "not in the library"),
    ("    .Q_N(),\n", "", "has pins"),
    (".A(gain[1])", ".A(gain[2])", "outside its range"),
    (".A(gain[1])", ".A(spare)", "not declared"),
    (".A(gain[1])", ".A(1'b0)", "constants"),
    ("endmodule", " assign code[1] = net2;\nendmodule", "assign"),
])
def test_unreadable_instance_fails(tmp_path, old, new, message):
    text = (CASES / "register_small.v").read_text()
    assert old in text
    netlist = tmp_path / "changed.v"
    netlist.write_text(text.replace(old, new, 1))
    result, target = convert(None, tmp_path, netlist=netlist)
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()


# ----------------------------------------------------------------------
# Committed stage control netlist
# ----------------------------------------------------------------------

def test_committed_netlist_is_from_the_present_rtl():
    lines = (ROOT / "cells" / "stage_control.spice").read_text().splitlines()
    for rtl in RTL:
        digest = hashlib.sha256(rtl.read_bytes()).hexdigest()
        source = f"* RTL logic/{rtl.name} sha256 {digest}"
        assert source in lines, f"cells/stage_control.spice is older than {rtl.name}: make register"
    assert STAGE_CONTROL_PORTS in lines


def test_every_stage_control_cell_is_simulated_from_its_extracted_layout():
    text = (ROOT / "cells" / "stage_control.spice").read_text()
    used = {line.split()[-1] for line in text.splitlines() if line.startswith("X")}
    configuration = tomllib.loads((ROOT / "signoff" / "finegain.toml").read_text())
    listed = {cell["name"] for cell in configuration.get("cell", [])
              if cell.get("parasitics") == "c"}
    assert used and used <= listed, f"no [[cell]] entry for {sorted(used - listed)}"
