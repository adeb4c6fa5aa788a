import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import ngspice_batch
import powerdown
from powerdown import PowerdownError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "powerdown"
BENCH = ROOT / "benches" / "powerdown.py"
CELL = "cordial_lcmlc_x1"
FIGURE = re.compile(r"(?m)^(lcmlc_x1_\w+) = (\S+)$")
VDD = 1.2


# the metered netlist

NETLIST = """* a cell ahead of the converter, which is left as it is
.subckt cordial_tap A B
X1 bn A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt cordial_lcmlc_x1 A Z VDD VDDL VSS
X0 n2 A bn VDD sg13_lv_pmos w=0.3u l=0.13u
X1 bn A VSS VSS sg13_lv_nmos w=0.3u l=0.28u
X2 VSS A bn VSS sg13_lv_nmos w=0.3u l=0.28u
X3 Z bn n4 VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 bn VSS 1f
.ends cordial_lcmlc_x1
"""


def test_meters_go_between_bn_and_each_device_on_it():
    text, meters = powerdown.metered_netlist(NETLIST, CELL)
    assert meters == [("bn_meter0", "sg13_lv_pmos"), ("bn_meter1", "sg13_lv_nmos"), ("bn_meter2", "sg13_lv_nmos")]
    lines = text.splitlines()
    assert "X0 n2 A bn_meter0 VDD sg13_lv_pmos w=0.3u l=0.13u" in lines
    assert "X1 bn_meter1 A VSS VSS sg13_lv_nmos w=0.3u l=0.28u" in lines
    assert "X3 Z bn n4 VSS sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert "X1 bn A VSS VSS sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert lines.index("Vbn_meter2 bn bn_meter2 0") == lines.index(".ends cordial_lcmlc_x1") - 1


def test_schematic_meters_mn2_and_mp2c():
    schematic = re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"{CELL}.cdl").read_text())
    _, meters = powerdown.metered_netlist(schematic, CELL)
    assert meters == [("bn_meter0", "sg13_lv_nmos"), ("bn_meter1", "sg13_lv_pmos")]


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: text.replace("A Z VDD VDDL VSS", "A Z VDD VSS VDDL"),
                 "line 6: cordial_lcmlc_x1 has the ports A Z VDD VSS VDDL", id="ports"),
    pytest.param(lambda text: text.replace("l=0.28u\nX2", "\n+ l=0.28u\nX2"), "continued lines are not read",
                 id="continued"),
    pytest.param(lambda text: text.replace("cordial_lcmlc_x1", "cordial_lcmlc_x2"),
                 "no .subckt cordial_lcmlc_x1", id="no_subckt"),
    pytest.param(lambda text: text.replace(".ends cordial_lcmlc_x1\n", ""), "no .subckt cordial_lcmlc_x1",
                 id="no_ends"),
    pytest.param(lambda text: text.replace("X0 n2 A bn VDD sg13_lv_pmos", "X0 n2 A n5 VDD sg13_lv_pmos"),
                 "has no sg13_lv_pmos on BN, so it has no pullup", id="no_pullup"),
    pytest.param(lambda text: text.replace("X1 bn A VSS VSS sg13_lv_nmos w=0.3u l=0.28u",
                                           "X1 n6 A VSS VSS sg13_lv_nmos w=0.3u l=0.28u").replace(
                     "X2 VSS A bn", "X2 VSS A n7"), "has no sg13_lv_nmos on BN, so it has no pulldown",
                 id="no_pulldown"),
    pytest.param(lambda text: text.replace("X2 VSS A bn VSS", "X2 bn A bn VSS"), "X2 has BN on both ends",
                 id="both_ends"),
    pytest.param(lambda text: text.replace("X2 VSS A bn VSS sg13_lv_nmos", "X2 VSS A bn sg13_lv_nmos"),
                 "cannot read the nodes of X2", id="short_device"),
])
def test_netlist_that_cannot_be_read_fails(change, message):
    with pytest.raises(PowerdownError, match=re.escape(message)):
        powerdown.metered_netlist(change(NETLIST), CELL)


# the kit's mismatch deviations

