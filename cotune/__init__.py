# ------------------------------------------------------------------------------
# __init__.py : cotune package
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def shown(path):
    """A path relative to the project root where it lies inside it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)
