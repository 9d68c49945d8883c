"""The nilstar command as a new user meets it: caches, printed paths and the headroom verdict."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from nilstar import cli, driver, headroom_report, layout, netlist
from nilstar.sizing import UnitSize
from nilstar.windows import OVERLAP_MIN_V, HeadroomError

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


@pytest.fixture(scope="module")
def user_build(tmp_path_factory, sizing_work):
    """(folder, empty HOME, finished process) of a build of the default design as a user runs it."""
    folder = tmp_path_factory.mktemp("user_build")
    for name in ("design", "netlist"):
        shutil.copytree(ROOT / name, folder / name)
    home, environment = empty_home(folder / "user")
    result = subprocess.run([sys.executable, "-m", "nilstar", "build", "design/dac10.yaml", "--out", "out",
                             "--work", str(sizing_work)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stderr
    return folder, home, result


def test_a_build_leaves_an_empty_home_empty_and_prints_relative_paths(user_build):
    project_copy, home, result = user_build
    assert written_under(home) == []

    lines = result.stdout.splitlines()
    for cell in netlist.CELLS + netlist.SWITCHED_CELLS + netlist.RESISTOR_CELLS + netlist.LATCH_CELLS:
        assert f"wrote out/netlist/dac10_{cell}.spice" in lines
    drawn = ("unit", "dummy", "quad", "clkbuf", "latch", "swlatch_msb", "swlatch_lsb")
    for cell in drawn:
        assert any(line.startswith(f"wrote out/gds/dac10_{cell}.gds and out/mag/dac10_{cell}.mag (")
                   for line in lines), result.stdout
    # every printed path is a file, taken from the folder the command ran in
    printed = re.findall(r"\S+\.(?:spice|gds|mag)\b", result.stdout)
    assert len(printed) == len(netlist.CELLS + netlist.SWITCHED_CELLS + netlist.RESISTOR_CELLS
                               + netlist.LATCH_CELLS) + 2 * len(drawn)
    assert all(not Path(path).is_absolute() and (project_copy / path).is_file() for path in printed), printed


def test_a_build_ends_with_the_sizes_it_drew(user_build, dac10_plan, sizing_work):
    size, _, worst = cli._drive(dac10_plan, SimpleNamespace(work=sizing_work))
    lines = cli.size_lines(dac10_plan, size, worst)
    assert user_build[2].stdout.endswith("\n".join(lines) + "\n")
    unit, switch, choice = dac10_plan.unit.size, dac10_plan.switch, dac10_plan.resistors
    assert lines[1] == (f"dac10: M_CS pfet_01v8 {unit.cs_w:.3f}/{unit.cs_l:.3f} um, M_CAS pfet_01v8_lvt "
                        f"{unit.cas_w:.3f}/{unit.cas_l:.3f} um")
    assert lines[2].startswith(f"MSB switch pfet_01v8_lvt {switch.msb_w:g}/{switch.length:g} um, LSB switch ")
    # dac10's one widening step, then the latch, the driver and the clock buffer
    assert lines[3] == "widened: wider LSB switch, 1/16 to 1/8 of the MSB switch"
    assert lines[4].startswith(f"latch nfet/pfet {size.logic_n_w:g}/{size.logic_p_w:g} um")
    assert lines[5].startswith(f"driver pull-down {size.pulldown_w:g} um to VSWL")
    assert lines[6].startswith("clock buffer nfet/pfet ")
    assert lines[7:] == [f"R_T 11 segments in parallel, R_B 3 in series, sky130_fd_pr__res_high_po 5.73 x "
                         f"{choice.chosen.length_um:g} um, k = 31 reference units"]


def progress_words(stderr):
    """The progress lines of a command without their times."""
    return [re.sub(r"^nilstar \[ *\d+\.\d s\] ", "", line) for line in stderr.splitlines()
            if line.startswith("nilstar [")]


def test_a_build_labels_every_pass_of_rounds(user_build, dac10_plan):
    words = progress_words(user_build[2].stderr)
    rounds = [line for line in words if ", round " in line]
    assert len(rounds) == len(set(rounds)) and rounds[0].startswith("trial 1, round 1: device sweeps at 81 ")
    # dac10 is widened once, and M_CS resized by its own Monte Carlo
    unit = dac10_plan.unit.size
    assert [line.split(", round")[0] for line in rounds if ", round 1:" in line] == [
        "trial 1", "trial 2", f"windows at the Monte Carlo's M_CS {unit.cs_w:g}/{unit.cs_l:g} um"]


def test_a_build_reports_each_group_of_the_driver_check(user_build, dac10_plan):
    words = progress_words(user_build[2].stderr)
    start = words.index("switch drivers at every crossing")
    first = re.fullmatch(r"switch drivers: (\w+ -?\d+ C) first, where the crossing limit is lowest", words[start + 1])
    assert first, words[start + 1]
    groups = len(driver.groups(dac10_plan))
    done = words[start + 2:start + 2 + groups]
    assert done[0].startswith(f"switch drivers: {first.group(1)} done, 9 crossings (1 of {groups} groups)")
    assert [re.search(r"\((\d+) of", line).group(1) for line in done] == [str(n) for n in range(1, groups + 1)]
    assert len({line.split(" done")[0] for line in done}) == groups == 9
    assert words[start + 2 + groups] == "netlists"


# stands in for python3 -m venv: a pip that records its RUSTUP_HOME, and the venv's own
STUB_VENV = """#!/bin/sh
mkdir -p "$3/bin"
echo "$RUSTUP_HOME" > "$3/venv_rustup_home"
printf '#!/bin/sh\\necho "$RUSTUP_HOME" > "$(dirname "$0")/../pip_rustup_home"\\n' > "$3/bin/pip"
chmod +x "$3/bin/pip"
"""


def make_install(folder, environment):
    shutil.rmtree(folder / "build", ignore_errors=True)
    result = subprocess.run(["make", "build/venv/installed.stamp", f"PYTHON={folder / 'python3'}"], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    venv = folder / "build" / "venv"
    return (venv / "venv_rustup_home").read_text(), (venv / "pip_rustup_home").read_text()


def test_make_installs_with_rustup_settings_under_build(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    (tmp_path / "python3").write_text(STUB_VENV)
    (tmp_path / "python3").chmod(0o755)
    home, environment = empty_home(tmp_path)
    environment = {key: value for key, value in environment.items()
                   if key != "RUSTUP_HOME" and not key.startswith("MAKE")}
    assert make_install(tmp_path, environment) == (f"{tmp_path / 'build' / 'rustup'}\n",) * 2

    # a RUSTUP_HOME of the user's own is kept
    environment["RUSTUP_HOME"] = str(tmp_path / "own")
    assert make_install(tmp_path, environment) == (f"{tmp_path / 'own'}\n",) * 2
    assert written_under(home) == []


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


# headroom verdict

def crossings(*margins):
    return [{"name": f"crossing {index}", "margin_v": margin} for index, margin in enumerate(margins)]


def test_the_bar_is_the_headroom_step_s_own():
    lines = headroom_report.verdict_lines(crossings(0.07), [0.80, 0.86])
    assert lines[-1] == f"overlap of every window 60.0 mV, bar {1e3 * OVERLAP_MIN_V:g} mV: met"
    assert OVERLAP_MIN_V == 0.05


@pytest.mark.parametrize("width, met", [(0.0501, True), (0.0499, False)])
def test_an_overlap_just_past_the_bar(width, met):
    lines = headroom_report.verdict_lines(crossings(0.07, 0.08), [0.8, 0.8 + width])
    assert lines == ["smallest margin 70.0 mV at crossing 0",
                     f"overlap of every window {1e3 * width:.1f} mV, bar 50 mV: {'met' if met else 'missed'}"]
    assert headroom_report.verdict(crossings(0.07, 0.08), [0.8, 0.8 + width])[0] is met


@pytest.mark.parametrize("margin, met", [(0.0001, True), (-0.0001, False)])
def test_a_window_just_closed_misses_the_bar(margin, met):
    assert headroom_report.verdict(crossings(0.07, margin), [0.8, 0.86])[0] is met


def test_an_overlap_wider_than_the_smallest_margin():
    # a crossing whose VSWL rests on its floor bounds the overlap from above only
    met, smallest, width = headroom_report.verdict(crossings(0.045, 0.07), [-math.inf, 0.86])
    assert (met, smallest["name"], width) == (True, "crossing 0", math.inf)


@pytest.mark.parametrize("margins, name", [((0.07, 0.06), "crossing 1"), ((0.06, 0.07), "crossing 0")])
def test_the_smallest_margin_in_either_order(margins, name):
    met, smallest, _ = headroom_report.verdict(crossings(*margins), [0.8, 0.86])
    assert (met, smallest["name"], smallest["margin_v"]) == (True, name, 0.06)


@pytest.mark.parametrize("entries, overlap", [
    ([], [0.8, 0.86]),
    (crossings(None), [0.8, 0.86]),
    (crossings("0.07"), [0.8, 0.86]),
    (crossings(math.nan), [0.8, 0.86]),
    (crossings(math.inf), [0.8, 0.86]),
    (crossings(True), [0.8, 0.86]),
    ([{"name": "crossing 0"}], [0.8, 0.86]),
    ([{"margin_v": 0.07}], [0.8, 0.86]),
    (crossings(0.07), [0.8]),
    (crossings(0.07), None),
    (crossings(0.07), [math.nan, 0.86]),
    (crossings(0.07), [0.8, math.inf]),
    (crossings(0.07), [math.inf, 0.86]),
])
def test_missing_or_garbled_figures_fail(entries, overlap):
    with pytest.raises(HeadroomError):
        headroom_report.verdict(entries, overlap)


def test_the_report_of_the_default_design_ends_with_its_verdict(dac10_plan):
    data = headroom_report.summary(dac10_plan)
    lines = headroom_report.report(dac10_plan).splitlines()
    crossing = r"(ss|tt|ff) -?\d+C \d\.\d\dV res (low|typical|high)"
    assert re.fullmatch(r"smallest margin \d+\.\d mV at " + crossing, lines[-3])
    assert re.fullmatch(r"overlap of every window \d+\.\d mV, bar 50 mV: met", lines[-2])
    assert re.fullmatch(r"lowest crossing limit of the switch gates \d+\.\d mV above VSWL at " + crossing, lines[-1])
    assert data["overlap_met"] is True and data["overlap_min_v"] == OVERLAP_MIN_V
    assert data["smallest_margin_v"] == min(entry["margin_v"] for entry in data["crossings"])
    assert data["crossing_limit_v"] == min(min(entry["crossing_limit_v"].values()) for entry in data["crossings"])
    assert data["crossing_limit_crossing"] in lines[-1]


@pytest.mark.parametrize("met, code", [(True, 0), (False, 1)])
def test_the_headroom_command_exits_on_its_verdict(monkeypatch, capsys, tmp_path, met, code):
    plan = object()
    monkeypatch.setattr(cli.design_file, "load", lambda path: SimpleNamespace(name="constructed",
                                                                             specification="dac10"))
    monkeypatch.setattr(cli.headroom, "plan", lambda design, work: plan)
    monkeypatch.setattr(headroom_report, "summary", lambda given: {"overlap_met": met} if given is plan else None)
    monkeypatch.setattr(headroom_report, "report", lambda given: "constructed report")
    assert cli.main(["headroom", "constructed.yaml", "--work", str(tmp_path)]) == code
    assert capsys.readouterr().out == "constructed report\n"


@pytest.mark.parametrize("order", [1, -1])
def test_least_crossing_limit_in_either_order(order):
    entries = [{"name": "a", "crossing_limit_v": {"msb": 0.13, "lsb": 0.16}},
               {"name": "b", "crossing_limit_v": {"msb": 0.14, "lsb": 0.12}}][::order]
    assert headroom_report.least_crossing_limit(entries) == (0.12, "b")


@pytest.mark.parametrize("entries", [
    [],
    [{"name": "a"}],
    [{"name": "a", "crossing_limit_v": {"msb": math.nan, "lsb": 0.1}}],
    [{"name": "a", "crossing_limit_v": {"msb": "0.1", "lsb": 0.1}}],
    [{"name": "a", "crossing_limit_v": None}],
])
def test_missing_or_garbled_crossing_limits_fail(entries):
    with pytest.raises(HeadroomError):
        headroom_report.least_crossing_limit(entries)


# a build's own outputs, and refusals that leave nothing behind

CASES = ROOT / "tests" / "cases"
# dac10 at 2.5 uA, refused by the supply limit in about a second
SUPPLY_REFUSED = CASES / "resistors" / "supply_2u5.yaml"
EARLIER_OUTPUTS = ("netlist/dac10_unit.spice", "netlist/bar_unit.spice", "gds/dac10_unit.gds", "mag/dac10_unit.mag",
                   "magic/laygo2.tcl", "magic/dac10/dac10_unit.mag", "sizing.json", "headroom.json",
                   "resistors.json", "latch_corners.spi")
# the rest of build/: the venv, the simulation runs, the font cache, the second design, make's stamp
NOT_OURS = ("venv/bin/python", "sweeps/run-0123/run.sp", "matplotlib/fontlist.json",
            "dac10_1ua/netlist/dac10_1ua_unit.spice", "dac10_1ua/gds/dac10_1ua_unit.gds",
            "dac10_1ua/headroom.json", "built.stamp", "netlist/notes.txt", "gds/readme.txt")


def earlier_build(out):
    for name in EARLIER_OUTPUTS + NOT_OURS:
        (out / name).parent.mkdir(parents=True, exist_ok=True)
        (out / name).write_text("an earlier build\n")


def run_nilstar(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "nilstar", *map(str, arguments)], cwd=cwd, capture_output=True,
                          text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))


def test_a_refused_build_removes_the_earlier_build_s_outputs_only(tmp_path):
    out = tmp_path / "build"
    earlier_build(out)
    result = run_nilstar("build", SUPPLY_REFUSED, "--out", out, "--work", out / "sweeps")
    assert result.returncode == 1 and "AVDD would carry" in result.stderr, result.stderr
    assert written_under(out) == written_under_names(NOT_OURS)


def written_under_names(names):
    """Every file and folder that holds exactly these files."""
    found = set()
    for name in names:
        path = Path(name)
        found.update(str(parent) for parent in path.parents if str(parent) != ".")
        found.add(name)
    return sorted(found)


@pytest.mark.parametrize("design", [CASES / "design" / "garbled.yaml", CASES / "design" / "absent.yaml"])
def test_a_build_of_an_unreadable_design_removes_the_earlier_build_too(tmp_path, design):
    out = tmp_path / "build"
    earlier_build(out)
    result = run_nilstar("build", design, "--out", out, "--work", out / "sweeps")
    assert result.returncode == 1
    assert written_under(out) == written_under_names(NOT_OURS)


def test_removing_the_outputs_of_no_build_creates_nothing(tmp_path):
    cli.remove_outputs(tmp_path / "out")
    assert not (tmp_path / "out").exists()
    (tmp_path / "out" / "gds").mkdir(parents=True)
    cli.remove_outputs(tmp_path / "out")
    assert written_under(tmp_path / "out") == []


@pytest.mark.parametrize("command", [["build", "--out", "{tmp}/out"], ["size"], ["headroom"], ["resistors"]])
def test_a_refusal_removes_the_work_folder_it_created(tmp_path, command):
    arguments = [part.format(tmp=tmp_path) for part in command]
    result = run_nilstar(arguments[0], SUPPLY_REFUSED, *arguments[1:], "--work", tmp_path / "new" / "work")
    assert result.returncode == 1 and "AVDD would carry" in result.stderr, result.stderr
    assert written_under(tmp_path) == []


def test_a_refusal_keeps_a_work_folder_it_did_not_create(tmp_path):
    (tmp_path / "work").mkdir()
    result = run_nilstar("headroom", SUPPLY_REFUSED, "--work", tmp_path / "work")
    assert result.returncode == 1
    assert written_under(tmp_path) == ["work"]


# make's name check, before any simulation

def test_a_name_unlike_the_expected_one_is_refused_before_simulating(tmp_path):
    result = run_nilstar("build", CASES / "design" / "misnamed.yaml", "--expect-name", "misnamed", "--out",
                         tmp_path / "out", "--work", tmp_path / "work")
    assert result.returncode == 1
    assert result.stderr == ("nilstar: name: 'dac10_1ua' differs from 'misnamed', which --expect-name asks for "
                             "(make asks for the file's own name, since it builds into build/NAME/ and the cells "
                             "take the key's name)\n")
    assert written_under(tmp_path) == []


def test_the_expected_name_lets_its_design_through(tmp_path, monkeypatch):
    reached = []
    monkeypatch.setattr(cli, "_plan", lambda design, arguments: reached.append(design.name) or sys.exit(3))
    with pytest.raises(SystemExit):
        cli.main(["build", str(ROOT / "design" / "dac10_1ua.yaml"), "--expect-name", "dac10_1ua",
                  "--out", str(tmp_path / "out")])
    assert reached == ["dac10_1ua"]
