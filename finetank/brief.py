"""Read the product brief (``../shared/brief.md``) and hold a block's specification against it.

``read(path)`` parses the brief's table ("Invariants, from the spec table"): one :class:`Row` per
bullet, ``- Label: text.``; it also returns the bullets under "Planted faults that must fail:" and
the items of the "Next release:" paragraph. A brief that is missing or cannot be parsed raises
:class:`BriefError` naming its path (never a silent skip).

``compare(brief, spec)`` returns the problems, each naming the spec file, the figure and the brief's
row: every figure that quotes a row (``brief.row`` in the spec) must quote it verbatim (after
:func:`normalize`), state the brief's number (``brief.min``/``max``) with a limit at least as strict,
in the brief's unit, and be held at every corner and temperature the row names (over the whole kit
space when it names none); every row of the brief must be quoted by some figure.

Nothing here names a block or holds a design number: the numbers are read from the brief.

CLI: ``python -m finetank.brief [block ...]`` (default: every block) prints each row of the brief,
the figures quoting it (limit beside the brief's number) and the problems; exits 1 on a problem, 2
when the brief or a spec cannot be read.
"""
from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .spec import SUPPLY_ROW, Figure, Spec, load_many

ROOT = Path(__file__).resolve().parent.parent
ENV = "FT_BRIEF"

TABLE_HEAD = "Invariants"                      # the paragraph that opens the brief's table
FAULTS_HEAD = "Planted faults that must fail:"
NEXT_HEAD = "Next release:"

# a row that names none of these is held at all of them: the kit's process corners and the
# temperature range (cold, room, hot) the spec must then span
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 125.0)
EXTRACTED = "extracted"

# units the brief states its figures in, longest first (a unit is matched as a whole word)
UNITS = ("coarse steps", "dBc/Hz", "GHz", "MHz", "kHz", "Hz", "mA", "uA", "nA", "mV", "uV", "V",
         "ns", "ps", "us", "um", "mm", "dB", "%")

_NORM = (("≤", "<="), ("≥", ">="), ("–", "-"), ("−", "-"), ("×", "x"), ("µ", "u"), ("μ", "u"))
_NUM = r"-?\d+(?:\.\d+)?"
_UNIT = "(" + "|".join(re.escape(u) for u in UNITS) + r")(?![\w/])"
_CORNER_RE = re.compile(r"\b(" + "|".join(PROCESS_CORNERS) + r")\b")
_TEMP_RE = re.compile(rf"({_NUM}(?:\s*(?:,|and|or|to)\s*{_NUM})*) C\b")
_ITEM_SPLIT = re.compile(r",\s+(?:and\s+)?(?=(?:a|an|the)\s)")


class BriefError(ValueError):
    """The brief is missing or cannot be parsed."""


@dataclass(frozen=True)
class Row:
    """One row of the brief's table: ``- Label: text.``"""
    label: str
    text: str          # as written, after "Label: ", trailing '.' stripped
    norm: str          # normalize(text)
    line: int = 0


@dataclass(frozen=True)
class Brief:
    path: Path
    rows: list[Row]
    faults: list[str] = field(default_factory=list)         # "Planted faults that must fail:"
    next_release: list[str] = field(default_factory=list)   # items of "Next release:"

    @property
    def labels(self) -> list[str]:
        return [r.label for r in self.rows]

    def row(self, label: str) -> Row | None:
        """The row with this label (exact, after whitespace normalization), or None."""
        want = normalize(label)
        return next((r for r in self.rows if normalize(r.label) == want), None)


@dataclass(frozen=True)
class Bound:
    """The figure an excerpt states: kind 'max' (<= X, within X, A x B), 'min' (>= X, monotonic),
    'range' (A-B: a low end at most A or a high end at least B) or 'value' (a bare X)."""
    kind: str
    lo: float | None
    hi: float | None
    unit: str              # "" when the excerpt states none (monotonic)
    strict: bool = False   # monotonic: strictly > lo

    @property
    def text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        if self.kind == "range":
            return f"{_fmt(self.lo)}-{_fmt(self.hi)}{u}"
        if self.kind == "value":
            return f"{_fmt(self.lo)}{u}"
        if self.kind == "min":
            return f"{'>' if self.strict else '>='} {_fmt(self.lo)}{u}"
        return f"<= {_fmt(self.hi)}{u}"


