import itertools
import math
import re
from pathlib import Path

import pytest

import bench_post
from bench_post import ANY_FIGURE, with_value

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
DECK = ROOT / "benches" / "compare.sp"
POST = ROOT / "benches" / "compare.py"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
CELLS = ["lcmlc_x1", "lcmlc_x4", "cmlc_x1", "buf_1"]
KINDS = ["delay_rise_ns", "delay_fall_ns", "energy_fj", "static_alow_nw", "static_ahigh_nw"]


def run_post(folder, text=None):
    return bench_post.run_post(POST, folder, text)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(FIGURE.findall(result.stdout))
    assert len(ANY_FIGURE.findall(result.stdout)) == len(found) == len(CELLS) * len(KINDS)
    assert set(found) == {f"{cell}_{kind}" for cell in CELLS for kind in KINDS}
    return found


# tt_27C, 100 fF. Hand calculation from the log for cordial_lcmlc_x1: 1.2 V * 201.409 fC + 0.20 V *
# 0.157962 fC = 241.7224 fJ over the fourth period, static 62.09775 nW with A low and 0.593006 nW with
# A high, so (241.7224 - 0.5 us * 62.69076 nW) / 2 = 105.1885 fJ.
def test_recorded_run(tmp_path):
    found = figures(run_post(tmp_path, (CASES / "run_log.txt").read_text()))
    assert found == {
        "lcmlc_x1_delay_rise_ns": "168.537",
        "lcmlc_x1_delay_fall_ns": "235.656",
        "lcmlc_x1_energy_fj": "105.189",
        "lcmlc_x1_static_alow_nw": "62.0978",
        "lcmlc_x1_static_ahigh_nw": "0.593006",
        "lcmlc_x4_delay_rise_ns": "150.174",
        "lcmlc_x4_delay_fall_ns": "207.058",
        "lcmlc_x4_energy_fj": "247.397",
        "lcmlc_x4_static_alow_nw": "62.624",
        "lcmlc_x4_static_ahigh_nw": "1.95605",
        "cmlc_x1_delay_rise_ns": "140.535",
        "cmlc_x1_delay_fall_ns": "238.276",
        "cmlc_x1_energy_fj": "152.559",
        "cmlc_x1_static_alow_nw": "62.0928",
        "cmlc_x1_static_ahigh_nw": "0.604666",
        "buf_1_delay_rise_ns": "0.453353",
        "buf_1_delay_fall_ns": "0.396451",
        "buf_1_energy_fj": "78.8592",
        "buf_1_static_alow_nw": "0.112284",
        "buf_1_static_ahigh_nw": "0.0870879",
    }


# the third period's VDD charge either side of 1% of the fourth period's energy, VDDL's share
# being a few hundredths of a fJ (fourth period 241.722 fJ, 527.085 fJ and 336.467 fJ)
@pytest.mark.parametrize("cell, third, settled", [
    ("lcmlc_x1", "2.0340e-13", True),
    ("lcmlc_x1", "1.9942e-13", True),
    ("lcmlc_x1", "2.0345e-13", False),
    ("lcmlc_x1", "1.9937e-13", False),
    ("lcmlc_x4", "4.4358e-13", True),
    ("lcmlc_x4", "4.3484e-13", True),
    ("lcmlc_x4", "4.4363e-13", False),
    ("lcmlc_x4", "4.3479e-13", False),
    ("cmlc_x1", "2.8314e-13", True),
    ("cmlc_x1", "2.7758e-13", True),
    ("cmlc_x1", "2.8319e-13", False),
    ("cmlc_x1", "2.7753e-13", False),
])
def test_settled_within_one_percent(tmp_path, cell, third, settled):
    text = with_value((CASES / "run_log.txt").read_text(), f"{cell}_qvdd_third", third)
    result = run_post(tmp_path, text)
    if settled:
        figures(result)
    else:
        assert result.returncode != 0
        assert f"{cell} has not settled" in result.stderr
        assert not ANY_FIGURE.search(result.stdout)


