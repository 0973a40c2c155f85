"""Symmetric centre-tapped square spiral on met5: geometry, lumped model, SPICE, GDS read-back.

Geometry (all um, 0.005 um grid, origin at the lower-left of the footprint):

* ``turns`` concentric square rings on met5, ring i inset by i*(width+spacing).
* Every ring is split at the vertical axis into a left and a right half.  Between
  ring i and ring i+1 there is a crossover at the centre of the top edge (i even) or
  the bottom edge (i odd): a met5 jog joins the left half of ring i to the right half
  of ring i+1, and a met4 underpass (via4 arrays at both ends) joins the right half
  of ring i to the left half of ring i+1.
* Ring 0 is open at the bottom centre: two met5 leads go down to the ports P1 (left)
  and P2 (right).  The innermost ring is closed on its other side; a met5 stub into
  the hollow there is the centre tap CT.
* One rm5 marker patch on each half (ring 0, left and right sides) makes Magic extract
  P1-CT and CT-P2 as sky130_fd_pr__res_generic_m5, so the drawing is not a short.

Current from P1 to P2 circulates clockwise in every ring; the P1 half is the left half
of the even rings and the right half of the odd rings.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from finetank import kit as kit_mod
from finetank.sim import finite_number
from finetank.kit import MU0, kit

GRID = 0.005
TEMPLATES = Path(__file__).parent
CELL = "spiral_lumped"      # the model cell's name (a netlist scanner allows its R, L, C)

# "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE JSSC, Oct. 1999; not among ../shared's references),
# Table I (modified Wheeler, square) and Table II (current sheet, square)
WHEELER_SQUARE = (2.34, 2.75)
CURRENT_SHEET_SQUARE = (1.27, 2.07, 0.18, 0.13)


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


def rect(x0, y0, x1, y1) -> tuple:
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def area(r) -> float:
    return (r[2] - r[0]) * (r[3] - r[1])


# --------------------------------------------------------------------------- geometry
@dataclass
class SpiralGeom:
    turns: int = 3
    width: float = 10.0
    spacing: float = 2.0
    outer: float = 190.0
    shape: str = "square"
    lead_len: float = 10.0      # length of the P1/P2 leads below the spiral
    lead_gap: float = 4.0       # met5 gap between the two leads
    xover_gap: float = 2.0      # met5 gap at each crossover (>= met5 spacing)
    via_len: float = 0.0        # length of each via4 landing; 0 -> width
    ct_len: float = 0.0         # length of the CT stub into the hollow; 0 -> width

    @property
    def pitch(self) -> float:
        return self.width + self.spacing

    @property
    def vlen(self) -> float:
        return self.via_len or self.width

    @property
    def stub(self) -> float:
        return self.ct_len or self.width

    @property
    def inner(self) -> float:
        """Inner side d_in (as the modified-Wheeler expression defines it): d_out - 2*(n*w + (n-1)*s)."""
        return self.outer - 2 * (self.turns * self.width + (self.turns - 1) * self.spacing)


def validate(g: SpiralGeom) -> list[str]:
    """Rule checks against the kit numbers; returns a list of problems (empty = ok)."""
    r = kit().rules_um
    bad = []
    for name in ("width", "spacing", "outer", "lead_gap", "xover_gap", "lead_len"):
        if abs(getattr(g, name) / 0.01 - round(getattr(g, name) / 0.01)) > 1e-6:
            bad.append(f"{name} not on a 0.01 um grid")
    if g.shape != "square":
        bad.append("only shape='square' is drawn")
    if g.turns < 1:
        bad.append("turns < 1")
    for name, lim in (("width", r["met5_width"]), ("spacing", r["met5_space"]),
                      ("lead_gap", r["met5_space"]), ("xover_gap", r["met5_space"])):
        if getattr(g, name) < lim - 1e-9:
            bad.append(f"{name} {getattr(g, name)} < met5 rule {lim}")
    half_xover = g.width / 2 + g.xover_gap + g.vlen + g.width
    if g.inner < 2 * half_xover + 2 * g.stub:
        bad.append(f"inner side {g.inner:.2f} too small for crossovers/CT stub")
    return bad


def _ring_box(g: SpiralGeom, i: int) -> tuple:
    a, y0 = i * g.pitch, g.lead_len
    return (a, y0 + a, g.outer - a, y0 + g.outer - a)


def _band(g: SpiralGeom, i: int, side: str) -> tuple:
    x0, y0, x1, y1 = _ring_box(g, i)
    return (y1 - g.width, y1) if side == "top" else (y0, y0 + g.width)


def xover_side(i: int) -> str:
    """Side of the crossover between ring i and ring i+1."""
    return "top" if i % 2 == 0 else "bottom"


def ct_side(turns: int) -> str:
    m = turns - 1
    return "top" if m == 0 else ("bottom" if xover_side(m - 1) == "top" else "top")


def _verticals(g: SpiralGeom, i: int) -> list:
    x0, y0, x1, y1 = _ring_box(g, i)
    return [rect(x0, y0, x0 + g.width, y1), rect(x1 - g.width, y0, x1, y1)]


def _hpiece(g, i, side, xa, xb) -> tuple:
    lo, hi = _band(g, i, side)
    return rect(xa, lo, xb, hi)


def _via_array(region: tuple) -> list:
    """via4 cuts centred in `region` (met5 landing), met5 enclosure from the kit."""
    r = kit().rules_um
    size, space, enc = r["via4_size"], r["via4_space"], max(r["via4_enc_met5"], r["via4_enc_met4"])
    cuts = []
    nx = int((region[2] - region[0] - 2 * enc + space) // (size + space))
    ny = int((region[3] - region[1] - 2 * enc + space) // (size + space))
    ox = snap(region[0] + (region[2] - region[0] - (nx * size + (nx - 1) * space)) / 2)
    oy = snap(region[1] + (region[3] - region[1] - (ny * size + (ny - 1) * space)) / 2)
    for ix in range(nx):
        for iy in range(ny):
            x, y = ox + ix * (size + space), oy + iy * (size + space)
            cuts.append(rect(x, y, x + size, y + size))
    return cuts


def _crossover(g: SpiralGeom, i: int) -> dict:
    """Met5 jog (left of ring i -> right of ring i+1) and met4 underpass (right i -> left i+1)."""
    side, cx, w, gap, lv = xover_side(i), g.outer / 2, g.width, g.xover_gap, g.vlen
    (o_lo, o_hi), (n_lo, n_hi) = _band(g, i, side), _band(g, i + 1, side)
    ylo, yhi = min(o_lo, n_lo), max(o_hi, n_hi)
    xo0, xo1 = _ring_box(g, i)[0], _ring_box(g, i)[2]
    xn0, xn1 = _ring_box(g, i + 1)[0], _ring_box(g, i + 1)[2]
    land_o = rect(cx + w / 2 + gap, o_lo, cx + w / 2 + gap + lv, o_hi)
    land_n = rect(cx - w / 2 - gap - lv, n_lo, cx - w / 2 - gap, n_hi)
    met5 = [rect(xo0, o_lo, cx + w / 2, o_hi), rect(cx + w / 2 + gap, o_lo, xo1, o_hi),
            rect(cx - w / 2, n_lo, xn1, n_hi), rect(xn0, n_lo, cx - w / 2 - gap, n_hi),
            rect(cx - w / 2, ylo, cx + w / 2, yhi)]
    met4 = [rect(cx - w / 2, o_lo, land_o[2], o_hi), rect(land_n[0], n_lo, cx + w / 2, n_hi),
            rect(cx - w / 2, ylo, cx + w / 2, yhi)]
    overlap = rect(cx - w / 2, ylo, cx + w / 2, yhi)   # met4 under met5 of the other net
    return {"met5": met5, "met4": met4, "via4": _via_array(land_o) + _via_array(land_n),
            "overlap": [overlap], "m4_len": (land_o[2] - land_n[0]) + (yhi - ylo) - w}


def _ports_and_leads(g: SpiralGeom) -> tuple[list, dict]:
    cx, w, gp = g.outer / 2, g.width, g.lead_gap
    lo, hi = _band(g, 0, "bottom")
    met5 = [_hpiece(g, 0, "bottom", 0, cx - gp / 2), _hpiece(g, 0, "bottom", cx + gp / 2, g.outer),
            rect(cx - gp / 2 - w, 0, cx - gp / 2, hi), rect(cx + gp / 2, 0, cx + gp / 2 + w, hi)]
    plen = min(w, g.lead_len) if g.lead_len > 0 else w
    ports = {"P1": ("met5", rect(cx - gp / 2 - w, 0, cx - gp / 2, plen)),
             "P2": ("met5", rect(cx + gp / 2, 0, cx + gp / 2 + w, plen))}
    return met5, ports


def _centre_tap(g: SpiralGeom) -> tuple[list, dict]:
    m, side, cx, w = g.turns - 1, ct_side(g.turns), g.outer / 2, g.width
    x0, _, x1, _ = _ring_box(g, m)
    lo, hi = _band(g, m, side)
    # the stub overlaps the ring band (no abutting edges); the port is the part in the hollow
    if side == "bottom":
        stub, port = rect(cx - w / 2, lo, cx + w / 2, hi + g.stub), rect(cx - w / 2, hi, cx + w / 2, hi + g.stub)
    else:
        stub, port = rect(cx - w / 2, lo - g.stub, cx + w / 2, hi), rect(cx - w / 2, lo - g.stub, cx + w / 2, lo)
    return [rect(x0, lo, x1, hi), stub], {"CT": ("met5", port)}


def _rm5_patches(g: SpiralGeom) -> list:
    """One 2 um rm5 patch across the track on each half (ring 0 left = P1, right = P2)."""
    y = snap(g.lead_len + 0.75 * g.outer)
    x0, _, x1, _ = _ring_box(g, 0)
    return [rect(x0, y, x0 + g.width, y + 2.0), rect(x1 - g.width, y, x1, y + 2.0)]


def polygons(g: SpiralGeom) -> dict:
    """Layer -> list of rectangles (x0,y0,x1,y1) um, plus 'ports' and 'info'."""
    out = {"met5": [], "met4": [], "via4": [], "rm5": _rm5_patches(g), "overlap": []}
    for i in range(g.turns):
        out["met5"] += _verticals(g, i)
    leads, ports = _ports_and_leads(g)
    ct, ct_port = _centre_tap(g)
    out["met5"] += leads + ct
    m4_len = 0.0
    for i in range(g.turns - 1):
        xo = _crossover(g, i)
        for k in ("met5", "met4", "via4", "overlap"):
            out[k] += xo[k]
        m4_len += xo["m4_len"]
    out["ports"] = {**ports, **ct_port}
    out["info"] = {"m4_len_um": m4_len, "overlap_um2": sum(area(r) for r in out["overlap"]),
                   "n_via4": len(out["via4"])}
    return out


def footprint(g: SpiralGeom) -> tuple:
    """Bounding box (x0, y0, x1, y1) um of everything drawn."""
    return (0.0, 0.0, snap(g.outer), snap(g.outer + g.lead_len))


# --------------------------------------------------------------------------- Greenhouse
@dataclass
class Seg:
    """Straight current filament at the centre of a bar. orient 'h' (along x) or 'v'."""
    orient: str
    c: float          # fixed coordinate (y for 'h', x for 'v'), um
    a: float          # start along the axis, um
    b: float          # end, um (b > a)
    sign: int         # +1 current towards +axis, -1 towards -axis
    width: float
    half: str = ""


def bar_self_l(l_um: float, w_um: float, t_um: float) -> float:
    """Greenhouse 1974 self inductance of a rectangular bar (H)."""
    l = l_um * 1e-6
    wt = (w_um + t_um) * 1e-6
    return MU0 / (2 * math.pi) * l * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l))


def gmd(d_um: float, w_um: float) -> float:
    """Greenhouse geometric mean distance of two equal parallel bars (centre distance d)."""
    r = d_um / w_um
    return d_um * math.exp(-(1 / (12 * r ** 2) + 1 / (60 * r ** 4) + 1 / (168 * r ** 6)
                             + 1 / (360 * r ** 8) + 1 / (660 * r ** 10)))


def _g(u: float, d: float) -> float:
    return u * math.asinh(u / d) - math.sqrt(u * u + d * d)


def mutual_parallel(s1: Seg, s2: Seg, t_um: float) -> float:
    """Neumann mutual inductance of two parallel filaments at GMD distance (H), unsigned."""
    if abs(s1.c - s2.c) < 1e-9:
        return _collinear(s1, s2, t_um)
    d = gmd(abs(s1.c - s2.c), 0.5 * (s1.width + s2.width)) * 1e-6
    a1, a2, b1, b2 = (v * 1e-6 for v in (s1.a, s1.b, s2.a, s2.b))
    val = _g(a2 - b1, d) + _g(a1 - b2, d) - _g(a1 - b1, d) - _g(a2 - b2, d)
    return MU0 / (4 * math.pi) * val


def _collinear(s1: Seg, s2: Seg, t_um: float) -> float:
    """Touching collinear pieces: M = (L(l1+l2) - L(l1) - L(l2)) / 2."""
    l1, l2 = s1.b - s1.a, s2.b - s2.a
    w = s1.width
    return 0.5 * (bar_self_l(l1 + l2, w, t_um) - bar_self_l(l1, w, t_um) - bar_self_l(l2, w, t_um))


def pair_l(s1: Seg, s2: Seg, t_um: float) -> float:
    """Signed contribution of the ordered pair (s1, s2) to the loop inductance."""
    if s1 is s2:
        return bar_self_l(s1.b - s1.a, s1.width, t_um)
    if s1.orient != s2.orient:
        return 0.0
    return s1.sign * s2.sign * mutual_parallel(s1, s2, t_um)


def greenhouse(segs: list[Seg], t_um: float) -> float:
    return sum(pair_l(p, q, t_um) for p in segs for q in segs)


def greenhouse_halves(segs: list[Seg], t_um: float) -> tuple[float, float, float]:
    """(L_A, L_B, M_AB) from the partial-inductance sums over each half."""
    a = [s for s in segs if s.half == "A"]
    b = [s for s in segs if s.half == "B"]
    m = sum(pair_l(p, q, t_um) for p in a for q in b)
    return greenhouse(a, t_um), greenhouse(b, t_um), m


def ring_segments(xl, xr, yb, yt, w, cx=None, halves_even=True) -> list[Seg]:
    """Four sides of one ring as filaments, clockwise current; split at cx if given."""
    if cx is None:
        return [Seg("v", xl, yb, yt, +1, w), Seg("h", yt, xl, xr, +1, w),
                Seg("v", xr, yb, yt, -1, w), Seg("h", yb, xl, xr, -1, w)]
    left, right = ("A", "B") if halves_even else ("B", "A")
    return [Seg("v", xl, yb, yt, +1, w, left), Seg("h", yt, xl, cx, +1, w, left),
            Seg("h", yb, xl, cx, -1, w, left), Seg("v", xr, yb, yt, -1, w, right),
            Seg("h", yt, cx, xr, +1, w, right), Seg("h", yb, cx, xr, -1, w, right)]


def geom_segments(g: SpiralGeom, split: bool = True) -> list[Seg]:
    segs = []
    for i in range(g.turns):
        x0, y0, x1, y1 = _ring_box(g, i)
        h = g.width / 2
        segs += ring_segments(x0 + h, x1 - h, y0 + h, y1 - h, g.width,
                              g.outer / 2 if split else None, i % 2 == 0)
    return segs


# --------------------------------------------------------------------------- formulas
def l_modified_wheeler(n: int, d_out_um: float, d_in_um: float) -> float:
    """'Simple Accurate Expressions for Planar Spiral Inductances' (IEEE JSSC, Oct. 1999; not among ../shared's references), eq. (1), Table I (square):
    L = K1 * mu0 * n^2 * d_avg / (1 + K2*rho), K1=2.34, K2=2.75,
    d_avg = (d_out+d_in)/2, rho = (d_out-d_in)/(d_out+d_in).  Claimed typical error ~2-3 %."""
    k1, k2 = WHEELER_SQUARE
    davg, rho = (d_out_um + d_in_um) / 2 * 1e-6, (d_out_um - d_in_um) / (d_out_um + d_in_um)
    return k1 * MU0 * n * n * davg / (1 + k2 * rho)


def l_current_sheet(n: int, d_out_um: float, d_in_um: float) -> float:
    """The same paper, eq. (3), Table II (square): current-sheet approximation
    L = mu0 n^2 d_avg c1/2 * (ln(c2/rho) + c3*rho + c4*rho^2), c = 1.27, 2.07, 0.18, 0.13."""
    c1, c2, c3, c4 = CURRENT_SHEET_SQUARE
    davg, rho = (d_out_um + d_in_um) / 2 * 1e-6, (d_out_um - d_in_um) / (d_out_um + d_in_um)
    return MU0 * n * n * davg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho * rho)


# measured planar spirals (n, d_out, d_in, L): the model's L estimator is held against them
MEASURED = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "spiral_published.yaml"


def l_errors(estimator=None, path: Path = MEASURED) -> np.ndarray:
    """Relative error (estimate / measured - 1) of an L estimator (default: the one model() uses,
    modified Wheeler) over the measured spirals in `path`."""
    import yaml
    est = estimator or l_modified_wheeler
    rows = yaml.safe_load(Path(path).read_text())["rows"]
    if not rows:
        raise ValueError(f"{path}: no measured spirals")
    return np.array([est(r["n"], r["d_out_um"], r["d_in_um"]) * 1e9 / r["L_nH"] - 1 for r in rows])


def l_uncertainty(percentile: float, estimator=None, path: Path = MEASURED) -> float:
    """u: the given percentile of |error| of the model's L estimator over the measured spirals;
    the inductor corner is L (1 -+ u)."""
    return float(np.percentile(np.abs(l_errors(estimator, path)), percentile))


def skin_depth(rho_ohm_m: float, f: float) -> float:
    return math.sqrt(rho_ohm_m / (math.pi * f * MU0))


def skin_factor(t_m: float, delta_m: float) -> float:
    """R_ac/R_dc of a strip of thickness t (Yue & Wong 1998: t_eff = delta*(1-exp(-t/delta)))."""
    return t_m / (delta_m * (1 - math.exp(-t_m / delta_m)))


# --------------------------------------------------------------------------- lumped model
@dataclass
class SpiralModel:
    f0: float
    formula: str
    L_wheeler: float
    L_current_sheet: float
    L_diff: float
    L_greenhouse: float
    L_half: float
    k: float
    length_um: float
    Rdc: float
    Rdc_met5: float
    Rdc_under: float
    skin_depth_um: float
    Rs: float
    Cs: float
    Cox: float
    Rsi: float
    Csi: float
    shield_layer: str | None
    Q: float = 0.0
    Rp: float = 0.0
    L_eff: float = 0.0
    srf: float = 0.0
    elements: list = field(default_factory=list, repr=False)


def track_length(g: SpiralGeom) -> float:
    """Centre-line length (um) of met5 from P1 to P2: rings + leads + crossover jogs."""
    rings = sum(4 * (g.outer - 2 * i * g.pitch - g.width) for i in range(g.turns))
    return rings + 2 * (g.lead_len + g.width / 2) + (g.turns - 1) * g.pitch


def metal_area(g: SpiralGeom) -> float:
    """Met5 area (um^2) seen by the shield below (centre-line length x width)."""
    return track_length(g) * g.width


def rdc_parts(g: SpiralGeom) -> tuple[float, float]:
    """(R of met5 track, R of met4 underpasses + via4 arrays), P1 to P2, ohm."""
    k, info = kit(), polygons(g)["info"]
    r5 = k.rsh["met5"] * track_length(g) / g.width
    nx = g.turns - 1
    if nx == 0:
        return r5, 0.0
    per_array = info["n_via4"] / (2 * nx)
    r_under = k.rsh["met4"] * info["m4_len_um"] / g.width + 2 * nx * k.r_via4 / per_array
    return r5, r_under


def kit_cap(k, upper: str, lower: str) -> float:
    """The kit's area capacitance (F/um^2) of `upper` over `lower` ('sub': the substrate). A pair
    the kit does not give is a KeyError naming it: a missing pair is no zero (every layer has a
    plate capacitance to the layers and the substrate below it; the kit reads some pairs only)."""
    if (upper, lower) not in k.cap_area:
        raise KeyError(f"kit ({kit_mod.MAGIC_TECH}): no area capacitance for the layer pair ({upper}, {lower}); "
                       f"it gives {', '.join(f'({a}, {b})' for a, b in sorted(k.cap_area))}")
    return k.cap_area[(upper, lower)]


def shield_branch(g: SpiralGeom, layer: str, fill: float = 0.5) -> tuple[float, float]:
    """(R, C) of the patterned ground shield path to SUB, whole spiral.
    R: fingers from the spiral centre to the ground ring, D/2 long over a total finger
    width of fill*D per side (4 sides in parallel): Rsh*(D/2)/(fill*D)/4.
    C: shield-to-substrate area cap (kit_cap: a pair the kit lacks is an error) over fill*D^2."""
    k = kit()
    r = k.rsh[layer] * 0.5 / fill / 4
    c_area = kit_cap(k, layer, "sub")
    return r, c_area * fill * g.outer ** 2


def yue_wong_substrate(area_um2: float, gsub_s_per_um2: float, csub_f_per_um2: float):
    """Yue & Wong 1998 substrate branch, whole spiral: Rsi = 2/(l*w*Gsub), Csi = l*w*Csub/2
    (their per-side values); Gsub/Csub are process fitting constants the caller must cite."""
    return 2 / (area_um2 * gsub_s_per_um2), area_um2 * csub_f_per_um2 / 2


def _l_split(g: SpiralGeom, l_diff: float) -> tuple[float, float, float]:
    """(L_half, k, L_greenhouse) scaled so that 2*L_half*(1+k) == l_diff."""
    t = kit().height_um["met5"][1]
    la, lb, m = greenhouse_halves(geom_segments(g), t)
    lg = la + lb + 2 * m
    kk = m / math.sqrt(la * lb)
    return 0.5 * (la + lb) * l_diff / lg, kk, lg


def model(g: SpiralGeom, f0: float, shield_layer: str | None = "met1",
          gsub: float | None = None, csub: float | None = None) -> SpiralModel:
    """Lumped model from the drawn geometry; uses the modified Wheeler L_diff."""
    k = kit()
    lw = l_modified_wheeler(g.turns, g.outer, g.inner)
    lcs = l_current_sheet(g.turns, g.outer, g.inner)
    l_half, kk, lg = _l_split(g, lw)
    r5, r_under = rdc_parts(g)
    delta = skin_depth(k.resistivity("met5"), f0)
    rs = r5 * skin_factor(k.thickness("met5"), delta) + r_under
    lower = shield_layer or "sub"
    cox = metal_area(g) * kit_cap(k, "met5", lower)
    cs = polygons(g)["info"]["overlap_um2"] * kit_cap(k, "met5", "met4")
    rsi, csi = (shield_branch(g, shield_layer) if shield_layer
                else yue_wong_substrate(metal_area(g), gsub, csub))
    m = SpiralModel(f0, "modified_wheeler", lw, lcs, lw, lg, l_half, kk, track_length(g),
                    r5 + r_under, r5, r_under, delta * 1e6, rs, cs, cox, rsi, csi, shield_layer)
    m.elements = elements(m)
    _fill_q(m)
    return m


def elements(m: SpiralModel) -> list[dict]:
    """Netlist elements (name, nodes, value); Cox/Rsi/Csi split 1/4, 1/4, 1/2 to P1, P2, CT."""
    el = [dict(name="L1", kind="L", n=("P1", "n1"), v=m.L_half),
          dict(name="R1", kind="R", n=("n1", "CT"), v=m.Rs / 2),
          dict(name="L2", kind="L", n=("CT", "n2"), v=m.L_half),
          dict(name="R2", kind="R", n=("n2", "P2"), v=m.Rs / 2),
          dict(name="Cs", kind="C", n=("P1", "P2"), v=m.Cs)]
    for node, share in (("P1", 0.25), ("P2", 0.25), ("CT", 0.5)):
        s = "s" + node.lower()
        el += [dict(name=f"Cox_{node}", kind="C", n=(node, s), v=m.Cox * share),
               dict(name=f"Rsi_{node}", kind="R", n=(s, "SUB"), v=m.Rsi / share),
               dict(name=f"Csi_{node}", kind="C", n=(s, "SUB"), v=m.Csi * share)]
    return el


# --------------------------------------------------------------------------- small-signal
def r_temp_factor(temp_c: float) -> float:
    """Series-resistance factor at temp_c from the kit's met5 TCR (tc1rm5, tc2rm5, tnom)."""
    tc1, tc2, tnom = kit_mod.met5_tc()
    dt = temp_c - tnom
    return 1 + tc1 * dt + tc2 * dt * dt


def z_diff(m: SpiralModel, f: float, ct_grounded: bool = False, temp_c: float | None = None) -> complex:
    """Impedance P1-P2 of the lumped network (SUB grounded; CT floating or grounded).
    temp_c scales the series resistors R1/R2 by the met5 TCR (None: as modelled)."""
    rf = 1.0 if temp_c is None else r_temp_factor(temp_c) / r_temp_factor(27.0)
    ground = {"SUB"} | ({"CT"} if ct_grounded else set())
    nodes = sorted({n for e in m.elements for n in e["n"]} - ground)
    idx = {n: i for i, n in enumerate(nodes)}
    w = 2 * math.pi * f
    y = np.zeros((len(nodes), len(nodes)), complex)
    for e in m.elements:
        if e["kind"] in "RC":
            scale = rf if e["name"] in ("R1", "R2") else 1.0
            _stamp(y, idx, e["n"], 1 / (e["v"] * scale) if e["kind"] == "R" else 1j * w * e["v"])
    _stamp_coupled(y, idx, m, w)
    i = np.zeros(len(nodes), complex)
    i[idx["P1"]], i[idx["P2"]] = 1, -1
    v = np.linalg.solve(y, i)
    return v[idx["P1"]] - v[idx["P2"]]


def _stamp(y, idx, nodes, adm):
    a, b = (idx.get(n) for n in nodes)
    for p, q, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if p is not None and q is not None:
            y[p, q] += s * adm


def _stamp_coupled(y, idx, m, w):
    mm = m.k * m.L_half
    yl = np.linalg.inv(1j * w * np.array([[m.L_half, mm], [mm, m.L_half]]))
    inc = np.zeros((len(idx), 2))
    for col, (a, b) in enumerate((("P1", "n1"), ("CT", "n2"))):
        for node, s in ((a, 1), (b, -1)):
            if node in idx:
                inc[idx[node], col] = s
    y += inc @ yl @ inc.T


def _fill_q(m: SpiralModel) -> None:
    z = z_diff(m, m.f0)
    m.Q, m.Rp = float(z.imag / z.real), float(abs(z) ** 2 / z.real)
    m.L_eff = float(z.imag / (2 * math.pi * m.f0))
    m.srf = self_resonance(m)


def self_resonance(m: SpiralModel, fmax: float = 100e9) -> float:
    fs = np.geomspace(1e8, fmax, 400)
    im = np.array([z_diff(m, f).imag for f in fs])
    hit = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
    return float(fs[hit[0] + 1]) if len(hit) else float("inf")


# --------------------------------------------------------------------------- SPICE
def eng(x: float) -> str:
    """Engineering notation with SPICE suffixes (no 'meg' ambiguity: uses 'meg')."""
    if x == 0:
        return "0"
    suffix = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "meg", 9: "g"}
    e = max(-15, min(9, int(math.floor(math.log10(abs(x)) / 3) * 3)))
    return f"{x / 10 ** e:.5g}{suffix[e]}"


