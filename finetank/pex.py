"""Shared post-layout netlist handling: Magic's extracted netlists (ext2spice, C-only hierarchical
or flat R+C from extresist) -> flat element lists -> one simulation subckt with the block's pin order.
Block-specific parts (which devices are the pair, what the tank is) live in the block."""
from __future__ import annotations

import re

def _lines(text: str) -> list[str]:
    """Join '+' continuation lines, drop comments and blanks."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s[*$]", s)[0].rstrip()     # inline comments ('**FLOATING')
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(text: str) -> dict:
    """{name: {"ports": [...], "body": [lines]}} for every .subckt."""
    subs, cur = {}, None
    for s in _lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            t = s.split()
            cur = {"ports": t[2:], "body": []}
            subs[t[1]] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            cur["body"].append(s)
    return subs


def _split(line: str):
    """-> (name, nodes, model_or_value, params) for X/M/R/C lines."""
    t = line.split()
    name = t[0]
    pos = [x for x in t[1:] if "=" not in x]
    params = [x for x in t[1:] if "=" in x]
    return name, pos[:-1], pos[-1], params


def flatten(text: str, top: str) -> dict:
    """Flatten `top` one level. Returns {"ports", "devices": [(name, nodes, model, params)],
    "caps": [(name, a, b, value)], "res": [...]}; wrapper-internal nodes -> 'inst/node'."""
    subs = parse(text)
    if top not in subs:
        raise ValueError(f"no .subckt {top} in extracted netlist")
    T = subs[top]
    devices, caps, res = [], [], []

    def emit(line, mapn, prefix):
        name, nodes, last, params = _split(line)
        nodes = [mapn(n) for n in nodes]
        kind = name[0].upper()
        nm = name if not prefix else f"{kind}{prefix}_{name[1:]}" if kind != "X" else prefix
        if kind == "C":
            caps.append((nm, nodes[0], nodes[1], last))
        elif kind == "R":
            res.append((nm, nodes, last, params))
        elif kind in "XM":
            devices.append((nm, nodes, last, params))
        else:
            raise ValueError(f"unhandled element {line}")

    for line in T["body"]:
        name, nodes, model, params = _split(line)
        if name[0].upper() == "X" and model in subs:
            sub = subs[model]
            pm = dict(zip(sub["ports"], nodes))
            inner = [b for b in sub["body"] if b[0].upper() in "XM"]

            def mapn(n, pm=pm, inst=name):
                return pm.get(n, f"{inst}/{n}")
            for b in sub["body"]:
                bn = b.split()[0]
                kind = bn[0].upper()
                if kind in "XM" and len(inner) == 1:
                    pre = name                      # single-device wrapper: keep the instance name
                else:
                    pre = f"{name}_{bn[1:]}" if kind in "XM" else name[1:] if kind != "X" else name
                if kind in "XM":
                    n2, nodes2, m2, p2 = _split(b)
                    devices.append((pre, [mapn(x) for x in nodes2], m2, p2))
                else:
                    emit(b, mapn, name[1:])
        else:
            emit(line, lambda n: n, "")
    return {"ports": T["ports"], "devices": devices, "caps": caps, "res": res}


def base(node: str) -> str:
    """Net of an extresist node ('net.t12', 'net.n3' -> 'net')."""
    return node.split(".")[0]


def _val(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    mult = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    return float(m.group(1)) * mult[m.group(2).lower()[:1]]


def floating_nets(flat: dict) -> set:
    """Nets touched only by parasitic capacitors (no device, resistor or pin): Magic tags them
    **FLOATING. They have no DC path, make the ngspice matrix singular and are dropped."""
    conn = set(flat["ports"])
    for _, nodes, _, _ in flat["devices"]:
        conn.update(nodes)
    for _, nodes, _, _ in flat["res"]:
        conn.update(nodes)
    capn = {n for _, a, b, _ in flat["caps"] for n in (a, b)}
    return capn - conn - {"0"}


def r_summary(flat: dict, skip_model: str | None = None) -> dict:
    """Extracted parasitic resistors per net: count, sum and largest (ohm)."""
    per = {}
    for _, nodes, val, _ in flat["res"]:
        if val == skip_model:
            continue
        d = per.setdefault(base(nodes[0]), {"n": 0, "sum_ohm": 0.0, "max_ohm": 0.0})
        v = _val(val)
        d["n"] += 1
        d["sum_ohm"] = round(d["sum_ohm"] + v, 4)
        d["max_ohm"] = round(max(d["max_ohm"], v), 4)
    return per


def render(flat: dict, top: str, pins: list, header: list, prelude: str | None = None,
           inst: str | None = None, drop=None, drop_res: str | None = None, n_drop_res: int = 0) -> str:
    """One subckt `top` with `pins` from a flattened extraction. prelude: text before the subckt
    (a device model such as the spiral's lumped cell) and inst its instance line inside it; drop: a
    predicate on devices to leave out (e.g. a bench that measures the passive tank); drop_res:
    resistor model extracted for a device that the prelude's model replaces, expected n_drop_res times."""
    missing = [p for p in pins if p not in flat["ports"]]
    L = list(header)
    if missing:
        L.append(f"* pins not present in the layout (left floating inside): {' '.join(missing)}")
    if prelude:
        L += [prelude.rstrip(), ""]
    L.append(f".subckt {top} " + " ".join(pins))
    if inst:
        L.append(inst)
    n_res = 0
    for name, nodes, model, params in flat["res"]:
        if drop_res and model == drop_res:
            n_res += 1
            continue
        L.append(" ".join([name, *nodes, model, *params]))
    if n_res != n_drop_res:
        raise ValueError(f"expected {n_drop_res} extracted {drop_res} resistors, found {n_res}")
    n_drop = 0
    for dev in flat["devices"]:
        name, nodes, model, params = dev
        if drop and drop(dev):
            n_drop += 1
            continue
        if name[0].upper() != "X":
            name = "X" + name
        L.append(" ".join([name, *nodes, model, *params]))
    if drop and n_drop == 0:
        raise ValueError("no device matched the drop predicate")
    floating = floating_nets(flat)
    for name, a, b, v in flat["caps"]:
        if a in floating or b in floating:
            L.append(f"* dropped (floating net): {name} {a} {b} {v}")
            continue
        L.append(f"{name} {a} {b} {v}")
    L.append(f".ends {top}")
    return "\n".join(L) + "\n"


def same_devices(rc: dict, c_only: dict) -> None:
    """Two extractions of one layout must hold the same devices (models and sizes)."""
    def sig(flat):
        return sorted((m, *sorted(p for p in ps if p.split("=")[0] in ("w", "l", "W", "L")))
                      for _, _, m, ps in flat["devices"])
    if sig(rc) != sig(c_only):
        raise ValueError("the resistance view's devices differ from the extracted tile's")


# ----------------------------------------------------------------------------------------------
# internal nets of the schematic found in an extraction (the extractor names unlabelled nets by
# position, e.g. a_43181_2700, and the R + C view splits each into sub-nodes a_43181_2700.t5)
# terminals that a device may swap, by terminal count: MOS d/s (d g s b), resistor and capacitor ends
PERMUTABLE = {4: (0, 2), 3: (0, 1), 2: (0, 1)}
# a device family: the extractor names a fixed-width variant of a model with a '_<w>p<frac>' suffix
# (res_xhigh_po W=1.41 in the schematic extracts as res_xhigh_po_1p41)
WIDTH_VARIANT = re.compile(r"_\d+p\d+$")


class NetMatchError(ValueError):
    """A schematic net has no unique counterpart in the extraction."""


def device_graph(text: str, top: str) -> dict:
    """The devices of subckt `top` (elements whose model is not a subckt of the same file: the
    kit's devices), with the extraction's parasitic resistors merging sub-nodes into nets.
    -> {"pins", "devices": [(model, [net, ...], [node, ...])], "nets": set}."""
    subs = parse(text)
    if top not in subs:
        raise ValueError(f"no .subckt {top}")
    parent: dict = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    raw = []
    for line in subs[top]["body"]:
        name, nodes, model, _ = _split(line)
        kind = name[0].upper()
        if kind == "R" and not model[0].isalpha():          # parasitic resistor: one net
            parent[find(nodes[0])] = find(nodes[1])
        elif kind == "X" and model not in subs:
            raw.append((WIDTH_VARIANT.sub("", model), nodes))
    devices = [(m, [find(n) for n in nodes], nodes) for m, nodes in raw]
    pins = {find(p): p for p in subs[top]["ports"]}
    return {"pins": pins, "devices": devices, "nets": {n for _, nets, _ in devices for n in nets}}


def _classes(g: dict, rounds: int) -> dict:
    """Colour refinement: a net's class is its pin name (or 'internal'), refined by the set of
    (device model, its terminal role, the classes on the device's other terminals). Sets, not
    counts: a device drawn as n fingers matches one with m=n."""
    import hashlib
    col = {n: "pin:" + g["pins"][n] if n in g["pins"] else "internal" for n in g["nets"]}
    for _ in range(rounds):
        sig = {n: set() for n in g["nets"]}
        for model, nets, _ in g["devices"]:
            perm = PERMUTABLE.get(len(nets), ())
            role = ["sd" if i in perm else str(i) for i in range(len(nets))]
            for i, n in enumerate(nets):
                others = tuple(sorted((role[j], col[m]) for j, m in enumerate(nets) if j != i))
                sig[n].add((model, role[i], others))
        col = {n: col[n] if n in g["pins"] else
               hashlib.sha1(repr((col[n], sorted(sig[n]))).encode()).hexdigest()[:16] for n in g["nets"]}
    return col


def match_nets(ref_text: str, ext_text: str, top: str, names: list, rounds: int = 6) -> dict:
    """{schematic net: a node of the extraction on the same net} for each of `names`: the nets are
    matched by their device connections (colour refinement from the pins); the node is the first
    device terminal of that net in the extraction. A name that is not a net of the schematic, or has
    no unique counterpart in the extraction, raises NetMatchError."""
    ref, ext = device_graph(ref_text, top), device_graph(ext_text, top)
    cr, ce = _classes(ref, rounds), _classes(ext, rounds)
    by_class: dict = {}
    for n, c in ce.items():
        by_class.setdefault(c, []).append(n)
    out = {}
    for name in names:
        if name not in cr:
            raise NetMatchError(f"{name!r} is not a net of the schematic's subckt {top} (nets: "
                                f"{sorted(n for n in cr if n not in ref['pins'])})")
        hits = by_class.get(cr[name], [])
        if len(hits) != 1:
            raise NetMatchError(f"{name!r}: {len(hits)} nets of the extraction connect as it does "
                                f"(expected exactly one){': ' + ', '.join(sorted(hits)[:5]) if hits else ''}")
        out[name] = next(node for _, nets, nodes in ext["devices"] for net, node in zip(nets, nodes)
                         if net == hits[0])
    return out
