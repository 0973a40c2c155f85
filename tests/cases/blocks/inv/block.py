"""Example block: a CMOS inverter taken through the shared flow (spec, bench, layout, DRC, LVS, spec
check). Imported by file path (finetank.block.load), not as a package: absolute imports only."""
from __future__ import annotations

from pathlib import Path

from finetank import netlist, sim
from finetank.budget import Deck
from finetank.block import BUILD
from finetank.layout import checks as lchecks
from finetank.layout import probe as lprobe
from finetank.layout.canvas import Canvas
from finetank.layout.flow import Drawn

HERE = Path(__file__).resolve().parent
NAME = HERE.name                 # "inv": the folder's name is the block's name
CELL = "inv"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def _env():
    return netlist.env(HERE / "templates")


# ---------------------------------------------------------------- netlist
def render(blk, sizing: dict, view: str = "sim") -> str:
    """The subckt `inv VDD VSS in out`; the same text for 'sim' and 'lvs' (no parasitic devices)."""
    if view not in ("sim", "lvs"):
        raise ValueError(f"view {view!r}: expected 'sim' or 'lvs'")
    return _env().get_template("inv.spice.j2").render(view=view, **sizing)


# ---------------------------------------------------------------- benches
def job_dc(pt, sizing: dict) -> dict:
    """DC sweep of `in` from 0 to VDD: switching threshold, output levels, supply leakage."""
    wd = BUILD / NAME / "sim" / pt.key
    wd.mkdir(parents=True, exist_ok=True)
    dut = wd / "inv.spice"
    dut.write_text(render(None, sizing, "sim"))
    deck = _env().get_template("benches/dc.spice.j2").render(
        lib=sim.model_lib(pt.corner), corner=pt.corner, temp=pt.temp, vdd=pt.vdd, view=pt.view,
        dut=dut.name, step=0.001)
    rows = sim.parse_kv(sim.run_deck(deck, wd, "dc", timeout=120), "INV")
    if len(rows) != 1:
        raise sim.SimError(f"{wd / 'dc.log'}: expected one INV result line, got {len(rows)}")
    return rows[0]


JOBS = {"dc": job_dc}
# what each bench runs (the CI budget, finetank.budget): one DC deck, no transient
COST = {"dc": lambda pt, sizing: [Deck(pt.view, 0.0, 1)]}


def measure(blk, p: dict) -> dict:
    out = {}
    if "dc" in p:
        d, vdd = p["dc"], float(p["vdd"])
        out["switching_threshold"] = (d["vm"] / vdd, f"V_M = {d['vm']:.4f} V at VDD {vdd:g} V")
        out["out_high"] = (vdd - d["voh"], f"V_OH = {d['voh']:.5f} V (in = 0)")
        out["out_low"] = (d["vol"], "in = VDD")
        out["leakage"] = (max(d["ileak_lo"], d["ileak_hi"]) * 1e9,
                          f"in=0: {d['ileak_lo'] * 1e9:.3g} nA, in=VDD: {d['ileak_hi'] * 1e9:.3g} nA")
        out["gain"] = (d["gain"], "max |dV(out)/dV(in)|")
    return out


# ---------------------------------------------------------------- layout
def _params(s: dict, gate_top: bool) -> dict:
    """One finger with the gencell's own guard ring (p-tap for the nfet, n-tap in nwell for the
    pfet), gate contact on one side only."""
    return {"w": s["w"], "l": s["l"], "nf": 1, "guard": 1, "topc": int(gate_top), "botc": int(not gate_top)}


def _geo(geo: dict, x: float, y: float) -> dict:
    """Gate pad, S/D stripes (met1) and the ring's li sides of a placed variant (absolute)."""
    def mv(r):
        return [r[0] + x, r[1] + y, r[2] + x, r[3] + y]
    m1 = sorted(geo["layers"]["m1"], key=lambda r: r[3] - r[1])
    left, right = sorted(m1[-2:], key=lambda r: r[0])
    li = geo["layers"]["li"]
    x0 = min(r[0] for r in li)
    x1 = max(r[2] for r in li)
    ring_l = [r for r in li if r[0] == x0 and r[3] - r[1] > r[2] - r[0]][0]
    ring_r = [r for r in li if r[2] == x1 and r[3] - r[1] > r[2] - r[0]][0]
    # the S/D li stripes: the tall li rects that are not ring sides
    sd = sorted([r for r in li if r not in (ring_l, ring_r) and r[3] - r[1] > 0.4], key=lambda r: r[0])
    return {"pad": mv(m1[0]), "s": mv(left), "d": mv(right), "ring_l": mv(ring_l), "ring_r": mv(ring_r),
            "li_s": mv(sd[0]), "bbox": mv(geo["bbox"])}