def render_subckt(g: SpiralGeom, f0: float, name: str = CELL, **kw) -> str:
    import jinja2
    m = model(g, f0, **kw)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True,
                             undefined=jinja2.StrictUndefined)
    env.filters["eng"] = eng
    return env.get_template("spiral.spice.j2").render(name=name, g=asdict(g), m=m,
                                                     elements=m.elements, tc=kit_mod.met5_tc())


# --------------------------------------------------------------------------- GDS
def write_gds(g: SpiralGeom, path, cell: str = "spiral") -> Path:
    """Test helper: write polygons() with gdstk (the real GDS comes from Magic)."""
    import gdstk
    k, pol = kit(), polygons(g)
    lib = gdstk.Library("finetank", unit=1e-6, precision=1e-9)
    c = lib.new_cell(cell)
    for lay in ("met5", "met4", "via4", "rm5"):
        ly, dt = k.gds[lay]
        for r in pol[lay]:
            c.add(gdstk.rectangle((r[0], r[1]), (r[2], r[3]), layer=ly, datatype=dt))
    for name, (lay, r) in pol["ports"].items():
        c.add(gdstk.Label(name, ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2), layer=k.gds[lay][0],
                          texttype=5))
    lib.write_gds(str(path))
    return Path(path)


def _layer_polys(cell, ld):
    import gdstk
    polys = cell.get_polygons(layer=ld[0], datatype=ld[1])
    return gdstk.boolean(polys, [], "or", precision=1e-4)


