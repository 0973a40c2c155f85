"""The spec check must be able to fail: every declared point is held, a point without a result is a
failing row, each limit can fail, and the not-yet-met list behaves (known / unlisted / stale)."""
import copy
import json
import math

import pytest

from finetank import block, characterise, check, notmet, pvt
from tests.test_measure_rows import READ_FROM, bench_point, settled, sweeps


@pytest.fixture(scope="module")
def blk():
    return block.load("dco")


def good_point(corner="ss", temp=125.0, vdd=1.62, view="schematic"):
    """A point's result as the benches and derive write it, every figure passing (bench_point of
    tests/test_measure_rows.py: the ten corner words, the short form's sweeps, both start-up words,
    the eight step segments, the .ac words, the agreement and phase noise derived from them)."""
    return bench_point(corner, temp, vdd, view)


def _failing_point_edit(p):
    """The rows of bench_point edited so that a figure read from each fails its limit by value: the
    first corner word at 3.2 mA and 0.3 V, the first start-up word's t90 25 ns, the noise sizing
    2 dB off, the second step segment settling in 21 ns."""
    p["words"]["words"][0].update(idd=3.2e-3, amp=0.3)
    p["startup"]["rows"][0]["t90"] = 25e-9
    p["startup"]["noise"]["err_db"] = 2.0
    p["steps"]["segments"][1]["settling"] = 21e-9


def measured(blk, p):
    return blk.hook("measure")(blk, p)


def test_good_point_passes(blk):
    """The control: the bench-shaped point passes every figure with a number (so each failure below
    is its edit's). Fails when blocks/dco/block.py:STARTUP_WORDS is reversed (the start-up rows are
    out of the bench's order)."""
    m = measured(blk, good_point())
    assert all(blk.spec.check(k, v) for k, (v, _) in m.items()), m


def test_each_limit_can_fail(blk):
    """Each figure read from a point fails its limit by value (a number, not NaN): a corner word at
    3.2 mA and 0.3 V, one word's model error 0.8 %, a sweep from 2.55 GHz with a -1 MHz first coarse
    step and a 4 MHz first fine step (band 2.13-2.551 GHz, range 0.79 coarse steps), a t90 of 25 ns,
    a noise sizing 2 dB off, one .ac word at -95 dBc/Hz, a segment settling in 21 ns. Fails when
    blocks/dco/block.py:measure takes the core current with _min instead of _max (2.6 mA passes)."""
    sw = sweeps(coarse_steps=[-1e6] + [14e6] * 30, fine_steps=[4e6] + [0.5e6] * 14, f0=2.55e9)
    bad = bench_point(err_pct=[0.8] + [0.1] * 9, pn=[-95.0] + [-115.0] * 19, sw=sw, edit=_failing_point_edit)
    m = measured(blk, bad)
    for fig in ("core_current", "band_low", "band_high", "band_low_lcorner", "band_high_lcorner", "coarse_monotonic",
                "fine_lsb", "fine_range", "startup", "phase_noise", "agreement_schematic", "amplitude",
                "trnoise_sizing", "freq_settling"):
        v, note = m[fig]
        assert not math.isnan(v) and not blk.spec.check(fig, v), (fig, v, note)


UNSETTLED_ROWS = {   # run: (where in the point, the figures read from it)
    "words": (lambda p: p["words"]["words"][1], READ_FROM["words.words"]),
    "coarse": (lambda p: p["sweeps"]["coarse"][0], READ_FROM["sweeps.coarse"]),
    "fine": (lambda p: p["sweeps"]["fine"][1], READ_FROM["sweeps.fine"]),
    "startup": (lambda p: p["startup"]["rows"][0], READ_FROM["startup.rows"]),
    "steps": (lambda p: p["steps"]["segments"][1], READ_FROM["steps.segments"]),
}