def kit_mismatch():
    path = Path(os.environ["PDK_ROOT"], powerdown.MISMATCH_LIB)
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def test_kit_deviations_are_read():
    deviations = powerdown.mismatch_deviations(kit_mismatch())
    assert list(deviations) == powerdown.MISMATCH_NAMES
    assert deviations["sg13g2_lv_nmos_delvto_mm"] == pytest.approx(0.0039)
    assert deviations["sg13g2_lv_pmos_delvto_mm"] == pytest.approx(0.0022)


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: re.sub(r"(?m)^\.param sg13g2_lv_pmos_dl_mm.*$", "", text),
                 "gives no sg13g2_lv_pmos_dl_mm", id="missing"),
    pytest.param(lambda text: re.sub(r"(?m)^(\.param sg13g2_lv_nmos_factuo_mm\s*=\s*)\S+", r"\g<1>0.0.05", text),
                 "sg13g2_lv_nmos_factuo_mm is '0.0.05', not a number", id="garbled"),
    pytest.param(lambda text: "", "gives no sg13g2_lv_nmos_delvto_mm", id="empty"),
])
def test_deviations_that_cannot_be_read_fail(change, message):
    with pytest.raises(PowerdownError, match=re.escape(message)):
        powerdown.mismatch_deviations(change(kit_mismatch()))


# figures of one run

METERS = [("bn_meter0", "sg13_lv_pmos"), ("bn_meter1", "sg13_lv_nmos"), ("bn_meter2", "sg13_lv_nmos")]


def values(pullup=300.0, pulldowns=(60.0, 40.0), changes=()):
    """A run's values in pA and V; VSS takes the rest of each state's currents."""
    found = {"lcmlc_x1_z_v": 2e-8, "lcmlc_x1_bn_v": 1.17, "lcmlc_x1_bn_held_v": VDD / 2,
             "lcmlc_x1_bn_nominal_v": 1.172, "lcmlc_x1_bn_meter0_pa": -pullup,
             "lcmlc_x1_bn_meter1_pa": pulldowns[0], "lcmlc_x1_bn_meter2_pa": pulldowns[1]}
    currents = {"": {"vdd": 500.0, "vddl": -0.04, "a": -3.2},
                "_held": {"vdd": 4000.0, "vddl": -0.04, "a": -3.2, "hold": sum(pulldowns) - pullup},
                "_nominal": {"vdd": 250.0, "vddl": -0.04, "a": -3.1}}
    for state, terminals in currents.items():
        terminals = dict(terminals)
        terminals["vss"] = -sum(terminals.values())
        for terminal, current in terminals.items():
            found[powerdown.current_name("lcmlc_x1", terminal, state)] = current
    found.update(changes)
    return found


def test_figures_by_hand():
    figures = powerdown.figures(values(), "lcmlc_x1", METERS, VDD)
    assert figures["lcmlc_x1_ln_r"] == pytest.approx(math.log(3))
    assert figures["lcmlc_x1_pullup_pa"] == 300
    assert figures["lcmlc_x1_pulldown_pa"] == 100
    assert figures["lcmlc_x1_ivdd_ratio"] == pytest.approx(2)
    assert figures["lcmlc_x1_ivdd_nominal_pa"] == 250


@pytest.mark.parametrize("pullup, pulldowns, ln_r", [
    (300.0, (60.0, 40.0), math.log(3)), (100.0, (200.0, 100.0), -math.log(3)),
    (100.0, (100.0, 0.0), 0.0), (100.0, (0.0, 100.0), 0.0),
])
def test_margin_takes_either_sense(pullup, pulldowns, ln_r):
    figures = powerdown.figures(values(pullup, pulldowns), "lcmlc_x1", METERS, VDD)
    assert figures["lcmlc_x1_ln_r"] == pytest.approx(ln_r, abs=1e-12)


@pytest.mark.parametrize("pullup, pulldowns", [(0.0, (60.0, 40.0)), (-5.0, (60.0, 40.0)), (300.0, (-60.0, 40.0))])
def test_no_margin_without_both_currents(pullup, pulldowns):
    with pytest.raises(PowerdownError, match="no margin to take"):
        powerdown.figures(values(pullup, pulldowns), "lcmlc_x1", METERS, VDD)