def _cut(polys, box) -> list[tuple]:
    """Intervals (bbox) of the merged polygons inside a thin scan box."""
    import gdstk
    probe = gdstk.rectangle(box[:2], box[2:])
    out = [p.bounding_box() for p in gdstk.boolean(polys, [probe], "and", precision=1e-4)]
    return sorted(((a[0], a[1], b[0], b[1]) for a, b in out), key=lambda r: (r[0], r[1]))


def _merge_intervals(iv: list[tuple]) -> list[tuple]:
    out = []
    for lo, hi in sorted(iv):
        if out and lo <= out[-1][1] + 1e-6:
            out[-1] = (out[-1][0], max(out[-1][1], hi))
        else:
            out.append((lo, hi))
    return out


def _scan(polys, bb, axis: str, at: float) -> list[tuple]:
    e = 1e-3
    if axis == "x":   # horizontal line y=at -> x intervals
        cuts = _cut(polys, (bb[0] - 1, at - e, bb[2] + 1, at + e))
        return _merge_intervals([(r[0], r[2]) for r in cuts])
    cuts = _cut(polys, (at - e, bb[1] - 1, at + e, bb[3] + 1))
    return _merge_intervals([(r[1], r[3]) for r in cuts])


def _bbox(polys) -> tuple:
    pts = np.vstack([p.points for p in polys])
    return (*pts.min(axis=0), *pts.max(axis=0))