def _fmt(x: float | None) -> str:
    return "-" if x is None else f"{x:g}"


def _eq(a, b) -> bool:
    return a is not None and b is not None and math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


# ----------------------------------------------------------------------------------------------
# reading
def brief_path() -> Path:
    """$FT_BRIEF if set, else ``<repo root>/../shared/brief.md``."""
    env = os.environ.get(ENV)
    return Path(env) if env else ROOT.parent / "shared" / "brief.md"


def normalize(text: str) -> str:
    """ASCII form for comparing excerpts: ≤ -> <=, ≥ -> >=, – and − -> -, °C -> ' C', × -> x,
    µ -> u, whitespace collapsed."""
    s = re.sub(r"\s*°\s*C", " C", text)
    for a, b in _NORM:
        s = s.replace(a, b)
    return " ".join(s.split())


def _bullets(lines: list[str], start: int) -> list[tuple[int, str]]:
    """The '- ' bullets right after line `start` (blank lines before the first allowed)."""
    out, i = [], start + 1
    while i < len(lines) and not lines[i].strip() and not out:
        i += 1
    while i < len(lines) and lines[i].lstrip().startswith("- "):
        out.append((i + 1, lines[i].lstrip()[2:].strip()))
        i += 1
    return out


def _find(lines: list[str], head: str, path: Path) -> int:
    """Index of the first line that starts with `head`; BriefError if none."""
    for i, ln in enumerate(lines):
        if ln.strip().startswith(head):
            return i
    raise BriefError(f"{path}: cannot parse the brief: no paragraph starting {head!r}")


def _rows(lines: list[str], path: Path) -> list[Row]:
    """The table's rows: the bullets after the 'Invariants' paragraph, each '- Label: text.'"""
    bullets = _bullets(lines, _find(lines, TABLE_HEAD, path))
    if not bullets:
        raise BriefError(f"{path}: cannot parse the brief: no '- Label: text' rows after {TABLE_HEAD!r}")
    rows = []
    for n, b in bullets:
        label, sep, text = b.partition(": ")
        text = text.strip().rstrip(".").strip()
        if not sep or not label.strip() or not text:
            raise BriefError(f"{path}:{n}: cannot parse the table row {b!r}: expected '- Label: text.'")
        rows.append(Row(label.strip(), text, normalize(text), n))
    labels = [r.label for r in rows]
    dup = sorted({x for x in labels if labels.count(x) > 1})
    if dup:
        raise BriefError(f"{path}: cannot parse the brief: row labels repeated: {dup}")
    return rows


def _faults(lines: list[str], path: Path) -> list[str]:
    """The bullets under 'Planted faults that must fail:', trailing ';' / '.' stripped."""
    items = [b.rstrip(";.").strip() for _, b in _bullets(lines, _find(lines, FAULTS_HEAD, path))]
    if not items:
        raise BriefError(f"{path}: cannot parse the brief: no bullets under {FAULTS_HEAD!r}")
    return items


def _next_release(lines: list[str], path: Path) -> list[str]:
    """The comma-separated items of the 'Next release:' paragraph. A comma splits only before an
    article ('a', 'an', 'the', after an optional 'and'), so 'a second, overlapping DCO' stays whole."""
    i = _find(lines, NEXT_HEAD, path)
    para = []
    for ln in lines[i:]:
        if not ln.strip():
            break
        para.append(ln.strip())
    body = " ".join(para)[len(NEXT_HEAD):].strip().rstrip(".")
    items = [x.strip() for x in _ITEM_SPLIT.split(body) if x.strip()]
    if not items:
        raise BriefError(f"{path}: cannot parse the brief: {NEXT_HEAD!r} lists nothing")
    return items


def read(path: str | Path | None = None) -> Brief:
    """Parse the brief (default :func:`brief_path`); BriefError naming the path if it is missing or
    cannot be parsed."""
    p = Path(path) if path is not None else brief_path()
    try:
        text = p.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise BriefError(f"{p}: cannot read the brief: {e}") from None
    lines = text.splitlines()
    return Brief(p, _rows(lines, p), _faults(lines, p), _next_release(lines, p))


