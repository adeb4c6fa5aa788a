import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import bench_post
from bench_post import ANY_FIGURE

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vddl_min"
POST = ROOT / "benches" / "vddl_min.py"
CONVERTERS = ["lcmlc_x1", "lcmlc_x4", "cmlc_x1"]
FIGURE = re.compile(r"(?m)^(\w+)_v = (\S+)$")
# the lowest passing value of each converter in scan.txt; cmlc_x1 passes again at 0.16 V below a fail
SCAN_LOWEST = {"lcmlc_x1": "0.20", "lcmlc_x4": "0.22", "cmlc_x1": "0.18"}
ONE_STEP_UP = {"lcmlc_x1": "0.21", "lcmlc_x4": "0.23", "cmlc_x1": "0.19"}


def run_post(tmp_path, text=None, log=None, converters=CONVERTERS):
    """Run the post script on levels text, beside a clean log of the deck unless log gives another."""
    if text is not None:
        (tmp_path / "vddl_min.txt").write_text(text)
    if log is None:
        log = (CASES / "run_log.txt").read_text()
    if log:
        (tmp_path / "run.log").write_text(log)
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, str(POST), *converters], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def scan():
    return (CASES / "scan.txt").read_text()


def row_index(lines, vddl):
    matches = [index for index, line in enumerate(lines)
               if index > 1 and round(float(line.split()[0]) * 1000) == round(float(vddl) * 1000)]
    assert len(matches) == 1, f"no single row at {vddl} V in the case"
    return matches[0]


def with_row(text, vddl, words):
    """text with the numbers of the row at vddl replaced by words."""
    lines = text.splitlines()
    index = row_index(lines, vddl)
    lines[index] = f"{lines[index].split()[0]} {words}"
    return "\n".join(lines) + "\n"


def with_levels(text, vddl, converter, low, high):
    """text with one converter's two levels at vddl replaced."""
    lines = text.splitlines()
    row = lines[row_index(lines, vddl)].split()[1:]
    column = 2 * CONVERTERS.index(converter)
    row[column:column + 2] = [low, high]
    return with_row(text, vddl, " ".join(row))


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(FIGURE.findall(result.stdout))
    assert len(ANY_FIGURE.findall(result.stdout)) == len(found) == len(CONVERTERS)
    return found


def test_lowest_vddl_of_each_converter(tmp_path):
    result = run_post(tmp_path, scan())
    assert figures(result) == SCAN_LOWEST
    # the curves are printed, one line per grid value and converter
    assert len(re.findall(r"(?m)^\s+0\.\d\d\s.*\s(pass|fail)$", result.stdout)) == 11 * len(CONVERTERS)


def test_rows_in_either_order(tmp_path):
    lines = scan().splitlines()
    ascending = "\n".join(lines[:2] + lines[:1:-1]) + "\n"
    assert figures(run_post(tmp_path, ascending)) == SCAN_LOWEST


