"""The spec check of a block: holds every figure at every condition point it declares inside the
run's set (CI: the spec's check points; `--set signoff`: the whole space), in every view it names.

A point a figure declares that has no result, or whose result lacks that figure, is a failing row
(the file or the bench is named); so is every row read from a result file or a layout summary that
cannot be read (not JSON, truncated, a key or a point's field missing or of the wrong kind): the
file and the key are named. Results of another sizing than the block's params.yaml (sizing_tag),
a commit that is missing or not a clean one (CI's check set: the file's, each point's the same;
the sign-off set: each point's own) and a layout summary without a clean commit or with a flow
error fail the rows they hold. A check that held no row exits 1. Layout figures (DRC, LVS, area,
geometric checks) are held once.
Failing rows are then matched against the not-yet-met list (finetank.notmet): a failing row on the
list is reported as known; a failing row not on it fails the check; a row on the list that now
passes also fails it (the list cannot go stale).

python -m finetank.check --block NAME [--set check|signoff]   -> table, build/<block>/spec_check_<set>.json
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from . import block as block_mod, budget, notmet, pvt, sim
from .spec import LAYOUT_BENCH
from .characterise import result_path, sizing_tag
from .datasheet import DIRTY, SHA


# the units of figures that count something (errors, missing checks, ngspice runs): whole numbers >= 0
COUNT_UNITS = ("errors", "missing", "runs")


def value_problem(f, measured) -> str:
    """Why a figure's measured value cannot be judged ('' when it can): not a number (None, a bool,
    a string), not finite (NaN, +-Infinity), or, for a count (COUNT_UNITS), not a whole number >= 0."""
    if measured is None or isinstance(measured, bool) or not isinstance(measured, (int, float)):
        return f"{measured!r} is not a number"
    if not math.isfinite(measured):
        return f"{measured!r} is not a finite number"
    if f.unit in COUNT_UNITS and not (measured >= 0 and float(measured).is_integer()):
        return f"{measured!r} is not a count of {f.unit} (a whole number >= 0)"
    return ""


def row(spec, fig, measured, corner="", temp=None, vdd=None, view="", note="", commit="") -> dict:
    """One row of the check: a figure's value at a point against its limit. A value that cannot be
    judged (value_problem: None, NaN, +-Infinity, a count below 0 or not whole) fails, measured NaN;
    the note says why, unless the value is a NaN whose note already explains it."""
    f = spec.figures[fig]
    why = value_problem(f, measured)
    ok = (not why) and spec.check(fig, measured)
    if why and not (note and isinstance(measured, float) and math.isnan(measured)):
        note = f"{note}; {why}" if note else why
    return dict(block=spec.block, figure=fig, limit=f.limit_text, brief=f.brief_text, unit=f.unit,
                measured=float("nan") if why else measured, corner=corner, temp_c=temp, vdd=vdd, view=view,
                note=note, commit=commit, **{"pass": bool(ok)})


def missing_row(figure: str, path: Path, block: str = "") -> dict:
    """A result file that should exist but does not is a failure, not a skipped row."""
    return dict(block=block, figure=figure, limit="result present", brief="", unit="", measured=float("nan"),
                corner="", temp_c=None, vdd=None, view="", note=f"{path} missing", **{"pass": False})


POINT_FIELDS = ("corner", "temp_c", "vdd", "view")


class SummaryError(ValueError):
    """A key of the layout summary that a row reads is missing or not of its kind (file and key named)."""


_finite = sim.finite_number


def point_problem(key: str, pr, view: str) -> str:
    """Why a point of a result file cannot be held ('' when it can): not a mapping, a field missing
    or not of its kind (corner and view: strings; temp_c and vdd: finite numbers), fields that name
    another point than its key, or a point of another view than its file's."""
    if not isinstance(pr, dict):
        return "not a mapping"
    lack = [f for f in POINT_FIELDS if f not in pr]
    if lack:
        return f"no {lack[0]!r}"
    bad = [f for f in ("temp_c", "vdd") if not _finite(pr[f])] + [f for f in ("corner", "view")
                                                                   if not isinstance(pr[f], str)]
    if bad:
        return f"{bad[0]} {pr[bad[0]]!r} is not a {'number' if bad[0] in ('temp_c', 'vdd') else 'string'}"
    named = pvt.Point(pr["corner"], float(pr["temp_c"]), float(pr["vdd"]), pr["view"]).key
    if named != key:
        return f"its fields name the point {named}"
    if pr["view"] != view:
        return f"view {pr['view']!r} in the {view} results"
    return ""


