import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")
TOOLS = ["signoff", "ngspice", "openroad", "yosys", "iverilog", "vvp"]

# the scratch make runs as a top-level make, also when pytest itself runs under make ci
MACHINE = {key: value for key, value in os.environ.items() if not key.startswith("MAKE") and key != "MFLAGS"}


@pytest.fixture
def scratch(tmp_path):
    """A copy of the Makefile and the cell table it reads, so that nothing the goals run can reach the project."""
    folder = tmp_path / "project"
    for path in ("Makefile", "requirements.txt", "layout/cell_table.py", "cells/table.txt"):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)
    return folder


def python_only(tmp_path):
    """A PATH folder that holds python3 alone, which the Makefile needs to read the cell table."""
    folder = tmp_path / "python"
    folder.mkdir()
    # python3 on PATH may be a shim that needs more of PATH, so the interpreter it runs is linked
    real = subprocess.run(["python3", "-c", "import sys; print(sys.executable)"], env=MACHINE,
                          capture_output=True, text=True, check=True).stdout.strip()
    (folder / "python3").symlink_to(real)
    return folder


def make(folder, goal, environment):
    # -n, so that a guard that fails to stop make prints recipes instead of running them
    return subprocess.run([MAKE, "-n", goal], cwd=folder, env=environment, capture_output=True, text=True)


def setup_lines(result):
    return [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("make ")]


def stopped(result):
    """The run stopped at the set-up check, before printing any step."""
    lines = (result.stdout + result.stderr).splitlines()
    return result.returncode != 0 and all(line.startswith("make ") or "not set up" in line for line in lines)


def without(*names):
    return {key: value for key, value in MACHINE.items() if key not in names}


@pytest.mark.parametrize("goal", ["block", "all", "ci"])
def test_flow_home_unset_stops(scratch, goal):
    result = make(scratch, goal, without("FLOW_HOME"))
    assert stopped(result)
    assert f"make {goal}: FLOW_HOME is not set. It must point at the flow folder of OpenROAD-flow-scripts" in setup_lines(result)[0]


@pytest.mark.parametrize("goal", ["lib", "gls", "test", "signoff", "all", "ci"])
def test_pdk_root_unset_stops(scratch, goal):
    result = make(scratch, goal, without("PDK_ROOT"))
    assert stopped(result)
    assert any("PDK_ROOT is not set. It must point at the folder that holds the IHP SG13G2 kit" in line
               for line in setup_lines(result))


@pytest.mark.parametrize("name, goal", [("PDK_ROOT", "gls"), ("FLOW_HOME", "block")])
def test_variable_on_an_empty_folder_stops(scratch, tmp_path, name, goal):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = make(scratch, goal, MACHINE | {name: str(empty)})
    assert stopped(result)
    assert f"{name} is {empty}, which is not" in setup_lines(result)[0]


def test_both_variables_unset_are_both_named(scratch):
    result = make(scratch, "ci", without("PDK_ROOT", "FLOW_HOME"))
    assert stopped(result)
    assert len(setup_lines(result)) == 2


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_tool_stops(scratch, tmp_path, tool):
    tools = tmp_path / "bin"
    tools.mkdir()
    for other in TOOLS:
        if other != tool:
            found = shutil.which(other)
            assert found, f"{other} is not on PATH"
            (tools / other).symlink_to(found)
    result = make(scratch, "ci", MACHINE | {"PATH": f"{tools}:{python_only(tmp_path)}"})
    assert stopped(result)
    [line] = setup_lines(result)
    assert line.startswith(f"make ci: {tool} is not on PATH. It must be ")


# goals whose recipes -n prints in full on a set-up machine
@pytest.mark.parametrize("goal", ["cells", "lef", "lib", "gls", "check-vddl", "signoff", "test", "pending"])
def test_set_up_machine_passes(scratch, goal):
    result = make(scratch, goal, MACHINE)
    assert result.returncode == 0, result.stderr
    assert not setup_lines(result)


def test_goal_that_needs_nothing_ignores_the_machine(scratch, tmp_path):
    result = make(scratch, "cells", without("PDK_ROOT", "FLOW_HOME") | {"PATH": str(python_only(tmp_path))})
    assert result.returncode == 0, result.stderr


def test_without_python_the_table_stops_every_goal(scratch):
    result = make(scratch, "cells", MACHINE | {"PATH": "/nonexistent"})
    assert result.returncode != 0
    assert "the cell table cells/table.txt cannot be read" in result.stderr
    assert not result.stdout