# each converter's levels at its lowest passing value, either side of the 2% limits (0.024 V and 1.176 V)
@pytest.mark.parametrize("converter", CONVERTERS)
@pytest.mark.parametrize("low, high, passes", [
    ("0.0239", "1.19", True),
    ("0.0241", "1.19", False),
    ("0.0012", "1.1761", True),
    ("0.0012", "1.1759", False),
])
def test_levels_just_either_side_of_the_limits(tmp_path, converter, low, high, passes):
    text = with_levels(scan(), SCAN_LOWEST[converter], converter, low, high)
    found = figures(run_post(tmp_path, text))
    assert found == SCAN_LOWEST | {converter: SCAN_LOWEST[converter] if passes else ONE_STEP_UP[converter]}


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: with_levels(text, "0.25", "lcmlc_x4", "0.0012", "1.1759"),
                 "lcmlc_x4: the top of the scan, 0.25 V, fails", id="top_fails"),
    pytest.param(lambda text: re.sub(r"(?m)^(0\.\d+ \S+ \S+ \S+ \S+) \S+ \S+$", r"\1 1.19996 1.19997", text),
                 "cmlc_x1: the top of the scan, 0.25 V, fails", id="none_pass"),
    pytest.param(lambda text: with_levels(with_levels(text, "0.17", "cmlc_x1", "3.4e-07", "1.19996"),
                                          "0.15", "cmlc_x1", "3.4e-07", "1.19996"),
                 "cmlc_x1: every value passes down to the bottom of the scan, 0.15 V", id="bottom_passes"),
    pytest.param(lambda text: with_levels(text, "0.22", "cmlc_x1", "3.4e-07", "1.19x96"),
                 "line 6: not a number", id="garbled"),
    pytest.param(lambda text: with_row(text, "0.22", "3.1e-07 1.19997 2.7e-07 1.19998 3.4e-07"),
                 "line 6: expected 7 numbers", id="short_line"),
    pytest.param(lambda text: with_levels(text, "0.22", "lcmlc_x4", "nan", "1.19998"),
                 "line 6: not a finite number", id="not_a_number"),
    pytest.param(lambda text: re.sub(r"(?m)^0\.22 .*\n", "", text),
                 "10 values for a grid of 11; missing [220]", id="missing_value"),
    pytest.param(lambda text: text + "0.255 3.1e-07 1.19997 2.7e-07 1.19998 3.4e-07 1.19996\n",
                 "off the grid [255]", id="off_grid"),
    pytest.param(lambda text: text + "0.22 3.1e-07 1.19997 2.7e-07 1.19998 3.4e-07 1.19996\n",
                 "0.22 V appears twice", id="repeated_value"),
    pytest.param(lambda text: text.replace("grid_mv 150 250 10", "grid_mv 150 250 20"),
                 "10 mV steps", id="coarse_grid"),
    pytest.param(lambda text: text.replace("lcmlc_x4_z_low_v lcmlc_x4_z_high_v cmlc_x1_z_low_v cmlc_x1_z_high_v",
                                           "cmlc_x1_z_low_v cmlc_x1_z_high_v lcmlc_x4_z_low_v lcmlc_x4_z_high_v"),
                 "line 2: expected the columns", id="columns_swapped"),
    pytest.param(lambda text: text.replace(" cmlc_x1_z_low_v cmlc_x1_z_high_v", ""),
                 "line 2: expected the columns", id="columns_missing"),
    pytest.param(lambda text: "", "has no grid and column lines", id="empty"),
    pytest.param(None, "vddl_min.txt is missing", id="missing"),
])
def test_bad_scan_prints_no_figure(tmp_path, change, message):
    result = run_post(tmp_path, change(scan()) if change else None)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


@pytest.mark.parametrize("converters, message", [
    ([], "name the converters"),
    (["lcmlc_x1", "lcmlc_x1", "cmlc_x1"], "a converter is named twice"),
    (["lcmlc_x1", "cmlc_x1"], "line 2: expected the columns"),
])
def test_converters_must_match_the_scan(tmp_path, converters, message):
    result = run_post(tmp_path, scan(), converters=converters)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


# the levels are read only from a run whose log shows every operating point converged
@pytest.mark.parametrize("fallback, message", [
    (True, "source stepping failed / Note: Transient op started"),
    (False, "run.log is missing, so ngspice wrote no log"),
])
def test_bad_log_prints_no_figure(tmp_path, fallback, message):
    log = bench_post.with_fallback((CASES / "run_log.txt").read_text()) if fallback else ""
    result = run_post(tmp_path, scan(), log)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


# the bench's levels at VDDL = 0.20 V against a second deck at the tt corner on the schematic.
# The second deck drives A from a pwl source, runs in batch mode with a ten times finer time step
# and reads Z with .meas, so that it shares neither the control loop nor alterparam with the bench.

COMPARED_VDDL = 0.20

SECOND_DECK = """* Z levels of the converters at one VDDL, written apart from the bench
.lib {models} mos_tt
{includes}
.temp 27

vsupply vdd 0 1.2
vlow vddl 0 {vddl}
vin a 0 pwl(0 0 1n {vddl} 500n {vddl} 501n 0 1000n 0 1001n {vddl} 1500n {vddl} 1501n 0 2000n 0
+ 2001n {vddl} 2500n {vddl} 2501n 0 3000n 0)
{converters}
.tran 0.1n 3u 0 0.1n
{measures}
.end
"""

SECOND_CONVERTER = """xconverter_{name} a z_{name} vdd vddl 0 cordial_{name}
cload_{name} z_{name} 0 100f
"""

