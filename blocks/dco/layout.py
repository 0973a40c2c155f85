"""Floorplan and routing of the whole DCO tile (cell `dco`)."""
from __future__ import annotations

import copy
from pathlib import Path

from finetank import tech
from finetank.layout import shapes as B
from finetank.layout.canvas import Canvas
from finetank.layout.probe import key, probe
from finetank.layout.shapes import TRACK_P
from . import layout_bias as LB, netlist

PFET = "sky130_fd_pr__pfet_01v8"
SPIRAL_PORT_NETS = {"P1": "outp", "P2": "outn", "CT": "VDD"}     # the DCO's nets on the spiral's ports
# switch-node bias: the bits' complement inverters sit above the tile's ring at its left end, each
# bit's cb (met3) and cbb (met4) run in a lane between the ring and the first cap group, and the cbb
# tracks (met2) run under the bias resistors (docs/dco/hand-analysis.md, section 13)
LANE_X0 = 2.6            # first lane (um)
LANE_P = 0.85            # lane pitch: a 0.52 um via pad beside a 0.3 um line keeps > 0.3 um spacing
CBB_P = 0.6              # cbb track pitch (met2, 0.3 um wide)
INV_X0 = 3.5             # first inverter column centre
JOG_Y0, JOG_P = 0.9, 0.6  # lane jog rows above the ring's top edge (met3 / met4, 0.3 um wide)
INV_GAP = 1.15           # nfet cell top to pfet cell bottom (nwell to the nfet's p-tap ring)
VDD_Y = 2.0              # VDD line (met2) above the ring's top edge

# S/D track plans of the rows (met2 width / pitch, um): the switch and tail rows have room for wide
# tracks (their stripes are 4-7 um); the pair row's 2.5 um fingers keep the minimum plan
SW_TRACKS = {"track_w": 1.2, "track_p": 2.2}
TANK_BUS_W = 4.0         # met4 tank buses (outp above the P row, outn below the N row), um
FIX_STUB_W = 3.0         # met4 stub + via4 array from the N fixed cap's top plate, um
FIX_RISER_W = 4.0        # met5 riser from there down to the outn bus, um
RIGHT_COL = 62.0         # minimum right-column width (fine, pair, tail rows), um
PAIR_ROW_MARGIN = 17.0   # right-column width beyond the pair row's finger span, um
TAIL_TAPS = 3            # empty slots in the pair row where the tail track leaves by met4
TAIL_DROPS = 3           # met4 drops onto the tail row's tail track
TAIL_M4_W = 1.0          # met4 width of the tail taps / strap, um
TRUNK_W = 3.0            # met4 drain trunks (they carry the pair's whole RF current), um
TRUNK2_OFF = 4.0         # second drain trunks, this far inside the first ones, um
TRUNK_VIA_W = 1.3        # via3 array from the met3-doubled drain tracks to the met4 trunks, um
SHEET_ENC = 0.1          # met3 sheet beyond the edge of the switch track it lands on (um)
TAIL_TRACKS = {"track_w": 1.0, "track_p": 1.8}   # wide: the tail current's IR drop on VSS sets MREF against MTAIL

def ref_netlist(sizing: dict) -> str:
    """LVS reference = netlist.render_dut(sizing, 'lvs') (its resistors are the kit's fixed-width
    res_xhigh_po cells, the ones Magic draws)."""
    return netlist.render_dut(sizing, "lvs")


