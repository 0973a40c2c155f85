"""Report parsers (Magic DRC, KLayout lyrdb, netgen LVS) and the guard-ring / shield layout check."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from finetank import tech


TOTAL_LINE = re.compile(r"TOTAL (-?\d+)")
RULE_LINE = re.compile(r"(-?\d+)\t([^\t]+)\t.*")


def _drc_fail(path: Path, rules: dict, why: str) -> dict:
    return {"total": None, "rules": rules, "error": f"{path}{why}"}


def parse_magic_drc(path: Path) -> dict:
    """File written by the flow (magic_script): one 'TOTAL n' line (Magic's `drc list count total`)
    and one 'count<TAB>message<TAB>box' line per rule (`drc listall why`). Every line is one of
    these, with whole counts >= 0, TOTAL exactly once. TOTAL counts error areas, a rule line its
    boxes, so they need not be equal; but TOTAL 0 with a rule line of count > 0, or TOTAL > 0
    without one, is a report that contradicts itself. A missing report, an unread line or such a
    contradiction has no count (None) and an error that names the file (and the line): never a number."""
    path = Path(path)
    if not path.exists():
        return {"total": None, "rules": {}, "error": f"{path} missing"}
    total, rules = None, {}
    for no, line in enumerate(path.read_text().splitlines(), 1):
        t, r = TOTAL_LINE.fullmatch(line), RULE_LINE.fullmatch(line)
        if t and total is not None:
            return _drc_fail(path, rules, f":{no}: a second TOTAL line ({line!r})")
        n = int((t or r).group(1)) if (t or r) else None
        if n is None or n < 0:
            return _drc_fail(path, rules, f":{no}: not 'TOTAL n' nor 'count<TAB>message<TAB>box' ({line!r})")
        if t:
            total = n
        else:
            rules[r.group(2)] = rules.get(r.group(2), 0) + n
    if total is None:
        return _drc_fail(path, rules, ": no TOTAL line")
    flagged = sum(rules.values())
    if (total == 0) != (flagged == 0):
        return _drc_fail(path, rules, f": TOTAL {total} but the rule lines count {flagged}")
    return {"total": total, "rules": rules}


def _lyrdb_fail(path: Path, why: str) -> dict:
    return {"total": None, "categories": {}, "error": f"{path}: {why}"}


def count_lyrdb(path: Path) -> dict:
    """Count <item> per <category> in a KLayout report database (root <report-database>, exactly
    one <items> section, each of its children an <item> naming its <category>). A missing,
    truncated or unreadable report, another root, no <items> section or an item without its
    category has no count (None) and an error that names the file and what is wrong."""
    path = Path(path)
    if not path.exists():
        return {"total": None, "categories": {}, "error": f"{path} missing"}
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        return _lyrdb_fail(path, f"unreadable ({e})")
    if root.tag != "report-database":
        return _lyrdb_fail(path, f"root <{root.tag}> is not <report-database>")
    sections = root.findall("items")
    if len(sections) != 1:
        return _lyrdb_fail(path, f"{len(sections)} <items> sections (one expected)")
    cats = {}
    for k, it in enumerate(sections[0], 1):
        c = (it.findtext("category") or "").strip().strip("'") if it.tag == "item" else ""
        if not c:
            return _lyrdb_fail(path, f"<items> entry {k} (<{it.tag}>) without a <category>")
        cats[c] = cats.get(c, 0) + 1
    return {"total": sum(cats.values()), "categories": cats}


SUMMARY_LINE = {what: re.compile(rf"Number of {what}:\s*(\d+)\b[^|]*\|\s*Number of {what}:\s*(\d+)\b.*")
                for what in ("devices", "nets")}


def netgen_counts(text: str, name: str) -> tuple[dict, list]:
    """netgen's circuit summaries: {'devices': [(c1, c2), ...], 'nets': [...]} and the lines that
    name a count but cannot be read (as '<name>:<line>: ...')."""
    counts, bad = {"devices": [], "nets": []}, []
    for no, line in enumerate(text.splitlines(), 1):
        for what, rx in SUMMARY_LINE.items():
            if f"Number of {what}:" in line:
                m = rx.fullmatch(line.strip())
                if m:
                    counts[what].append((m.group(1), m.group(2)))
                else:
                    bad.append(f"{name}:{no}: unread count line {line.strip()!r}")
    return counts, bad


def parse_netgen(text: str, name: str = "netgen report") -> dict:
    """Pass only on 'Circuits match uniquely' in the final result, no property errors, no pin
    mismatch, and the last circuit summary (the top cell's) read with equal device and net counts
    in the two circuits. A report without a final result, without that summary, or with a count
    line that cannot be read is no verdict (kind 'no result'); name (the file) is in its detail."""
    finals = re.findall(r"Final result:\s*(.+)", text)
    final = finals[-1].strip() if finals else f"no final result in {name}"
    prop = "property error" in text.lower() or "with property errors" in text
    pins_bad = "failed pin matching" in text or "Pin mismatch" in text
    counts, unread = netgen_counts(text, name)
    devs, nets = counts["devices"], counts["nets"]
    dev_bad = bool(devs) and devs[-1][0] != devs[-1][1]
    net_bad = (bool(nets) and nets[-1][0] != nets[-1][1]) or "NET mismatches" in text
    no_summary = [w for w in ("devices", "nets") if not counts[w]]
    ok = (final.startswith("Circuits match uniquely") and not prop and not pins_bad and not unread
          and not no_summary and not dev_bad and not net_bad)
    detail = final + ("; property errors" if prop else "") + ("; pin mismatch" if pins_bad else "")
    detail += "".join(f"; {u}" for u in unread[:3])
    detail += f"; no 'Number of {' / '.join(no_summary)}' summary in {name}" if no_summary else ""
    detail += f"; devices {devs[-1][0]} vs {devs[-1][1]}" if dev_bad else ""
    detail += f"; nets {nets[-1][0]} vs {nets[-1][1]}" if nets and nets[-1][0] != nets[-1][1] else ""
    return {"pass": ok, "detail": detail, "kind": netgen_kind(ok, finals, text, unread, dev_bad, net_bad,
                                                               prop, pins_bad, no_summary),
            "devices": devs[-1] if devs else None, "nets": nets[-1] if nets else None}


def netgen_kind(ok, finals, text, unread, dev_bad, net_bad, prop, pins_bad, no_summary) -> str:
    """What kind of LVS failure a report is (a planted fault names the kind it must produce).
    netgen's last "Final result" is often the pin matching that follows a topology mismatch: all
    of them are read. A report netgen did not finish, or one that cannot be read, is no verdict."""
    allf = " ".join(finals) + (" do not match" if "Netlists do not match" in text else "")
    if ok:
        return "match"
    if not finals or unread:
        return "no result"
    if "do not match" in allf:
        return "device" if dev_bad else "net" if net_bad else "topology"
    if dev_bad:
        return "device"
    if net_bad:
        return "net"
    if prop:
        return "property"
    if pins_bad:
        return "pins"
    return "no result" if no_summary else "other"


# ------------------------------------------------------------------ LVS: the interface and the finger count
def spice_groups(text: str) -> list[list[str]]:
    """The physical lines of a SPICE netlist grouped into logical lines (a line and the '+' lines
    that continue it)."""
    groups: list[list[str]] = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def joined(group: list[str]) -> str:
    """One logical line: its continuation lines appended without their '+'."""
    return " ".join([group[0]] + [g.lstrip()[1:] for g in group[1:]])


def subckt_ports(path: Path, cell: str) -> list[str]:
    """The ports, in order, of the one `.subckt <cell>` line of a netlist file (continuation lines
    read). A missing file, no such line, or more than one, is a ValueError naming the file."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} missing")
    heads = [joined(g).split() for g in spice_groups(path.read_text())]
    heads = [t for t in heads if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell]
    if len(heads) != 1:
        raise ValueError(f"{path}: {len(heads)} '.subckt {cell}' lines (one expected)")
    ports = []
    for tok in heads[0][2:]:
        if "=" in tok or tok.lower() == "params:":
            break
        ports.append(tok)
    return ports


def port_diffs(ports: list[str], pins: list[str]) -> list[str]:
    """Each position (1-based) where a netlist's port differs from the spec's pin list, as
    'port i is <port> (spec: <pin>)'; '(none)' past the end of either list."""
    n = max(len(ports), len(pins))
    got = list(ports) + ["(none)"] * (n - len(ports))
    want = list(pins) + ["(none)"] * (n - len(pins))
    return [f"port {i} is {a} (spec: {b})" for i, (a, b) in enumerate(zip(got, want), 1) if a != b]


def port_check(netlists: dict, cell: str, pins: list[str]) -> dict:
    """The interface: each netlist's `.subckt <cell>` ports (netlists: label -> file, e.g.
    {'reference': ..., 'extracted': ...}) equal the spec's pin list in order. netgen pairs
    top-level pins by name, so a port order that differs passes netgen and wires every instance by
    position wrong: judged here. A missing or unreadable .subckt line is a failure, never a pass."""
    problems = []
    for label, path in netlists.items():
        try:
            ports = subckt_ports(path, cell)
        except ValueError as e:        # recorded as a failure of this netlist
            problems.append(f"{label}: {e}")
            continue
        diffs = port_diffs(ports, pins)
        if diffs:
            problems.append(f"{label} {Path(path).name}: " + ", ".join(diffs))
    ok = not problems
    return {"pass": ok, "kind": "match" if ok else "ports", "pins": list(pins),
            "detail": "ports in the spec's order" if ok else "; ".join(problems), "problems": problems}


def lvs_verdict(netgen: dict, ports: dict) -> dict:
    """LVS passes only when netgen matches and the ports are in the spec's order. kind: netgen's when
    netgen fails, else the port check's ('ports' or 'match'); both verdicts are kept."""
    ok = bool(netgen["pass"] and ports["pass"])
    kind = netgen["kind"] if not netgen["pass"] else ports["kind"]
    detail = netgen["detail"] + ("" if ports["pass"] else f"; ports: {ports['detail']}")
    return {**netgen, "pass": ok, "kind": kind, "detail": detail,
            "netgen": {k: netgen[k] for k in ("pass", "kind", "detail")}, "ports": ports}


MOS = re.compile(r"sky130_fd_pr__(?:special_)?[np]fet_\w+")


def is_mos(model: str) -> bool:
    """A kit MOS transistor (nfet / pfet, any flavour); not a varactor, resistor or capacitor."""
    return MOS.fullmatch(model) is not None


def _num(value: str, where: str) -> float:
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"{where}: {value!r} is not a plain number") from None


