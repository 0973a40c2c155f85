"""Post-layout simulation netlists from Magic's extracted netlists.

Two extractions come from the layout flow (finetank.layout.flow):
  build/layout/dco_pex.spice    C only (ext2spice cthresh 0), hierarchical: one wrapper subckt per
                                gencell; the spiral is two res_generic_m5 halves. Used for the
                                C summary (tank C per side, floating slivers, negative caps).
  build/layout/rc/dco_rc.spice  R and C (extresist) of the resistance view, flat: every wire of
                                the tank buses, the pair's drain/gate wiring, the switch and
                                fine-bank routing, the VDD centre-tap lead (met4 under the spiral)
                                as resistor networks; wiring C lumped on each net's pin node; the
                                spiral drawn as its three port pads, which are the outp/outn/VDD
                                pins. (Its benches: the view `extracted_rc`; see
                                docs/rc-extraction.md for what it shows.)
The simulation netlists are a single subckt `dco` with the schematic pin order, one set per
extraction: dco_pex_sim* (C only: the view `extracted`) and dco_pexrc_sim* (R+C: `extracted_rc`):
  dco_pex_sim.spice           + XL spiral_lumped on the pins (the spiral's own model: R_s with
                              its met4 underpasses, shunt C, substrate R and C)
  dco_pex_sim_nospiral.spice  spiral removed (drive bench drives outp/outn directly)
  dco_pex_sim_nopair.spice    spiral model, cross-coupled pair removed (passive tank AC bench)

python -m finetank.pex [--sizing FILE] [--layout build/layout] [--out build/pex]
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from finetank import netlist, spiral

ROOT = Path(__file__).resolve().parents[1]
PINS = ["VDD", "VSS", "outp", "outn"] + [f"cb{i}" for i in range(5)] + [f"fb{i}" for i in range(4)]
SPIRAL_RES = "sky130_fd_pr__res_generic_m5"
TANK = ("outp", "outn")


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


def flatten(text: str, top: str = "dco") -> dict:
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
    """Net of an extresist node ('outp.t12', 'outp.n3' -> 'outp')."""
    return node.split(".")[0]


def is_pair(dev) -> bool:
    """Cross-coupled pair transistor: one S/D on a tank node, gate on the other tank node."""
    name, nodes, model, _ = dev
    if "nfet" not in model or len(nodes) < 3:
        return False
    d, g, s = (base(n) for n in nodes[:3])
    for a, b in (TANK, TANK[::-1]):
        if g == b and (d == a or s == a) and b not in (d, s):
            return True
    return False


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


def summary(flat: dict) -> dict:
    tot = {n: 0.0 for n in TANK}
    for _, a, b, v in flat["caps"]:
        a, b = base(a), base(b)
        for n in TANK:
            if (a == n) != (b == n):
                tot[n] += _val(v)
    return {"C_outp_F": tot["outp"], "C_outn_F": tot["outn"],
            "C_diff_F": tot["outp"] - tot["outn"], "n_caps": len(flat["caps"]),
            "n_devices": len(flat["devices"]), "floating_nets": sorted(floating_nets(flat)),
            "n_negative_caps": sum(1 for c in flat["caps"] if _val(c[3]) < 0)}


def render(flat: dict, spiral_text: str | None, drop_pair: bool = False, spiral_halves: int = 0) -> str:
    """spiral_halves: how many extracted res_generic_m5 spiral halves the netlist must hold (2 in
    the C-only extraction, which are replaced by the model; 0 in the resistance view)."""
    missing = [p for p in PINS if p not in flat["ports"]]
    kind = "R+C, extresist" if spiral_halves == 0 else "C only, cthresh 0"
    L = [f"* post-layout dco (Magic extraction, {kind}) -- generated by finetank.pex",
         f"* variant: spiral={'lumped model' if spiral_text else 'none'} pair={'removed' if drop_pair else 'kept'}"]
    if missing:
        L.append(f"* pins not present in the layout (left floating inside): {' '.join(missing)}")
    if spiral_text:
        L += [spiral_text.rstrip(), ""]
    L.append(".subckt dco " + " ".join(PINS))
    if spiral_text:
        L.append("XL outp outn VDD VSS spiral_lumped")
    n_sp = 0
    for name, nodes, model, params in flat["res"]:
        if model == SPIRAL_RES:
            n_sp += 1
            continue
        L.append(" ".join([name, *nodes, model, *params]))
    if n_sp != spiral_halves:
        raise ValueError(f"expected {spiral_halves} spiral {SPIRAL_RES} halves, found {n_sp}")
    n_pair = 0
    for dev in flat["devices"]:
        name, nodes, model, params = dev
        if drop_pair and is_pair(dev):
            n_pair += 1
            continue
        if name[0].upper() != "X":
            name = "X" + name
        L.append(" ".join([name, *nodes, model, *params]))
    if drop_pair and n_pair == 0:
        raise ValueError("no cross-coupled pair devices found")
    floating = floating_nets(flat)
    for name, a, b, v in flat["caps"]:
        if a in floating or b in floating:
            L.append(f"* dropped (floating net): {name} {a} {b} {v}")
            continue
        L.append(f"{name} {a} {b} {v}")
    L.append(".ends dco")
    return "\n".join(L) + "\n"


def r_summary(flat: dict) -> dict:
    """Extracted parasitic resistors per net: count, sum and largest (ohm)."""
    per = {}
    for _, nodes, val, _ in flat["res"]:
        if val == SPIRAL_RES:
            continue
        d = per.setdefault(base(nodes[0]), {"n": 0, "sum_ohm": 0.0, "max_ohm": 0.0})
        v = _val(val)
        d["n"] += 1
        d["sum_ohm"] = round(d["sum_ohm"] + v, 4)
        d["max_ohm"] = round(max(d["max_ohm"], v), 4)
    return per


def r_to_terminals(flat: dict, net: str) -> dict:
    """Effective resistance (ohm) of the extracted network of `net` from its pin node to the device
    terminals on it, by kind: {"pair_drain", "pair_gate", "mim", "fine", "switch", "other"} ->
    (max, mean). Solved on the network's Laplacian (node `net` grounded)."""
    import numpy as np
    edges = [(nodes[0], nodes[1], _val(v)) for _, nodes, v, _ in flat["res"]
             if base(nodes[0]) == net and v != SPIRAL_RES]
    nodes = sorted({n for a, b, _ in edges for n in (a, b)} - {net})
    if not nodes:
        return {}
    ix = {n: i for i, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        g = 1.0 / max(r, 1e-6)
        for x, y in ((a, b), (b, a)):
            if x in ix:
                G[ix[x], ix[x]] += g
                if y in ix:
                    G[ix[x], ix[y]] -= g
    Z = np.linalg.inv(G)           # Z[i, i] = R from node i to the grounded pin node
    out = {}
    for dev in flat["devices"]:
        _, dn, model, _ = dev
        for k, n in enumerate(dn):
            if n not in ix:
                continue
            if is_pair(dev):
                kind = "pair_gate" if k == 1 else "pair_drain"
            elif "cap_mim" in model:
                kind = "mim"
            elif "nfet" in model and k == 1:
                kind = "fine"          # MOS capacitor gate on the tank
            elif "nfet" in model:
                kind = "switch"
            else:
                kind = "other"
            out.setdefault(kind, []).append(Z[ix[n], ix[n]])
    return {k: (round(max(v), 3), round(sum(v) / len(v), 3)) for k, v in out.items()}


def same_devices(rc: dict, c_only: dict) -> None:
    """The resistance view must hold the LVS-checked tile's devices: same models and sizes, same
    number of pair fingers. Raises ValueError otherwise."""
    def sig(flat):
        return sorted((m, *sorted(p for p in ps if p.split("=")[0] in ("w", "l", "W", "L")))
                      for _, _, m, ps in flat["devices"])
    if sig(rc) != sig(c_only):
        raise ValueError("the resistance view's devices differ from the extracted tile's")
    if sum(map(is_pair, rc["devices"])) != sum(map(is_pair, c_only["devices"])):
        raise ValueError("the resistance view and the C-only extraction disagree on the pair")


def build(sizing_path: Path, layout: Path, out: Path, rc: bool = True) -> dict:
    """layout: the layout flow's output folder (dco_pex.spice and rc/dco_rc.spice). rc=False: the
    C-only set alone (planted faults whose check runs on the C-only view)."""
    sizing = netlist.load_params(sizing_path)
    layout = Path(layout)
    flat_c = flatten((layout / "dco_pex.spice").read_text())
    flat = flatten((layout / "rc" / "dco_rc.spice").read_text(), top="dco_rc") if rc else None
    if rc and not flat["res"]:
        raise ValueError("the resistance view holds no extracted resistor")
    sp_txt = spiral.render_subckt(netlist.spiral_geom(sizing), 2.4e9, name="spiral_lumped")
    out.mkdir(parents=True, exist_ok=True)
    files = {}
    for stem, fl, halves in (("dco_pex_sim", flat_c, 2), ("dco_pexrc_sim", flat, 0))[:2 if rc else 1]:
        files[f"{stem}.spice"] = render(fl, sp_txt, spiral_halves=halves)
        files[f"{stem}_nospiral.spice"] = render(fl, None, spiral_halves=halves)
        files[f"{stem}_nopair.spice"] = render(fl, sp_txt, drop_pair=True, spiral_halves=halves)
    for f, t in files.items():
        (out / f).write_text(t)
    s = summary(flat_c)
    s["files"] = sorted(files)
    s["n_pair_devices"] = sum(is_pair(d) for d in flat_c["devices"])
    if rc:
        same_devices(flat, flat_c)
        s["rc"] = {**summary(flat), "resistors": r_summary(flat),
                   "n_resistors": len(flat["res"]),
                   "r_pin_to_terminals_ohm": {n: r_to_terminals(flat, n) for n in ("outp", "outn", "VDD")}}
    (out / "pex_summary.json").write_text(json.dumps(s, indent=1))
    return s


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m finetank.pex")
    ap.add_argument("--sizing", type=Path, default=None)
    ap.add_argument("--layout", type=Path, default=ROOT / "build" / "layout")
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "pex")
    a = ap.parse_args(argv)
    sz = a.sizing or (ROOT / "build" / "sizing.yaml" if (ROOT / "build" / "sizing.yaml").exists()
                      else netlist.PARAMS)
    for f in ("dco_pex.spice", "rc/dco_rc.spice"):
        if not (a.layout / f).exists():
            print(f"{a.layout / f} missing: run python -m finetank.layout first", file=sys.stderr)
            return 1
    s = build(sz, a.layout, a.out)
    print(f"extracted C to other nets: outp {s['C_outp_F'] * 1e15:.2f} fF, outn {s['C_outn_F'] * 1e15:.2f} fF, "
          f"diff {s['C_diff_F'] * 1e15:+.2f} fF; {s['n_caps']} parasitic caps, {s['n_devices']} devices "
          f"({s['n_pair_devices']} pair fingers); written to {a.out}")
    rc = s["rc"]
    print(f"resistance view: {rc['n_resistors']} resistors; R from the pin (spiral port) to the terminals, "
          "max/mean ohm:")
    for n, kinds in rc["r_pin_to_terminals_ohm"].items():
        print(f"  {n}: " + ", ".join(f"{k} {a:.2f}/{b:.2f}" for k, (a, b) in sorted(kinds.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
