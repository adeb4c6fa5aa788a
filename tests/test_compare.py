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
CELLS = ["lcmlc_x1", "buf_1"]
KINDS = ["delay_rise_ns", "delay_fall_ns", "energy_fj", "static_alow_nw", "static_ahigh_nw"]



def run_post(folder, text=None):
    return bench_post.run_post(POST, folder, text)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = dict(FIGURE.findall(result.stdout))
    assert len(ANY_FIGURE.findall(result.stdout)) == len(found) == len(CELLS) * len(KINDS)
    assert set(found) == {f"{cell}_{kind}" for cell in CELLS for kind in KINDS}
    return found


# tt_27C, 100 fF. Hand calculation from the log: 1.2 V * 232.778 fC + 0.21 V * 0.237817 fC = 279.3835 fJ over
# the fourth period, static 71.39616 nW with A low and 0.324784 nW with A high, so
# (279.3835 - 0.5 us * 71.72094 nW) / 2 = 121.7615 fJ.
def test_recorded_run(tmp_path):
    found = figures(run_post(tmp_path, (CASES / "run_log.txt").read_text()))
    assert found == {
        "lcmlc_x1_delay_rise_ns": "194.381",
        "lcmlc_x1_delay_fall_ns": "231.534",
        "lcmlc_x1_energy_fj": "121.762",
        "lcmlc_x1_static_alow_nw": "71.3962",
        "lcmlc_x1_static_ahigh_nw": "0.324784",
        "buf_1_delay_rise_ns": "0.45344",
        "buf_1_delay_fall_ns": "0.396449",
        "buf_1_energy_fj": "78.8532",
        "buf_1_static_alow_nw": "0.112283",
        "buf_1_static_ahigh_nw": "0.0870879",
    }


# the third period's VDD charge either side of 1% from the fourth's (232.778 fC), VDDL's share of
# the period energy being 0.05 fJ
@pytest.mark.parametrize("third, settled", [
    ("2.3509e-13", True),
    ("2.3047e-13", True),
    ("2.3516e-13", False),
    ("2.3040e-13", False),
])
def test_settled_within_one_percent(tmp_path, third, settled):
    text = with_value((CASES / "run_log.txt").read_text(), "lcmlc_x1_qvdd_third", third)
    result = run_post(tmp_path, text)
    if settled:
        figures(result)
    else:
        assert result.returncode != 0
        assert "lcmlc_x1 has not settled" in result.stderr
        assert not ANY_FIGURE.search(result.stdout)


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: (CASES / "failed_measure_log.txt").read_text(),
                 "no line 'lcmlc_x1_rise = number'", id="failed_measure"),
    pytest.param(lambda text: (CASES / "truncated_log.txt").read_text(),
                 "no line 'lcmlc_x1_rise = number'", id="truncated"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_qvdd_last", "2.32.778e-13"),
                 "not a number", id="garbled"),
    pytest.param(lambda text: with_value(text, "buf_1_ivdd_ahigh_pa", "nan"), "not finite", id="nan"),
    pytest.param(lambda text: text + text, "printed 2 times", id="repeated"),
    pytest.param(lambda text: "", "no line 'period_us = number'", id="empty"),
    pytest.param(lambda text: with_value(text, "buf_1_a_high_v", "0"),
                 "buf_1: A was held at 0 V", id="a_high_not_applied"),
    pytest.param(lambda text: with_value(text, "buf_1_fall", "-4.5e-10"),
                 "buf_1: Z crosses before A", id="negative_delay"),
    pytest.param(lambda text: with_value(text, "period_us", "0"), "the period is 0 us", id="no_period"),
    # 0.011 pA off a sum that may stray 0.0101 pA from zero
    pytest.param(lambda text: with_value(text, "buf_1_ivss_ahigh_pa", "-8.650578556e+01"),
                 "buf_1, ahigh: the currents into the cell", id="unbalanced"),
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
# give. The pull-up and pull-down resistances differ, and the cells differ in which is larger, so a
# swapped edge shows.
VDD = 1.2
VDDL = 0.21
PERIOD = 1e-6
ROFF = 1e12
STAND_INS = {
    "lcmlc_x1": {"swing": VDDL, "cint": 20e-15, "ron_up": 400e3, "ron_down": 200e3,
                 "vdd": (50e-9, 1e-9), "vddl": (20e-12, 30e-12)},
    "buf_1": {"swing": VDD, "cint": 5e-15, "ron_up": 100e3, "ron_down": 300e3,
              "vdd": (10e-9, 30e-9), "vddl": (0, 0)},
}

SUBCKTS = {"lcmlc_x1": ("cordial_lcmlc_x1 A Z VDD VDDL VSS", "Z", "VDDL"),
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
    found = figures(run_bench(tmp_path, stand_in("lcmlc_x1") + stand_in("buf_1"), cload))
    for cell in CELLS:
        expected, period_fj, static_fj = hand_figures(cell, cload)
        energy = expected[f"{cell}_energy_fj"]
        assert float(found[f"{cell}_energy_fj"]) == pytest.approx(energy, rel=1e-3), cell
        # what the tolerance must tell apart: no halving, static energy subtracted twice, and the
        # whole period's static energy subtracted after halving
        for wrong in (2 * energy, energy - static_fj / 2, period_fj / 2 - 2 * static_fj):
            assert abs(wrong - energy) > 0.02 * energy, cell

        for name in (f"{cell}_static_alow_nw", f"{cell}_static_ahigh_nw"):
            assert float(found[name]) == pytest.approx(expected[name], rel=1e-5), name
        for name in (f"{cell}_delay_rise_ns", f"{cell}_delay_fall_ns"):
            assert float(found[name]) == pytest.approx(expected[name], rel=0.01), name
