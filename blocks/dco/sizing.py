"""Sizing loop of 'Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator in
0.18 um CMOS', section 2.1 (Core of the DCO): set L from the band, take C_min from parasitics measured
with ngspice (drive bench: pair, tail, switch off-state, fine bank, spiral model), size the unit
capacitors from the required ratio, check f_max with every switch off, grow the coarse bank, resize
L (here: the fixed capacitance that sets f_max; the spiral is resized only if C_min alone is too large)
and repeat until the band is covered at every sizing corner with margin.
Writes build/dco/sizing.yaml deterministically (sorted keys, rounded values); the accepted result is
committed as blocks/dco/params.yaml (the block's sizes, which the netlists and the layout read).

--check (CI): the committed sizes must meet the loop's exit criterion as they stand: on the drive-bench
models the CI benches fitted at the check points, the extracted tile covers the band with the sizing
margin, and the schematic benches' layout estimate still matches the extraction. It fails (naming
what moved) when the sizes are stale."""
from __future__ import annotations

import copy
import math
import sys

import yaml

from finetank.devices import spiral as sp
from . import behav, netlist
from .jobs import highest, lowest
from .benches import common as c, drive, tran

CORNERS = [("tt", 27.0), ("ss", 125.0), ("ff", -40.0), ("ss", -40.0), ("ff", 125.0)]
BINDING = [("ss", 125.0), ("ff", -40.0)]    # slowest all-off, fastest all-on (the loop's binding corners)
MIM_CA = 2e-15            # F/um^2, kit model sw_cap_mim_ca (C = ca (W+0.15)(L+0.15))
MIM_DW = 0.15
AMP = 0.6                 # drive amplitude used while sizing, V (differential peak)
# the extracted rounds accept band edges within 0.3 % of the targets (the 2 % sizing margin keeps
# >= 1.7 %): each round is a layout + extraction, and 0.1 % took one more round for 0.05 % in f
EXTRACTED_TOL = 3e-3


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def mim_side(c_f: float) -> float:
    return max(2.0, math.sqrt(c_f / MIM_CA) - MIM_DW)


def snap(v: float, grid: float = 0.01) -> float:
    return round(round(v / grid) * grid, 4)


def measure(sizing: dict, view: str = "schematic", corners: list | None = None,
            corr: dict | None = None) -> dict:
    """Models per corner from the drive bench. corr: corner -> (dC_base, k_coarse, k_fine), the
    extracted-minus-schematic back-annotation applied to a schematic measurement."""
    pts = [c.Point(corner=k, temp=t, vdd=sizing["sizing"]["vdd"], view=view) for k, t in (corners or CORNERS)]
    rows = c.sim.run_many(pts, lambda p: drive.run(p, sizing, AMP, tag="_sizing"), f"sizing drive {view}")
    m = netlist.spiral_model(sizing)
    out = {}
    for p, r in zip(pts, rows):
        t = behav.CapTable.from_drive(r, corner=p.corner, temp=p.temp)
        if corr:
            raw = copy.deepcopy(t)
            dc, kc, kf = corr[(p.corner, p.temp)]
            t.c_base += dc
            t.d_coarse = [x * kc for x in t.d_coarse]
            t.d_fine = [x * kf for x in t.d_fine]
            t.extra["schematic"] = raw          # the uncorrected table (step(): fine-bank rule)
        out[(p.corner, p.temp)] = behav.Model(m, t)
    return out


def back_annotation(ext: dict, sch: dict) -> dict:
    """Per corner: extracted - schematic base C, and extracted / schematic coarse and fine ranges."""
    return {k: (ext[k].t.c_base - sch[k].t.c_base, sum(ext[k].t.d_coarse) / sum(sch[k].t.d_coarse),
                sum(ext[k].t.d_fine) / sum(sch[k].t.d_fine)) for k in ext}


def band_edges(models: dict) -> dict:
    return {k: (mo.f(0, 0), mo.f(31, 15)) for k, mo in models.items()}


