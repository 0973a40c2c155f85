"""The div_chain netlist: the topology (Python data), rendered by Jinja2 (templates/div_chain.spice.j2)
and expanded flat for the layout generator. One topology for both, so the layout draws what the
netlist says and LVS compares them.

Cell (ports VDD VSS ck q): the TSPC/ETSPC divide-by-2 of 'Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator in 0.18 um CMOS', section 2.5 (Frequency divider) (three stages,
qb fed back to the data input) with a tap inverter q = not qb that clocks the next cell and a second
inverter m = not qb (the mux tap) that drives the long route to the mux. Mux: a tree of transmission-gate 2:1 muxes (sel0 first), sel inverted by our own inverters.
Buffer: two inverters driving the load.
"""
from __future__ import annotations

from pathlib import Path

from finetank import netlist as fnet

HERE = Path(__file__).resolve().parent
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
PINS = ["VDD", "VSS", "clk", "sel0", "sel1", "sel2", "out"]
N_STAGES = 8

# (device, drain, gate, source, type): the divide-by-2 cell, ports VDD VSS ck q
CELL = [
    ("mp1", "n1", "qb", "VDD", "p"),     # stage 1: p-latch, transparent while ck is low
    ("mp2", "x", "ck", "n1", "p"),
    ("mn1", "x", "qb", "VSS", "n"),
    ("mp3", "y", "ck", "VDD", "p"),      # stage 2: precharge (ck low) / evaluate (ck high)
    ("mn2", "y", "x", "n2", "n"),
    ("mn3", "n2", "ck", "VSS", "n"),
    ("mp4", "qb", "y", "VDD", "p"),      # stage 3: evaluate while ck is high, holds while low
    ("mn4", "qb", "ck", "n3", "n"),
    ("mn5", "n3", "y", "VSS", "n"),
    ("tp", "q", "qb", "VDD", "p"),       # tap inverter
    ("tn", "q", "qb", "VSS", "n"),
    ("mp", "m", "qb", "VDD", "p"),       # mux-tap inverter: m = not qb drives the long route to the mux,
    ("mn", "m", "qb", "VSS", "n"),       # so the tap q (the next cell's clock) carries only a local wire
]
CELL_PORTS = ["VDD", "VSS", "ck", "q", "m"]


def taps() -> list[str]:
    return [f"tap{k}" for k in range(1, N_STAGES + 1)]


def mtaps() -> list[str]:
    return [f"mtap{k}" for k in range(1, N_STAGES + 1)]


def mux_tree() -> list[tuple]:
    """(name, in0, in1, sel, selb, y): in0 passes while sel = 0. sel = k selects (m)tap k+1."""
    t = mtaps()
    out = [(f"mx1_{j}", t[2 * j], t[2 * j + 1], "sel0", "selb0", f"m1_{j}") for j in range(4)]
    out += [(f"mx2_{j}", f"m1_{2 * j}", f"m1_{2 * j + 1}", "sel1", "selb1", f"m2_{j}") for j in range(2)]
    out += [("mx3_0", "m2_0", "m2_1", "sel2", "selb2", "mux")]
    return out


def flat(s: dict) -> list[tuple]:
    """Every transistor of the block, flat: (name, model, d, g, s, b, w, l)."""
    L = s["l"]
    devs = []

    def add(name, typ, d, g, src, w):
        devs.append((name, PFET if typ == "p" else NFET, d, g, src, "VDD" if typ == "p" else "VSS", w, L))
    ck = "clk"
    for k, kind in enumerate(s["stages"], 1):
        q = f"tap{k}"
        sz = s["cells"][kind]
        m = {"VDD": "VDD", "VSS": "VSS", "ck": ck, "q": q, "m": f"mtap{k}"}
        for dev, d, g, src, typ in CELL:
            add(f"s{k}_{dev}", typ, *(m.get(n, f"s{k}_{n}") for n in (d, g, src)), sz[dev])
        ck = q
    mx = s["mux"]
    for i in range(3):
        add(f"si{i}_p", "p", f"selb{i}", f"sel{i}", "VDD", mx["sinvp"])
        add(f"si{i}_n", "n", f"selb{i}", f"sel{i}", "VSS", mx["sinvn"])
    for name, a, b, sel, selb, y in mux_tree():
        add(f"{name}_n0", "n", y, selb, a, mx["tgn"])
        add(f"{name}_p0", "p", y, sel, a, mx["tgp"])
        add(f"{name}_n1", "n", y, sel, b, mx["tgn"])
        add(f"{name}_p1", "p", y, selb, b, mx["tgp"])
    bf = s["buf"]
    add("b1_p", "p", "ob", "mux", "VDD", bf["p1"])
    add("b1_n", "n", "ob", "mux", "VSS", bf["n1"])
    add("b2_p", "p", "out", "ob", "VDD", bf["p2"])
    add("b2_n", "n", "out", "ob", "VSS", bf["n2"])
    return devs


def render(s: dict, view: str = "sim") -> str:
    if view not in ("sim", "lvs"):
        raise ValueError(f"view {view!r}: expected 'sim' or 'lvs'")
    env = fnet.env(HERE / "templates")
    kinds = sorted(set(s["stages"]))
    return env.get_template("div_chain.spice.j2").render(
        view=view, s=s, kinds=kinds, cell=CELL, cell_ports=CELL_PORTS, taps=taps(), mux=mux_tree(),
        pins=PINS, NFET=NFET, PFET=PFET)
