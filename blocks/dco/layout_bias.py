"""The DCO's bias cell: constant-gm reference core (MBP1/MBP2 pfet mirror, MBN1 diode, MBN2 + RS),
the tail mirror's own branch (MBP3 -> the bias port, MREF sits beside the tail), the start-up
(MSU1..3) and the tail-gate filter (RF + MOS capacitor MCF), drawn as one block for the right column
of the tile (blocks/dco/templates/dco.spice.j2 is its netlist; sizes from the sizing dict).

Floorplan (bottom-up, all offsets from the cell's lower-left corner):
  - a VSS rail: p-tap strip (psd + li + licon) under a met1 rail with mcon along it; vertical p-tap
    fingers from it between the nfets / resistors (every nfet within a few um of a tap);
  - the n band: RS | MBN2 (one k-finger gencell) | RF | MCF | MSU3 | MSU2 | MBN1, diffusions on one
    line; MBN2's gate bus (bottom) and the top gate pads of MSU2 and MBN1 are the core's node ncore;
  - a channel of two met2 tracks (pg, su);
  - the p row: MBP1 / MBP2 as four gencells of p_m / 2 fingers each, ABBA, then MBP3 as two
    gencells, wells abutted (each its own nwell and n-tap ring, tied to VDD), then MSU1 (its own
    ring). Row tracks (met2, bottom-up): pg (MBP1 drains), ncore (MBP2 drains, on to MSU1's gate),
    nbias (MBP3 drains), VDD (sources).
  - ncore: a met2 riser at the left edge (row track -> MBN2's gate bus) and a met3 riser from the
    MSU2 / MBN1 gate line up to the row track; nbias: a met3 riser right of MBP3 down to the n band,
    met3 along its bottom to RF's bottom terminal, met2 down to the port.
Ports: nbias (met2, beside RF), ngate (met2 under RF), VSS (met2 stub off the rail) on the bottom
edge; VDD a met3 rect 1 um inside the right edge. No met4 / met5; every met3 >= 1 um inside the bbox.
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
Y_NC, Y_PG, Y_SU = 12.2, 13.0, 13.8   # channel tracks (ncore, pg, su)
Y_PROW = 14.8          # p row bbox bottom
TAP_W = 0.5            # tap finger li width
EDGE = 1.0             # met3 keep-in from the bbox edges (the tile's met4 trunks run outside)


def _pp(w, l, nf, guard, topc, botc):
    return {"w": w, "l": l, "nf": nf, "guard": guard, "topc": topc, "botc": botc}


def variants(sizing: dict) -> dict:
    """name -> (device, params) of the gencells the cell draws (merged into draw()'s probe)."""
    b, f = sizing["bias"], sizing["filter"]
    for k in ("p_m", "p3_m"):
        if b[k] % 2:
            raise ValueError(f"bias.{k} = {b[k]}: the p row draws each pfet as two gencells (even {k})")
    return {
        "bias_p": (PFET, _pp(b["p_w"], b["p_l"], b["p_m"] // 2, 1, 0, 1)),
        "bias_p3": (PFET, _pp(b["p_w"], b["p_l"], b["p3_m"] // 2, 1, 0, 1)),
        "bias_n1": (NFET, _pp(b["n1_w"], b["n1_l"], b["n1_m"], 0, 1, 0)),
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


def _n_band(cv, G, var, X, Y) -> dict:
    """Place the n band, left to right: RS | tap | MBN2 | tap | RF | MCF | tap | MSU3 | MSU2 | MBN1 | tap."""
    S = tech.snap
    g_rs, g_n2, g_rf, g_cf = G["bias_rs"], G["bias_n2"], G["bias_rf"], G["bias_cf"]
    # RS: its top terminal (ns) level with MBN2's ns track, bottom terminal dropped to the rail
    rs_m1 = sorted(g_rs["layers"]["m1"], key=lambda r: r[1])
    x_rs = X(1.0) - g_rs["bbox"][0]
    n2_diff = _bb(g_n2["layers"]["diff"])
    n2_h = n2_diff[3] - n2_diff[1]
    # ns track over MBN2's stripes; RS's bottom clears the VSS rail, its top terminal at or above the track
    y_ns = Y(Y_NDIFF + n2_h - 1.5)
    y_rs = max(S(y_ns - _cy(rs_m1[-1])), S(Y(Y_RAIL + RAIL_W / 2 + 0.6) - g_rs["bbox"][1]))
    rs = _Dev(cv, "XRS", var["bias_rs"], g_rs, x_rs, y_rs)
    x_t1 = S(rs.bbox[2] + 0.75)
    # MBN2: k fingers in one gencell, gate pads at the bottom (the gate bus, ncore)
    n2 = _Dev(cv, "MBN2", var["bias_n2"], g_n2, S(x_t1 + TAP_W / 2 + 0.12 + 0.5 - n2_diff[0]), Y(Y_NDIFF) - n2_diff[1])
    x_t2 = S(n2.diff[2] + 0.5 + 0.12 + TAP_W / 2)
    y_gb = _cy(n2.pads[0])                           # MBN2 gate bus centre
    # RF: bottom terminal (nbias) level with MBN2's gate bus, top terminal (ngate)
    rf_m1 = sorted(g_rf["layers"]["m1"], key=lambda r: r[1])
    rf = _Dev(cv, "XRF", var["bias_rf"], g_rf, S(x_t2 + TAP_W / 2 + 0.12 + 0.6 - g_rf["bbox"][0]),
              S(y_gb + 0.3 - _cy(rf_m1[0])))
    # MCF: diffusion bottom on the n line, gate pad on top (ngate)
    cf_diff = _bb(g_cf["layers"]["diff"])
    cf = _Dev(cv, "MCF", var["bias_cf"], g_cf, S(rf.bbox[2] + 0.6 - g_cf["bbox"][0]), Y(Y_NDIFF) - cf_diff[1])
    y_ng = _cy(cf.pads[0])                           # the top gate pads' line (met1) y
    x_t3 = S(cf.diff[2] + 0.5 + 0.12 + TAP_W / 2)
    # MSU3 (pg, su, VSS), MSU2 (su, ncore, VSS), MBN1 (ncore diode): gate pads level with MCF's

    def top_padded(name, key, x_left):
        g = G[key]
        pad = [r for r in g["layers"]["m1"] if r[2] - r[0] >= 0.235][0]
        return _Dev(cv, name, var[key], g, S(x_left - g["bbox"][0]), S(y_ng - _cy(pad)))

    s3 = top_padded("MSU3", "bias_su3", x_t3 + TAP_W / 2 + 0.12 + 0.5 - (_bb(G["bias_su3"]["layers"]["diff"])[0] - G["bias_su3"]["bbox"][0]))
    s2 = top_padded("MSU2", "bias_su2", s3.bbox[2] + 1.2)
    n1 = top_padded("MBN1", "bias_n1", s2.bbox[2] + 1.2)
    x_t4 = S(n1.diff[2] + 0.5 + 0.12 + TAP_W / 2)
    n_top = max(d.diff[3] for d in (n2, cf, s3, s2, n1))
    n_top = max(n_top, rs.bbox[3], rf.bbox[3], y_ng + 0.3)
    if n_top + 0.6 > Y(Y_NC) - TRACK_W / 2:
        raise ValueError(f"bias: n band top {n_top - Y(0):.2f} um runs into the channel")
    bottom = min(d.diff[1] for d in (n2, cf, s3, s2, n1))
    if bottom < Y(Y_RAIL) + RAIL_W / 2 + 0.5:
        raise ValueError(f"bias: an n-band device reaches down to the VSS rail ({bottom - Y(0):.2f} um)")
    return dict(rs=rs, n2=n2, rf=rf, cf=cf, s3=s3, s2=s2, n1=n1, taps=(x_t1, x_t2, x_t3, x_t4),
                y_ns=y_ns, y_gb=y_gb, y_ng=y_ng, n2_h=n2_h)


def _p_row(cv, G, var, X, Y) -> dict:
    """Place the p row: MBP1 / MBP2 ABBA, then MBP3's two gencells, then MSU1 (gate level with the
    ncore row track)."""
    S = tech.snap
    g_s1 = G["bias_su1"]
    x = X(1.5)                                       # left edge of the next gencell (bboxes abut)
    pdev = []
    for i, c in enumerate(["A", "B", "B", "A", "C", "C"]):
        key = "bias_p3" if c == "C" else "bias_p"
        g = G[key]
        nm = {"A": "MBP1", "B": "MBP2", "C": "MBP3"}[c]
        d = _Dev(cv, f"{nm}_{i}", var[key], g, S(x - g["bbox"][0]), S(Y(Y_PROW) - g["bbox"][1]))
        pdev.append((c, d))
        x = d.bbox[2]
    st = pdev[0][1].stripes
    sy0, sy1 = st[0][1], st[0][3]
    # row tracks: pg (MBP1's drains), ncore (MBP2's) and nbias (MBP3's) at one height over their own
    # cells, VDD (sources)
    tracks = dict(pg=S(sy0 + 0.5), ncore=S(sy0 + 1.3), nbias=S(sy0 + 1.3), VDD=S(sy1 - 0.8))
    p_last = pdev[-1][1]
    x_nbr = S(p_last.bbox[2] + 0.7)                   # nbias riser (met3) between MBP3 and MSU1
    stripe1 = sorted(g_s1["layers"]["m1"], key=lambda r: r[2] - r[0])[0]
    s1 = _Dev(cv, "MSU1", var["bias_su1"], g_s1, S(x_nbr + 0.7 - g_s1["bbox"][0]), S(tracks["ncore"] + 0.2 - _cy(stripe1)))
    return dict(pdev=pdev, tracks=tracks, s1=s1, x_nbr=x_nbr, top=max(p_last.bbox[3], s1.bbox[3]))


def _vss_rail(cv, X, Y, x_end, taps, t_top):
    """The VSS rail (tap strip + met1) along the bottom and the tap fingers up from it."""
    cv.paint("psd", (X(0.9), Y(Y_RAIL) - RAIL_W / 2 - 0.12, x_end, Y(Y_RAIL) + RAIL_W / 2 + 0.12))
    cv.paint("li", (X(1.0), Y(Y_RAIL) - RAIL_W / 2, x_end - 0.1, Y(Y_RAIL) + RAIL_W / 2))
    cv.paint("psc", (X(1.4), Y(Y_RAIL) - 0.105, x_end - 0.5, Y(Y_RAIL) + 0.105))
    cv.paint("mcon", (X(1.4), Y(Y_RAIL) - 0.085, x_end - 0.5, Y(Y_RAIL) + 0.085))
    cv.hwire("m1", X(1.0), x_end - 0.1, Y(Y_RAIL), RAIL_W)
    for xt in taps:
        _tap_finger(cv, xt, Y(Y_RAIL) - RAIL_W / 2, t_top)
    return Y(Y_RAIL) + RAIL_W / 2


def _route_n_band(cv, nb, X, Y, yr1, x_nb, ports):
    """The n band's own nets: ns, pg and su down from the channel, ngate, VSS, ncore's gate line."""
    S = tech.snap
    rs, n2, rf, cf, s3, s2, n1 = (nb[k] for k in ("rs", "n2", "rf", "cf", "s3", "s2", "n1"))

    def to_rail(r):
        cv.paint("m1", (r[0], yr1 - 0.1, r[2], r[1] + 0.1))

    rs_t = sorted(rs.stripes + rs.pads, key=lambda r: r[1])
    to_rail(rs_t[0])
    # MBN2: even stripes ns (met2 track over the row, out to RS), odd stripes pg (met1 up to the channel)
    ns_x = [_cx(r) for r in n2.stripes[0::2]]
    cv.hwire("m2", _cx(rs_t[-1]) - 0.25, max(ns_x) + 0.25, nb["y_ns"], TRACK_W)
    for xc in ns_x:
        _v1(cv, xc, nb["y_ns"])
    y_rst = S(_cy(rs_t[-1]))                       # RS's top terminal, at or above the ns track
    cv.via(_cx(rs_t[-1]), y_rst, "m1", "m2")
    if y_rst > nb["y_ns"]:
        cv.vwire("m2", _cx(rs_t[-1]), nb["y_ns"] - TRACK_W / 2, y_rst, TRACK_W)
    for r in n2.stripes[1::2]:
        cv.paint("m1", (r[0], r[3] - 0.1, r[2], Y(Y_PG)))
        _v1(cv, _cx(r), Y(Y_PG))
    # MBN2's gate bus (ncore) -> the ncore riser at the left edge (the via sits below the bus)
    pb = n2.pads
    cv.paint("m1", (pb[0][0], pb[0][1], pb[-1][2], pb[0][3]))
    x_gv, y_gv = S(pb[0][0] + 0.25), S(nb["y_gb"] - 0.45)
    cv.paint("m1", (x_gv - 0.25, y_gv, x_gv + 0.25, nb["y_gb"]))
    cv.via(x_gv, y_gv, "m1", "m2")
    cv.hwire("m2", x_nb - TRACK_W / 2, x_gv, y_gv, TRACK_W)
    # RF top terminal = ngate: met1 over to MCF's gate pad; met2 down to the port
    rf_t = sorted(rf.stripes + rf.pads, key=lambda r: r[1])
    cv.paint("m1", (_cx(rf_t[1]) - 0.3, rf_t[1][3] - 0.2, _cx(rf_t[1]) + 0.3, cf.pads[0][3]))
    cv.paint("m1", (_cx(rf_t[1]) - 0.3, cf.pads[0][1], cf.pads[0][2], cf.pads[0][3]))
    x_ng = S(_cx(rf_t[1]))
    y_ngv = S(_cy(rf_t[1]))
    cv.via(x_ng, y_ngv, "m1", "m2")
    cv.vwire("m2", x_ng, Y(0.0), y_ngv, TRACK_W)
    ports["ngate"] = ("m2", (x_ng - TRACK_W / 2, Y(0.0), x_ng + TRACK_W / 2, Y(0.5)))
    for r in cf.stripes:
        to_rail(r)
    def drain_up(d, y_track):
        """A single-finger switch: left stripe (source) on the rail, right stripe (drain) by a via
        stack and met3 up to a channel track; returns the drain's x."""
        to_rail(d.stripes[0])
        xd, yd = _cx(d.stripes[1]), _cy(d.stripes[1])
        _v1(cv, xd, yd)
        _v2(cv, xd, yd)
        cv.vwire("m3", xd, yd, y_track, 0.4)
        _v2(cv, xd, y_track)
        return xd

    # MSU3: drain pg, gate (su) met1 up to the su track; MSU2: drain su
    xs3 = drain_up(s3, Y(Y_PG))
    gp3 = s3.pads[0]
    cv.paint("m1", (_cx(gp3) - 0.115, gp3[1], _cx(gp3) + 0.115, Y(Y_SU) + 0.22))
    _v1(cv, _cx(gp3), Y(Y_SU))
    xs2 = drain_up(s2, Y(Y_SU))
    # MBN1 (diode): outer stripes VSS, inner stripes (drain) up to its gate pad; MSU2's gate pad and
    # MBN1's joined by met1 (ncore)
    for j, r in enumerate(n1.stripes):
        if j % 2 == 0:
            to_rail(r)
        else:
            cv.paint("m1", (r[0], r[3] - 0.1, r[2], n1.pads[0][1] + 0.05))
    cv.paint("m1", (s2.pads[0][0], s2.pads[0][1], n1.pads[-1][2], s2.pads[0][3]))
    # ncore: MBN1's gate pad, met1 up to the channel's ncore track
    xc = S(_cx(n1.pads[0]))
    cv.paint("m1", (xc - 0.115, n1.pads[0][1], xc + 0.115, Y(Y_NC) + 0.22))
    _v1(cv, xc, Y(Y_NC))
    return dict(pg_x0=min(_cx(r) for r in n2.stripes[1::2]), xs3=xs3, su_x0=min(_cx(gp3), xs2),
                x_ncore=xc, rf_bottom=rf_t[0])


def _route_p_row(cv, pr, Y, x_vdd):
    """The p row: drains onto their row tracks, gate buses (pg), the diode link down to the channel's
    pg track, n-tap rings and sources on VDD."""
    S = tech.snap
    tk = pr["tracks"]
    xs = {"A": [], "B": [], "C": [], "VDD": []}
    for c, d in pr["pdev"]:
        for j, r in enumerate(d.stripes):
            if j % 2 == 0:
                xs["VDD"].append(_cx(r))
                _v1(cv, _cx(r), tk["VDD"])
            else:
                xs[c].append(_cx(r))
                _v1(cv, _cx(r), tk[{"A": "pg", "B": "ncore", "C": "nbias"}[c]])
        cv.paint("m1", (d.pads[0][0], d.pads[0][1], d.pads[-1][2], d.pads[0][3]))
        ring = [r for r in d.li if r[3] - r[1] > 2.0 and r[2] - r[0] < 0.2 and (r[0] < d.diff[0] or r[2] > d.diff[2])]
        for r in ring:
            _mcon(cv, _cx(r), tk["VDD"])
            _v1(cv, _cx(r), tk["VDD"])
    first, last = pr["pdev"][0][1], pr["pdev"][-1][1]
    # gate buses of neighbouring cells joined across the wells (met1 under the ring li)
    cv.paint("m1", (first.pads[0][0], first.pads[0][1], last.pads[-1][2], first.pads[0][3]))
    y_pgb = _cy(first.pads[0])
    # diode: gate bus -> row pg track and the channel pg track (met2 link at the left)
    xl = S(_cx(first.pads[0]))
    cv.paint("v1", (xl - 0.15, y_pgb - 0.15, xl + 0.15, y_pgb + 0.15))
    cv.paint("m1", (xl - 0.22, y_pgb - 0.15, xl + 0.22, y_pgb + 0.15))
    cv.vwire("m2", xl, Y(Y_PG) - TRACK_W / 2, tk["pg"] + TRACK_W / 2, TRACK_W)
    cv.hwire("m2", min(xs["A"] + [xl]) - 0.25, max(xs["A"] + [xl]) + 0.25, tk["pg"], TRACK_W)
    # nbias: MBP3's drains -> the riser right of the row (met3 from here down)
    cv.hwire("m2", min(xs["C"]) - 0.25, pr["x_nbr"] + 0.25, tk["nbias"], TRACK_W)
    _v2(cv, pr["x_nbr"], tk["nbias"])
    # VDD track out to MSU1's source and the VDD port
    cv.hwire("m2", min(xs["VDD"]) - 0.25, x_vdd + 0.25, tk["VDD"], TRACK_W)
    return dict(xl=xl, x_ncore_end=max(xs["B"]) + 0.25)


def _route_msu1(cv, pr, Y, x_su_r):
    """MSU1: source on VDD (and its ring), drain = su (met2 to the su riser, down to the channel),
    gate on the ncore row track."""
    S = tech.snap
    s1, tk = pr["s1"], pr["tracks"]
    l1, r1 = s1.stripes[0], s1.stripes[1]
    cv.paint("m1", (l1[0], l1[1], l1[2], tk["VDD"] + 0.22))
    _v1(cv, _cx(l1), tk["VDD"])
    ring_top = max((r for r in s1.li if r[2] - r[0] > 2.0), key=lambda r: r[1])
    _mcon(cv, _cx(l1) + 0.9, _cy(ring_top))
    cv.paint("m1", (l1[0], _cy(ring_top) - 0.145, _cx(l1) + 1.045, _cy(ring_top) + 0.145))
    _v1(cv, _cx(r1), _cy(r1))
    cv.hwire("m2", _cx(r1) - 0.15, x_su_r + TRACK_W / 2, _cy(r1), TRACK_W)
    cv.vwire("m2", x_su_r, Y(Y_SU) - TRACK_W / 2, _cy(r1) + TRACK_W / 2, TRACK_W)
    # gate (pad at the bottom) = ncore: met1 straight down to the channel's ncore track
    gp1 = s1.pads[0]
    x_g1 = S(_cx(gp1))
    cv.paint("m1", (x_g1 - 0.2, Y(Y_NC) - 0.22, x_g1 + 0.2, gp1[3]))
    _v1(cv, x_g1, Y(Y_NC))
    return x_g1


def draw_bias(cv: Canvas, G: dict, var: dict, sizing: dict, x0: float, y0: float) -> dict:
    """Draw the bias cell with its bbox lower-left at (x0, y0). Returns {"bbox", "ports"}:
    ports net -> (layer, rect), absolute."""
    S = tech.snap
    ports = {}
    X = lambda v: S(x0 + v)     # noqa: E731
    Y = lambda v: S(y0 + v)     # noqa: E731
    nb = _n_band(cv, G, var, X, Y)
    pr = _p_row(cv, G, var, X, Y)
    s1, tk = pr["s1"], pr["tracks"]
    x_nb = X(0.5)                                    # ncore riser (met2) at the left edge
    x_su_r = S(s1.bbox[2] + 0.4)                     # su riser (met2) right of MSU1
    x_vdd = S(x_su_r + 0.5 + 0.4)                    # VDD port: met3 column centre (0.8 wide)
    W = S(x_vdd + 0.4 + EDGE - x0)
    H = S(pr["top"] - y0)
    yr1 = _vss_rail(cv, X, Y, S(_cx(s1.pads[0]) + 1.0), nb["taps"], Y(Y_NDIFF) + nb["n2_h"])
    rn = _route_n_band(cv, nb, X, Y, yr1, x_nb, ports)
    rp = _route_p_row(cv, pr, Y, x_vdd)
    x_g1 = _route_msu1(cv, pr, Y, x_su_r)
    # channel tracks: pg (MBN2's drains, MSU3, the diode link), su (MSU3's gate, MSU2, MSU1)
    cv.hwire("m2", min(rn["pg_x0"], rp["xl"]) - 0.2, rn["xs3"] + TRACK_W / 2, Y(Y_PG), TRACK_W)
    cv.hwire("m2", rn["su_x0"] - 0.25, x_su_r + TRACK_W / 2, Y(Y_SU), TRACK_W)
    # ncore: the row track over MBP2's drains, the riser at the left edge down to MBN2's gate bus,
    # and the channel's ncore track from the riser to MBN1 / MSU2's gates and MSU1's gate
    cv.hwire("m2", x_nb - TRACK_W / 2, rp["x_ncore_end"], tk["ncore"], TRACK_W)
    cv.vwire("m2", x_nb, S(nb["y_gb"] - 0.45) - TRACK_W / 2, tk["ncore"] + TRACK_W / 2, TRACK_W)
    cv.hwire("m2", x_nb - TRACK_W / 2, max(x_g1, rn["x_ncore"]) + 0.25, Y(Y_NC), TRACK_W)
    # nbias: the met3 riser right of MBP3 down to the n band's bottom, met3 left to beside RF, a via
    # stack onto RF's bottom terminal (met1 across), met2 down to the port
    rb = rn["rf_bottom"]
    y_h = S(_cy(rb))
    x_b = S(rb[0] - 0.9)
    if y_h - 0.26 < Y(EDGE):
        raise ValueError("bias: RF's bottom terminal sits too low for the nbias met3")
    cv.vwire("m3", pr["x_nbr"], y_h - 0.2, tk["nbias"], 0.4)
    cv.hwire("m3", x_b - 0.2, pr["x_nbr"] + 0.2, y_h, 0.4)
    cv.via(x_b, y_h, "m1", "m3")
    cv.paint("m1", (x_b, rb[1], _cx(rb), rb[3]))
    cv.vwire("m2", x_b, Y(0.0), y_h, TRACK_W)
    ports["nbias"] = ("m2", (x_b - TRACK_W / 2, Y(0.0), x_b + TRACK_W / 2, Y(0.5)))
    # VDD port: met3 column on the right edge, EDGE inside it
    _v2(cv, x_vdd, tk["VDD"])
    y_v0, y_v1 = S(tk["VDD"] - 1.0), min(S(tk["VDD"] + 1.0), Y(H - EDGE))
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
