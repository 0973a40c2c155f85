"""No ideal element in a signed-off block: scans a netlist's subckts for sources (V, I, E, G, F, H,
B) and for R, C, L elements that are not kit devices. Allowed: kit devices (X lines calling a
sky130_fd_pr__ model), the block's own subckts, the spiral's lumped model cell (the spiral's model:
its R, L, C come from the drawn geometry), and in extracted netlists the parasitic R and C that
Magic extracted from the layout (named and valued by the extraction, never by us)."""
from __future__ import annotations

import re

from .devices import spiral

SOURCES = "VIEGFHB"
PASSIVES = "RCL"


def subckts(text: str) -> dict:
    """{name: [element lines]} (continuation lines joined, comments dropped)."""
    out, cur, lines = {}, None, []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            cur = s.split()[1]
            out[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and not s.startswith("."):
            out[cur].append(s)
        elif cur is None and not s.startswith("."):
            out.setdefault("<top>", []).append(s)
    return out


def scan(text: str, model_cells=(spiral.CELL,), extracted: bool = False) -> list[str]:
    """Offending lines (empty list: clean). model_cells: subckts that are device models (allowed to
    hold R/L/C); extracted: parasitic R/C elements with numeric values are the extraction's."""
    bad = []
    subs = subckts(text)
    for name, body in subs.items():
        for ln in body:
            kind = ln[0].upper()
            if kind in SOURCES:
                bad.append(f"{name}: {ln}")
            elif kind in PASSIVES:
                if name in model_cells:
                    continue
                tok = ln.split()
                if extracted and kind in "RC" and len(tok) >= 4 and re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", tok[3]):
                    continue
                if kind == "R" and len(tok) >= 4 and tok[3].startswith("sky130_fd_pr__res_"):
                    continue                      # a kit resistor model (LVS view of the spiral's halves)
                bad.append(f"{name}: {ln}")
            elif kind == "X":
                tok = [t for t in ln.split() if "=" not in t]
                model = tok[-1]
                if not (model.startswith("sky130_fd_pr__") or model in subs):
                    bad.append(f"{name}: {ln} (calls {model}, neither a kit device nor a subckt here)")
            elif kind == "M" or kind == "D" or kind == "Q":
                bad.append(f"{name}: {ln} (a built-in device, not a kit subckt)")
    return bad
