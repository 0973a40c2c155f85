"""Layout blocks: MOS rows (pair, tail, switches, fine caps), MiM rows, bias resistors,
spiral + patterned ground shield, guard ring.  All numbers come from the sizing dict, the
probe geometry of the gencells, or finetank.tech."""
from __future__ import annotations

from finetank.devices import spiral as sp
from finetank import tech
from .canvas import Canvas, R

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TRACK_W, TRACK_P = 0.3, 0.6
V2_OFF = 0.5       # via2 offset from the stripe's via1 along a met3-doubled track (um)
M3_BREAK = 0.6     # half-gap left in met3-doubled tracks at a break (um)
M3_ENC_V2 = 0.065   # via2.5: met3 enclosure of the via2 cut beyond the drawn contact (um)


def nfet_params(w, l, side):
    return {"w": w, "l": l, "nf": 1, "guard": 0, "topc": int(side == "t"), "botc": int(side == "b")}


def _bb(rects):
    return [min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects)]


def nfet_geo(geo):
    """Stripes (left, right) and gate pad from the probe met1 rects (cell coords)."""
    m1 = sorted(geo["layers"]["m1"], key=lambda r: r[3] - r[1])
    pad, a, b = m1[0], m1[-2], m1[-1]
    left, right = sorted([a, b], key=lambda r: r[0])
    diff = _bb(geo["layers"]["diff"])
    return {"left": left, "right": right, "pad": pad, "diff": diff}


def mos_row(cv: Canvas, name, x0, y0, devs, w, l, geos, pitch, track_nets, ext=None, straps=(),
            track_w=TRACK_W, track_p=TRACK_P, m3_nets=(), v2_fill=(), m3_ext=(), m3_breaks=(), gate_ext=None,
            widths=None):
    """Row of nf=1 nfets. devs: list of (d, g, s, side). Device k centre at x0+k*pitch; diffusion
    bottom at y0. side: 't' or 'b' (gate contact on top / bottom), or a key of geos that starts with
    one of them and names a device drawn at widths[key] instead of w (its own probe geometry). S on the left stripe, D on the right. track_nets: S/D nets bottom-up (one met2
    track each, track_w wide at track_p pitch). m3_nets: tracks doubled in met3 over the stripes
    (via2 at every stripe; never two adjacent tracks). v2_fill: tracks given via2 (up to a met3
    sheet the caller draws) in every gap between their via1s. ext: net -> (xa, xb) to stretch its
    track/gate bus (gate_ext, if given, for the gate buses instead); m3_ext: met3-doubled nets whose met3 also runs to their ext points. A None in
    devs is an empty slot (its x lands in info["slots"]); m3_breaks: x where the met3 tracks leave
    a gap (M3_BREAK each side) for another net's via stack. Returns geometry info."""
    ext = ext or {}
    info = {"tracks": {}, "bus": {}, "x": [], "pads": [], "slots": []}
    stripes = {}
    for k, dev in enumerate(devs):
        if dev is None:
            info["slots"].append(x0 + k * pitch)
            continue
        d, g, s, side = dev
        geo = geos[side]
        ng = nfet_geo(geo)
        x = x0 + k * pitch
        y = y0 - ng["diff"][1]
        cv.inst(NFET, f"{name}_{k}", nfet_params((widths or {}).get(side, w), l, side[0]), x, y, geo)
        L = [x + ng["left"][0], y + ng["left"][1], x + ng["left"][2], y + ng["left"][3]]
        Rr = [x + ng["right"][0], y + ng["right"][1], x + ng["right"][2], y + ng["right"][3]]
        P = [x + ng["pad"][0], y + ng["pad"][1], x + ng["pad"][2], y + ng["pad"][3]]
        stripes.setdefault(s, []).append(L)
        stripes.setdefault(d, []).append(Rr)
        info["pads"].append((g, side[0], P))
        info["x"].append(x)
        if d == g == s:        # dummy: gate strapped to its own S/D stripes
            if side[0] == "t":
                cv.paint("m1", (L[0], L[3] - 0.3, Rr[2], P[3]))
            else:
                cv.paint("m1", (L[0], P[1], Rr[2], L[1] + 0.3))
        sy0, sy1 = L[1], L[3]
    vs = tech.via_size("m1", "m2")
    vs2 = tech.via_size("m2", "m3")
    m3w = tech.snap(max(tech.rules()["m3_w"], vs2 + 2 * M3_ENC_V2))
    for a, b in zip(track_nets, track_nets[1:]):
        if a in m3_nets and b in m3_nets and track_p < m3w + tech.rules()["m3_s"]:
            raise ValueError(f"{name}: adjacent met3-doubled tracks {a}, {b} at pitch {track_p}")
    for t, net in enumerate(track_nets):
        ty = sy0 + 0.2 + track_w / 2 + t * track_p
        if ty + track_w / 2 + 0.15 > sy1:
            raise ValueError(f"{name}: no room for track {net} (w={w})")
        xs = [ (r[0] + r[2]) / 2 for r in stripes.get(net, [])]
        xa, xb = min(xs), max(xs)
        if net in ext:
            xa, xb = min(xa, ext[net][0]), max(xb, ext[net][1])
        cv.hwire("m2", xa - 0.25, xb + 0.25, ty, track_w)
        for xc in xs:
            cv.paint("v1", (xc - vs / 2, ty - vs / 2, xc + vs / 2, ty + vs / 2))
            cv.paint("m1", (xc - vs / 2, ty - vs / 2 - 0.07, xc + vs / 2, ty + vs / 2 + 0.07))
        if net in m3_nets:
            # parallel met3 over the stripes (to the ext points too for m3_ext nets); via2 beside
            # each stripe's via1 (a via2 painted over it would replace it), on an m2 pad
            xvs = _v2_sites(sorted(xs), vs, vs2, breaks=m3_breaks)
            span = xvs + xs + (list(ext[net]) if net in m3_ext and net in ext else [])
            lo, hi = min(span) - m3w / 2, max(span) + m3w / 2
            cuts = sorted(b for b in m3_breaks if lo < b < hi)
            edges = [lo] + [e for b in cuts for e in (b - M3_BREAK, b + M3_BREAK)] + [hi]
            p2 = tech.pad_size("m2") / 2
            for a, b in zip(edges[::2], edges[1::2]):
                seg = [xv for xv in xvs if a - 1e-9 <= xv - m3w / 2 and xv + m3w / 2 <= b + 1e-9]
                if not seg:
                    raise ValueError(f"{name}: met3 segment of {net} at x {a:.2f}..{b:.2f} has no via2")
                cv.hwire("m3", a, b, ty, m3w)
                info.setdefault("m3_vias", {}).setdefault(net, []).extend(seg)
                for xv in seg:
                    cv.paint("m2", (xv - p2, ty - p2, xv + p2, ty + p2))
                    cv.paint("v2", (xv - vs2 / 2, ty - vs2 / 2, xv + vs2 / 2, ty + vs2 / 2))
        if net in v2_fill:
            # the track ends count as boundaries (0.1 um m2 enclosure), the via1s with 0.1 um clear
            e = vs / 2 + 0.1
            # (an ext point is where the caller lands its own via: kept clear like a via1)
            sites = sorted(set(xs) | (set(ext[net]) if net in ext else set()))
            sx = [xa - 0.25 + 0.1 - e] + sites + [xb + 0.25 - 0.1 + e]
            for a, b in zip(sx, sx[1:]):
                x0v, x1v = a + e, b - e
                if x1v - x0v >= vs2:
                    cv.paint("v2", (x0v, ty - track_w / 2 + 0.05, x1v, ty + track_w / 2 - 0.05))
        info["tracks"][net] = ty
    for side in ("t", "b"):
        pads = [(g, P) for g, sd, P in info["pads"] if sd == side]
        real = [(g, P) for g, P in pads if not _is_dummy_gate(devs, g)]
        if not real:
            continue
        gnets = {g for g, _ in real}
        if len(gnets) != 1:
            raise ValueError(f"{name}: gate nets {gnets} on side {side}")
        g = gnets.pop()
        xa, xb = min(P[0] for _, P in real), max(P[2] for _, P in real)
        gx = ext if gate_ext is None else gate_ext
        if g in gx:
            xa, xb = min(xa, gx[g][0]), max(xb, gx[g][1])
        P = real[0][1]
        by0, by1 = (P[1], P[1] + 0.33) if side == "t" else (P[3] - 0.33, P[3])
        cv.paint("m1", (xa, by0, xb, by1))
        info["bus"][g] = ((by0 + by1) / 2, side)
    info["stripes"] = stripes
    info["y"] = (sy0, sy1)
    return info


