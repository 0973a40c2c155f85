"""The DCO's bias cell: constant-gm reference (MBP1/MBP2 pfet mirror, MBN2 + RS), its start-up
(MSU1..3) and the tail-gate filter (RF + MOS capacitor MCF), drawn as one block for the right
column of the tile (blocks/dco/templates/dco.spice.j2 is its netlist; sizes from the sizing dict).

Floorplan (bottom-up, all offsets from the cell's lower-left corner):
  - a VSS rail: p-tap strip (psd + li + licon) under a met1 rail with mcon along it; vertical p-tap
    fingers from it between the nfets / resistors (every nfet within a few um of a tap);
  - the n band: RS | MBN2 (one k-finger gencell) | RF | MCF | MSU2 | MSU3, diffusions on one line;
  - a channel of two met2 tracks (pg, su);
  - the p row: MBP1 / MBP2 as four gencells of p_m / 2 fingers each, ABBA, wells abutted (each its
    own nwell and n-tap ring, tied to VDD), then MSU1 (its own ring).
Ports: nbias (met2 riser at the left edge), ngate (met2 under RF), VSS (met2 stub off the rail) on
the bottom edge; VDD a met3 rect 1 um inside the right edge. No met4 / met5; every met3 >= 1 um
inside the bbox.
"""
from __future__ import annotations

from finetank import tech
from finetank.layout.canvas import Canvas
from . import netlist

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

TRACK_W = 0.3          # met2 track / riser width, um
Y_RAIL = 1.0           # VSS rail (tap strip + met1) centre, um
RAIL_W = 0.5
Y_NDIFF = 3.0          # diffusion bottom of MBN2 and MCF
Y_PG, Y_SU = 12.2, 13.0   # channel tracks
Y_PROW = 14.0          # p row bbox bottom
TAP_W = 0.5            # tap finger li width
EDGE = 1.0             # met3 keep-in from the bbox edges (the tile's met4 trunks run outside)


def _pp(w, l, nf, guard, topc, botc):
    return {"w": w, "l": l, "nf": nf, "guard": guard, "topc": topc, "botc": botc}