@pytest.mark.parametrize("where", sorted(UNSETTLED_ROWS))
def test_unsettled_run_fails_its_rows_with_a_number_nowhere(blk, where):
    """One run whose closing windows disagree (a node still moving 5 mV) turns every row read from it
    into NaN with the note naming what moved (the coarse rows: the band ends, the coarse step, the
    fine LSB and range, which read the coarse rows for their top code, and the phase noise); the
    good point's other rows keep their numbers. Fails (every case) when
    blocks/dco/block.py:not_settled's `if not v.ok:` becomes `if False:`, and (the coarse case) when
    sweeps_figures reads the fine LSB from ["fine"] alone (the LSB passes beside an unsettled
    coarse row)."""
    p = good_point()
    row, figs = UNSETTLED_ROWS[where]
    row(p)["windows"]["b"]["node:tail"] += 5e-3
    m = measured(blk, p)
    for fig in figs:
        v, note = m[fig]
        assert v != v and note.startswith("not settled (") and "node tail moved 5 mV > 2 mV" in note, (fig, m[fig])
        assert not check.row(blk.spec, fig, v)["pass"]
    for fig, (v, note) in m.items():
        if fig not in figs:
            assert v == v and blk.spec.check(fig, v), (fig, v, note)


@pytest.mark.parametrize("k", [0, 1])
def test_nan_fails(blk, k):
    """A start-up word (either of the two) that never started (0.01 V settled) gives NaN, which
    fails the row. Fails (the second word) when blocks/dco/block.py:_startup looks for a word that
    never started in the first word alone (`enumerate(amp[:1])`)."""
    p = good_point()
    p["startup"]["rows"][k] = settled(coarse=p["startup"]["rows"][k]["coarse"], fine=p["startup"]["rows"][k]["fine"],
                                      t90=1e-9, amp=0.01)
    v, note = measured(blk, p)["startup"]
    assert math.isnan(v) and "no start-up" in note and not check.row(blk.spec, "startup", v)["pass"], note


COMMIT = "abc1234"      # the clean commit the synthetic results were simulated at


def _results(blk, tmp_path, monkeypatch, drop=None, plant=None):
    """Synthetic result files for the check set in both views, as finetank.characterise writes them
    (the block's current sizing_tag, the commit COMMIT in the header and at each point; a point may
    be dropped; plant: {point key: function that changes that point's result in place})."""
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    tag = characterise.sizing_tag(blk.sizing())
    for view in blk.spec.views:
        pts = {}
        for p in pvt.check_set(blk.spec, [view]):
            if p.key == drop:
                continue
            d = dict(good_point(p.corner, p.temp, p.vdd, view), commit=COMMIT)
            (plant or {}).get(p.key, lambda x: None)(d)
            pts[p.key] = d
        f = tmp_path / blk.name / "results" / "check" / f"{view}.json"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(json.dumps({"block": blk.name, "set": "check", "sizing_tag": tag, "commit": COMMIT,
                                 "points": pts}))


def test_every_declared_point_is_held(blk, tmp_path, monkeypatch):
    _results(blk, tmp_path, monkeypatch)
    rows = check.collect(blk, "check")
    held = {(r["figure"], r["corner"], r["temp_c"], r["vdd"], r["view"]) for r in rows}
    pts = pvt.check_set(blk.spec)
    for name, f in blk.spec.figures.items():
        if f.pvt:
            for p in pvt.held(f, pts):
                assert (name, p.corner, p.temp, p.vdd, p.view) in held
    # the amplitude row is held at ss 125 C in both views, at the check point's supply
    assert ("amplitude", "ss", 125.0, 1.62, "extracted") in held
    assert not any(r["figure"] == "amplitude" and r["corner"] == "tt" for r in rows)


def test_point_not_simulated_is_a_failing_row(blk, tmp_path, monkeypatch):
    _results(blk, tmp_path, monkeypatch, drop="extracted_ff_-40C_1.98V")
    rows = [r for r in check.collect(blk, "check") if r["corner"] == "ff" and r["view"] == "extracted"]
    assert rows and all(not r["pass"] and "not simulated" in r["note"] for r in rows)


