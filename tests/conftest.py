import shutil
from pathlib import Path

import pytest

from nilstar import design as design_file
from nilstar import headroom

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def dac10():
    return design_file.load(ROOT / "design" / "dac10.yaml")


@pytest.fixture(scope="session")
def sizing_work(tmp_path_factory):
    """The simulation folder of the default sizing, whose cached runs other tests reuse."""
    return tmp_path_factory.mktemp("sizing")


@pytest.fixture(scope="session")
def dac10_plan(dac10, sizing_work):
    """The headroom plan of the default design, sharing the sizing's simulation folder."""
    return headroom.plan(dac10, sizing_work)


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
