import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# known elements in place of the extracted cells: 62.48 aF on the filler's track, and on the
# tap's 1 fF with 1 Tohm to VSS, which at 0.40 V leaks 0.4 pA
STAND_INS = """
.param vdd=1.2 vddl=0.4
.subckt cordial_fill_vddl_1 VDD VDDL VSS
C1 VDDL VSS 62.48a
.ends
.subckt cordial_tap_vddl VDD VDDL VSS
C1 VDDL VSS 1f
R1 VDDL VSS 1e12
.ends
"""


def run_bench(tmp_path, stand_ins):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / "rowcell.sp").read_text()
    title, rest = deck.split("\n", 1)
    rest = rest.replace("\n.end\n", "\n" + stand_ins + "\n.end\n")
    (tmp_path / "bench.sp").write_text(title + "\n" + rest)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def test_track_capacitance_and_leak_match_hand_values(tmp_path):
    result, figures = run_bench(tmp_path, STAND_INS)
    assert result.returncode == 0, result.stdout + result.stderr

    # Q = C V over the ramp, less the resistor's charge on the tap (0.4 pA for under 45 ns)
    assert figures["fill_vddl_cap_ff"] == pytest.approx(0.06248, rel=0.01)
    assert figures["tap_vddl_cap_ff"] == pytest.approx(1.0, rel=0.01)
    assert figures["fill_vddl_leak_pa"] == pytest.approx(0.0, abs=1e-3)
    assert figures["tap_vddl_leak_pa"] == pytest.approx(0.4, rel=0.01)


def test_missing_cell_fails(tmp_path):
    result, figures = run_bench(tmp_path, STAND_INS.split(".subckt cordial_tap_vddl")[0])
    assert result.returncode != 0 or "tap_vddl_cap_ff" not in figures
