"""OpenSTA runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import WardError

SCRIPTS = Path(__file__).resolve().parents[2] / "sta"
REPORT = re.compile(r"read library (\S+) with (\d+) cells")
TIMEOUT = 120


def read_library(path) -> tuple[str, int]:
    """(library name, cell count) as OpenSTA reads the library at `path` with sta/read_library.tcl. Any other line
    that OpenSTA prints (a warning or an error), a non-zero exit and a missing `sta` are each a WardError."""
    path = Path(path)
    binary = shutil.which("sta")
    if binary is None:
        raise WardError(f"OpenSTA (sta) is not on PATH, so {path} cannot be read: install OpenSTA")

    # run the script
    command = [binary, "-no_init", "-no_splash", "-exit", str(SCRIPTS / "read_library.tcl")]
    try:
        run = subprocess.run(command, env=dict(os.environ, WARD_STACK_LIBRARY=str(path.resolve())),
                             stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise WardError(f"OpenSTA did not finish reading {path} within {TIMEOUT} s") from None

    # judge what it printed
    lines = [line.strip() for line in run.stdout.splitlines() if line.strip()]
    reports = [match for line in lines if (match := REPORT.fullmatch(line))]
    others = [line for line in lines if not REPORT.fullmatch(line)]
    more = f" (and {len(others) - 1} more lines)" if len(others) > 1 else ""
    if run.returncode != 0:
        status = f"signal {-run.returncode}" if run.returncode < 0 else f"status {run.returncode}"
        said = f": {others[0]}{more}" if others else ", printing nothing"
        raise WardError(f"OpenSTA stopped with {status} reading {path}{said}")
    if others:
        raise WardError(f"OpenSTA read {path} with a message: {others[0]}{more}")
    if len(reports) != 1:
        raise WardError(f"OpenSTA reported {len(reports)} libraries read from {path}, not one")
    return reports[0][1], int(reports[0][2])
