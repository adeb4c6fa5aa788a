"""Run a bench's post script as signoff does, and ngspice on a test deck."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# what signoff takes for a figure in a post script's output
ANY_FIGURE = re.compile(r"(?m)^\s*[A-Za-z_][\w.]*\s*=")
TROUBLE = re.compile(r"(?m)^\s*(Error|error:|Warning)")
# what ngspice 45 prints when gmin and source stepping fail and it falls back to its transient op,
# as in tests/cases/static/fallback_log.txt
FALLBACK = """Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

"""


def with_value(text, name, word):
    changed, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", lambda match: match[1] + word, text)
    assert count == 1, f"{name} is not in the case"
    return changed


def with_fallback(text):
    """A log of transient runs, as ngspice gives it when the first run's operating point fell back."""
    assert "Initial Transient Solution" in text, "the case has no transient"
    return text.replace("Initial Transient Solution", FALLBACK + "Initial Transient Solution", 1)


def run_post(post, folder, text=None, arguments=()):
    """Run post with arguments in folder as signoff does, after writing text as the deck's log if given."""
    if text is not None:
        (folder / "run.log").write_text(text)
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(post), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def run_ngspice(folder, deck):
    """Run deck in folder with one thread, keep its output as run.log and return it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert not TROUBLE.search(result.stdout + result.stderr), result.stdout[-2000:]
    (folder / "run.log").write_text(result.stdout)
    return result.stdout


def run_ngspice_as_signoff(folder, deck):
    """Run deck in folder with one thread and keep both of its streams as run.log, whatever they hold."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result
