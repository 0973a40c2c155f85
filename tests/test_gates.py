"""Every gate, each side and kind, just past its limit (must fail) and just inside (must pass).

Kinds: max, min, strict min, two-sided (the example block's switching threshold), each count gate
(Magic DRC, KLayout DRC, LVS, guard ring, the shield's fill and each side's band), NaN, a missing
point, a missing report (named, never -1 or 0), "not settled" for each settle quantity of the spec,
and "never started". Just past: one count for a count gate, 0.1 % of the limit otherwise (1e-3 of
the unit for a zero limit that is not a count).

Each gate test is built from a function that returns the cases the gates got wrong; beside it, a
test plants the mutation it names (a max compared with <, a strict min taken as >=, the min side of
a two-sided limit dropped, NaN passing, a settle tolerance taken 10 % wide, a started_v ignored, a
missing DRC count read as 0) and shows that the function then reports it.
"""
from __future__ import annotations

import json
import math

import gdstk
import pytest

from finetank import block, check, spec as S
from finetank.layout import checks as lchecks
from tests.test_check import good_point, settled

COUNT_UNITS = {"errors", "missing", "runs"}     # the spec's units of figures that count (whole numbers >= 0)
STEP = 1e-3          # 0.1 % of the limit


def _blocks():
    return [block.load("dco"), block.load("tests/cases/blocks/inv")]


def _step(f, lim: float) -> float:
    if f.unit in COUNT_UNITS:
        return 1.0
    return STEP if lim == 0 else STEP * abs(lim)


def limit_cases(f) -> list[tuple[str, float, bool]]:
    """(case, value, expected pass) just past and just inside each side of a figure's limit (a
    count's maximum of 0 has no inside below it: a count is never negative)."""
    out = [("NaN", math.nan, False)]
    if f.limit_max is not None:
        d = _step(f, f.limit_max)
        out += [("max, just past", f.limit_max + d, False), ("max, at the limit", f.limit_max, True)]
        if not (f.unit in COUNT_UNITS and f.limit_max - d < 0):
            out += [("max, just inside", f.limit_max - d, True)]
    if f.limit_min is not None:
        d = _step(f, f.limit_min)
        out += [("min, just past", f.limit_min - d, False), ("min, just inside", f.limit_min + d, True),
                ("min, at the limit", f.limit_min, not f.strict)]
    return out


def gate_failures(blocks) -> list[str]:
    """Every figure of every block against its own limit cases, through Spec.check and check.row."""
    bad = []
    for b in blocks:
        for name, f in b.spec.figures.items():
            for case, value, want in limit_cases(f):
                got = b.spec.check(name, value)
                row = check.row(b.spec, name, value)["pass"]
                if got != want or row != want:
                    bad.append(f"{b.name}.{name} {case} ({value!r}): pass {got}/{row}, expected {want}")
    return bad


def test_every_gate_just_past_and_inside():
    assert gate_failures(_blocks()) == []


def value_cases(f) -> list[tuple[str, float]]:
    """Values no row may pass, whatever the figure's limit: +-Infinity (JSON's Infinity is read as
    a float), and for a count (COUNT_UNITS) -1 and a fraction half a count inside its maximum."""
    out = [("+Infinity", math.inf), ("-Infinity", -math.inf)]
    if f.unit in COUNT_UNITS:
        out += [("count -1", -1), ("count not whole", (f.limit_max if f.limit_max is not None else 1.0) - 0.5)]
    return out


def value_failures(blocks) -> list[str]:
    """Every figure of every block through check.row with each of its value_cases: the row must
    fail, measured NaN, its note naming the value."""
    bad = []
    for b in blocks:
        for name, f in b.spec.figures.items():
            for case, value in value_cases(f):
                r = check.row(b.spec, name, value)
                if r["pass"] or not math.isnan(r["measured"]) or repr(value) not in r["note"]:
                    bad.append(f"{b.name}.{name} {case} ({value!r}): pass {r['pass']}, {r['measured']!r}, {r['note']!r}")
    return bad


def test_no_row_passes_an_infinity_or_a_count_that_is_none():
    """+-Infinity fails every figure (a maximum passes -Infinity, a minimum +Infinity); a count of -1
    fails (a maximum of 0 passes it) and so does 119.5 ngspice runs (ci_runs <= 120). Fails when
    finetank/check.py:value_problem's `if not math.isfinite(measured):` becomes
    `if math.isnan(measured):`, when its count test's `measured >= 0 and` term is dropped, and when its
    `float(measured).is_integer()` term is dropped (each mutation applied and seen to fail)."""
    units = {f.unit for b in _blocks() for f in b.spec.figures.values()}
    assert COUNT_UNITS <= units and set(check.COUNT_UNITS) == COUNT_UNITS
    assert value_failures(_blocks()) == []


