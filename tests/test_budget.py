"""The CI budget (issue 21): the plan is counted from what each bench and stage declares; the spec's
plan figures hold it against the block's share, one ns or one run past the limit fails and the
limit itself passes; a stage that runs more than its plan fails; a deck's cost is read from its own
tran lines and loops, and a line that cannot be read is an error, never a zero."""
from __future__ import annotations

import copy
import math
from pathlib import Path

import pytest
import yaml

from finetank import block, budget, check, notmet
from finetank.budget import Deck, PlanError, deck_cost

ROOT = Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- reading a deck's cost
def test_deck_cost_sums_every_tran_and_counts_loops():
    deck = "\n".join(["* c", ".control", "tran 5e-12 2e-08 0 5e-12", "tran 1p 60n", "let run = 0",
                      "dowhile run < 5", "  tran 5e-12 1e-07 0 5e-12", "  let run = run + 1", "end", ".endc"])
    assert deck_cost(deck) == pytest.approx(20 + 60 + 5 * 100)


def test_deck_cost_of_a_dot_tran_line_and_a_deck_without_transient():
    assert deck_cost(".tran 1n 2u\n.end") == pytest.approx(2000)
    assert deck_cost(".control\nop\nac lin 10 1 2\n.endc") == 0.0


@pytest.mark.parametrize("bad", ["tran 5e-12", "tran 5e-12 abc", "while x < 3\ntran 1p 1n\nend",
                                 "dowhile run < n\ntran 1p 1n\nend", "end", "repeat 3\ntran 1p 1n\nend"])
def test_deck_cost_refuses_what_it_cannot_count(bad):
    with pytest.raises(PlanError):
        deck_cost(bad)


@pytest.mark.parametrize("tok,val", [("2e-08", 2e-8), ("60n", 60e-9), ("1.5meg", 1.5e6), ("3", 3.0), ("10ns", 10e-9)])
def test_spice_numbers(tok, val):
    assert budget.spice_number(tok) == pytest.approx(val)


# ---------------------------------------------------------------- a stage against its plan
@pytest.mark.parametrize("ran,why", [
    ([("a", 100.0), ("b", 50.0)], ""),                     # exactly the plan
    ([("a", 100.0)], ""),                                   # less than the plan (a cached deck)
    ([("a", 100.0), ("b", 50.0), ("c", 0.0)], "decks"),     # one run more
    ([("a", 100.0), ("b", 50.01)], "ns"),                   # 10 ps more (just past 1e-5 of 150 ns)
    ([("a", 100.0), ("b", 50.001)], ""),                    # 1 ps more: inside the decks' 6-digit print
])
def test_stage_against_its_plan(ran, why):
    planned = [Deck("schematic", 100.0, 1), Deck("extracted", 50.0, 1)]
    msg = budget.over_plan("sim", ran, planned)
    assert (msg == "") == (why == ""), msg
    if why:
        assert "ran" in msg and "plan says" in msg


def test_a_stage_with_no_plan_may_run_nothing():
    assert budget.over_plan("spec", [], []) == ""
    assert budget.over_plan("spec", [("x", 0.0)], []) != ""


# ---------------------------------------------------------------- the plan and the budget figures
@pytest.fixture(scope="module")
def dco():
    return block.load("dco")


def test_the_plan_counts_every_view_and_stage(dco):
    sp = budget.stage_plan(dco)
    assert {"sim", "postsim", "sizing-check", "mc30", "veriloga", "faults"} <= set(sp)
    total = budget.plan(dco)
    assert total["all"][1] == sum(d.runs for ds in sp.values() for d in ds)
    assert total["all"][0] == pytest.approx(sum(d.ns for ds in sp.values() for d in ds))
    # the extracted view runs the check points' benches (5 points) and the sizing check's two decks
    assert total["extracted"][1] == 5 * 6 + 2


def test_the_short_form_is_what_ci_counts(dco):
    """CI's plan counts the short coarse and fine decks, not the full ones."""
    from blocks.dco import jobs
    pt_s = dco_point("short")
    pt_f = dco_point("full")
    s = dco.sizing()
    short = sum(d.ns for d in jobs.COST["sweeps"](pt_s, s))
    full = sum(d.ns for d in jobs.COST["sweeps"](pt_f, s))
    assert short < 0.6 * full
    sim = [d for d in budget.stage_plan(dco)["sim"] if d.view == "schematic"]
    assert sum(d.ns for d in sim) == pytest.approx(
        sum(sum(d.ns for d in jobs.COST[b](pt_s, s) if d.view == "schematic")
            for b in ("sweeps", "startup", "steps", "ac", "model")) * 5 + 3 * 36.0)


def dco_point(form):
    from finetank.pvt import Point
    return Point("tt", 27.0, 1.8, "schematic", form)


def _plan_rows(blk, counted):
    """The plan figures' rows for a given count (budget.rows with the count injected)."""
    out = []
    for n, f in blk.spec.figures.items():
        if budget.PLAN_BENCH in f.benches:
            out.append(check.row(blk.spec, n, budget.figure_value(f, counted), view="CI plan"))
    return out


def _with_limit(blk, fig, limit, tmp_path):
    """A copy of the block's spec with one plan figure's limit changed."""
    from finetank import spec as spec_mod
    raw = yaml.safe_load(blk.spec.path.read_text())
    raw["figures"][fig]["limit"] = {"max": limit}
    p = tmp_path / "dco" / "spec.yaml"
    p.parent.mkdir(exist_ok=True)
    p.write_text(yaml.safe_dump(raw))
    return spec_mod.load(p)


