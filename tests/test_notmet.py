"""The not-yet-met list cannot hide a regression: a listed row measured worse than its listed value by
more than the figure's tolerance fails (each kind of tolerance, just past and just inside, and the
mutation each case catches); a row no CI stage holds must name the sign-off that measured it, and
agree with that committed report; the sign-off fails on a row whose commit is not the one it
simulated; the brief's blocks not built yet are rows of the list, and a built one may not stay there."""
from __future__ import annotations

import math

import pytest

from finetank import block, check, datasheet, notmet, signoff, spec as S

NAN = float("nan")


def _row(spec, fig, value, corner="tt", t=27.0, v=1.8, view="extracted", commit=""):
    return check.row(spec, fig, value, corner, t, v, view, commit=commit)


def _listed(spec, fig, measured, corner="tt", t=27.0, v=1.8, view="extracted", commit="", issue=13):
    f = spec.figures[fig]
    return dict(block=spec.block, figure=fig, corner=corner, temp_c=t, vdd=v, view=view, measured=measured,
                limit=f.limit_text, brief=f.brief_text, issue=issue, reason="", commit=commit)


def _worse(spec, fig, listed, now) -> bool:
    v = notmet.judge([_row(spec, fig, now)], [_listed(spec, fig, listed)], spec.block, spec)
    return bool(v["worse"]) and not v["ok"]


UNIT = {"Hz": 1.0, "MHz": 1e6, "GHz": 1e9, "V": 1.0, "mV": 1e-3, "A": 1.0, "mA": 1e-3}


def tolerance(sp, fig, listed) -> float:
    """The tolerance as the spec states it, worked out here (not by the code under test): the settle
    quantity's (relative: of the listed value) in the figure's unit, else 0.1 % of the limit."""
    raw = sp.conditions["settle"].get(sp.figures[fig].settle) if sp.figures[fig].settle else None
    if raw:
        return listed * raw["max"] / 100 if raw["unit"] == "%" else raw["max"] * UNIT[raw["unit"]] / UNIT[sp.figures[fig].unit]
    f = sp.figures[fig]
    return 1e-3 * abs(f.limit_max if f.limit_max is not None else f.limit_min)


def worse_cases(dco, inv) -> list[tuple]:
    """(spec, figure, listed, now, expected worse): just past and just inside each tolerance kind."""
    def f(fig, listed):
        return tolerance(dco, fig, listed)
    return [
        # absolute settle tolerance (freq: 0.15 MHz), a max figure in MHz and one in GHz
        (dco, "fine_lsb", 3.2, 3.2 + 1.001 * f("fine_lsb", 3.2), True),
        (dco, "fine_lsb", 3.2, 3.2 + 0.999 * f("fine_lsb", 3.2), False),
        (dco, "fine_lsb", 3.2, 3.0, False),                                   # better: known, not worse
        (dco, "band_low_lcorner", 2.101, 2.101 + 1.001 * f("band_low_lcorner", 2.101), True),
        (dco, "band_low_lcorner", 2.101, 2.101 + 0.999 * f("band_low_lcorner", 2.101), False),
        # relative settle tolerance (amp 1 %), a min figure; (idd 1 %), a max figure
        (dco, "amplitude", 0.356, 0.356 - 1.001 * f("amplitude", 0.356), True),
        (dco, "amplitude", 0.356, 0.356 - 0.999 * f("amplitude", 0.356), False),
        (dco, "core_current", 3.1, 3.1 + 1.001 * f("core_current", 3.1), True),
        (dco, "core_current", 3.1, 3.1 + 0.999 * f("core_current", 3.1), False),
        # no settle quantity (a time): 0.1 % of the limit
        (dco, "freq_settling", 20.5, 20.5 + 1.001 * f("freq_settling", 20.5), True),
        (dco, "freq_settling", 20.5, 20.5 + 0.999 * f("freq_settling", 20.5), False),
        # NaN: a number that became NaN is worse; a listed NaN cannot get worse
        (dco, "freq_settling", 20.5, NAN, True),
        (dco, "freq_settling", NAN, 25.0, False),
        # two-sided (the example block's V_M 0.35 .. 0.65): worse on the side it fails
        (inv, "switching_threshold", 0.66, 0.66 + 1.001 * tolerance(inv, "switching_threshold", 0.66), True),
        (inv, "switching_threshold", 0.66, 0.66 + 0.999 * tolerance(inv, "switching_threshold", 0.66), False),
        (inv, "switching_threshold", 0.34, 0.34 - 1.001 * tolerance(inv, "switching_threshold", 0.34), True),
        (inv, "switching_threshold", 0.34, 0.34 - 0.999 * tolerance(inv, "switching_threshold", 0.34), False),
    ]