def test_gate_kinds_are_all_present():
    """The cases cover max, min, strict, two-sided and count gates (else a kind went untested)."""
    figs = [f for b in _blocks() for f in b.spec.figures.values()]
    assert any(f.limit_max is not None and f.limit_min is None and f.unit not in COUNT_UNITS for f in figs)
    assert any(f.limit_min is not None and f.limit_max is None and not f.strict for f in figs)
    assert any(f.strict for f in figs)
    assert any(f.limit_min is not None and f.limit_max is not None for f in figs)
    counts = {n for b in _blocks() for n, f in b.spec.figures.items() if f.unit in COUNT_UNITS}
    assert {"drc_magic", "drc_klayout", "lvs_errors", "guard_ring", "shield"} <= counts


_CHECK = S.Figure.check       # the real gate, for the mutant that wraps it

MUTANTS = {
    "max compared with <": lambda self, v: (not math.isnan(v)) and (self.limit_max is None or v < self.limit_max)
    and (self.limit_min is None or v >= self.limit_min),
    "strict min taken as >=": lambda self, v: (not math.isnan(v)) and (self.limit_min is None or v >= self.limit_min)
    and (self.limit_max is None or v <= self.limit_max),
    "min side of a two-sided limit dropped": lambda self, v: (not math.isnan(v)) and (
        self.limit_max is None or v <= self.limit_max) and (self.limit_max is not None or self.limit_min is None
                                                            or (v > self.limit_min if self.strict else v >= self.limit_min)),
    "NaN passes": lambda self, v: True if math.isnan(float(v)) else _CHECK(self, v),
}


@pytest.mark.parametrize("mutant", sorted(MUTANTS))
def test_gate_cases_catch_mutant(monkeypatch, mutant):
    monkeypatch.setattr(S.Figure, "check", MUTANTS[mutant])
    assert gate_failures(_blocks()), mutant


# ---------------------------------------------------------------- count gates through the layout rows
def _summary(**kw):
    s = {"drc_magic": 0, "drc_magic_rules": {}, "drc_klayout": 0, "drc_klayout_rules": {}, "drc_errors": {},
         "lvs_pass": True, "lvs_detail": "Circuits match uniquely.", "lvs_kind": "match", "lvs_report": "x/lvs.out",
         "checks": {"guard_ring": True, "shield": True}, "check_counts": {"guard_ring": 0, "shield": 0},
         "width_um": 290.0, "height_um": 280.0, "commit": "abc1234", "errors": {}, "rc_error": None}
    s.update(kw)
    return s


def _layout_rows(blk, tmp_path, monkeypatch, summary):
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    if summary is not None:
        p = tmp_path / blk.name / "layout" / "summary.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(summary))
    return {r["figure"]: r for r in check.layout_rows(blk)}


COUNT_CASES = [   # (figure, summary change just past, the same just inside)
    ("drc_magic", dict(drc_magic=1, drc_magic_rules={"MiM cap spacing": 1}), dict(drc_magic=0)),
    ("drc_klayout", dict(drc_klayout=1, drc_klayout_rules={"capm.2a": 1}), dict(drc_klayout=0)),
    ("lvs_errors", dict(lvs_pass=False, lvs_kind="net", lvs_detail="Netlists do not match."), dict(lvs_pass=True)),
    ("guard_ring", dict(checks={"guard_ring": False, "shield": True}, check_counts={"guard_ring": 1, "shield": 0}),
     dict(checks={"guard_ring": True, "shield": True}, check_counts={"guard_ring": 0, "shield": 0})),
    ("shield", dict(checks={"guard_ring": True, "shield": False}, check_counts={"guard_ring": 0, "shield": 1}),
     dict(checks={"guard_ring": True, "shield": True}, check_counts={"guard_ring": 0, "shield": 0})),
]


@pytest.mark.parametrize("fig,past,inside", COUNT_CASES, ids=[c[0] for c in COUNT_CASES])
def test_count_gate_one_count_past(tmp_path, monkeypatch, fig, past, inside):
    blk = block.load("dco")
    r = _layout_rows(blk, tmp_path, monkeypatch, _summary(**past))[fig]
    assert not r["pass"] and r["measured"] == 1, r
    r = _layout_rows(blk, tmp_path, monkeypatch, _summary(**inside))[fig]
    assert r["pass"] and r["measured"] == 0, r


