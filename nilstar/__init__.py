"""nilstar sizes segmented current-steering DACs on SKY130."""

import os
from pathlib import Path

__version__ = "0.1.0"


def project_root():
    """The checkout holding the package, as make installs it (editable), or else the current folder."""
    root = Path(__file__).resolve().parents[1]
    return root if (root / "pyproject.toml").is_file() else Path.cwd()


# matplotlib, which laygo2 imports, keeps its font cache under HOME unless MPLCONFIGDIR names a
# folder, so it is sent to build/ before anything imports it, and an empty HOME stays empty
if not os.environ.get("MPLCONFIGDIR"):
    os.environ["MPLCONFIGDIR"] = str(project_root() / "build" / "matplotlib")
