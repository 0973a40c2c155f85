"""A reduced R + C view: extraction nodes eliminated where the reduction is exact or nearly so
(issue 21, docs/ci-budget.md).

In one subckt of an extracted netlist, a node is eliminated when it is none of the subckt's pins,
no terminal of a device or of any element other than a plain two-terminal R or C, it has at most
`max_degree` resistor neighbours, and its time constant C/G (its capacitance over its conductance
to its neighbours) is at most `tau_max`. Elimination is the star-mesh transform (Gaussian
elimination of the node from the conductance matrix: exact for the resistors at every frequency);
the node's capacitors are shared among its neighbours in proportion to their conductances (first
order in omega C/G, TICER's rule). Parallel resistors and capacitors are merged. A node with no
capacitance and at most two neighbours is a series merge.

python -m finetank.reduce IN OUT --top NAME [--tau 1e-13] [--max-degree 3]
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict

_MULT = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ReduceError(ValueError):
    pass


def value(tok: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[a-zA-Z]?)[a-zA-Z]*", tok)
    if not m or m.group(2).lower() not in _MULT:
        raise ReduceError(f"not a value: {tok!r}")
    return float(m.group(1)) * _MULT[m.group(2).lower()]


def _subckt_span(lines: list, top: str) -> tuple:
    starts = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", top]]
    if len(starts) != 1:
        raise ReduceError(f"expected one .subckt {top}, found {len(starts)}")
    i0 = starts[0]
    for i in range(i0 + 1, len(lines)):
        if lines[i].split()[:1] == [".ends"]:
            return i0, i
    raise ReduceError(f".subckt {top} has no .ends")


def _add(graph, a: str, b: str, x: float) -> None:
    if a == b:
        return
    graph[a][b] = graph[a].get(b, 0.0) + x
    graph[b][a] = graph[b].get(a, 0.0) + x


def reduce(text: str, top: str, tau_max: float = 1e-13, max_degree: int = 3) -> tuple[str, dict]:
    """-> (the netlist with subckt `top` reduced, counts before and after)."""
    lines = text.splitlines()
    if any(ln.lstrip().startswith("+") for ln in lines):
        raise ReduceError("continuation lines are not read here (the flow's netlists have none)")
    i0, i1 = _subckt_span(lines, top)
    keep = set(lines[i0].split()[2:])
    g, c = defaultdict(dict), defaultdict(dict)
    other = []
    n_r = n_c = 0
    for ln in lines[i0 + 1:i1]:
        t = ln.split()
        if not t or t[0].startswith("*"):
            other.append(ln)
            continue
        kind = t[0][0].upper()
        if kind in "RC" and len(t) == 4:
            v = value(t[3])
            if kind == "R":
                if v <= 0:
                    raise ReduceError(f"resistor {t[0]} of {v} ohm")
                _add(g, t[1], t[2], 1.0 / v)
                n_r += 1
            else:
                _add(c, t[1], t[2], v)
                n_c += 1
            continue
        other.append(ln)                  # a device or any other element: its nodes stay
        if kind == "X":
            nodes = [x for x in t[1:] if "=" not in x][:-1]
        else:
            nodes = [x for x in t[1:] if "=" not in x][:2 if kind in "RCL" else None]
        keep.update(nodes)
    nodes_before = len(set(g) | set(c))
    changed = True
    while changed:
        changed = False
        for n in sorted(g, key=lambda k: (len(g[k]), k)):
            if n in keep or n not in g or len(g[n]) > max_degree:
                continue
            nb = g[n]
            gt = sum(nb.values())
            ct = sum(c[n].values()) if n in c else 0.0
            if ct > tau_max * gt:
                continue
            g.pop(n)
            for a in nb:
                del g[a][n]
            items = sorted(nb.items())
            for i in range(len(items)):
                for j in range(i + 1, len(items)):
                    (a, ga), (b, gb) = items[i], items[j]
                    _add(g, a, b, ga * gb / gt)
            for x, cx in sorted(c.pop(n, {}).items()):
                del c[x][n]
                for a, ga in items:
                    _add(c, a, x, cx * ga / gt)
            changed = True
    out, seen = [], set()
    for graph, kind, fmt in ((g, "R", lambda x: 1.0 / x), (c, "C", lambda x: x)):
        k = 0
        for a in sorted(graph):
            for b in sorted(graph[a]):
                if (b, a) in seen or (a, b) in seen:
                    continue
                seen.add((a, b))
                out.append(f"{kind}r{k} {a} {b} {fmt(graph[a][b]):.8g}")
                k += 1
        seen.clear()
    n_r2 = sum(1 for x in out if x.startswith("R"))
    stats = dict(resistors=(n_r, n_r2), capacitors=(n_c, len(out) - n_r2),
                 nodes=(nodes_before, len(set(g) | {k for k in c if c[k]})), tau_max=tau_max, max_degree=max_degree)
    header = [f"* reduced by finetank.reduce: nodes with <= {max_degree} resistor neighbours and C/G <= "
              f"{tau_max:g} s eliminated (star-mesh; C shared by conductance): resistors {n_r} -> {n_r2}, "
              f"capacitors {n_c} -> {len(out) - n_r2}"]
    return "\n".join(lines[:i0] + header + lines[i0:i0 + 1] + other + out + lines[i1:]) + "\n", stats


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("src")
    ap.add_argument("dst")
    ap.add_argument("--top", required=True)
    ap.add_argument("--tau", type=float, default=1e-13)
    ap.add_argument("--max-degree", type=int, default=3)
    a = ap.parse_args(argv)
    with open(a.src) as fh:
        text, st = reduce(fh.read(), a.top, a.tau, a.max_degree)
    with open(a.dst, "w") as fh:
        fh.write(text)
    print(st)
    return 0


if __name__ == "__main__":
    sys.exit(main())
