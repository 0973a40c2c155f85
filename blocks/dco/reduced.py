"""The reduced R + C view against the full one (issue 21): CI simulates the reduced set
(finetank.reduce, params.yaml reduced_view) only while this check holds.

`make reduced-check BLOCK=dco` runs, at three check points, the corner-word deck (frequency,
amplitude, supply current of every corner word, settled) and the start-up bench (t90 of both
start-up words) on the full and on the reduced R + C netlists, and writes blocks/dco/reduced_view.yaml
(committed): the numbers, the CPU seconds of each, the reduction's parameters and the full
netlist's fingerprint. `holds(sizing)` reads it: the reduction's parameters and the full netlist's
fingerprint must be today's, every word within LIMITS, and the reduced set smaller (the same devices
on fewer nodes and fewer R and C elements: less work at every solver step, counted). Anything else
(no record, a stale one, one number past a limit) and CI simulates the full view.
"""
from __future__ import annotations

import functools
import math
import sys
import time
from pathlib import Path

import yaml

from finetank import sim
from .benches import common as c

RECORD = Path(__file__).resolve().parent / "reduced_view.yaml"
# the numbers: |reduced / full - 1| for frequency, amplitude and current, |difference| for t90
LIMITS = {"freq_pct": 0.05, "amp_pct": 1.0, "idd_pct": 1.0, "t90_ns": 0.5}
POINTS = 3          # the first three of the spec's check points


def fingerprint(path: Path) -> dict:
    """What identifies an extracted netlist's content: element counts, the sums of its R and C, and
    the nodes of its R and C network (the size of the matrix the solver factors at every step)."""
    from finetank.reduce import value
    n = {"X": 0, "R": 0, "C": 0}
    r_sum = c_sum = 0.0
    nodes = set()
    for ln in path.read_text().splitlines():
        t = ln.split()
        if not t or t[0][0].upper() not in n:
            continue
        n[t[0][0].upper()] += 1
        if t[0][0].upper() in "RC" and len(t) == 4:
            nodes.update(t[1:3])
            if t[0][0].upper() == "R":
                r_sum += value(t[3])
            else:
                c_sum += value(t[3])
    return {"instances": n["X"], "resistors": n["R"], "capacitors": n["C"], "rc_nodes": len(nodes),
            "r_sum_ohm": float(f"{r_sum:.6g}"), "c_sum_f": float(f"{c_sum:.6g}")}


def compare(full: dict, red: dict) -> list:
    """The differences past LIMITS between one point's full and reduced results ([] = within)."""
    bad = []
    for wf, wr in zip(full["words"], red["words"]):
        if (wf["coarse"], wf["fine"]) != (wr["coarse"], wr["fine"]):
            return [f"words differ: {wf['coarse']},{wf['fine']} / {wr['coarse']},{wr['fine']}"]
        for q, lim in (("freq", "freq_pct"), ("amp", "amp_pct"), ("idd", "idd_pct")):
            d = 100 * abs(wr[q] / wf[q] - 1) if wf[q] else math.inf
            if not d <= LIMITS[lim]:
                bad.append(f"word {wf['coarse']},{wf['fine']} {q}: {d:.4g} % (limit {LIMITS[lim]:g} %)")
    if len(full["words"]) != len(red["words"]) or not full["words"]:
        bad.append("word lists differ or are empty")
    for sf, sr in zip(full["startup"], red["startup"]):
        d = abs(sr["t90_ns"] - sf["t90_ns"])
        if not d <= LIMITS["t90_ns"]:
            bad.append(f"start-up word {sf['coarse']},{sf['fine']}: t90 {d:.3g} ns apart (limit {LIMITS['t90_ns']:g} ns)")
    if len(full["startup"]) != len(red["startup"]) or not full["startup"]:
        bad.append("start-up lists differ or are empty")
    return bad


def judge(rec: dict, sizing: dict, fp_now: dict | None) -> list:
    """Why the record does not let CI use the reduced view ([] = it does)."""
    bad = []
    if rec.get("reduced_view") != sizing.get("reduced_view"):
        bad.append(f"made with reduced_view {rec.get('reduced_view')}, params.yaml has {sizing.get('reduced_view')}")
    if fp_now is not None and rec.get("fingerprint") != fp_now:
        bad.append(f"made on another extraction (fingerprint {rec.get('fingerprint')}, now {fp_now})")
    pts = rec.get("points") or {}
    if len(pts) < POINTS:
        bad.append(f"{len(pts)} points compared, {POINTS} needed")
    for k, p in pts.items():
        bad += [f"{k}: {b}" for b in compare(p["full"], p["reduced"])]
    # faster, by count: the same devices on fewer nodes and fewer R and C elements (the wall seconds
    # of the check's decks are recorded beside; six decks at once they move by several %)
    f, r = rec.get("fingerprint") or {}, rec.get("reduced_fingerprint") or {}
    try:
        smaller = (r["instances"] == f["instances"] and r["rc_nodes"] < f["rc_nodes"]
                   and r["resistors"] + r["capacitors"] < f["resistors"] + f["capacitors"])
    except KeyError as e:
        return bad + [f"record without {e} in its fingerprints"]
    if not smaller:
        bad.append(f"not smaller: reduced {r}, full {f}")
    return bad


