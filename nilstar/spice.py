"""Running ngspice in batch mode, one thread and one folder per run."""

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np


class SpiceError(Exception):
    """A simulation that did not run to its end."""


def run(deck, workdir=None, name="run", timeout=600):
    """Run a deck in its own folder and return that folder."""
    if workdir is None:
        workdir = Path(tempfile.mkdtemp(prefix=f"nilstar-{name}-"))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=workdir, env=environment,
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{workdir}/{name}.sp: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (workdir / f"{name}.out").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "failed" in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit code {result.returncode}"
        raise SpiceError(f"{workdir}/{name}.sp: {detail}")
    return workdir


def read_columns(path, count):
    """Read a wrdata file and return its value columns (every second column)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no data")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SpiceError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return [data[:, 2 * index + 1] for index in range(count)]
