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
CONVERTERS = ["lcmlc_x1", "lcmlc_x4", "cmlc_x1"]
FIGURES = re.compile(r"(?m)^(\w+_iref_na|mismatch_pct) = (\S+)$")
SUPPLIES = ["ivdd", "ivddl"]
STATES = ["alow", "ahigh"]
LEVELS = ["", "_top"]

# run_log.txt is the log of benches/static.sp on the extracted cells at tt_27C, from
# signoff sim signoff/cordial.toml static --corner tt_27C, and truncated_log.txt its first 102 lines


def recorded():
    return (CASES / "run_log.txt").read_text()


def reading(text, name):
    return float(re.search(rf"(?m)^{name} = (\S+)$", text)[1])


def with_current(text, name, word):
    """The case with one current set to word in pA and the VSS current of its state moved by as much
    the other way, so that the cell's currents still sum to zero."""
    vss = re.sub(r"_i[a-z]+_", "_ivss_", name, count=1)
    moved = reading(text, vss) - (float(word) - reading(text, name))
    return with_value(with_value(text, name, word), vss, f"{moved:.10e}")


def with_currents(text, currents, converter="lcmlc_x1"):
    """The case with each named current of both methods set to (operating point, sweep) in pA."""
    for name, (point, sweep) in currents.items():
        text = with_current(text, f"{converter}_{name}_pa", point)
        text = with_current(text, f"{converter}_{name}_sweep_pa", sweep)
    return text


def run_post(folder, text=None, converters=CONVERTERS):
    return bench_post.run_post(POST, folder, text, converters)


def figures(result, converters=CONVERTERS):
    assert result.returncode == 0, result.stderr
    assert len(ANY_FIGURE.findall(result.stdout)) == len(converters) + 1
    return dict(FIGURES.findall(result.stdout))


def test_recorded_run_agrees(tmp_path):
    found = figures(run_post(tmp_path, recorded()))
    assert found == {"lcmlc_x1_iref_na": "51.7437", "lcmlc_x4_iref_na": "52.1822", "cmlc_x1_iref_na": "51.7396",
                     "mismatch_pct": "0"}


def test_one_converter_of_the_deck(tmp_path):
    found = figures(run_post(tmp_path, recorded(), ["cmlc_x1"]), ["cmlc_x1"])
    assert found == {"cmlc_x1_iref_na": "51.7396", "mismatch_pct": "0"}


# each converter's reference current is its own A-low VDD current at the bottom of the span
@pytest.mark.parametrize("converter", CONVERTERS)
def test_reference_current_is_the_converters_own(tmp_path, converter):
    text = with_current(recorded(), f"{converter}_ivdd_alow_pa", "60000")
    text = with_current(text, f"{converter}_ivdd_alow_sweep_pa", "60000")
    found = figures(run_post(tmp_path, text))
    assert found[f"{converter}_iref_na"] == "60"
    assert [name for name, value in found.items() if value == "60"] == [f"{converter}_iref_na"]


# one current 100 pA by the operating point, either side of the 5% limit by the sweep
@pytest.mark.parametrize("converter", CONVERTERS)
@pytest.mark.parametrize("sweep, mismatch", [
    ("104.99", "4.99"),
    ("105.01", "5.01"),
    ("95.01", "4.99"),
    ("94.99", "5.01"),
])
def test_mismatch_either_side_of_five_percent(tmp_path, converter, sweep, mismatch):
    text = with_currents(recorded(), {"ivdd_ahigh_top": ("100", sweep)}, converter)
    result = run_post(tmp_path, text)
    assert figures(result)["mismatch_pct"] == mismatch
    assert f"largest difference: {converter}, VDD, A high, VDDL 0.4 V" in result.stdout


# a 1 pA current, either side of the 0.1 pA floor
@pytest.mark.parametrize("converter", CONVERTERS)
@pytest.mark.parametrize("sweep, mismatch", [
    ("1.09", "0"),
    ("0.91", "0"),
    ("1.11", "11"),
    ("0.89", "11"),
])
def test_floor_at_a_tenth_of_a_pa(tmp_path, converter, sweep, mismatch):
    text = with_currents(recorded(), {"ivddl_alow": ("1", sweep)}, converter)
    assert figures(run_post(tmp_path, text))["mismatch_pct"] == mismatch