# the tolerance is 0.01 pA plus 1e-6 of the largest current: 0.0105 pA for the sample
@pytest.mark.parametrize("excess, passes", [(0.0104, True), (0.0106, False), (-0.0104, True), (-0.0106, False)])
def test_sample_currents_either_side_of_the_tolerance(excess, passes):
    name = powerdown.current_name("lcmlc_x1", "vss", "")
    found = values()
    found[name] += excess
    if passes:
        powerdown.figures(found, "lcmlc_x1", METERS, VDD)
    else:
        with pytest.raises(PowerdownError, match="the sample: the currents into the cell"):
            powerdown.figures(found, "lcmlc_x1", METERS, VDD)


@pytest.mark.parametrize("state, words", [("_held", "the sample with BN held"), ("_nominal", "the nominal cell")])
def test_other_states_must_sum_to_zero(state, words):
    found = values()
    found[powerdown.current_name("lcmlc_x1", "vdd", state)] += 1
    with pytest.raises(PowerdownError, match=f"{words}: the currents into the cell"):
        powerdown.figures(found, "lcmlc_x1", METERS, VDD)


@pytest.mark.parametrize("held, passes", [(0.6000009, True), (0.6000011, False), (0.5999991, True), (0.5999989, False)])
def test_bn_must_be_held_at_half_vdd(held, passes):
    found = values(changes={"lcmlc_x1_bn_held_v": held})
    if passes:
        powerdown.figures(found, "lcmlc_x1", METERS, VDD)
    else:
        with pytest.raises(PowerdownError, match="not at VDD/2"):
            powerdown.figures(found, "lcmlc_x1", METERS, VDD)


def test_no_ratio_to_a_nominal_current_of_zero():
    found = values()
    found[powerdown.current_name("lcmlc_x1", "vdd", "_nominal")] = 0.0
    found[powerdown.current_name("lcmlc_x1", "vss", "_nominal")] = 3.14
    with pytest.raises(PowerdownError, match="no ratio can be taken"):
        powerdown.figures(found, "lcmlc_x1", METERS, VDD)


# the log

def test_gmin_stepping_that_source_stepping_mends_is_converged():
    text = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n" \
           "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    ngspice_batch.check_log(text, "run", PowerdownError, mended=True)
    with pytest.raises(PowerdownError, match="Dynamic gmin stepping failed"):
        ngspice_batch.check_log(text, "run", PowerdownError)


@pytest.mark.parametrize("text, message", [
    pytest.param((CASES / "fallback_log.txt").read_text(), "source stepping failed / Note: Transient op started",
                 id="fallback"),
    pytest.param("Warning: singular matrix:  check node xdut.bn\n", "singular matrix", id="singular"),
    pytest.param("Error: parameter sg13g2_lv_nmos_dl_mm not found\n", "not found", id="error"),
])
def test_log_trouble_is_refused_even_when_mended(text, message):
    with pytest.raises(PowerdownError, match=re.escape(message)):
        ngspice_batch.check_log(text, "run", PowerdownError, mended=True)


# the bench on the schematic

def schematic_folder(folder):
    netlist = folder / "cell.spice"
    netlist.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"{CELL}.cdl").read_text()))
    return netlist


def header(folder, process, seed, temp=27):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    section = f"mos_{process}_mismatch" if seed else f"mos_{process}"
    path = folder / "header.spice"
    path.write_text(f".lib {models}/cornerMOSlv.lib {section}\n.option seed={seed or 1}\n.temp {temp}\n.param vdd={VDD}\n")
    return path


