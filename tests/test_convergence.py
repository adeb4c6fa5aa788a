import os
import subprocess
import sys
from pathlib import Path

import pytest

import convergence
from readings import ReadingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "static"
POST = ROOT / "benches" / "convergence.py"


def clean_log():
    return (CASES / "run_log.txt").read_text()


# logs

# each in ngspice 45's words
NOT_CONVERGED = [
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "Error: Transient op failed, timestep too small",
    "Error: Transient op failed, cause unrecorded",
    "DC solution failed -",
    "Transient solution failed -",
    "iteration limit reached",
    "run simulation(s) aborted",
    'doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-22: trouble with node "z"',
]


@pytest.mark.parametrize("line", NOT_CONVERGED)
def test_each_phrase_refuses_the_log_with_its_line(line):
    text = clean_log().replace("No. of Data Rows : 1\n", f"{line}\nNo. of Data Rows : 1\n", 1)
    assert line in text
    with pytest.raises(ReadingError) as error:
        convergence.check_log(text, "run.log")
    assert "run.log: ngspice did not converge on an operating point" in str(error.value)
    assert line.strip() in str(error.value)


def test_every_line_is_quoted_once():
    text = clean_log() + "Warning: source stepping failed\nNote: Transient op started\n" * 2
    with pytest.raises(ReadingError) as error:
        convergence.check_log(text, "run.log")
    assert str(error.value).endswith("Warning: source stepping failed / Note: Transient op started")


@pytest.mark.parametrize("failed", ["Dynamic gmin stepping failed", "True gmin stepping failed"])
def test_gmin_failure_that_source_stepping_mends_passes(failed):
    mended = f"Warning: {failed}\nNote: Starting source stepping\nNote: Source stepping completed\n"
    convergence.check_log(clean_log().replace("No. of Data Rows : 1\n", mended + "No. of Data Rows : 1\n", 1),
                          "run.log")


def test_clean_log_passes():
    convergence.check_log(clean_log(), "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ReadingError, match="run.log is missing, so ngspice wrote no log"):
        convergence.check_log_file(tmp_path / "run.log")


def test_log_file_is_checked(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "fallback_log.txt").read_text())
    with pytest.raises(ReadingError, match="source stepping failed"):
        convergence.check_log_file(tmp_path / "run.log")


# current sums

# the tolerance is 0.01 pA plus 1e-6 of the largest current, 1e6 pA here, so 1.01 pA. The largest is
# VDD in one set and VSS in the other, and comes first or last, so that only the greatest of the
# currents can give the tolerance.
SETS = {
    "vdd_largest": {"vdd": 1e6, "vddl": -3e5, "a": 2.5},
    "vss_largest": {"vdd": 6e5, "vddl": 4e5 - 2.5, "a": 2.5},
}


def currents(name, total, reverse):
    found = dict(SETS[name])
    found["vss"] = total - sum(found.values())
    return dict(reversed(found.items())) if reverse else found


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("name", SETS)
@pytest.mark.parametrize("total, passes", [(1.008, True), (1.012, False), (-1.008, True), (-1.012, False)])
def test_sum_either_side_of_the_tolerance(name, reverse, total, passes):
    given = currents(name, total, reverse)
    assert max(abs(current) for current in given.values()) == pytest.approx(1e6, rel=1e-5)
    if passes:
        assert convergence.check_sum(given, "A low") == pytest.approx(total, abs=1e-6)
    else:
        with pytest.raises(ReadingError, match=rf"A low: the currents into the cell \(.*\) sum to {total:.4g} pA"):
            convergence.check_sum(given, "A low")


def test_small_currents_have_the_floor():
    convergence.check_sum({"vdd": 2.0, "vss": -1.991}, "A high")
    with pytest.raises(ReadingError, match="more than 0.01 pA from zero"):
        convergence.check_sum({"vdd": 2.0, "vss": -1.989}, "A high")


def test_no_currents_fail():
    with pytest.raises(ReadingError, match="A low: no terminal currents to sum"):
        convergence.check_sum({}, "A low")


# as a post script

def run_post(folder, text=None):
    if text is not None:
        (folder / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_post_on_a_clean_log_prints_nothing(tmp_path):
    result = run_post(tmp_path, clean_log())
    assert result.returncode == 0, result.stderr
    assert result.stdout == result.stderr == ""


@pytest.mark.parametrize("text, message", [
    ((CASES / "fallback_log.txt").read_text(), "source stepping failed / Note: Transient op started"),
    (None, "run.log is missing"),
])
def test_post_refuses(tmp_path, text, message):
    result = run_post(tmp_path, text)
    assert result.returncode != 0
    assert result.stderr.startswith("convergence: ")
    assert message in result.stderr
    assert result.stdout == ""
