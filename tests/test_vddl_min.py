import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import bench_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vddl_min"
POST = ROOT / "benches" / "vddl_min.py"
FIGURE = re.compile(r"^lcmlc_x1_v = (\S+)$", re.MULTILINE)
# what signoff takes for a figure in a post script's output
ANY_FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=", re.MULTILINE)


def run_post(tmp_path, case=None, log=None):
    """Run the post script on a levels case, beside a clean log of the deck unless log gives another."""
    if case:
        shutil.copy(CASES / case, tmp_path / "vddl_min.txt")
    if log is None:
        log = (CASES / "run_log.txt").read_text()
    if log:
        (tmp_path / "run.log").write_text(log)
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("case, lowest", [
    ("low_just_failing.txt", "0.21"),
    ("low_just_passing.txt", "0.20"),
    ("high_just_failing.txt", "0.21"),
    ("high_just_passing.txt", "0.20"),
    ("pass_below_fail_descending.txt", "0.19"),
    ("pass_below_fail_ascending.txt", "0.19"),
])
def test_lowest_vddl(tmp_path, case, lowest):
    result = run_post(tmp_path, case)
    assert result.returncode == 0, result.stderr
    assert FIGURE.findall(result.stdout) == [lowest]
    assert len(ANY_FIGURE.findall(result.stdout)) == 1

    # the curve is printed, one line per grid value
    assert len(re.findall(r"(?m)^\s+0\.\d\d\s.*\s(pass|fail)$", result.stdout)) == 11


@pytest.mark.parametrize("case, message", [
    ("top_fails.txt", "top of the scan, 0.25 V, fails"),
    ("none_pass.txt", "top of the scan, 0.25 V, fails"),
    ("bottom_passes.txt", "lies below it"),
    ("garbled.txt", "line 6: not a number"),
    ("short_line.txt", "line 6: expected 3 numbers"),
    ("not_a_number.txt", "line 6: not a finite number"),
    ("missing_value.txt", "10 values for a grid of 11; missing [220]"),
    ("off_grid.txt", "off the grid [255]"),
    ("repeated_value.txt", "0.22 V appears twice"),
    ("coarse_grid.txt", "10 mV steps"),
    (None, "vddl_min.txt is missing"),
])
def test_bad_scan_prints_no_figure(tmp_path, case, message):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "lcmlc_x1_v" not in result.stdout


# the levels are read only from a run whose log shows every operating point converged
@pytest.mark.parametrize("fallback, message", [
    (True, "source stepping failed / Note: Transient op started"),
    (False, "run.log is missing, so ngspice wrote no log"),
])
def test_bad_log_prints_no_figure(tmp_path, fallback, message):
    log = bench_post.with_fallback((CASES / "run_log.txt").read_text()) if fallback else ""
    result = run_post(tmp_path, "low_just_passing.txt", log)
    assert result.returncode != 0
    assert message in result.stderr
    assert "lcmlc_x1_v" not in result.stdout


# the bench's levels at VDDL = 0.20 V against a second deck at the tt corner on the schematic.
# The second deck drives A from a pwl source, runs in batch mode with a ten times finer time step
# and reads Z with .meas, so that it shares neither the control loop nor alterparam with the bench.

COMPARED_VDDL = 0.20

SECOND_DECK = """* Z levels of cordial_lcmlc_x1 at one VDDL, written apart from the bench
.lib {models} mos_tt
.include lcmlc_x1.spice
.temp 27

vsupply vdd 0 1.2
vlow vddl 0 {vddl}
vin a 0 pwl(0 0 1n {vddl} 500n {vddl} 501n 0 1000n 0 1001n {vddl} 1500n {vddl} 1501n 0 2000n 0
+ 2001n {vddl} 2500n {vddl} 2501n 0 3000n 0)
xconverter a z vdd vddl 0 cordial_lcmlc_x1
cload z 0 100f

.tran 0.1n 3u 0 0.1n
.meas tran high_second find v(z) at=1.4u
.meas tran low_second find v(z) at=1.9u
.meas tran high_third find v(z) at=2.4u
.meas tran low_third find v(z) at=2.9u
.end
"""


def post_module():
    spec = importlib.util.spec_from_file_location("cordial_vddl_min", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not re.search(r"(?m)^\s*(Error|error:)", result.stdout + result.stderr), result.stdout[-2000:]
    return result.stdout


def test_bench_levels_agree_with_second_deck(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    kit_init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    (tmp_path / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")

    # the kit's devices are subcircuits, so the schematic's M cards become X cards, as signoff does
    schematic = (ROOT / "cells" / "cordial_lcmlc_x1.cdl").read_text()
    (tmp_path / "lcmlc_x1.spice").write_text(re.sub(r"(?m)^M", "XM", schematic))

    # the bench on two grid values only, with what signoff puts around it
    millivolts = round(COMPARED_VDDL * 1000)
    title, body = (ROOT / "benches" / "vddl_min.sp").read_text().split("\n", 1)
    narrowed, tops = re.subn(r"(?m)^let top = \d+$", f"let top = {millivolts + 10}", body)
    narrowed, bottoms = re.subn(r"(?m)^let bottom = \d+$", f"let bottom = {millivolts}", narrowed)
    assert tops == bottoms == 1, "the bench no longer sets its scan with 'let top' and 'let bottom'"
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    header = f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2\n.include lcmlc_x1.spice\n"
    (tmp_path / "bench.sp").write_text(f"{title}\n{header}{narrowed}")
    ngspice(tmp_path, "bench.sp")
    bench_low, bench_high = post_module().read_levels(tmp_path / "vddl_min.txt")[millivolts]

    (tmp_path / "second.sp").write_text(SECOND_DECK.format(models=models, vddl=COMPARED_VDDL))
    log = ngspice(tmp_path, "second.sp")
    second = {name: float(value) for name, value in
              re.findall(r"(?m)^((?:high|low)_(?:second|third))\s*=\s*(\S+)", log)}
    assert len(second) == 4, log[-2000:]

    assert bench_low == pytest.approx(max(second["low_second"], second["low_third"]), abs=3e-3)
    assert bench_high == pytest.approx(min(second["high_second"], second["high_third"]), abs=3e-3)