def _rings_from_scans(m5, bb) -> dict:
    outer = bb[2] - bb[0]
    ybot, cx = bb[3] - outer, (bb[0] + bb[2]) / 2
    xs = _scan(m5, bb, "x", ybot + outer / 2)
    left = [iv for iv in xs if iv[1] <= cx]
    right = sorted([iv for iv in xs if iv[0] >= cx], key=lambda iv: -iv[1])
    x_probe = (left[-1][1] + cx) / 2
    ys = _scan(m5, bb, "y", x_probe)
    bottom = [iv for iv in ys if iv[1] <= ybot + outer / 2]
    top = sorted([iv for iv in ys if iv[0] >= ybot + outer / 2], key=lambda iv: -iv[1])
    return {"left": left, "right": right, "bottom": bottom, "top": top, "outer": outer,
            "ybot": ybot, "cx": cx}


def _segments_from_rings(sc: dict) -> list[Seg]:
    segs = []
    for lf, rt, bt, tp in zip(sc["left"], sc["right"], sc["bottom"], sc["top"]):
        w = float(np.mean([iv[1] - iv[0] for iv in (lf, rt, bt, tp)]))
        c = [0.5 * (iv[0] + iv[1]) for iv in (lf, rt, bt, tp)]
        segs += ring_segments(c[0], c[1], c[2], c[3], w)
    return segs


