"""Planted faults: each is a small, named, data-driven change to a copy of the design in build/faults/
(never the sources). Prints a table (fault, expected check, what it reported, caught) and exits
non-zero if any fault goes uncaught or the unfaulted design fails its checks."""
from __future__ import annotations

import concurrent.futures as cf
import copy
import json
import sys
from pathlib import Path

from . import behav, netlist, spiral as sp
from . import spec as spec_mod
from .benches import common as c, drive, tran
from .layout import flow as lflow

OUT = c.BUILD / "faults"

LAYOUT_FAULTS = {   # fault -> (expected check, predicate on the layout summary that means "caught")
    "tank_tail_short": ("LVS", lambda s: not s["lvs_pass"]),
    "fine_drain_open": ("LVS", lambda s: not s["lvs_pass"]),
    "mim_spacing": ("DRC magic + KLayout", lambda s: s["drc_magic"] > 0 and s["drc_klayout"] > 0),
    "pair_missized": ("LVS (property)", lambda s: not s["lvs_pass"]),
    "net_open": ("LVS", lambda s: not s["lvs_pass"]),
    "no_guard_ring": ("layout check: guard ring", lambda s: not s["guard_ring"]),
    "no_shield": ("layout check: shield", lambda s: not s["shield"]),
}


def pair_third(s: dict) -> dict:
    f = copy.deepcopy(s)
    f["pair"]["w_finger"] = round(s["pair"]["w_finger"] / 3, 2)
    return f


def msb_half(s: dict) -> dict:
    f = copy.deepcopy(s)
    n = s["coarse"]["bits"]
    units = [{"mim_m": 2 ** i, "sw_m": 2 ** i} for i in range(n)]
    units[-1]["mim_m"] = 2 ** (n - 1) // 2
    f["coarse"]["units"] = units
    return f


def run_pair_third(s: dict, spec) -> dict:
    """Pair width cut to a third: no start-up at ss (start-up / amplitude rows must fail)."""
    pt = c.Point("ss", 125.0)
    fs = pair_third(s)
    su = tran.run(pt, [(31, 15), (0, 0)], fs, startup=True, tag="_fault_pair")
    t90 = max(r["t90"] for r in su) * 1e9
    amp = min(r["amp"] for r in su)
    ok_su = spec.check("startup", t90) and spec.check("amplitude", amp)
    return dict(fault="pair_third", expected="spec: startup / amplitude at ss 125 C",
                reported=f"t90 {t90:.3g} ns, amplitude {amp:.3g} V", caught=not ok_su)


def run_msb_half(s: dict, spec) -> dict:
    """Coarse MSB halved: coarse monotonicity fails and the behavioural model (intended design's
    unit capacitances) disagrees with the transistor frequency."""
    pt = c.Point("tt", 27.0)
    fs = msb_half(s)
    sweep = tran.run(pt, [(k, 8) for k in range(32)], fs, tag="_fault_msb")
    f = [r["freq"] for r in sweep]
    min_step = min(a - b for a, b in zip(f[:-1], f[1:])) / 1e6
    amp = max(r["amp"] for r in sweep)
    table = behav.CapTable.from_drive(drive.run(pt, s, amp, tag="_fault_msb_nominal"))
    model = behav.Model(sp.model(netlist.spiral_geom(s), 2.4e9), table)
    err = max(abs(model.f(k, 8) / f[k] - 1) * 100 for k in (0, 15, 16, 31))
    mono_ok = spec.check("coarse_monotonic", min_step)
    agr_ok = spec.check("agreement_schematic", err)
    return dict(fault="msb_half", expected="spec: coarse monotonic + agreement",
                reported=f"min coarse step {min_step:.3g} MHz, agreement {err:.3g} %",
                caught=(not mono_ok) and (not agr_ok))


