"""The spec check must be able to fail: every declared point is held, a point without a result is a
failing row, each limit can fail, and the not-yet-met list behaves (known / unlisted / stale)."""
import copy
import json
import math

import pytest

from finetank import block, characterise, check, notmet, pvt


@pytest.fixture(scope="module")
def blk():
    return block.load("dco")


def settled(**q):
    """A bench row whose two closing windows agree (a settled run), with quantities q (and the
    supply its rails are held to: 1.62 V unless given)."""
    w = dict(freq=q.get("freq", 2.4e9), amp=q.get("amp", 0.8), idd=q.get("idd", 2.7e-3), **{"node:tail": 0.9})
    return dict({"vdd": 1.62, **q}, windows=dict(a=dict(w), b=dict(w)))


COARSE_STEP = 15e6                       # Hz per coarse code near the top of the band
FINE_CODES = [0, 1, 2, 3, 4, 7, 8, 15]   # the short form's fine codes (adjacent pairs give the LSB)


def sweeps(lsb=1.4e6):
    """A code-stepped sweep whose stored figures are the ones its rows give (as jobs.job_sweeps
    stores them): coarse codes 0..8 and 31 at fine 8, f = 2.65 GHz - 15 MHz per code (31: 2.03 GHz),
    so the code nearest 2.6 GHz is 3 with its neighbours read; fine codes FINE_CODES at coarse 3,
    `lsb` Hz per code. Smallest coarse step 15 MHz, fine LSB `lsb`, fine range 15 lsb / 15 MHz."""
    fc = {k: 2.65e9 - COARSE_STEP * k for k in range(9)}
    fc[31] = 2.03e9
    ff = {j: 2.62e9 - lsb * j for j in FINE_CODES}
    return dict(coarse=[settled(coarse=k, fine=8, freq=f) for k, f in fc.items()],
                fine=[settled(coarse=3, fine=j, freq=f) for j, f in ff.items()],
                coarse_min_step=min(fc[k] - fc[k + 1] for k in range(8)),
                fine_lsb=max(abs(ff[j] - ff[j + 1]) for j in FINE_CODES if j + 1 in ff),
                fine_range_steps=float((ff[0] - ff[15]) / (fc[3] - fc[4])), fine_code_top=3)


def good_point(corner="ss", temp=125.0, vdd=1.62, view="schematic"):
    words = [settled(coarse=0, fine=0, freq=2.65e9, amp=1.0, idd=2.7e-3),
             settled(coarse=31, fine=15, freq=2.03e9, amp=0.5, idd=2.7e-3)]
    segs = [settled(step="power-up", coarse=16, fine=8, t1=40e-9, settling=6e-9),
            settled(step="16,8 -> 16,7", coarse=16, fine=7, t1=60e-9, settling=2e-9)]
    return dict(corner=corner, temp_c=temp, vdd=vdd, view=view, words=dict(words=words),
                agreement=[dict(err_pct=0.2), dict(err_pct=-0.3)], sweeps=sweeps(),
                startup=dict(rows=[settled(t90=4e-9, amp=0.6, coarse=0, fine=0)], noise=dict(tol_db=1.0, err_db=0.1, i_n=1.8e-11, gamma=1.5)),
                phase_noise=[dict(pn_dbc=-115.0)], steps=dict(lsb=2e6, segments=segs))


def measured(blk, p):
    return blk.hook("measure")(blk, p)


def test_good_point_passes(blk):
    m = measured(blk, good_point())
    assert all(blk.spec.check(k, v) for k, (v, _) in m.items()), m


def test_each_limit_can_fail(blk):
    bad = good_point()
    bad["words"]["words"][0].update(idd=3.2e-3, amp=0.3)
    bad["agreement"][0]["err_pct"] = 0.8
    bad["sweeps"] = dict(coarse=[settled(coarse=0, fine=8, freq=2.55e9), settled(coarse=31, fine=8, freq=2.2e9)],
                         fine=[settled(coarse=2, fine=0)], coarse_min_step=-1e6,
                         fine_lsb=4e6, fine_range_steps=1.1, fine_code_top=2)
    bad["startup"] = dict(rows=[settled(t90=25e-9, amp=0.6, coarse=0, fine=0)], noise=dict(tol_db=1.0, err_db=2.0, i_n=1.8e-11, gamma=1.5))
    bad["phase_noise"] = [dict(pn_dbc=-95.0)]
    bad["steps"]["segments"][1]["settling"] = 21e-9
    m = measured(blk, bad)
    for fig in ("core_current", "band_low", "band_high", "coarse_monotonic", "fine_lsb", "fine_range",
                "startup", "phase_noise", "agreement_schematic", "amplitude", "trnoise_sizing", "freq_settling"):
        assert not blk.spec.check(fig, m[fig][0]), fig