def commit_problem(c) -> str:
    """Why a recorded commit names no run ('' when it does): not a string, or not a commit as
    finetank.datasheet.commit writes a clean one (7-40 hex digits, SHA); a tree with uncommitted
    changes (DIRTY) is named as such."""
    if not isinstance(c, str):
        return f"{c!r} is not a commit"
    if c.endswith(DIRTY) and SHA.fullmatch(c[: -len(DIRTY)]):
        return f"{c!r}: simulated on a tree with uncommitted changes (no run of a commit)"
    if not SHA.fullmatch(c):
        return f"{c!r} is not a commit (7-40 hex digits)"
    return ""


def file_problem(path: Path, d, which: str, tag: str) -> str:
    """Why a result file's header cannot be held ('' when it can): 'points' missing or not a mapping;
    'sizing_tag' missing or not the block's current sizing (tag: characterise.sizing_tag of its
    params), so results of an earlier sizing never pass; for CI's check set (one run) 'commit'
    missing or no clean commit (commit_problem). The sign-off set's points carry their own commits
    (a resumed run spans several), which point_commit holds."""
    if not isinstance(d, dict) or "points" not in d:
        return f"{path}: no key 'points'"
    if not isinstance(d["points"], dict):
        return f"{path}: points: expected a mapping of point key -> result"
    if "sizing_tag" not in d:
        return f"{path}: key 'sizing_tag' missing (the sizing it was simulated on is not known)"
    if d["sizing_tag"] != tag:
        return f"{path}: sizing_tag {d['sizing_tag']!r} is not the block's current sizing {tag!r} (results of another params.yaml)"
    if which == "check":
        if "commit" not in d:
            return f"{path}: key 'commit' missing (the run is not recorded)"
        why = commit_problem(d["commit"])
        if why:
            return f"{path}: commit {why}"
    return ""


def point_commit(pr: dict, d: dict, which: str) -> str:
    """Why a point's commit cannot be held ('' when it can): each point records the commit it was
    simulated at (finetank.characterise); it must be a clean commit, and in CI's check set the
    file's own."""
    if "commit" not in pr:
        return "no 'commit'"
    why = commit_problem(pr["commit"])
    if why:
        return f"commit {why}"
    if which == "check" and pr["commit"] != d["commit"]:
        return f"commit {pr['commit']!r} is not the file's {d['commit']!r}"
    return ""


def read_results(path: Path, view: str, which: str, tag: str) -> tuple[dict, str, dict]:
    """One result file of a set (which: check or signoff): (points that can be held, why the file
    cannot be read at all ('' when it can; file_problem), {point key: why that point cannot be held
    (point_problem, point_commit)}). Each point keeps the commit it was simulated at."""
    if not path.exists():
        return {}, f"{path} missing", {}
    try:
        d = json.loads(path.read_text())
    except ValueError as e:                 # not JSON, truncated, not text
        return {}, f"{path}: not JSON ({e})", {}
    why = file_problem(path, d, which, tag)
    if why:
        return {}, why, {}
    good, bad = {}, {}
    for k, pr in d["points"].items():
        why = point_problem(k, pr, view) or point_commit(pr, d, which)
        if why:
            bad[k] = f"{path}: points.{k}: {why}"
        else:
            good[k] = pr
    return good, "", bad


def load_results(blk, which: str, views: list) -> tuple[dict, dict, dict]:
    """view -> {point key: point result}; view -> why its result file cannot be read (missing, not
    JSON, no 'points', another sizing, no clean commit); view -> {point key: why that point cannot
    be held}. The sizing is the block's current one (characterise.sizing_tag(blk.sizing()))."""
    tag = sizing_tag(blk.sizing())
    out, missing, bad = {}, {}, {}
    for v in views:
        out[v], why, bad[v] = read_results(result_path(blk, which, v), v, which, tag)
        if why:
            missing[v] = why
    return out, missing, bad