def _crop(polys, window):
    """Polygons clipped to the window (x0, y0, x1, y1); None keeps all."""
    if window is None:
        return polys
    import gdstk
    box = gdstk.rectangle(window[:2], window[2:])
    return gdstk.boolean(polys, box, "and") if polys else []


class ReadbackError(ValueError):
    """A GDS the read-back cannot read a spiral from (the file, the cell and the layer named)."""


def _centre_in(v, q) -> bool:
    (x0, y0), (x1, y1) = v.bounding_box()
    return q.contain(((x0 + x1) / 2, (y0 + y1) / 2))


def _at(q) -> str:
    """A polygon named by its bounding box (um)."""
    (x0, y0), (x1, y1) = q.bounding_box()
    return f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"


EDGE = 1e-3     # um: a cropped polygon whose box is this close to the window's side reaches it


def reaches_edge(q, window) -> bool:
    """q (cropped to the window) reaches a side of the window: it runs on outside the read-back's
    view. Without a window nothing does."""
    if window is None:
        return False
    (x0, y0), (x1, y1) = q.bounding_box()
    return (x0 <= window[0] + EDGE or y0 <= window[1] + EDGE or x1 >= window[2] - EDGE
            or y1 >= window[3] - EDGE)


def landings(q, vias: list, m5: list) -> dict:
    """The via4 cuts whose centre lies in met4 piece q, grouped by the met5 piece (index in m5)
    the cut's centre lies in: the met5 pieces q joins. A cut under no met5 joins nothing."""
    out = {}
    for v in (v for v in vias if _centre_in(v, q)):
        for j, p in enumerate(m5):
            if _centre_in(v, p):
                out.setdefault(j, []).append(v)
                break
    return out


