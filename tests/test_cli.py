"""The nilstar command as a new user meets it: caches, printed paths and the headroom verdict."""

import os
import subprocess
import sys
from pathlib import Path

from conftest import ROOT


# caches

def empty_home(tmp_path, **settings):
    """An environment whose HOME is an empty folder and which names no cache folder of its own."""
    home = tmp_path / "home"
    home.mkdir(parents=True)
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MPLCONFIGDIR", "XDG_CACHE_HOME", "XDG_CONFIG_HOME", "PYTHONPYCACHEPREFIX")}
    environment.update(HOME=str(home), PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", **settings)
    return home, environment


def written_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def run_python(code, environment, cwd):
    return subprocess.run([sys.executable, "-c", code], cwd=cwd, env=environment, capture_output=True,
                          text=True, timeout=600)


CACHE_FOLDER = "import nilstar.cli, matplotlib; print(matplotlib.get_cachedir())"


def test_a_command_leaves_an_empty_home_empty(tmp_path):
    home, environment = empty_home(tmp_path)
    result = subprocess.run([sys.executable, "-m", "nilstar", "impedance", "--table2"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert written_under(home) == []


def test_the_font_cache_goes_under_build(tmp_path):
    home, environment = empty_home(tmp_path)
    result = run_python(CACHE_FOLDER, environment, tmp_path)
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()) == ROOT / "build" / "matplotlib"
    assert written_under(home) == []


def test_a_cache_folder_the_user_names_is_kept(tmp_path):
    own = tmp_path / "own"
    home, environment = empty_home(tmp_path, MPLCONFIGDIR=str(own))
    result = run_python(CACHE_FOLDER, environment, tmp_path)
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()) == own
    assert written_under(home) == []


def test_an_empty_cache_setting_counts_as_unset(tmp_path):
    home, environment = empty_home(tmp_path, MPLCONFIGDIR="")
    result = run_python(CACHE_FOLDER, environment, tmp_path)
    assert result.returncode == 0, result.stderr
    assert Path(result.stdout.strip()) == ROOT / "build" / "matplotlib"
    assert written_under(home) == []