@pytest.mark.parametrize("tool,fig", [("magic", "drc_magic"), ("klayout", "drc_klayout")])
def test_missing_drc_report_fails_naming_the_file(tmp_path, monkeypatch, tool, fig):
    """A DRC report that is not there is no count: the row fails and names the file (never -1, never 0)."""
    blk = block.load("dco")
    rep = tmp_path / ("drc_magic.txt" if tool == "magic" else "drc_klayout.lyrdb")
    parsed = lchecks.parse_magic_drc(rep) if tool == "magic" else lchecks.count_lyrdb(rep)
    assert parsed["total"] is None and str(rep) in parsed["error"]
    s = _summary(**{fig: parsed["total"], "drc_errors": {tool: parsed["error"]}})
    r = _layout_rows(blk, tmp_path, monkeypatch, s)[fig]
    assert not r["pass"] and math.isnan(r["measured"]) and str(rep) in r["note"], r


def test_magic_report_without_total_is_no_count(tmp_path):
    p = tmp_path / "drc_magic.txt"
    p.write_text("3\tMiM cap spacing\t{0 0 1 1}\n")
    d = lchecks.parse_magic_drc(p)
    assert d["total"] is None and "no TOTAL line" in d["error"]
    p.write_text("TOTAL 0\n")
    assert lchecks.parse_magic_drc(p)["total"] == 0


def test_missing_lvs_report_fails_naming_the_file(tmp_path, monkeypatch):
    blk = block.load("dco")
    s = _summary(lvs_pass=False, lvs_kind="no result", lvs_detail="no final result", lvs_report="/x/lvs.out")
    r = _layout_rows(blk, tmp_path, monkeypatch, s)["lvs_errors"]
    assert not r["pass"] and math.isnan(r["measured"]) and "/x/lvs.out" in r["note"]


def test_missing_layout_summary_fails_naming_the_file(tmp_path, monkeypatch):
    blk = block.load("dco")
    rows = _layout_rows(blk, tmp_path, monkeypatch, None)
    assert rows and all(not r["pass"] and "summary.json missing" in r["note"] for r in rows.values())


def test_missing_monte_carlo_report_fails_naming_the_file(tmp_path, monkeypatch):
    blk = block.load("dco")
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    rows = blk.hook("extra_rows")(blk, check._CheckApi)
    assert len(rows) == 1 and not rows[0]["pass"] and "mc30.json missing" in rows[0]["note"]


# ---------------------------------------------------------------- the shield's fill and side bands
def _stripes(x0, x1, y0, y1, width, pitch=10.0):
    out, x = [], x0
    while x < x1 - 1e-9:
        out.append(gdstk.rectangle((x, y0), (min(x + width, x1), y1)))
        x += pitch
    return out


def shield_failures(fill_min=0.5, side_min=0.3, band=0.15) -> list[str]:
    """Exact coverage just past and just inside the fill and side minima (a 100 x 100 um box)."""
    box = (0.0, 0.0, 100.0, 100.0)
    cases = [   # (case, polygons, expected count)
        ("fill just past", _stripes(0, 100, 0, 100, 10 * (fill_min - STEP * fill_min)), 1),
        ("fill just inside", _stripes(0, 100, 0, 100, 10 * (fill_min + STEP * fill_min)), 0),
        ("top side just past", [gdstk.rectangle((0, 0), (100, 100 * (1 - band)))] +
         _stripes(0, 100, 100 * (1 - band), 100, 10 * (side_min - STEP * side_min)), 1),
        ("top side just inside", [gdstk.rectangle((0, 0), (100, 100 * (1 - band)))] +
         _stripes(0, 100, 100 * (1 - band), 100, 10 * (side_min + STEP * side_min)), 0),
        ("no shield", [], 5),
    ]
    bad = []
    for case, polys, want in cases:
        v = lchecks.shield_verdict(lchecks.shield_cover(polys, box, band), fill_min, side_min)
        if v["count"] != want or v["pass"] != (want == 0):
            bad.append(f"{case}: count {v['count']} ({v['short']}), expected {want}")
    return bad


def test_shield_fill_and_sides_just_past_and_inside():
    assert shield_failures() == []


def test_shield_gate_catches_mutants(monkeypatch):
    """The fill taken 1 % low (grid rounding) and the sides' minimum ignored: both are caught."""
    real = lchecks.shield_verdict
    monkeypatch.setattr(lchecks, "shield_verdict", lambda c, f, s: real(dict(c, fill=c["fill"] * 1.01), f, s))
    assert shield_failures()
    monkeypatch.setattr(lchecks, "shield_verdict", lambda c, f, s: real(c, f, 0.0))
    assert shield_failures()


def test_shield_thresholds_are_the_specs():
    p = block.load("dco").spec.figures["shield"].params
    assert (p["fill_min_pct"], p["side_min_pct"], p["side_band_pct"]) == (50, 30, 15)


# ---------------------------------------------------------------- not settled, each quantity; never started
def _moved(tol, x: float, factor: float) -> float:
    """x moved by factor x the tolerance as the spec states it (relative ones: a fraction of x)."""
    t = tol.max * S.SETTLE_UNITS[tol.unit]
    return x * (1 + factor * t) if tol.relative else x + factor * t


