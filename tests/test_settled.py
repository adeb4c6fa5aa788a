import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import bench_post
import ngspice_batch
import settled
import test_static
from bench_post import ANY_FIGURE, with_value
from readings import ReadingError, read_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "settled"
BENCH = ROOT / "benches" / "settled.py"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
VDD = 1.2
VDDL = 0.21
STATES = ["alow", "ahigh", "alow_top", "ahigh_top", "absent"]
CONVERTERS = ["lcmlc_x1", "lcmlc_x4", "cmlc_x1"]
TERMINALS = ["vdd", "vddl", "a", "vss"]


# internal nets

NETLIST = """* a cell ahead of the converter, which is not read
.subckt cordial_tap A B
L1 A B 1n
.ends

.SUBCKT cordial_lcmlc_x1 a z vdd vddl vss
* devices of the kit are subcircuits, the rest are elements
XMP1 Mid A VDD VDD sg13_lv_pmos w=0.30u l=0.13u m=1
MN1 mid A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
R1 mid Z 1k
C1 G VDD 1f
C2 n1 0 1f
D1 G VSS dantenna
X2 G n1 VDDL VSS inner
.ENDS
"""


def test_internal_nets_leave_out_ports_and_ground():
    assert settled.internal_nets(NETLIST, "cordial_lcmlc_x1") == ["g", "mid", "n1"]


# the x4 has an output stack node pair per finger, and the cmlc neither cascode nodes nor a stacked output
@pytest.mark.parametrize("converter, nets", [
    ("lcmlc_x1", ["an", "b", "bn", "n1", "n1_1", "n1_2", "n2", "n3", "n4"]),
    ("lcmlc_x4", ["an", "b", "bn", "n1", "n1_1", "n1_2", "n2", "n3_1", "n3_2", "n4_1", "n4_2"]),
    ("cmlc_x1", ["an", "b", "bn", "n1_1", "n1_2"]),
])
def test_internal_nets_of_the_schematics(converter, nets):
    schematics = "".join((ROOT / "cells" / f"cordial_{name}.cdl").read_text() for name in CONVERTERS)
    assert settled.internal_nets(schematics, f"cordial_{converter}") == nets


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: text.replace("R1 mid Z 1k", "L1 mid Z 1n"),
                 "line 10: L1 is no element that this bench reads", id="unknown_element"),
    pytest.param(lambda text: text.replace("l=0.13u m=1\n", "l=0.13u\n+ m=1\n"),
                 "line 9: continued lines are not read", id="continued"),
    pytest.param(lambda text: text.replace("l=0.13u m=1\n", "l=0.13u\n+m=1\n"), "line 9: +m=1",
                 id="continued_unspaced"),
    pytest.param(lambda text: text.replace("cordial_lcmlc_x1", "cordial_lcmlc_x2"),
                 "no .subckt cordial_lcmlc_x1 ... .ends", id="no_subckt"),
    pytest.param(lambda text: text.replace(".ENDS\n", ""), "no .subckt cordial_lcmlc_x1 ... .ends", id="no_ends"),
    pytest.param(lambda text: text.replace("a z vdd vddl vss", "a z vdd vss vddl"),
                 "line 6: cordial_lcmlc_x1 has the ports a z vdd vss vddl, not A Z VDD VDDL VSS",
                 id="ports_swapped"),
    pytest.param(lambda text: text.replace("a z vdd vddl vss", "a z vdd vddl vss sub"),
                 "has the ports a z vdd vddl vss sub", id="extra_port"),
    pytest.param(lambda text: text.replace("MN1 mid A VSS VSS", "MN1 mid A"),
                 "line 9: cannot read the nodes of MN1", id="short_device"),
    pytest.param(lambda text: text.replace("C2 n1 0 1f", "C2 n1"),
                 "line 12: cannot read the nodes of C2", id="short_element"),
])
def test_netlist_that_cannot_be_read_fails(change, message):
    with pytest.raises(settled.SettledError, match=re.escape(message)):
        settled.internal_nets(change(NETLIST), "cordial_lcmlc_x1")


# figures from both starts

