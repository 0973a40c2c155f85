"""div_chain datasheet sections (finetank.datasheet): f_in,max per corner, supply current, the first
three taps' waveforms, the extraction summary, the Verilog model's run and the layout picture."""
from __future__ import annotations

import json
import shutil

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from finetank.block import BUILD  # noqa: E402
from . import bench as b  # noqa: E402


def _results(blk) -> dict:
    out = {}
    for v in blk.spec.views:
        p = blk.build / "results" / "check" / f"{v}.json"
        if p.exists():
            out[v] = json.loads(p.read_text())["points"]
    return out


def sections(blk, img) -> list:
    res = _results(blk)
    secs = []
    # f_in,max and current per point
    lines = ["| point | view | f_in,max (GHz) | supply current at 2.72 GHz, N = 256 (mA) | clk edge (ps) |",
             "|---|---|---|---|---|"]
    for v, pts in res.items():
        for p in pts.values():
            q, lg = p.get("quick", {}), p.get("long", {})
            fm = [s["f_in"] / 1e9 for s in q.get("sweep", []) if s["ok"]]
            lines.append(f"| {p['corner']} {p['temp_c']:g} C {p['vdd']:g} V | {v} | "
                         f"{max(fm) if fm else float('nan'):g} | {q.get('current', {}).get('idd', float('nan')) * 1e3:.4g} | "
                         f"{lg.get('t_edge', float('nan')) * 1e12:.1f} |")
    secs.append(("f_in,max and current against corner", "The sweep stops at 5 GHz: a value of 5 means "
                 "'at least 5 GHz'. Current is only simulated at the spec's 2.72 GHz (N = 256).\n\n" + "\n".join(lines)))
    # waveform of the first three taps (tt schematic, 3 GHz run of the quick deck)
    dat = BUILD / blk.name / "sim" / "schematic_tt_27C_1.8V" / "short_3.dat"
    if dat.exists():
        a = np.loadtxt(dat, skiprows=1)
        t = a[:, 0]
        m = (t > 10e-9) & (t < 14e-9)
        fig, ax = plt.subplots(figsize=(6, 3.4), dpi=90)
        for k, name in enumerate(["clk", "tap1", "tap2", "tap3"]):
            ax.plot(t[m] * 1e9, a[m, 1 + b.COLUMNS.index(name)] + 2.2 * (3 - k), label=name)
        ax.set_xlabel("t (ns)")
        ax.set_ylabel("V (offset 2.2 V each)")
        ax.legend(fontsize=7, loc="upper right")
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(img / "taps.png")
        plt.close(fig)
        secs.append(("Waveforms: clk and the first three taps (tt 27 C 1.8 V, 3 GHz, schematic)", "![taps](img/taps.png)"))
    else:
        secs.append(("Waveforms", f"not available ({dat} missing)"))
    pex = blk.build / "pex" / "pex_summary.json"
    if pex.exists():
        s = json.loads(pex.read_text())
        secs.append(("Extraction (C only)", f"{s['n_devices']} devices, {s['n_caps']} parasitic capacitors; "
                     f"clk {s['c_clk_fF']} fF; taps " + ", ".join(f"{k} {v} fF" for k, v in s["c_taps_fF"].items())))
    log = blk.build / "verilog" / "tb.log"
    if log.exists():
        tail = [ln for ln in log.read_text().splitlines() if ln.startswith("TB ")]
        secs.append(("Behavioural Verilog (Icarus)", "`blocks/div_chain/div_chain.v` under `div_chain_tb.v`: "
                     + (tail[-1] if tail else "no result") + f" ({len(tail) - 1} checks)"))
    png = blk.build / "layout" / "div_chain.png"
    if png.exists():
        shutil.copyfile(png, img / "layout.png")
        s = json.loads((blk.build / "layout" / "summary.json").read_text())
        secs.append(("Layout", f"{s['width_um']} x {s['height_um']} um; DRC Magic {s['drc_magic']}, KLayout "
                     f"{s['drc_klayout']}; LVS {s['lvs_detail']}\n\n![layout](img/layout.png)"))
    return secs