@functools.lru_cache(maxsize=4)
def _holds(tag: str) -> tuple:
    s = c.load_sizing()
    if not RECORD.exists():
        return False, f"{RECORD} missing"
    full = c.BUILD / "pex" / f"{c.EXTRACTED['extracted']}.spice"
    if not full.exists():
        return False, f"{full} missing"
    bad = judge(yaml.safe_load(RECORD.read_text()), s, fingerprint(full))
    return (not bad), "; ".join(bad[:3])


def holds(sizing: dict) -> tuple:
    """(True, '') when CI may simulate the reduced set, else (False, why). Printed once a process."""
    ok, why = _holds(c.sizing_tag(sizing))
    if sizing.get("reduced_view") != c.load_sizing().get("reduced_view"):
        return False, "a sizing other than the committed one"
    _say(ok, why)
    return ok, why


@functools.lru_cache(maxsize=1)
def _say(ok: bool, why: str) -> None:
    print(f"extracted view of the short form: {'the reduced R + C set' if ok else 'the full R + C set (' + why + ')'}",
          file=sys.stderr, flush=True)


def _one(args) -> dict:
    pt, s, dut, tag = args
    from . import jobs
    from .benches import tran
    w0 = time.time()
    rows = {(r["coarse"], r["fine"]): r for r in jobs.stepped(pt, s, jobs.WORD_ORDER, f"_red{tag}", dut=dut)}
    nz = jobs.noise_at(pt, s)
    su = tran.run(pt, [(0, 0), (31, 15)], s, startup=True, noise_rms=nz["trnoise_rms"], noise_nt=nz["trnoise_nt"],
                  tstop=jobs.STARTUP_T[0], window=jobs.STARTUP_T[1], tag=f"_red{tag}", tstep=jobs.RELATIVE_TSTEP, dut=dut)
    return {"words": [dict(coarse=w[0], fine=w[1], freq=float(rows[w]["freq"]), amp=float(rows[w]["amp"]),
                           idd=float(rows[w]["idd"])) for w in c.CORNER_WORDS],
            "startup": [dict(coarse=r["coarse"], fine=r["fine"], t90_ns=float(r["t90"] * 1e9)) for r in su],
            "cpu_s": round(time.time() - w0, 1)}


def run() -> dict:
    from finetank import block
    from finetank.datasheet import commit
    blk = block.load("dco")
    s = c.load_sizing()
    full, red = (c.BUILD / "pex" / f"{stem}.spice" for stem in (c.EXTRACTED["extracted"], c.REDUCED))
    for p in (full, red):
        if not p.exists():
            raise FileNotFoundError(f"{p} missing: run `make pex` first")
    pts = [c.Point(k, float(t), float(v), "extracted") for k, t, v in blk.spec.check_points[:POINTS]]
    tasks = [(p, s, d, f"_{which}") for p in pts for which, d in (("full", full), ("reduced", red))]
    res = sim.run_many(tasks, _one, "reduced-check")
    out = {"commit": commit(), "reduced_view": s["reduced_view"], "fingerprint": fingerprint(full),
           "reduced_fingerprint": fingerprint(red),
           "limits": dict(LIMITS), "cpu_s_is": "wall seconds of each comparison's two decks, six decks at once",
           "points": {}}
    for (p, _, _, tag), r in zip(tasks, res):
        out["points"].setdefault(p.key, {})[tag[1:]] = r
    return out


def main(argv=None) -> int:
    rec = run()
    RECORD.write_text("# the reduced R + C view against the full one (blocks/dco/reduced.py, make reduced-check)\n"
                      + yaml.safe_dump(rec, sort_keys=False, width=120))
    bad = judge(rec, c.load_sizing(), None)
    print(f"wrote {RECORD}: " + ("the reduced view holds" if not bad else "it does NOT hold: " + "; ".join(bad)))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