# what the block's measure raises on a garbled field of a point (a key or list entry missing, null
# or a list where a mapping or a number belongs, a string that is no number); any other error is a
# fault of the code and is not caught
GARBLED_FIELD = (KeyError, IndexError, TypeError, ValueError)


def measure_point(blk, pr: dict, path, key: str) -> tuple[dict, str]:
    """The block's measure at one point of a result file: ({figure: (value, note)}, ''), or ({}, why)
    when a field of the point is garbled (GARBLED_FIELD), naming the file, the point and the error."""
    try:
        return blk.hook("measure")(blk, pr), ""
    except GARBLED_FIELD as e:
        return {}, f"{path}: points.{key}: {type(e).__name__}: {e}"


def pvt_rows(blk, points: list, results: dict, missing: dict, bad: dict, files: dict) -> list:
    """Every figure at every point of the set that holds it: its value there, or a failing row
    naming what is missing or garbled (the result file, the point, the bench, the error). files:
    view -> its result file."""
    spec = blk.spec
    rows = []
    cache = {}
    for name, f in spec.figures.items():
        if not f.pvt:
            continue
        for p in pvt.held(f, points):
            k = dict(corner=p.corner, temp=p.temp, vdd=p.vdd, view=p.view)
            if p.view in missing:
                rows.append(row(spec, name, float("nan"), **k, note=f"not simulated: {missing[p.view]}"))
                continue
            if p.key in bad[p.view]:
                rows.append(row(spec, name, float("nan"), **k, note=f"not read: {bad[p.view][p.key]}"))
                continue
            pr = results[p.view].get(p.key)
            if pr is None:
                rows.append(row(spec, name, float("nan"), **k, note="not simulated: no result at this point"))
                continue
            if p.key not in cache:
                cache[p.key] = measure_point(blk, pr, files[p.view], p.key)
            m, why = cache[p.key]
            if why:
                rows.append(row(spec, name, float("nan"), **k, note=f"not measured: {why}", commit=pr["commit"]))
                continue
            if name not in m:
                rows.append(row(spec, name, float("nan"), **k,
                                note=f"not measured: bench {'/'.join(f.benches)} did not run here"))
                continue
            val, note = m[name]
            rows.append(row(spec, name, val, **k, note=note, commit=pr["commit"]))
    return rows


def unread_rows(blk, points: list, bad: dict) -> list:
    """A failing row for each point of a result file that cannot be held and that no figure row of
    the run's set names (a garbled point is never skipped in silence)."""
    held = {p.key for p in points}
    return [dict(block=blk.spec.block, figure="results", limit="a result that can be read", brief="", unit="",
                 measured=float("nan"), corner="", temp_c=None, vdd=None, view=v, note=f"not read: {why}",
                 **{"pass": False})
            for v, pts in bad.items() for k, why in sorted(pts.items()) if k not in held]


def supply_row(blk, points: list, results: dict, bad: dict) -> list:
    """The brief's supply row is the supply axis: every supply of the run's set must have been
    simulated (every other row is held there). A point whose supply is not a finite number, or a
    point of a result file that cannot be read (bad: view -> {key: why}), fails it: which supply it
    was simulated at is not known."""
    spec = blk.spec
    if "supply" not in spec.brief_rows:
        return []
    want = sorted({p.vdd for p in points})
    vals = [(k, r["vdd"] if isinstance(r, dict) and "vdd" in r else None)
            for v in results.values() for k, r in v.items()]
    garbled = [f"{k}: {x!r}" for k, x in vals if not _finite(x)] + [k for v in bad.values() for k in sorted(v)]
    got = sorted({float(x) for _, x in vals if _finite(x)})
    lack = [x for x in want if x not in got]
    s = spec.conditions["supply"]
    note = "supplies every row was held at" + (f"; NOT simulated: {lack}" if lack else "") + \
        (f"; supply not read at {', '.join(garbled)}" if garbled else "")
    return [dict(block=spec.block, figure="supply", limit=f"{s['min']:g} .. {s['max']:g} V (typ {s['typ']:g})",
                 brief=s["brief"], unit="V", measured="/".join(f"{x:g}" for x in got), corner="", temp_c=None,
                 vdd=None, view="", note=note, **{"pass": not lack and not garbled and bool(got)})]


