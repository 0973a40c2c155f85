"""The CI plan's cost, counted, not timed (issue 21): simulated transient ns and ngspice runs, per
view and per stage.

A block declares what each of its benches costs at a point (its COST hook: bench -> fn(point,
sizing) -> [Deck]) and what its own CI stages cost (STAGE_COST: stage -> fn(blk) -> [Deck]; the
planted faults are the stage 'faults'). ``plan(blk)`` counts the CI plan from those declarations
and the spec's check set. Two checks hold it:
- the spec's plan figures (bench ``ci_plan``; conditions ``plan: ns`` with ``plan_views``, or
  ``plan: runs``) hold the plan against the block's budget, as rows of the spec check (``rows``);
- ``flow.ci`` holds every stage's ngspice runs against the stage's plan (``over_plan``): each
  run's deck is parsed for what it asks ngspice to simulate (``deck_cost``), so a stage that runs
  more than its plan says fails, naming both.
"""
from __future__ import annotations

import re
from collections import namedtuple

PLAN_BENCH = "ci_plan"
# a deck without the block's circuit (e.g. a noise source into a resistor): counted apart
NO_DUT = "no DUT"

Deck = namedtuple("Deck", "view ns runs")

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PlanError(ValueError):
    pass


def spice_number(tok: str) -> float:
    """A SPICE number ('2e-08', '60n', '1.5meg') -> float; anything else is an error."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok)
    if not m:
        raise PlanError(f"not a number: {tok!r}")
    suf = m.group(2).lower()
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(k):
            return float(m.group(1)) * _SUFFIX[k]
    if suf and not suf.startswith("s"):
        raise PlanError(f"not a number: {tok!r}")
    return float(m.group(1))


def deck_cost(text: str) -> float:
    """Simulated transient time (ns) a deck asks ngspice for: every `tran` (control) or `.tran` line's
    stop time, times the count of each `dowhile <var> < N` loop around it. A tran line or a loop it
    cannot read is an error naming the line (never a zero)."""
    total, loops = 0.0, []
    for n, raw in enumerate(text.splitlines(), 1):
        t = raw.split()
        if not t or t[0].startswith("*"):
            continue
        w = t[0].lower()
        if w == "dowhile":
            m = re.fullmatch(r"dowhile\s+\S+\s*<\s*(\d+)", raw.strip(), flags=re.I)
            if not m:
                raise PlanError(f"line {n}: cannot count the loop {raw.strip()!r} (expected 'dowhile v < N')")
            loops.append(int(m.group(1)))
        elif w == "if":
            loops.append(1)
        elif w in ("while", "repeat", "foreach", "dountil"):
            raise PlanError(f"line {n}: cannot count the loop {raw.strip()!r}")
        elif w == "end":
            if not loops:
                raise PlanError(f"line {n}: 'end' without a loop")
            loops.pop()
        elif w in ("tran", ".tran"):
            if len(t) < 3:
                raise PlanError(f"line {n}: cannot read {raw.strip()!r}")
            k = 1
            for c in loops:
                k *= c
            total += spice_number(t[2]) * k
    return total * 1e9


def stage_plan(blk) -> dict:
    """{stage: [Deck]} of the block's CI plan."""
    from . import characterise, pvt
    cost = blk.hook("cost") if blk.has("cost") else {}
    sizing = blk.sizing()
    out = {}
    for stage, views in (("sim", ["schematic"]), ("postsim", [v for v in blk.spec.views if v != "schematic"])):
        decks = []
        for view in views:
            pts = [p for p in pvt.check_set(blk.spec, [view]) if pvt.benches_at(blk.spec, p)]
            for p, b in characterise.plan(blk, pts, info=True):
                if b not in cost:
                    raise PlanError(f"{blk.root / 'block.py'}: COST has no entry for bench {b!r} "
                                    f"(the CI plan runs it at {p.label()})")
                decks += cost[b](p, sizing)
        out[stage] = decks
    own = blk.hook("stage_cost") if blk.has("stage_cost") else {}
    for stage, fn in own.items():
        out.setdefault(stage, [])
        out[stage] = out[stage] + fn(blk)
    from . import faults
    if faults.has_faults(blk):
        out["faults"] = out.get("faults", []) + faults.stage_cost(blk)
    return out


def totals(decks) -> dict:
    """{view: (ns, runs)} and {'all': (ns, runs)} of a list of Decks."""
    out = {}
    for d in decks:
        ns, runs = out.get(d.view, (0.0, 0))
        out[d.view] = (ns + d.ns, runs + d.runs)
    out["all"] = (sum(d.ns for d in decks), sum(d.runs for d in decks))
    return out


def plan(blk) -> dict:
    """{view: (ns, runs)} of the whole CI plan, and 'all'."""
    return totals([d for ds in stage_plan(blk).values() for d in ds])


def figure_value(fig, counted: dict) -> float:
    """The planned quantity a plan figure holds: ns summed over its plan_views, or every run."""
    what = fig.conditions.get("plan")
    if what == "ns":
        views = fig.conditions.get("plan_views")
        if not views:
            raise PlanError(f"figure {fig.name}: conditions.plan_views missing (the views whose ns it counts)")
        lack = [v for v in views if v not in counted]
        if lack:                # a misspelt view would count 0 ns and pass: an error instead
            raise PlanError(f"figure {fig.name}: conditions.plan_views {lack} run nothing in the plan "
                            f"(its views: {sorted(k for k in counted if k != 'all')})")
        return sum(counted[v][0] for v in views)
    if what == "runs":
        return float(counted["all"][1])
    raise PlanError(f"figure {fig.name}: conditions.plan must be 'ns' or 'runs', got {what!r}")


def rows(blk, row) -> list:
    """The spec check's rows of the plan figures (row: finetank.check.row)."""
    figs = [n for n, f in blk.spec.figures.items() if PLAN_BENCH in f.benches]
    if not figs:
        return []
    counted = plan(blk)
    ns_views = {v for n in figs for v in (blk.spec.figures[n].conditions.get("plan_views") or [])}
    loose = sorted(k for k in counted if k != "all" and k not in ns_views)
    if loose:                   # a view no budget figure counts would escape the budget
        raise PlanError(f"{blk.spec.path}: the plan simulates in {loose}, which no ci_plan figure's "
                        f"plan_views counts")
    out = []
    for n in figs:
        f = blk.spec.figures[n]
        v = figure_value(f, counted)
        views = ", ".join(f.conditions.get("plan_views") or ["every view"])
        out.append(row(blk.spec, n, v, view="CI plan", note=f"counted from the plan ({views})"))
    return out


def over_plan(stage: str, ran: list, planned: list) -> str:
    """'' when a stage ran no more than its plan says (ns and runs), else what it ran and what the
    plan says. ran: [(deck name, ns)] of its ngspice runs; planned: its [Deck]."""
    ns, runs = sum(x for _, x in ran), len(ran)
    p_ns, p_runs = sum(d.ns for d in planned), sum(d.runs for d in planned)
    if runs > p_runs or ns > p_ns * (1 + 1e-5) + 1e-6:     # 1e-5: decks print times to 6 digits
        return (f"stage {stage} ran {runs} ngspice decks, {ns:.6g} ns simulated; its plan says at most "
                f"{p_runs} decks, {p_ns:.6g} ns (the block's COST / STAGE_COST undercount it)")
    return ""