# made-up currents in pA into the cell; VSS takes the rest, so that each state sums to zero
CURRENTS = {
    "alow": {"vdd": 59492.1, "vddl": 26.8, "a": -4.3},
    "ahigh": {"vdd": 265.1, "vddl": 31.7, "a": -0.72},
    "alow_top": {"vdd": 3477070.0, "vddl": 33.5, "a": -4.1},
    "ahigh_top": {"vdd": 259.9, "vddl": 38.2, "a": 0.36},
    "absent": {"vdd": 175.8, "vddl": -0.15, "a": -5.0},
}
LEVELS = {"alow": 0.0, "ahigh": 1.2, "alow_top": 0.0, "ahigh_top": 1.2, "absent": 0.0}


def start(changes=(), converter="lcmlc_x1"):
    """One start's values, with (state, terminal or 'z', value) changes; VSS is moved to keep the sum."""
    values = {}
    for state, currents in CURRENTS.items():
        currents = dict(currents)
        z = LEVELS[state]
        for changed, terminal, value in changes:
            if changed == state and terminal == "z":
                z = value
            elif changed == state:
                currents[terminal] = value
        if "vss" not in currents:
            currents["vss"] = -sum(currents.values())
        for terminal, value in currents.items():
            values[f"{converter}_i{terminal}_{state}_pa"] = value
        values[f"{converter}_z_{state}_v"] = z
    return values


def settle(low=(), high=(), converter="lcmlc_x1"):
    return settled.settle(converter, {"VSS": start(low, converter), "VDD": start(high, converter)}, VDD, VDDL)


@pytest.mark.parametrize("converter", CONVERTERS)
def test_agreeing_starts_give_their_mean(converter):
    figures, widest = settle(low=[("alow", "vdd", 59492.06)], high=[("alow", "vdd", 59492.14)], converter=converter)
    assert widest == (0, "none above the floor")
    assert figures[f"{converter}_ivdd_alow_pa"] == pytest.approx(59492.1)
    assert figures[f"{converter}_ivss_alow_pa"] == pytest.approx(-59514.6)
    assert figures[f"{converter}_z_ahigh_v"] == 1.2
    names = {f"{converter}_{kind}_{state}_{unit}" for state in STATES
             for kind, unit in [(f"i{terminal}", "pa") for terminal in TERMINALS] + [("z", "v"), ("power", "pw")]}
    assert set(figures) == names | {f"{converter}_iref_top_na"}


@pytest.mark.parametrize("converter", CONVERTERS)
def test_power_and_reference_current_by_hand(converter):
    figures, _ = settle(converter=converter)
    assert figures[f"{converter}_power_alow_pw"] == pytest.approx(1.2 * 59492.1 + 0.21 * 26.8)
    assert figures[f"{converter}_power_ahigh_pw"] == pytest.approx(1.2 * 265.1 + 0.21 * 31.7)
    assert figures[f"{converter}_power_alow_top_pw"] == pytest.approx(1.2 * 3477070.0 + 0.41 * 33.5)
    assert figures[f"{converter}_power_ahigh_top_pw"] == pytest.approx(1.2 * 259.9 + 0.41 * 38.2)
    assert figures[f"{converter}_power_absent_pw"] == pytest.approx(1.2 * 175.8)
    assert figures[f"{converter}_iref_top_na"] == pytest.approx(3477.07)


# the A-high power and the A-low current at the top of the span each follow their own state alone
@pytest.mark.parametrize("converter", CONVERTERS)
def test_power_and_reference_current_follow_their_states(converter):
    changes = [("ahigh", "vdd", 1265.1), ("ahigh", "vddl", 131.7), ("alow_top", "vdd", 1477070.0)]
    figures, _ = settle(changes, changes, converter)
    assert figures[f"{converter}_power_ahigh_pw"] == pytest.approx(1.2 * 1265.1 + 0.21 * 131.7)
    assert figures[f"{converter}_power_ahigh_top_pw"] == pytest.approx(1.2 * 259.9 + 0.41 * 38.2)
    assert figures[f"{converter}_iref_top_na"] == pytest.approx(1477.07)
    assert figures[f"{converter}_ivdd_alow_pa"] == pytest.approx(59492.1)


