"""The planted-fault harness: each fault of a block names the exact check that must fail and the
reason it must fail for, and runs beside an unfaulted control through the same check.

A fault is caught when the control passes that check, the faulted design fails it, and the failure's
reason is the expected one (an LVS property error for a mis-sized device, a net error for a short or
an open, the DRC rule for a spacing cut, the spec rows for a circuit fault). A crash, a missing file
or a failure for another reason is not a catch.

Layout faults share one control: the unfaulted layout run of the same flow (build/<block>/layout).

python -m finetank.faults --block NAME [--only NAME,...]   -> table, build/<block>/faults.json
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import block as block_mod, sim


@dataclass
class Verdict:
    passed: bool          # the check passed
    reasons: list         # why it failed (rule names, LVS kind, failing spec rows); [] when it passed
    detail: str           # what the check reported


@dataclass
class Fault:
    name: str
    description: str
    check: str            # the check that must catch it: "lvs", "drc", "layout:<check>", "spec", "readback", ...
    expect: list          # every reason that must appear among the faulted run's reasons
    run: Callable         # run(blk, faulted: bool) -> Verdict
    layout: bool = False  # a layout fault (its control is the unfaulted layout run)
    brief: str = ""       # the brief's words for it, when the brief asks for this fault


# ---------------------------------------------------------------- shared verdicts on a layout summary
def lvs_verdict(s: dict) -> Verdict:
    return Verdict(bool(s["lvs_pass"]), [] if s["lvs_pass"] else [f"lvs:{s.get('lvs_kind')}"],
                   f"LVS {s.get('lvs_kind')}: {s['lvs_detail']}")


def drc_verdict(s: dict) -> Verdict:
    ok = s["drc_magic"] == 0 and s["drc_klayout"] == 0
    reasons = [f"klayout:{k}" for k in s.get("drc_klayout_rules", {})] + \
              [f"magic:{k}" for k in s.get("drc_magic_rules", {})]
    return Verdict(ok, [] if ok else reasons, f"DRC magic {s['drc_magic']} klayout {s['drc_klayout']}")


def layout_check_verdict(name: str) -> Callable:
    def v(s: dict) -> Verdict:
        ok = bool(s["checks"].get(name, False))
        return Verdict(ok, [] if ok else [f"{name}:missing"], f"{name} {'present' if ok else 'missing'}")
    return v


def layout_fault(name: str, description: str, check: str, expect: list, verdict: Callable,
                 extra: Callable | None = None, brief: str = "") -> Fault:
    """A fault drawn by the block's generator (fault=name), judged on the layout flow's summary;
    extra(blk, out_dir, faulted) -> Verdict adds a second check on the same faulted layout."""
    def run(blk, faulted: bool) -> Verdict:
        from .layout import flow
        if not faulted:
            p = blk.build / "layout" / "summary.json"
            if not p.exists():
                return Verdict(False, ["control missing"], f"{p} missing: run the layout stage first")
            s, out = json.loads(p.read_text()), blk.build / "layout"
        else:
            out = blk.build / "faults" / name
            # the resistance view is never a fault's check; DRC runs only where DRC is the check
            s = flow.main_flow(blk, blk.sizing_path(), out, fault=name, log=lambda m: None, rc=False,
                               drc=verdict is drc_verdict)
        v = verdict(s)
        if extra is not None:
            e = extra(blk, out, faulted)
            v = Verdict(v.passed and e.passed, v.reasons + e.reasons, f"{v.detail}; {e.detail}")
        return v
    return Fault(name, description, check, expect, run, layout=True, brief=brief)


def matched(expect: list, reasons: list) -> bool:
    """Every expected reason is among the reasons (an expected 'klayout:capm.2' matches 'klayout:capm.2a')."""
    return all(any(r == e or r.startswith(e) for r in reasons) for e in expect)


def judge(f: Fault, control: Verdict, faulted: Verdict) -> dict:
    caught = control.passed and not faulted.passed and matched(f.expect, faulted.reasons)
    why = ("caught" if caught else
           "control FAILED the check" if not control.passed else
           "faulted design PASSED the check" if faulted.passed else
           f"failed for another reason ({', '.join(faulted.reasons)[:120]})")
    return dict(fault=f.name, description=f.description, check=f.check, expect=f.expect,
                control=dict(passed=control.passed, detail=control.detail),
                faulted=dict(passed=faulted.passed, reasons=faulted.reasons, detail=faulted.detail),
                caught=caught, verdict=why)


def run_one(blk, f: Fault) -> dict:
    def safe(faulted):
        try:
            return f.run(blk, faulted)
        except Exception as e:      # a crash is recorded as such: it is neither a pass nor a catch
            return Verdict(False, [f"crash:{type(e).__name__}"], f"{type(e).__name__}: {e}"[:300])
    return judge(f, safe(False), safe(True))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", required=True, help="a block name (blocks/NAME) or a block folder")
    ap.add_argument("--only", default=None)
    a = ap.parse_args(argv)
    blk = block_mod.load(a.block)
    faults = blk.hook("faults")
    if a.only:
        faults = [f for f in faults if f.name in a.only.split(",")]
    # layout faults are two-tool jobs (Magic and KLayout): at most half the CPUs each
    with cf.ThreadPoolExecutor(max_workers=max(1, sim.jobs_default())) as ex:
        rows = list(ex.map(lambda f: run_one(blk, f), faults))
    print(f"{'fault':18s} {'check':22s} {'expected reason':28s} {'control':8s} {'faulted':8s} verdict")
    for r in rows:
        print(f"{r['fault']:18s} {r['check']:22s} {', '.join(r['expect'])[:28]:28s} "
              f"{'pass' if r['control']['passed'] else 'FAIL':8s} {'pass' if r['faulted']['passed'] else 'FAIL':8s} "
              f"{r['verdict']}")
        print(f"{'':18s}   control: {r['control']['detail'][:110]}")
        print(f"{'':18s}   faulted: {r['faulted']['detail'][:110]}")
    out = blk.build / "faults.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dict(rows=rows), indent=1))
    missed = [r["fault"] for r in rows if not r["caught"]]
    print(f"faults: {len(rows) - len(missed)} caught, {len(missed)} missed" + (f" ({', '.join(missed)})" if missed else ""))
    return 0 if rows and not missed else 1


if __name__ == "__main__":
    sys.exit(main())
