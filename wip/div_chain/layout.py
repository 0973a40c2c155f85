"""div_chain layout generator: Magic Tcl written by Python (finetank.layout.canvas), one kit gencell
per transistor (magic::gencell, each with its own guard ring), our own placement and routing.

Placement: rows of one device type (n, p, n, p, ... bottom-up), devices at a common pitch P (the
pfet's nwell width, so the wells of a p row abut); the guard rings of neighbours are bridged by tap
(psubdiff / nsubdiff) across the gap. Every device has S on the left (a rail, if it has one, tied to
its ring by li), D on the right, its gate contact below.
Routing: a channel between each two rows. The S/D stripes of row r run up in met1 into channel r+1,
the gate of row r runs (met1, beside the device) down into channel r; in the channel each net has a
horizontal met2 track (left-edge packing), reached by via1. A net in several channels has a vertical
met3 trunk (via2 at each of its tracks) in a column of its own.
"""
from __future__ import annotations

import statistics
from pathlib import Path

from finetank import tech
from finetank.layout import checks as lchecks
from finetank.layout import probe as lprobe
from finetank.layout.canvas import Canvas
from finetank.layout.flow import Drawn
from . import netlist

CELL = "div_chain"
RAILS = ("VDD", "VSS")
# row pairs (n row, p row): cells 1..3, 4..6, 7..8, then the mux, sel inverters and buffer ("io")
GROUPS = [(1, 2, 3), (4, 5, 6), (7, 8), ("io",)]


def _group(name: str):
    """cell index of a device s<k>_..., else "io"."""
    if name[0] == "s" and name[1].isdigit():
        return int(name[1:name.index("_")])
    return "io"
SD = 0.22               # S/D stripe centre from the device centre (gencell, L = 0.15, nf = 1)
STRIPE_W = 0.23
GATE_W = 0.23
V1 = tech.via_size("m1", "m2")          # via1 contact box (with both metals)
V2 = tech.via_size("m2", "m3")
TRACK_W = 0.3
TRACK_P = 0.5
COL_P = 0.7             # met3 trunk column pitch
CH_MARGIN = 0.45        # row edge to the first/last track centre


M3_W = V2 + 0.05        # met3 trunk: the via2 box and its met3.4 enclosure


def _via1(cv, x, y):
    """via1 box with its met1 enclosure in one direction (via.5a) drawn around it."""
    cv.paint("m1", (x - V1 / 2, y - V1 / 2 - 0.035, x + V1 / 2, y + V1 / 2 + 0.035))
    cv.paint("v1", (x - V1 / 2, y - V1 / 2, x + V1 / 2, y + V1 / 2))


def _via2(cv, x, y):
    """via2 box with met2 (via2.4a, one direction) and met3 (met3.4) enclosures."""
    cv.paint("m2", (x - V2 / 2 - 0.05, y - V2 / 2, x + V2 / 2 + 0.05, y + V2 / 2))
    cv.paint("m3", (x - M3_W / 2, y - M3_W / 2, x + M3_W / 2, y + M3_W / 2))
    cv.paint("v2", (x - V2 / 2, y - V2 / 2, x + V2 / 2, y + V2 / 2))


RING_X = -0.79          # the ring's left side (li), from the device centre


def _rail(row):
    return "VSS" if "nfet" in row[0][1] else "VDD"


def _params(w, l):
    return {"w": w, "l": l, "nf": 1, "guard": 1, "topc": 0, "botc": 1}


def _orient(dev):
    """(name, model, left, g, right, w, l): a rail on the left (tied to the ring)."""
    name, model, d, g, s, b, w, l = dev
    if d in RAILS and s not in RAILS:
        d, s = s, d
    return name, model, s, g, d, w, l