def test_missing_result_file_fails(blk, tmp_path, monkeypatch):
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    rows = check.collect(blk, "check")
    assert rows and not any(r["pass"] for r in rows if r["view"] in ("schematic", "extracted"))
    assert any("missing" in r["note"] for r in rows)


def test_bench_that_did_not_run_is_a_failing_row(blk, tmp_path, monkeypatch):
    _results(blk, tmp_path, monkeypatch)
    f = tmp_path / blk.name / "results" / "check" / "schematic.json"
    d = json.loads(f.read_text())
    del d["points"]["schematic_tt_27C_1.8V"]["startup"]
    f.write_text(json.dumps(d))
    r = [x for x in check.collect(blk, "check") if x["figure"] == "startup" and x["corner"] == "tt"
         and x["view"] == "schematic"]
    assert len(r) == 1 and not r[0]["pass"] and "did not run" in r[0]["note"]


def _row(fig, ok, corner="ff", t=-40.0, v=1.98, view="extracted", measured=3.3):
    return dict(block="dco", figure=fig, corner=corner, temp_c=t, vdd=v, view=view, measured=measured,
                limit="<= 3 mA", brief="<= 3 mA", **{"pass": ok})


def _listed(fig="core_current", corner="ff", t=-40.0, v=1.98, view="extracted"):
    return dict(block="dco", figure=fig, corner=corner, temp_c=t, vdd=v, view=view, measured=3.3,
                limit="<= 3 mA", brief="<= 3 mA", issue=13, reason="", commit="")


def test_notmet_known_unlisted_stale(blk):
    listed = [_listed()]
    v = notmet.judge([_row("core_current", False)], listed, "dco", blk.spec)
    assert v["ok"] and len(v["known"]) == 1
    v = notmet.judge([_row("core_current", False, corner="sf", t=125.0)], listed, "dco", blk.spec)
    assert not v["ok"] and len(v["unlisted"]) == 1 and len(v["unheld"]) == 1
    v = notmet.judge([_row("core_current", True)], listed, "dco", blk.spec)
    assert not v["ok"] and len(v["stale"]) == 1
    other = dict(_row("core_current", False), limit="<= 2.5 mA")
    assert not notmet.judge([other], listed, "dco", blk.spec)["ok"]       # the list must quote today's limit


def test_notmet_without_a_spec_is_undecided():
    """A known row with a listed number and no spec to judge 'worse' by fails as undecided (never a
    defaulted 'not worse'); a listed NaN cannot get worse and needs no spec. Fails when
    finetank/notmet.py:judge's `ok = not (... or undecided or ...)` drops `undecided`."""
    v = notmet.judge([_row("core_current", False)], [_listed()], "dco")
    assert not v["ok"] and len(v["undecided"]) == 1 and not v["worse"]
    assert "UNDECIDED: core_current" in notmet.report(v)
    nan = dict(_listed(), measured=float("nan"))
    assert notmet.judge([_row("core_current", False)], [nan], "dco")["ok"]


def test_no_row_is_no_pass():
    """A check that held no row exits 1, whatever the not-yet-met judgement. Fails when
    finetank/check.py:exit_code's `rows and verdict["ok"]` is replaced by `verdict["ok"]`."""
    assert check.exit_code([], {"ok": True}) == 1
    assert check.exit_code([_row("core_current", True)], {"ok": True}) == 0
    assert check.exit_code([_row("core_current", True)], {"ok": False}) == 1


def test_notmet_file_loads_and_validates(tmp_path):
    rows = notmet.load()
    assert isinstance(rows, list)
    bad = tmp_path / "l.yaml"
    bad.write_text("rows:\n  - {block: dco, figure: x, condition: {corner: tt}, measured: 1, limit: a, brief: b}\n")
    with pytest.raises(notmet.NotMetError, match="missing keys"):
        notmet.load(bad)
    with pytest.raises(notmet.NotMetError, match="missing"):
        notmet.load(tmp_path / "absent.yaml")