def truncated(text):
    """The log cut off after the operating point with A low, as when ngspice stops there."""
    cut = text.index("Doing analysis", text.index("buf_1_ivss_alow_pa"))
    return text[:cut]


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: (CASES / "failed_measure_log.txt").read_text(),
                 "no line 'lcmlc_x1_rise = number'", id="failed_measure"),
    pytest.param(truncated, "no line 'lcmlc_x1_rise = number'", id="truncated"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_qvdd_last", "2.01.409e-13"),
                 "not a number", id="garbled"),
    pytest.param(lambda text: with_value(text, "lcmlc_x4_qvdd_last", "4.39.210e-13"),
                 "not a number", id="garbled_lcmlc_x4"),
    pytest.param(lambda text: with_value(text, "cmlc_x1_fall", "2.382763e-07s"),
                 "not a number", id="garbled_cmlc_x1"),
    pytest.param(lambda text: with_value(text, "buf_1_ivdd_ahigh_pa", "nan"), "not finite", id="nan"),
    pytest.param(lambda text: with_value(text, "cmlc_x1_ivddl_ahigh_pa", "nan"), "not finite",
                 id="nan_cmlc_x1"),
    pytest.param(lambda text: re.sub(r"(?m)^lcmlc_x4_qvddl_third.*\n", "", text),
                 "no line 'lcmlc_x4_qvddl_third = number'", id="missing_lcmlc_x4"),
    pytest.param(lambda text: text + text, "printed 2 times", id="repeated"),
    pytest.param(lambda text: "", "no line 'period_us = number'", id="empty"),
    pytest.param(lambda text: with_value(text, "buf_1_a_high_v", "0"),
                 "buf_1: A was held at 0 V", id="a_high_not_applied"),
    pytest.param(lambda text: with_value(text, "cmlc_x1_a_high_v", "0"),
                 "cmlc_x1: A was held at 0 V", id="a_high_not_applied_cmlc_x1"),
    pytest.param(lambda text: with_value(text, "buf_1_fall", "-4.5e-10"),
                 "buf_1: Z crosses before A", id="negative_delay"),
    pytest.param(lambda text: with_value(text, "lcmlc_x4_rise", "-1.5e-07"),
                 "lcmlc_x4: Z crosses before A", id="negative_delay_lcmlc_x4"),
    pytest.param(lambda text: with_value(text, "period_us", "0"), "the period is 0 us", id="no_period"),
    # 0.011 pA off a sum that may stray 0.0101 pA from zero
    pytest.param(lambda text: with_value(text, "buf_1_ivss_ahigh_pa", "-8.650578556e+01"),
                 "buf_1, ahigh: the currents into the cell", id="unbalanced"),
    # 0.0115 pA off a sum that may stray 0.01165 pA from zero and stands at 0.0003 pA
    pytest.param(lambda text: with_value(text, "lcmlc_x4_ivss_ahigh_pa", "-1.654236814e+03"),
                 "lcmlc_x4, ahigh: the currents into the cell", id="unbalanced_lcmlc_x4"),
    pytest.param(None, "is missing", id="missing"),
])
def test_bad_output_prints_no_figure(tmp_path, change, message):
    text = change((CASES / "run_log.txt").read_text()) if change else None
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


# Stand-ins of ideal elements. Z is pulled to VDD and to VSS by two switches that turn at A = half
# its swing, so each period draws exactly (Cint + cload) * VDD from VDD, and Z crosses VDD / 2 at
# ln 2 * Ron * C after A crosses. A B-source draws a current from each supply that is linear in A,
# so over a full period it draws the mean of its A-low and A-high values, which the operating points
# give. The pull-up and pull-down resistances differ, the cells differ in which is larger, and no two
# cells share a figure, so a swapped edge or a swapped cell shows.
VDD = 1.2
VDDL = 0.21
PERIOD = 1e-6
ROFF = 1e12
STAND_INS = {
    "lcmlc_x1": {"swing": VDDL, "cint": 20e-15, "ron_up": 400e3, "ron_down": 200e3,
                 "vdd": (50e-9, 1e-9), "vddl": (20e-12, 30e-12)},
    "lcmlc_x4": {"swing": VDDL, "cint": 60e-15, "ron_up": 150e3, "ron_down": 350e3,
                 "vdd": (60e-9, 3e-9), "vddl": (25e-12, 35e-12)},
    "cmlc_x1": {"swing": VDDL, "cint": 10e-15, "ron_up": 250e3, "ron_down": 600e3,
                "vdd": (40e-9, 2e-9), "vddl": (15e-12, 40e-12)},
    "buf_1": {"swing": VDD, "cint": 5e-15, "ron_up": 100e3, "ron_down": 300e3,
              "vdd": (10e-9, 30e-9), "vddl": (0, 0)},
}

SUBCKTS = {"lcmlc_x1": ("cordial_lcmlc_x1 A Z VDD VDDL VSS", "Z", "VDDL"),
           "lcmlc_x4": ("cordial_lcmlc_x4 A Z VDD VDDL VSS", "Z", "VDDL"),
           "cmlc_x1": ("cordial_cmlc_x1 A Z VDD VDDL VSS", "Z", "VDDL"),
           "buf_1": ("sg13g2_buf_1 X A VDD VSS", "X", "VDD")}