@pytest.mark.parametrize("first, second", [("103", "104"), ("104", "103")])
def test_largest_difference_in_either_order(tmp_path, first, second):
    text = with_currents(recorded(), {"ivdd_alow": ("100", first), "ivddl_ahigh_top": ("100", second)})
    assert figures(run_post(tmp_path, text))["mismatch_pct"] == "4"


# the larger difference on either converter, and in either order of the converters on the command line
@pytest.mark.parametrize("order", [CONVERTERS, CONVERTERS[::-1]])
@pytest.mark.parametrize("x4, cmlc, largest", [
    ("103", "104", "cmlc_x1, VDD, A low, VDDL 0.2 V"),
    ("104", "103", "lcmlc_x4, VDD, A low, VDDL 0.2 V"),
])
def test_largest_difference_over_converters(tmp_path, order, x4, cmlc, largest):
    text = with_currents(recorded(), {"ivdd_alow": ("100", x4)}, "lcmlc_x4")
    text = with_currents(text, {"ivdd_alow": ("100", cmlc)}, "cmlc_x1")
    result = run_post(tmp_path, text, order)
    assert figures(result)["mismatch_pct"] == "4"
    assert f"largest difference: {largest}\n" in result.stdout


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: (CASES / "sweep_failed_log.txt").read_text(),
                 "run simulation(s) aborted", id="sweep_failed"),
    pytest.param(lambda text: (CASES / "truncated_log.txt").read_text(),
                 "no line 'lcmlc_x4_ivdd_alow_top_sweep_pa = number'", id="truncated"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_ivdd_ahigh_pa", "1.33.45e+02"),
                 "not a number", id="garbled"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_ia_ahigh_pa", "-6.91.7e-01"),
                 "lcmlc_x1_ia_ahigh_pa is not a number", id="garbled_a"),
    pytest.param(lambda text: with_value(text, "lcmlc_x4_ivss_alow_top_pa", "-1.94.1e+06"),
                 "lcmlc_x4_ivss_alow_top_pa is not a number", id="garbled_x4"),
    pytest.param(lambda text: with_value(text, "cmlc_x1_ivdd_alow_pa", "5.17e+04pA"),
                 "cmlc_x1_ivdd_alow_pa is not a number", id="garbled_cmlc"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_ivddl_alow_sweep_pa", "-nan"),
                 "not finite", id="nan"),
    pytest.param(lambda text: with_value(text, "cmlc_x1_ivdd_ahigh_top_sweep_pa", "inf"),
                 "cmlc_x1_ivdd_ahigh_top_sweep_pa is not finite", id="infinite_cmlc"),
    pytest.param(lambda text: re.sub(r"(?m)^cmlc_x1_vddl_top_v = .*\n", "", text),
                 "no line 'cmlc_x1_vddl_top_v = number'", id="no_line_cmlc"),
    pytest.param(lambda text: text + text, "printed 2 times", id="repeated"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_vddl_top_sweep_v", "3.9000000000e-01"),
                 "lcmlc_x1: the DC sweep reads at 0.2 V and 0.39 V, which are not 0.20 V apart", id="sweep_short"),
    pytest.param(lambda text: with_value(text, "cmlc_x1_vddl_top_v", "4.1000000000e-01"),
                 "cmlc_x1: the operating point reads at 0.2 V and 0.41 V", id="span_long_cmlc"),
    pytest.param(lambda text: with_value(with_value(text, "lcmlc_x4_vddl_sweep_v", "2.1e-01"),
                                         "lcmlc_x4_vddl_top_sweep_v", "4.1e-01"),
                 "lcmlc_x4: at the bottom of the span the operating point is at 0.2 V and the DC sweep at 0.21 V",
                 id="other_vddl_x4"),
    pytest.param(lambda text: with_currents(text, {"ivddl_ahigh": ("0", "0.2")}),
                 "no percentage", id="zero_reference"),
    pytest.param(lambda text: with_currents(text, {"ivddl_ahigh": ("0", "0.2")}, "cmlc_x1"),
                 "no percentage", id="zero_reference_cmlc"),
    pytest.param(None, "is missing", id="missing"),
])
def test_bad_output_prints_no_figure(tmp_path, change, message):
    text = change(recorded()) if change else None
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