def _v2_sites(xs, vs1, vs2, gap=0.3, gap1=0.1, breaks=()):
    """Via2 x positions along a met3-doubled track: one beside each stripe's via1 (V2_OFF to the
    right, else left), at least gap1 clear of every via1 and gap of the other via2s, within the stripes'
    span, and outside the met3 breaks (the via's half-width and 0.1 um beyond M3_BREAK)."""
    out = []
    for xc in xs:
        for cand in (xc + V2_OFF, xc - V2_OFF):
            if xs[0] - V2_OFF <= cand <= xs[-1] + V2_OFF \
                    and all(abs(cand - a) >= (vs1 + vs2) / 2 + gap1 for a in xs) \
                    and all(abs(cand - b) >= vs2 + gap for b in out) \
                    and all(abs(cand - b) >= M3_BREAK + vs2 / 2 + 0.1 for b in breaks):
                out.append(cand)
                break
    return out


def _is_dummy_gate(devs, g):
    return g == "VSS"


def via_size_box(cv, layer, x, y, sx, sy):
    cv.paint(layer, (x - sx / 2, y - sy / 2, x + sx / 2, y + sy / 2))


def guard_ring(cv: Canvas, box, width=0.8):
    """Closed p+ tap ring (psd + li + met1, contacts along the whole ring) on VSS."""
    x0, y0, x1, y1 = box
    h = width / 2
    sides = [(x0 - h, y0 - h, x1 + h, y0 + h), (x0 - h, y1 - h, x1 + h, y1 + h),
             (x0 - h, y0 - h, x0 + h, y1 + h), (x1 - h, y0 - h, x1 + h, y1 + h)]
    for s in sides:
        cv.paint("psd", (s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1))
        cv.paint("li", s)
        cv.paint("m1", s)
    c = 0.17 / 2 + 0.02
    for (a, b, cc, d) in sides:
        xm, ym = (a + cc) / 2, (b + d) / 2
        if cc - a > d - b:
            cv.paint("psc", (a + 0.3, ym - c, cc - 0.3, ym + c))
            cv.paint("mcon", (a + 0.3, ym - c, cc - 0.3, ym + c))
        else:
            cv.paint("psc", (xm - c, b + 0.3, xm + c, d - 0.3))
            cv.paint("mcon", (xm - c, b + 0.3, xm + c, d - 0.3))
    cv.notes["guard_ring"] = list(box)


