# ------------------------------------------------------------------------------
# conftest.py : run folders and pool size of the test workers
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")

# cotune.spice reads COTUNE_RUNS on its first import, which must come after
# this line. A value from the shell is replaced, so that two workers never
# share a run folder.
os.environ["COTUNE_RUNS"] = str(ROOT / "build" / "test-runs" / WORKER)

from cotune import spice


# pytest -n auto takes as many workers as the ngspice pool
@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    try:
        return spice.workers()
    except spice.SpiceError as error:
        raise pytest.UsageError(str(error)) from None