def test_release_refuses_while_rows(tmp_path, monkeypatch):
    p = tmp_path / "l.yaml"
    p.write_text("rows:\n  - {block: dco, figure: x, condition: {corner: tt, temp_c: 27, vdd: 1.8, view: schematic}, "
                 "measured: 1, limit: a, brief: b, issue: 13}\n")
    monkeypatch.setattr(notmet, "PATH", p)
    assert notmet.main(["--release"]) == 1
    p.write_text("rows: []\n")
    assert notmet.main(["--release"]) == 0


def test_declared_pairs_are_the_points_the_check_holds(blk, tmp_path, monkeypatch):
    """From the spec's YAML itself (not through finetank.pvt): each figure's declared corners, temps,
    supplies and views (an axis it does not name: the whole axis) at the CI check points are exactly
    the rows the check holds; and every (corner, view) pair a figure declares is held by CI."""
    import yaml
    raw = yaml.safe_load(blk.spec.path.read_text())
    cond = raw["conditions"]
    _results(blk, tmp_path, monkeypatch)
    rows = check.collect(blk, "check")
    for name, f in raw["figures"].items():
        if f["bench"] == "layout":
            continue
        if f["bench"] == "ci_plan":        # held once, on the counted plan (tests/test_budget.py)
            got = [r for r in rows if r["figure"] == name]
            assert [(r["corner"], r["temp_c"], r["vdd"], r["view"]) for r in got] == [("", None, None, "CI plan")]
            continue
        c = f.get("conditions") or {}
        corners = c.get("corners", cond["corners"])
        temps = [float(t) for t in c.get("temps", cond["temperatures"])]
        sups = [float(v) for v in c.get("supplies", cond["supply"]["points"])]
        views = c.get("views", cond["views"])
        want = {(cp["corner"], float(cp["temp_c"]), float(cp["vdd"]), v) for cp in cond["check_points"]
                for v in views if cp["corner"] in corners and float(cp["temp_c"]) in temps
                and float(cp["vdd"]) in sups}
        got = {(r["corner"], r["temp_c"], r["vdd"], r["view"]) for r in rows
               if r["figure"] == name and "MC" not in r["view"]}
        assert got == want, name
        assert {(x[0], x[3]) for x in want} == {(k, v) for k in corners for v in views}, \
            f"{name}: a declared (corner, view) pair no CI check point holds"


# ---------------------------------------------------------------- one point of five
PLANT = "extracted_fs_-40C_1.62V"          # one of the five check points, in the second view read


def _pvt_failures(blk, tmp_path, monkeypatch, plant) -> list:
    """The failing rows held per point (schematic and extracted) with `plant` applied at PLANT."""
    _results(blk, tmp_path, monkeypatch, plant={PLANT: plant})
    return [r for r in check.collect(blk, "check") if r["view"] in blk.spec.views and r["figure"] in blk.spec.figures
            and not r["pass"]]


def _at_plant(r) -> bool:
    return (r["corner"], r["temp_c"], r["vdd"], r["view"]) == ("fs", -40.0, 1.62, "extracted")


def _startup_t90(t):
    def plant(d):
        d["startup"]["rows"][0]["t90"] = t
    return plant


def _fine_range(x):
    """The fine sweep's rows (and its stored figures) redrawn so that its range is x coarse steps
    (fifteen equal fine steps of x / 15 coarse steps at the top code; the coarse rows unchanged)."""
    def plant(d):
        d["sweeps"] = sweeps(fine_steps=[x * TOP_STEP / 15] * 15, vdd=d["vdd"])
    return plant


def _stored_fine_range(x):
    """The stored fine range alone replaced by x (its rows unchanged)."""
    def plant(d):
        d["sweeps"]["fine_range_steps"] = x
    return plant