def c_for_f(mo: behav.Model, f: float) -> float:
    return 1 / ((2 * math.pi * f) ** 2 * behav.l_eff(mo.sm, f, mo.t.temp))


def binding(models: dict) -> list:
    """The corners that set the band: slowest with every cap off (the lowest f_max), fastest with
    every cap on (the highest f_min). A band edge that is no number (NaN) leaves them undecided: a
    ValueError naming the corner (Python's min and max would keep or drop it by its place)."""
    edges = band_edges(models)
    nan = {k: e for k, e in edges.items() if math.isnan(e[0]) or math.isnan(e[1])}
    if nan:
        raise ValueError(f"binding corners undecided: band edges (f_max, f_min) not numbers at {nan}")
    hi, lo = lowest(e[0] for e in edges.values()), highest(e[1] for e in edges.values())
    return sorted({next(k for k, e in edges.items() if e[0] == hi), next(k for k, e in edges.items() if e[1] == lo)})


def _finite(what: str, *vals) -> None:
    """A sizing quantity from the corner models must be a finite number: a NaN corner (a table
    that did not read) is an error naming it, never a size taken from the other corners."""
    if not all(math.isfinite(v) for v in vals):
        raise ValueError(f"sizing step: {what} is not a finite number ({', '.join(f'{v:g}' for v in vals)})")


def step(sizing: dict, models: dict, tgt: dict) -> dict:
    """One pass of the loop: fixed cap from f_max, coarse unit from the range, fine unit from overlap."""
    s = copy.deepcopy(sizing)
    # f_max: all switches off must reach f_hi at the slowest corner -> C_base <= C(f_hi)
    need_base = lowest(c_for_f(mo, tgt["f_hi"]) for mo in models.values())
    worst_base = highest(mo.t.c_base for mo in models.values())
    _finite("C(f_hi) or C_base of a corner", need_base, worst_base)
    fixed_now = MIM_CA * s["fixed"]["m"] * (s["fixed"]["mim_w"] + MIM_DW) ** 2 / 2   # differential
    fixed_new = fixed_now + (need_base - worst_base)
    if fixed_new <= 0:
        raise RuntimeError("C_min from parasitics alone exceeds C(f_max): resize the spiral (smaller L)")
    m = max(1, math.ceil(mim_side(2 * fixed_new) / 30.0) ** 2)
    s["fixed"].update(m=m, mim_w=snap(mim_side(2 * fixed_new / m)))
    # coarse: all on must reach f_lo at every corner. The bank's measured range (the sum of the
    # bits, not 31 x bit 0: the extracted MSB lands below 16 units once its routing R is in) is
    # scaled to what is still needed on top of the new base C and the fine bank
    d_base = fixed_new - fixed_now
    ratio = highest((c_for_f(mo, tgt["f_lo"]) - (mo.t.c_base + d_base) - sum(mo.t.d_fine)) / sum(mo.t.d_coarse)
                    for mo in models.values())
    _finite("the coarse bank's ratio", ratio)
    s["coarse"]["mim_w"] = snap((s["coarse"]["mim_w"] + MIM_DW) * math.sqrt(ratio) - MIM_DW)
    s["coarse"]["sw_w"] = snap(max(1.0, s["coarse"]["sw_w"] * ratio), 0.05)
    # fine: 15 LSB >= overlap * largest coarse unit step (bit 0), at every corner
    # (with back-annotation the rule must hold in both views: measure() keeps the schematic table)
    views = [[mo.t for mo in models.values()],
             [mo.t.extra["schematic"] for mo in models.values() if "schematic" in mo.t.extra]]
    need = highest(highest(t.d_coarse[0] for t in v) * ratio / lowest(t.d_fine[0] for t in v) for v in views if v)
    _finite("the fine unit's need", need)
    f_ratio = tgt["overlap"] * tgt["fine_margin"] * need / 15
    s["fine"]["w"] = snap(max(0.42, s["fine"]["w"] * f_ratio), 0.01)
    return s


