import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import bench_post
from bench_post import ANY_FIGURE, with_value

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "powerdown"
POST = ROOT / "benches" / "powerdown.py"
SUM = re.compile(r"(?m)^the currents into the cell sum to (\S+) pA$")


def run_post(folder, text=None):
    return bench_post.run_post(POST, folder, text)


# post script

def test_recorded_run_sums_to_zero(tmp_path):
    # the schematic at tt and 27 C: 177.800 - 0.212 - 6.193 - 171.395 pA
    result = run_post(tmp_path, (CASES / "run_log.txt").read_text())
    assert result.returncode == 0, result.stderr
    assert not ANY_FIGURE.search(result.stdout)
    assert abs(float(SUM.search(result.stdout)[1])) < 1e-3


# the tolerance is 0.01 pA plus 1e-6 of the VDD current, 0.0102 pA
@pytest.mark.parametrize("ivss, passes", [
    ("-1.713852553e+02", True), ("-1.713850553e+02", False),
    ("-1.714054553e+02", True), ("-1.714056553e+02", False),
])
def test_vss_current_either_side_of_the_tolerance(tmp_path, ivss, passes):
    result = run_post(tmp_path, with_value((CASES / "run_log.txt").read_text(), "lcmlc_x1_ivss_pa", ivss))
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert "VDDL absent: the currents into the cell" in result.stderr
        assert not SUM.search(result.stdout)


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: (CASES / "fallback_log.txt").read_text(),
                 "Warning: source stepping failed / Note: Transient op started", id="fallback"),
    pytest.param(lambda text: re.sub(r"(?m)^lcmlc_x1_ia_pa = .*\n", "", text),
                 "no line 'lcmlc_x1_ia_pa = number'", id="no_a"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_ivss_pa", "-1.71.3953553e+02"), "not a number",
                 id="garbled"),
    pytest.param(None, "is missing", id="missing"),
])
def test_bad_output_is_refused(tmp_path, change, message):
    text = change((CASES / "run_log.txt").read_text()) if change else None
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert not SUM.search(result.stdout)


# the deck

# a stand-in whose Z shows any voltage left on VDDL or A, and whose VDD draws 1 nA through 1.2 Gohm
STAND_IN = """
.param vdd=1.2 vddl=0.23
.subckt cordial_lcmlc_x1 A Z VDD VDDL VSS
Bz Z VSS V = 0.05 + V(VDDL) + 2 * V(A)
Rsupply VDD VSS 1.2G
Rlow VDDL VSS 1Meg
Rinput A VSS 1Meg
.ends
"""


def run_bench(tmp_path, stand_in):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches" / "powerdown.sp").read_text().split("\n", 1)
    (tmp_path / "bench.sp").write_text(f"{title}\n{stand_in}{body}")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=os.environ | {"OMP_NUM_THREADS": "1"})
    figures = dict(re.findall(r"(?m)^(lcmlc_x1_\w+) = (\S+)$", result.stdout))
    return result, {name: float(value) for name, value in figures.items()}


def test_stand_in_level_and_current_match_hand_values(tmp_path):
    result, figures = run_bench(tmp_path, STAND_IN)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {"lcmlc_x1_z_v": pytest.approx(0.05, abs=1e-9),
                       "lcmlc_x1_ivdd_pa": pytest.approx(1000, rel=1e-6),
                       "lcmlc_x1_ivddl_pa": pytest.approx(0, abs=1e-6),
                       "lcmlc_x1_ia_pa": pytest.approx(0, abs=1e-6),
                       "lcmlc_x1_ivss_pa": pytest.approx(-1000, rel=1e-6)}
    (tmp_path / "run.log").write_text(result.stdout)
    post = run_post(tmp_path)
    assert post.returncode == 0, post.stderr
    assert abs(float(SUM.search(post.stdout)[1])) < 1e-3


def test_missing_cell_prints_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, ".param vdd=1.2 vddl=0.23\n")
    assert result.returncode != 0
    assert not figures