# 1000 pA against 1009.9 pA is 0.98% of the larger, against 1010.2 pA 1.01%
@pytest.mark.parametrize("converter", CONVERTERS)
@pytest.mark.parametrize("larger_on", ["VSS", "VDD"])
@pytest.mark.parametrize("larger, agree", [(1009.9, True), (1010.2, False)])
def test_current_either_side_of_one_percent(converter, larger_on, larger, agree):
    changes = {"VSS": [("ahigh", "vdd", 1000.0)], "VDD": [("ahigh", "vdd", 1000.0)]}
    changes[larger_on] = [("ahigh", "vdd", larger)]
    if agree:
        _, widest = settle(changes["VSS"], changes["VDD"], converter)
        assert widest == (pytest.approx((larger - 1000) / larger * 100), f"{converter}, VDD, ahigh")
    else:
        with pytest.raises(settled.SettledError,
                           match=rf"{converter}, ahigh: the VDD current settles at .* 1\.01% apart"):
            settle(changes["VSS"], changes["VDD"], converter)


# a difference under 0.1 pA counts as none, one over it is taken in percent of the larger
@pytest.mark.parametrize("converter", CONVERTERS)
@pytest.mark.parametrize("larger_on", ["VSS", "VDD"])
@pytest.mark.parametrize("larger, agree", [(1.09, True), (1.11, False)])
def test_current_either_side_of_the_floor(converter, larger_on, larger, agree):
    changes = {"VSS": [("alow_top", "vddl", 1.0)], "VDD": [("alow_top", "vddl", 1.0)]}
    changes[larger_on] = [("alow_top", "vddl", larger)]
    if agree:
        _, widest = settle(changes["VSS"], changes["VDD"], converter)
        assert widest == (0, "none above the floor")
    else:
        with pytest.raises(settled.SettledError,
                           match=rf"{converter}, alow_top: the VDDL current settles at .* 9\.91% apart"):
            settle(changes["VSS"], changes["VDD"], converter)


@pytest.mark.parametrize("converter", CONVERTERS)
@pytest.mark.parametrize("higher_on", ["VSS", "VDD"])
@pytest.mark.parametrize("higher, agree", [(1.2009, True), (1.2011, False)])
def test_z_either_side_of_one_millivolt(converter, higher_on, higher, agree):
    changes = {"VSS": [], "VDD": []}
    changes[higher_on] = [("ahigh_top", "z", higher)]
    if agree:
        figures, _ = settle(changes["VSS"], changes["VDD"], converter)
        assert figures[f"{converter}_z_ahigh_top_v"] == pytest.approx((1.2 + higher) / 2)
    else:
        with pytest.raises(settled.SettledError, match=f"{converter}, ahigh_top: Z settles at .* more than 1 mV apart"):
            settle(changes["VSS"], changes["VDD"], converter)


# 1000 pA against 1005 pA is 0.4975% apart, against 1008 pA 0.7937%
@pytest.mark.parametrize("alow, ahigh_top, widest", [
    (1005.0, 1008.0, "VDDL, ahigh_top"),
    (1008.0, 1005.0, "VDD, alow"),
])
def test_spread_is_the_widest_difference(alow, ahigh_top, widest):
    _, found = settle(low=[("alow", "vdd", 1000.0), ("ahigh_top", "vddl", 1000.0)],
                      high=[("alow", "vdd", alow), ("ahigh_top", "vddl", ahigh_top)], converter="cmlc_x1")
    assert found == (pytest.approx(8 / 1008 * 100), f"cmlc_x1, {widest}")


# the widest spread over the converters, whichever comes first
@pytest.mark.parametrize("x4, cmlc, widest", [
    (1005.0, 1008.0, "cmlc_x1, VDD, ahigh"),
    (1008.0, 1005.0, "lcmlc_x4, VDD, ahigh"),
])
@pytest.mark.parametrize("order", [CONVERTERS, CONVERTERS[::-1]])
def test_spread_is_the_widest_over_converters(x4, cmlc, widest, order):
    larger = {"lcmlc_x1": 1000.0, "lcmlc_x4": x4, "cmlc_x1": cmlc}
    spreads = [settle([("ahigh", "vdd", 1000.0)], [("ahigh", "vdd", larger[converter])], converter)[1]
               for converter in order]
    assert settled.widest(spreads) == (pytest.approx(8 / 1008 * 100), widest)