def targets(params: dict) -> dict:
    sz = params["sizing"]
    return dict(f_hi=sz["f_band"][1] * (1 + sz["margin"]), f_lo=sz["f_band"][0] * (1 - sz["margin"]),
                overlap=sz["fine_overlap"], fine_margin=sz["fine_margin"])


def draw_and_extract(s: dict) -> None:
    """Write the sizing, draw the tile, extract it and build the simulation netlists (build/dco/)."""
    from finetank import block as block_mod
    from finetank.layout import flow as lflow
    from . import pex
    path = c.BUILD / "sizing.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(yaml.safe_dump(_plain(s), sort_keys=True))
    summ = lflow.main_flow(block_mod.load("dco"), path, c.BUILD / "layout", log=lambda m: None)
    pex.build(s, c.BUILD / "layout", c.BUILD / "pex")
    log(f"  layout {summ['width_um']} x {summ['height_um']} um, DRC {summ['drc_magic']}/{summ['drc_klayout']}, "
        f"LVS {'match' if summ['lvs_pass'] else 'MISMATCH'}; extracted")


def covered(models: dict, tgt: dict, tol: float = 1e-3) -> tuple[bool, float, float]:
    """(covered, hi, lo): hi the lowest f_max (every cap off) and lo the highest f_min (every cap on)
    over the corners, each within tol of its target (which already holds the sizing margin beyond
    the band). A NaN edge at any corner, in any place, makes hi or lo NaN and the band not covered."""
    edges = band_edges(models)
    lo, hi = highest(e[1] for e in edges.values()), lowest(e[0] for e in edges.values())
    return bool(hi >= tgt["f_hi"] * (1 - tol) and lo <= tgt["f_lo"] * (1 + tol)), hi, lo


def _row(it, view, hi, lo, s, models) -> dict:
    return dict(iter=it, view=view, f_max_min_corner=hi, f_min_max_corner=lo, fixed_w=s["fixed"]["mim_w"],
                fixed_m=s["fixed"]["m"], coarse_w=s["coarse"]["mim_w"], fine_w=s["fine"]["w"],
                L_eff=behav.l_eff(next(iter(models.values())).sm, 2.35e9, 27.0))


def _log(row: dict, s: dict) -> None:
    log(f"[{row['view']}] iter {row['iter']}: f_max(all off, slowest corner) {row['f_max_min_corner'] / 1e9:.4f} GHz  "
        f"f_min(all on, fastest) {row['f_min_max_corner'] / 1e9:.4f} GHz  L_eff {row['L_eff'] * 1e9:.3f} nH  "
        f"fixed {s['fixed']['m']}x{s['fixed']['mim_w']} um  coarse MiM {s['coarse']['mim_w']} um  fine W {s['fine']['w']} um")


def size(params: dict, corners: list | None = None, corr: dict | None = None,
         label: str = "schematic") -> tuple[dict, list, dict]:
    """The loop on the schematic benches (with corr: back-annotated by the extraction)."""
    sz = params["sizing"]
    tgt = targets(params)
    s, history = copy.deepcopy(params), []
    for it in range(1, sz["max_iter"] + 1):
        models = measure(s, "schematic", corners, corr)
        ok, hi, lo = covered(models, tgt)
        history.append(_row(it, label, hi, lo, s, models))
        _log(history[-1], s)
        if ok:
            log("band covered at every sizing corner with margin")
            return s, history, models
        s = step(s, models, tgt)
    raise RuntimeError(f"sizing did not converge in {sz['max_iter']} iterations")