def _read(s, path, *keys, kind=None):
    """s[k1][k2]..., each level a mapping; a key missing, or a value not of `kind`, is a SummaryError
    naming the file and the key."""
    x, at = s, []
    for k in keys:
        if not isinstance(x, dict):
            raise SummaryError(f"{path}: {'.'.join(at) or 'the file'}: expected a mapping")
        at.append(k)
        if k not in x:
            raise SummaryError(f"{path}: key {'.'.join(at)} missing")
        x = x[k]
    if kind is not None and (not isinstance(x, kind) or (kind is not bool and isinstance(x, bool))):
        raise SummaryError(f"{path}: {'.'.join(at)}: expected {kind.__name__}, got {x!r}")
    return x


def _count(x, path, key: str):
    """A count read from the summary: a whole number >= 0. Anything else (a bool, a string, null,
    NaN, +-Infinity, -1, 0.5) is a SummaryError naming the file and the key."""
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x < 0 \
            or not float(x).is_integer():
        raise SummaryError(f"{path}: {key}: expected a count (a whole number >= 0), got {x!r}")
    return x


def drc_agrees(tool: str, n, flagged) -> bool:
    """Whether a DRC count agrees with the sum of its rule list's counts. Magic's TOTAL counts error
    areas and its rule list boxes (checks.parse_magic_drc), so they need not be equal, but zero on
    one side only is a contradiction; KLayout's count is its items, the sum of its categories."""
    return (n == 0) == (flagged == 0) if tool == "magic" else n == flagged


def _drc(s, path, fig: str, tool: str, rules: str) -> tuple:
    """A DRC count: NaN (not measured) when the flow recorded an error for the tool or no count; a
    count that contradicts its rule list (drc_agrees), or a rule count that is no count, is a
    SummaryError naming the file and the keys."""
    errs = _read(s, path, "drc_errors", kind=dict)
    n = _read(s, path, fig)
    by_rule = _read(s, path, rules, kind=dict)
    if tool in errs:
        return float("nan"), f"not measured: {errs[tool]}"
    if n is None:
        return float("nan"), f"not measured: {path}: {fig} is null"
    n = _count(n, path, fig)
    flagged = sum(_count(v, path, f"{rules}.{k}") for k, v in by_rule.items())
    if not drc_agrees(tool, n, flagged):
        raise SummaryError(f"{path}: {fig} = {n} contradicts {rules} (its counts add up to {flagged})")
    return n, ", ".join(f"{k}: {v}" for k, v in by_rule.items())[:120]


def _lvs(s, path) -> tuple:
    """LVS as a count: 0 on a match, 1 otherwise; NaN when netgen gave no final result. A pass flag
    that contradicts the kind (a pass is kind 'match', and a 'match' is a pass) is a SummaryError
    naming both keys."""
    kind = _read(s, path, "lvs_kind", kind=str)
    if kind == "no result":
        return float("nan"), f"not measured: {_read(s, path, 'lvs_report')} missing or without a final result"
    ok = _read(s, path, "lvs_pass", kind=bool)
    if ok != (kind == "match"):
        raise SummaryError(f"{path}: lvs_pass {ok} contradicts lvs_kind {kind!r} (a pass is kind 'match', "
                           f"and only a pass)")
    return (0 if ok else 1), _read(s, path, "lvs_detail", kind=str)


def _layout_check(s, path, name: str) -> tuple:
    """A geometric check: its count, failing whenever its pass flag is false (a false flag with a
    zero count is no count: NaN)."""
    ok = _read(s, path, "checks", name, kind=bool)
    n = _count(_read(s, path, "check_counts", name), path, f"check_counts.{name}")
    if not ok and not n:
        return float("nan"), f"MISSING: {path}: checks.{name} is false with check_counts.{name} = {n}"
    return n, "present" if ok and not n else f"MISSING ({n})"