@pytest.mark.parametrize("converters, message", [
    pytest.param([], "name the converters that the deck holds", id="none"),
    pytest.param(["lcmlc_x1", "lcmlc_x2"], "no line 'lcmlc_x2_vddl_v = number'", id="not_in_the_deck"),
    pytest.param(["cmlc_x1", "lcmlc_x4", "cmlc_x1"], "a converter is named twice", id="twice"),
])
def test_bad_converter_list_prints_no_figure(tmp_path, converters, message):
    result = run_post(tmp_path, recorded(), converters)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


def test_fallback_log_is_refused_with_its_lines(tmp_path):
    result = run_post(tmp_path, (CASES / "fallback_log.txt").read_text())
    assert result.returncode != 0
    assert "Warning: source stepping failed" in result.stderr
    assert "Note: Transient op started" in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


# the tolerance is 0.01 pA plus 1e-6 of the largest current, the VSS current: 0.06176 pA for
# cordial_lcmlc_x1 with A low at the bottom of the span, 1.95104 pA for cordial_lcmlc_x4 with A low at the
# top of the span by the sweep, and 0.01053 pA for cordial_cmlc_x1 with A high at the bottom
@pytest.mark.parametrize("converter, state, off, passes", [
    ("lcmlc_x1", "alow", 0.0617, True), ("lcmlc_x1", "alow", 0.0619, False),
    ("lcmlc_x1", "alow", -0.0617, True), ("lcmlc_x1", "alow", -0.0619, False),
    ("lcmlc_x4", "alow_top_sweep", 1.9509, True), ("lcmlc_x4", "alow_top_sweep", 1.9512, False),
    ("lcmlc_x4", "alow_top_sweep", -1.9509, True), ("lcmlc_x4", "alow_top_sweep", -1.9512, False),
    ("cmlc_x1", "ahigh", 0.0105, True), ("cmlc_x1", "ahigh", 0.0106, False),
    ("cmlc_x1", "ahigh", -0.0105, True), ("cmlc_x1", "ahigh", -0.0106, False),
])
def test_vss_current_either_side_of_the_sum_tolerance(tmp_path, converter, state, off, passes):
    text = recorded()
    others = sum(reading(text, f"{converter}_{terminal}_{state}_pa") for terminal in ("ivdd", "ivddl", "ia"))
    result = run_post(tmp_path, with_value(text, f"{converter}_ivss_{state}_pa", f"{off - others:.10e}"))
    if passes:
        figures(result)
    else:
        assert result.returncode != 0
        assert re.search(rf"{converter}, .*: the currents into the cell \(.*\) sum to -?\d+\.\d+ pA, more than",
                         result.stderr)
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


# known currents in place of each converter. VDD draws 20 nA per volt of VDDL above A for each unit of
# the converter's scale plus 5 pA per volt of VDDL, and VDDL draws 3 pA plus 4 pA per volt of A. A
# draws 1 nA per volt into its own source, which must not reach the VDDL current of either method.
SCALES = {"lcmlc_x1": 1, "lcmlc_x4": 2, "cmlc_x1": 3}
STAND_IN = """
.subckt cordial_{converter} A Z VDD VDDL VSS
Bvdd VDD VSS I = {scale} * 2e-8 * (V(VDDL) - V(A)) + 5e-12 * V(VDDL)
Bvddl VDDL VSS I = 3e-12 + 4e-12 * V(A)
Rinput A VSS 1G
Rout Z VSS 1Meg
.ends
"""


def stand_ins():
    return ".param vdd=1.2 vddl=0.23\n" + "".join(
        STAND_IN.format(converter=converter, scale=scale) for converter, scale in SCALES.items())


def hand_currents_pa(scale, vddl, a):
    return {"ivdd": (scale * 2e-8 * (vddl - a) + 5e-12 * vddl) * 1e12, "ivddl": (3e-12 + 4e-12 * a) * 1e12}


