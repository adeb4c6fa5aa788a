import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import check_vddl_nets  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vddl_nets"
PORTS = ["d[0]", "d[1]", "load"]


def run(name, capsys, ports=PORTS):
    status = check_vddl_nets.main([str(CASES / name), *ports])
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


def test_unknown_port_fails(capsys):
    status, out = run("clean.v", capsys, PORTS + ["en"])
    assert status == 1
    assert "port en is not a port of cordial_counter" in out


# a block that takes d[1] through two converters, so each converter's own input counts
def test_second_converter_on_a_port_passes(capsys):
    status, out = run("two_d1.v", capsys)
    assert status == 0
    assert "5 converters" in out


MISSED = pytest.mark.xfail(strict=True, reason="listed miss: the check asks only that each VDDL net reach some converter")


@MISSED
@pytest.mark.parametrize("name", ["two_d1_a_low.v", "two_d1_a_high.v"])
def test_converter_input_tied_to_a_constant_fails(name, capsys):
    status, out = run(name, capsys)
    assert status == 1
    assert "lc_d1" in out


@MISSED
def test_converter_input_on_another_port_fails(capsys):
    status, out = run("two_d1_a_from_d0.v", capsys)
    assert status == 1
    assert "lc_d1" in out