def _measured(fn, *a) -> tuple:
    """fn(*a), or (NaN, 'not measured: <file>: <key> ...') when the summary lacks what it reads."""
    try:
        return fn(*a)
    except SummaryError as e:
        return float("nan"), f"not measured: {e}"


def flow_errors(s, path) -> str:
    """What the layout flow recorded as not run through ('' when nothing): a non-empty 'errors'
    (Magic exiting non-zero, no GDS: finetank/layout/flow.py judges nothing it made) or an
    'rc_error' that is not null (the resistance view not extracted). Either key missing, or
    'errors' not a mapping, is a SummaryError naming the file and the key."""
    errors = _read(s, path, "errors", kind=dict)
    rc = _read(s, path, "rc_error")
    out = ([f"errors {errors}"] if errors else []) + ([f"rc_error {rc!r}"] if rc is not None else [])
    return f"{path}: the layout flow did not run through: {'; '.join(out)}" if out else ""


def read_summary(path: Path) -> tuple:
    """(the layout summary at path, '') or (None, why it cannot be read: missing, not JSON, not an
    object, no commit or one that is no clean commit (commit_problem), a recorded flow error or
    those keys missing (flow_errors)), the file and the key named."""
    if not path.exists():
        return None, f"{path} missing"
    try:
        s = json.loads(path.read_text())
    except ValueError as e:                 # not JSON, truncated, not text
        return None, f"{path}: not JSON ({e})"
    if not isinstance(s, dict):
        return None, f"{path}: expected a JSON object"
    try:
        c = _read(s, path, "commit")
        if c == "":
            return None, f"{path}: commit is empty (the run is not recorded)"
        why = commit_problem(c)
        if why:
            return None, f"{path}: commit {why}"
        why = flow_errors(s, path)
    except SummaryError as e:
        return None, str(e)
    return (None, why) if why else (s, "")


def layout_measures(blk, s: dict, path: Path, figs: list) -> dict:
    """{figure: (value, note)} for the layout figures from the layout summary s (read from path)."""
    m = {fig: _measured(_drc, s, path, fig, tool, rules) for fig, tool, rules in
         (("drc_magic", "magic", "drc_magic_rules"), ("drc_klayout", "klayout", "drc_klayout_rules"))}
    m["lvs_errors"] = _measured(_lvs, s, path)
    hook_err = ""
    if blk.has("layout_rows"):
        try:
            m.update(blk.hook("layout_rows")(blk, s))
        except (KeyError, TypeError, ValueError) as e:      # named in the rows it leaves unmeasured
            hook_err = f"{path}: the block's layout_rows could not read it ({type(e).__name__}: {e})"
    for n in figs:
        if n not in m:
            v, note = _measured(_layout_check, s, path, n)
            m[n] = (v, note + f"; {hook_err}") if hook_err and isinstance(v, float) and math.isnan(v) else (v, note)
    return m


def layout_rows(blk) -> list:
    """The layout figures, held once from build/<block>/layout/summary.json, each recording the
    commit the summary records: a summary that is missing, not JSON, without a clean commit or with
    a recorded flow error (read_summary) fails every row, and one that lacks a key a row reads fails
    that row, naming the file and the key."""
    spec = blk.spec
    figs = [n for n, f in spec.figures.items() if LAYOUT_BENCH in f.benches]
    if not figs:
        return []
    path = blk.build / "layout" / "summary.json"
    s, why = read_summary(path)
    if why:
        return [row(spec, n, float("nan"), view="layout", note=f"not measured: {why}") for n in figs]
    m = layout_measures(blk, s, path, figs)
    return [row(spec, n, m[n][0], view="layout", note=m[n][1], commit=s["commit"]) for n in figs]


class _CheckApi:
    """What a block's extra_rows hook may use."""
    row = staticmethod(row)
    missing_row = staticmethod(missing_row)


