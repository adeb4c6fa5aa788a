import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import bench_post
import cell_table
import swing_decks
from bench_post import ANY_FIGURE, with_value

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "swing"
POST = ROOT / "benches" / "swing.py"
FIGURES = re.compile(r"(?m)^(\w+_z_(?:low|high)_v) = (\S+)$")
CONVERTERS = cell_table.names("converter")


def run_post(folder, text=None, converters=("lcmlc_x1",)):
    return bench_post.run_post(POST, folder, text, converters)


def figures(result, count=2):
    assert result.returncode == 0, result.stderr
    assert len(ANY_FIGURE.findall(result.stdout)) == count
    return {name: float(value) for name, value in FIGURES.findall(result.stdout)}


def with_converter(text, converter, low, high):
    """The log with readings of a second converter, its levels the same in both periods."""
    readings = "".join(f"{converter}_z_{level}_{period}=  {value:.6e}\n"
                       for level, value in (("high", high), ("low", low)) for period in ("second", "third"))
    return text.replace("\n\nTotal analysis time", "\n" + readings + "\nTotal analysis time", 1)


def test_levels_of_the_recorded_run(tmp_path):
    result = run_post(tmp_path, (CASES / "run_log.txt").read_text())
    assert figures(result) == {"lcmlc_x1_z_low_v": pytest.approx(9.364730e-07),
                               "lcmlc_x1_z_high_v": pytest.approx(1.2)}


# readings either side of the 2% limits (0.024 V and 1.176 V), the worse one in either period
@pytest.mark.parametrize("level, second, third, worse", [
    ("low", "0.0239", "0.0241", 0.0241),
    ("low", "0.0241", "0.0239", 0.0241),
    ("high", "1.1759", "1.1761", 1.1759),
    ("high", "1.1761", "1.1759", 1.1759),
])
def test_worse_period_is_reported(tmp_path, level, second, third, worse):
    text = (CASES / "run_log.txt").read_text()
    text = with_value(text, f"lcmlc_x1_z_{level}_second", second)
    text = with_value(text, f"lcmlc_x1_z_{level}_third", third)
    assert figures(run_post(tmp_path, text))[f"lcmlc_x1_z_{level}_v"] == worse


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: (CASES / "failed_measure_log.txt").read_text(),
                 "no line 'lcmlc_x1_z_low_third = number'", id="failed_measure"),
    pytest.param(lambda text: (CASES / "truncated_log.txt").read_text(),
                 "no line 'lcmlc_x1_z_low_third = number'", id="truncated"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_z_low_second", "9.3647.12e-07"),
                 "not a number", id="garbled"),
    pytest.param(lambda text: with_value(text, "lcmlc_x1_z_high_third", "nan"), "not finite", id="nan"),
    pytest.param(lambda text: text + text, "printed 2 times", id="repeated"),
    pytest.param(lambda text: "", "no line 'lcmlc_x1_z_low_second = number'", id="empty"),
    pytest.param(bench_post.with_fallback, "source stepping failed / Note: Transient op started", id="fallback"),
    pytest.param(None, "is missing", id="missing"),
])
def test_bad_output_prints_no_figure(tmp_path, change, message):
    text = change((CASES / "run_log.txt").read_text()) if change else None
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


def test_each_converter_keeps_its_own_levels(tmp_path):
    text = with_converter((CASES / "run_log.txt").read_text(), "lcmlc_x4", 0.0241, 1.1759)
    found = figures(run_post(tmp_path, text, ("lcmlc_x1", "lcmlc_x4")), count=4)
    assert found == {"lcmlc_x1_z_low_v": pytest.approx(9.364730e-07), "lcmlc_x1_z_high_v": pytest.approx(1.2),
                     "lcmlc_x4_z_low_v": pytest.approx(0.0241), "lcmlc_x4_z_high_v": pytest.approx(1.1759)}


@pytest.mark.parametrize("converters, message", [
    pytest.param((), "name the converters that the deck holds", id="no_names"),
    pytest.param(("lcmlc_x1", "lcmlc_x4"), "no line 'lcmlc_x4_z_low_second = number'", id="missing_converter"),
    pytest.param(("cmlc_x1",), "no line 'cmlc_x1_z_low_second = number'", id="other_converter"),
])
def test_converters_without_readings_print_no_figure(tmp_path, converters, message):
    result = run_post(tmp_path, (CASES / "run_log.txt").read_text(), converters)
    assert result.returncode != 0
    assert message in result.stderr
    assert not ANY_FIGURE.search(result.stdout)


# the deck on stand-ins whose Z follows A through 1 Mohm, so that with 100 fF Z settles with
# tau = 100 ns, and 400 ns after an edge it still lies 1.2 V * 1.005 * exp(-4) from its rail
STAND_IN = """
.subckt {cell} A Z VDD VDDL VSS
Bfollow follow VSS V = V(VDD) * V(A) / V(VDDL)
Rout follow Z 1Meg
.ends
"""


def remainder(time, tau, ramp=1e-9):
    """The part of a step through a first-order lag still missing a time after the start of its ramp."""
    return tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)


def stand_in_levels(cload):
    """Low and high levels of the stand-in, in its periodic steady state at 1 MHz."""
    if cload == 0:
        return 0.0, 1.2
    tau = 1e6 * cload
    start_low = 1.2 * remainder(500e-9, tau) / (1 + remainder(500e-9, tau))
    high = 1.2 - (1.2 - start_low) * remainder(400e-9, tau)
    return 1.2 - high, high


DECKS = [("swing.sp", CONVERTERS)] + [(f"swing_{swing_decks.short(cell)}.sp", [cell]) for cell in CONVERTERS]


@pytest.mark.parametrize("deck, cells", DECKS, ids=[deck for deck, _ in DECKS])
@pytest.mark.parametrize("cload, words", [(100e-15, "100f"), (0, "0")])
def test_deck_reads_z_400_ns_after_each_edge(tmp_path, deck, cells, cload, words):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    header = f".param vdd=1.2 vddl=0.23 cload={words}\n"
    stand_ins = "".join(STAND_IN.format(cell=cell) for cell in cells)
    (tmp_path / "bench.sp").write_text(f"{title}\n{header}{stand_ins}{body}")
    log = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert log.returncode == 0, log.stdout[-2000:] + log.stderr[-2000:]
    (tmp_path / "run.log").write_text(log.stdout)

    low, high = stand_in_levels(cload)
    shorts = [swing_decks.short(cell) for cell in cells]
    readings = dict(re.findall(r"(?m)^(\w+_z_\w+_(?:second|third))\s*=\s*(\S+)$", log.stdout))
    assert len(readings) == 4 * len(cells)
    for converter in shorts:
        for period in ("second", "third"):
            assert float(readings[f"{converter}_z_low_{period}"]) == pytest.approx(low, abs=1e-4)
            assert float(readings[f"{converter}_z_high_{period}"]) == pytest.approx(high, abs=1e-4)
    found = figures(run_post(tmp_path, converters=shorts), count=2 * len(cells))
    for converter in shorts:
        assert found[f"{converter}_z_low_v"] == pytest.approx(low, abs=1e-4)
        assert found[f"{converter}_z_high_v"] == pytest.approx(high, abs=1e-4)