def _fmt(v: float) -> str:
    return f"{v:.12g}"


def _params(toks: list) -> dict:
    """key (lower case) -> index of its `key=value` token."""
    return {t.split("=", 1)[0].lower(): i for i, t in enumerate(toks) if "=" in t}


def _set(toks: list, keys: dict, key: str, value: str) -> None:
    """Set a parameter's value, keeping the case of its key; appended (lower case) when absent."""
    if key in keys:
        toks[keys[key]] = f"{toks[keys[key]].split('=', 1)[0]}={value}"
    else:
        toks.append(f"{key}={value}")


def unfold_fingers(line: str, where: str) -> str | None:
    """A MOS device line with nf=k > 1 as k fingers of W/k: W/k, nf=1, m*k (BSIM4 / sky130: W is
    the total width, nf fingers of W/nf each). None when the line is not such a device."""
    toks = re.sub(r"\s*=\s*", "=", line).split()
    if not toks or toks[0][0] not in "xXmM":
        return None
    pos, keys = [t for t in toks if "=" not in t], _params(toks)
    if len(pos) < 2 or not is_mos(pos[-1]) or "nf" not in keys:
        return None

    def value(key, default=None):
        return _num(toks[keys[key]].split("=", 1)[1], where) if key in keys else default
    nf = value("nf")
    if nf != int(nf) or nf < 1:
        raise ValueError(f"{where}: nf={nf:g} is not a whole number of fingers")
    if nf == 1:
        return None
    if "w" not in keys:
        raise ValueError(f"{where}: nf={nf:g} without W")
    w, m = value("w"), value("m", 1.0)
    _set(toks, keys, "w", _fmt(w / nf))
    _set(toks, keys, "nf", "1")
    _set(toks, keys, "m", _fmt(m * nf))
    return " ".join(toks)


