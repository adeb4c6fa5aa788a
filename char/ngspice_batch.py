"""Batch runs of ngspice on the IHP SG13G2 kit, each deck in a folder of its own."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))

import convergence

LOG_FILE = "ngspice.log"
TROUBLE = re.compile(
    r"(?im)^.*\b(error|warning|failed|interrupted|aborted|singular|too small|timestep)\b.*$")
# gmin stepping that fails hands over to source stepping, whose own failure convergence.check_log refuses
GMIN_STEPPING = re.compile(r"(?i)^\s*warning: (dynamic|true) gmin stepping failed\s*$")


class NgspiceError(Exception):
    pass


def spiceinit_text(error=NgspiceError):
    """The kit's .spiceinit, with ngspice held to one thread."""
    if "PDK_ROOT" not in os.environ:
        raise error("PDK_ROOT is not set")
    kit_init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not kit_init.is_file():
        raise error(f"{kit_init} is missing")
    # ten digits, so that the currents of an operating point can be summed to the tolerance of benches/convergence.py
    return kit_init.read_text() + "\nset num_threads=1\nset numdgt=10\n"


def check_log(text, where, error=NgspiceError, mended=False):
    """Raise error on an operating point that did not converge or on any trouble in the log; with
    mended, a gmin stepping failure that source stepping then mends is no trouble."""
    convergence.check_log(text, where, error)
    for trouble in TROUBLE.finditer(text):
        if not (mended and GMIN_STEPPING.match(trouble.group(0))):
            raise error(f"{where}: ngspice reported {trouble.group(0).strip()!r}")


def run(folder, deck, error=NgspiceError, mended=False):
    """Run deck in folder and return its log, kept in LOG_FILE; a failed exit or trouble in the log raises error."""
    # the kit's .spiceinit finds the PSP OSDI through $PDK
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / LOG_FILE).write_text(log)
    if result.returncode != 0:
        raise error(f"{folder / LOG_FILE}: ngspice exited with {result.returncode}")
    check_log(log, folder / LOG_FILE, error, mended)
    return log


def run_all(run_one, folders, jobs):
    """Call run_one on every folder, on jobs workers of one ngspice each."""
    # the first failure stops runs that have not started and is raised
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, folder) for folder in folders]
        for future in as_completed(futures):
            if future.exception():
                pool.shutdown(cancel_futures=True)
                raise future.exception()
