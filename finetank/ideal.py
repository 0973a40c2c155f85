"""No ideal element in a signed-off block. Every element line of every subckt must be one of:
- an X line calling a kit device (a sky130_fd_pr__ model) or a subckt of the same netlist;
- an R line calling a kit resistor model (the LVS view of the spiral's halves);
- in an extracted netlist, a parasitic R or C that Magic extracted (numeric value, named and valued
  by the extraction, never by us);
- inside a device model cell (the spiral's lumped model: its R, L, C and K come from the drawn
  geometry), an R, L, C or K line.
Anything else is flagged: sources (V, I), controlled and behavioural sources (E, F, G, H, B), R, C
and L outside a model cell, inductor couplings (K), built-in devices (M, D, Q, J, Z), lines and
switches (T, O, U, Y, W, S), XSPICE and OSDI instances (A, N), and any element kind this check does
not know; so are .include, .lib and .model cards, which bring in what the scan cannot see.

The flow runs it on every signed-off netlist (finetank.flow: the netlist stage on the rendered
views, the pex stage on the extracted ones); a netlist with a flagged line fails its stage."""
from __future__ import annotations

import re

from .devices import spiral

WHY = {**{k: "an ideal source" for k in "VI"},
       **{k: "a controlled or behavioural source" for k in "EFGHB"},
       **{k: f"an ideal {k} outside a device model cell" for k in "RCL"},
       "K": "an ideal inductor coupling outside a device model cell",
       **{k: "a built-in device, not a kit subckt" for k in "MDQJZ"},
       **{k: "an ideal line or switch" for k in "TOUYWS"},
       "A": "an XSPICE instance", "N": "an OSDI (Verilog-A) instance"}
UNKNOWN = "an element kind this check does not know"
MODEL_CELL_KINDS = "RLCK"
FORBIDDEN_CARDS = (".include", ".inc", ".lib", ".model")
NUMERIC = re.compile(r"[-+0-9.eE]+[a-zA-Z]*")


def _lines(text: str) -> list[str]:
    """Element and dot lines, continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    return lines


def subckts(text: str) -> dict:
    """{name: [element lines]} (continuation lines joined, comments dropped); lines outside any
    subckt under '<top>'."""
    out, cur = {}, None
    for s in _lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            cur = s.split()[1]
            out[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif not s.startswith("."):
            out.setdefault(cur if cur is not None else "<top>", []).append(s)
    return out


def _allowed(ln: str, cell: str, subs: dict, model_cells, extracted: bool) -> str:
    """'' when the element line is allowed, else why not."""
    kind, tok = ln[0].upper(), ln.split()
    if cell in model_cells and kind in MODEL_CELL_KINDS:
        return ""
    if kind == "X":
        model = [t for t in tok if "=" not in t][-1]
        return "" if model.startswith("sky130_fd_pr__") or model in subs else \
            f"calls {model}, neither a kit device nor a subckt here"
    if kind == "R" and len(tok) >= 4 and tok[3].startswith("sky130_fd_pr__res_"):
        return ""                             # a kit resistor model (LVS view of the spiral's halves)
    if extracted and kind in "RC" and len(tok) >= 4 and NUMERIC.fullmatch(tok[3]):
        return ""                             # a parasitic of the extraction
    return WHY.get(kind, UNKNOWN)


def scan(text: str, model_cells=(spiral.CELL,), extracted: bool = False) -> list[str]:
    """Offending lines, each with why (empty list: clean). model_cells: subckts that are device
    models (they may hold R, L, C, K); extracted: numeric R and C are the extraction's parasitics."""
    bad = [f"{ln} (a {ln.split()[0].lower()} card)" for ln in _lines(text)
           if ln.split()[0].lower() in FORBIDDEN_CARDS]
    subs = subckts(text)
    for name, body in subs.items():
        for ln in body:
            why = _allowed(ln, name, subs, model_cells, extracted)
            if why:
                bad.append(f"{name}: {ln} ({why})")
    return bad


def check_files(files, extracted: bool, log=print) -> int:
    """Scan each file; print what is flagged; the number of flagged lines over all files."""
    n = 0
    for f in files:
        bad = scan(f.read_text(), extracted=extracted)
        log(f"ideal elements: {f}: {len(bad)}" + "".join(f"\n  {b}" for b in bad[:20]))
        n += len(bad)
    return n
