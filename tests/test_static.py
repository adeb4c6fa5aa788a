import os
import re
import shutil
from pathlib import Path

import pytest

import bench_post
from bench_post import ANY_FIGURE, with_value

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "static"
POST = ROOT / "benches" / "static.py"
FIGURES = re.compile(r"(?m)^(lcmlc_x1_iref_na|mismatch_pct) = (\S+)$")
SUPPLIES = ["ivdd", "ivddl"]
STATES = ["alow", "ahigh"]
LEVELS = ["", "_top"]



def reading(text, name):
    return float(re.search(rf"(?m)^{name} = (\S+)$", text)[1])


def with_current(text, name, word):
    """The case with one current set to word in pA and the VSS current of its state moved by as much
    the other way, so that the cell's currents still sum to zero."""
    vss = re.sub(r"^lcmlc_x1_i[a-z]+_", "lcmlc_x1_ivss_", name)
    moved = reading(text, vss) - (float(word) - reading(text, name))
    return with_value(with_value(text, name, word), vss, f"{moved:.10e}")


def with_currents(text, currents):
    """The case with each named current of both methods set to (operating point, sweep) in pA."""
    for name, (point, sweep) in currents.items():
        text = with_current(text, f"lcmlc_x1_{name}_pa", point)
        text = with_current(text, f"lcmlc_x1_{name}_sweep_pa", sweep)
    return text


def run_post(folder, text=None):
    return bench_post.run_post(POST, folder, text)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert len(ANY_FIGURE.findall(result.stdout)) == 2
    return dict(FIGURES.findall(result.stdout))


def test_recorded_run_agrees(tmp_path):
    found = figures(run_post(tmp_path, (CASES / "run_log.txt").read_text()))
    assert found == {"lcmlc_x1_iref_na": "51.857", "mismatch_pct": "0"}


# one current 100 pA by the operating point, either side of the 5% limit by the sweep
@pytest.mark.parametrize("sweep, mismatch", [
    ("104.99", "4.99"),
    ("105.01", "5.01"),
    ("95.01", "4.99"),
    ("94.99", "5.01"),
])
def test_mismatch_either_side_of_five_percent(tmp_path, sweep, mismatch):
    text = with_currents((CASES / "run_log.txt").read_text(), {"ivdd_ahigh_top": ("100", sweep)})
    assert figures(run_post(tmp_path, text))["mismatch_pct"] == mismatch


# a 1 pA current, either side of the 0.1 pA floor
@pytest.mark.parametrize("sweep, mismatch", [
    ("1.09", "0"),
    ("0.91", "0"),
    ("1.11", "11"),
    ("0.89", "11"),
])
def test_floor_at_a_tenth_of_a_pa(tmp_path, sweep, mismatch):
    text = with_currents((CASES / "run_log.txt").read_text(), {"ivddl_alow": ("1", sweep)})
    assert figures(run_post(tmp_path, text))["mismatch_pct"] == mismatch


@pytest.mark.parametrize("first, second", [("103", "104"), ("104", "103")])
def test_largest_difference_in_either_order(tmp_path, first, second):
    text = with_currents((CASES / "run_log.txt").read_text(),
                         {"ivdd_alow": ("100", first), "ivddl_ahigh_top": ("100", second)})
    assert figures(run_post(tmp_path, text))["mismatch_pct"] == "4"


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: (CASES / "sweep_failed_log.txt").read_text(),
                 "run simulation(s) aborted", id="sweep_failed"),
    pytest.param(lambda text: (CASES / "truncated_log.txt").read_text(),
                 "no line 'lcmlc_x1_ivdd_alow_top_sweep_pa = number'", id="truncated"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_ivdd_ahigh_pa", "1.33.45e+02"),
                 "not a number", id="garbled"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_ia_ahigh_pa", "-6.91.7e-01"),
                 "lcmlc_x1_ia_ahigh_pa is not a number", id="garbled_a"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_ivddl_alow_sweep_pa", "-nan"),
                 "not finite", id="nan"),
    pytest.param(lambda text: text + text, "printed 2 times", id="repeated"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_vddl_top_sweep_v", "4.2000000000e-01"),
                 "not 0.20 V apart", id="sweep_short"),
    pytest.param(lambda text: with_value(with_value(text, "lcmlc_x1_vddl_sweep_v", "2.4e-01"),
                                         "lcmlc_x1_vddl_top_sweep_v", "4.4e-01"),
                 "the operating point is at 0.23 V and the DC sweep at 0.24 V", id="other_vddl"),
    pytest.param(lambda text: with_currents(text, {"ivddl_ahigh": ("0", "0.2")}),
                 "no percentage", id="zero_reference"),
    pytest.param(None, "is missing", id="missing"),
])
def test_bad_output_prints_no_figure(tmp_path, change, message):
    text = change((CASES / "run_log.txt").read_text()) if change else None
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


