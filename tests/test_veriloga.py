"""Verilog-A behavioural DCO: rendering and fits (unit), and the Verilog-A stage's results (tool tier:
read from build/dco/results/veriloga.json, written by the stage; never rerun here)."""
import json
import re

import pytest

from blocks.dco import behav, veriloga as va
from blocks.dco.benches import common as c

RESULT = c.BUILD / "results" / "veriloga.json"
TABLE = behav.CapTable(4.0e-13, [1.0e-14, 2.0e-14, 4.0e-14, 8.0e-14, 1.6e-13],
                       [1.0e-15, 2.0e-15, 4.0e-15, 8.0e-15], "tt", 27.0, "schematic", 0.9)


def test_render_numbers_and_no_events():
    t = TABLE
    text = va.render_va(t, va.spiral_model(), t.temp, 0.9, kpush_per_v=-4e-3)
    for v in [t.c_base, *t.d_coarse, *t.d_fine]:
        assert f"{v:.12g}" in text
    assert "-0.004" in text and "module dco_va" in text
    assert not re.search(r"@\s*\(|cross\s*\(|timer\s*\(|above\s*\(", text)
    assert text.count("sqrt(l * c)") == 8          # unrolled fixed-point iterations


def test_l_fit_accuracy():
    import numpy as np
    sm = va.spiral_model()
    coef = va.fit_l(sm, 27.0)
    f = np.linspace(*va.F_FIT, 37)
    l = np.array([behav.l_eff(sm, x, 27.0) for x in f])
    assert np.max(np.abs(np.polyval(coef, (f - va.F_REF) / 1e9) / l - 1)) < 5e-4


def test_pwl_fine_pins_active_low():
    p = dict(va.pwl_sources([(1, 1)], 20e-9, 1.8))
    assert p["cb0"].startswith("0 1.8") and p["cb1"].startswith("0 0")
    assert p["fb0"].startswith("0 0") and p["fb1"].startswith("0 1.8")


def test_missing_results_are_an_error(tmp_path):
    with pytest.raises(FileNotFoundError, match="schematic.json missing"):
        va.load_points(tmp_path / "schematic.json", "schematic", [("tt", 27.0, 1.8)])


@pytest.fixture(scope="module")
def res():
    if not RESULT.exists():
        pytest.fail(f"{RESULT} missing: run `make veriloga BLOCK=dco` (CI's Verilog-A stage)")
    return json.loads(RESULT.read_text())


@pytest.mark.ngspice
def test_views_compared_at_every_agreement_point(res):
    views = {r["view"] for r in res["points"]}
    assert views == {"schematic", "extracted"}
    for r in res["points"]:
        assert len(r["words"]) == len(c.CORNER_WORDS)
        assert all(w["f_tr"] is not None for w in r["words"]), r["key"]


@pytest.mark.ngspice
def test_python_and_transistor_agreement(res):
    for r in res["points"]:
        for w in r["words"]:
            assert abs(w["err_py_pct"]) < 100 * va.TOL_PY, (r["key"], w)
            assert abs(w["err_tr_pct"]) < r["tol_tr_pct"], (r["key"], w)


@pytest.mark.ngspice
def test_phase_noise_3db_and_pushing(res):
    for r in res["points"]:
        n = r["noise"]
        assert abs(n["pn_meas"] - n["pn_set"]) < va.TOL_PN_DB, (r["key"], n)
        if "push" in r:
            assert r["pass_push"], r["push"]


# ---------------------------------------------------------------- the verdict: a missing one fails
def _pt(key, checks, **passes):
    return dict(key=key, checks=checks, **{f"pass_{k}": v for k, v in passes.items()})


def test_verdict_needs_every_verdict_asked_for():
    good = [_pt("a", ["py", "tr", "push", "pn"], py=True, tr=True, push=True, pn=True),
            _pt("b", ["py", "tr", "pn"], py=True, tr=True, pn=True)]
    assert va.verdict(good) == (True, [])
    for k in ("py", "tr", "pn"):                                   # one verdict missing, the rest pass
        bad = [dict(good[0]), {x: y for x, y in good[1].items() if x != f"pass_{k}"}]
        ok, why = va.verdict(bad)
        assert not ok and why == [f"b: no verdict pass_{k}"]
    bad = [{x: y for x, y in good[0].items() if x != "pass_push"}, good[1]]
    assert va.verdict(bad) == (False, ["a: no verdict pass_push"])
    bad = [dict(good[0], pass_pn=False), good[1]]                 # one verdict failed
    assert va.verdict(bad) == (False, ["a: pass_pn failed"])


def test_verdict_without_pushing_or_points_or_checks_fails():
    no_push = [_pt("b", ["py", "tr", "pn"], py=True, tr=True, pn=True)]
    assert va.verdict(no_push) == (False, ["no point ran the pushing check"])
    assert not va.verdict([])[0]
    ok, why = va.verdict([{"key": "c", "pass_py": True, "pass_tr": True, "pass_push": True}])
    assert not ok and "c: no list of checks" in why