def stand_in(cell):
    header, output, top = SUBCKTS[cell]
    values = STAND_INS[cell]
    lines = [f".subckt {header}"]
    for supply in ("vdd", "vddl"):
        low, high = values[supply]
        if supply in header.lower().split():
            lines.append(f"B{supply} {supply.upper()} VSS "
                         f"I = {low:.6g} + ({high - low:.6g}) * V(A) / {values['swing']:.6g}")
    switch = f"vt={values['swing'] / 2:.6g} vh=0 roff={ROFF:.6g}"
    lines += [f"Sup VDD {output} A VSS up_{cell}",
              f"Sdown {output} VSS {top} A down_{cell}",
              f"Cint {output} VSS {values['cint']:.6g}",
              f".model up_{cell} sw {switch} ron={values['ron_up']:.6g}",
              f".model down_{cell} sw {switch} ron={values['ron_down']:.6g}",
              ".ends"]
    return "\n".join(lines) + "\n"


def hand_figures(cell, cload):
    """The stand-in's figures as a hand calculation from its charge per period and its static currents."""
    values = STAND_INS[cell]
    capacitance = values["cint"] + cload
    leak = {"alow": VDD / (ROFF + values["ron_down"]), "ahigh": VDD / (ROFF + values["ron_up"])}
    static_w = {state: VDD * (values["vdd"][index] + leak[state]) + VDDL * values["vddl"][index]
                for index, state in enumerate(leak)}

    charge_vdd = capacitance * VDD + PERIOD * (sum(values["vdd"]) + sum(leak.values())) / 2
    charge_vddl = PERIOD * sum(values["vddl"]) / 2
    period_j = charge_vdd * VDD + charge_vddl * VDDL
    energy_j = (period_j - PERIOD / 2 * sum(static_w.values())) / 2
    # with the static share taken out, what is left is the charging of Z
    assert energy_j == pytest.approx(capacitance * VDD ** 2 / 2, rel=1e-6)
    return {
        f"{cell}_delay_rise_ns": math.log(2) * values["ron_up"] * capacitance * 1e9,
        f"{cell}_delay_fall_ns": math.log(2) * values["ron_down"] * capacitance * 1e9,
        f"{cell}_energy_fj": energy_j * 1e15,
        f"{cell}_static_alow_nw": static_w["alow"] * 1e9,
        f"{cell}_static_ahigh_nw": static_w["ahigh"] * 1e9,
    }, period_j * 1e15, PERIOD / 2 * sum(static_w.values()) * 1e15


def ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    bench_post.run_ngspice(folder, deck)


def run_bench(folder, cells, cload):
    """The deck as signoff runs it, with the parameters before the body and again after it."""
    parameters = f".param vdd={VDD}\n.param vddl={VDDL}\n.param cload={cload}\n"
    title, body = DECK.read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.end\s*\Z", "", body)
    (folder / "bench.sp").write_text(f"{title}\n{parameters}{cells}{body}{parameters}.end\n")
    ngspice(folder, "bench.sp")
    return run_post(folder)


@pytest.mark.parametrize("cload", [0, 100e-15])
def test_stand_in_energy_matches_hand_calculation(tmp_path, cload):
    found = figures(run_bench(tmp_path, "".join(stand_in(cell) for cell in CELLS), cload))
    expected = {}
    for cell in CELLS:
        hand, period_fj, static_fj = hand_figures(cell, cload)
        expected |= hand
        energy = hand[f"{cell}_energy_fj"]
        assert float(found[f"{cell}_energy_fj"]) == pytest.approx(energy, rel=1e-3), cell
        # what the tolerance must tell apart: no halving, static energy subtracted twice, and the
        # whole period's static energy subtracted after halving
        for wrong in (2 * energy, energy - static_fj / 2, period_fj / 2 - 2 * static_fj):
            assert abs(wrong - energy) > 0.02 * energy, cell

        for name in (f"{cell}_static_alow_nw", f"{cell}_static_ahigh_nw"):
            assert float(found[name]) == pytest.approx(hand[name], rel=1e-5), name
        rise, fall = (f"{cell}_delay_{edge}_ns" for edge in ("rise", "fall"))
        for name in (rise, fall):
            assert float(found[name]) == pytest.approx(hand[name], rel=0.01), name
        assert abs(hand[rise] - hand[fall]) > 0.05 * hand[fall], cell

    # a figure read from the wrong cell lands well outside the tolerances above
    for kind in KINDS:
        for first, second in itertools.combinations(CELLS, 2):
            one, other = expected[f"{first}_{kind}"], expected[f"{second}_{kind}"]
            assert abs(one - other) > 0.03 * max(one, other), (kind, first, second)
