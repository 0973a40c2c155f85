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

The project's own row (issue 32): the brief's CI "ends within 60 minutes" is held against the latest
timed CI run, ci-budget.yaml's ``measured`` entry (commit, seconds, cpus, what): ``ci_row`` is the
row project / ci_minutes, ``ci_verdict`` holds it against the not-yet-met list like a block's rows (a
failing row not listed fails, a listed row that passes fails, a listed row measured worse or naming
another run fails). ``python -m finetank.budget`` prints it; tests/test_budget.py holds it in CI.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import yaml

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


# ---------------------------------------------------------------- the project's CI time (issue 32)
RELEASE_PLAN = Path(__file__).resolve().parent.parent / "ci-budget.yaml"
PROJECT = "project"
CI_FIGURE = "ci_minutes"
CI_VIEW = "CI run"
MEASURED_KEYS = ("commit", "seconds", "cpus", "what")
SHA = re.compile(r"[0-9a-f]{7,40}")
WORSE_TOL = 1e-3            # the list's rule for a figure without a settle tolerance: 0.1 % of its limit


def _count(path, key: str, v) -> int:
    """A positive whole number (not a bool, not a float), else an error naming the file and key."""
    if isinstance(v, bool) or not isinstance(v, int) or v <= 0:
        raise PlanError(f"{path}: {key}: expected a positive whole number, got {v!r}")
    return v


def measured_run(plan: dict, path) -> dict:
    """The plan's ``measured`` entry checked: the latest timed CI run (commit, seconds, cpus, what).
    A missing or garbled entry is an error naming the file and the key, never a default."""
    if "measured" not in plan:
        raise PlanError(f"{path}: measured: missing (the latest timed CI run: {', '.join(MEASURED_KEYS)})")
    m = plan["measured"]
    if not isinstance(m, dict):
        raise PlanError(f"{path}: measured: expected a mapping with keys {', '.join(MEASURED_KEYS)}")
    extra, lack = sorted(set(m) - set(MEASURED_KEYS)), [k for k in MEASURED_KEYS if k not in m]
    if extra or lack:
        raise PlanError(f"{path}: measured: unknown keys {extra} / missing keys {lack}")
    if not isinstance(m["commit"], str) or not SHA.fullmatch(m["commit"]):
        raise PlanError(f"{path}: measured.commit: expected a commit (7-40 hex digits), got {m['commit']!r}")
    s = m["seconds"]
    if isinstance(s, bool) or not isinstance(s, (int, float)) or not math.isfinite(s) or s <= 0:
        raise PlanError(f"{path}: measured.seconds: expected a positive number of seconds, got {s!r}")
    if _count(path, "measured.cpus", m["cpus"]) != plan["cpus"]:
        raise PlanError(f"{path}: measured.cpus: {m['cpus']} CPUs, but the plan's time is on {plan['cpus']} (cpus)")
    if not isinstance(m["what"], str) or not m["what"].strip():
        raise PlanError(f"{path}: measured.what: expected what was timed (e.g. scripts/test.sh from .ci/run)")
    return m


def release_plan(path: Path | None = None) -> dict:
    """ci-budget.yaml read and checked: minutes and cpus (whole numbers), blocks, measured."""
    path = Path(path or RELEASE_PLAN)
    if not path.exists():
        raise PlanError(f"{path}: missing (the release plan of CI's time)")
    plan = yaml.safe_load(path.read_text())
    if not isinstance(plan, dict):
        raise PlanError(f"{path}: expected a mapping with keys minutes, cpus, blocks, measured")
    for k in ("minutes", "cpus"):
        if k not in plan:
            raise PlanError(f"{path}: {k}: missing")
        _count(path, k, plan[k])
    if not isinstance(plan.get("blocks"), dict):
        raise PlanError(f"{path}: blocks: expected a mapping block -> minutes")
    measured_run(plan, path)
    return plan


class CiFigure:
    """The project row's figure: minutes of one CI run, at most the brief's minutes (the attributes
    and check() a spec's figure offers notmet.judge)."""

    def __init__(self, minutes: int):
        self.limit_max, self.limit_min, self.unit = float(minutes), None, "min"

    def check(self, value: float) -> bool:
        return value <= self.limit_max