def normalise_fingers(text: str, name: str = "netlist") -> tuple[str, int]:
    """Every MOS device line with nf=k > 1 rewritten as W/k, nf=1, m*k (one line; continuation
    lines joined); every other line as it was. netgen deletes nf, so without this nf fingers of W/nf
    would pass as one device of W. Returns (text, number of lines rewritten); name (the file) names
    a line that cannot be read."""
    out, n = [], 0
    lineno = 1
    for g in spice_groups(text):
        new = unfold_fingers(joined(g), f"{name}:{lineno}")
        out += g if new is None else [new]
        n += new is not None
        lineno += len(g)
    return "\n".join(out) + ("\n" if text.endswith("\n") else ""), n


# ------------------------------------------------------------------ geometric checks (gdstk)
def _flat_rects(gds: Path, layer: tuple, cell):
    return _cell(gds, cell).get_polygons(layer=layer[0], datatype=layer[1])


def gds_bbox(gds: Path, cell):
    """(x0, y0, x1, y1) of the cell; an empty cell is a ValueError naming the file."""
    bb = _cell(gds, cell).bounding_box()
    if bb is None:
        raise ValueError(f"{gds}: cell {cell!r} is empty")
    (a, b), (cc, d) = bb
    return (a, b, cc, d)


def _cover(polys, box) -> float:
    """Fraction of the area of `box` (x0, y0, x1, y1) covered by the union of polygons (exact)."""
    import gdstk
    rect = gdstk.rectangle((box[0], box[1]), (box[2], box[3]))
    if not polys or not rect.area() > 0:
        return 0.0
    inter = gdstk.boolean(gdstk.boolean(polys, [], "or"), [rect], "and")
    return sum(p.area() for p in inter) / rect.area()


