# ------------------------------------------------------------------------------
# test_scratch.py : scratch folders of xschem runs started together
# ------------------------------------------------------------------------------

import contextlib
import itertools
from concurrent.futures import ThreadPoolExecutor

from cotune import netlist

RUNS = 12


# Twelve runs started together span at most two clock seconds, so at least
# six share one, more than a shared /tmp gives distinct scratch names for.
# Each run folder is kept, so that its xschem log can be read afterwards.
def test_runs_started_together_keep_their_scratch_apart(monkeypatch, tmp_path):
    numbers = itertools.count()

    def kept(prefix):
        folder = tmp_path / f"{prefix}{next(numbers)}"
        folder.mkdir()
        return contextlib.nullcontext(str(folder))

    monkeypatch.setattr(netlist.tempfile, "TemporaryDirectory", kept)
    schematic = netlist.CELLS_DIR / "co12t_inv_1" / "co12t_inv_1.sch"
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        texts = list(pool.map(lambda _: netlist.run_xschem("co12t_inv_1", schematic),
                              range(RUNS)))
    assert all(".subckt co12t_inv_1 " in text for text in texts)

    logs = sorted(tmp_path.glob("*/xschem.log"))
    assert len(logs) == RUNS
    assert [log.parent.name for log in logs if "create_tmpdir" in log.read_text()] == []
