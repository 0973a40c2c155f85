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


# ---------------------------------------------------------------- the project's CI time (issue 32)
def _plan_file(tmp_path, **measured):
    """A copy of ci-budget.yaml with its `measured` entry changed (None: the key removed); its run is
    abcd66e unless changed (the committed entry names the latest timed run, which moves)."""
    raw = yaml.safe_load((ROOT / "ci-budget.yaml").read_text())
    for k, v in {"commit": "abcd66e", **measured}.items():
        if v is None:
            raw["measured"].pop(k)
        else:
            raw["measured"][k] = v
    p = tmp_path / "ci-budget.yaml"
    p.write_text(yaml.safe_dump(raw))
    return p


def _listed(tmp_path, minutes, reason="run abcd66e: scripts/test.sh over the brief's 60 minutes"):
    """A not-yet-met list holding the project row at `minutes`, read by notmet.load itself."""
    row = {"block": "project", "figure": "ci_minutes", "condition": {"view": "CI run"}, "measured": minutes,
           "limit": "<= 60 min", "brief": "CI ... ends within 60 minutes", "issue": 21, "reason": reason}
    p = tmp_path / "not-yet-met.yaml"
    p.write_text(yaml.safe_dump({"rows": [row]}))
    return notmet.load(p)


@pytest.mark.parametrize("seconds,ok", [(3601, False), (3600.5, False), (3600, True), (3599, True)])
def test_ci_time_one_second_past_60_minutes_fails_and_inside_passes(tmp_path, seconds, ok):
    """3601 s fails, 3600 and 3599 s pass. Fails when `value <= self.limit_max` in
    finetank/budget.py:CiFigure.check is replaced by `value < self.limit_max` (3600 s fails) or by
    `value <= self.limit_max + 1` (3601 s passes)."""
    row = budget.ci_row(_plan_file(tmp_path, seconds=seconds))
    assert row["pass"] is ok, row
    assert row["measured"] == pytest.approx(seconds / 60) and "run abcd66e" in row["note"]


def test_ci_time_over_60_minutes_must_be_on_the_list(tmp_path):
    """3601 s not on the list fails; listed (naming the run) it is known. Fails when
    `v["ok"] = v["ok"] and not v["other_run"]` in finetank/budget.py:ci_verdict drops judge()'s own
    verdict (`v["ok"] = not v["other_run"]`)."""
    p = _plan_file(tmp_path, seconds=3601)
    v = budget.ci_verdict([], p)
    assert not v["ok"] and len(v["unlisted"]) == 1 and "NOT ON THE LIST" in budget.ci_report(v)
    v = budget.ci_verdict(_listed(tmp_path, 60.0167), p)
    assert v["ok"] and v["known"], budget.ci_report(v)


def test_ci_time_inside_60_minutes_must_not_be_listed(tmp_path):
    """3599 s listed is stale and fails; not listed it passes. Fails when
    `v["ok"] = v["ok"] and not v["other_run"]` in finetank/budget.py:ci_verdict drops judge()'s own
    verdict (`v["ok"] = not v["other_run"]`)."""
    p = _plan_file(tmp_path, seconds=3599)
    assert budget.ci_verdict([], p)["ok"]
    v = budget.ci_verdict(_listed(tmp_path, 59.9833), p)
    assert not v["ok"] and v["stale"] and "STALE" in budget.ci_report(v)


@pytest.mark.parametrize("seconds,ok", [(3663.5, True), (3664, False)])
def test_ci_time_worse_than_listed_fails(tmp_path, seconds, ok):
    """Listed at 61 min: 61.058 min is inside 0.1 % of the 60-minute limit (3.6 s), 61.067 min past
    it (notmet.judge's 'worse', with finetank.budget.CiSpec's tolerance). Fails when WORSE_TOL in
    finetank/budget.py is 1e-2 (past passes) or 1e-4 (inside fails)."""
    v = budget.ci_verdict(_listed(tmp_path, 61.0), _plan_file(tmp_path, seconds=seconds))
    assert v["ok"] is ok and bool(v["worse"]) is (not ok), budget.ci_report(v)


