# ------------------------------------------------------------------------------
# __init__.py : made-up package for the import cycle finder
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).parent
