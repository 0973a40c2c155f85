"""Datasheet and sign-off report arithmetic: worst value and margin per row, verdicts that name the
not-yet-met list, and a report header that names the commit."""
import math

from finetank import block, datasheet, notmet, signoff


def rows():
    base = dict(block="dco", unit="mA", limit="<= 3 mA", brief="<= 3 mA", note="", view="schematic", vdd=1.8)
    return [dict(base, figure="core_current", measured=2.7, corner="tt", temp_c=27.0, **{"pass": True}),
            dict(base, figure="core_current", measured=3.3, corner="ff", temp_c=-40.0, vdd=1.98, **{"pass": False}),
            dict(base, figure="amplitude", unit="V", limit=">= 0.4 V", measured=float("nan"), corner="ss",
                 temp_c=125.0, **{"pass": False})]


def test_margin_both_sides():
    spec = block.load("dco").spec
    m, txt = datasheet.margin(spec.figures["core_current"], 2.7)
    assert math.isclose(m, 0.3) and "+10.0 %" in txt
    m, _ = datasheet.margin(spec.figures["amplitude"], 0.35)
    assert math.isclose(m, -0.05)


def test_worst_row_and_unmeasured_is_worst():
    spec = block.load("dco").spec
    w = {n: r for n, _, r, _, _ in datasheet.worst_rows(spec, rows())}
    assert w["core_current"]["measured"] == 3.3
    assert math.isnan(w["amplitude"]["measured"])


def test_summary_verdicts():
    spec = block.load("dco").spec
    rs = rows()
    known = {notmet.key(rs[1]): 13}
    md = datasheet.summary_md(spec, rs, known)
    cc = [ln for ln in md.splitlines() if ln.startswith("| core_current")][0]
    assert "1 not yet met" in cc and "ff -40 C 1.98 V" in cc
    amp = [ln for ln in md.splitlines() if ln.startswith("| amplitude")][0]
    assert "**1 FAIL**" in amp and "not measured" in amp


def test_signoff_report_names_commit_and_counts():
    blk = block.load("dco")
    rs = rows()
    v = notmet.judge(rs, [], "dco")
    md = signoff.report(blk, rs, v, 60.0, ["schematic", "extracted"])
    assert md.splitlines()[2].startswith("Commit ") and "90 points" in md
    assert "## Failing points" in md and "failing 2" in md