def worse_failures() -> list[str]:
    dco, inv = block.load("dco").spec, block.load("tests/cases/blocks/inv").spec
    return [f"{sp.block}.{fig} listed {listed} now {now}: worse {not want}, expected {want}"
            for sp, fig, listed, now, want in worse_cases(dco, inv) if _worse(sp, fig, listed, now) != want]


def test_worse_than_listed_fails_just_past_each_tolerance():
    assert worse_failures() == []


def test_tolerances_are_the_specs():
    sp = block.load("dco").spec
    assert math.isclose(sp.regression_tolerance("fine_lsb", 3.2), 0.15)            # MHz
    assert math.isclose(sp.regression_tolerance("band_low", 2.1), 0.15e-3)         # GHz
    assert math.isclose(sp.regression_tolerance("amplitude", 0.356), 0.00356)      # 1 % of the listed V
    assert math.isclose(sp.regression_tolerance("freq_settling", 20.5), 0.02)      # 0.1 % of 20 ns
    assert sp.regression_tolerance("drc_magic", 1) == 1.0                          # one count


@pytest.mark.parametrize("mutant", ["tolerance x 10", "sense of a min figure swapped", "NaN not worse"])
def test_worse_cases_catch_mutant(monkeypatch, mutant):
    if mutant == "tolerance x 10":
        real = S.Spec.regression_tolerance
        monkeypatch.setattr(S.Spec, "regression_tolerance", lambda self, n, x: 10 * real(self, n, x))
    elif mutant == "sense of a min figure swapped":
        real = notmet.is_worse
        monkeypatch.setattr(notmet, "is_worse", lambda sp, fig, listed, now: real(sp, fig, listed, now)
                            if sp.figures[fig].limit_max is not None else real(sp, fig, -listed, -now))
    else:
        real = notmet.is_worse
        monkeypatch.setattr(notmet, "is_worse", lambda sp, fig, listed, now: False
                            if isinstance(now, float) and math.isnan(now) else real(sp, fig, listed, now))
    assert worse_failures(), mutant


# ---------------------------------------------------------------- rows only the sign-off holds
def test_unheld_row_needs_a_signoff_commit():
    sp = block.load("dco").spec
    held = [_row(sp, "fine_lsb", 3.2)]
    other = dict(corner="ss", t=-40.0, v=1.8)
    v = notmet.judge(held, [_listed(sp, "fine_lsb", 3.2), _listed(sp, "fine_lsb", 3.3, **other)], "dco", sp)
    assert not v["ok"] and len(v["uncommitted"]) == 1
    v = notmet.judge(held, [_listed(sp, "fine_lsb", 3.2), _listed(sp, "fine_lsb", 3.3, commit="abc1234", **other)],
                     "dco", sp)
    assert v["ok"] and len(v["unheld"]) == 1


def test_signoff_fails_on_a_stale_commit():
    sp = block.load("dco").spec
    held = [_row(sp, "fine_lsb", 3.2, commit="abc1234")]
    assert notmet.judge(held, [_listed(sp, "fine_lsb", 3.2, commit="abc1234")], "dco", sp, signoff=True)["ok"]
    v = notmet.judge(held, [_listed(sp, "fine_lsb", 3.2, commit="0ld0ld0")], "dco", sp, signoff=True)
    assert not v["ok"] and v["commit"] and v["commit"][0]["now_commit"] == "abc1234"
    # a row CI holds names no commit: the sign-off does not ask for one
    assert notmet.judge(held, [_listed(sp, "fine_lsb", 3.2)], "dco", sp, signoff=True)["ok"]


def test_listed_row_quotes_todays_limit_and_brief():
    sp = block.load("dco").spec
    held = [_row(sp, "fine_lsb", 3.2)]
    assert notmet.judge(held, [dict(_listed(sp, "fine_lsb", 3.2), brief="<= 3.5 MHz")], "dco", sp)["drift"]
    assert notmet.judge(held, [dict(_listed(sp, "fine_lsb", 3.2), limit="<= 3.5 MHz")], "dco", sp)["drift"]


def _report(tmp_path, monkeypatch, sp, rows, sims):
    monkeypatch.setattr(datasheet, "DOCS", tmp_path)
    blk = block.load("dco")
    md = signoff.report(blk, rows, notmet.judge(rows, [], "dco", sp), 60.0, ["extracted"], sims)
    (tmp_path / "dco").mkdir(exist_ok=True)
    (tmp_path / "dco" / "signoff.md").write_text(md)


