"""The sky130 laygo2 technology kept in the repository under layout/tech/sky130."""

import functools
import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TECH_DIR = ROOT / "layout" / "tech" / "sky130"
MODULE = "nilstar_sky130_tech"


class LayoutError(Exception):
    """A size or placement the layout generators cannot draw."""


@dataclass(frozen=True)
class Technology:
    params: dict
    templates: object
    grids: object

    @property
    def rules(self):
        return self.params["rules"]

    @property
    def resolution(self):
        return self.params["resolution"]


def _package():
    # The technology lives beside the layouts, not inside the Python package, so it is
    # loaded from its folder; that needs a source checkout (or an editable install).
    if MODULE in sys.modules:
        return sys.modules[MODULE]
    init = TECH_DIR / "__init__.py"
    if not init.is_file():
        raise LayoutError(f"laygo2 technology not found at {TECH_DIR}")
    spec = importlib.util.spec_from_file_location(MODULE, init, submodule_search_locations=[str(TECH_DIR)])
    module = importlib.util.module_from_spec(spec)
    sys.modules[MODULE] = module
    spec.loader.exec_module(module)
    return module


@functools.lru_cache(maxsize=1)
def load():
    package = _package()
    params = package.load_params()
    templates = package.load_templates(params)
    grids = package.load_grids(templates, params)
    return Technology(params=params, templates=templates, grids=grids)


def to_nm(value_um, what):
    """A size in um as integer nm, refused unless it lies on the kit's 5 nm grid."""
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % load().resolution:
        raise LayoutError(f"{what} = {value_um} um is not on the {load().resolution} nm grid")
    return nm
