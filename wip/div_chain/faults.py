"""div_chain planted faults (issue 15), each beside its unfaulted control (finetank.faults):
  nmos_third  the first cell's clocked NMOS (mn3, mn4: 2.0 um) cut to a third (0.67 um, a legal
              width) in the extracted netlist (the view f_in,max is signed off in); f_in,max (the
              quick bench's sweep) must fail at ss, 125 C, 1.62 V, where the unfaulted extracted
              netlist divides at 3.0 GHz
  net_open    cell 2's output (tap2, the tap inverter's drain) not connected to its track: LVS net
  spacing     a met2 sliver 0.1 um from a track (met2.2 is 0.14 um): DRC
"""
from __future__ import annotations

import re
from pathlib import Path

from finetank.faults import Fault, Verdict, drc_verdict, layout_fault, lvs_verdict
from finetank.pvt import Point
from . import bench as b, jobs as j


CUT = ("Xs1_mn3", "Xs1_mn4")


def third_extracted(text: str) -> str:
    """The extracted netlist with the first cell's clocked nfets at a third of their width (W, and the
    S/D areas and perimeters drawn for it: ad = as = W x 0.29, pd = ps = 2 (W + 0.29))."""
    out, hit = [], 0
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].lstrip("X") in [c.lstrip("X") for c in CUT]:
            w = float(re.search(r"\bw=([\d.]+)", ln).group(1)) / 3
            ln = re.sub(r"\bw=[\d.]+", f"w={w:.3g}", ln)
            for k in ("ad", "as"):
                ln = re.sub(rf"\b{k}=[\d.]+", f"{k}={w * 0.29:.4g}", ln)
            for k in ("pd", "ps"):
                ln = re.sub(rf"\b{k}=[\d.]+", f"{k}={2 * (w + 0.29):.4g}", ln)
            hit += 1
        out.append(ln)
    if hit != len(CUT):
        raise RuntimeError(f"nmos_third: found {hit} of the devices {CUT} in the extracted netlist")
    return "\n".join(out) + "\n"


def run_nmos_third(blk, faulted: bool) -> Verdict:
    from .pex import sim_netlist
    s = blk.sizing()
    pt = Point("ss", 125.0, 1.62, "extracted_c")
    lab = "fault_nmos" if faulted else "fault_nmos_control"
    runs = [b.Run(f, j.SWEEP_CYCLES, [(0.0, 0)], f"{lab}_{f / 1e9:g}") for f in j.F_SWEEP]
    src = sim_netlist("extracted_c")
    dut = None
    if faulted:
        dut = blk.build / "faults" / "nmos_third" / "div_chain_pex_third.spice"
        dut.parent.mkdir(parents=True, exist_ok=True)
        dut.write_text(third_extracted(src.read_text()))
    res = b.run(pt, s, runs, lab, dut=dut or src)
    fmax, seen = float("nan"), []
    for f in j.F_SWEEP:
        T = 1.0 / f
        c = j.count_taps(res[f"{lab}_{f / 1e9:g}"], T, pt.vdd, (1, 2, 3), b.T_DELAY + j.SETTLE_CYCLES * T)
        ok = all(x["ok"] for x in c.values())
        seen.append(f"{f / 1e9:g}:{'ok' if ok else 'FAIL'}")
        if not ok:
            break
        fmax = f / 1e9
    passed = blk.spec.check("f_in_max", fmax)
    return Verdict(passed, [] if passed else ["spec:f_in_max"],
                   f"ss 125 C 1.62 V extracted: f_in,max {fmax:.4g} GHz ({' '.join(seen)})")


FAULTS = [
    Fault("nmos_third", "first cell's clocked NMOS (mn3, mn4) cut to a third (2.0 -> 0.67 um), extracted netlist",
          "spec f_in_max at ss 125 C", ["spec:f_in_max"], run_nmos_third),
    layout_fault("net_open", "tap2 (cell 2 output) drain stripe not connected to its track", "lvs",
                 ["lvs:net"], lvs_verdict),
    layout_fault("spacing", "met2 sliver 0.1 um from a channel track", "drc",
                 ["klayout:m2.2", "magic:Metal2 spacing"], drc_verdict),
]
