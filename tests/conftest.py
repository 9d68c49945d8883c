import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nilstar import design as design_file
from nilstar import headroom

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def dac10():
    return design_file.load(ROOT / "design" / "dac10.yaml")


@pytest.fixture(scope="session")
def sizing_work():
    """The build's simulation folder, so that a test sizing a design reuses the runs of make.

    Its runs are keyed on the deck, the ngspice version and the kit's model files, so a run
    left by an older kit or simulator is never taken.
    """
    folder = ROOT / "build" / "sweeps"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@pytest.fixture(scope="session")
def dac10_plan(dac10, sizing_work):
    """The headroom plan of the default design, from the build's cached runs."""
    return headroom.plan(dac10, sizing_work)


@pytest.fixture(scope="session")
def second_build():
    """The second design as make builds it into build/dac10_1ua, built here when make has not run."""
    out = ROOT / "build" / "dac10_1ua"
    # a build that stopped at the layouts leaves headroom.json behind, so its last views are asked for too
    cells = ("unit", "dummy", "quad", "clkbuf", "latch", "swlatch_msb", "swlatch_lsb")
    built = [out / "headroom.json"] + [out / "gds" / f"dac10_1ua_{cell}.gds" for cell in cells]
    if not all(path.is_file() for path in built):
        result = subprocess.run(
            [sys.executable, "-m", "nilstar", "build", "design/dac10_1ua.yaml", "--out", "build/dac10_1ua",
             "--work", "build/sweeps"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
        assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="session")
def dac10_sizing(dac10_plan):
    """The unit as the headroom step leaves it, held to its own Monte Carlo."""
    return dac10_plan.unit


@pytest.fixture
def project_copy(tmp_path):
    """A working folder holding the design files, for commands that write build/ and netlist/."""
    shutil.copytree(ROOT / "design", tmp_path / "design")
    shutil.copytree(ROOT / "netlist", tmp_path / "netlist")
    return tmp_path