@pytest.mark.parametrize("where", ["words", "coarse", "fine", "startup", "steps"])
def test_unsettled_run_fails_its_rows_with_a_number_nowhere(blk, where):
    """One run whose closing windows disagree (a node still moving 5 mV) turns every row read from it
    into NaN with the note naming what moved; the good point's other rows keep their numbers."""
    p = good_point()
    row = {"words": p["words"]["words"][1], "coarse": p["sweeps"]["coarse"][0], "fine": p["sweeps"]["fine"][1],
           "startup": p["startup"]["rows"][0], "steps": p["steps"]["segments"][1]}[where]
    row["windows"]["b"]["node:tail"] += 5e-3
    m = measured(blk, p)
    figs = {"words": ["core_current", "amplitude", "agreement_schematic", "phase_noise"],
            "coarse": ["band_low", "band_high", "band_low_lcorner", "band_high_lcorner", "coarse_monotonic",
                       "fine_range", "phase_noise"],
            "fine": ["fine_lsb", "fine_range"], "startup": ["startup"], "steps": ["freq_settling"]}[where]
    for fig in figs:
        v, note = m[fig]
        assert v != v and note.startswith("not settled (") and "node tail moved 5 mV > 2 mV" in note, (fig, m[fig])
        assert not check.row(blk.spec, fig, v)["pass"]
    for fig, (v, note) in m.items():
        if fig not in figs:
            assert v == v and blk.spec.check(fig, v), (fig, v, note)


def test_nan_fails(blk):
    p = good_point()
    p["startup"]["rows"] = [dict(t90=1e-9, amp=0.01, coarse=31, fine=15)]     # never started
    assert not check.row(blk.spec, "startup", measured(blk, p)["startup"][0])["pass"]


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
    """The fine sweep's rows (and its stored figures) redrawn so that its range is x coarse steps."""
    def plant(d):
        d["sweeps"] = sweeps(lsb=x * COARSE_STEP / 15)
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


def _both_amps(x):
    def plant(d):
        for w in d["words"]["words"]:
            w["amp"] = x
    return plant


INFINITY = {   # case: (figure, the point planted, the plant)
    "min limit, +Infinity": ("amplitude", pvt.Point("ss", 125.0, 1.62, "extracted"), _both_amps(math.inf)),
    "max limit, -Infinity": ("startup", pvt.Point("fs", -40.0, 1.62, "extracted"), _startup_t90(-math.inf)),
}


@pytest.mark.parametrize("case", sorted(INFINITY))
def test_infinity_in_a_result_file_fails_its_row(blk, tmp_path, monkeypatch, case):
    """JSON's Infinity read from a result file (written by json.dumps as `Infinity`) fails its row at
    that point only: +Infinity the amplitude (a minimum: both corner words), -Infinity the start-up
    time (a maximum). Fails when finetank/check.py:value_problem's `if not math.isfinite(measured):`
    becomes `if math.isnan(measured):` (each passes its limit)."""
    fig, at, plant = INFINITY[case]
    _results(blk, tmp_path, monkeypatch, plant={at.key: plant})
    bad = [r for r in check.collect(blk, "check") if r["view"] in blk.spec.views and r["figure"] in blk.spec.figures
           and not r["pass"]]
    assert [(r["figure"], (r["corner"], r["temp_c"], r["vdd"], r["view"])) for r in bad] == \
        [(fig, (at.corner, at.temp, at.vdd, at.view))], [(r["figure"], r["note"]) for r in bad]
    assert math.isnan(bad[0]["measured"]) and "inf is not a finite number" in bad[0]["note"], bad[0]
