"""The nilstar command as a new user meets it: caches, printed paths and the headroom verdict."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nilstar import cli, layout, netlist
from nilstar.sizing import UnitSize

from conftest import ROOT

SIZE = UnitSize(cs_w=4.5, cs_l=10.0, cas_w=1.3, cas_l=0.5)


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


def test_a_build_leaves_an_empty_home_empty_and_prints_relative_paths(project_copy, sizing_work):
    home, environment = empty_home(project_copy / "user")
    result = subprocess.run([sys.executable, "-m", "nilstar", "build", "design/dac10.yaml", "--out", "out",
                             "--work", str(sizing_work)], cwd=project_copy, env=environment,
                            capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stderr
    assert written_under(home) == []

    lines = result.stdout.splitlines()
    for cell in netlist.CELLS + netlist.SWITCHED_CELLS + netlist.RESISTOR_CELLS:
        assert f"wrote out/netlist/dac10_{cell}.spice" in lines
    for cell in ("unit", "dummy", "quad"):
        assert any(line.startswith(f"wrote out/gds/dac10_{cell}.gds and out/mag/dac10_{cell}.mag (")
                   for line in lines), result.stdout
    # every printed path is a file, taken from the folder the command ran in
    printed = re.findall(r"\S+\.(?:spice|gds|mag)\b", result.stdout)
    assert len(printed) == 13
    assert all(not Path(path).is_absolute() and (project_copy / path).is_file() for path in printed), printed


# printed paths

def test_layout_lines_name_each_view_in_its_own_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    # Magic's export gives absolute paths
    cells = layout.build_cells(SIZE, tmp_path / "out", "other")
    lines = cli.layout_lines(cells)
    assert lines[0].startswith("wrote out/gds/other_dummy.gds and out/mag/other_dummy.mag (")
    assert [line.split()[1] for line in lines] == ["out/gds/other_dummy.gds", "out/gds/other_quad.gds",
                                                     "out/gds/other_unit.gds"]
    assert [line.split()[3] for line in lines] == ["out/mag/other_dummy.mag", "out/mag/other_quad.mag",
                                                     "out/mag/other_unit.mag"]


def test_netlist_and_layout_lines_agree_on_relative_paths(tmp_path, monkeypatch, dac10):
    (tmp_path / "work").mkdir()
    monkeypatch.chdir(tmp_path / "work")
    written = netlist.write_all(dac10, SIZE, tmp_path / "work" / "out" / "netlist")
    assert cli.netlist_lines(written) == [f"wrote out/netlist/dac10_{cell}.spice" for cell in netlist.CELLS]
    # a folder beside the current one is reached through ..
    entry = {"gds": tmp_path / "other" / "gds" / "x.gds", "mag": tmp_path / "other" / "mag" / "x.mag",
             "width": 1.5, "height": 2.0}
    assert cli.layout_lines({"x": entry}) == ["wrote ../other/gds/x.gds and ../other/mag/x.mag (1.5 x 2 um)"]


def test_a_layout_entry_without_its_mag_fails():
    with pytest.raises(KeyError):
        cli.layout_lines({"x": {"gds": Path("gds/x.gds"), "width": 1.0, "height": 1.0}})