def test_stand_in_currents_match_hand_values(tmp_path):
    # with ngspice's 6 digits the VSS current of 17 nA is printed to 0.1 pA, which the sum check refuses
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    values = run_bench(tmp_path, stand_ins())
    for converter, scale in SCALES.items():
        for level, vddl in zip(LEVELS, (0.23, 0.43)):
            for state, a in zip(STATES, (0, vddl)):
                for supply, current in hand_currents_pa(scale, vddl, a).items():
                    for method in ("", "_sweep"):
                        name = f"{converter}_{supply}_{state}{level}{method}_pa"
                        assert values[name] == pytest.approx(current, rel=1e-3), name
    assert values["lcmlc_x1_iref_na"] == pytest.approx(4.60115, rel=1e-4)
    assert values["lcmlc_x4_iref_na"] == pytest.approx(9.20115, rel=1e-4)
    assert values["cmlc_x1_iref_na"] == pytest.approx(13.80115, rel=1e-4)
    assert values["mismatch_pct"] == 0


# the converters' schematics at tt and 27 C, with a VDDL of their own so that the test does not move
# with the corner's. With A low, the VDD current is the reference branch through MN1, so it must
# match MN1 alone, simulated in a second deck at the gate and drain voltages that the cell gives it.

COMPARED_VDDL = 0.20

NODES = """
.control
op
print v(xlcmlc_x1_alow.b) v(xlcmlc_x4_alow.b) v(xcmlc_x1_alow.b)
.endc
"""

LONE_DEVICE = """* MN1 of cordial_{converter} alone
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


def schematic(converter):
    """The converter's schematic with the kit's devices as subcircuits, as signoff makes it."""
    return re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"cordial_{converter}.cdl").read_text())


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematics")
    models = kit_models(folder)
    (folder / "converters.spice").write_text("".join(schematic(converter) for converter in CONVERTERS))
    header = (f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2 vddl={COMPARED_VDDL}\n"
              ".include converters.spice\n")
    values = run_bench(folder, header + NODES)
    log = (folder / "run.log").read_text()
    drains = {converter: reading(log, rf"v\(x{converter}_alow\.b\)") for converter in CONVERTERS}
    return folder, models, values, drains


def test_schematic_methods_agree(schematics):
    _, _, values, _ = schematics
    assert values["mismatch_pct"] < 5
    for converter in CONVERTERS:
        for supply in SUPPLIES:
            for state in STATES:
                for level in LEVELS:
                    name = f"{converter}_{supply}_{state}{level}"
                    assert values[f"{name}_sweep_pa"] == pytest.approx(values[f"{name}_pa"], rel=1e-3, abs=0.1)


@pytest.mark.parametrize("converter", CONVERTERS)
def test_schematic_reference_current_matches_mn1(schematics, converter):
    folder, models, values, drains = schematics
    device = re.search(r"(?m)^XMN1 +\S+ +\S+ +\S+ +\S+ +(.*)$", schematic(converter))
    assert device, f"cells/cordial_{converter}.cdl has no MN1"
    lone = LONE_DEVICE.format(converter=converter, models=models, drain=drains[converter], gate=COMPARED_VDDL,
                              device=f"XMN1 drain gate 0 0 {device[1]}")
    (folder / f"lone_{converter}.sp").write_text(lone)
    mn1_pa = float(re.search(r"(?m)^drain_pa = (\S+)$", ngspice(folder, f"lone_{converter}.sp"))[1])
    assert values[f"{converter}_iref_na"] * 1000 == pytest.approx(mn1_pa, rel=0.02)


def in_place_of_every_converter(text):
    """A netlist of cordial_lcmlc_x1 alone, repeated under the name of each converter."""
    return "".join(text.replace("cordial_lcmlc_x1", f"cordial_{converter}") for converter in CONVERTERS)


# a stand-in with a node that only capacitors reach, on which ngspice 45 fails gmin and source
# stepping and falls back to its transient op

def test_node_without_dc_path_is_refused(tmp_path):
    models = kit_models(tmp_path)
    stand_in = (ROOT / "tests" / "cases" / "settled" / "no_dc_path.spice").read_text()
    (tmp_path / "no_dc_path.spice").write_text(in_place_of_every_converter(stand_in))
    write_bench(tmp_path, f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2 vddl=0.21\n.include no_dc_path.spice\n")
    bench_post.run_ngspice_as_signoff(tmp_path, "bench.sp")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "source stepping failed" in result.stderr
    assert "Transient op started" in result.stderr
    assert not ANY_FIGURE.search(result.stdout)
