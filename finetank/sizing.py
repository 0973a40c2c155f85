"""Sizing loop after Jurgo & Navickas (2.1): set L from the band, take C_min from parasitics measured
with ngspice (drive bench: pair, tail, switch off-state, fine bank, spiral model), size the unit
capacitors from the required ratio, check f_max with every switch off, grow the coarse bank, resize
L (here: the fixed capacitance that sets f_max; the spiral is resized only if C_min alone is too large)
and repeat until the band is covered at every sizing corner with margin.
Writes build/sizing.yaml deterministically (sorted keys, rounded values)."""
from __future__ import annotations

import copy
import math
import sys

import yaml

from . import behav, netlist, spiral as sp
from .benches import common as c, drive, tran

CORNERS = [("tt", 27.0), ("ss", 125.0), ("ff", -40.0), ("ss", -40.0), ("ff", 125.0)]
MIM_CA = 2e-15            # F/um^2, kit model sw_cap_mim_ca (C = ca (W+0.15)(L+0.15))
MIM_DW = 0.15
AMP = 0.6                 # drive amplitude used while sizing, V (differential peak)


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def mim_side(c_f: float) -> float:
    return max(2.0, math.sqrt(c_f / MIM_CA) - MIM_DW)


def snap(v: float, grid: float = 0.01) -> float:
    return round(round(v / grid) * grid, 4)


def measure(sizing: dict, view: str = "schematic") -> dict:
    pts = [c.Point(corner=k, temp=t, view=view) for k, t in CORNERS]
    rows = c.sim.run_many(pts, lambda p: drive.run(p, sizing, AMP, tag="_sizing"), "sizing drive")
    m = sp.model(netlist.spiral_geom(sizing), 2.4e9)
    return {(p.corner, p.temp): behav.Model(m, behav.CapTable.from_drive(r, corner=p.corner, temp=p.temp))
            for p, r in zip(pts, rows)}


def band_edges(models: dict) -> dict:
    return {k: (mo.f(0, 0), mo.f(31, 15)) for k, mo in models.items()}


def c_for_f(mo: behav.Model, f: float) -> float:
    return 1 / ((2 * math.pi * f) ** 2 * behav.l_eff(mo.sm, f, mo.t.temp))


def step(sizing: dict, models: dict, tgt: dict) -> dict:
    """One pass of the loop: fixed cap from f_max, coarse unit from the range, fine unit from overlap."""
    s = copy.deepcopy(sizing)
    # f_max: all switches off must reach f_hi at the slowest corner -> C_base <= C(f_hi)
    need_base = min(c_for_f(mo, tgt["f_hi"]) for mo in models.values())
    worst_base = max(mo.t.c_base for mo in models.values())
    fixed_now = MIM_CA * s["fixed"]["m"] * (s["fixed"]["mim_w"] + MIM_DW) ** 2 / 2   # differential
    fixed_new = fixed_now + (need_base - worst_base)
    if fixed_new <= 0:
        raise RuntimeError("C_min from parasitics alone exceeds C(f_max): resize the spiral (smaller L)")
    m = max(1, math.ceil(mim_side(2 * fixed_new) / 30.0) ** 2)
    s["fixed"].update(m=m, mim_w=snap(mim_side(2 * fixed_new / m)))
    # coarse: all on must reach f_lo at every corner. The bank's measured range (the sum of the
    # bits, not 31 x bit 0: the extracted MSB lands below 16 units once its routing R is in) is
    # scaled to what is still needed on top of the new base C and the fine bank
    d_base = need_base - worst_base
    ratio = max((c_for_f(mo, tgt["f_lo"]) - (mo.t.c_base + d_base) - sum(mo.t.d_fine)) / sum(mo.t.d_coarse)
                for mo in models.values())
    s["coarse"]["mim_w"] = snap((s["coarse"]["mim_w"] + MIM_DW) * math.sqrt(ratio) - MIM_DW)
    s["coarse"]["sw_w"] = snap(max(1.0, s["coarse"]["sw_w"] * ratio), 0.05)
    # fine: 15 LSB >= overlap * largest coarse unit step (bit 0), at every corner
    d_cu = max(mo.t.d_coarse[0] for mo in models.values()) * ratio
    d_f = min(mo.t.d_fine[0] for mo in models.values())
    f_ratio = tgt["overlap"] * tgt["fine_margin"] * d_cu / (15 * d_f)
    s["fine"]["w"] = snap(max(0.42, s["fine"]["w"] * f_ratio), 0.01)
    return s


def targets(params: dict) -> dict:
    sz = params["sizing"]
    return dict(f_hi=sz["f_band"][1] * (1 + sz["margin"]), f_lo=sz["f_band"][0] * (1 - sz["margin"]),
                overlap=sz["fine_overlap"], fine_margin=sz["fine_margin"])