# ----------------------------------------------------------------------------------------------
# what an excerpt states
def is_excerpt(excerpt: str, text: str) -> bool:
    """`excerpt` occurs in `text` (both normalized) and starts and ends on a word boundary."""
    ex, tx = normalize(excerpt), normalize(text)
    if not ex:
        return False
    return re.search(r"(?<![\w.])" + re.escape(ex) + r"(?!\w)", tx) is not None


def parse_bound(text: str) -> Bound | None:
    """The bound an excerpt states (the first one in it), or None: '<= X u' and 'within X u' ->
    max X; '>= X u' -> min X; 'A-B u' -> range; '[<=] A x B u' -> max A; 'monotonic' (no number) ->
    min 0, strict; a bare 'X u' -> value."""
    s = normalize(text)
    found = []
    m = re.search(rf"(?:<=\s*)?({_NUM})\s*x\s*({_NUM})\s*{_UNIT}", s)
    if m:
        found.append((m.start(), Bound("max", None, float(m.group(1)), m.group(3))))
    m = re.search(rf"(<=|>=|\bwithin)\s*({_NUM})\s*{_UNIT}", s)
    if m:
        kind = "min" if m.group(1) == ">=" else "max"
        x = float(m.group(2))
        found.append((m.start(), Bound(kind, x if kind == "min" else None, x if kind == "max" else None,
                                       m.group(3))))
    m = re.search(rf"(?<![\d.])({_NUM})\s*-\s*({_NUM})\s*{_UNIT}", s)
    if m:
        found.append((m.start(), Bound("range", float(m.group(1)), float(m.group(2)), m.group(3))))
    if found:
        return min(found, key=lambda t: t[0])[1]
    if re.search(r"\bmonotonic\b", s) and not re.search(r"\d", s):
        return Bound("min", 0.0, None, "", strict=True)
    m = re.search(rf"(?<![\w.])({_NUM})\s*{_UNIT}", s)
    if m:
        x = float(m.group(1))
        return Bound("value", x, x, m.group(2))
    return None


def corners_named(text: str) -> list[str]:
    """The process corners a row names (tt, ss, ff, sf, fs as whole words), in order, once each."""
    return list(dict.fromkeys(_CORNER_RE.findall(normalize(text))))


def temps_named(text: str) -> list[float]:
    """The temperatures a row names: numbers joined by ',', 'and', 'or' before ' C' ('-40 and 125 °C')."""
    out = []
    for grp in _TEMP_RE.findall(normalize(text)):
        out += [float(x) for x in re.findall(_NUM, grp)]
    return list(dict.fromkeys(out))


# ----------------------------------------------------------------------------------------------
# comparing
def _where(spec: Spec, name: str, label: str) -> str:
    return f"{spec.path}: figures.{name} (brief row {label!r})"


def _numbers(w: str, f: Figure, b: Bound) -> list[str]:
    """The spec's brief number must be the excerpt's, and its limit at least as strict."""
    out = []
    if b.kind == "range":
        if f.brief_max is None and f.brief_min is None:
            out.append(f"{w}: the row states the range {b.text}: expected brief.max {_fmt(b.lo)} (the low "
                       f"end) or brief.min {_fmt(b.hi)} (the high end), got neither")
        want_max, want_min = (b.lo if f.brief_max is not None else None), \
                             (b.hi if f.brief_min is not None else None)
    elif b.kind in ("max", "min"):
        want_max, want_min = (b.hi, None) if b.kind == "max" else (None, b.lo)
        if b.kind == "max" and f.brief_min is not None:
            out.append(f"{w}: brief.min {_fmt(f.brief_min)} is not the brief's: the row states {b.text}")
        if b.kind == "min" and f.brief_max is not None:
            out.append(f"{w}: brief.max {_fmt(f.brief_max)} is not the brief's: the row states {b.text}")
    else:
        return [f"{w}: the excerpt states no bound (got {b.text}); expected <=, >=, within, a range, "
                f"'monotonic' or A x B"]
    if want_max is not None:
        if not _eq(f.brief_max, want_max):
            out.append(f"{w}: brief.max {_fmt(f.brief_max)} differs from the brief's {_fmt(want_max)} ({b.text})")
        if f.limit_max is None or (f.limit_max > want_max and not _eq(f.limit_max, want_max)):
            out.append(f"{w}: limit max {_fmt(f.limit_max)} is looser than the brief's {_fmt(want_max)} ({b.text})")
    if want_min is not None:
        if not _eq(f.brief_min, want_min):
            out.append(f"{w}: brief.min {_fmt(f.brief_min)} differs from the brief's {_fmt(want_min)} ({b.text})")
        if f.limit_min is None or (f.limit_min < want_min and not _eq(f.limit_min, want_min)):
            out.append(f"{w}: limit min {_fmt(f.limit_min)} is looser than the brief's {_fmt(want_min)} ({b.text})")
    if b.strict and not f.strict:
        out.append(f"{w}: the brief's 'monotonic' needs strict: true (a flat step is not monotonic)")
    return out