class CiSpec:
    """The project's one figure in the shape of a block's spec, so that notmet.judge judges the
    row's 'worse' by the list's own rule: 0.1 % of the limit (a figure without a settle tolerance)."""

    def __init__(self, minutes: int):
        self.block, self.figures = PROJECT, {CI_FIGURE: CiFigure(minutes)}

    def regression_tolerance(self, name: str, listed: float) -> float:
        return WORSE_TOL * abs(self.figures[name].limit_max)


def ci_row(path: Path | None = None) -> dict:
    """The row project / ci_minutes: the measured run's minutes against the brief's (a row in the
    form of finetank.check.row; its note names the run)."""
    plan = release_plan(path)
    m, limit = plan["measured"], plan["minutes"]
    minutes = m["seconds"] / 60
    return dict(block=PROJECT, figure=CI_FIGURE, limit=f"<= {limit} min",
                brief=f"CI ... ends within {limit} minutes", unit="min", measured=minutes, corner="",
                temp_c=None, vdd=None, view=CI_VIEW, commit=m["commit"],
                note=f"run {m['commit']}: {m['what']}, {m['seconds']:g} s on {m['cpus']} CPUs",
                **{"pass": CiFigure(limit).check(minutes)})


def ci_verdict(listed: list | None = None, path: Path | None = None) -> dict:
    """The project row against the not-yet-met list (finetank.notmet.judge, block 'project', with
    CiSpec for 'worse'), and one more term: a listed failing row whose reason does not name the
    measured run ('run <commit>') fails, so the list cannot keep an older run's number."""
    from . import notmet
    row, limit = ci_row(path), release_plan(path)["minutes"]
    listed = notmet.load() if listed is None else listed
    v = notmet.judge([row], listed, PROJECT, CiSpec(limit))
    mine = [x for x in v["listed"] if notmet.key(x) == notmet.key(row)]
    v["other_run"] = [x for x in mine if not row["pass"] and f"run {row['commit']}" not in x["reason"]]
    v["row"] = row
    v["ok"] = v["ok"] and not v["other_run"]
    return v


def ci_report(v: dict) -> str:
    """The project row and what is wrong with the list about it, one line each."""
    r = v["row"]
    listed = "on the not-yet-met list" if v["known"] else "not listed"
    lines = [f"project {r['figure']}: {r['measured']:.1f} min, limit {r['limit']} ({r['brief']}); "
             f"{'PASS' if r['pass'] else 'FAIL'}, {listed}; {r['note']}"]
    lines += [f"  FAIL, NOT ON THE LIST: {x['figure']} {x['measured']:.2f} min" for x in v["unlisted"]]
    lines += [f"  STALE: {x['figure']} is listed but passes: take it off the list" for x in v["stale"]]
    lines += [f"  WORSE: {x['figure']} measured {x['now']:.2f} min, listed {x['measured']:.2f}" for x in v["worse"]]
    lines += [f"  OTHER RUN: the listed {x['figure']} row's reason does not name run {r['commit']}"
              for x in v["other_run"]]
    lines += [f"  STALE LIMIT: {x['figure']} lists {x['limit']!r} / {x['brief']!r}" for x in v["drift"]]
    lines += [f"  NOT HELD: {x['figure']} {x['view']} is listed for the project but no row holds it"
              for x in v["uncommitted"]]
    lines += [f"  {k.upper()}: {x['figure']} {x['view']}" for k in ("undecided", "commit") for x in v.get(k, [])]
    return "\n".join(lines)


def main(argv=None) -> int:
    """Print the project row and its verdict against the list; exit 1 when the list disagrees,
    2 when ci-budget.yaml or the list cannot be read."""
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    from . import notmet
    try:
        v = ci_verdict()
    except (PlanError, notmet.NotMetError) as e:
        print(f"CI budget error: {e}", file=sys.stderr)
        return 2
    print(ci_report(v))
    return 0 if v["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
