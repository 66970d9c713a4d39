# ------------------------------------------------------------------------------
# test_sizingdoc.py : sizing document tests
# ------------------------------------------------------------------------------

import pytest

from cotune import ROOT, sizingdoc
from cotune.rules import load_rules
from cotune.sizing import SizingError, read_records

CASE = ROOT / "tests" / "cases" / "sizing" / "co12t_xor2_1" / "sizing.csv"
RULES = load_rules()


def records(tmp_path, edit=None, order=None):
    text = CASE.read_text()
    lines = text.splitlines()
    body = [line for line in lines if not line.startswith("#")]
    head = [line for line in lines if line.startswith("#")]
    rows = body[1:]
    if order:
        rows = [rows[index] for index in order]
    text = "\n".join(head + body[:1] + rows) + "\n"
    if edit:
        text = edit(text)
    path = tmp_path / "sizing.csv"
    path.write_text(text)
    return read_records(path)


# c002 and c003 are both on the Pareto set: c003 leaks 2.1 pW at 99 ps, c002
# 2.4 pW at 85 ps and the default 3 pW at 80 ps.
@pytest.mark.parametrize("order", [None, (3, 2, 1, 0)])
def test_least_leakage_and_fastest_points(tmp_path, order):
    found = sizingdoc.summary("co12t_xor2_1", records(tmp_path, order=order), RULES, "case")
    names = {role: item.name for role, item in found.points.items()}
    assert names == {"default": "co12t_xor2_1_c000", "chosen": "co12t_xor2_1_c002",
                     "least leakage": "co12t_xor2_1_c003", "fastest": "co12t_xor2_1_c000"}
    assert found.counts == {"measured": 3, "failed": 1, "refused": 0, "skipped": 0,
                            "tried": 3}
    assert not found.fallback


# 12 sites of 0.46 by 4.08 um against a kit area of 10 um2, and 2.4 pW of
# leakage against 3 pW
def test_ratios_against_the_kit():
    kit = sizingdoc.Figures("kit", {"tt": 100e-12, "ss": 200e-12},
                            {"tt": 10e-15, "ss": 8e-15}, {"tt": 3e-12, "ss": 40e-12}, 10.0)
    found = sizingdoc.Summary("co12t_xor2_1", None, {
        "default": sizingdoc.Figures("a", {"tt": 80e-12, "ss": 150e-12},
                                     {"tt": 12.5e-15, "ss": 1e-14},
                                     {"tt": 3e-12, "ss": 40e-12}, 12 * 0.46 * 4.08, 12),
        "chosen": sizingdoc.Figures("b", {"tt": 85e-12, "ss": 160e-12},
                                    {"tt": 12e-15, "ss": 1e-14},
                                    {"tt": 2.4e-12, "ss": 31e-12}, 12 * 0.46 * 4.08, 12),
    }, False, {}, {})
    rows = sizingdoc.ratio_rows(found, kit)
    assert rows[1] == ["chosen", "0.80", "0.78", "0.85", "0.80", "1.20", "2.25", "0.80",
                       "1.06"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(",default,measured,yes,", ",default,measured,no,"),
     "0 rows are marked default"),
    (lambda text: text.replace(",sample,measured,no,yes,", ",sample,measured,yes,yes,"),
     "2 rows are marked default"),
    (lambda text: text.replace(",measured,no,yes,yes,yes,", ",measured,no,no,yes,yes,"),
     "0 rows are marked chosen"),
    (lambda text: text.replace("yes,yes,12", "yes,yes,12.5"), "is not a whole count"),
])
def test_garbled_records_fail(tmp_path, edit, message):
    with pytest.raises(SizingError, match=message):
        sizingdoc.summary("co12t_xor2_1", records(tmp_path, edit), RULES, "case")


def test_no_pareto_point_fails(tmp_path):
    def edit(text):
        return text.replace(",yes,yes,12,", ",no,yes,12,").replace(",yes,no,12,", ",no,no,12,")
    with pytest.raises(SizingError, match="no measured Pareto point"):
        sizingdoc.summary("co12t_xor2_1", records(tmp_path, edit), RULES, "case")


def test_fallback_is_said(tmp_path):
    def edit(text):
        return (text.replace(",default,measured,yes,no,", ",default,measured,yes,yes,")
                .replace(",sample,measured,no,yes,", ",sample,measured,no,no,"))
    found = sizingdoc.summary("co12t_xor2_1", records(tmp_path, edit), RULES, "case")
    kit = sizingdoc.Figures("sky130_fd_sc_hd__xor2_1", {"tt": 1e-10, "ss": 2e-10},
                            {"tt": 1e-14, "ss": 1e-14}, {"tt": 3e-12, "ss": 4e-11}, 10.0)
    text = sizingdoc.document([found], {"co12t_xor2_1": kit}, found.records.meta)
    assert found.fallback
    assert "No Pareto point met the delay and leakage bounds" in " ".join(text.split())