def _startup_moved(factor):
    def plant(d):
        d["startup"]["rows"][0]["windows"]["b"]["node:tail"] += factor * 2e-3
    return plant


def _no_steps(d):
    del d["steps"]


STEP = 1e-3             # 0.1 % of the limit, as the gate cases (tests/test_gates.py)
TOP_STEP = sweeps()["coarse_step_at_top"]       # Hz: the coarse step at the top code of sweeps()
ONE_OF_FIVE = {         # case: (plant just past, plant just inside or None, the figure that fails)
    "max (startup <= 20 ns)": (_startup_t90(20e-9 * (1 + STEP)), _startup_t90(20e-9 * (1 - STEP)), "startup"),
    "min (fine_range >= 1.3)": (_fine_range(1.3 * (1 - STEP)), _fine_range(1.3 * (1 + STEP)), "fine_range"),
    "settle proof (node 1.001 x 2 mV)": (_startup_moved(1.001), _startup_moved(0.999), "startup"),
    "missing figure (no steps bench)": (_no_steps, None, "freq_settling"),
}


@pytest.mark.parametrize("case", sorted(ONE_OF_FIVE))
def test_one_point_of_five_just_past_fails_there_only(blk, tmp_path, monkeypatch, case):
    """One check point of five (extracted fs -40 C 1.62 V) just past a limit, or with its settle proof
    just failed, or with a figure missing, while the other points (and the schematic view) pass: exactly
    one failing row, at that point; just inside, none. Mutations caught (each fails at least one case):
    the value: finetank/check.py:row's `ok = (not why) and spec.check(fig, measured)` replaced by
    `ok = not why`; the settle proof: finetank/settle.py:judge's `return Verdict(not bad, ...)`
    replaced by `return Verdict(True, ...)`; the missing figure: finetank/check.py:pvt_rows's
    `if name not in m:` followed by `continue` (no row); every case: finetank/check.py:pvt_rows's
    measurement cache keyed by `p.pvt` (without the view: the extracted point reads the schematic's)."""
    past, inside, fig = ONE_OF_FIVE[case]
    bad = _pvt_failures(blk, tmp_path, monkeypatch, past)
    assert [(r["figure"], _at_plant(r)) for r in bad] == [(fig, True)], [(r["figure"], r["corner"], r["view"],
                                                                          r["measured"], r["note"]) for r in bad]
    if inside is not None:
        bad = _pvt_failures(blk, tmp_path, monkeypatch, inside)
        assert bad == [], [(r["figure"], r["corner"], r["view"], r["measured"], r["note"]) for r in bad]


def test_nan_in_a_result_file_fails_its_row(blk, tmp_path, monkeypatch):
    """A NaN read from a result file (the fine range at one point) fails that row only. Fails when
    finetank/check.py:row's `ok = (not why) and spec.check(fig, measured)` becomes
    `ok = bool(why) or spec.check(fig, measured)` (a value that is not a number passes)."""
    bad = _pvt_failures(blk, tmp_path, monkeypatch, _stored_fine_range(float("nan")))
    assert [(r["figure"], _at_plant(r)) for r in bad] == [("fine_range", True)]
    assert math.isnan(bad[0]["measured"])


# ---------------------------------------------------------------- the supply row
def _supply(blk, results, bad=None):
    return check.supply_row(blk, pvt.check_set(blk.spec), results, bad or {v: {} for v in blk.spec.views})[0]


def _all_points(blk):
    return {v: {p.key: dict(corner=p.corner, temp_c=p.temp, vdd=p.vdd, view=v) for p in pvt.check_set(blk.spec, [v])}
            for v in blk.spec.views}


