"""The shared flow of a block, stage by stage (the Makefile's targets call this).

python -m finetank.flow STAGE [--block NAME]

stages: spec, netlist, layout, pex, sizing, sizing-check, sim, postsim, check, faults, datasheet,
        signoff, ci, and the block's own (its STAGES hook, e.g. readback, mc30, veriloga).
`ci` runs the short form in order and prints each stage's time: netlist, layout, pex, the block's
after-pex stages, the benches at the check points in every view, sizing-check (blocks with a sizing
loop: it reads the benches' results), the block's after-sim stages, the spec check, the planted
faults, the datasheet.
"""
from __future__ import annotations

import argparse
import sys
import time

from . import block as block_mod


def st_spec(blk) -> int:
    from . import spec
    print(spec.format_table(blk.spec))
    return 0


def st_netlist(blk) -> int:
    """Render the block's views; each must hold no ideal element (finetank.ideal)."""
    from . import ideal
    out = blk.build / "netlist"
    out.mkdir(parents=True, exist_ok=True)
    s = blk.sizing()
    files = []
    for view in ("sim", "lvs"):
        p = out / f"{blk.name}_{view}.spice"
        p.write_text(blk.hook("render")(blk, s, view))
        print(f"wrote {p}")
        files.append(p)
    return 1 if ideal.check_files(files, extracted=False) else 0


def st_layout(blk) -> int:
    from .layout import flow
    s = flow.main_flow(blk, blk.sizing_path(), blk.build / "layout")
    return 0 if flow.clean(s) else 1


def st_pex(blk) -> int:
    lay = blk.build / "layout"
    if not (lay / "summary.json").exists():
        print(f"{lay / 'summary.json'} missing: run the layout stage first", file=sys.stderr)
        return 1
    blk.hook("extract")(blk, blk.sizing(), lay, blk.build / "pex")
    from . import ideal
    files = sorted((blk.build / "pex").glob("*.spice"))
    if not files:
        print(f"{blk.build / 'pex'}: no extracted netlist", file=sys.stderr)
        return 1
    return 1 if ideal.check_files(files, extracted=True) else 0


def st_sizing(blk) -> int:
    return blk.hook("sizing")(blk, check=False)


def st_sizing_check(blk) -> int:
    return blk.hook("sizing")(blk, check=True)


def _sim(blk, view: str, which: str = "check") -> int:
    from . import characterise
    return characterise.main(["--block", blk.name, "--view", view, "--set", which])


def st_sim(blk) -> int:
    return _sim(blk, "schematic")


def st_postsim(blk) -> int:
    rc = 0
    for v in blk.spec.views:
        if v != "schematic":
            rc |= _sim(blk, v)
    return rc


def st_check(blk) -> int:
    from . import check
    return check.main(["--block", blk.name])


def st_faults(blk) -> int:
    from . import faults
    return faults.main(["--block", blk.name])


def st_datasheet(blk) -> int:
    """The datasheet into build/<block>/datasheet/ (datasheet.md, img/): a flow never edits a tracked
    file, so the tree stays the commit it names while the rest of CI runs. docs/<block>/ is written
    by `python -m finetank.datasheet --block <block>` (the committed copy, from a clean run's build)."""
    from . import datasheet
    return datasheet.main(["--block", blk.name, "--out", str(blk.build / "datasheet")])


def st_signoff(blk) -> int:
    from . import signoff
    return signoff.main(["--block", blk.name])


SHARED = {"spec": st_spec, "netlist": st_netlist, "layout": st_layout, "pex": st_pex, "sizing": st_sizing,
          "sizing-check": st_sizing_check, "sim": st_sim, "postsim": st_postsim, "check": st_check,
          "faults": st_faults, "datasheet": st_datasheet, "signoff": st_signoff}


def block_stages(blk) -> dict:
    return {name: (fn, when) for name, fn, when in (blk.hook("stages") if blk.has("stages") else [])}


def ci_plan(blk) -> list[tuple[str, object]]:
    own = block_stages(blk)
    plan = [("spec", st_spec), ("netlist", st_netlist), ("layout", st_layout)]
    if blk.has("extract"):
        plan.append(("pex", st_pex))
    plan += [(n, f) for n, (f, w) in own.items() if w == "after_pex"]
    plan += [("sim", st_sim)]
    if any(v != "schematic" for v in blk.spec.views):
        plan.append(("postsim", st_postsim))
    if blk.has("sizing"):
        plan.append(("sizing-check", st_sizing_check))
    plan += [(n, f) for n, (f, w) in own.items() if w == "after_sim"]
    plan += [("check", st_check)]
    from .faults import has_faults
    if has_faults(blk):
        plan.append(("faults", st_faults))
    plan.append(("datasheet", st_datasheet))
    return plan


def run_stage(name: str, fn, blk) -> tuple[bool, float]:
    t = time.time()
    print(f"=== stage {blk.name}/{name}", flush=True)
    try:
        rc = fn(blk)
    except Exception as e:     # a crashed stage is a failed stage, reported with its cause
        import traceback
        traceback.print_exc()
        print(f"stage {blk.name}/{name} raised {type(e).__name__}: {e}", flush=True)
        rc = 1
    dt = time.time() - t
    print(f"=== stage {blk.name}/{name}: {'ok' if rc == 0 else 'FAILED'} ({dt:.0f} s)", flush=True)
    return rc == 0, dt


def ci(blk) -> int:
    """The short flow, stage by stage; each stage's ngspice runs are held against its plan
    (finetank.budget: a stage that runs more than its plan counts fails)."""
    from . import budget, sim
    t0 = time.time()
    times, failed = [], []
    planned = budget.stage_plan(blk)
    for name, fn in ci_plan(blk):
        mark = sim.ledger_mark()
        ok, dt = run_stage(name, fn, blk)
        ran = sim.ledger_since(mark)
        over = budget.over_plan(name, ran, planned.get(name, []))
        print(f"=== stage {blk.name}/{name}: {len(ran)} ngspice decks, {sum(x for _, x in ran):.6g} ns simulated "
              f"(plan: {sum(d.runs for d in planned.get(name, []))} decks, "
              f"{sum(d.ns for d in planned.get(name, [])):.6g} ns)", flush=True)
        if over:
            print(f"=== {over}", flush=True)
            ok = False
        times.append((name, dt))
        if not ok:
            failed.append(name)
    total = time.time() - t0
    print(f"=== {blk.name}: stage times " + ", ".join(f"{n} {t:.0f} s" for n, t in times) + f"; total {total:.0f} s")
    if failed:
        print(f"=== {blk.name}: FAILED stages: {', '.join(failed)}")
    return 1 if failed else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("stage")
    ap.add_argument("--block", required=True, help="a block name (blocks/NAME) or a block folder")
    a = ap.parse_args(argv)
    blk = block_mod.load(a.block)
    if a.stage == "ci":
        return ci(blk)
    own = block_stages(blk)
    if a.stage in SHARED:
        return SHARED[a.stage](blk)
    if a.stage in own:
        return own[a.stage][0](blk)
    print(f"unknown stage {a.stage!r}; shared: {sorted(SHARED)}; {blk.name}'s own: {sorted(own)}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