def collect(blk, which: str = "check", views: list | None = None) -> list:
    views = views or blk.spec.views
    points = pvt.check_set(blk.spec, views) if which == "check" else pvt.full_set(blk.spec, views)
    results, missing, bad = load_results(blk, which, views)
    files = {v: result_path(blk, which, v) for v in views}
    rows = pvt_rows(blk, points, results, missing, bad, files) + unread_rows(blk, points, bad) + \
        supply_row(blk, points, results, bad) + layout_rows(blk)
    if which == "check":
        rows += budget.rows(blk, row)
    if blk.has("extra_rows"):
        rows += blk.hook("extra_rows")(blk, _CheckApi)
    for r in rows:
        r["block"] = blk.name
    return rows


def fmt(v):
    if isinstance(v, float):
        return f"{v:.4g}"
    return str(v)


def print_table(rows, known: dict) -> None:
    hdr = (f"{'figure':22s} {'limit':>16s} {'brief':>28s} {'measured':>10s} {'unit':>8s} {'corner':>7s} "
           f"{'T':>5s} {'VDD':>5s} {'view':>12s} verdict")
    print(hdr)
    print("-" * len(hdr))
    for r in rows:
        t = "" if r["temp_c"] is None else f"{r['temp_c']:g}"
        v = "" if r["vdd"] is None else f"{r['vdd']:g}"
        verdict = "PASS" if r["pass"] else (f"not yet met ({notmet.issue_label(known[notmet.key(r)])})" if notmet.key(r) in known else "FAIL")
        print(f"{r['figure']:22s} {r['limit']:>16s} {r['brief'][:28]:>28s} {fmt(r['measured']):>10s} "
              f"{r['unit'][:8]:>8s} {r['corner']:>7s} {t:>5s} {v:>5s} {r['view'][:12]:>12s} {verdict}"
              + (f"  [{r['note']}]" if not r["pass"] and r.get("note") else ""))


def side_by_side(rows: list) -> None:
    """Schematic and extracted figures of the same row and condition next to each other."""
    by = {}
    for r in rows:
        if r["view"] in ("schematic", "extracted"):
            by.setdefault((r["figure"], r["corner"], r["temp_c"], r["vdd"]), {})[r["view"]] = r
    pairs = [(k, v) for k, v in by.items() if len(v) == 2]
    if not pairs:
        return
    print(f"\n{'figure':22s} {'corner':>7s} {'T':>5s} {'VDD':>5s} {'schematic':>11s} {'extracted':>11s} {'limit':>16s}")
    for (fig, corner, t, vdd), v in pairs:
        print(f"{fig:22s} {corner:>7s} {t:>5g} {vdd:>5g} {fmt(v['schematic']['measured']):>11s} "
              f"{fmt(v['extracted']['measured']):>11s} {v['schematic']['limit']:>16s}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", required=True, help="a block name (blocks/NAME) or a block folder")
    ap.add_argument("--set", dest="which", choices=["check", "signoff"], default="check")
    ap.add_argument("--views", default=None, help="comma-separated; default: the spec's views")
    a = ap.parse_args(argv)
    blk = block_mod.load(a.block)
    rows = collect(blk, a.which, a.views.split(",") if a.views else None)
    listed = notmet.load()
    verdict = notmet.judge(rows, listed, blk.name, blk.spec)
    print_table(rows, verdict["known"])
    side_by_side(rows)
    out = blk.build / f"spec_check_{a.which}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dict(rows=rows, verdict={k: v for k, v in verdict.items() if k not in ("known", "now")}),
                              indent=1, default=sim.json_default))
    print(notmet.report(verdict))
    n_fail = sum(not r["pass"] for r in rows)
    print(f"\n{blk.name}: {len(rows) - n_fail} passed, {n_fail} failed "
          f"({len(verdict['known'])} on the not-yet-met list, {len(verdict['unlisted'])} not on it, "
          f"{len(verdict['stale'])} listed rows that now pass, {len(verdict['worse'])} worse than listed, "
          f"{len(verdict['undecided'])} undecided)")
    if not rows:
        print(f"{blk.name}: no row was held: nothing checked is no pass", file=sys.stderr)
    return exit_code(rows, verdict)


def exit_code(rows: list, verdict: dict) -> int:
    """0 only when rows were held and the not-yet-met judgement passed them (no row: 1)."""
    return 0 if rows and verdict["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