def _unit(w: str, f: Figure, b: Bound) -> list[str]:
    """The figure's unit is the unit of the excerpt (none to compare for 'monotonic')."""
    if b.unit and normalize(f.unit) != b.unit:
        return [f"{w}: unit {f.unit!r} differs from the brief's {b.unit!r}"]
    return []


def _axis(w: str, what: str, named: list, held: list, space: list, full: tuple) -> list[str]:
    """Held at every point the row names; at the whole space (which must be `full`) if it names none."""
    if named:
        lack = [x for x in named if x not in held]
        return [f"{w}: the row names {what} {named}; held only at {held} (missing {lack})"] if lack else []
    out = []
    if sorted(held) != sorted(space):
        out.append(f"{w}: the row names no {what[:-1]}: expected it held at all the spec's {what} "
                    f"{space}, got {held}")
    lack = [x for x in full if x not in space]
    if lack:
        out.append(f"{w}: the row names no {what[:-1]}: the spec's {what} {space} must span {list(full)} "
                   f"(missing {lack})")
    return out


def _held(w: str, f: Figure, row: Row, spec: Spec) -> list[str]:
    """The corners, temperatures and views the figure is held at, against what the row names."""
    corners, temps = corners_named(row.text), temps_named(row.text)
    if not f.pvt:
        if corners or temps:
            return [f"{w}: the row names corners {corners} / temperatures {temps}; a layout figure is held once"]
        return []
    sp = f.space
    out = _axis(w, "corners", corners, sp.get("corners", []), spec.corners, PROCESS_CORNERS)
    out += _axis(w, "temperatures", temps, sp.get("temps", []), spec.temperatures, TEMPERATURES)
    ex = normalize(f.brief_text)
    views = sp.get("views", [])
    if "after extraction" in ex:
        if EXTRACTED not in views:
            out.append(f"{w}: the excerpt says 'after extraction': expected it held in the "
                       f"{EXTRACTED!r} view, got {views}")
        elif "schematic" not in ex and any(not v.startswith(EXTRACTED) for v in views):
            out.append(f"{w}: the excerpt says 'after extraction' and nothing of the schematic: "
                       f"expected it held only in extracted views, got {views}")
    return out


def compare_figure(brief: Brief, spec: Spec, name: str) -> list[str]:
    """Problems of one figure that quotes a row of the brief (its `brief.row`)."""
    f = spec.figures[name]
    w = _where(spec, name, f.brief_row)
    row = brief.row(f.brief_row)
    if row is None:
        return [f"{w}: no such row in {brief.path} (rows: {brief.labels})"]
    if not is_excerpt(f.brief_text, row.text):
        return [f"{w}: brief.text {f.brief_text!r} is not a verbatim excerpt of the row {row.text!r}"]
    b = parse_bound(f.brief_text)
    if b is None:
        return [f"{w}: brief.text {f.brief_text!r} states no bound the reader knows"]
    return _numbers(w, f, b) + _unit(w, f, b) + _held(w, f, row, spec)


def compare_supply(brief: Brief, spec: Spec) -> tuple[list[str], Row | None]:
    """conditions.supply.brief quotes the brief's supply row, with the supply's typ and unit."""
    sup = spec.conditions.get("supply", {})
    text = sup.get("brief")
    row = next((r for r in brief.rows if r.label.lower() == SUPPLY_ROW), None)
    w = f"{spec.path}: conditions.supply.brief (brief row {row.label if row else SUPPLY_ROW!r})"
    if text is None:
        return [], None
    if row is None:
        return [f"{w}: the brief {brief.path} has no {SUPPLY_ROW!r} row"], None
    if not is_excerpt(str(text), row.text):
        return [f"{w}: {text!r} is not a verbatim excerpt of the row {row.text!r}"], row
    b = parse_bound(str(text))
    out = []
    if b is None or b.kind != "value":
        out.append(f"{w}: {text!r} states no supply value")
    else:
        if not _eq(b.lo, float(sup.get("typ", math.nan))):
            out.append(f"{w}: the brief's {b.text} differs from the supply's typ {sup.get('typ')}")
        if b.unit != sup.get("unit"):
            out.append(f"{w}: the brief's unit {b.unit!r} differs from the supply's {sup.get('unit')!r}")
    return out, row