def draw_and_extract(s: dict) -> None:
    """Write the sizing, draw the tile, extract it and build the simulation netlists (build/)."""
    from . import pex
    from .layout import flow as lflow
    path = c.BUILD / "sizing.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(yaml.safe_dump(_plain(s), sort_keys=True))
    summ = lflow.main_flow(path, c.BUILD / "layout", log=lambda m: None)
    pex.build(path, c.BUILD / "layout", c.BUILD / "pex")
    log(f"  layout {summ['width_um']} x {summ['height_um']} um, DRC {summ['drc_magic']}/{summ['drc_klayout']}, "
        f"LVS {'match' if summ['lvs_pass'] else 'MISMATCH'}; extracted")


def size(params: dict, view: str = "schematic") -> tuple[dict, list]:
    """The loop. view 'extracted': every pass draws and extracts the tile first and measures the
    extracted netlist (layout parasitics inside the loop, the designer's second pass)."""
    sz = params["sizing"]
    tgt = targets(params)
    s, history = copy.deepcopy(params), []
    for it in range(1, sz["max_iter"] + 1):
        if view == "extracted":
            draw_and_extract(s)
        models = measure(s, view)
        edges = band_edges(models)
        lo = max(e[1] for e in edges.values())
        hi = min(e[0] for e in edges.values())
        row = dict(iter=it, view=view, f_max_min_corner=hi, f_min_max_corner=lo, fixed_w=s["fixed"]["mim_w"],
                   fixed_m=s["fixed"]["m"], coarse_w=s["coarse"]["mim_w"], fine_w=s["fine"]["w"],
                   L_eff=behav.l_eff(next(iter(models.values())).sm, 2.35e9, 27.0))
        history.append(row)
        log(f"[{view}] iter {it}: f_max(all off, slowest corner) {hi / 1e9:.4f} GHz  f_min(all on, fastest) "
            f"{lo / 1e9:.4f} GHz  L_eff {row['L_eff'] * 1e9:.3f} nH  fixed {s['fixed']['m']}x{s['fixed']['mim_w']} um  "
            f"coarse MiM {s['coarse']['mim_w']} um  fine W {s['fine']['w']} um")
        if hi >= tgt["f_hi"] * 0.999 and lo <= tgt["f_lo"] * 1.001 and it > 1:
            log("band covered at every sizing corner with margin")
            return s, history
        s = step(s, models, tgt)
    raise RuntimeError(f"sizing did not converge in {sz['max_iter']} iterations")


def refine_estimate(s: dict) -> dict:
    """Schematic-bench parasitic estimate refit so the all-off capacitance of the schematic bench
    equals the extracted one at tt (the schematic and extracted views then start from the same C)."""
    pt_s, pt_e = c.Point("tt", 27.0), c.Point("tt", 27.0, view="extracted")
    rs, re_ = c.sim.run_many([pt_s, pt_e], lambda p: drive.run(p, s, AMP, words=[(0, 0)], tag="_est"), "estimate")
    est = dict(s["layout_estimate"])
    d = re_[0]["C"] - rs[0]["C"]                      # differential
    est["c_node_vss"] = float(f"{est['c_node_vss'] + 2 * d:.4g}")
    log(f"layout estimate: extracted - schematic all-off C = {d * 1e15:+.1f} fF diff -> "
        f"c_node_vss {est['c_node_vss'] * 1e15:.1f} fF per node")
    return est


def check_fmax(s: dict, view: str) -> float:
    """The loop's explicit check: f_max with every switch off, by transient, at the slow corner."""
    r = tran.run(c.Point(corner="ss", temp=125.0, view=view), [(0, 0)], s, tag="_fmax")[0]
    log(f"transient check, every switch off, ss 125 C, {view}: f_max = {r['freq'] / 1e9:.4f} GHz")
    return r["freq"]


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--with-layout", action="store_true",
                    help="second pass: iterate with the drawn and extracted tile in the loop")
    a = ap.parse_args(argv)
    params = netlist.load_params()
    s, hist = size(params)
    if a.with_layout:
        s, hist2 = size(s, view="extracted")
        hist += hist2
        s["layout_estimate"] = refine_estimate(s)
    s["sizing_result"] = dict(history=hist, f_max_transient_ss125=check_fmax(s, "extracted" if a.with_layout else "schematic"))
    out = c.BUILD / "sizing.yaml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(yaml.safe_dump(_plain(s), sort_keys=True))
    log(f"wrote {out}")
    return 0


def _plain(o):
    if isinstance(o, dict):
        return {k: _plain(v) for k, v in o.items()}
    if isinstance(o, (list, tuple)):
        return [_plain(v) for v in o]
    if isinstance(o, float):
        return float(f"{o:.6g}")
    return o


if __name__ == "__main__":
    sys.exit(main())