def classify_met4(where: str, m4: list, vias: list, m5: list, window=None) -> tuple[list, list]:
    """(underpasses, leads), each a list of (met4 piece, landings). An underpass joins exactly two
    met5 pieces (via4 landing on met5 at both of its ends); a lead lands on one met5 piece and
    reaches the window's side (its other end lies outside the read-back's view: the tile's centre
    tap runs out on met4). Any other met4 piece is a ReadbackError naming `where` and the piece:
    no via4 in it, via4 on no met5, one met5 piece joined without reaching the window's side (an
    underpass open at one end), or more than two met5 pieces joined (turns shorted)."""
    unders, leads = [], []
    for q in m4:
        if not any(_centre_in(v, q) for v in vias):
            raise ReadbackError(f"{where}: the met4 piece at {_at(q)} holds no via4 (an underpass joined to nothing)")
        land = landings(q, vias, m5)
        if len(land) == 2:
            unders.append((q, land))
        elif len(land) == 1 and reaches_edge(q, window):
            leads.append((q, land))
        elif len(land) == 1:
            raise ReadbackError(f"{where}: the met4 piece at {_at(q)} joins one met5 piece only (its via4 land on "
                                f"the met5 piece at {_at(m5[next(iter(land))])}): an underpass open at one end")
        elif not land:
            raise ReadbackError(f"{where}: the met4 piece at {_at(q)} has via4 on no met5 (joined to nothing)")
        else:
            raise ReadbackError(f"{where}: the met4 piece at {_at(q)} joins {len(land)} met5 pieces "
                                f"(an underpass joins two; turns shorted)")
    return unders, leads


