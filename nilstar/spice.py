"""Running ngspice in batch mode, one thread and one folder per run."""

import functools
import hashlib
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np


class SpiceError(Exception):
    """A simulation that did not run to its end."""


# start-up settings the sign-off gives every run; without them the same seed draws other
# mismatch samples, and the kit loads about five times slower
STARTUP = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
           "set ngbehavior=hsa")


def startup_file(folder):
    """Write the start-up file into a run folder and return the environment that reads it."""
    (Path(folder) / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    return dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))


def run(deck, workdir=None, name="run", timeout=600):
    """Run a deck in its own folder and return that folder."""
    if workdir is None:
        workdir = Path(tempfile.mkdtemp(prefix=f"nilstar-{name}-"))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(deck)
    environment = startup_file(workdir.resolve())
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
    """The named folder, kept; or a temporary one, removed afterwards.

    A named folder that this call created, and the parents it created, are removed again where they
    are left empty, as by a design refused before its first run.
    """
    if path:
        path = Path(path)
        created = [folder for folder in (path, *path.parents) if not folder.exists()]
        path.mkdir(parents=True, exist_ok=True)
        try:
            yield path
        finally:
            for folder in created:
                try:
                    folder.rmdir()
                except OSError:
                    break
        return
    folder = Path(tempfile.mkdtemp(prefix="nilstar-"))
    try:
        yield folder
    finally:
        shutil.rmtree(folder, ignore_errors=True)


@functools.lru_cache(maxsize=1)
def version():
    """What ngspice -v prints: its release, build options and creation date, which enter every cache key."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError("ngspice -v ran past 60 s") from None
    text = (result.stdout + result.stderr).strip()
    if not re.search(r"ngspice-\S+", text):
        raise SpiceError(f"ngspice -v printed no version: {text[:200]!r}")
    return text


# .lib FILE SECTION and .include FILE; a .lib with one word opens a section of a library
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(\s+\S+)?", re.IGNORECASE)


def _included(text, folder, lib_needs_section):
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        keyword = line.split()[0].lower()
        if keyword == ".lib" and lib_needs_section and not match.group(2):
            continue
        path = Path(match.group(1).strip("\"'"))
        found.append(path if path.is_absolute() else folder / path)
    return found


@functools.lru_cache(maxsize=None)
def _read_model(path, mtime_ns, size):
    """(hash, included files) of one model file, read once per state of the file."""
    data = Path(path).read_bytes()
    return hashlib.sha256(data).hexdigest(), tuple(
        _included(data.decode(errors="replace"), Path(path).parent, lib_needs_section=True))


def model_files(deck, folder="."):
    """{file: hash} of every file the deck includes, and of every file those include in turn."""
    seen, pending = {}, _included(deck, Path(folder), lib_needs_section=False)
    while pending:
        path = os.path.abspath(pending.pop())
        if path in seen:
            continue
        try:
            status = os.stat(path)
            digest, included = _read_model(path, status.st_mtime_ns, status.st_size)
        except OSError as error:
            raise SpiceError(f"{path}: the deck includes a file that cannot be read ({error.strerror})") from None
        seen[path] = digest
        pending += included
    return {Path(path): digest for path, digest in sorted(seen.items())}


def cache_key(deck, folder="."):
    """Hash of the deck, the start-up settings, the ngspice version and every model file it
    includes (a relative path taken from folder)."""
    digest = hashlib.sha256(deck.encode())
    digest.update(b"\0" + "\n".join(STARTUP).encode())
    digest.update(b"\0" + version().encode())
    for path, file_digest in model_files(deck, folder).items():
        digest.update(f"\0{path}\0{file_digest}".encode())
    return digest.hexdigest()[:16]


def cached(deck, parent, prefix, name, data):
    """Run a deck once into a folder named by its key, and return that folder.

    The key covers the deck, the ngspice version and the model files the deck includes, so a
    changed kit or simulator runs again. The folder is reused only when it holds the data file
    and a marker written after a clean run, so a run that failed after writing its data is run
    again.
    """
    folder = Path(parent) / f"{prefix}-{cache_key(deck, parent)}"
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


def cached_all(jobs, done=None):
    """Run cached() for every (deck, parent, prefix, name, data) job, one ngspice per core; done(index),
    where given, is called as each job ends, one call at a time."""
    jobs = list(jobs)
    ending = threading.Lock()

    def one(index):
        folder = cached(*jobs[index])
        if done is not None:
            with ending:
                done(index)
        return folder

    with ThreadPoolExecutor(max_workers=min(len(jobs), workers()) or 1) as pool:
        return list(pool.map(one, range(len(jobs))))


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


def read_printed(path, groups, error, what):
    """[{key: value}] per group of a file of "name = value" lines that ngspice printed in order.

    groups holds (where, [(key, name, shown)]) in the order of the lines; every line must be the
    expected name with a finite number, and nothing may follow the last group. Any other file
    raises error, naming the file, the group's where and the figure as shown.
    """
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as failure:
        raise error(f"{path}: cannot read {what} ({failure.strerror})") from None
    found, position = [], 0
    for where, expected in groups:
        values = {}
        for key, name, shown in expected:
            if position >= len(lines):
                raise error(f"{path}: {where}: the result ends before {name}")
            printed, equals, text = lines[position].partition(" = ")
            if not equals or printed.strip().lower() != name:
                raise error(f"{path}: {where}: expected {name}, found {lines[position]!r}")
            try:
                value = float(text)
            except ValueError:
                raise error(f"{path}: {where}: unparsed value in {lines[position]!r}") from None
            if not math.isfinite(value):
                raise error(f"{path}: {where}: {shown} is not a number")
            values[key] = value
            position += 1
        found.append(values)
    if position != len(lines):
        raise error(f"{path}: {len(lines) - position} lines past the last of {what}")
    return found
