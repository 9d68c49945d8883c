"""laygo2 technology for sky130A: parameters, primitive templates and grids."""

from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent


def load_params():
    with open(HERE / "sky130.yaml") as stream:
        return yaml.safe_load(stream)


from .sky130_templates import load_templates  # noqa: E402
from .sky130_grids import load_grids  # noqa: E402