def size_extracted(params: dict, corners: list) -> tuple[dict, list]:
    """The designer's second pass: draw and extract the tile, measure the extracted view at the
    binding corners, back-annotate the schematic benches with the difference (base C, coarse and
    fine ranges) and re-run the loop on them; repeat until the extracted tile itself covers the
    band, then confirm at every sizing corner."""
    sz = params["sizing"]
    tgt = targets(params)
    s, history = copy.deepcopy(params), []
    for rnd in range(1, sz["max_iter"] + 1):
        draw_and_extract(s)
        ext = measure(s, "extracted", corners)
        ok, hi, lo = covered(ext, tgt, EXTRACTED_TOL)
        history.append(_row(rnd, "extracted", hi, lo, s, ext))
        _log(history[-1], s)
        if ok:
            ext = measure(s, "extracted")
            ok, hi, lo = covered(ext, tgt, EXTRACTED_TOL)
            history.append(_row(f"{rnd} (every corner)", "extracted", hi, lo, s, ext))
            _log(history[-1], s)
            if ok:
                log("extracted tile covers the band at every sizing corner with margin")
                return s, history
            corners = None
        corr = back_annotation(ext, measure(s, "schematic", corners))
        s, h, _ = size(s, corners, corr, label=f"schematic, back-annotated {rnd}")
        history += h
    raise RuntimeError(f"extracted sizing did not converge in {sz['max_iter']} rounds")


def refine_estimate(s: dict) -> dict:
    """Schematic-bench parasitic estimate refit so the all-off capacitance of the schematic bench
    equals the extracted one at tt (the schematic and extracted views then start from the same C)."""
    v = s["sizing"]["vdd"]
    pt_s, pt_e = c.Point("tt", 27.0, v), c.Point("tt", 27.0, v, view="extracted")
    return _estimate_from(s, pt_s, pt_e)


def _estimate_from(s: dict, pt_s, pt_e) -> dict:
    rs, re_ = c.sim.run_many([pt_s, pt_e], lambda p: drive.run(p, s, AMP, words=[(0, 0)], tag="_est"), "estimate")
    est = dict(s["layout_estimate"])
    d = re_[0]["C"] - rs[0]["C"]                      # differential
    est["c_node_vss"] = float(f"{est['c_node_vss'] + 2 * d:.4g}")
    log(f"layout estimate: extracted - schematic all-off C = {d * 1e15:+.1f} fF diff -> "
        f"c_node_vss {est['c_node_vss'] * 1e15:.1f} fF per node")
    return est


def check_fmax(s: dict, view: str) -> float:
    """The loop's explicit check: f_max with every switch off, by transient, at the slow corner."""
    r = tran.run(c.Point(corner="ss", temp=125.0, vdd=s["sizing"]["vdd"], view=view), [(0, 0)], s, tag="_fmax")[0]
    log(f"transient check, every switch off, ss 125 C, {view}: f_max = {r['freq'] / 1e9:.4f} GHz")
    return r["freq"]


ESTIMATE_TOL = 0.05      # the layout estimate may move 5 % before the committed sizes count as stale


class SizingCheckError(ValueError):
    """The benches' results cannot give the sizing check its models (the file, point and key named)."""


def _results(path) -> dict:
    """The points of a benches' result file: {key: point}; a file missing, not JSON, cut short or
    without a mapping of points is an error naming the file."""
    import json
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: the sizing check reads the benches' results (run sim/postsim)")
    try:
        d = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise SizingCheckError(f"{path}: not JSON or truncated ({e})") from None
    if not isinstance(d, dict) or "points" not in d or not isinstance(d["points"], dict):
        raise SizingCheckError(f"{path}: expected a mapping with a mapping 'points'")
    return d["points"]


def _point_at(path, points: dict, at: tuple) -> tuple:
    """(key, point) of the one point at (corner, temp_c, vdd); a point that is no mapping or lacks
    one of those fields, no such point or two: an error naming the file (and the point)."""
    hit = []
    for k, p in points.items():
        if not isinstance(p, dict) or any(f not in p for f in ("corner", "temp_c", "vdd")):
            raise SizingCheckError(f"{path}: points.{k}: expected a mapping with corner, temp_c and vdd")
        if (p["corner"], p["temp_c"], p["vdd"]) == at:
            hit.append((k, p))
    if len(hit) != 1:
        raise SizingCheckError(f"{path}: {len(hit)} points at {at[0]} {at[1]:g} C {at[2]:g} V, expected one "
                               f"({', '.join(k for k, _ in hit) or 'none'})")
    return hit[0]