def test_spread_of_no_converter_fails():
    with pytest.raises(settled.SettledError, match="no converter was settled"):
        settled.widest([])


@pytest.mark.parametrize("converter", CONVERTERS)
@pytest.mark.parametrize("off_on", ["VSS", "VDD"])
def test_state_whose_currents_do_not_sum_to_zero_fails(converter, off_on):
    changes = {"VSS": [], "VDD": []}
    changes[off_on] = [("ahigh", "vss", -296.08 - 30.0)]
    with pytest.raises(settled.SettledError, match=f"{converter}, ahigh, started at {off_on}: the currents into the cell"):
        settle(changes["VSS"], changes["VDD"], converter)


def test_one_start_fails():
    with pytest.raises(settled.SettledError, match="lcmlc_x4: 1 starts were run, not 2"):
        settled.settle("lcmlc_x4", {"VSS": start(converter="lcmlc_x4")}, VDD, VDDL)


# the bench on a recorded log, with ngspice replaced by a script that prints it. start_log.txt is the
# log of one start on tests/cases/settled/leaky_gate.spice, and serves each converter under its name.

def recorded(changes=(), converter="lcmlc_x1"):
    text = (CASES / "start_log.txt").read_text().replace("lcmlc_x1_", f"{converter}_")
    for name, word in changes:
        text = with_value(text, name, word)
    return text


