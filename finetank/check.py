"""The spec check of a block: holds every figure at every condition point it declares inside the
run's set (CI: the spec's check points; `--set signoff`: the whole space), in every view it names.

A point a figure declares that has no result, or whose result lacks that figure, is a failing row
(the file or the bench is named). Layout figures (DRC, LVS, area, geometric checks) are held once.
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

from . import block as block_mod, budget, notmet, pvt
from .spec import LAYOUT_BENCH
from .characterise import result_path


def row(spec, fig, measured, corner="", temp=None, vdd=None, view="", note="", commit="") -> dict:
    """One row of the check: a figure's value at a point against its limit. A value that is not a
    number (None, NaN, a count that was never read) fails."""
    f = spec.figures[fig]
    bad = measured is None or isinstance(measured, bool) or not isinstance(measured, (int, float)) \
        or math.isnan(measured)
    ok = (not bad) and spec.check(fig, measured)
    return dict(block=spec.block, figure=fig, limit=f.limit_text, brief=f.brief_text, unit=f.unit,
                measured=float("nan") if bad else measured, corner=corner, temp_c=temp, vdd=vdd, view=view,
                note=note, commit=commit, **{"pass": bool(ok)})


def missing_row(figure: str, path: Path, block: str = "") -> dict:
    """A result file that should exist but does not is a failure, not a skipped row."""
    return dict(block=block, figure=figure, limit="result present", brief="", unit="", measured=float("nan"),
                corner="", temp_c=None, vdd=None, view="", note=f"{path} missing", **{"pass": False})


def load_results(blk, which: str, views: list) -> tuple[dict, dict]:
    """view -> {point key: point result}; view -> path of a missing result file."""
    out, missing = {}, {}
    for v in views:
        p = result_path(blk, which, v)
        if p.exists():
            d = json.loads(p.read_text())
            out[v] = d["points"]
            for pr in out[v].values():         # the commit each point was simulated at (resumed: its own)
                pr.setdefault("commit", d.get("commit", ""))
        else:
            missing[v] = p
    return out, missing


def pvt_rows(blk, points: list, results: dict, missing: dict) -> list:
    spec = blk.spec
    rows = []
    cache = {}
    measure = blk.hook("measure")
    for name, f in spec.figures.items():
        if not f.pvt:
            continue
        for p in pvt.held(f, points):
            k = dict(corner=p.corner, temp=p.temp, vdd=p.vdd, view=p.view)
            if p.view in missing:
                rows.append(row(spec, name, float("nan"), **k, note=f"not simulated: {missing[p.view]} missing"))
                continue
            pr = results[p.view].get(p.key)
            if pr is None:
                rows.append(row(spec, name, float("nan"), **k, note="not simulated: no result at this point"))
                continue
            if p.key not in cache:
                cache[p.key] = measure(blk, pr)
            m = cache[p.key]
            if name not in m:
                rows.append(row(spec, name, float("nan"), **k,
                                note=f"not measured: bench {'/'.join(f.benches)} did not run here"))
                continue
            val, note = m[name]
            rows.append(row(spec, name, val, **k, note=note, commit=pr.get("commit", "")))
    return rows


def supply_row(blk, points: list, results: dict) -> list:
    """The brief's supply row is the supply axis: every supply of the run's set must have been
    simulated (every other row is held there)."""
    spec = blk.spec
    if "supply" not in spec.brief_rows:
        return []
    want = sorted({p.vdd for p in points})
    got = sorted({float(r["vdd"]) for v in results.values() for r in v.values()})
    lack = [x for x in want if x not in got]
    s = spec.conditions["supply"]
    return [dict(block=spec.block, figure="supply", limit=f"{s['min']:g} .. {s['max']:g} V (typ {s['typ']:g})",
                 brief=s["brief"], unit="V", measured="/".join(f"{x:g}" for x in got), corner="", temp_c=None,
                 vdd=None, view="", note="supplies every row was held at" + (f"; NOT simulated: {lack}" if lack else ""),
                 **{"pass": not lack and bool(got)})]


def layout_rows(blk) -> list:
    spec = blk.spec
    figs = [n for n, f in spec.figures.items() if LAYOUT_BENCH in f.benches]
    if not figs:
        return []
    path = blk.build / "layout" / "summary.json"
    if not path.exists():
        return [row(spec, n, float("nan"), view="layout", note=f"not measured: {path} missing") for n in figs]
    s = json.loads(path.read_text())
    m = {}
    for fig, tool, rules in (("drc_magic", "magic", "drc_magic_rules"), ("drc_klayout", "klayout", "drc_klayout_rules")):
        err = s["drc_errors"].get(tool)
        m[fig] = (float("nan"), f"not measured: {err}") if s[fig] is None or err else \
            (s[fig], ", ".join(f"{k}: {v}" for k, v in s[rules].items())[:120])
    lvs_none = s.get("lvs_kind") == "no result"
    m["lvs_errors"] = (float("nan"), f"not measured: {s['lvs_report']} missing or without a final "
                                     f"result") if lvs_none else (0 if s["lvs_pass"] else 1, s["lvs_detail"])
    for name, ok in s["checks"].items():
        n = s["check_counts"][name]
        m[name] = (n, "present" if ok and not n else f"MISSING ({n})")
    if blk.has("layout_rows"):
        m.update(blk.hook("layout_rows")(blk, s))
    out = []
    for n in figs:
        if n in m:
            out.append(row(spec, n, m[n][0], view="layout", note=m[n][1]))
        else:
            out.append(row(spec, n, float("nan"), view="layout", note="not measured by the layout flow"))
    return out


class _CheckApi:
    """What a block's extra_rows hook may use."""
    row = staticmethod(row)
    missing_row = staticmethod(missing_row)


def collect(blk, which: str = "check", views: list | None = None) -> list:
    views = views or blk.spec.views
    points = pvt.check_set(blk.spec, views) if which == "check" else pvt.full_set(blk.spec, views)
    results, missing = load_results(blk, which, views)
    rows = pvt_rows(blk, points, results, missing) + supply_row(blk, points, results) + layout_rows(blk)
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
                              indent=1, default=str))
    print(notmet.report(verdict))
    n_fail = sum(not r["pass"] for r in rows)
    print(f"\n{blk.name}: {len(rows) - n_fail} passed, {n_fail} failed "
          f"({len(verdict['known'])} on the not-yet-met list, {len(verdict['unlisted'])} not on it, "
          f"{len(verdict['stale'])} listed rows that now pass, {len(verdict['worse'])} worse than listed)")
    return 0 if verdict["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