def spiral(cv: Canvas, geom, x0, y0, ports_only=False, port_nets: dict | None = None):
    """The spiral's met5/via4/met4 + rm5 patches translated to (x0, y0). Returns absolute ports.
    ports_only: draw only the three met5 port pads, each the pin of its net (port_nets: the block's
    net on each port P1, P2, CT) -- the resistance-extraction view: the spiral is its lumped model, and its terminals
    sit on the extracted networks where the drawn spiral meets them (the tile-edge pins of these
    nets are left unlabelled, as one net's two same-named labels would be shorted together)."""
    p = sp.polygons(geom)
    if ports_only:
        p = {"met5": [], "met4": [], "via4": [], "rm5": [], "ports": p["ports"]}
        for k, net in port_nets.items():
            r = p["ports"][k][1]
            cv.pin(net, "m5", (r[0] + x0, r[1] + y0, r[2] + x0, r[3] + y0),
                   use="POWER" if k == "CT" else "SIGNAL")
    g = (tech.rules()["v4_w"] - (p["via4"][0][2] - p["via4"][0][0])) / 2 if p["via4"] else 0.0
    for lay, key in (("m5", "met5"), ("m4", "met4"), ("v4", "via4"), ("rm5", "rm5")):
        e = g if lay == "v4" else 0.0     # magic via4 = cut + enclosure
        for r in p[key]:
            cv.paint(lay, (r[0] + x0 - e, r[1] + y0 - e, r[2] + x0 + e, r[3] + y0 + e))
    ports = {k: (v[1][0] + x0, v[1][1] + y0, v[1][2] + x0, v[1][3] + y0) for k, v in p["ports"].items()}
    fp = sp.footprint(geom)
    cv.notes["spiral"] = [fp[0] + x0, fp[1] + y0 + geom.lead_len, fp[2] + x0, fp[3] + y0]
    return ports


def shield(cv: Canvas, box, finger=2.0, gap=1.0, clear=1.0, layer="m1"):
    """Patterned ground shield: four comb quadrants with fingers perpendicular to the spiral
    sides, spines along the outer edge open at one corner (no closed loop)."""
    x0, y0, x1, y1 = box
    cx, cy, H = (x0 + x1) / 2, (y0 + y1) / 2, (x1 - x0) / 2
    sw = finger
    p = finger + gap
    n = int((2 * H - 2 * sw) // p)
    # spines: bottom (from x0), left, top, right (stopping short of the bottom spine)
    cv.paint(layer, (x0, y0, x1 - sw - gap, y0 + sw))
    cv.paint(layer, (x0, y0, x0 + sw, y1))
    cv.paint(layer, (x0, y1 - sw, x1, y1))
    cv.paint(layer, (x1 - sw, y0 + sw + gap, x1, y1))
    for k in range(n):
        a = -H + sw + gap / 2 + k * p + gap / 2
        b = a + finger
        if b > H - sw - gap / 2:
            break
        m = max(abs(a), abs(b)) + clear          # |u| edge of this finger + clearance
        depth = H - sw - m                        # finger length from the spine inwards
        if depth <= 0.5:
            continue
        # top/bottom triangles: vertical fingers
        cv.paint(layer, (cx + a, y1 - sw - depth, cx + b, y1 - sw + 0.01))
        cv.paint(layer, (cx + a, y0 + sw - 0.01, cx + b, y0 + sw + depth))
        # left/right triangles: horizontal fingers
        cv.paint(layer, (x0 + sw - 0.01, cy + a, x0 + sw + depth, cy + b))
        cv.paint(layer, (x1 - sw - depth, cy + a, x1 - sw + 0.01, cy + b))
    cv.notes["shield"] = list(box)


def tap_strip(cv: Canvas, x0, x1, y, width=0.5):
    """Horizontal p+ tap strip (psd + li + contacts) for latch-up distance; ties to the ring li."""
    cv.paint("psd", (x0, y - width / 2 - 0.12, x1, y + width / 2 + 0.12))
    cv.paint("li", (x0, y - width / 2, x1, y + width / 2))
    c = 0.105
    cv.paint("psc", (x0 + 0.4, y - c, x1 - 0.4, y + c))
