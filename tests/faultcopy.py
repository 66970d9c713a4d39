# ------------------------------------------------------------------------------
# faultcopy.py : project copies with a test bug applied
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def patched_copy(place, patch, folders=("cotune", "tech", "signoff")):
    """A copy of the named folders under place, with one fault patch applied."""
    root = Path(place).resolve() / "project"
    for folder in folders:
        shutil.copytree(ROOT / folder, root / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))

    # Fuzz is off so that a patch whose context has moved fails here.
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the test bug cannot be applied")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0",
                           "--no-backup-if-mismatch", "-i", str(FAULTS / patch)],
                          cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{patch} does not apply:\n{done.stdout}{done.stderr}")
    return root


def run_python(root, code, jobs=1):
    """Python code run in the copy, whose cotune package comes first."""
    guard = (f"import cotune\n"
             f"assert str(cotune.ROOT) == {str(root)!r}, f'cotune from {{cotune.ROOT}}'\n")
    path = os.pathsep.join(filter(None, [str(root), os.environ.get("PYTHONPATH")]))
    environment = dict(os.environ, PYTHONPATH=path, COTUNE_JOBS=str(jobs))
    return subprocess.run([sys.executable, "-c", guard + code], cwd=root,
                          env=environment, capture_output=True, text=True)