def test_a_listed_ci_row_names_the_measured_run(tmp_path):
    """A listed row whose reason names another run fails. Fails when `and not v["other_run"]` is
    dropped from `v["ok"] = ...` in finetank/budget.py:ci_verdict."""
    p = _plan_file(tmp_path, seconds=3700)
    assert budget.ci_verdict(_listed(tmp_path, 61.6667), p)["ok"]
    v = budget.ci_verdict(_listed(tmp_path, 61.6667, reason="run 65abf64: over"), p)
    assert not v["ok"] and v["other_run"] and "OTHER RUN" in budget.ci_report(v)


@pytest.mark.parametrize("change,key", [
    (dict(seconds=None), "measured: unknown keys [] / missing keys ['seconds']"),
    (dict(commit=None), "missing keys ['commit']"),
    (dict(when="today"), "unknown keys ['when']"),
    (dict(seconds="1783 s"), "measured.seconds"),
    (dict(seconds=float("nan")), "measured.seconds"),
    (dict(seconds=-1783), "measured.seconds"),
    (dict(seconds=0), "measured.seconds"),
    (dict(seconds=True), "measured.seconds"),
    (dict(commit="abcd66"), "measured.commit"),
    (dict(commit="ABCD66E"), "measured.commit"),
    (dict(commit=1783, seconds="abcd66e"), "measured.commit"),        # two columns swapped
    (dict(cpus=8), "measured.cpus"),
    (dict(cpus=2.0), "measured.cpus"),
    (dict(what=" "), "measured.what"),
])
def test_a_missing_or_garbled_measurement_is_an_error_naming_file_and_key(tmp_path, change, key):
    """Fails when a check in finetank/budget.py:measured_run is removed, e.g. `not math.isfinite(s) or`
    (a NaN passes), `s <= 0`, the cpus comparison or the commit's pattern."""
    p = _plan_file(tmp_path, **change)
    with pytest.raises(PlanError) as e:
        budget.ci_row(p)
    assert str(p) in str(e.value) and key in str(e.value), e.value


@pytest.mark.parametrize("text,key", [("minutes: 60\ncpus: 2\nblocks: {}\n", "measured: missing"),
                                      ("minutes: 60\ncpus: 2\nblocks: {}\nmeasured: 1783\n", "measured: expected"),
                                      ("cpus: 2\nblocks: {}\n", "minutes: missing"),
                                      ("minutes: sixty\ncpus: 2\nblocks: {}\n", "minutes: expected"),
                                      ("- minutes\n", "expected a mapping")])
def test_a_release_plan_without_its_entries_is_an_error(tmp_path, text, key):
    """Fails when finetank/budget.py:release_plan's `if k not in plan: raise` is dropped (a missing
    minutes becomes a KeyError, not an error naming the file and key)."""
    p = tmp_path / "ci-budget.yaml"
    p.write_text(text)
    with pytest.raises(PlanError, match=key):
        budget.release_plan(p)
    with pytest.raises(PlanError, match="missing"):
        budget.release_plan(tmp_path / "none.yaml")


def test_the_committed_measurement_names_a_commit_and_agrees_with_the_list():
    """The committed run exists in git, and the list agrees with its row. Fails when ci-budget.yaml's
    measured.commit names a commit git does not have."""
    import subprocess
    plan = budget.release_plan()
    c = plan["measured"]["commit"]
    r = subprocess.run(["git", "cat-file", "-e", f"{c}^{{commit}}"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, f"ci-budget.yaml: measured.commit {c} is no commit of this repository"
    v = budget.ci_verdict()
    assert v["ok"], budget.ci_report(v)
    assert plan["minutes"] == 60 and v["row"]["limit"] == "<= 60 min"