def test_signoff_rows_agree_with_the_committed_report(tmp_path, monkeypatch):
    sp = block.load("dco").spec
    rows = [_row(sp, "fine_lsb", 3.2468, "ss", -40.0, 1.8), _row(sp, "fine_lsb", NAN, "ss", 27.0, 1.62),
            _row(sp, "core_current", 2.5, "tt", 27.0, 1.8)]
    _report(tmp_path, monkeypatch, sp, rows, "abc1234 (90 points)")
    ok = [_listed(sp, "fine_lsb", 3.2468, "ss", -40.0, 1.8, commit="abc1234"),
          _listed(sp, "fine_lsb", NAN, "ss", 27.0, 1.62, commit="abc1234")]
    assert signoff.against_reports(ok) == []
    bad = {"another commit": dict(ok[0], commit="0ld0ld0"), "another value": dict(ok[0], measured=3.25),
           "a point the report passes": _listed(sp, "core_current", 3.1, "tt", 27.0, 1.8, commit="abc1234"),
           "a point the report lacks": _listed(sp, "fine_lsb", 3.2, "ff", 125.0, 1.8, commit="abc1234")}
    for what, x in bad.items():
        assert len(signoff.against_reports([x])) == 1, what
    monkeypatch.setattr(datasheet, "DOCS", tmp_path / "nowhere")
    assert "missing" in signoff.against_reports(ok[:1])[0]


# ---------------------------------------------------------------- the list file; not-built rows
def test_list_file_loads_and_each_figure_row_is_a_spec_row():
    rows = notmet.load()
    for x in rows:
        if x["figure"] == notmet.NOT_BUILT:
            continue
        sp = block.load(x["block"]).spec
        assert x["figure"] in sp.figures, x
        assert x["limit"] == sp.figures[x["figure"]].limit_text, x


def test_not_built_rows(tmp_path):
    p = tmp_path / "l.yaml"
    p.write_text("rows:\n  - {block: nokit_block, item: not built, brief: 'a thing', issue: 23}\n"
                 "  - {block: other, item: not built, brief: 'b', issue: null, reason: no issue filed yet}\n")
    rows = notmet.load(p)
    assert [x["figure"] for x in rows] == [notmet.NOT_BUILT] * 2 and rows[1]["issue"] is None
    assert notmet.stale_not_built(rows, tmp_path / "blocks") == []
    (tmp_path / "blocks" / "other").mkdir(parents=True)
    (tmp_path / "blocks" / "other" / "spec.yaml").write_text("block: other\n")
    assert [x["block"] for x in notmet.stale_not_built(rows, tmp_path / "blocks")] == ["other"]
    p.write_text("rows:\n  - {block: x, item: not built, brief: 'b', issue: null}\n")
    with pytest.raises(notmet.NotMetError, match="needs a reason"):
        notmet.load(p)
    p.write_text("rows:\n  - {block: x, item: built, brief: 'b', issue: 3}\n")
    with pytest.raises(notmet.NotMetError, match="item"):
        notmet.load(p)


def test_release_refuses_while_a_block_is_not_built(tmp_path, monkeypatch):
    p = tmp_path / "l.yaml"
    p.write_text("rows:\n  - {block: nokit_block, item: not built, brief: 'a thing', issue: 23}\n")
    monkeypatch.setattr(notmet, "PATH", p)
    assert notmet.main(["--release"]) == 1


# ---------------------------------------------------------------- worse than listed: both orders
def order_failures(dco, inv) -> list[str]:
    """For a max, a min and a two-sided figure: a value just past (1.001 x the tolerance) the listed
    one on the failing side is worse, just inside (0.999 x) is not, and the same two values with
    listed and measured exchanged (a row that got better) are not worse."""
    bad = []
    for sp, fig, listed, sign in ((dco, "fine_lsb", 3.2, +1), (dco, "core_current", 3.1, +1),
                                  (dco, "amplitude", 0.356, -1), (inv, "switching_threshold", 0.66, +1),
                                  (inv, "switching_threshold", 0.34, -1)):
        tol = tolerance(sp, fig, listed)
        for factor, want in ((1.001, True), (0.999, False)):
            now = listed + sign * factor * tol
            if _worse(sp, fig, listed, now) != want:
                bad.append(f"{fig} listed {listed} now {now}: worse {not want}, expected {want}")
            if _worse(sp, fig, now, listed):
                bad.append(f"{fig} listed {now} now {listed} (better): judged worse")
    return bad