def run_bench(folder, process="fs", seed=1, scale=None, netlist=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header(folder, process, seed)),
                                "SIGNOFF_NETLIST": str(netlist or schematic_folder(folder)), "SIGNOFF_VDD": str(VDD)}
    if scale is not None:
        environment["SIGNOFF_MISMATCH_SCALE"] = str(scale)
    result = subprocess.run([sys.executable, str(BENCH), CELL], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# schematic samples at fs and 27 C with the kit's mismatch times 3, because at the kit's own
# mismatch the sizes flip no schematic sample among the first 200: BN at 1.19 V and 0.698 V, and
# at 0.482 V and 0.020 V
SCALE = 3
SEEDS = {174: True, 159: True, 163: False, 79: False}


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    folder = tmp_path_factory.mktemp("samples")
    found = {}
    for seed in SEEDS:
        result, figures = run_bench(folder / f"seed_{seed}", seed=seed, scale=SCALE)
        assert result.returncode == 0, result.stderr
        held = re.search(r"(?m)^lcmlc_x1_ihold_held_pa = (\S+)$",
                         (folder / f"seed_{seed}" / ngspice_batch.LOG_FILE).read_text())
        found[seed] = figures | {"ihold_held_pa": float(held[1])}
    return found


def test_margin_sense_agrees_with_the_state_of_bn(samples):
    for seed, figures in samples.items():
        assert (figures["lcmlc_x1_bn_v"] > VDD / 2) == SEEDS[seed], (seed, figures)
        assert (figures["lcmlc_x1_ln_r"] > 0) == SEEDS[seed], (seed, figures)


def test_margin_currents_balance_the_holding_source(samples):
    # the source supplies what the pull-down takes beyond the pull-up, less the gate currents of
    # the output stack, which are far below 1% at 27 C
    for figures in samples.values():
        difference = figures["lcmlc_x1_pulldown_pa"] - figures["lcmlc_x1_pullup_pa"]
        larger = max(figures["lcmlc_x1_pulldown_pa"], figures["lcmlc_x1_pullup_pa"])
        assert figures["ihold_held_pa"] == pytest.approx(difference, abs=0.01 * larger)


def test_nominal_current_matches_the_kit_without_mismatch(tmp_path, samples):
    result, plain = run_bench(tmp_path / "plain", seed=0)
    assert result.returncode == 0, result.stderr
    for figures in samples.values():
        assert figures["lcmlc_x1_ivdd_nominal_pa"] == pytest.approx(plain["lcmlc_x1_ivdd_pa"], rel=1e-6)
        assert figures["lcmlc_x1_bn_nominal_v"] == pytest.approx(plain["lcmlc_x1_bn_v"], abs=1e-6)


def test_mismatch_scale_reaches_the_devices(tmp_path, samples):
    low = samples[79]
    assert abs(low["lcmlc_x1_bn_v"] - low["lcmlc_x1_bn_nominal_v"]) > 0.3
    result, near_zero = run_bench(tmp_path / "near_zero", seed=79, scale=1e-3)
    assert result.returncode == 0, result.stderr
    assert near_zero["lcmlc_x1_bn_v"] == pytest.approx(low["lcmlc_x1_bn_nominal_v"], abs=1e-3)
    result, wider = run_bench(tmp_path / "wider", seed=79, scale=1.5 * SCALE)
    assert result.returncode == 0, result.stderr
    assert wider["lcmlc_x1_ln_r"] < low["lcmlc_x1_ln_r"] < 0


@pytest.mark.parametrize("variables, message", [
    pytest.param({"SIGNOFF_VDD": None}, "SIGNOFF_VDD must be set", id="no_vdd"),
    pytest.param({"SIGNOFF_VDD": "1.2.0"}, "SIGNOFF_VDD is '1.2.0', not a number", id="garbled_vdd"),
    pytest.param({"SIGNOFF_MISMATCH_SCALE": "-1"}, "below 0", id="negative_scale"),
    pytest.param({"SIGNOFF_MISMATCH_SCALE": "nan"}, "not a finite number", id="nan_scale"),
    pytest.param({"SIGNOFF_NETLIST": "missing.spice"}, "missing.spice is missing", id="no_netlist"),
])
def test_bad_settings_print_no_figure(tmp_path, variables, message):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header(tmp_path, "fs", 1)),
                                "SIGNOFF_NETLIST": str(schematic_folder(tmp_path)), "SIGNOFF_VDD": str(VDD)}
    for name, value in variables.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    result = subprocess.run([sys.executable, str(BENCH), CELL], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert not FIGURE.search(result.stdout)
