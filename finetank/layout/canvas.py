"""Drawing primitives: a canvas of painted rectangles, gencell instances and pins -> Magic Tcl."""
from __future__ import annotations

from dataclasses import dataclass, field

from finetank import tech
from finetank.tech import snap

# paint order: plain layers first, contacts last (a contact painted over metal keeps both)
_ORDER = ["psd", "nsd", "li", "m1", "m2", "m3", "m4", "m5", "rm5", "psc", "mcon", "v1", "v2", "v3", "v4"]


def R(x0, y0, x1, y1) -> tuple:
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


@dataclass
class Inst:
    device: str
    name: str
    params: dict
    x: float            # wanted cell origin (GDS origin of the generated cell)
    y: float
    geo: dict = field(default_factory=dict)   # probe geometry of the variant
    mirror: bool = False   # flipped left to right about the cell's x-symmetric bounding box


@dataclass
class Canvas:
    rects: list = field(default_factory=list)      # (layer, rect)
    insts: list = field(default_factory=list)
    pins: list = field(default_factory=list)       # (net, layer, rect, use, direction)
    notes: dict = field(default_factory=dict)      # block name -> bbox / info
    labels: list = field(default_factory=list)     # (net, layer, rect): names an internal net (no port)

    def paint(self, layer: str, r: tuple):
        if layer not in _ORDER:
            raise ValueError(f"layer {layer!r} is not drawn by Canvas.tcl (layers: {_ORDER})")
        r = R(*r)
        if r[2] - r[0] <= 0 or r[3] - r[1] <= 0:
            raise ValueError(f"empty rect {layer} {r}")
        self.rects.append((layer, r))
        return r

    def hwire(self, layer, x0, x1, y, w):
        return self.paint(layer, (x0, y - w / 2, x1, y + w / 2))

    def vwire(self, layer, x, y0, y1, w):
        return self.paint(layer, (x - w / 2, y0, x + w / 2, y1))

    def via(self, x, y, lo: str, hi: str, size: float | None = None):
        """Via stack from layer lo up to hi centred at (x, y), with landing pads."""
        i0, i1 = tech.STACK.index(lo), tech.STACK.index(hi)
        for k in range(i0, i1):
            a, b = tech.STACK[k], tech.STACK[k + 1]
            vs = size or tech.via_size(a, b)
            if (a, b) == ("m4", "m5"):
                vs = max(vs, tech.via_size(a, b))
            h = vs / 2
            self.paint(tech.VIAS[(a, b)], (x - h, y - h, x + h, y + h))
            for m in (a, b):
                p = max(tech.pad_size(m), vs) / 2
                if m == "m5":
                    p = max(p, vs / 2 + 0.12)
                self.paint(m, (x - p, y - p, x + p, y + p))

    def via_array(self, x, y, lo: str, hi: str, w: float, h: float):
        """Via stack lo -> hi as one w x h contact area per level (Magic cuts it into an array of
        cuts, and the extraction divides the contact resistance among them), with metal pads."""
        i0, i1 = tech.STACK.index(lo), tech.STACK.index(hi)
        for k in range(i0, i1):
            a, b = tech.STACK[k], tech.STACK[k + 1]
            vs = tech.via_size(a, b)
            vw, vh = max(w, vs), max(h, vs)
            self.paint(tech.VIAS[(a, b)], (x - vw / 2, y - vh / 2, x + vw / 2, y + vh / 2))
            for m in (a, b):
                e = max(0.0, (tech.pad_size(m) - vs) / 2)
                self.paint(m, (x - vw / 2 - e, y - vh / 2 - e, x + vw / 2 + e, y + vh / 2 + e))

    def pin(self, net, layer, r, use="SIGNAL", direction="INOUT"):
        self.pins.append((net, layer, R(*r), use, direction))
        self.paint(layer, r)

    def label(self, net, layer, r):
        """Name an internal net (kept by extraction, e.g. for probing it in the extracted view)."""
        self.labels.append((net, layer, R(*r)))

    def inst(self, device, name, params, x, y, geo, mirror: bool = False):
        if mirror and abs(geo["bbox"][0] + geo["bbox"][2]) > 1e-9:
            raise ValueError(f"{name}: a mirrored instance needs a bounding box symmetric in x "
                             f"about its origin (got {geo['bbox']})")
        self.insts.append(Inst(device, name, dict(params), snap(x), snap(y), geo, mirror))

    def bbox(self) -> tuple:
        xs0, ys0, xs1, ys1 = [], [], [], []
        for _, r in self.rects:
            xs0.append(r[0]); ys0.append(r[1]); xs1.append(r[2]); ys1.append(r[3])
        for i in self.insts:
            b = i.geo["bbox"]
            xs0.append(i.x + b[0]); ys0.append(i.y + b[1]); xs1.append(i.x + b[2]); ys1.append(i.y + b[3])
        return (min(xs0), min(ys0), max(xs1), max(ys1))

    def port_indices(self, port_order=None) -> list[int]:
        """Each pin's Magic port index (1-based): its net's position in port_order (the cell's
        interface, e.g. the spec's pin list; pins of one net share it), or the order of the pin()
        calls when port_order is None. A pin whose net is not in port_order, a name of port_order
        that no pin draws, or a name listed twice, is a ValueError naming them."""
        nets = [p[0] for p in self.pins]
        if port_order is None:
            return list(range(1, len(nets) + 1))
        order = list(port_order)
        twice = sorted({n for n in order if order.count(n) > 1})
        stray = sorted(set(nets) - set(order))
        undrawn = [n for n in order if n not in nets]
        if twice or stray or undrawn:
            raise ValueError("port order and pins disagree: " + "; ".join(
                f"{what}: {', '.join(names)}" for what, names in (
                    ("listed twice in the port order", twice), ("pins not in the port order", stray),
                    ("ports without a pin", undrawn)) if names))
        return [order.index(n) + 1 for n in nets]

    # ----------------------------------------------------------------- Tcl
    def tcl(self, cell: str, port_order=None) -> str:
        """Magic Tcl that draws the cell. port_order: the .subckt port order the extraction must
        write (see port_indices)."""
        index = self.port_indices(port_order)
        L = [f"cellname rename (UNNAMED) {cell}", f"load {cell} -silent", "drc off", "snap internal",
             "box 0 0 0 0"]
        for i in self.insts:
            ox, oy = i.geo["offset"]
            x, y = snap(i.x - ox), snap(i.y - oy)
            ps = " ".join(f"{k} {v}" for k, v in i.params.items())
            L.append(f"box {x}um {y}um {x}um {y}um")
            L.append(f"magic::gencell sky130::{i.device} {i.name} {ps}")
            if i.mirror:         # Magic flips the selection in place (its bounding box stays)
                L.append(f"select cell {i.name} ; sideways")
        L.append(f"select top cell")
        L.append("edit")
        for lay in _ORDER:
            for l2, r in self.rects:
                if l2 == lay:
                    L.append(f"box {r[0]}um {r[1]}um {r[2]}um {r[3]}um ; paint {tech.LAYERS[lay]}")
        for net, layer, r in self.labels:
            L.append(f"box {r[0]}um {r[1]}um {r[2]}um {r[3]}um")
            L.append(f"label {net} c {tech.LAYERS[layer]}")
        for k, (net, layer, r, use, d) in zip(index, self.pins):
            L.append(f"box {r[0]}um {r[1]}um {r[2]}um {r[3]}um")
            L.append(f"label {net} c {tech.LAYERS[layer]}")
            L.append(f"port make {k}")
            L.append(f"port use {use.lower()}")
            L.append(f"port class {d.lower()}")
        return "\n".join(L) + "\n"
