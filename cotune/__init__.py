# ------------------------------------------------------------------------------
# __init__.py : cotune package
# ------------------------------------------------------------------------------

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_KIT = "sky130A"


def kit_name():
    """The kit variant under PDK_ROOT, as the PDK variable names it."""
    return os.environ.get("PDK") or DEFAULT_KIT


def shown(path):
    """A path relative to the project root where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)