def ring_closed(polys, box, probe_step=2.0) -> dict:
    """A ring of tap around `box`: every sample along the 4 sides of the box grown by the ring
    offset must lie on tap. Searches the offset where the ring sits (0..3 um outside the box)."""
    import gdstk
    import numpy as np
    best = None
    for off in np.arange(-1.0, 3.01, 0.1):
        x0, y0, x1, y1 = box[0] - off, box[1] - off, box[2] + off, box[3] + off
        pts = [(x, y0) for x in np.arange(x0, x1, probe_step)] + [(x, y1) for x in np.arange(x0, x1, probe_step)]
        pts += [(x0, y) for y in np.arange(y0, y1, probe_step)] + [(x1, y) for y in np.arange(y0, y1, probe_step)]
        pts += [(x1, y1)]
        frac = sum(gdstk.inside(pts, polys)) / len(pts) if polys else 0.0
        if best is None or frac > best[1]:
            best = (round(float(off), 2), frac)
        if frac == 1.0:
            break
    return {"offset": best[0], "fraction_on_ring": round(best[1], 4), "pass": best[1] == 1.0}


def ring_encloses(polys, box, step=0.2) -> dict:
    """Rasterise the tap (rectangles) and flood-fill the non-tap area from the outside: the ring is
    closed around `box` when no cell of `box` is reachable from the outside."""
    import numpy as np
    from scipy import ndimage
    if not polys:
        return {"pass": False, "reason": "no tap"}
    bbs = [p.bounding_box() for p in polys]
    # a rectangle narrower than the raster step could fall between samples and open a closed ring
    step = max(0.05, min(step, min(min(c - a, d - b) for (a, b), (c, d) in bbs) / 2))
    x0 = min(min(b[0][0] for b in bbs), box[0]) - 2 * step
    y0 = min(min(b[0][1] for b in bbs), box[1]) - 2 * step
    x1 = max(max(b[1][0] for b in bbs), box[2]) + 2 * step
    y1 = max(max(b[1][1] for b in bbs), box[3]) + 2 * step
    nx, ny = int((x1 - x0) / step) + 1, int((y1 - y0) / step) + 1
    grid = np.zeros((nx, ny), bool)
    for (a, b), (c, d) in bbs:
        grid[int(np.ceil((a - x0) / step)):int(np.floor((c - x0) / step)) + 1,
             int(np.ceil((b - y0) / step)):int(np.floor((d - y0) / step)) + 1] = True
    lab, _ = ndimage.label(~grid)
    outside = lab[0, 0]
    bx = grid[int((box[0] - x0) / step):int((box[2] - x0) / step) + 1,
              int((box[1] - y0) / step):int((box[3] - y0) / step) + 1]
    lb = lab[int((box[0] - x0) / step):int((box[2] - x0) / step) + 1,
             int((box[1] - y0) / step):int((box[3] - y0) / step) + 1]
    leak = int(np.sum(lb == outside))
    return {"pass": leak == 0, "outside_cells_in_active_bbox": leak, "step_um": step}