def missing_fine_step(sizing_path: Path, d: Path) -> tuple[bool, str]:
    """Extract the faulted tile and sweep fine codes 0..3 at coarse 16 on it: the step of the
    opened bit (0) must be missing (< 25 % of the intact bit-1 step / 2)."""
    from . import pex
    pex.build(sizing_path, d, d / "pex", rc=False)
    s = c.load_sizing(sizing_path)
    rows = tran.run(c.Point("tt", 27.0, view="extracted_c"), [(16, k) for k in range(4)], s,
                    tag="_fault_fine", tstop=30e-9, window=20e-9, dut=d / "pex" / "dco_pex_sim.spice")
    f = [r["freq"] for r in rows]
    step0, step1 = f[0] - f[1], (f[0] - f[2]) / 2
    return abs(step0) < 0.25 * step1, f"fine step 0->1 {step0 / 1e6:.3g} MHz vs LSB {step1 / 1e6:.3g} MHz"


def run_layout(name: str, sizing_path: Path) -> dict:
    expected, pred = LAYOUT_FAULTS[name]
    d = OUT / name
    s = lflow.main_flow(sizing_path, d, fault=name, log=lambda m: None)
    rep = (f"DRC magic {s['drc_magic']} klayout {s['drc_klayout']}, LVS {'pass' if s['lvs_pass'] else 'fail'}, "
           f"ring {s['guard_ring']}, shield {s['shield']}")
    caught = bool(pred(s))
    if name == "fine_drain_open":
        missing, msg = missing_fine_step(sizing_path, d)
        rep += f"; extracted: {msg}"
        caught = caught and missing
        expected += " + missing fine step (extracted)"
    return dict(fault=name, expected=expected, reported=rep, caught=caught)


def run_spiral_mismatch(s: dict) -> dict:
    """The drawn spiral differs from the model cell (track 2 um narrower): the read-back must fail."""
    import yaml
    from . import readback
    f = copy.deepcopy(s)
    f["spiral"]["width"] = s["spiral"]["width"] - 2.0
    d = OUT / "spiral_mismatch"
    d.mkdir(parents=True, exist_ok=True)
    (d / "sizing.yaml").write_text(yaml.safe_dump(f))
    lflow.main_flow(d / "sizing.yaml", d, log=lambda m: None)
    r = readback.run(d, s)
    bad = [row.get("name", row.get("quantity")) for row in r["rows"] if not row["ok"]]
    return dict(fault="spiral_mismatch", expected="spiral read-back vs model cell",
                reported=f"read-back {'pass' if r['pass'] else 'fail'} {bad[:2]}", caught=not r["pass"])


def baseline_ok() -> tuple[bool, str]:
    p = c.BUILD / "layout" / "summary.json"
    if not p.exists():
        return False, "build/layout/summary.json missing: run the layout stage first"
    s = json.loads(p.read_text())
    ok = s["drc_magic"] == 0 and s["drc_klayout"] == 0 and s["lvs_pass"] and s["guard_ring"] and s["shield"]
    return ok, f"unfaulted layout: DRC {s['drc_magic']}/{s['drc_klayout']}, LVS {s['lvs_pass']}"


def main() -> int:
    spec = spec_mod.load()
    sizing_path = c.BUILD / "sizing.yaml"
    s = c.load_sizing(sizing_path)
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [lambda: run_pair_third(s, spec), lambda: run_msb_half(s, spec)]
    jobs += [(lambda n=n: run_layout(n, sizing_path)) for n in LAYOUT_FAULTS]
    jobs.append(lambda: run_spiral_mismatch(s))
    with cf.ThreadPoolExecutor(max_workers=max(1, c.sim.jobs_default())) as ex:
        rows = list(ex.map(lambda j: j(), jobs))
    base_ok, base_msg = baseline_ok()
    print(f"{'fault':18s} {'expected check':38s} {'caught':7s} reported")
    for r in rows:
        print(f"{r['fault']:18s} {r['expected']:38s} {'yes' if r['caught'] else 'NO':7s} {r['reported']}")
    print(f"baseline: {'ok' if base_ok else 'FAIL'} ({base_msg})")
    (c.BUILD / "faults.json").write_text(json.dumps(dict(rows=rows, baseline_ok=base_ok), indent=1))
    missed = [r["fault"] for r in rows if not r["caught"]]
    print(f"{len(rows) - len(missed)} passed, {len(missed)} failed")
    return 0 if (not missed and base_ok) else 1


if __name__ == "__main__":
    sys.exit(main())