def _tt_models(vdd: float) -> dict:
    """view -> the drive-bench model the CI benches fitted at tt, 27 C and the typical supply vdd
    (the one point there; its model's cap table checked by CapTable.from_dict as a table of tt 27 C
    in that view): a point or key missing or garbled is an error naming the file, point and key."""
    out = {}
    for view in ("schematic", "extracted"):
        path = c.BUILD / "results" / "check" / f"{view}.json"
        k, p = _point_at(path, _results(path), ("tt", 27.0, vdd))
        where = f"{path}: points.{k}.model.cap_table"
        if "model" not in p or not isinstance(p["model"], dict) or "cap_table" not in p["model"]:
            raise SizingCheckError(f"{where}: missing (no drive-bench model at tt 27 C)")
        out[view] = behav.CapTable.from_dict(p["model"]["cap_table"], where=where, at=("tt", 27.0, view))
    return out


def check(s: dict) -> int:
    """CI: the committed sizes meet the loop's exit criterion as they stand: the extracted tile
    covers the band with the sizing margin at the loop's binding corners (drive bench, typical
    supply, as the loop measures), and the schematic benches' layout estimate still matches the
    extraction (all-off capacitance at tt, from the CI benches' drive-bench models)."""
    tgt = targets(s)
    ext = measure(s, "extracted", BINDING)
    ok, hi, lo = covered(ext, tgt, EXTRACTED_TOL)
    log(f"extracted tile at the binding corners {BINDING}: f_max(all off, slowest) {hi / 1e9:.4f} GHz (target "
        f"{tgt['f_hi'] / 1e9:.4f}), f_min(all on, fastest) {lo / 1e9:.4f} GHz (target {tgt['f_lo'] / 1e9:.4f}), "
        f"tolerance {EXTRACTED_TOL:.1%}: {'covered' if ok else 'NOT covered'}")
    t = _tt_models(s["sizing"]["vdd"])
    d = t["extracted"].c_base - t["schematic"].c_base        # differential all-off C, extracted - schematic
    old = s["layout_estimate"]["c_node_vss"]
    est_ok = abs(2 * d) <= ESTIMATE_TOL * old
    log(f"layout estimate: extracted - schematic all-off C at tt 27 C = {d * 1e15:+.2f} fF diff -> the estimate "
        f"({old * 1e15:.1f} fF per node) would move {2 * d * 1e15:+.2f} fF ({'within' if est_ok else 'OUTSIDE'} "
        f"{ESTIMATE_TOL:.0%})")
    if not (ok and est_ok):
        log("the committed sizes (blocks/dco/params.yaml) are stale: run `make sizing BLOCK=dco` and commit them")
        return 1
    log("committed sizes: the loop's exit criterion holds")
    return 0


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--with-layout", action="store_true",
                    help="second pass: iterate with the drawn and extracted tile in the loop")
    ap.add_argument("--check", action="store_true", help="CI: the committed sizes as they stand")
    a = ap.parse_args(argv)
    params = netlist.load_params()
    if a.check:
        return check(params)
    s, hist, models = size(params)
    if a.with_layout:
        s, hist2 = size_extracted(s, binding(models))
        hist += hist2
        s["layout_estimate"] = refine_estimate(s)
    s["sizing_result"] = dict(history=hist, f_max_transient_ss125=check_fmax(s, "extracted" if a.with_layout else "schematic"))
    out = c.BUILD / "sizing.yaml"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(yaml.safe_dump(_plain(s), sort_keys=True))
    log(f"wrote {out}; commit the accepted sizes as {netlist.PARAMS}")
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