def _cell(gds: Path, cell: str):
    """The named cell of a GDS file; a missing file or cell is a ValueError naming the file."""
    import gdstk
    if not Path(gds).exists():
        raise ValueError(f"{gds} missing")
    found = [x for x in gdstk.read_gds(str(gds)).cells if x.name == cell]
    if len(found) != 1:
        raise ValueError(f"{gds}: {len(found)} cells named {cell!r} (one expected)")
    return found[0]


def _flat(gds: Path, cell: str):
    return _cell(gds, cell).copy("flat").flatten()


def _cells(p, x0: float, y0: float, step: float):
    """(i0, i1, j0, j1, mask): the grid cells (centres x0 + (i + 1/2) step, ...) a polygon covers;
    mask is None for an axis-parallel rectangle (the whole index box), else a boolean array."""
    import gdstk
    import numpy as np
    (a, b), (c, d) = p.bounding_box()
    i0, i1 = int(np.ceil((a - x0) / step - 0.5)), int(np.floor((c - x0) / step - 0.5))
    j0, j1 = int(np.ceil((b - y0) / step - 0.5)), int(np.floor((d - y0) / step - 0.5))
    if i1 < i0 or j1 < j0:
        return None
    pts = p.points
    if len(pts) == 4 and all(pts[k][0] == pts[(k + 1) % 4][0] or pts[k][1] == pts[(k + 1) % 4][1]
                             for k in range(4)):
        return i0, i1, j0, j1, None
    xs = x0 + (np.arange(i0, i1 + 1) + 0.5) * step
    ys = y0 + (np.arange(j0, j1 + 1) + 0.5) * step
    xx, yy = np.meshgrid(xs, ys, indexing="ij")
    mask = np.array(gdstk.inside(list(zip(xx.ravel(), yy.ravel())), [p])).reshape(xx.shape)
    return i0, i1, j0, j1, mask


