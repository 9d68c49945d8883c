"""Running ngspice in batch mode, one thread and one folder per run."""

import hashlib
import os
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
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


@contextmanager
def work_folder(path=None):
    """The named folder, kept; or a temporary one, removed afterwards."""
    if path:
        Path(path).mkdir(parents=True, exist_ok=True)
        yield Path(path)
        return
    folder = Path(tempfile.mkdtemp(prefix="nilstar-"))
    try:
        yield folder
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def cached(deck, parent, prefix, name, data):
    """Run a deck once into a folder named by its hash, and return that folder.

    The folder is reused only when it holds the data file and a marker written after a
    clean run, so a run that failed after writing its data is run again.
    """
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    folder = Path(parent) / f"{prefix}-{key}"
    marker = folder / f"{name}.done"
    if not ((folder / data).is_file() and marker.is_file()):
        marker.unlink(missing_ok=True)
        run(deck, folder, name=name)
        marker.touch()
    return folder


def workers():
    """Cores this process may use, at least one."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def cached_all(jobs):
    """Run cached() for every (deck, parent, prefix, name, data) job, one ngspice per core."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=min(len(jobs), workers()) or 1) as pool:
        return list(pool.map(lambda job: cached(*job), jobs))


def read_columns(path, count):
    """Read a wrdata file and return its value columns (every second column)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice wrote no data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: unparsed data ({error})") from None
    if data.shape[1] != 2 * count:
        raise SpiceError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return [data[:, 2 * index + 1] for index in range(count)]