def layout(blk, sizing: dict, workdir: Path, **kw) -> Drawn:
    """nfet (bottom, gate contact below) and pfet (top, gate contact above), each in its own guard
    ring; drains joined by a met1 strap across the gap (out), sources to their rings by li, the gates
    by a met1 loop round the left side (in); VSS/VDD pins on mcon pads on the rings' right sides."""
    workdir = Path(workdir)
    pn, pp = _params(sizing["nfet"], gate_top=False), _params(sizing["pfet"], gate_top=True)
    geos = lprobe.probe([(NFET, pn), (PFET, pp)], workdir)
    gn, gp = geos[lprobe.key(NFET, pn)], geos[lprobe.key(PFET, pp)]
    cv = Canvas()
    gap = 0.6                                       # nfet bbox (psdm) to pfet bbox (nwell)
    yn = 0.0
    yp = yn + gn["bbox"][3] + gap - gp["bbox"][1]
    cv.inst(NFET, "MN", pn, 0.0, yn, gn)
    cv.inst(PFET, "MP", pp, 0.0, yp, gp)
    n, p = _geo(gn, 0.0, yn), _geo(gp, 0.0, yp)

    # out: drain stripes joined straight across both rings' facing sides (li only there)
    dx0, dx1 = max(n["d"][0], p["d"][0]), min(n["d"][2], p["d"][2])
    cv.paint("m1", (dx0, n["d"][1], dx1, p["d"][3]))
    ymid = (n["bbox"][3] + p["bbox"][1]) / 2
    cv.pin("out", "m1", (dx0, ymid - 0.15, dx1, ymid + 0.15), direction="OUTPUT")

    # sources to their rings in li (mid-height of the S stripe)
    for g in (n, p):
        ys = (g["li_s"][1] + g["li_s"][3]) / 2
        cv.paint("li", (g["ring_l"][0], ys - 0.1, g["li_s"][2], ys + 0.1))

    # in: met1 loop from the nfet gate pad (below) round the left to the pfet gate pad (above)
    w = 0.3
    xc_n = (n["pad"][0] + n["pad"][2]) / 2
    xc_p = (p["pad"][0] + p["pad"][2]) / 2
    yb = n["bbox"][1] - 0.4
    yt = p["bbox"][3] + 0.4
    xl = min(n["bbox"][0], p["bbox"][0]) - 0.4
    cv.paint("m1", (xc_n - w / 2, yb - w / 2, xc_n + w / 2, n["pad"][3]))
    cv.paint("m1", (xl - w / 2, yb - w / 2, xc_n + w / 2, yb + w / 2))
    cv.paint("m1", (xl - w / 2, yb - w / 2, xl + w / 2, yt + w / 2))
    cv.paint("m1", (xl - w / 2, yt - w / 2, xc_p + w / 2, yt + w / 2))
    cv.paint("m1", (xc_p - w / 2, p["pad"][1], xc_p + w / 2, yt + w / 2))
    cv.pin("in", "m1", (xl - w / 2, ymid - 0.25, xl + w / 2, ymid + 0.25), direction="INPUT")

    # supplies: mcon + met1 pad on the middle of each ring's right side
    for g, net in ((n, "VSS"), (p, "VDD")):
        r = g["ring_r"]
        xv, yv = (r[0] + r[2]) / 2, (r[1] + r[3]) / 2
        cv.via(xv, yv, "li", "m1")
        cv.pin(net, "m1", (xv - 0.25, yv - 0.25, xv + 0.25, yv + 0.25), use="POWER" if net == "VDD" else "GROUND")

    cv.notes["devices"] = {"MN": n["bbox"], "MP": p["bbox"]}
    return Drawn(cv, render(blk, sizing, "lvs"), CELL)


def layout_checks(blk, gds: Path, notes: dict) -> dict:
    """Each device's diffusion enclosed by a closed tap ring (its own guard ring): the shared
    guard_ring_check wants one ring round all diffusion; here there is one per device."""
    from finetank import tech
    flat = lchecks._flat(gds, CELL)
    dl, tl = tech.gds("diff"), tech.gds("tap")
    diff = flat.get_polygons(layer=dl[0], datatype=dl[1])
    tap = flat.get_polygons(layer=tl[0], datatype=tl[1])
    if not diff:
        return {"guard_rings": {"pass": False, "count": 2, "reason": "no active devices"}}
    per = []
    for poly in diff:
        (a, b), (c, d) = poly.bounding_box()
        per.append(lchecks.ring_encloses(tap, (a, b, c, d), step=0.05))
    n = sum(not r["pass"] for r in per) + abs(len(diff) - 2)
    return {"guard_rings": {"pass": n == 0, "count": n, "devices": per}}