def test_worse_than_listed_both_orders():
    """Fails when finetank/notmet.py:is_worse's `past_limit(f, now) > past_limit(f, listed) + tol`
    has now and listed exchanged (`past_limit(f, listed) > past_limit(f, now) + tol`)."""
    assert order_failures(block.load("dco").spec, block.load("tests/cases/blocks/inv").spec) == []


def test_two_sided_figure_that_crossed_is_judged_on_its_new_side():
    """The example block's V_M (0.35 .. 0.65 V) listed 0.01 V past the maximum and measured 0.05 V
    past the minimum is worse; listed 0.05 past the minimum and measured 0.001 past the maximum is
    not (it fails by less). Fails when finetank/notmet.py:is_worse judges on the listed value's side
    (`return now > listed + tol if listed > f.limit_max else now < listed - tol`), and when
    past_limit's `max(...)` is replaced by `min(...)`."""
    inv = block.load("tests/cases/blocks/inv").spec
    assert _worse(inv, "switching_threshold", 0.66, 0.30)
    assert _worse(inv, "switching_threshold", 0.34, 0.70)
    assert not _worse(inv, "switching_threshold", 0.30, 0.651)
    assert not _worse(inv, "switching_threshold", 0.70, 0.349)


def test_worse_row_is_the_same_in_either_order():
    """Two listed rows, one measured worse, one better, given in both orders (rows and list): the
    same one row is worse."""
    sp = block.load("dco").spec
    other = dict(corner="ss", t=125.0, v=1.62)
    rows = [_row(sp, "fine_lsb", 3.5), _row(sp, "fine_lsb", 3.0, **other)]
    listed = [_listed(sp, "fine_lsb", 3.2), _listed(sp, "fine_lsb", 3.3, **other)]
    for rs, ls in ((rows, listed), (rows[::-1], listed), (rows, listed[::-1]), (rows[::-1], listed[::-1])):
        v = notmet.judge(rs, ls, "dco", sp)
        assert [(x["corner"], x["now"]) for x in v["worse"]] == [("tt", 3.5)] and not v["ok"]


# ---------------------------------------------------------------- the datasheet's worst value
def _ds_row(fig, value, corner):
    return dict(figure=fig, measured=value, corner=corner, temp_c=27.0, vdd=1.8, view="extracted",
                **{"pass": True})


WORST_CASES = [   # (block, figure, [(value, corner)], the worst corner, its margin)
    ("dco", "core_current", [(2.5, "a"), (2.9, "b"), (2.7, "c")], "b", 0.1),             # max: the largest
    ("dco", "fine_range", [(1.45, "a"), (1.35, "b"), (1.6, "c")], "b", 0.05),             # min: the smallest
    ("inv", "switching_threshold", [(0.40, "a"), (0.62, "b"), (0.5, "c")], "b", 0.03),   # two-sided: nearer max
    ("inv", "switching_threshold", [(0.38, "a"), (0.60, "b"), (0.5, "c")], "a", 0.03),   # two-sided: nearer min
    ("dco", "core_current", [(2.5, "a"), (math.nan, "b"), (3.2, "c")], "b", None),       # NaN is the worst
]


def worst_failures(ds, blocks) -> list[str]:
    """Each case's rows given in every order: worst_rows must pick the same worst row and margin its
    nearest limit."""
    import itertools
    bad = []
    for b, fig, vals, want, m in WORST_CASES:
        sp = blocks[b]
        for order in itertools.permutations(vals):
            rows = [_ds_row(fig, v, c) for v, c in order]
            got = [w for name, f, w, n, nbad in ds.worst_rows(sp, rows) if name == fig]
            if len(got) != 1 or got[0]["corner"] != want:
                bad.append(f"{fig} {order}: worst {[w['corner'] for w in got]}, expected {want}")
        if m is not None:
            x = [val for val, c in vals if c == want][0]
            if not math.isclose(ds.margin(sp.figures[fig], x)[0], m, abs_tol=1e-9):
                bad.append(f"{fig} margin({x}) = {ds.margin(sp.figures[fig], x)[0]}, expected {m}")
    return bad


def test_datasheet_worst_row_and_margin_either_order():
    """Fails when finetank/datasheet.py:worst_rows's `w = min(rs, key=key)` is replaced by
    `max(rs, key=key)` (the best row), and when margin's `min(ms, key=lambda x: x[0])` is replaced by
    `max(...)` (a two-sided figure's farther limit)."""
    blocks = {"dco": block.load("dco").spec, "inv": block.load("tests/cases/blocks/inv").spec}
    assert worst_failures(datasheet, blocks) == []