def run_on_logs(tmp_path, logs, converters=CONVERTERS):
    """Run the bench on converters with an ngspice on PATH that prints logs[converter, start] in that
    converter's run from that start, and the recorded log where logs holds none."""
    tools = tmp_path / "tools"
    tools.mkdir()
    for converter in converters:
        for start in ("vss", "vdd"):
            text = logs.get((converter, start), recorded(converter=converter))
            (tools / f"{converter}_start_{start}.log").write_text(text)
    ngspice = tools / "ngspice"
    ngspice.write_text(f'#!/bin/sh\nexec cat "{tools}/$(basename "$(dirname "$PWD")")_$(basename "$PWD").log"\n')
    ngspice.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(".temp 27\n")
    netlist = run / "cells.spice"
    netlist.write_text(test_static.in_place_of_every_converter((CASES / "leaky_gate.spice").read_text()))
    environment = os.environ | {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_DIR": str(run),
                                "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_VDD": str(VDD), "SIGNOFF_VDDL": str(VDDL)}
    return subprocess.run([sys.executable, str(BENCH), *converters], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_recorded_log_gives_its_figures(tmp_path):
    result = run_on_logs(tmp_path, {})
    assert result.returncode == 0, result.stderr
    found = dict(FIGURE.findall(result.stdout))
    for converter in CONVERTERS:
        assert found[f"{converter}_ivdd_alow_pa"] == "5.52948e+06"
        assert found[f"{converter}_ia_ahigh_pa"] == "-1.75446"
        assert found[f"{converter}_z_alow_top_v"] == "1.16765"
        assert found[f"{converter}_iref_top_na"] == "5529.48"
        assert f"{converter}: 1 internal nets started at VSS and at VDD: g" in result.stdout
        assert "v(xalow.g)=1.2" in (tmp_path / "run" / converter / "start_vdd" / "settled.sp").read_text()
        assert f"Xalow a_alow z_alow vdd_alow vddl_alow vss_alow cordial_{converter}" in \
            (tmp_path / "run" / converter / "start_vss" / "settled.sp").read_text()
    assert found["start_spread_pct"] == "0"
    assert len(found) == len(CONVERTERS) * 31 + 1


# the A-low VDD and VSS currents of one start moved to 5.54 uA or 5.56 uA; the VSS current, recorded at
# -5.52947 uA, is then 0.190% or 0.549% apart, wider than the VDD current
@pytest.mark.parametrize("order", [CONVERTERS, CONVERTERS[::-1]])
@pytest.mark.parametrize("x4, cmlc, widest, spread", [
    ("5.56e+06", "5.54e+06", "lcmlc_x4, VSS, alow", "0.549101"),
    ("5.54e+06", "5.56e+06", "cmlc_x1, VSS, alow", "0.549101"),
])
def test_recorded_spread_is_the_widest_over_converters(tmp_path, order, x4, cmlc, widest, spread):
    logs = {}
    for converter, current in (("lcmlc_x4", x4), ("cmlc_x1", cmlc)):
        logs[converter, "vdd"] = recorded([(f"{converter}_ivdd_alow_pa", current),
                                           (f"{converter}_ivss_alow_pa", f"-{current}")], converter)
    result = run_on_logs(tmp_path, logs, order)
    assert result.returncode == 0, result.stderr
    found = dict(FIGURE.findall(result.stdout))
    assert found["start_spread_pct"] == spread
    assert f"widest difference between the starts: {widest}\n" in result.stdout


@pytest.mark.parametrize("converter, start, changes, message", [
    pytest.param("lcmlc_x1", "vdd", [("lcmlc_x1_ia_ahigh_pa", "-1.75.446e+00")],
                 "lcmlc_x1_ia_ahigh_pa is not a number", id="garbled"),
    pytest.param("lcmlc_x4", "vss", [("lcmlc_x4_ivdd_absent_pa", "nan")],
                 "lcmlc_x4_ivdd_absent_pa is not finite", id="nan_x4"),
    pytest.param("cmlc_x1", "vdd", [("cmlc_x1_z_ahigh_top_v", "1.1e+00V")],
                 "cmlc_x1_z_ahigh_top_v is not a number", id="garbled_cmlc"),
    pytest.param("lcmlc_x4", "vdd", [("lcmlc_x4_ivdd_ahigh_pa", "5.4e+06"), ("lcmlc_x4_ivss_ahigh_pa", "-5.4e+06")],
                 "lcmlc_x4, ahigh: the VDD current settles at", id="starts_apart_x4"),
    pytest.param("cmlc_x1", "vss", [("cmlc_x1_ivdd_alow_top_pa", "5.6e+06"), ("cmlc_x1_ivss_alow_top_pa", "-5.6e+06")],
                 "cmlc_x1, alow_top: the VDD current settles at", id="starts_apart_cmlc"),
    pytest.param("cmlc_x1", "vss", [("cmlc_x1_ivdd_ahigh_pa", "5.4e+06")],
                 "cmlc_x1, ahigh, started at VSS: the currents into the cell", id="sum_cmlc"),
])
def test_bad_start_prints_no_figure(tmp_path, converter, start, changes, message):
    result = run_on_logs(tmp_path, {(converter, start): recorded(changes, converter)})
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


@pytest.mark.parametrize("converter, start, text, message", [
    pytest.param("lcmlc_x1", "vss", re.sub(r"(?m)^lcmlc_x1_ivss_alow_top_pa = .*\n", "", recorded()),
                 "no line 'lcmlc_x1_ivss_alow_top_pa = number'", id="no_line"),
    pytest.param("lcmlc_x4", "vss", re.sub(r"(?m)^lcmlc_x4_z_absent_v .*\n", "", recorded(converter="lcmlc_x4")),
                 "no line 'lcmlc_x4_z_absent_v = number'", id="no_line_x4"),
    pytest.param("cmlc_x1", "vdd", recorded(converter="lcmlc_x1"),
                 "no line 'cmlc_x1_ivdd_alow_pa = number'", id="other_converters_log"),
    pytest.param("cmlc_x1", "vdd", "", "no line 'cmlc_x1_ivdd_alow_pa = number'", id="empty_cmlc"),
    pytest.param("lcmlc_x1", "vdd", bench_post.with_fallback(recorded()),
                 "source stepping failed / Note: Transient op started", id="fallback"),
    pytest.param("cmlc_x1", "vss", bench_post.with_fallback(recorded(converter="cmlc_x1")),
                 "source stepping failed / Note: Transient op started", id="fallback_cmlc"),
])
def test_bad_log_prints_no_figure(tmp_path, converter, start, text, message):
    result = run_on_logs(tmp_path, {(converter, start): text})
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


@pytest.mark.parametrize("converters, message", [
    pytest.param([], "name the converters to settle", id="none"),
    pytest.param(["lcmlc_x1", "lcmlc_x1"], "a converter is named twice", id="twice"),
    pytest.param(["lcmlc_x2"], "no .subckt cordial_lcmlc_x2 ... .ends", id="not_in_the_netlist"),
])
def test_bad_converter_list_prints_no_figure(tmp_path, converters, message):
    result = run_on_logs(tmp_path, {}, converters)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


def test_missing_netlist_prints_no_figure(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    environment = os.environ | {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(run / "header.spice"),
                                "SIGNOFF_NETLIST": str(run / "cells.spice"),
                                "SIGNOFF_VDD": str(VDD), "SIGNOFF_VDDL": str(VDDL)}
    result = subprocess.run([sys.executable, str(BENCH), *CONVERTERS], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cells.spice is missing" in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


def test_garbled_log_is_refused_by_its_reader(tmp_path):
    path = tmp_path / "ngspice.log"
    path.write_text(recorded([("lcmlc_x4_ivss_ahigh_top_pa", "-4.94.203e+06")], "lcmlc_x4"))
    names = [name for state in settled.STATES for name in settled.value_names("lcmlc_x4", state)]
    with pytest.raises(ReadingError, match="lcmlc_x4_ivss_ahigh_top_pa is not a number"):
        read_values(path, names, settled.SettledError)


# the bench on stand-ins of the kit's devices at tt and 27 C

def kit_header(process, temp, vddl):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
    if not models.is_file():
        pytest.fail(f"{models} is missing")
    return f".lib {models} mos_{process}\n.temp {temp}\n.param vdd={VDD}\n.param vddl={vddl}\n"


def run_bench(folder, netlist, process="tt", temp=27, vddl=VDDL, converters=("lcmlc_x1",)):
    """Run the bench on converters in netlist, a case's name or the netlist's own text."""
    (folder / "header.spice").write_text(kit_header(process, temp, vddl))
    text = (CASES / netlist).read_text() if netlist.endswith(".spice") else netlist
    (folder / "cells.spice").write_text(text)
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                                "SIGNOFF_VDD": str(VDD), "SIGNOFF_VDDL": str(vddl)}
    result = subprocess.run([sys.executable, str(BENCH), *converters], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.fixture(scope="module")
def leaky_gate(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("leaky_gate"), "leaky_gate.spice")


# G reaches the rest of the cell through capacitors alone, so its charge is kept from either start
def test_node_without_dc_path_gives_starts_apart(tmp_path):
    result, figures = run_bench(tmp_path, "no_dc_path.spice")
    assert result.returncode != 0, result.stdout
    assert "apart" in result.stderr
    assert not figures


# G on the gate of a pull-down of Z, held by gate tunnelling alone
def test_leaky_gate_settles_alike_from_both_starts(leaky_gate):
    result, figures = leaky_gate
    assert result.returncode == 0, result.stderr
    assert "lcmlc_x1: 1 internal nets started at VSS and at VDD: g" in result.stdout
    assert figures["start_spread_pct"] < 0.01


def test_leaky_gate_power_by_hand(leaky_gate):
    result, figures = leaky_gate
    assert result.returncode == 0, result.stderr
    hand = VDD * figures["lcmlc_x1_ivdd_ahigh_pa"] + VDDL * figures["lcmlc_x1_ivddl_ahigh_pa"]
    assert figures["lcmlc_x1_power_ahigh_pw"] == pytest.approx(hand, rel=1e-5)
    assert figures["lcmlc_x1_iref_top_na"] == pytest.approx(figures["lcmlc_x1_ivdd_alow_top_pa"] / 1000, rel=1e-5)


# the operating point of benches/static.sp, where gate tunnelling gives G a DC path, as a second method
def test_leaky_gate_matches_the_static_operating_point(leaky_gate, tmp_path):
    result, figures = leaky_gate
    assert result.returncode == 0, result.stderr
    models = test_static.kit_models(tmp_path)
    stand_in = test_static.in_place_of_every_converter((CASES / "leaky_gate.spice").read_text())
    (tmp_path / "leaky_gate.spice").write_text(stand_in)
    static = test_static.run_bench(tmp_path, f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2 vddl=0.21\n"
                                             ".include leaky_gate.spice\n")
    for state in ["alow", "ahigh", "alow_top", "ahigh_top"]:
        name = f"lcmlc_x1_ivdd_{state}_pa"
        settled_pa, point_pa = figures[name], static[name]
        assert abs(settled_pa - point_pa) <= max(0.01 * max(abs(settled_pa), abs(point_pa)), 0.1), name


# the schematics of every converter at tt and 27 C, against the operating point of benches/static.sp

@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    netlist = "".join(test_static.schematic(converter) for converter in CONVERTERS)
    return run_bench(tmp_path_factory.mktemp("schematics"), netlist, converters=CONVERTERS)


def test_schematics_settle_alike_from_both_starts(schematics):
    result, figures = schematics
    assert result.returncode == 0, result.stderr
    assert "lcmlc_x4: 11 internal nets started at VSS and at VDD: an b bn n1 n1_1 n1_2 n2 n3_1 n3_2 n4_1 n4_2" \
        in result.stdout
    assert "cmlc_x1: 5 internal nets started at VSS and at VDD: an b bn n1_1 n1_2" in result.stdout
    assert figures["start_spread_pct"] < 0.01
    for converter in CONVERTERS:
        assert figures[f"{converter}_z_ahigh_v"] == pytest.approx(VDD, abs=1e-3)
        assert figures[f"{converter}_z_alow_top_v"] == pytest.approx(0, abs=1e-3)


def test_schematics_match_the_static_operating_point(schematics, tmp_path):
    result, figures = schematics
    assert result.returncode == 0, result.stderr
    models = test_static.kit_models(tmp_path)
    (tmp_path / "converters.spice").write_text("".join(test_static.schematic(converter) for converter in CONVERTERS))
    static = test_static.run_bench(tmp_path, f".lib {models} mos_tt\n.temp 27\n.param vdd={VDD} vddl={VDDL}\n"
                                             ".include converters.spice\n")
    for converter in CONVERTERS:
        for state in ["alow", "ahigh", "alow_top", "ahigh_top"]:
            for terminal in TERMINALS:
                name = f"{converter}_i{terminal}_{state}_pa"
                settled_pa, point_pa = figures[name], static[name]
                assert abs(settled_pa - point_pa) <= max(0.01 * max(abs(settled_pa), abs(point_pa)), 0.1), name
        assert figures[f"{converter}_iref_top_na"] == pytest.approx(static[f"{converter}_ivdd_alow_top_pa"] / 1000,
                                                                    rel=0.01)


# the extracted open-cascode fault at MN1 L = 0.52 um and MN2 L = 0.30 um, at ss and -40 C

FAULT_CASE = "cascode_gate_open_mn1_052_mn2_030.spice"
SS_VDDL = 0.40


def test_open_cascode_settles_from_both_starts_at_ss(tmp_path):
    result, figures = run_bench(tmp_path, FAULT_CASE, process="ss", temp=-40, vddl=SS_VDDL)
    assert result.returncode == 0, result.stderr
    assert "lcmlc_x1: 9 internal nets started at VSS and at VDD: an b bn g1c g2c n1 n2 n3 n4" in result.stdout
    assert figures["start_spread_pct"] < settled.AGREE_PCT
    assert figures["lcmlc_x1_iref_top_na"] == pytest.approx(47.1, rel=0.01)
    assert figures["lcmlc_x1_power_ahigh_pw"] == pytest.approx(14.4, rel=0.05)


# the same case under the former start (tstep 1 ms, trapezoidal) stops at the initial timepoint
def test_open_cascode_stops_the_old_start(tmp_path):
    (tmp_path / "header.spice").write_text(kit_header("ss", -40, SS_VDDL))
    netlist = tmp_path / FAULT_CASE
    shutil.copy(CASES / FAULT_CASE, netlist)
    nets = settled.internal_nets(netlist.read_text(), "cordial_lcmlc_x1")
    text = settled.deck("lcmlc_x1", tmp_path / "header.spice", netlist, nets, VDD, SS_VDDL, 0.0)
    start = ".options method=gear\n.control\ntran 1e-09 1 0 0.001\n"
    assert start in text
    (tmp_path / ".spiceinit").write_text(ngspice_batch.spiceinit_text())
    (tmp_path / "old.sp").write_text(text.replace(start, ".control\ntran 0.001 1\n"))
    result = subprocess.run(["ngspice", "-b", "old.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    assert result.returncode != 0, log
    assert re.search(r'Timestep too small; initial timepoint: trouble with node "xahigh\.b"', log), log
