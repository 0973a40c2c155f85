"""div_chain post-layout netlist: Magic's C-only extraction (ext2spice cthresh 0, written by the
shared layout flow as build/div_chain/layout/div_chain_pex.spice) flattened into one subckt
`div_chain` with the schematic's pin order: build/div_chain/pex/div_chain_pex_sim.spice (the view
`extracted_c`). The taps are labelled nets in the layout, so the benches probe them by name."""
from __future__ import annotations

import json
from pathlib import Path

from finetank.block import BUILD
from finetank.pex import _val, flatten, floating_nets, render as render_sub
from . import netlist

OUT = BUILD / "div_chain" / "pex"
FILES = {"extracted_c": "div_chain_pex_sim.spice"}


def sim_netlist(view: str) -> Path:
    if view not in FILES:
        raise ValueError(f"view {view!r}: the extracted views of div_chain are {sorted(FILES)}")
    p = OUT / FILES[view]
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: run the pex stage first")
    return p


def build(layout: Path, out: Path) -> dict:
    flat = flatten((layout / "div_chain_pex.spice").read_text(), top="div_chain")
    missing = [t for t in netlist.taps() if not any(t in nodes for _, nodes, _, _ in flat["devices"])]
    if missing:
        raise ValueError(f"extracted netlist lacks the labelled taps {missing}")
    text = render_sub(flat, "div_chain", netlist.PINS,
                      ["* post-layout div_chain (Magic extraction, C only, cthresh 0) -- blocks/div_chain/pex.py"])
    out.mkdir(parents=True, exist_ok=True)
    (out / FILES["extracted_c"]).write_text(text)
    ctot = {}
    for _, a, b, v in flat["caps"]:
        for n in (a, b):
            ctot[n] = ctot.get(n, 0.0) + _val(v)
    s = {"n_devices": len(flat["devices"]), "n_caps": len(flat["caps"]),
         "floating_nets": sorted(floating_nets(flat)),
         "c_taps_fF": {t: round(ctot.get(t, 0.0) * 1e15, 2) for t in netlist.taps()},
         "c_clk_fF": round(ctot.get("clk", 0.0) * 1e15, 2), "files": [FILES["extracted_c"]]}
    (out / "pex_summary.json").write_text(json.dumps(s, indent=1))
    return s


def report(s: dict) -> str:
    return (f"extracted (C only): {s['n_devices']} devices, {s['n_caps']} parasitic caps; clk {s['c_clk_fF']} fF; "
            "taps " + ", ".join(f"{k} {v}" for k, v in s["c_taps_fF"].items()) + " fF")
