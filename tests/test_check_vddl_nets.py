import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import check_vddl_nets  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vddl_nets"


def run(name, capsys, rtl="clean_rtl.v"):
    status = check_vddl_nets.main([str(CASES / name), "--rtl", str(CASES / rtl)])
    return status, capsys.readouterr().out


def test_clean_netlist_passes(capsys):
    status, out = run("clean.v", capsys)
    assert status == 0
    assert "PASS" in out and "3 ports and 1 ties" in out


def test_kit_buffer_on_vddl_net_fails(capsys):
    status, out = run("kit_buffer.v", capsys)
    assert status == 1
    assert "net d[0] reaches sg13g2_buf_1 pin A (instance input1)" in out
    assert "converter lc_d0 takes A from net net1" in out


def test_vddl_net_at_kit_gate_input_fails(capsys):
    status, out = run("kit_gate_input.v", capsys)
    assert status == 1
    assert "net d[1] reaches sg13g2_mux2_1 pin A0" in out


def test_missing_netlist_fails(capsys):
    status, out = run("missing.v", capsys)
    assert status == 1
    assert "no such netlist" in out


def test_cut_off_netlist_fails(capsys):
    status, out = run("unparsable.v", capsys)
    assert status == 1
    assert "cannot read" in out


# the ports come from the RTL's attribute, so a wider bus needs no second list
def test_ports_follow_the_rtl_width(capsys):
    status, out = run("wide.v", capsys, rtl="wide_rtl.v")
    assert status == 0
    assert "from 6 ports" in out and "6 converters" in out


def test_port_of_the_rtl_missing_from_the_netlist_fails(capsys):
    status, out = run("clean.v", capsys, rtl="extra_port_rtl.v")
    assert status == 1
    assert "port en is not a port of cordial_counter" in out


@pytest.mark.parametrize("rtl, says", [
    ("unmarked_rtl.v", "marks no input with (* cordial_supply"),
    ("marked_output_rtl.v", "marks output vddl_present as VDDL-domain"),
    ("garbled_rtl.v", "yosys cannot read the RTL of cordial_counter"),
    ("missing_rtl.v", "no such RTL file"),
])
def test_rtl_without_usable_ports_fails(rtl, says, capsys):
    status, out = run("clean.v", capsys, rtl=rtl)
    assert status == 1
    assert says in out


def test_yosys_missing_fails(capsys, monkeypatch):
    monkeypatch.setenv("PATH", "")
    status, out = run("clean.v", capsys)
    assert status == 1
    assert "yosys is not on PATH" in out


# a block that takes d[1] through two converters, so each converter's own input counts
def test_second_converter_on_a_port_passes(capsys):
    status, out = run("two_d1.v", capsys, rtl="two_d1_rtl.v")
    assert status == 0
    assert "5 converters" in out


@pytest.mark.parametrize("name, says", [
    ("two_d1_a_low.v", "converter lc_d1 ties A to the constant 1'b0"),
    ("two_d1_a_high.v", "converter lc_d1 ties A to the constant 1'b1"),
    ("two_d1_a_missing.v", "converter lc_d1 has no A connection"),
    ("two_d1_a_empty.v", "converter lc_d1 leaves A unconnected"),
])
def test_converter_input_without_a_net_fails(name, says, capsys):
    status, out = run(name, capsys, rtl="two_d1_rtl.v")
    assert status == 1
    assert says in out


def test_converter_input_on_another_port_fails(capsys):
    status, out = run("two_d1_a_from_d0.v", capsys, rtl="two_d1_rtl.v")
    assert status == 1
    assert "converter lc_d1 takes A from port d[0], where the RTL gives it port d[1]" in out


def test_converter_of_another_kind_fails(capsys):
    status, out = run("other_cell.v", capsys)
    assert status == 1
    assert "converter lc_d1 is a cordial_cmlc_x1, where the RTL has a cordial_lcmlc_x1" in out


def test_converter_not_in_the_rtl_fails(capsys):
    status, out = run("not_in_rtl.v", capsys)
    assert status == 1
    assert "converter lc_extra (cordial_lcmlc_x1) is not in the RTL" in out


def test_converter_of_the_rtl_missing_from_the_netlist_fails(capsys):
    status, out = run("clean.v", capsys, rtl="two_d1_rtl.v")
    assert status == 1
    assert "converter lc_d1_far of the RTL is not a converter in the netlist" in out


# the planted fault of the sign-off run, applied to a copy of the clean case
def test_planted_port_buffer_fails(tmp_path, capsys):
    netlist = tmp_path / "clean.v"
    shutil.copy(CASES / "clean.v", netlist)
    subprocess.run([sys.executable, str(ROOT / "tests/faults/vddl_port_buffer.py"), str(netlist)], check=True)
    status = check_vddl_nets.main([str(netlist), "--rtl", str(CASES / "clean_rtl.v")])
    out = capsys.readouterr().out
    assert status == 1
    assert "which is not a VDDL-domain pin" in out