def variants(sizing: dict) -> dict:
    """name -> (device, params) of the gencells the cell draws (merged into draw()'s probe)."""
    b, f = sizing["bias"], sizing["filter"]
    if b["p_m"] % 2:
        raise ValueError(f"bias.p_m = {b['p_m']}: the ABBA row draws each pfet as two gencells (even p_m)")
    return {
        "bias_p": (PFET, _pp(b["p_w"], b["p_l"], b["p_m"] // 2, 1, 0, 1)),
        "bias_n2": (NFET, _pp(b["n2_w"], b["n2_l"], b["k"], 0, 0, 1)),
        "bias_su1": (PFET, _pp(b["su_p_w"], b["su_p_l"], 1, 1, 0, 1)),
        "bias_su2": (NFET, _pp(b["su_n_w"], b["su_n_l"], 1, 0, 1, 0)),
        "bias_su3": (NFET, _pp(b["su_k_w"], b["su_k_l"], 1, 0, 1, 0)),
        "bias_cf": (NFET, _pp(f["c_w"], f["c_l"], f["c_m"], 0, 1, 0)),
        "bias_rs": (netlist.xhigh_device(b["rs_w"]), {"l": b["rs_l"], "guard": 0}),
        "bias_rf": (netlist.xhigh_device(f["r_w"]), {"l": f["r_l"], "guard": 0}),
    }


def _bb(rects):
    return [min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects)]


class _Dev:
    """A placed gencell: its met1 S/D stripes (left to right), gate pads and diffusion, absolute."""

    def __init__(self, cv, name, dv, geo, x, y):
        cv.inst(dv[0], name, dv[1], x, y, geo)
        self.x, self.y, self.geo = x, y, geo
        m1 = [self._t(r) for r in geo["layers"]["m1"]]
        self.stripes = sorted([r for r in m1 if r[2] - r[0] < 0.235], key=lambda r: r[0])
        self.pads = sorted([r for r in m1 if r[2] - r[0] >= 0.235], key=lambda r: r[0])
        self.diff = self._t(_bb(geo["layers"]["diff"])) if "diff" in geo["layers"] else None
        self.bbox = self._t(geo["bbox"])
        self.li = [self._t(r) for r in geo["layers"].get("li", [])]

    def _t(self, r):
        return (self.x + r[0], self.y + r[1], self.x + r[2], self.y + r[3])


def _cx(r):
    return (r[0] + r[2]) / 2


def _cy(r):
    return (r[1] + r[3]) / 2


def _v1(cv, x, y):
    """via1 on a 0.23 um met1 stripe (met1 enclosure along the stripe), met2 pad over it."""
    vs = tech.via_size("m1", "m2")
    cv.paint("v1", (x - vs / 2, y - vs / 2, x + vs / 2, y + vs / 2))
    cv.paint("m1", (x - vs / 2, y - vs / 2 - 0.07, x + vs / 2, y + vs / 2 + 0.07))
    cv.paint("m2", (x - vs / 2 - 0.03, y - vs / 2, x + vs / 2 + 0.03, y + vs / 2))


def _v2(cv, x, y):
    """via2 from a met2 line up to met3 (met3.4 enclosure), met2 pad."""
    vs = tech.via_size("m2", "m3")
    m3 = max(tech.rules()["m3_w"], vs + 0.13) / 2
    cv.paint("m2", (x - vs / 2 - 0.06, y - vs / 2 - 0.06, x + vs / 2 + 0.06, y + vs / 2 + 0.06))
    cv.paint("m3", (x - m3, y - m3, x + m3, y + m3))
    cv.paint("v2", (x - vs / 2, y - vs / 2, x + vs / 2, y + vs / 2))


def _mcon(cv, x, y):
    """li -> met1 contact on a 0.17 um li line (ring side, tap)."""
    c = tech.rules()["mcon_w"] / 2
    cv.paint("mcon", (x - c, y - c, x + c, y + c))
    cv.paint("m1", (x - c - 0.03, y - c - 0.06, x + c + 0.03, y + c + 0.06))


def _tap_finger(cv, x, y0, y1):
    """Vertical p+ tap (psd + li + licon) from the rail up, x centre; its li joins the rail's li."""
    h = TAP_W / 2
    cv.paint("psd", (x - h - 0.12, y0, x + h + 0.12, y1 + 0.12))
    cv.paint("li", (x - h, y0, x + h, y1))
    c = 0.105
    cv.paint("psc", (x - c, y0 + 0.8, x + c, y1 - 0.4))


def draw_bias(cv: Canvas, G: dict, var: dict, sizing: dict, x0: float, y0: float) -> dict:
    """Draw the bias cell with its bbox lower-left at (x0, y0). Returns {"bbox", "ports"}:
    ports net -> (layer, rect), absolute."""
    S = tech.snap
    ports = {}
    X = lambda v: S(x0 + v)     # noqa: E731
    Y = lambda v: S(y0 + v)     # noqa: E731

    # ------------------------------------------------------------------ n band
    g_rs, g_n2, g_rf, g_cf = G["bias_rs"], G["bias_n2"], G["bias_rf"], G["bias_cf"]
    g_s2, g_s3 = G["bias_su2"], G["bias_su3"]
    x_nb = X(0.5)                                   # nbias riser (met2) at the left edge
    # RS: its top terminal (ns) level with MBN2's ns track, bottom terminal dropped to the rail
    rs_m1 = sorted(g_rs["layers"]["m1"], key=lambda r: r[1])
    x_rs = X(1.0) - g_rs["bbox"][0]
    n2_diff = _bb(g_n2["layers"]["diff"])
    n2_h = n2_diff[3] - n2_diff[1]
    y_ns = Y(Y_NDIFF + n2_h - 1.5)                   # ns track over MBN2's stripes
    y_rs = S(y_ns - _cy(rs_m1[-1]))
    rs = _Dev(cv, "XRS", var["bias_rs"], g_rs, x_rs, y_rs)
    x_t1 = S(rs.bbox[2] + 0.75)
    # MBN2: k fingers in one gencell, gate pads at the bottom
    x_n2 = S(x_t1 + TAP_W / 2 + 0.12 + 0.5 - n2_diff[0])
    n2 = _Dev(cv, "MBN2", var["bias_n2"], g_n2, x_n2, Y(Y_NDIFF) - n2_diff[1])
    x_t2 = S(n2.diff[2] + 0.5 + 0.12 + TAP_W / 2)
    # RF: bottom terminal (nbias) on MBN2's gate bus line, top terminal (ngate)
    rf_m1 = sorted(g_rf["layers"]["m1"], key=lambda r: r[1])
    y_gb = _cy(n2.pads[0])                           # MBN2 gate bus centre
    x_rf = S(x_t2 + TAP_W / 2 + 0.12 + 0.6 - g_rf["bbox"][0])
    y_rf = S(y_gb + 0.3 - _cy(rf_m1[0]))
    rf = _Dev(cv, "XRF", var["bias_rf"], g_rf, x_rf, y_rf)
    # MCF: diffusion bottom on the n line, gate pad on top (ngate)
    cf_diff = _bb(g_cf["layers"]["diff"])
    x_cf = S(rf.bbox[2] + 0.6 - g_cf["bbox"][0])
    cf = _Dev(cv, "MCF", var["bias_cf"], g_cf, x_cf, Y(Y_NDIFF) - cf_diff[1])
    y_ng = _cy(cf.pads[0])                           # ngate gate line (met1) y
    x_t3 = S(cf.diff[2] + 0.5 + 0.12 + TAP_W / 2)
    # MSU2 (su, ngate, VSS), MSU3 (pg, su, VSS): gate pads level with MCF's
    s2_pad = [r for r in g_s2["layers"]["m1"] if r[2] - r[0] >= 0.235][0]
    s2_diff = _bb(g_s2["layers"]["diff"])
    x_s2 = S(x_t3 + TAP_W / 2 + 0.12 + 0.5 - s2_diff[0])
    s2 = _Dev(cv, "MSU2", var["bias_su2"], g_s2, x_s2, S(y_ng - _cy(s2_pad)))
    s3_pad = [r for r in g_s3["layers"]["m1"] if r[2] - r[0] >= 0.235][0]
    s3_diff = _bb(g_s3["layers"]["diff"])
    x_s3 = S(s2.bbox[2] + 1.2 - g_s3["bbox"][0])
    s3 = _Dev(cv, "MSU3", var["bias_su3"], g_s3, x_s3, S(y_ng - _cy(s3_pad)))
    x_t4 = S(s3.diff[2] + 0.5 + 0.12 + TAP_W / 2)
    n_top = max(n2.diff[3], cf.diff[3], s2.diff[3], s3.diff[3], rs.bbox[3], rf.bbox[3])
    if n_top + 0.6 > Y(Y_PG) - TRACK_W / 2:
        raise ValueError(f"bias: n band top {n_top - y0:.2f} um runs into the channel")

    # ------------------------------------------------------------------ p row
    g_p, g_s1 = G["bias_p"], G["bias_su1"]
    pw = g_p["bbox"][2] - g_p["bbox"][0]
    y_p = Y(Y_PROW) - g_p["bbox"][1]
    xp0 = X(1.5) - g_p["bbox"][0]
    order = ["A", "B", "B", "A"]
    pdev = []
    for i, c in enumerate(order):
        nm = "MBP1" if c == "A" else "MBP2"
        pdev.append((c, _Dev(cv, f"{nm}_{i}", var["bias_p"], g_p, S(xp0 + i * pw), y_p)))
    p_last = pdev[-1][1]
    st = pdev[0][1].stripes
    sy0, sy1 = st[0][1], st[0][3]
    y_ppg, y_pnb, y_pvdd = S(sy0 + 0.5), S(sy0 + 1.3), S(sy1 - 0.8)
    # MSU1 right of the row (its own well and ring, well spacing kept)
    x_s1 = S(p_last.bbox[2] + 1.4 - g_s1["bbox"][0])
    y_s1 = S(y_pnb + 0.2 - _cy(sorted(g_s1["layers"]["m1"], key=lambda r: r[2] - r[0])[0]))
    s1 = _Dev(cv, "MSU1", var["bias_su1"], g_s1, x_s1, y_s1)
    x_su_r = S(s1.bbox[2] + 0.4)                     # su riser (met2) right of MSU1
    x_vdd = S(x_su_r + 0.5 + 0.4)                    # VDD port: met3 column centre (0.8 wide)
    W = S(x_vdd + 0.4 + EDGE - x0)
    H = S(max(p_last.bbox[3], s1.bbox[3]) - y0)

    # ------------------------------------------------------------------ VSS: rail, taps
    x_rail1 = S(_cx(s1.pads[0]) + 1.0)
    cv.paint("psd", (X(0.9), Y(Y_RAIL) - RAIL_W / 2 - 0.12, x_rail1, Y(Y_RAIL) + RAIL_W / 2 + 0.12))
    cv.paint("li", (X(1.0), Y(Y_RAIL) - RAIL_W / 2, x_rail1 - 0.1, Y(Y_RAIL) + RAIL_W / 2))
    cv.paint("psc", (X(1.4), Y(Y_RAIL) - 0.105, x_rail1 - 0.5, Y(Y_RAIL) + 0.105))
    cv.paint("mcon", (X(1.4), Y(Y_RAIL) - 0.085, x_rail1 - 0.5, Y(Y_RAIL) + 0.085))
    cv.hwire("m1", X(1.0), x_rail1 - 0.1, Y(Y_RAIL), RAIL_W)
    yr1 = Y(Y_RAIL) + RAIL_W / 2
    t_top = Y(Y_NDIFF) + n2_h
    for xt in (x_t1, x_t2, x_t3, x_t4):
        _tap_finger(cv, xt, Y(Y_RAIL) - RAIL_W / 2, t_top)

    def to_rail(r):
        """met1 from a stripe / terminal straight down onto the rail."""
        cv.paint("m1", (r[0], yr1 - 0.1, r[2], r[1] + 0.1))

    # ------------------------------------------------------------------ n band routing
    # RS: bottom terminal -> rail; top terminal = ns
    rs_t = sorted([r for r in rs.stripes + rs.pads], key=lambda r: r[1])
    to_rail(rs_t[0])
    # MBN2: even stripes ns (met2 track over the row, out to RS), odd stripes pg (met1 up to the
    # channel); gate bus (bottom) = nbias, on to RF's bottom terminal and to the nbias riser
    ns_x = [_cx(r) for r in n2.stripes[0::2]]
    pg_x = [_cx(r) for r in n2.stripes[1::2]]
    cv.hwire("m2", _cx(rs_t[-1]) - 0.25, max(ns_x) + 0.25, y_ns, TRACK_W)
    for xc in ns_x:
        _v1(cv, xc, y_ns)
    cv.via(_cx(rs_t[-1]), y_ns, "m1", "m2")
    for r in n2.stripes[1::2]:
        cv.paint("m1", (r[0], r[3] - 0.1, r[2], Y(Y_PG)))
        _v1(cv, _cx(r), Y(Y_PG))
    pb = n2.pads
    rf_t = sorted(rf.stripes + rf.pads, key=lambda r: r[1])
    cv.paint("m1", (pb[0][0], pb[0][1], _cx(rf_t[0]), pb[0][3]))
    # (the via sits below the bus: a via pad on it would crowd the first stripe)
    x_gv, y_gv = S(pb[0][0] + 0.25), S(y_gb - 0.45)
    cv.paint("m1", (x_gv - 0.25, y_gv, x_gv + 0.25, y_gb))
    cv.via(x_gv, y_gv, "m1", "m2")
    cv.hwire("m2", x_nb - TRACK_W / 2, x_gv, y_gv, TRACK_W)
    # RF top terminal = ngate: met1 over to MCF's gate pad and on to MSU2's; met2 down to the port
    cv.paint("m1", (_cx(rf_t[1]) - 0.3, rf_t[1][3] - 0.2, _cx(rf_t[1]) + 0.3, cf.pads[0][3]))
    cv.paint("m1", (_cx(rf_t[1]) - 0.3, cf.pads[0][1], s2.pads[0][2], cf.pads[0][3]))
    x_ng = S(_cx(rf_t[1]))
    y_ngv = S(_cy(rf_t[1]))
    cv.via(x_ng, y_ngv, "m1", "m2")
    cv.vwire("m2", x_ng, Y(0.0), y_ngv, TRACK_W)
    ports["ngate"] = ("m2", (x_ng - TRACK_W / 2, Y(0.0), x_ng + TRACK_W / 2, Y(0.5)))
    # MCF: both S/D stripes to the rail
    for r in cf.stripes:
        to_rail(r)
    # MSU2: left stripe VSS, right stripe su (via stack up to met3, met3 up to the su track)
    to_rail(s2.stripes[0])
    xs2 = _cx(s2.stripes[1])
    ys2 = _cy(s2.stripes[1])
    _v1(cv, xs2, ys2)
    _v2(cv, xs2, ys2)
    cv.vwire("m3", xs2, ys2, Y(Y_SU), 0.4)
    _v2(cv, xs2, Y(Y_SU))
    # MSU3: left stripe VSS, right stripe pg (met2 up to the pg track), gate (su) met1 up
    to_rail(s3.stripes[0])
    xs3 = _cx(s3.stripes[1])
    ys3 = _cy(s3.stripes[1])
    _v1(cv, xs3, ys3)
    cv.vwire("m2", xs3, ys3, Y(Y_PG), TRACK_W)
    gp3 = s3.pads[0]
    cv.paint("m1", (_cx(gp3) - 0.115, gp3[1], _cx(gp3) + 0.115, Y(Y_SU) + 0.22))
    _v1(cv, _cx(gp3), Y(Y_SU))
    # channel tracks
    cv.hwire("m2", min(pg_x) - 0.2, xs3 + TRACK_W / 2, Y(Y_PG), TRACK_W)
    cv.hwire("m2", xs2 - 0.25, x_su_r + TRACK_W / 2, Y(Y_SU), TRACK_W)

    # ------------------------------------------------------------------ p row routing
    vdd_x, pg_sx, nb_sx = [], [], []
    for c, d in pdev:
        for j, r in enumerate(d.stripes):
            if j % 2 == 0:
                vdd_x.append(_cx(r))
                _v1(cv, _cx(r), y_pvdd)
            elif c == "A":
                pg_sx.append(_cx(r))
                _v1(cv, _cx(r), y_ppg)
            else:
                nb_sx.append(_cx(r))
                _v1(cv, _cx(r), y_pnb)
        # gate bus over the finger pads (pg)
        cv.paint("m1", (d.pads[0][0], d.pads[0][1], d.pads[-1][2], d.pads[0][3]))
        # n-tap ring tied to VDD where its sides cross the VDD track
        ring = [r for r in d.li if r[3] - r[1] > 2.0 and r[2] - r[0] < 0.2 and (r[0] < d.diff[0] or r[2] > d.diff[2])]
        for r in ring:
            _mcon(cv, _cx(r), y_pvdd)
            _v1(cv, _cx(r), y_pvdd)
    # gate buses of neighbouring cells joined across the wells (met1 under the ring li)
    cv.paint("m1", (pdev[0][1].pads[0][0], pdev[0][1].pads[0][1], p_last.pads[-1][2], pdev[0][1].pads[0][3]))
    y_pgb = _cy(pdev[0][1].pads[0])
    # diode: gate bus -> row pg track and the channel pg track (met2 link between two pads)
    links = []
    for c, d in pdev[:1]:     # one link, at the left (the su track runs at the right)
        if c == "A":
            xl = S(_cx(d.pads[0]))
            links.append(xl)
            cv.paint("v1", (xl - 0.15, y_pgb - 0.15, xl + 0.15, y_pgb + 0.15))
            cv.paint("m1", (xl - 0.22, y_pgb - 0.15, xl + 0.22, y_pgb + 0.15))
            cv.vwire("m2", xl, Y(Y_PG) - TRACK_W / 2, y_ppg + TRACK_W / 2, TRACK_W)
    cv.hwire("m2", min(pg_sx + links) - 0.25, max(pg_sx + links) + 0.25, y_ppg, TRACK_W)
    cv.hwire("m2", links[0] - TRACK_W / 2, min(pg_x), Y(Y_PG), TRACK_W)
    # nbias: row track out to the riser at the left edge, riser down to the port
    cv.hwire("m2", x_nb - TRACK_W / 2, max(nb_sx) + 0.25, y_pnb, TRACK_W)
    cv.vwire("m2", x_nb, Y(0.0), y_pnb + TRACK_W / 2, TRACK_W)
    ports["nbias"] = ("m2", (x_nb - TRACK_W / 2, Y(0.0), x_nb + TRACK_W / 2, Y(0.5)))
    # VDD track out to MSU1's source and the VDD port
    cv.hwire("m2", min(vdd_x) - 0.25, x_vdd + 0.25, y_pvdd, TRACK_W)
    l1, r1 = s1.stripes[0], s1.stripes[1]
    cv.paint("m1", (l1[0], l1[1], l1[2], y_pvdd + 0.22))
    _v1(cv, _cx(l1), y_pvdd)
    ring_top = max((r for r in s1.li if r[2] - r[0] > 2.0), key=lambda r: r[1])
    _mcon(cv, _cx(l1) + 0.9, _cy(ring_top))
    cv.paint("m1", (l1[0], _cy(ring_top) - 0.145, _cx(l1) + 1.045, _cy(ring_top) + 0.145))
    # MSU1: drain (right stripe) = su, met2 out to the su riser and down to the channel
    _v1(cv, _cx(r1), _cy(r1))
    cv.hwire("m2", _cx(r1) - 0.15, x_su_r + TRACK_W / 2, _cy(r1), TRACK_W)
    cv.vwire("m2", x_su_r, Y(Y_SU) - TRACK_W / 2, _cy(r1) + TRACK_W / 2, TRACK_W)
    # MSU1 gate (pad at the bottom) = VSS: met1 straight down onto the rail
    gp1 = s1.pads[0]
    cv.paint("m1", (_cx(gp1) - 0.2, yr1 - 0.1, _cx(gp1) + 0.2, gp1[3]))
    # VDD port: met3 column on the right edge, EDGE inside it
    _v2(cv, x_vdd, y_pvdd)
    y_v0, y_v1 = S(y_pvdd - 1.0), min(S(y_pvdd + 1.0), Y(H - EDGE))
    cv.paint("m3", (x_vdd - 0.4, y_v0, x_vdd + 0.4, y_v1))
    ports["VDD"] = ("m3", (x_vdd - 0.4, y_v0, x_vdd + 0.4, y_v1))
    # VSS port: met2 stub off the rail, right half of the bottom edge
    x_vs = S(x0 + W / 2 + 10.0)
    cv.via(x_vs, Y(Y_RAIL), "m1", "m2")
    cv.paint("m2", (x_vs - 0.4, Y(0.0), x_vs + 0.4, Y(Y_RAIL) + 0.25))
    ports["VSS"] = ("m2", (x_vs - 0.4, Y(0.0), x_vs + 0.4, Y(0.5)))
    bbox = (S(x0), S(y0), S(x0 + W), S(y0 + H))
    cv.notes["bias"] = {"bbox": list(bbox)}
    return {"bbox": bbox, "ports": ports}