SECOND_MEASURES = """.meas tran {name}_high_second find v(z_{name}) at=1.4u
.meas tran {name}_low_second find v(z_{name}) at=1.9u
.meas tran {name}_high_third find v(z_{name}) at=2.4u
.meas tran {name}_low_third find v(z_{name}) at=2.9u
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


# Stand-ins whose Z is set by A and by time, each with its own levels, so that a column written
# for the wrong converter or level shows. lcmlc_x4 reads worse in the second period and cmlc_x1 in
# the third, so the deck must keep the worse reading in either order.
STAND_IN = """.subckt cordial_{name} A Z VDD VDDL VSS
Bz Z VSS V = V(A) > V(VDDL) / 2 ? {high} : {low}
.ends
"""
STAND_IN_LEVELS = {
    "lcmlc_x1": ("0", "1.2", 0.0, 1.2),
    "lcmlc_x4": ("(time > 2u ? 0.03 : 0)", "(time > 2u ? 1.2 : 1.15)", 0.03, 1.15),
    "cmlc_x1": ("(time > 2u ? 0 : 0.04)", "(time > 2u ? 1.14 : 1.2)", 0.04, 1.14),
}


def narrowed_bench(millivolts):
    """The bench's title and body with its scan cut to millivolts and the grid value above it."""
    title, body = (ROOT / "benches" / "vddl_min.sp").read_text().split("\n", 1)
    narrowed, tops = re.subn(r"(?m)^let top = \d+$", f"let top = {millivolts + 10}", body)
    narrowed, bottoms = re.subn(r"(?m)^let bottom = \d+$", f"let bottom = {millivolts}", narrowed)
    assert tops == bottoms == 1, "the bench no longer sets its scan with 'let top' and 'let bottom'"
    return title, narrowed


def test_bench_columns_follow_each_converter(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    cells = "".join(STAND_IN.format(name=name, low=low, high=high)
                    for name, (low, high, _, _) in STAND_IN_LEVELS.items())
    title, narrowed = narrowed_bench(200)
    (tmp_path / "bench.sp").write_text(f"{title}\n.param vdd=1.2\n{cells}{narrowed}")
    ngspice(tmp_path, "bench.sp")
    scans = post_module().read_levels(tmp_path / "vddl_min.txt", CONVERTERS)
    for converter, (_, _, low, high) in STAND_IN_LEVELS.items():
        for millivolts in (200, 210):
            assert scans[converter][millivolts] == pytest.approx((low, high), abs=1e-6), converter


def test_bench_levels_agree_with_second_deck(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    kit_init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    (tmp_path / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")

    # the kit's devices are subcircuits, so the schematic's M cards become X cards, as signoff does
    includes = ""
    for converter in CONVERTERS:
        schematic = (ROOT / "cells" / f"cordial_{converter}.cdl").read_text()
        (tmp_path / f"{converter}.spice").write_text(re.sub(r"(?m)^M", "XM", schematic))
        includes += f".include {converter}.spice\n"

    # the bench on two grid values only, with what signoff puts around it
    millivolts = round(COMPARED_VDDL * 1000)
    title, narrowed = narrowed_bench(millivolts)
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    header = f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2\n{includes}"
    (tmp_path / "bench.sp").write_text(f"{title}\n{header}{narrowed}")
    ngspice(tmp_path, "bench.sp")
    bench = post_module().read_levels(tmp_path / "vddl_min.txt", CONVERTERS)

    (tmp_path / "second.sp").write_text(SECOND_DECK.format(
        models=models, includes=includes, vddl=COMPARED_VDDL,
        converters="".join(SECOND_CONVERTER.format(name=converter) for converter in CONVERTERS),
        measures="".join(SECOND_MEASURES.format(name=converter) for converter in CONVERTERS)))
    log = ngspice(tmp_path, "second.sp")
    second = {name: float(value) for name, value in
              re.findall(r"(?m)^(\w+_(?:high|low)_(?:second|third))\s*=\s*(\S+)", log)}
    assert len(second) == 4 * len(CONVERTERS), log[-2000:]

    for converter in CONVERTERS:
        bench_low, bench_high = bench[converter][millivolts]
        low = max(second[f"{converter}_low_second"], second[f"{converter}_low_third"])
        high = min(second[f"{converter}_high_second"], second[f"{converter}_high_third"])
        assert bench_low == pytest.approx(low, abs=3e-3), converter
        assert bench_high == pytest.approx(high, abs=3e-3), converter
