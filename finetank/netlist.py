"""Shared netlist rendering: one Jinja2 environment over a block's templates and the shared ones
(devices such as the spiral), strict about undefined variables."""
from __future__ import annotations

from pathlib import Path

import jinja2

SHARED = Path(__file__).resolve().parent / "templates"


def env(*dirs: Path) -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader([str(d) for d in dirs] + [str(SHARED)]),
                           undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    e.filters["fmt"] = lambda v, f="%.6g": f % v
    return e


def subckt_pins(text: str, name: str) -> list[str]:
    """Pins of `.subckt name` in a netlist text (continuation lines joined)."""
    lines, cur = [], ""
    for ln in text.splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            lines.append(cur)
            cur = ln
    lines.append(cur)
    for ln in lines:
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            return [x for x in t[2:] if "=" not in x]
    raise ValueError(f"no .subckt {name} in netlist")