def quotes(brief: Brief, spec: Spec) -> dict[str, list[str]]:
    """Brief row label -> the spec's figures quoting it ('conditions.supply' for the supply)."""
    out = {r.label: [] for r in brief.rows}
    for name, f in spec.figures.items():
        row = brief.row(f.brief_row) if f.brief_row else None
        if row is not None:
            out[row.label].append(name)
    if spec.conditions.get("supply", {}).get("brief") is not None:
        row = next((r for r in brief.rows if r.label.lower() == SUPPLY_ROW), None)
        if row is not None:
            out[row.label].append("conditions.supply")
    return out


def unquoted(brief: Brief, specs: list[Spec]) -> list[str]:
    """The brief's rows that no figure of any of the specs quotes."""
    q = [quotes(brief, s) for s in specs]
    return [r.label for r in brief.rows if not any(x[r.label] for x in q)]


def compare(brief: Brief, spec: Spec, every_row: bool = True) -> list[str]:
    """Every problem between the brief and the spec; each names the spec file, the figure (or
    'conditions.supply') and the brief's row. Empty when they agree. every_row: each row of the
    brief must be quoted by this spec (else the caller holds that over all blocks: unquoted())."""
    out, _ = compare_supply(brief, spec)
    for name, f in spec.figures.items():
        if f.brief_row:
            out += compare_figure(brief, spec, name)
        elif name in spec.brief_rows:
            out.append(f"{spec.path}: figures.{name}: listed in brief_rows but its brief names no row "
                       f"(brief.row) of {brief.path}")
    for label, names in quotes(brief, spec).items():
        if every_row and not names:
            out.append(f"{spec.path}: brief row {label!r} of {brief.path}: quoted by no figure "
                       f"(brief.row: {label!r})")
    return list(dict.fromkeys(out))


# ----------------------------------------------------------------------------------------------
# CLI
def _side(f: Figure) -> str:
    """The brief's number for this figure as read from its excerpt: a range gives the side it bounds."""
    b = parse_bound(f.brief_text)
    if b is None:
        return "?"
    if b.kind == "range":
        sides = ([f"<= {_fmt(b.lo)}"] if f.brief_max is not None else []) + \
                ([f">= {_fmt(b.hi)}"] if f.brief_min is not None else [])
        return f"{', '.join(sides) or '?'} {b.unit} (of {b.text})"
    return b.text


def report(brief: Brief, spec: Spec) -> str:
    """Each row of the brief, the figures quoting it with their limit beside the brief's number."""
    lines = [f"{spec.name}: {spec.path} against {brief.path}"]
    q = quotes(brief, spec)
    for r in brief.rows:
        lines.append(f"- {r.label}: {r.text}")
        if not q[r.label]:
            lines.append("    (quoted by no figure)")
        for name in q[r.label]:
            if name == "conditions.supply":
                s = spec.conditions["supply"]
                lines.append(f"    {name:22s} typ {_fmt(s['typ'])} {s['unit']:14s} brief's: {s['brief']}")
                continue
            f = spec.figures[name]
            lines.append(f"    {name:22s} limit {f.limit_text:18s} brief's: {_side(f):18s} ({f.brief_text})")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        brief = read()
    except BriefError as e:
        print(f"brief error: {e}", file=sys.stderr)
        return 2
    specs, rc = load_many(argv)
    for spec in specs:
        print(report(brief, spec))
        problems = compare(brief, spec, every_row=False)
        for pr in problems:
            print(f"problem: {pr}")
        print(f"{len(problems)} problem(s)")
        if problems and rc == 0:
            rc = 1
    for label in unquoted(brief, specs):
        print(f"problem: brief row {label!r} of {brief.path}: quoted by no figure of {', '.join(s.block for s in specs)}")
        rc = rc or 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