def draw(sizing: dict, workdir: Path) -> Drawn:
    devs = [_orient(d) for d in netlist.flat(sizing)]
    variants = sorted({(m, w, l) for _, m, _, _, _, w, l in devs})
    geos = lprobe.probe([(m, _params(w, l)) for m, w, l in variants], workdir)
    geo = {(m, w, l): geos[lprobe.key(m, _params(w, l))] for m, w, l in variants}
    P = max(g["bbox"][2] - g["bbox"][0] for g in geo.values())
    # rows: one n row and one p row per group of cells (GROUPS), the n and p devices of a cell in the
    # same columns, so a cell's internal nets stay in its own columns (short tracks, no trunk across
    # other cells' dynamic nodes); the mux, sel inverters and buffer form the last pair
    rows = []
    for grp in GROUPS:
        mine = [d for d in devs if _group(d[0]) in grp]
        rows.append([d for d in mine if "nfet" in d[1]])
        rows.append([d for d in mine if "pfet" in d[1]])
    rows = [row for row in rows if row]
    if sum(len(r) for r in rows) != len(devs):
        raise RuntimeError("layout: a device belongs to no group")
    R = len(rows)
    # terminals per channel: channel c is below row c and above row c-1
    term = [dict() for _ in range(R + 1)]        # net -> [x]
    for r, row in enumerate(rows):
        for i, (name, m, left, g, right, w, l) in enumerate(row):
            xc = i * P
            term[r + 1].setdefault(left, []).append(xc - SD)
            term[r + 1].setdefault(right, []).append(xc + SD)
            term[r].setdefault(g, []).append(xc + P / 2)
        # every row's ring chain tied to its rail at the first device (ring left side, up in met1)
        term[r + 1].setdefault(_rail(row), []).append(RING_X)
    pins = netlist.PINS
    chans = {}
    for c, t in enumerate(term):
        for n in t:
            chans.setdefault(n, []).append(c)
    # trunks: nets in more than one channel, and the pins (a pin is drawn on its trunk)
    width = (max(len(r) for r in rows) - 1) * P
    cols = {}                  # column index -> [(c0, c1)]
    trunk = {}
    ncol = int((width + P) / COL_P)
    x_col = lambda j: -P / 2 + 0.35 + j * COL_P   # noqa: E731

    def take(net, want, span):
        order = sorted(range(ncol), key=lambda j: abs(x_col(j) - want))
        for j in order:
            if all(span[1] < a - 0 or span[0] > b + 0 for a, b in cols.get(j, [])):
                cols.setdefault(j, []).append(span)
                trunk[net] = (x_col(j), span)
                return
        raise RuntimeError(f"no trunk column for {net}")
    need = sorted([n for n in chans if len(chans[n]) > 1 or n in pins],
                  key=lambda n: (n not in RAILS, -(max(chans[n]) - min(chans[n]))))
    for n in need:
        xs = [x for c in chans[n] for x in term[c][n]]
        want = {"VSS": -P, "VDD": width + P}.get(n, statistics.median(xs))
        take(n, want, (min(chans[n]) - 0.5, max(chans[n]) + 0.5))
    # tracks: left-edge packing per channel
    tracks = []                # per channel: net -> (track index, x0, x1)
    for c, t in enumerate(term):
        iv = []
        for n, xs in t.items():
            xx = xs + ([trunk[n][0]] if n in trunk else [])
            iv.append((min(xx) - 0.25, max(xx) + 0.25, n))
        iv.sort()
        ends, assign = [], {}
        for a, b, n in iv:
            for k, e in enumerate(ends):
                if a > e + 0.3:
                    ends[k] = b
                    assign[n] = (k, a, b)
                    break
            else:
                ends.append(b)
                assign[n] = (len(ends) - 1, a, b)
        tracks.append((assign, len(ends)))
    # y: rows top-aligned, channels sized by their tracks
    heights = [max(geo[(d[1], d[5], d[6])]["bbox"][3] - geo[(d[1], d[5], d[6])]["bbox"][1] for d in row)
               for row in rows]
    y = 0.0
    ch_y0, row_top = [], []
    for c in range(R + 1):
        ch_y0.append(y)
        y += 2 * CH_MARGIN + max(0, tracks[c][1] - 1) * TRACK_P
        if c < R:
            y += heights[c]
            row_top.append(y)
    track_y = lambda c, k: ch_y0[c] + CH_MARGIN + k * TRACK_P   # noqa: E731

    cv = Canvas()
    vy = {}                    # (channel, net) -> track y
    for c in range(R + 1):
        for n, (k, a, b) in tracks[c][0].items():
            vy[(c, n)] = track_y(c, k)
            cv.hwire("m2", a, b, track_y(c, k), TRACK_W)
    for r, row in enumerate(rows):
        for i, (name, m, left, g, right, w, l) in enumerate(row):
            gg = geo[(m, w, l)]
            xc = i * P
            yc = row_top[r] - gg["bbox"][3]
            cv.inst(m, f"X{name}", _params(w, l), xc, yc, gg)
            m1 = sorted(gg["layers"]["m1"], key=lambda q: q[3] - q[1])
            pad = m1[0]
            st = sorted(m1[1:], key=lambda q: q[0])
            # S/D: stripes up to the channel above
            for net, q in ((left, st[0]), (right, st[1])):
                ty = vy[(r + 1, net)]
                x0, x1 = xc + q[0], xc + q[2]
                cv.paint("m1", (x0, yc + q[1], x1, ty + V1 / 2))
                xm = (x0 + x1) / 2
                _via1(cv, xm, ty)
            # rail source tied to its ring in li (mid-height of the S stripe)
            li = gg["layers"]["li"]
            ring_l = min(li, key=lambda q: q[0])
            if left in RAILS:
                sl = [q for q in li if q[0] < st[0][2] and q[2] > st[0][0] and q[3] - q[1] > 0.3 and q is not ring_l]
                s = min(sl, key=lambda q: abs((q[0] + q[2]) / 2 - (st[0][0] + st[0][2]) / 2))
                ym = yc + (s[1] + s[3]) / 2
                inner = [q for q in li if q[2] - q[0] < 0.2 and q[0] < 0 and q[3] - q[1] > 1.0]
                xr = xc + max(q[2] for q in inner)
                cv.paint("li", (xr - 0.1, ym - 0.085, xc + s[2], ym + 0.085))
            # gate: pad -> right, beside the device down to the channel below
            xg = xc + P / 2
            ty = vy[(r, g)]
            py0, py1 = yc + pad[1], yc + pad[3]
            cv.paint("m1", (xc + pad[0], py0, xg + GATE_W / 2, py1))
            cv.paint("m1", (xg - GATE_W / 2, ty - V1 / 2, xg + GATE_W / 2, py1))
            _via1(cv, xg, ty)
        # ring tie of the first device: mcon on the ring's left side, met1 up to the rail track
        g0 = geo[(row[0][1], row[0][5], row[0][6])]
        y_tie = row_top[r] - g0["bbox"][3] + max(q[3] for q in g0["layers"]["li"]) - 0.45
        ty = vy[(r + 1, _rail(row))]
        cv.paint("mcon", (RING_X - 0.085, y_tie - 0.085, RING_X + 0.085, y_tie + 0.085))
        cv.paint("m1", (RING_X - 0.115, y_tie - 0.145, RING_X + 0.115, y_tie + 0.145))
        cv.paint("m1", (RING_X - 0.115, y_tie, RING_X + 0.115, ty))
        _via1(cv, RING_X, ty)
        # tap bridges between neighbouring rings
        for i in range(len(row) - 1):
            a, b = row[i], row[i + 1]
            ga, gb = geo[(a[1], a[5], a[6])], geo[(b[1], b[5], b[6])]
            ta, tb = row_top[r] - ga["bbox"][3], row_top[r] - gb["bbox"][3]
            la = max(ga["layers"]["li"], key=lambda q: q[2])          # ring right side of a
            lb = min(gb["layers"]["li"], key=lambda q: q[0])          # ring left side of b
            y0 = max(ta + la[1], tb + lb[1])
            y1 = min(ta + la[3], tb + lb[3])
            lay = "psd" if "nfet" in a[1] else "nsd"
            cv.paint(lay, (i * P + la[0], y0, (i + 1) * P + lb[2], y1))
    # trunks
    for n, (x, span) in trunk.items():
        ys = [vy[(c, n)] for c in chans[n]]
        if len(ys) > 1:
            cv.paint("m3", (x - M3_W / 2, min(ys) - M3_W / 2, x + M3_W / 2, max(ys) + M3_W / 2))
        for yy in ys:
            _via2(cv, x, yy)
        if n in pins:
            yy = ys[0]
            use = "POWER" if n == "VDD" else "GROUND" if n == "VSS" else "SIGNAL"
            d = "OUTPUT" if n == "out" else "INOUT" if n in RAILS else "INPUT"
            cv.pin(n, "m3", (x - M3_W / 2, yy - M3_W / 2, x + M3_W / 2, yy + M3_W / 2), use=use, direction=d)
    for t in netlist.taps():
        c = chans[t][0]
        a, b = tracks[c][0][t][1:]
        cv.label(t, "m2", (a, vy[(c, t)] - 0.1, a + 0.2, vy[(c, t)] + 0.1))
    cv.notes["rows"] = len(rows)
    return Drawn(cv, netlist.render(sizing, "lvs"), CELL)


def checks(gds: Path, notes: dict) -> dict:
    """Every device's diffusion enclosed by a closed tap ring (its own gencell guard ring)."""
    flat = lchecks._flat(gds, CELL)
    dl, tl = tech.gds("diff"), tech.gds("tap")
    diff = flat.get_polygons(layer=dl[0], datatype=dl[1])
    tap = flat.get_polygons(layer=tl[0], datatype=tl[1])
    if not diff:
        return {"guard_rings": {"pass": False, "reason": "no active devices"}}
    bad = 0
    for poly in diff:
        (a, b), (c, d) = poly.bounding_box()
        near = [t for t in tap if t.bounding_box()[0][0] < c + 1.5 and t.bounding_box()[1][0] > a - 1.5
                and t.bounding_box()[0][1] < d + 1.5 and t.bounding_box()[1][1] > b - 1.5]
        if not lchecks.ring_encloses(near, (a, b, c, d), step=0.05)["pass"]:
            bad += 1
    return {"guard_rings": {"pass": bad == 0, "devices": len(diff), "open": bad}}