def test_fallback_log_is_refused_with_its_lines(tmp_path):
    result = run_post(tmp_path, (CASES / "fallback_log.txt").read_text())
    assert result.returncode != 0
    assert "Warning: source stepping failed" in result.stderr
    assert "Note: Transient op started" in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


# the tolerance is 0.01 pA plus 1e-6 of the largest current, the VSS current: 0.0619 pA with A low
# at the bottom of the span, and 3.6950 pA with A low at the top of the span by the sweep
@pytest.mark.parametrize("state, off, passes", [
    ("alow", 0.0617, True), ("alow", 0.0620, False), ("alow", -0.0617, True), ("alow", -0.0620, False),
    ("alow_top_sweep", 3.6945, True), ("alow_top_sweep", 3.6955, False),
    ("alow_top_sweep", -3.6945, True), ("alow_top_sweep", -3.6955, False),
])
def test_vss_current_either_side_of_the_sum_tolerance(tmp_path, state, off, passes):
    text = (CASES / "run_log.txt").read_text()
    others = sum(reading(text, f"lcmlc_x1_{terminal}_{state}_pa") for terminal in ("ivdd", "ivddl", "ia"))
    result = run_post(tmp_path, with_value(text, f"lcmlc_x1_ivss_{state}_pa", f"{off - others:.10e}"))
    if passes:
        figures(result)
    else:
        assert result.returncode != 0
        assert re.search(r"the currents into the cell \(.*\) sum to -?\d+\.\d+ pA, more than", result.stderr)
        assert not ANY_FIGURE.search(result.stdout)


def ngspice(folder, deck):
    return bench_post.run_ngspice(folder, deck)


def write_bench(folder, header):
    """The bench with its sweep, as signoff runs it: the header's lines ahead of the deck's body."""
    shutil.copy(ROOT / "benches" / "static_dc.sp", folder)
    title, body = (ROOT / "benches" / "static.sp").read_text().split("\n", 1)
    (folder / "bench.sp").write_text(f"{title}\n{header}{body}")


def run_bench(folder, header):
    write_bench(folder, header)
    ngspice(folder, "bench.sp")
    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+) = (\S+)$", (folder / "run.log").read_text() + result.stdout)}


# known currents in place of the converter. VDD draws 20 nA per volt of VDDL above A plus 5 pA per
# volt of VDDL, and VDDL draws 3 pA plus 4 pA per volt of A. A draws 1 nA per volt into its own
# source, which must not reach the VDDL current of either method.
STAND_IN = """
.param vdd=1.2 vddl=0.23
.subckt cordial_lcmlc_x1 A Z VDD VDDL VSS
Bvdd VDD VSS I = 2e-8 * (V(VDDL) - V(A)) + 5e-12 * V(VDDL)
Bvddl VDDL VSS I = 3e-12 + 4e-12 * V(A)
Rinput A VSS 1G
Rout Z VSS 1Meg
.ends
"""


def hand_currents_pa(vddl, a):
    return {"ivdd": (2e-8 * (vddl - a) + 5e-12 * vddl) * 1e12, "ivddl": (3e-12 + 4e-12 * a) * 1e12}