@pytest.mark.parametrize("fig", ["ci_ns_schematic", "ci_ns_extracted", "ci_ns_behavioural", "ci_runs"])
def test_plan_just_past_the_budget_fails_and_at_it_passes(dco, fig, tmp_path):
    counted = budget.plan(dco)
    v = budget.figure_value(dco.spec.figures[fig], counted)
    step = 1 if fig == "ci_runs" else 1.0                  # one run, one ns
    for limit, ok in ((v, True), (v - step, False), (v + step, True)):
        sp = _with_limit(dco, fig, limit, tmp_path)
        assert sp.check(fig, v) is ok, (fig, v, limit)


def test_one_view_over_while_the_others_pass(dco):
    """One view's count just past its limit fails that row alone."""
    counted = budget.plan(dco)
    f = dco.spec.figures
    lim = {n: f[n].limit_max for n in f if budget.PLAN_BENCH in f[n].benches}
    fake = {"schematic": (lim["ci_ns_schematic"] + 1.0, 1), "extracted": (lim["ci_ns_extracted"] - 1.0, 1),
            "extracted_c": (0.0, 0), "veriloga": (lim["ci_ns_behavioural"] - 1.0, 1), budget.NO_DUT: (0.0, 0),
            "all": (0.0, int(lim["ci_runs"]))}
    rows = {r["figure"]: r["pass"] for r in _plan_rows(dco, fake)}
    assert rows == {"ci_ns_schematic": False, "ci_ns_extracted": True, "ci_ns_behavioural": True, "ci_runs": True}
    fake["all"] = (0.0, int(lim["ci_runs"]) + 1)
    fake["schematic"] = (lim["ci_ns_schematic"], 1)
    rows = {r["figure"]: r["pass"] for r in _plan_rows(dco, fake)}
    assert rows == {"ci_ns_schematic": True, "ci_ns_extracted": True, "ci_ns_behavioural": True, "ci_runs": False}
    assert counted["all"][1] > 0


def test_a_figure_sums_its_views_in_either_order(dco):
    f = copy.copy(dco.spec.figures["ci_ns_extracted"])
    a = {"extracted": (100.0, 1), "extracted_c": (7.0, 1), "schematic": (1e6, 1), "all": (0, 2)}
    b = {"extracted": (7.0, 1), "extracted_c": (100.0, 1), "schematic": (1e6, 1), "all": (0, 2)}
    assert budget.figure_value(f, a) == budget.figure_value(f, b) == 107.0


def test_plan_figure_without_views_or_kind_is_an_error(dco, tmp_path):
    from finetank import spec as spec_mod
    raw = yaml.safe_load(dco.spec.path.read_text())
    for bad in ({"plan": "ns"}, {"plan": "minutes"}, {"plan": "runs", "plan_views": ["schematic"]},
                {"plan": "ns", "plan_views": ["schematic"], "corners": ["tt"]}):
        r = copy.deepcopy(raw)
        r["figures"]["ci_ns_schematic"]["conditions"] = bad
        p = tmp_path / "dco" / "spec.yaml"
        p.parent.mkdir(exist_ok=True)
        p.write_text(yaml.safe_dump(r))
        with pytest.raises(spec_mod.SpecError):
            spec_mod.load(p)


def test_a_bench_without_a_cost_is_an_error(dco, monkeypatch):
    cost = dict(dco.hook("cost"))
    cost.pop("steps")
    monkeypatch.setattr(dco.mod, "COST", cost)
    with pytest.raises(PlanError, match="steps"):
        budget.stage_plan(dco)


def test_the_list_holds_the_plan_rows_that_fail(dco):
    """The plan's failing rows are on the not-yet-met list with the counted value (issue 21)."""
    rows = budget.rows(dco, check.row)
    v = notmet.judge(rows, notmet.load(), "dco", dco.spec)
    assert not v["unlisted"] and not v["stale"] and not v["worse"], v


# ---------------------------------------------------------------- the release plan
def test_release_plan_shares_fit_the_brief_and_name_every_block():
    rp = yaml.safe_load((ROOT / "ci-budget.yaml").read_text())
    shares = rp["blocks"]
    assert sum(shares.values()) <= rp["minutes"] == 60
    assert shares["dco"] == 20
    listed = {r["block"] for r in notmet.load() if r["figure"] == notmet.NOT_BUILT}
    assert set(shares) == set(block.names()) | listed | {"system"}
    # the DCO's plan figures quote its share
    for n, f in block.load("dco").spec.figures.items():
        if budget.PLAN_BENCH in f.benches:
            assert f"{shares['dco']} minutes on {rp['cpus']} CPUs" in f.brief_text


def test_no_ns_count_is_nan(dco):
    for view, (ns, runs) in budget.plan(dco).items():
        assert not math.isnan(ns) and ns >= 0 and runs >= 0, view


def test_a_view_misspelt_or_left_out_is_an_error_not_a_zero(dco, monkeypatch):
    """A plan_view the plan does not run would count 0 ns; a view the plan runs that no figure
    counts would escape the budget: both are errors."""
    import dataclasses
    f = dco.spec.figures["ci_ns_extracted"]
    f = dataclasses.replace(f, conditions=dict(f.conditions, plan_views=["extracted", "extracted-c"]))
    with pytest.raises(PlanError, match="extracted-c"):
        budget.figure_value(f, budget.plan(dco))
    figs = dict(dco.spec.figures)
    g = figs["ci_ns_behavioural"]
    figs["ci_ns_behavioural"] = dataclasses.replace(g, conditions=dict(g.conditions, plan_views=["veriloga"]))

    class Cut:                  # the DCO with that one figure changed
        spec = dataclasses.replace(dco.spec, figures=figs)

        def __getattr__(self, k):
            return getattr(dco, k)
    with pytest.raises(PlanError, match="no DUT"):
        budget.rows(Cut(), check.row)
    assert budget.rows(dco, check.row)          # the committed spec counts every view