@pytest.mark.parametrize("side", ["min", "typ", "max"])
def test_supply_row_one_supply_of_three_missing(blk, side):
    """Every supply of the set simulated (in either view): the supply row passes; the points of one
    supply (min, typ or max) missing in both views: it fails naming that supply. Fails when
    finetank/check.py:supply_row's pass is `bool(got)` (the `not lack` term dropped)."""
    res = _all_points(blk)
    assert _supply(blk, res)["pass"]
    x = float(blk.spec.conditions["supply"][side])
    cut = {v: {k: r for k, r in pts.items() if r["vdd"] != x} for v, pts in res.items()}
    r = _supply(blk, cut)
    assert not r["pass"] and f"NOT simulated: [{x}]" in r["note"], r
    # the supply simulated in one view only still counts as simulated (the other view's rows fail)
    one = dict(cut, schematic=res["schematic"])
    assert _supply(blk, one)["pass"]


@pytest.mark.parametrize("garble", ["a string", "NaN", "null", "no vdd"])
def test_supply_row_garbled_supply_fails(blk, garble):
    """A point whose supply is garbled fails the supply row even when its supply is simulated in the
    other view. Fails when finetank/check.py:supply_row's pass drops the `not garbled` term."""
    res = _all_points(blk)
    k = "schematic_ss_125C_1.62V"
    if garble == "no vdd":
        del res["schematic"][k]["vdd"]
    else:
        res["schematic"][k]["vdd"] = {"a string": "1.62", "NaN": float("nan"), "null": None}[garble]
    r = _supply(blk, res)
    assert not r["pass"] and "supply not read at" in r["note"] and k in r["note"], r
    # a point that cannot be read at all (from its file) fails it too
    assert not _supply(blk, _all_points(blk), {"schematic": {k: "x.json: points.k: no 'vdd'"}, "extracted": {}})["pass"]


def _all_amps(x):
    def plant(d):
        for w in d["words"]["words"]:
            w["amp"] = x
    return plant


AMP_AT = pvt.Point("ss", 125.0, 1.62, "extracted")
INFINITY = {   # case: (the point planted, the plant, {figure that fails there: what its note names})
    "min limit, +Infinity": (AMP_AT, _all_amps(math.inf), {
        "amplitude": "inf is not a finite number",
        "phase_noise": "point ss 125 C 1.62 V extracted: words.words[3].amp: inf is not a finite number"}),
    "max limit, -Infinity": (pvt.Point("fs", -40.0, 1.62, "extracted"), _startup_t90(-math.inf),
                             {"startup": "startup.rows[0].t90: -inf is below 0"}),
}


@pytest.mark.parametrize("case", sorted(INFINITY))
def test_infinity_in_a_result_file_fails_its_row(blk, tmp_path, monkeypatch, case):
    """JSON's Infinity read from a result file (written by json.dumps as `Infinity`) fails its rows at
    that point only, NaN, each note naming the value: +Infinity the amplitude (a minimum: every
    corner word) and the phase noise (Leeson's amplitude at word 1,8, the first .ac word that is a
    corner word: words.words[3]), -Infinity the start-up time (a maximum: a time below 0). Fails
    when finetank/check.py:value_problem's `if not math.isfinite(measured):` becomes
    `if math.isnan(measured):` (+Infinity passes the amplitude) and when
    blocks/dco/block.py:_startup reads t90 without `least=0.0` (-Infinity passes as the other
    word's 5 ns)."""
    at, plant, want = INFINITY[case]
    _results(blk, tmp_path, monkeypatch, plant={at.key: plant})
    bad = [r for r in check.collect(blk, "check") if r["view"] in blk.spec.views and r["figure"] in blk.spec.figures
           and not r["pass"]]
    assert sorted((r["figure"], (r["corner"], r["temp_c"], r["vdd"], r["view"])) for r in bad) == \
        sorted((fig, (at.corner, at.temp, at.vdd, at.view)) for fig in want), [(r["figure"], r["note"]) for r in bad]
    for r in bad:
        assert math.isnan(r["measured"]) and want[r["figure"]] in r["note"], r