def settle_failures(blk) -> list[str]:
    """For each settle quantity: a corner word whose closing windows moved 1.001 x its tolerance
    (its rows are NaN, 'not settled') and 0.999 x (they keep their numbers)."""
    bad = []
    for q, tol in blk.spec.settle.items():
        if q == "rails":                         # not a movement: held by rails_failures
            continue
        col = {"node": "node:tail"}.get(q, q)
        for factor, want_settled in ((1.001, False), (0.999, True)):
            p = good_point()
            w = p["words"]["words"][1]
            w["windows"]["b"][col] = _moved(tol, w["windows"]["a"][col], factor)
            v, note = blk.hook("measure")(blk, p)["core_current"]
            if want_settled != (not math.isnan(v)) or (not want_settled and not note.startswith("not settled (")):
                bad.append(f"{q} moved {factor} x {tol.max:g} {tol.unit}: {v} ({note})")
    return bad


def rails_failures(blk) -> list[str]:
    """A probed net whose mean (in both windows, so it does not move) lies 1.001 x the rails margin
    past 0 V or past VDD is no state of the circuit (NaN, 'not settled ... outside the rails');
    0.999 x inside, it keeps its number."""
    bad = []
    m = blk.spec.settle["rails"].si
    for side in ("low", "high"):
        for factor, want_settled in ((1.001, False), (0.999, True)):
            p = good_point()
            w = p["words"]["words"][1]
            x = -factor * m if side == "low" else w["vdd"] + factor * m
            w["windows"]["a"]["node:tail"] = w["windows"]["b"]["node:tail"] = x
            v, note = blk.hook("measure")(blk, p)["core_current"]
            if want_settled != (not math.isnan(v)) or (not want_settled and "outside the rails" not in note):
                bad.append(f"rails {side} {factor} x {m:g} V: {v} ({note})")
    return bad


def test_not_settled_each_quantity():
    blk = block.load("dco")
    assert set(blk.spec.settle) == {"freq", "amp", "idd", "node", "rails"}
    assert settle_failures(blk) == []
    assert rails_failures(blk) == []


def test_rails_check_can_fail(monkeypatch):
    """The rails check is what fails the spurious state: with it switched off, the net at 2.8 kV
    (the extracted sf -40 C 1.62 V operating point before the code pins ramped with the supply)
    passes as settled."""
    from finetank import settle
    blk = block.load("dco")
    p = good_point()
    w = p["words"]["words"][1]
    w["windows"]["a"]["node:tail"] = w["windows"]["b"]["node:tail"] = 2788.0
    assert math.isnan(blk.hook("measure")(blk, p)["core_current"][0])
    judge = settle.judge
    monkeypatch.setattr(settle, "judge", lambda a, b, tol, rails=None: judge(a, b, tol))
    assert not math.isnan(blk.hook("measure")(blk, p)["core_current"][0])
    assert rails_failures(blk)


def test_not_settled_catches_a_wide_tolerance(monkeypatch):
    blk = block.load("dco")
    monkeypatch.setattr(S.SettleTolerance, "si", property(lambda self: self.max * S.SETTLE_UNITS[self.unit] * 1.1))
    assert settle_failures(blk)


def started_failures(blk) -> list[str]:
    """Either start-up word (the other one started, 0.6 V) whose settled amplitude is 0.1 % under
    started_v never started (NaN, 'no start-up' naming the word); 0.1 % over, it did (the row is
    the worse t90 of the two words, 5 ns)."""
    v0 = blk.spec.figures["startup"].params["started_v"]
    bad = []
    for k in (0, 1):
        for amp, want in ((v0 * (1 - STEP), False), (v0 * (1 + STEP), True)):
            p = good_point()
            r = p["startup"]["rows"][k]
            p["startup"]["rows"][k] = settled(coarse=r["coarse"], fine=r["fine"], t90=4e-9, amp=amp, vdd=r["vdd"])
            v, note = blk.hook("measure")(blk, p)["startup"]
            word = f"word {r['coarse']},{r['fine']}"
            if want != (not math.isnan(v)) or (not want and f"no start-up: {word}" not in note) or (want and v != 5.0):
                bad.append(f"{word} amplitude {amp:.5g} V: {v} ({note})")
    return bad


def test_never_started():
    """Fails when blocks/dco/block.py:_startup looks for a word that never started in the first word
    alone (`enumerate(amp[:1])`: word 31,15 under started_v keeps its number); the ignored threshold
    is test_never_started_catches_an_ignored_threshold's."""
    assert started_failures(block.load("dco")) == []


def test_never_started_catches_an_ignored_threshold(monkeypatch):
    blk = block.load("dco")
    f = blk.spec.figures["startup"]
    monkeypatch.setitem(f.params, "started_v", 0.0)
    assert started_failures(blk)