def draw(sizing: dict, workdir: Path, guard_ring=True, shield=True, spiral_ports_only=False) -> Canvas:
    """The whole tile. spiral_ports_only: the resistance-extraction view (spiral -> labelled port
    pads; everything else identical)."""
    S = sizing
    pr, tl, co, fi, fx = S["pair"], S["tail"], S["coarse"], S["fine"], S["fixed"]
    cu, fu = netlist.unit_tables(S)
    pl = pr["l"]
    # ---------------------------------------------------------------- probe gencell variants
    var = {}
    def want(name, dev, p):
        var[name] = (dev, p)
    for side in "tb":
        want(f"pair{side}", B.NFET, B.nfet_params(pr["w_finger"], pl, side))
        want(f"tail{side}", B.NFET, B.nfet_params(tl["w_finger"], tl["l"], side))
        want(f"sw{side}", B.NFET, B.nfet_params(co["sw_w"], co["sw_l"], side))
        want(f"fine{side}", B.NFET, B.nfet_params(fi["w"], fi["l"], side))
    want("unit", B.MIM, {"w": co["mim_w"], "l": co["mim_w"]})
    want("fixed", B.MIM, {"w": fx["mim_w"], "l": fx["mim_w"]})
    for i in range(co["bits"]):
        want(f"rbias{i}", netlist.xhigh_device(co["rbias_w"][i]), {"l": co["rbias_l"], "guard": 0})
    inv = {"nf": 1, "guard": 1, "l": co["inv_l"]}
    want("invn", B.NFET, dict(inv, w=co["inv_n_w"], topc=0, botc=1))     # gate contact below
    want("invp", PFET, dict(inv, w=co["inv_p_w"], topc=1, botc=0))       # gate contact above
    want("reft", B.NFET, B.nfet_params(tl["w_ref"], tl["l"], "t"))
    var.update(LB.variants(S))          # the bias cell's devices
    geo_all = probe(list(var.values()), workdir)
    G = {n: geo_all[key(*v)] for n, v in var.items()}
    cv = Canvas()
    r = tech.rules()

    def edge_pin(net, layer, rect, **kw):
        """Tile-edge pin; in the resistance view the spiral's nets are pinned at the spiral."""
        if spiral_ports_only and net in SPIRAL_PORT_NETS.values():
            cv.paint(layer, rect)
        else:
            cv.pin(net, layer, rect, **kw)

    def pitch(g):
        bb = G[g + "t"]["bbox"]
        return tech.snap(max(bb[2] - bb[0] + 0.35, 1.3))

    # ---------------------------------------------------------------- coarse bank columns
    unit_m3 = B._bb(G["unit"]["layers"]["m3"])
    unit_w = unit_m3[2] - unit_m3[0]
    capm = B._bb(G["unit"]["layers"]["capm"])
    insets = (capm[0] - unit_m3[0]) + (unit_m3[2] - capm[2])
    cgap = tech.snap(max(r["m3_s"], r["capm_s"] - insets) + 0.1)
    upitch = unit_w + cgap
    fix_m3 = B._bb(G["fixed"]["layers"]["m3"])
    lanes = [tech.snap(LANE_X0 + k * LANE_P) for k in range(co["bits"])]
    x = tech.snap(lanes[-1] + 0.35 + 1.0)
    groups = []
    order = list(range(co["bits"]))[::-1]
    chan = None
    for n_i, i in enumerate(order):
        n = cu[i]["mim_m"]
        gw = n * upitch - cgap
        groups.append({"bit": i, "x0": x, "x1": x + gw, "n": n, "cell": "unit"})
        x += gw + 2.5
        if n_i == 1:
            chan = (x, x + 4.0)      # channel for the outn met5 lead
            x += 6.0
    # the fixed caps sit beside the spiral (right of it), not in the coarse rows
    x_coarse_end = groups[-1]["x1"]
    gsp = netlist.spiral_geom(S)
    p2_off = gsp.outer / 2 + gsp.lead_gap / 2 + gsp.width / 2
    sx0 = tech.snap((chan[0] + chan[1]) / 2 - p2_off)
    if sx0 < 1.5:
        raise ValueError(f"spiral x0 {sx0} outside the tile; reorder the coarse groups")
    sp_x1 = sx0 + gsp.outer
    fix_w = fix_m3[2] - fix_m3[0]
    xf0 = tech.snap(sp_x1 + 3.0)              # fixed-cap column (m3 left edge)
    x_fix_end = xf0 + fix_w
    # vertical plan of the coarse block
    y_outn = 4.0                       # outn bus centre
    bus_w = TANK_BUS_W
    cell_h = {c: B._bb(G[c]["layers"]["m3"]) for c in ("unit", "fixed")}
    y_nrow = y_outn + bus_w / 2 + 1.0 - cell_h["unit"][1]  # cell origin y (N row)
    n_top = y_nrow + cell_h["unit"][3]
    y_vss = n_top + 1.5                # VSS rail centre (met1)
    y_cbb = [tech.snap(y_vss + 0.9 + k * CBB_P) for k in range(co["bits"])]   # cbb<k> tracks (met2)
    rbs = [G[f"rbias{i}"] for i in range(co["bits"])]
    rb_m1s = [sorted(g_["layers"]["m1"], key=lambda q: q[1]) for g_ in rbs]
    # resistor origin: every bottom terminal 0.45 um above the last cbb track
    y_rb = tech.snap(y_cbb[-1] + 0.6 - min(m[0][1] for m in rb_m1s))
    rb_bbtop = max(g_["bbox"][3] for g_ in rbs)
    y_tap = y_rb + rb_bbtop + 1.1
    sw_y0 = y_rb + rb_bbtop + 2.6    # switch diffusion bottom
    swg = B.nfet_geo(G["swt"])
    sw_top = sw_y0 + (swg["pad"][3] - swg["diff"][1]) + 0.4
    y_cb0 = sw_top + 0.6
    y_prow_base = y_cb0 + TR(co["bits"]) + 0.6     # P row met3 bottom
    y_prow = y_prow_base - cell_h["unit"][1]
    p_top = y_prow + cell_h["unit"][3]
    y_outp = p_top + 0.8 + bus_w / 2
    xr0 = x_coarse_end + 4.0            # right column
    # ---------------------------------------------------------------- coarse bank drawing
    ppitch = pitch("sw")
    lane_y = {}                         # bit -> (its cb line y, its cbb track y, its lane x)
    for gi, g in enumerate(groups):
        cell = g["cell"]
        m3 = B._bb(G[cell]["layers"]["m3"])
        m4 = sorted(G[cell]["layers"]["m4"], key=lambda q: (q[2] - q[0]) * (q[3] - q[1]))
        top = m4[-1]                       # top plate met4 (largest)
        for side, yo in (("P", y_prow), ("N", y_nrow)):
            xs = []
            for u in range(g["n"]):
                xo = g["x0"] - m3[0] + u * upitch
                flip = False        # a unit drawn mirrored (its capm on the other side)
                name = f"C{side}{g['bit']}_{u}"
                cv.inst(B.MIM, name, var[cell][1], xo, yo, G[cell], mirror=flip)
                xs.append(xo)
                # top plate to the tank bus
                tx0, tx1 = (xo - top[2], xo - top[0]) if flip else (xo + top[0], xo + top[2])
                if side == "P":
                    cv.paint("m4", (tx0, yo + top[3] - 0.3, tx1, y_outp))
                else:
                    cv.paint("m4", (tx0, y_outn, tx1, yo + top[1] + 0.3))
            for a, b in zip(xs, xs[1:]):      # join bottom plates (met3) in the gaps
                if b + m3[0] > a + m3[2]:
                    cv.paint("m3", (a + m3[2] - 0.05, yo + m3[1], b + m3[0] + 0.05, yo + m3[3]))
        if g["bit"] != "F":
            # bias resistors at the group's ends (cell bbox 0.2 um inside), their top terminals on
            # the dn sheet (RBN) and the dp track (RBP)
            bb = rbs[g["bit"]]["bbox"]
            g["xdn"], g["xdp"] = tech.snap(g["x0"] + 0.2 - bb[0]), tech.snap(g["x1"] - 0.2 - bb[2])
            if g["xdn"] + bb[2] + 0.4 > g["xdp"] + bb[0]:
                raise ValueError(f"bias resistors of bit {g['bit']} do not fit in its cap group")
        if g["bit"] == "F":
            # fixed caps: bottom plates to the VSS rail
            for yo, ya in ((y_prow, y_prow + m3[1] + 0.1), (y_nrow, y_nrow + m3[3] - 0.1)):
                xv = g["x0"] + 1.0
                cv.vwire("m3", xv, min(ya, y_vss), max(ya, y_vss), 0.6)
                cv.via(xv, y_vss, "m1", "m3")
            continue
        i = g["bit"]
        y_line = y_cb0 + gi * TRACK_P
        # dn: N row met3 up to the switch row; dp: P row down to the resistor top
        sw_n = cu[i]["sw_m"]
        devs = [(f"dp{i}", f"cb{i}", f"dn{i}", "t")] * sw_n
        span = (sw_n - 1) * ppitch
        xc = (g["xdn"] + g["xdp"]) / 2
        if span > g["xdp"] - g["xdn"] - 2.0:
            raise ValueError("switch row wider than its cap group")
        xg = xc - span / 2 - 0.9
        info = B.mos_row(cv, f"MS{i}", xc - span / 2, sw_y0, devs, co["sw_w"], co["sw_l"],
                         {"t": G["swt"], "b": G["swb"]}, ppitch, [f"dn{i}", f"dp{i}"],
                         ext={f"dn{i}": (g["xdn"], g["xdn"]), f"dp{i}": (g["xdp"], g["xdp"]),
                              f"cb{i}": (xg - 0.25, xg)},
                         v2_fill=(f"dn{i}", f"dp{i}"), **SW_TRACKS)
        y_dn, y_dp = info["tracks"][f"dn{i}"], info["tracks"][f"dp{i}"]
        # the bit's whole RF current runs bottom plate -> switch -> bottom plate: each side is one
        # met3 sheet as wide as the cap group (N row up to the dn track, dp track up to the P row),
        # tied to its track by via2 between every pair of stripes (a 0.6 um riser with one via
        # stack was ~8 ohm in series with the MSB in the R extraction)
        hw = SW_TRACKS["track_w"] / 2 + SHEET_ENC
        cv.paint("m3", (g["x0"], y_nrow + m3[3] - 0.1, g["x1"], y_dn + hw))
        cv.paint("m3", (g["x0"], y_dp - hw, g["x1"], y_prow + m3[1] + 0.1))
        # bias resistors under the cap group's ends: RBN to the dn sheet (via), RBP by met1 up to
        # the dp track's extension (the dn sheet covers the resistors)
        rb, rb_m1 = rbs[i], rb_m1s[i]
        rb_topc = y_rb + (rb_m1[-1][1] + rb_m1[-1][3]) / 2
        bot = rb_m1[0]
        for nm, xv, net in (("RBN", g["xdn"], "dn"), ("RBP", g["xdp"], "dp")):
            cv.inst(var[f"rbias{i}"][0], f"{nm}{i}", var[f"rbias{i}"][1], xv, y_rb, rb)
            if nm == "RBN":
                cv.via(xv, rb_topc, "m1", "m3")
            else:
                cv.vwire("m1", xv, rb_topc - 0.2, y_dp, 0.4)
                cv.via(xv, y_dp, "m1", "m2")
            # bottom terminal down to the bit's cbb track
            cv.vwire("m1", xv, y_cbb[i] - 0.2, y_rb + bot[3], 0.4)
            cv.via(xv, y_cbb[i], "m1", "m2")
        # the bit's lanes: cb (met3) from its cb line, cbb (met4) down to its cbb track
        cv.via(lanes[gi], y_line, "m2", "m3")
        cv.hwire("m2", lanes[gi] - 0.25, g["xdp"] + 0.25, y_cbb[i], 0.3)
        cv.via(lanes[gi], y_cbb[i], "m2", "m4")
        lane_y[i] = (y_line, y_cbb[i], lanes[gi])
        # gate bus -> cb line (met2) -> left edge
        yb, _ = info["bus"][f"cb{i}"]
        cv.via(xg, yb, "m1", "m2")
        cv.vwire("m2", xg, yb, y_line + 0.15, 0.3)
        cv.hwire("m2", 0.0, xg + 0.15, y_line, 0.3)
        cv.pin(f"cb{i}", "m2", (0.0, y_line - 0.15, 0.6, y_line + 0.15), direction="INPUT")
    B.tap_strip(cv, 1.5, x_coarse_end + 1.0, y_tap)
    # VSS rail of the coarse block (met1), to the guard ring on the left
    cv.hwire("m1", 1.0, x_coarse_end + 1.0, y_vss, 0.5)
    # tank buses
    # right column: at least RIGHT_COL um, wider when the pair row needs it (row, its tail-tap
    # slots, the four drain trunks and their clearances)
    pw_need = pitch("pair") * (2 * pr["fingers"] + pr["dummies"] + TAIL_TAPS - 1)
    xr1 = xr0 + max(RIGHT_COL, tech.snap(pw_need + PAIR_ROW_MARGIN))
    W = tech.snap(max(xr1 + 4.0, x_fix_end + 6.0))   # VDD met3 riser at W - 5 clears the caps
    cv.hwire("m4", groups[0]["x0"], W, y_outp, bus_w)
    cv.hwire("m4", groups[0]["x0"], W, y_outn, bus_w)
    cv.notes["tank_bus"] = {"layer": "met4", "length_um": W - groups[0]["x0"], "width_um": bus_w}
    edge_pin("outp", "m4", (W - 1.0, y_outp - bus_w / 2, W, y_outp + bus_w / 2))
    edge_pin("outn", "m4", (W - 1.0, y_outn - bus_w / 2, W, y_outn + bus_w / 2))
    # ---------------------------------------------------------------- right column
    x_tn = xr0 + 1.5                 # outn trunk (met4)
    x_tp = xr1 - 4.0                 # outp trunk (met4)
    # fine bank row (bottom)
    fdevs = []
    for j in range(fi["bits"]):
        m = fu[j]["m"]
        fdevs += [(f"fb{j}", "outp", f"fb{j}", "t")] * m + [(f"fb{j}", "outn", f"fb{j}", "b")] * m
    fp = pitch("fine")
    fx0 = x_tn + 3.0
    y_f = y_outn + bus_w / 2 + 2.5
    fgeo = {"t": G["finet"], "b": G["fineb"]}
    finfo = B.mos_row(cv, "MF", fx0, y_f, fdevs, fi["w"], fi["l"], fgeo, fp, [],
                      ext={"outp": (x_tp, x_tp), "outn": (x_tn, x_tn)})
    # fb tracks: one y, segments per bit (drawn here since mos_row puts one net per track)
    vs = tech.via_size("m1", "m2")
    sy0, sy1 = finfo["y"]
    ty = (sy0 + sy1) / 2
    for j in range(fi["bits"]):
        xs = [(q[0] + q[2]) / 2 for q in finfo["stripes"][f"fb{j}"]]
        cv.hwire("m2", min(xs) - 0.25, max(xs) + 0.25, ty, 0.3)
        for xc in xs:
            cv.paint("v1", (xc - vs / 2, ty - vs / 2, xc + vs / 2, ty + vs / 2))
            cv.paint("m1", (xc - vs / 2, ty - vs / 2 - 0.07, xc + vs / 2, ty + vs / 2 + 0.07))
        xm = (min(xs) + max(xs)) / 2
        cv.via(xm, ty, "m2", "m3")
        cv.vwire("m3", xm, 0.0, ty, 0.4)
        cv.pin(f"fb{j}", "m3", (xm - 0.2, 0.0, xm + 0.2, 0.6), direction="INPUT")
    for net, xt in (("outp", x_tp), ("outn", x_tn)):
        cv.via(xt, finfo["bus"][net][0], "m1", "m4")
    if finfo["x"][-1] + 2 > x_tp:
        raise ValueError("fine row too wide for the right column")
    # pair row
    ppair = pitch("pair")
    seq = []
    for k in range(pr["fingers"]):
        seq += ["A", "B"] if k % 2 == 0 else ["B", "A"]
    nd = pr["dummies"]
    pdevs = [("VSS", "VSS", "VSS", "b")] * (nd // 2)
    # empty slots for the tail taps, mirror-symmetric about the row centre (seq is a palindrome,
    # so the common centroid is kept)
    n_seq, half = len(seq), [len(seq) * j // (TAIL_TAPS + 1) for j in range(1, TAIL_TAPS // 2 + 1)]
    slots = set(half) | {n_seq - k for k in half} | ({n_seq // 2} if TAIL_TAPS % 2 else set())
    for k, c in enumerate(seq):
        if k in slots:
            pdevs.append(None)
        pdevs.append(("outp", "outn", "tail", "t") if c == "A" else ("outn", "outp", "tail", "b"))
    pdevs += [("VSS", "VSS", "VSS", "t")] * (nd - nd // 2)
    y_p = y_f + 5.0
    pw = ppair * (len(pdevs) - 1)
    px0 = (x_tn + x_tp) / 2 - pw / 2
    x_tail = x_tp - 2.0               # right limit of the tail row
    geos = {"t": G["pairt"], "b": G["pairb"]}
    x_taps = [px0 + k * ppair for k, d in enumerate(pdevs) if d is None]
    # the drain tracks are doubled in met3 up to the trunks (the m2-only run from the first finger
    # to a single via stack was ~9-10 ohm carrying the pair's whole RF current); the tail track
    # leaves by met4 taps in the row's empty slots
    pinfo = B.mos_row(cv, "MP", px0, y_p, pdevs, pr["w_finger"], pl, geos, ppair,
                      ["outn", "tail", "outp", "VSS"], m3_nets=("outn", "outp"), m3_ext=("outn", "outp"),
                      m3_breaks=x_taps,
                      ext={"outn": (x_tn, x_tp - TRUNK2_OFF), "outp": (x_tn + TRUNK2_OFF, x_tp),
                           "VSS": (W - 1.5, W - 1.5)},
                      gate_ext={"outn": (x_tn, x_tn), "outp": (x_tp, x_tp)})
    # each drain track is fed from both ends: the trunks (outn left, outp right) and a second met4
    # trunk at the other end (outn from its bus below, outp from its bus above)
    for net, xt in (("outn", x_tn), ("outp", x_tp), ("outn", x_tp - TRUNK2_OFF), ("outp", x_tn + TRUNK2_OFF)):
        cv.via_array(xt, pinfo["tracks"][net], "m3", "m4", TRUNK_VIA_W, 0.0)
    cv.vwire("m4", x_tp - TRUNK2_OFF, y_outn, pinfo["tracks"]["outn"] + 0.3, TRUNK_W)
    cv.vwire("m4", x_tn + TRUNK2_OFF, pinfo["tracks"]["outp"] - 0.3, y_outp, TRUNK_W)
    cv.via(x_tn, pinfo["bus"]["outn"][0], "m1", "m4")
    cv.via(x_tp, pinfo["bus"]["outp"][0], "m1", "m4")
    cv.via(W - 1.5, pinfo["tracks"]["VSS"], "m1", "m2")
    # trunks
    p_top_y = max(q[2][3] for q in pinfo["pads"]) + 0.5
    cv.vwire("m4", x_tn, y_outn, p_top_y, TRUNK_W)
    cv.vwire("m4", x_tp, finfo["bus"]["outp"][0] - 0.5, y_outp, TRUNK_W)
    # tail row: the bias cell's diode MREF at the left, then the tail fingers, dummies at the right
    tdevs = [("tail", "ngate", "VSS", "t")] * tl["fingers_tail"] + [("VSS", "VSS", "VSS", "b")] * tl["dummies"]
    tp = pitch("tail")
    y_t = p_top_y + 2.6
    x_ref = x_tn + 6.0
    tx0 = x_ref + 2 * tp
    x_ng = x_ref + tp                 # the tail gate bus reaches left to here, for the ngate via
    tinfo = B.mos_row(cv, "MT", tx0, y_t, tdevs, tl["w_finger"], tl["l"], {"t": G["tailt"], "b": G["tailb"]},
                      tp, ["VSS", "tail"], ext={"VSS": (W - 1.5, W - 1.5)}, gate_ext={"ngate": (x_ng, x_ng)},
                      m3_nets=("VSS", "tail"), m3_ext=("VSS",), **TAIL_TRACKS)
    x_nb = x_ref - 1.2                # MREF's diode tie (gate bus <-> its nbias track)
    rinfo = B.mos_row(cv, "MR", x_ref, y_t, [("nbias", "nbias", "VSS", "t")], tl["w_ref"], tl["l"],
                      {"t": G["reft"]}, tp, ["VSS", "nbias"], ext={"VSS": (x_ref, tx0), "nbias": (x_nb, x_nb)},
                      **TAIL_TRACKS)
    # the tail's DC current leaves on the met3-doubled VSS track, down a via array to the pin (a
    # shared m2-only run and one via1 raised every source, the reference's too, by ~30 mV)
    cv.via_array(W - 1.5, tinfo["tracks"]["VSS"], "m1", "m3", 1.0, TAIL_TRACKS["track_w"] - 0.1)
    # MREF is a diode: gate bus <-> its nbias track, left of it
    yb = rinfo["bus"]["nbias"][0]
    cv.via(x_nb, rinfo["tracks"]["nbias"], "m1", "m2")
    cv.vwire("m1", x_nb, rinfo["tracks"]["nbias"], yb + 0.1, 0.4)
    cv.hwire("m1", x_nb, x_ref, yb, 0.33)
    B.tap_strip(cv, x_tn + 2.0, W - 1.5, p_top_y + 0.9)
    # tail connection: a via stack in each empty slot of the pair row, met4 up to a met4 strap over
    # the tap strip, and down onto the tail row's met3 tail track at its via2 sites
    y_strap = p_top_y + 0.9
    t_tail = tinfo["tracks"]["tail"]
    t_sites = tinfo["m3_vias"]["tail"]
    mids = [(a + b) / 2 for a, b in zip(t_sites, t_sites[1:])]   # between via2s (no stacked via3)
    drops = [mids[k * (len(mids) - 1) // max(1, TAIL_DROPS - 1)] for k in range(TAIL_DROPS)]
    for xt in x_taps:
        cv.via(xt, pinfo["tracks"]["tail"], "m2", "m4")
        cv.vwire("m4", xt, pinfo["tracks"]["tail"], y_strap, TAIL_M4_W)
    for xd in drops:
        cv.via(xd, t_tail, "m3", "m4")
        cv.vwire("m4", xd, y_strap, t_tail, TAIL_M4_W)
    xs_strap = x_taps + drops
    cv.hwire("m4", min(xs_strap) - TAIL_M4_W / 2, max(xs_strap) + TAIL_M4_W / 2, y_strap, TAIL_M4_W)
    if tinfo["x"][-1] + 2 > x_tail:
        raise ValueError("tail row too wide")
    # bias cell (constant-gm reference, start-up, tail-gate filter) above the tail row
    t_top = max(q[2][3] for q in tinfo["pads"] + rinfo["pads"]) + 1.0
    bx0 = tech.snap(x_tn + TRUNK2_OFF + TRUNK_W / 2 + 1.0)
    bias = LB.draw_bias(cv, G, var, S, bx0, tech.snap(t_top))
    bb = bias["bbox"]
    if bb[2] > x_tp - TRUNK_W / 2 - 1.0:
        raise ValueError(f"bias cell too wide for the right column: {bb} (right limit {x_tp - TRUNK_W / 2 - 1.0})")
    port = {n: ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2, lay) for n, (lay, r) in bias["ports"].items()}
    # nbias: MREF's gate bus -> met2 up to the port; ngate: the tail's gate bus -> met3 jog -> port
    px, py, play = port["nbias"]
    y_j = tech.snap(t_top - 0.5)
    cv.via(x_nb, yb, "m1", "m2")
    cv.vwire("m2", x_nb, yb, y_j, 0.3)
    cv.hwire("m2", x_nb - 0.15, px + 0.15, y_j, 0.3)
    cv.vwire("m2", px, y_j, py, 0.3)
    _via_between(cv, px, py, "m2", play)
    gx, gy, glay = port["ngate"]
    ytb = tinfo["bus"]["ngate"][0]
    xg_t = x_ng
    cv.via(xg_t, ytb, "m1", "m3")
    cv.vwire("m3", xg_t, ytb, y_j - 0.6, 0.3)
    cv.hwire("m3", min(xg_t, gx) - 0.15, max(xg_t, gx) + 0.15, y_j - 0.6, 0.3)
    cv.vwire("m3", gx, y_j - 0.6, gy, 0.3)
    _via_between(cv, gx, gy, glay, "m3")
    # VSS: the cell's port -> met2 right to the guard ring's right edge
    vx, vy, vlay = port["VSS"]
    _via_between(cv, vx, vy, vlay, "m2")
    cv.hwire("m2", vx, W - 1.5, vy, 0.4)
    cv.via(W - 1.5, vy, "m1", "m2")
    y_top_act = max(y_outp + bus_w / 2, bb[3]) + 1.5
    # ---------------------------------------------------------------- guard ring, spiral, shield
    ring = (1.5, 1.5, W - 1.5, y_top_act)
    if guard_ring:
        B.guard_ring(cv, ring)
    # VSS pin on the right edge at the tail row's VSS track: the tail's DC current (and the
    # mirror reference's) returns straight to the pin, not round the 0.8 um guard-ring met1
    # (~70 ohm from the tail sources to a bottom-left pin in the R extraction: 2.4 mA x 70 ohm)
    yvss = tinfo["tracks"]["VSS"]
    cv.pin("VSS", "m1", (ring[2] - 0.4, yvss - 0.5, W, yvss + 0.5), use="GROUND")
    # the lead region below the rings may overhang the active area (met5 only); shield stays clear
    sy0 = tech.snap(max(y_outp - bus_w / 2, y_top_act + 1.5 - gsp.lead_len))
    ports = B.spiral(cv, gsp, sx0, sy0, ports_only=spiral_ports_only, port_nets=SPIRAL_PORT_NETS)
    # P1 -> outp bus (met4), P2 -> outn bus (met5 down the channel), CT -> VDD (met4 to the right)
    p1 = ports["P1"]
    cx1 = (p1[0] + p1[2]) / 2
    cv.paint("v4", (p1[0] + 0.6, p1[1] + 0.6, p1[2] - 0.6, p1[3] - 0.6))
    cv.paint("m4", (p1[0], y_outp - bus_w / 2, p1[2], p1[3]))
    p2 = ports["P2"]
    cx2 = (p2[0] + p2[2]) / 2
    cv.paint("m5", (cx2 - 1.6, y_outn - bus_w / 2, cx2 + 1.6, p2[3]))
    cv.paint("v4", (cx2 - 0.8, y_outn - 0.8, cx2 + 0.8, y_outn + 0.8))
    ct = ports["CT"]
    cyv = (ct[1] + ct[3]) / 2
    cv.paint("v4", (ct[0] + 0.6, ct[1] + 0.6, ct[2] - 0.6, ct[3] - 0.6))
    cv.paint("m4", (ct[0], cyv - 1.5, W, cyv + 1.5))
    cv.paint("m4", (ct[0], ct[1], ct[2], ct[3]))
    edge_pin("VDD", "m4", (W - 1.0, cyv - 1.5, W, cyv + 1.5), use="POWER")
    x_vdd = W - 5.0
    cv.via(x_vdd, cyv, "m3", "m4")
    vdx, vdy, vdlay = port["VDD"]
    _via_between(cv, vdx, vdy, vdlay, "m3")
    cv.hwire("m3", vdx, x_vdd, vdy, 0.6)
    cv.vwire("m3", x_vdd, min(vdy, ring[3] + VDD_Y) - 0.3, cyv, 0.8)
    inverters(cv, G, var, groups, lane_y, ring[3], x_vdd)
    # fixed caps beside the spiral: P cap just above the ring (top plate down to the outp bus),
    # N cap above it (top plate to a met5 riser down to the outn bus); bottom plates (met3) joined
    # by one met3 vertical down to the ring top (VSS)
    fm3 = fix_m3
    fm4 = sorted(G["fixed"]["layers"]["m4"], key=lambda q: (q[2] - q[0]) * (q[3] - q[1]))[-1]
    xo = xf0 - fm3[0]
    yo_p = tech.snap(y_top_act + 2.0 - fm3[1])
    yo_n = tech.snap(yo_p + (fm3[3] - fm3[1]) + 3.0)
    cv.inst(B.MIM, "CPF_0", var["fixed"][1], xo, yo_p, G["fixed"])
    cv.inst(B.MIM, "CNF_0", var["fixed"][1], xo, yo_n, G["fixed"])
    cv.paint("m4", (xo + fm4[0], y_outp, xo + fm4[2], yo_p + fm4[1] + 0.3))
    # (the cell's right m4 stripe is the bottom-plate contact: land the riser inside the top plate)
    # (the riser carries the N fixed cap's whole RF current: ~3.9 ohm when 1.6 um wide with single
    # via4s, the largest single loss on the tank nets in the R extraction)
    sw4 = FIX_STUB_W
    x_outn_riser = tech.snap(xo + fm4[2] - 0.5 - sw4 / 2)
    yv = tech.snap(yo_n + fm3[3] + 0.5 + sw4 / 2)    # via4 above the cell (no via over the capm)
    cv.paint("m4", (x_outn_riser - sw4 / 2, yo_n + fm4[3] - 0.3, x_outn_riser + sw4 / 2, yv + sw4 / 2))
    cv.via_array(x_outn_riser, yv, "m4", "m5", sw4 - 0.4, sw4 - 0.4)
    cv.via_array(x_outn_riser, y_outn, "m4", "m5", sw4 - 0.4, bus_w - 0.4)
    cv.vwire("m5", x_outn_riser, y_outn - bus_w / 2, yv + sw4 / 2, FIX_RISER_W)
    # (met3 drawn over the cells' capm would merge the plates in extraction: keep it at the edge)
    xvf = xf0 - 0.6
    cv.paint("m3", (xvf - 0.4, y_top_act, xf0 + 0.1, yo_n + fm3[3] - 0.1))
    cv.via(xvf, y_top_act, "m1", "m3")
    if yv + 2.0 > cyv - 1.5:
        raise ValueError("fixed caps collide with the VDD lead")
    if shield:
        sb = cv.notes["spiral"]
        B.shield(cv, (sb[0], sb[1], sb[2], sb[3]))
        cv.paint("m1", (sb[0], y_top_act - 0.4, sb[0] + 2.0, sb[1] + 1.0))
    cv.notes.update(ring=list(ring), W=W)
    return cv


def _via_between(cv: Canvas, x: float, y: float, a: str, b: str):
    """Via stack between layers a and b (either order); nothing when they are the same layer."""
    if a != b:
        lo, hi = sorted((a, b), key=tech.STACK.index)
        cv.via(x, y, lo, hi)


def TR(n):
    return n * B.TRACK_P


def inverters(cv: Canvas, G: dict, var: dict, groups: list, lane_y: dict, yt: float, x_vdd: float):
    """The bits' complement inverters above the ring's top edge yt, one column per cap group (left to
    right as the groups), each pfet over its nfet (gencells with their own tap rings, chained in li:
    the nfets' p-tap rings to VSS, the pfets' n-tap rings to VDD; the pfets' nwells abut). The nfet's
    gate contact is below it, the pfet's above; a met2 line joins them. A bit's cb lane (met3) lands
    on its nfet's gate, its cbb lane (met4) on the drain strap between the two devices; lane k jogs
    below lane k-1, so no lane crosses another. VDD: a met2 line from the riser at x_vdd."""
    gn, gp = G["invn"], G["invp"]
    pit = tech.snap(gp["bbox"][2] - gp["bbox"][0])
    n = len(groups)
    ring = {}
    for nm, geo in (("n", gn), ("p", gp)):
        li = geo["layers"]["li"]
        ring[nm] = (min(q[1] for q in li), max(q[3] for q in li), min(q[0] for q in li), max(q[2] for q in li))
    # the nfets' gate vias sit one jog pitch above the highest jog row, 0.45 um under their rings
    y_vg = yt + JOG_Y0 + n * JOG_P + 0.05
    yn = tech.snap(y_vg + 0.45 - ring["n"][0])
    yp = tech.snap(yn + gn["bbox"][3] + INV_GAP - gp["bbox"][1])
    ymid = tech.snap((yn + gn["bbox"][3] + yp + gp["bbox"][1]) / 2)
    xcs = [tech.snap(INV_X0 + k * pit) for k in range(n)]
    dn_off, li_w = 0.45, 0.17           # drain strap (met1, 0.3 um) right of the column centre
    for k, g in enumerate(groups):
        i, xc = g["bit"], xcs[k]
        cv.inst(var["invn"][0], f"MIN{i}", var["invn"][1], xc, yn, gn)
        cv.inst(var["invp"][0], f"MIP{i}", var["invp"][1], xc, yp, gp)
        for y0, geo in ((yn, gn), (yp, gp)):
            d = B._bb(geo["layers"]["diff"])
            yc = y0 + (d[1] + d[3]) / 2
            cv.paint("li", (xc + ring["n"][2] + 0.05, yc - li_w / 2, xc - 0.2, yc + li_w / 2))  # source -> ring
        pad_n = min(gn["layers"]["m1"], key=lambda q: q[1])        # nfet gate pad (lowest met1)
        pad_p = max(gp["layers"]["m1"], key=lambda q: q[3])        # pfet gate pad (highest met1)
        # nfet gate: met1 down out of its ring, via stack to met3 (the cb lane)
        yv = yn + ring["n"][0] - 0.45
        cv.paint("m1", (xc + pad_n[0], yv, xc + pad_n[2], yn + pad_n[3]))
        _via1(cv, xc, yv)
        _via2(cv, xc, yv)
        # pfet gate: via1 on its pad; met2 from the nfet's gate via up to it
        yg_p = yp + (pad_p[1] + pad_p[3]) / 2
        _via1(cv, xc, yg_p)
        cv.vwire("m2", xc, yv, yg_p, 0.14)
        # drains: met1 strap from the nfet's right stripe to the pfet's, the cbb via stack between
        cv.vwire("m1", xc + dn_off, yn + 0.3, yp - 0.5, 0.3)
        _via1(cv, xc + dn_off, ymid)
        _via2(cv, xc + dn_off, ymid)
        cv.via(xc + dn_off, ymid, "m3", "m4")
        # lanes: jog rows below the nfets' gate vias, lane k's under lane k-1's
        y_line, y_cbb, xl = lane_y[i]
        yj = tech.snap(yt + JOG_Y0 + (n - 1 - k) * JOG_P)
        cv.vwire("m3", xl, y_line, yj + 0.15, 0.3)
        cv.hwire("m3", xl - 0.15, xc + 0.15, yj, 0.3)
        cv.vwire("m3", xc, yj - 0.15, yv, 0.3)
        cv.vwire("m4", xl, y_cbb, yj + 0.15, 0.3)
        cv.hwire("m4", xl - 0.15, xc + dn_off + 0.15, yj, 0.3)
        cv.vwire("m4", xc + dn_off, yj - 0.15, ymid, 0.3)
    # ring chains (li, along the rings' bottom edges), each tied by one contact: VSS on the left
    # (met1 down to the tile ring's top edge), VDD on the right (met1 down to the VDD line)
    for nm, y0 in (("n", yn), ("p", yp)):
        cv.paint("li", (xcs[0] + ring[nm][2], y0 + ring[nm][0], xcs[-1] + ring[nm][3], y0 + ring[nm][0] + li_w))
    x_vss_t, x_vdd_t = tech.snap(xcs[0] - 1.2), tech.snap(xcs[-1] + 1.4)
    xr_n, xr_p = xcs[0] + ring["n"][2] + li_w / 2, xcs[-1] + ring["p"][3] - li_w / 2
    cv.via(xr_n, yn, "li", "m1")
    cv.hwire("m1", x_vss_t - 0.2, xr_n, yn, 0.3)
    cv.vwire("m1", x_vss_t, yt, yn + 0.15, 0.4)
    cv.via(xr_p, yp, "li", "m1")
    cv.hwire("m1", xr_p, x_vdd_t + 0.2, yp, 0.3)
    y_vl = yt + VDD_Y
    cv.vwire("m1", x_vdd_t, y_vl, yp + 0.15, 0.4)
    cv.via(x_vdd_t, y_vl, "m1", "m2")
    cv.hwire("m2", x_vdd_t - 0.3, x_vdd + 0.3, y_vl, 0.6)
    cv.via(x_vdd, y_vl, "m2", "m3")


def _via1(cv: Canvas, x: float, y: float):
    """Compact via1: the via box, met1 stretched along x (via.5a), met2 along y (met2.5)."""
    v = tech.via_size("m1", "m2")
    cv.paint("m1", (x - v / 2 - 0.035, y - v / 2, x + v / 2 + 0.035, y + v / 2))
    cv.paint("m2", (x - v / 2, y - v / 2 - 0.035, x + v / 2, y + v / 2 + 0.035))
    cv.paint("v1", (x - v / 2, y - v / 2, x + v / 2, y + v / 2))


def _via2(cv: Canvas, x: float, y: float):
    """Compact via2: the via box, met2 stretched along x (via2.4a), met3 around it (met3.4)."""
    v = tech.via_size("m2", "m3")
    cv.paint("m2", (x - v / 2 - 0.05, y - v / 2, x + v / 2 + 0.05, y + v / 2))
    cv.paint("m3", (x - v / 2 - 0.025, y - v / 2 - 0.025, x + v / 2 + 0.025, y + v / 2 + 0.025))
    cv.paint("v2", (x - v / 2, y - v / 2, x + v / 2, y + v / 2))