def check_joined(where: str, m5: list, unders: list) -> None:
    """The underpasses join the met5 pieces into one path without a loop (a tree: each underpass
    joins two pieces not yet joined, and every piece is joined at the end). A loop shorts turns; a
    piece left apart is an open spiral (an underpass missing whole). ReadbackError naming the pieces."""
    group = list(range(len(m5)))

    def root(i):
        while group[i] != i:
            i = group[i]
        return i

    for q, land in unders:
        a, b = (root(j) for j in land)
        if a == b:
            raise ReadbackError(f"{where}: the met4 underpass at {_at(q)} joins two met5 pieces already joined "
                                f"(a loop: turns shorted)")
        group[a] = b
    apart = [j for j in range(len(m5)) if root(j) != root(0)]
    if apart:
        raise ReadbackError(f"{where}: the met5 piece at {_at(m5[apart[0]])} is not joined to the piece at "
                            f"{_at(m5[0])} by any met4 underpass (an open spiral)")


def check_layers(where: str, turns: int, m4: list, vias: list, m5: list, window=None) -> tuple[list, list]:
    """A spiral of more than one turn crosses its rings on met4: no met4 (with turns > 1) is a
    ReadbackError naming `where` (the file and cell) and the layer; each met4 piece must be an
    underpass joining two met5 pieces or a lead out of the window (classify_met4), and the
    underpasses must join every met5 piece into one path (check_joined). Without these the
    read-back R misses the underpasses and their vias and L is read from met5 alone, inside the
    tolerances; an underpass open at one end read back at Rdc -1.3 % and passed.
    Returns (underpasses, leads)."""
    if turns > 1 and not m4:
        raise ReadbackError(f"{where}: no met4 polygon (a {turns}-turn spiral crosses its rings on met4)")
    unders, leads = classify_met4(where, m4, vias, m5, window)
    check_joined(where, m5, unders)
    return unders, leads


def readback(gds_path, cell=None, met5=None, via4=None, met4=None, window=None) -> dict:
    """Reconstruct the spiral from a GDS (no generator parameters) and recompute L and Rdc.

    Turns, width and spacing come from a horizontal scan through the middle of the met5
    bounding box; the top/bottom bands from a vertical scan between the innermost ring and
    the centre line.  L: Greenhouse sum over the four sides of every ring (clockwise current
    in all rings).  Rdc: met5 squares (area/width^2) + the underpasses' met4 squares + each
    underpass's two via4 landings (the cuts of a landing in parallel) in series; a met4 lead
    out of the window (the centre tap's) is no part of the P1-P2 path and is not counted.
    """
    import gdstk
    k = kit()
    met5, via4, met4 = met5 or k.gds["met5"], via4 or k.gds["via4"], met4 or k.gds["met4"]
    lib = gdstk.read_gds(str(gds_path))
    cells = [c for c in lib.cells if c.name == cell] if cell else lib.top_level()[:1]
    if not cells:
        raise ReadbackError(f"{gds_path}: no cell {cell!r}" if cell else f"{gds_path}: no top cell")
    top = cells[0]
    where = f"{gds_path} cell {top.name}" + (f" window {tuple(round(x, 3) for x in window)}" if window else "")
    m5, m4 = _crop(_layer_polys(top, met5), window), _crop(_layer_polys(top, met4), window)
    vias = top.get_polygons(layer=via4[0], datatype=via4[1])
    if window is not None:
        vias = [v for v in vias if window[0] <= v.bounding_box()[0][0] and v.bounding_box()[1][0] <= window[2]
                and window[1] <= v.bounding_box()[0][1] and v.bounding_box()[1][1] <= window[3]]
    if not m5:
        raise ReadbackError(f"{where}: no met5 polygon")
    sc = _rings_from_scans(m5, _bbox(m5))
    if not sc["left"]:
        raise ReadbackError(f"{where}: no met5 ring on the scan through the middle")
    unders, leads = check_layers(where, len(sc["left"]), m4, vias, m5, window)
    return _readback_numbers(sc, m5, unders, len(leads), k)


def _readback_numbers(sc, m5, unders, n_lead, k) -> dict:
    widths = [iv[1] - iv[0] for iv in sc["left"]]
    gaps = [b[0] - a[1] for a, b in zip(sc["left"], sc["left"][1:])]
    w = float(np.median(widths))
    a5 = sum(p.area() for p in m5)
    a4 = sum(q.area() for q, _ in unders)
    lands = [cuts for _, land in unders for cuts in land.values()]
    r_vias = sum(k.r_via4 / len(cuts) for cuts in lands)
    segs = _segments_from_rings(sc)
    return {"turns": len(sc["left"]), "turns_consistent": len({len(sc[s]) for s in
                                                               ("left", "right", "top", "bottom")}) == 1,
            "width": round(w, 3), "spacing": round(float(np.median(gaps)), 3) if gaps else None,
            "outer": round(float(sc["outer"]), 3), "track_length_um": a5 / w,
            "ring_length_um": sum(s.b - s.a for s in segs),
            "n_xover": len(unders), "n_via4": sum(len(c) for c in lands), "n_lead": n_lead,
            "L": greenhouse(segs, k.height_um["met5"][1]),
            "Rdc": k.rsh["met5"] * a5 / w ** 2 + k.rsh["met4"] * a4 / w ** 2 + r_vias}


GEOM_TOL = 0.01          # um: the drawn turns, width, spacing and outer size match the sizing's within this
RB_KEYS = ("L", "Rdc", "turns", "width", "spacing", "outer", "turns_consistent")


_num = finite_number            # a finite real number (a bool, None, a string or NaN is none)


