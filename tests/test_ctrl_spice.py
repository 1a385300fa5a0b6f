"""Routed decoder netlist to SPICE."""

import subprocess
import sys

import pytest
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_spice  # noqa: E402
from ctrl_spice import NetlistError  # noqa: E402

KIT = CASES / "ctrl_kit.spice"


def small_with(old, new, tmp_path):
    """The small netlist with one piece of text replaced, written to tmp_path."""
    text = (CASES / "ctrl_small.v").read_text()
    assert old in text
    path = tmp_path / "ctrl.v"
    path.write_text(text.replace(old, new))
    return path


def test_small_netlist_converts_exactly():
    text = ctrl_spice.convert(CASES / "ctrl_small.v", KIT, "tests/cases/ctrl_small.v")
    assert text == (CASES / "ctrl_small.spice").read_text()


def test_ports_keep_the_buffer_order():
    text = ctrl_spice.convert(CASES / "ctrl_small.v", KIT, "ctrl_small.v")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ctrl_spice.PORTS
    assert header.split()[-2:] == ["vdd", "vss"]


def test_pins_follow_the_kit_not_the_verilog():
    text = ctrl_spice.convert(CASES / "ctrl_small.v", KIT, "ctrl_small.v")
    line = next(line for line in text.splitlines() if line.startswith("x_08_"))
    assert line == "x_08_ mode0 mode1 vss vss vdd vdd pd_n sky130_fd_sc_hd__nand2b_1"


def test_supply_pin_on_a_signal_fails(tmp_path):
    path = small_with(".VPB(vdd),\n    .VNB(vss));", ".VPB(net1),\n    .VNB(vss));", tmp_path)
    with pytest.raises(NetlistError, match="VPB on net1, not vdd"):
        ctrl_spice.convert(path, KIT, "ctrl.v")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        ctrl_spice.convert(tmp_path / "absent.v", KIT, "absent.v")


def test_garbled_netlist_fails(tmp_path):
    path = small_with("endmodule", "", tmp_path)
    with pytest.raises(NetlistError, match="expected one module, found 0"):
        ctrl_spice.convert(path, KIT, "ctrl.v")
    path = small_with(".A(mode0),\n    .Y(quiet_n),", "mode0, quiet_n,", tmp_path)
    with pytest.raises(NetlistError, match="not by name"):
        ctrl_spice.convert(path, KIT, "ctrl.v")


def test_missing_port_fails(tmp_path):
    path = small_with("    trim6,\n", "", tmp_path)
    with pytest.raises(NetlistError, match="module ports are"):
        ctrl_spice.convert(path, KIT, "ctrl.v")


def test_joined_ports_fail(tmp_path):
    path = small_with("endmodule", " assign dac1 = trim1;\nendmodule", tmp_path)
    with pytest.raises(NetlistError, match="assignment joins two nets"):
        ctrl_spice.convert(path, KIT, "ctrl.v")


def test_cell_outside_the_kit_fails(tmp_path):
    path = small_with("sky130_fd_sc_hd__buf_4 _10_", "sky130_fd_sc_hd__buf_16 _10_", tmp_path)
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__buf_16 of instance _10_ has no subcircuit in the kit"):
        ctrl_spice.convert(path, KIT, "ctrl.v")


def test_command_reports_a_missing_netlist(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts/ctrl_spice.py"), str(tmp_path / "absent.v"), str(tmp_path / "out.spice"),
         "--kit", str(KIT)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "ctrl_spice: cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()