def enclosed_by_tap(tap, diff, step: float = 0.05) -> dict:
    """Every diffusion inside some closed tap ring: flood-fill the area that is not tap from
    outside; no diffusion may be reached. (Each device may have its own ring, or share one.) A
    diffusion that holds no grid cell's centre (narrower than the step) cannot be judged on the
    grid: it counts as not enclosed ('below_grid' counts them), never skipped."""
    import numpy as np
    from scipy import ndimage
    if not diff:          # a drawing that lost its devices: one count, never a pass
        return {"pass": False, "reason": "no active devices", "diffusions": 0, "not_enclosed": [],
                "not_enclosed_count": 1}
    if not tap:           # every diffusion open
        return {"pass": False, "reason": "no tap", "diffusions": len(diff), "not_enclosed": [],
                "not_enclosed_count": len(diff)}
    bbs = [p.bounding_box() for p in tap + diff]
    x0, y0 = min(b[0][0] for b in bbs) - 2 * step, min(b[0][1] for b in bbs) - 2 * step
    x1, y1 = max(b[1][0] for b in bbs) + 2 * step, max(b[1][1] for b in bbs) + 2 * step
    shape = (int((x1 - x0) / step) + 1, int((y1 - y0) / step) + 1)
    grid = np.zeros(shape, bool)
    for p in tap:
        c = _cells(p, x0, y0, step)
        if c:
            i0, i1, j0, j1, m = c
            grid[i0:i1 + 1, j0:j1 + 1] |= True if m is None else m
    lab, _ = ndimage.label(~grid)
    reach = lab == lab[0, 0]
    open_, small = [], 0
    for p in diff:
        c = _cells(p, x0, y0, step)
        if c is None:                       # below the grid: not judged, so not enclosed
            small += 1
        else:
            i0, i1, j0, j1, m = c
            hit = reach[i0:i1 + 1, j0:j1 + 1]
            if not np.any(hit if m is None else hit & m):
                continue
        (a, b), (cc, d) = p.bounding_box()
        open_.append([round(a, 3), round(b, 3), round(cc, 3), round(d, 3)])
    return {"pass": not open_, "diffusions": len(diff), "not_enclosed": open_[:10],
            "not_enclosed_count": len(open_), "below_grid": small, "step_um": step}


def guard_ring_check(gds: Path, cell: str) -> dict:
    """Every diffusion of the flattened cell enclosed by a closed tap ring (its own or a shared one).
    'count': the diffusions not enclosed (all of them when there is no tap; 1 when there is no
    diffusion to guard, which is a drawing that lost its devices)."""
    flat = _flat(gds, cell)
    diff = flat.get_polygons(layer=tech.gds("diff")[0], datatype=tech.gds("diff")[1])
    tap = flat.get_polygons(layer=tech.gds("tap")[0], datatype=tech.gds("tap")[1])
    r = enclosed_by_tap(tap, diff)
    r["count"] = r["not_enclosed_count"]
    return r


def shield_cover(polys, box, side_band: float) -> dict:
    """Coverage of `box` by the shield polygons: the whole box, and a band of side_band (a fraction
    of the box's width) along each of its four sides."""
    x0, y0, x1, y1 = box
    w = (x1 - x0) * side_band
    sides = {"bottom": (x0, y0, x1, y0 + w), "top": (x0, y1 - w, x1, y1),
             "left": (x0, y0, x0 + w, y1), "right": (x1 - w, y0, x1, y1)}
    return {"fill": _cover(polys, box), "sides": {k: _cover(polys, b) for k, b in sides.items()}}


def shield_verdict(cover: dict, fill_min: float, side_min: float) -> dict:
    """The shield's criteria (fractions): fill >= fill_min and each side >= side_min. 'count': the
    criteria not met (0..5)."""
    short = [f"fill {cover['fill']:.4f} < {fill_min:g}"] if not cover["fill"] >= fill_min else []
    short += [f"{k} {v:.4f} < {side_min:g}" for k, v in cover["sides"].items() if not v >= side_min]
    return {"fill": round(cover["fill"], 4), "sides": {k: round(v, 4) for k, v in cover["sides"].items()},
            "short": short, "count": len(short), "pass": not short}


def shield_check(gds: Path, cell: str, box, fill_min: float, side_min: float, side_band: float) -> dict:
    """Ground shield (met1) under a box (the spiral): fill and each side's band against the minima
    (fractions; the block's spec states them)."""
    if not box:
        return {"pass": False, "count": 1, "reason": "no spiral box in the generator's notes"}
    flat = _flat(gds, cell)
    m1 = tech.gds("met1")
    sh = flat.get_polygons(layer=m1[0], datatype=m1[1])
    return shield_verdict(shield_cover(sh, box, side_band), fill_min, side_min)
