import re
import subprocess
import sys
from pathlib import Path

import pytest

import cell_table
import converter
import swing_decks

ROOT = Path(__file__).resolve().parents[1]
CONVERTERS = cell_table.names("converter")
DEVICE = re.compile(r"(?m)^(M\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) m=(\d+)$")


def devices(name):
    return {match[1]: match.groups()[1:] for match in DEVICE.finditer(converter.netlist(name))}


@pytest.mark.parametrize("name", CONVERTERS)
def test_committed_cdl_is_the_generator_netlist(name):
    assert (ROOT / "cells" / f"{name}.cdl").read_text() == converter.netlist(name)


def test_cdl_command_writes_the_netlists(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "layout" / "converter.py"), "--cdl", str(tmp_path), *CONVERTERS],
                   check=True, capture_output=True)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{name}.cdl" for name in CONVERTERS)
    for name in CONVERTERS:
        assert (tmp_path / f"{name}.cdl").read_text() == converter.netlist(name)


def test_cdl_command_refuses_an_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "converter.py"), "--cdl", str(tmp_path),
                             "cordial_lcmlc_x2"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())


def test_netlists_hold_each_variant_topology():
    x1, x4, cmlc = (devices(name) for name in ("cordial_lcmlc_x1", "cordial_lcmlc_x4", "cordial_cmlc_x1"))
    assert len(x1) == 14
    assert x1["MP1C"][:4] == ("B", "A", "N1", "VDD")
    assert x1["MP3C"][:3] == ("Z", "BN", "N3")

    assert {name: x4[name][-1] for name in ("MN2", "MP2", "MP2C", "MN1")} == {"MN2": "4", "MP2": "4",
                                                                              "MP2C": "4", "MN1": "1"}
    assert {name for name in x4 if name.startswith(("MP3", "MN3"))} == {
        f"{device}_{finger}" for device in ("MP3", "MP3C", "MN3", "MN3C") for finger in (1, 2)}

    assert "MP1C" not in cmlc and "MP2C" not in cmlc
    assert cmlc["MP1_3"][:3] == ("B", "B", "N1_2")
    assert cmlc["MP2"][:3] == ("BN", "B", "VDD")
    assert cmlc["MP3"][:3] == ("Z", "BN", "VDD")
    assert cmlc["MN3"][:3] == ("Z", "BN", "VSS")


def test_committed_swing_decks_are_what_the_writer_writes():
    written = swing_decks.decks(CONVERTERS)
    assert sorted(path.name for path in (ROOT / "benches").glob("swing*.sp")) == sorted(written)
    for name, text in written.items():
        assert (ROOT / "benches" / name).read_text() == text, name
