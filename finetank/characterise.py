"""The shared bench runner: runs a block's benches at a set of condition points, in parallel ngspice
processes, and writes the raw results per point.

A point runs exactly the benches of the figures its spec holds there (finetank.pvt.benches_at);
the block's INFO_JOBS (data for the datasheet that no figure holds) run at the first check point in
the schematic view. Results: build/<block>/results/<set>/<view>.json, one entry per point key, each
stamped with the sizing it was simulated on. The `signoff` set keeps each finished point in
build/<block>/results/signoff/points/ so an interrupted run resumes where it stopped.

python -m finetank.characterise --block NAME --view schematic [--set check|signoff]
"""
from __future__ import annotations

import argparse
import hashlib
import json
import sys
import time
from pathlib import Path

import yaml

from . import block as block_mod, pvt, sim


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def sizing_tag(sizing: dict) -> str:
    return hashlib.sha1(yaml.safe_dump(sizing, sort_keys=True).encode()).hexdigest()[:10]


def points_for(blk, view: str, which: str) -> list[pvt.Point]:
    pts = pvt.check_set(blk.spec, [view]) if which == "check" else pvt.full_set(blk.spec, [view])
    return [p for p in pts if pvt.benches_at(blk.spec, p)]


def plan(blk, points: list[pvt.Point], info: bool) -> list[tuple]:
    """(point, bench) tasks. A bench that another bench at the same point also yields (the block's
    PROVIDES: {bench: [benches its deck also measures]}) is not run twice."""
    order = getattr(blk.mod, "JOB_ORDER", list(blk.mod.JOBS))
    provides = getattr(blk.mod, "PROVIDES", {})
    tasks = []
    for p in points:
        need = pvt.benches_at(blk.spec, p)
        covered = {x for b in need for x in provides.get(b, [])}
        tasks += [(p, b) for b in need if b not in covered]
    if info and points and points[0].view == "schematic":
        c, t, v = blk.spec.check_points[0]
        tasks += [(pvt.Point(c, t, v, "schematic"), b) for b in getattr(blk.mod, "INFO_JOBS", [])]
    return sorted(tasks, key=lambda x: order.index(x[1]) if x[1] in order else len(order))


def to_json(res, path: Path, **kw) -> str:
    """res as the JSON text of the file at path: numpy's scalars as Python's values, a numpy bool as
    a bool (finetank.sim.json_default; json's default=float made it 1.0 or 0.0); a value JSON cannot
    hold (an array, an object) is a TypeError naming the file, never its float() or str()."""
    try:
        return json.dumps(res, default=sim.json_default, **kw)
    except TypeError as e:
        raise TypeError(f"{path}: {e}") from e


def resumed(f: Path, tag: str) -> tuple[dict | None, str]:
    """A finished sign-off point file: (its point, '') when it can be kept, or (None, why it is
    simulated again: not JSON or cut short, 'sizing_tag' missing or of another sizing, 'point' not
    a mapping or without the commit it was simulated at), naming the file and the key. A point is
    never kept with a commit it does not record (finetank.check holds each point's own)."""
    try:
        d = json.loads(f.read_text())
    except ValueError as e:                 # not JSON, truncated, not text
        return None, f"{f}: not JSON ({e})"
    if not isinstance(d, dict) or "sizing_tag" not in d:
        return None, f"{f}: key 'sizing_tag' missing"
    if d["sizing_tag"] != tag:
        return None, f"{f}: sizing_tag {d['sizing_tag']!r} is not this sizing's {tag!r}"
    if "point" not in d or not isinstance(d["point"], dict) or "commit" not in d["point"]:
        return None, f"{f}: point or point.commit missing"
    return d["point"], ""


def result_path(blk, which: str, view: str) -> Path:
    return blk.build / "results" / which / f"{view}.json"


def run(blk, points: list[pvt.Point], which: str = "check", info: bool = True) -> dict:
    sizing = blk.sizing()
    tag = sizing_tag(sizing)
    done_dir = blk.build / "results" / which / "points"
    tasks = plan(blk, points, info)
    from .datasheet import commit
    res = {"block": blk.name, "set": which, "sizing_tag": tag, "commit": commit(), "points": {}}
    keep = {}
    if which == "signoff":                       # resume: finished points of this very sizing
        for p in {t[0] for t in tasks}:
            f = done_dir / f"{p.key}.json"
            if f.exists():
                pt, why = resumed(f, tag)
                if why:
                    log(f"simulated again: {why}")
                else:
                    keep[p.key] = pt
        tasks = [t for t in tasks if t[0].key not in keep]
        if keep:
            log(f"resuming: {len(keep)} points already simulated on sizing {tag}")
    jobs = blk.hook("jobs")
    t0 = time.time()
    remaining = {}
    for p, b in tasks:
        remaining[p.key] = remaining.get(p.key, 0) + 1

    def one(task):
        p, b = task
        t = time.time()
        out = jobs[b](p, sizing)
        return out, time.time() - t

    def finished(task, result):
        p, b = task
        out, dt = result
        d = res["points"].setdefault(p.key, dict(corner=p.corner, temp_c=p.temp, vdd=p.vdd, view=p.view,
                                                 commit=res["commit"]))
        also = out.pop("_provides", {}) if isinstance(out, dict) else {}
        d[b] = out
        d.update(also)
        d.setdefault("seconds", {})[b] = round(dt, 1)
        remaining[p.key] -= 1
        if remaining[p.key] == 0:
            if blk.has("derive"):
                blk.hook("derive")(blk, d)
            if which == "signoff":
                done_dir.mkdir(parents=True, exist_ok=True)
                f = done_dir / f"{p.key}.json"
                f.write_text(to_json({"sizing_tag": tag, "commit": res["commit"], "point": d}, f))
            log(f"  point {p.label()} done ({time.time() - t0:.0f} s)")

    sim.run_many(tasks, one, f"{blk.name} {which} {points[0].view if points else ''}", on_done=finished)
    res["points"].update(keep)
    res["elapsed_s"] = time.time() - t0
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", required=True, help="a block name (blocks/NAME) or a block folder")
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--set", dest="which", choices=["check", "signoff"], default="check")
    a = ap.parse_args(argv)
    blk = block_mod.load(a.block)
    if a.view not in blk.spec.views:
        log(f"{blk.spec.path}: view {a.view!r} is not among conditions.views {blk.spec.views}")
        return 2
    pts = points_for(blk, a.view, a.which)
    res = run(blk, pts, a.which)
    out = result_path(blk, a.which, a.view)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(to_json(res, out, indent=1))
    log(f"wrote {out} ({len(res['points'])} points, {res['elapsed_s']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