def rel_ok(a, b, tol: float) -> bool:
    """|a - b| <= tol |b|, both finite numbers; anything else (NaN, None) fails."""
    return _num(a) and _num(b) and abs(a - b) <= tol * abs(b)


def geom_ok(a, b) -> bool:
    """|a - b| < GEOM_TOL (um, or turns), both finite numbers; None (no spacing read) fails."""
    return _num(a) and _num(b) and abs(a - b) < GEOM_TOL


def _err(a, b) -> float:
    return (a - b) / b if _num(a) and _num(b) and b else float("nan")


def compare(rb: dict, m: SpiralModel, tol_L: float = 0.10, tol_R: float = 0.10,
            geom: SpiralGeom | None = None) -> dict:
    """Read-back vs model: L (Greenhouse on drawn) vs L_diff (formula), Rdc vs Rdc;
    with `geom`, also turns/width/spacing/outer must match (GEOM_TOL, 0.01 um). A read-back
    without one of RB_KEYS is a KeyError naming it; a value that is no finite number fails its row."""
    lack = [k for k in RB_KEYS if k not in rb]
    if lack:
        raise KeyError(f"spiral read-back: no {', '.join(lack)} (it holds {', '.join(rb)})")
    rows = [("L_nH", rb["L"], m.L_diff, tol_L, 1e9), ("Rdc_ohm", rb["Rdc"], m.Rdc, tol_R, 1.0)]
    out = [dict(name=n, readback=a * s if _num(a) else a, model=b * s if _num(b) else b, err=_err(a, b),
                ok=rel_ok(a, b, t)) for n, a, b, t, s in rows]
    if geom is not None:
        for n in ("turns", "width", "spacing", "outer"):
            a, b = rb[n], getattr(geom, n)
            out.append(dict(name=n, readback=a, model=b, err=_err(a, b), ok=geom_ok(a, b)))
    out.append(dict(name="turns_consistent", readback=rb["turns_consistent"], model=True,
                    err=0.0, ok=rb["turns_consistent"] is True))
    return {"pass": all(r["ok"] for r in out), "rows": out}


def format_table(res: dict) -> str:
    lines = [f"{'quantity':18s} {'readback':>12s} {'model':>12s} {'err':>8s}  ok"]
    for r in res["rows"]:
        a, b = r["readback"], r["model"]
        fa = f"{a:12.4g}" if isinstance(a, float) else f"{str(a):>12s}"
        fb = f"{b:12.4g}" if isinstance(b, float) else f"{str(b):>12s}"
        lines.append(f"{r['name']:18s} {fa} {fb} {r['err']:8.2%}  {'PASS' if r['ok'] else 'FAIL'}")
    lines.append("RESULT: " + ("PASS" if res["pass"] else "FAIL"))
    return "\n".join(lines)


# --------------------------------------------------------------------------- design point
def default_geom() -> SpiralGeom:
    """The design used by fine-tank (see candidates() for the alternatives)."""
    return SpiralGeom(turns=3, width=10.0, spacing=2.0, outer=190.0)


def candidates() -> list[SpiralGeom]:
    """Design alternatives, all in the 2.0-2.6 nH window (see the `candidates` CLI)."""
    return [default_geom(),
            SpiralGeom(turns=3, width=8.0, spacing=2.0, outer=170.0),
            SpiralGeom(turns=3, width=12.0, spacing=2.0, outer=200.0),
            SpiralGeom(turns=3, width=14.0, spacing=2.0, outer=210.0),
            SpiralGeom(turns=3, width=16.0, spacing=2.0, outer=220.0),
            SpiralGeom(turns=2, width=12.0, spacing=2.0, outer=260.0),
            SpiralGeom(turns=4, width=8.0, spacing=2.0, outer=140.0)]


def load_geom_yaml(path) -> SpiralGeom:
    import yaml
    data = yaml.safe_load(Path(path).read_text())
    data = data.get("spiral", data)
    return SpiralGeom(**data)


def _cli_readback(args) -> int:
    g = load_geom_yaml(args.geom_yaml) if args.geom_yaml else default_geom()
    m = model(g, args.f0)
    rb = readback(args.gds, cell=args.cell)
    res = compare(rb, m, args.tol_l, args.tol_r, geom=g)
    print(format_table(res))
    return 0 if res["pass"] else 1


def _cli_candidates(args) -> int:
    print(f"{'outer':>6s} {'N':>2s} {'w':>5s} {'s':>4s} {'L_nH':>6s} {'Lcs_nH':>6s} {'Rdc':>6s} "
          f"{'Rs@f0':>6s} {'Q':>5s} {'Rp':>7s} {'SRF_GHz':>7s} footprint")
    for g in candidates():
        m = model(g, args.f0)
        fp = footprint(g)
        print(f"{g.outer:6.0f} {g.turns:2d} {g.width:5.1f} {g.spacing:4.1f} {m.L_diff*1e9:6.3f} "
              f"{m.L_current_sheet*1e9:6.3f} {m.Rdc:6.3f} {m.Rs:6.3f} {m.Q:5.1f} {m.Rp:7.1f} "
              f"{m.srf/1e9:7.1f} {fp[2]-fp[0]:.0f}x{fp[3]-fp[1]:.0f}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m finetank.spiral")
    sub = ap.add_subparsers(dest="cmd", required=True)
    rb = sub.add_parser("readback", help="recompute L/R from a GDS and compare with the model")
    rb.add_argument("gds")
    rb.add_argument("--geom-yaml", help="YAML with SpiralGeom fields (or a 'spiral:' key)")
    rb.add_argument("--cell")
    rb.add_argument("--f0", type=float, required=True)
    rb.add_argument("--tol-l", type=float, default=0.10)
    rb.add_argument("--tol-r", type=float, default=0.10)
    rb.set_defaults(func=_cli_readback)
    ca = sub.add_parser("candidates", help="print the candidate table")
    ca.add_argument("--f0", type=float, required=True)
    ca.set_defaults(func=_cli_candidates)
    args = ap.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