def test_stand_in_currents_match_hand_values(tmp_path):
    values = run_bench(tmp_path, STAND_IN)
    for level, vddl in zip(LEVELS, (0.23, 0.43)):
        for state, a in zip(STATES, (0, vddl)):
            for supply, current in hand_currents_pa(vddl, a).items():
                for method in ("", "_sweep"):
                    name = f"lcmlc_x1_{supply}_{state}{level}{method}_pa"
                    assert values[name] == pytest.approx(current, rel=1e-3), name
    assert values["lcmlc_x1_iref_na"] == pytest.approx(4.60115, rel=1e-4)
    assert values["mismatch_pct"] == 0


# the converter's schematic at tt and 27 C, with a VDDL of its own so that the test does not move
# with the corner's. With A low, the VDD current is the reference branch through MN1, so it must
# match MN1 alone, simulated in a second deck at the gate and drain voltages that the cell gives it.

COMPARED_VDDL = 0.20

NODES = """
.control
op
print v(xalow.b)
.endc
"""

LONE_DEVICE = """* MN1 of cordial_lcmlc_x1 alone
.lib {models} mos_tt
.temp 27
vdrain drain 0 {drain}
vgate gate 0 {gate}
{device}
.control
op
let drain_pa = -i(vdrain) * 1e12
print drain_pa
.endc
.end
"""


def kit_models(folder):
    """Write the kit's start-up file, with one thread and signoff's ten digits, into folder and return its
    MOS model library."""
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\nset numdgt=10\n")
    return kit / "models" / "cornerMOSlv.lib"


def test_schematic_methods_agree_and_match_mn1(tmp_path):
    models = kit_models(tmp_path)
    # the kit's devices are subcircuits, so the schematic's M cards become X cards, as signoff does
    schematic = re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "cordial_lcmlc_x1.cdl").read_text())
    (tmp_path / "lcmlc_x1.spice").write_text(schematic)
    header = (f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2 vddl={COMPARED_VDDL}\n"
              ".include lcmlc_x1.spice\n")
    values = run_bench(tmp_path, header + NODES)
    assert values["mismatch_pct"] < 5
    for supply in SUPPLIES:
        for state in STATES:
            for level in LEVELS:
                name = f"lcmlc_x1_{supply}_{state}{level}"
                assert values[f"{name}_sweep_pa"] == pytest.approx(values[f"{name}_pa"], rel=1e-3, abs=0.1)

    device = re.search(r"(?m)^XMN1 +\S+ +\S+ +\S+ +\S+ +(.*)$", schematic)
    assert device, "cells/cordial_lcmlc_x1.cdl has no MN1"
    drain = float(re.search(r"(?m)^v\(xalow\.b\) = (\S+)$", (tmp_path / "run.log").read_text())[1])
    lone = LONE_DEVICE.format(models=models, drain=drain, gate=COMPARED_VDDL,
                              device=f"XMN1 drain gate 0 0 {device[1]}")
    (tmp_path / "lone.sp").write_text(lone)
    mn1_pa = float(re.search(r"(?m)^drain_pa = (\S+)$", ngspice(tmp_path, "lone.sp"))[1])
    assert values["lcmlc_x1_iref_na"] * 1000 == pytest.approx(mn1_pa, rel=0.02)


# a stand-in with a node that only capacitors reach, on which ngspice 45 fails gmin and source
# stepping and falls back to its transient op

def test_node_without_dc_path_is_refused(tmp_path):
    models = kit_models(tmp_path)
    shutil.copy(ROOT / "tests" / "cases" / "settled" / "no_dc_path.spice", tmp_path)
    write_bench(tmp_path, f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2 vddl=0.21\n.include no_dc_path.spice\n")
    bench_post.run_ngspice_as_signoff(tmp_path, "bench.sp")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "source stepping failed" in result.stderr
    assert "Transient op started" in result.stderr
    assert not ANY_FIGURE.search(result.stdout)
