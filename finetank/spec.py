"""Load and validate a block's specification (blocks/<block>/spec.yaml), its single source of truth.

``load(path)`` parses the YAML, checks it against the schema and its own rules (brief rows present
with their units, every declared condition inside the spec's space, no limit looser than the brief's
figure: the brief's table is the floor, and no limit is revised; `pdk` names a kit folder under
$PDK_ROOT, and $PDK where it is set) and returns a
:class:`Spec`. Any defect raises :class:`SpecError` whose message names the file, the key path
(e.g. ``figures.fine_lsb.limit.max``) and what was expected. Loading writes nothing.

CLI: ``python -m finetank.spec [block or path ...]`` (default: every block) prints the table (figure, limit, brief's figure, unit,
bench) or the error, exiting 2 on error.
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

from .tech import kit_problem

# bench that every block has: the layout flow (DRC, LVS, area, layout checks), held once, not per point
LAYOUT_BENCH = "layout"
# bench of the CI budget's figures: the CI plan, counted (finetank.budget), held once
PLAN_BENCH = "ci_plan"
PLAN_KINDS = ("ns", "runs")

_BASE_CORNERS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")
KNOWN_CORNERS = frozenset(_BASE_CORNERS) | frozenset(c + "_mm" for c in _BASE_CORNERS)
TEMP_RANGE = (-55.0, 150.0)
SUPPLY_ROW = "supply"     # a brief row that is the supply axis (conditions.supply), not a figure

TOP_KEYS = {"block", "name", "pdk", "pins", "conditions", "benches", "brief_rows", "figures", "brief_item"}
TOP_REQUIRED = {"block", "name", "pdk", "pins", "conditions", "benches", "figures"}
PIN_KEYS = {"name", "type", "direction", "description"}
PIN_REQUIRED = {"name", "type", "direction"}
COND_KEYS = {"supply", "corners", "temperatures", "check_points", "views", "settle"}
COND_REQUIRED = COND_KEYS - {"settle"}
SUPPLY_KEYS = {"typ", "min", "max", "unit", "points", "brief"}
CHECK_POINT_KEYS = {"corner", "temp_c", "vdd"}
FIGURE_KEYS = {"description", "unit", "limit", "brief", "conditions", "bench", "strict", "reason", "settle"}
FIGURE_REQUIRED = {"unit", "limit", "brief", "conditions", "bench"}
LIMIT_KEYS = {"min", "typ", "max"}
BRIEF_KEYS = {"text", "row", "min", "typ", "max"}
AXES = {"corners": "corners", "temps": "temperatures", "supplies": "supplies", "views": "views"}
# conditions.settle: the two-window settle proof of the transient benches (finetank.settle); each
# quantity {max, unit, reason}; '%' is relative to the first window's value, any other unit absolute
SETTLE_KEYS = {"max", "unit", "reason"}
SETTLE_UNITS = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9, "V": 1.0, "mV": 1e-3, "uV": 1e-6,
                "A": 1.0, "mA": 1e-3, "uA": 1e-6, "%": 1e-2}


class SpecError(ValueError):
    """The specification file is malformed or breaks one of the brief's rules."""


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    limit_min: float | None
    limit_max: float | None
    typ: float | None
    brief_text: str
    brief_min: float | None
    brief_max: float | None
    brief_typ: float | None
    bench: str | list
    conditions: dict = field(default_factory=dict)
    strict: bool = False
    description: str = ""
    reason: str = ""                               # why the limit (a row the brief does not have)
    space: dict = field(default_factory=dict)     # resolved corners/temps/supplies/views it is held at
    params: dict = field(default_factory=dict)    # other condition values the bench takes
    settle: str = ""                               # the conditions.settle quantity its value is read as
    brief_row: str = ""                            # the brief's table row it quotes (brief.row)

    @property
    def benches(self) -> list[str]:
        return list(self.bench) if isinstance(self.bench, list) else [self.bench]

    @property
    def pvt(self) -> bool:
        """Held per condition point (False: the layout bench and the CI plan, held once)."""
        return LAYOUT_BENCH not in self.benches and PLAN_BENCH not in self.benches

    def check(self, value: float) -> bool:
        v = float(value)
        if math.isnan(v):
            return False
        if self.limit_min is not None:
            if self.strict and not v > self.limit_min:
                return False
            if not self.strict and not v >= self.limit_min:
                return False
        if self.limit_max is not None and not v <= self.limit_max:
            return False
        return True

    @property
    def limit_text(self) -> str:
        lo = _fmt(self.limit_min) if self.limit_min is not None else None
        hi = _fmt(self.limit_max) if self.limit_max is not None else None
        op = ">" if self.strict else ">="
        if lo is not None and hi is not None:
            s = f"{lo} .. {hi}" if not self.strict else f"> {lo}, <= {hi}"
        elif lo is not None:
            s = f"{op} {lo}"
        else:
            s = f"<= {hi}"
        return f"{s} {self.unit}"


@dataclass(frozen=True)
class SettleTolerance:
    """How far a quantity may move between the two closing windows of a transient (conditions.settle)."""
    name: str
    max: float            # in `unit`
    unit: str
    reason: str

    @property
    def relative(self) -> bool:
        return self.unit == "%"

    @property
    def si(self) -> float:
        """The tolerance in SI units (a fraction when relative)."""
        return self.max * SETTLE_UNITS[self.unit]

    def text(self, moved_si: float) -> str:
        """A movement (SI, or a fraction when relative) in this tolerance's unit."""
        return f"{moved_si / SETTLE_UNITS[self.unit]:.3g} {self.unit}"


@dataclass(frozen=True)
class Spec:
    path: Path
    block: str
    name: str
    pdk: str
    pins: list
    conditions: dict
    benches: dict
    brief_rows: dict
    figures: dict[str, Figure]
    settle: dict = field(default_factory=dict)     # quantity -> SettleTolerance (conditions.settle)
    brief_item: str = ""                           # the brief's words for the block (its 'Next release' item)

    def regression_tolerance(self, name: str, listed: float) -> float:
        """How far a figure may move past a listed (not-yet-met) value before it counts as worse, in
        the figure's unit: the spec's settle tolerance of the quantity the figure is read as (its
        `settle` key; a relative tolerance is taken of the listed value), else the gate cases'
        step, 0.1 % of the limit's magnitude (one count for a zero limit)."""
        f = self.figures[name]
        if f.settle:
            tol = self.settle[f.settle]
            if tol.relative:
                return abs(listed) * tol.si if math.isfinite(listed) else 0.0
            return tol.si / SETTLE_UNITS[f.unit]
        lim = f.limit_max if f.limit_max is not None else f.limit_min
        return 1.0 if lim == 0 else 1e-3 * abs(lim)

    def settle_tolerances(self, names) -> dict:
        """The tolerances a bench's settle proof needs; one the spec does not state is an error that
        names the file and the key."""
        lack = [n for n in names if n not in self.settle]
        if lack:
            raise SpecError(f"{self.path}: conditions.settle.{lack[0]}: required by the settle proof of "
                            f"the transient benches, missing (stated: {sorted(self.settle)})")
        return {n: self.settle[n] for n in names}

    @property
    def corners(self) -> list[str]:
        return list(self.conditions["corners"])

    @property
    def temperatures(self) -> list[float]:
        return [float(t) for t in self.conditions["temperatures"]]

    @property
    def supplies(self) -> list[float]:
        return [float(v) for v in self.conditions["supply"]["points"]]

    @property
    def vdd_typ(self) -> float:
        return float(self.conditions["supply"]["typ"])

    @property
    def views(self) -> list[str]:
        return list(self.conditions["views"])

    @property
    def check_points(self) -> list[tuple[str, float, float]]:
        return [(p["corner"], float(p["temp_c"]), float(p["vdd"])) for p in self.conditions["check_points"]]

    def check(self, name: str, value: float) -> bool:
        return self.figures[name].check(value)

    def limit_text(self, name: str) -> str:
        return self.figures[name].limit_text

    def brief_text(self, name: str) -> str:
        return self.figures[name].brief_text

    def pin_names(self) -> list[str]:
        """Pin names with buses expanded: 'b[3:0]' -> b0 .. b3 (subckt order: as listed, LSB first)."""
        out = []
        for p in self.pins:
            m = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", p["name"])
            if m:
                hi, lo = int(m.group(2)), int(m.group(3))
                out += [f"{m.group(1)}{i}" for i in range(min(hi, lo), max(hi, lo) + 1)]
            else:
                out.append(p["name"])
        return out

    def table(self) -> list[tuple[str, str, str, str, str]]:
        return [(n, f.limit_text, f.brief_text, f.unit, ",".join(f.benches)) for n, f in self.figures.items()]


def _fmt(x: float) -> str:
    return f"{x:g}"


# ----------------------------------------------------------------------------------------------
# validation
class _V:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, key: str, msg: str):
        raise SpecError(f"{self.path}: {key}: {msg}")

    def mapping(self, obj, key: str) -> dict:
        if not isinstance(obj, dict):
            self.fail(key, f"expected a mapping, got {type(obj).__name__} {obj!r}")
        return obj

    def seq(self, obj, key: str) -> list:
        if not isinstance(obj, list):
            self.fail(key, f"expected a list, got {type(obj).__name__} {obj!r}")
        return obj

    def keys(self, obj: dict, key: str, allowed: set, required: set = frozenset()):
        for k in obj:
            if k not in allowed:
                where = f"{key}.{k}" if key else str(k)
                self.fail(where, f"unknown key {k!r}; allowed keys: {sorted(allowed)}")
        for k in sorted(required):
            if k not in obj:
                where = f"{key}.{k}" if key else str(k)
                self.fail(where, f"required key {k!r} is missing")

    def number(self, obj, key: str) -> float:
        if isinstance(obj, bool) or not isinstance(obj, (int, float)):
            self.fail(key, f"expected a number (int/float), got {type(obj).__name__} {obj!r}")
        if isinstance(obj, float) and not math.isfinite(obj):
            self.fail(key, f"expected a finite number, got {obj!r}")
        return float(obj)

    def text(self, obj, key: str) -> str:
        if not isinstance(obj, str) or not obj.strip():
            self.fail(key, f"expected a non-empty string, got {obj!r}")
        return obj

    def corner(self, obj, key: str) -> str:
        if not isinstance(obj, str) or obj not in KNOWN_CORNERS:
            self.fail(key, f"unknown corner {obj!r}; the kit's corners are "
                           f"{sorted(_BASE_CORNERS)} (and their *_mm variants)")
        return obj

    def temp(self, obj, key: str) -> float:
        t = self.number(obj, key)
        if not TEMP_RANGE[0] <= t <= TEMP_RANGE[1]:
            self.fail(key, f"temperature {t:g} C outside [{TEMP_RANGE[0]:g}, {TEMP_RANGE[1]:g}]")
        return t

    def min_typ_max(self, obj: dict, key: str, need_bound: bool) -> dict:
        vals = {k: self.number(obj[k], f"{key}.{k}") for k in ("min", "typ", "max") if k in obj}
        if need_bound and "min" not in vals and "max" not in vals:
            self.fail(key, "expected at least one of min/max")
        if not vals:
            self.fail(key, "expected at least one of min/typ/max")
        order = [k for k in ("min", "typ", "max") if k in vals]
        for a, b in zip(order, order[1:]):
            if vals[a] > vals[b]:
                self.fail(key, f"expected {a} <= {b}, got {a}={vals[a]:g} > {b}={vals[b]:g}")
        return vals


def _validate(data: Any, path: Path) -> Spec:
    v = _V(path)
    if not isinstance(data, dict):
        v.fail("<top>", f"expected a mapping at the top level, got {type(data).__name__}")
    if "revisions" in data:
        v.fail("revisions", "no limit is revised: the brief's table is the floor (a limit may be "
                            "tighter than the brief's figure, never looser)")
    v.keys(data, "", TOP_KEYS, TOP_REQUIRED)
    block = v.text(data["block"], "block")
    if block != path.parent.name and path.name == "spec.yaml":
        v.fail("block", f"expected the block folder's name {path.parent.name!r}, got {block!r}")
    name = v.text(data["name"], "name")
    pdk = v.text(data["pdk"], "pdk")
    problem = kit_problem(pdk)
    if problem:
        v.fail("pdk", problem)
    brief_item = v.text(data["brief_item"], "brief_item") if "brief_item" in data else ""

    pins = v.seq(data["pins"], "pins")
    if not pins:
        v.fail("pins", "expected at least one pin")
    for i, p in enumerate(pins):
        v.keys(v.mapping(p, f"pins[{i}]"), f"pins[{i}]", PIN_KEYS, PIN_REQUIRED)
        v.text(p["name"], f"pins[{i}].name")

    cond = v.mapping(data["conditions"], "conditions")
    v.keys(cond, "conditions", COND_KEYS, COND_REQUIRED)
    sup = v.mapping(cond["supply"], "conditions.supply")
    v.keys(sup, "conditions.supply", SUPPLY_KEYS, {"typ", "min", "max", "unit", "points"})
    sv = v.min_typ_max({k: x for k, x in sup.items() if k in LIMIT_KEYS}, "conditions.supply", True)
    if sup["unit"] != "V":
        v.fail("conditions.supply.unit", f"expected unit 'V', got {sup['unit']!r}")
    spts = [v.number(x, f"conditions.supply.points[{i}]")
            for i, x in enumerate(v.seq(sup["points"], "conditions.supply.points"))]
    for must in ("min", "typ", "max"):
        if not any(_eq(sv[must], x) for x in spts):
            v.fail("conditions.supply.points", f"expected the supply's {must} ({sv[must]:g} V) among "
                                               f"the points {spts}")
    for i, c in enumerate(v.seq(cond["corners"], "conditions.corners")):
        v.corner(c, f"conditions.corners[{i}]")
    for i, t in enumerate(v.seq(cond["temperatures"], "conditions.temperatures")):
        v.temp(t, f"conditions.temperatures[{i}]")
    views = v.seq(cond["views"], "conditions.views")
    for i, x in enumerate(views):
        if x not in ("schematic", "extracted", "extracted_c"):
            v.fail(f"conditions.views[{i}]", f"unknown view {x!r}; views: schematic, extracted, extracted_c")
    axes = {"corners": list(cond["corners"]), "temps": [float(t) for t in cond["temperatures"]],
            "supplies": spts, "views": list(views)}
    cps = v.seq(cond["check_points"], "conditions.check_points")
    if not cps:
        v.fail("conditions.check_points", "expected at least one check point")
    for i, cp in enumerate(cps):
        k = f"conditions.check_points[{i}]"
        v.keys(v.mapping(cp, k), k, CHECK_POINT_KEYS, CHECK_POINT_KEYS)
        v.corner(cp["corner"], f"{k}.corner")
        v.temp(cp["temp_c"], f"{k}.temp_c")
        v.number(cp["vdd"], f"{k}.vdd")
        for ax, val in (("corners", cp["corner"]), ("temps", float(cp["temp_c"])), ("supplies", float(cp["vdd"]))):
            if val not in axes[ax]:
                v.fail(f"{k}", f"{val!r} is not in the spec's {AXES[ax]} {axes[ax]}")

    settle = _settle(v, cond.get("settle"))

    benches = v.mapping(data["benches"], "benches")
    for b, d in benches.items():
        v.text(d, f"benches.{b}")
    if LAYOUT_BENCH not in benches:
        v.fail("benches", f"expected the {LAYOUT_BENCH!r} bench (DRC, LVS, area are figures too)")

    figs_raw = v.mapping(data["figures"], "figures")
    brief_rows = v.mapping(data.get("brief_rows") or {}, "brief_rows")
    for req, unit in brief_rows.items():
        if req == SUPPLY_ROW:
            continue
        if req not in figs_raw:
            v.fail(f"figures.{req}", f"row {req!r} of the brief's table is missing from figures "
                                     f"(required rows: {list(brief_rows)})")
    figures: dict[str, Figure] = {}
    for fname, f in figs_raw.items():
        k = f"figures.{fname}"
        v.mapping(f, k)
        v.keys(f, k, FIGURE_KEYS, FIGURE_REQUIRED)
        unit = f["unit"]
        want = brief_rows.get(fname)
        if want is not None and unit != want:
            v.fail(f"{k}.unit", f"wrong unit: expected {want!r}, got {unit!r}")
        if not isinstance(unit, str):
            v.fail(f"{k}.unit", f"expected a string, got {unit!r}")
        lim = v.mapping(f["limit"], f"{k}.limit")
        v.keys(lim, f"{k}.limit", LIMIT_KEYS)
        lv = v.min_typ_max(lim, f"{k}.limit", need_bound=True)
        br = v.mapping(f["brief"], f"{k}.brief")
        v.keys(br, f"{k}.brief", BRIEF_KEYS, {"text"})
        btext = v.text(br["text"], f"{k}.brief.text")
        brow = v.text(br["row"], f"{k}.brief.row") if "row" in br else ""
        bnum = {x: y for x, y in br.items() if x in LIMIT_KEYS}
        bv = v.min_typ_max(bnum, f"{k}.brief", False) if bnum else {}
        _floor(v, k, lv, bv, f.get("strict", False))
        bench = f["bench"]
        blist = bench if isinstance(bench, list) else [bench]
        for b in blist:
            if b not in benches:
                v.fail(f"{k}.bench", f"unknown bench {b!r}; known benches: {sorted(benches)}")
        fc = v.mapping(f["conditions"] if f["conditions"] is not None else {}, f"{k}.conditions")
        space, params = {}, {}
        if PLAN_BENCH in blist:
            _plan_conditions(v, k, fc, blist)
            fc = {}
        for ck, cv in fc.items():
            if ck in AXES:
                vals = v.seq(cv, f"{k}.conditions.{ck}")
                for i, x in enumerate(vals):
                    xx = float(v.number(x, f"{k}.conditions.{ck}[{i}]")) if ck in ("temps", "supplies") else x
                    if ck == "corners":
                        v.corner(x, f"{k}.conditions.corners[{i}]")
                    if xx not in axes[ck]:
                        v.fail(f"{k}.conditions.{ck}[{i}]", f"{x!r} is not in the spec's {AXES[ck]} "
                                                            f"{axes[ck]}: it could never be simulated")
                space[ck] = [float(x) if ck in ("temps", "supplies") else x for x in vals]
            else:
                params[ck] = v.number(cv, f"{k}.conditions.{ck}")
        if LAYOUT_BENCH in blist:
            if space:
                v.fail(f"{k}.conditions", f"a {LAYOUT_BENCH!r} figure is held once: no PVT conditions")
            if len(blist) > 1:
                v.fail(f"{k}.bench", f"a {LAYOUT_BENCH!r} figure takes no other bench")
        else:
            for ax in AXES:
                space.setdefault(ax, list(axes[ax]))
        strict = f.get("strict", False)
        if not isinstance(strict, bool):
            v.fail(f"{k}.strict", f"expected true/false, got {strict!r}")
        if strict and "min" not in lv:
            v.fail(f"{k}.strict", "strict: true needs a limit min")
        desc = f.get("description", "")
        if not isinstance(desc, str):
            v.fail(f"{k}.description", f"expected a string, got {desc!r}")
        reason = v.text(f["reason"], f"{k}.reason") if "reason" in f else ""
        sq = f.get("settle", "")
        if sq and sq not in settle:
            v.fail(f"{k}.settle", f"names no settle quantity of conditions.settle: {sq!r} "
                                  f"(stated: {sorted(settle)})")
        if sq and not settle[sq].relative and unit not in SETTLE_UNITS:
            v.fail(f"{k}.settle", f"the figure's unit {unit!r} cannot take the {sq!r} tolerance "
                                  f"({settle[sq].unit}); units: {sorted(SETTLE_UNITS)}")
        if sq and not settle[sq].relative and _dim(unit) != _dim(settle[sq].unit):
            v.fail(f"{k}.settle", f"unit {unit!r} and the {sq!r} tolerance's {settle[sq].unit!r} differ in kind")
        if PLAN_BENCH in blist:
            fc = dict(f["conditions"])
        figures[fname] = Figure(
            name=fname, unit=unit, limit_min=lv.get("min"), limit_max=lv.get("max"),
            typ=lv.get("typ"), brief_text=btext, brief_min=bv.get("min"),
            brief_max=bv.get("max"), brief_typ=bv.get("typ"), bench=bench,
            conditions=dict(fc), strict=strict, description=desc, reason=reason, space=space, params=params,
            settle=sq, brief_row=brow)
    if SUPPLY_ROW in brief_rows:
        if brief_rows[SUPPLY_ROW] != "V":
            v.fail(f"brief_rows.{SUPPLY_ROW}", f"expected 'V', got {brief_rows[SUPPLY_ROW]!r}")
        if "brief" not in sup:
            v.fail("conditions.supply.brief", "the brief's supply row must be quoted here")

    return Spec(path=path, block=block, name=name, pdk=pdk, pins=list(pins), conditions=dict(cond),
                benches=dict(benches), brief_rows=dict(brief_rows), figures=figures,
                settle=settle, brief_item=brief_item)


def _settle(v: _V, raw) -> dict:
    """conditions.settle: {quantity: {max, unit, reason}} -> {quantity: SettleTolerance}."""
    if raw is None:
        return {}
    out = {}
    for q, d in v.mapping(raw, "conditions.settle").items():
        k = f"conditions.settle.{q}"
        v.keys(v.mapping(d, k), k, SETTLE_KEYS, SETTLE_KEYS)
        mx = v.number(d["max"], f"{k}.max")
        if not mx > 0:
            v.fail(f"{k}.max", f"expected a tolerance > 0, got {mx:g}")
        if d["unit"] not in SETTLE_UNITS:
            v.fail(f"{k}.unit", f"unknown unit {d['unit']!r}; units: {sorted(SETTLE_UNITS)}")
        reason = v.text(d["reason"], f"{k}.reason")
        out[q] = SettleTolerance(q, mx, d["unit"], reason)
    return out


def _eq(a, b) -> bool:
    return b is not None and a is not None and math.isclose(a, b, rel_tol=1e-12, abs_tol=1e-12)


def _plan_conditions(v, k: str, fc: dict, blist: list) -> None:
    """A CI-plan figure: conditions {plan: ns, plan_views: [view, ...]} or {plan: runs}."""
    if len(blist) > 1:
        v.fail(f"{k}.bench", f"a {PLAN_BENCH!r} figure takes no other bench")
    extra = set(fc) - {"plan", "plan_views"}
    if extra:
        v.fail(f"{k}.conditions", f"a {PLAN_BENCH!r} figure takes only plan and plan_views, not {sorted(extra)}")
    if fc.get("plan") not in PLAN_KINDS:
        v.fail(f"{k}.conditions.plan", f"expected one of {PLAN_KINDS}, got {fc.get('plan')!r}")
    views = fc.get("plan_views")
    if fc.get("plan") == "ns":
        vals = v.seq(views, f"{k}.conditions.plan_views")
        for i, x in enumerate(vals):
            v.text(x, f"{k}.conditions.plan_views[{i}]")
    elif views is not None:
        v.fail(f"{k}.conditions.plan_views", "only a plan: ns figure names views")


def _floor(v: _V, k: str, lim: dict, brief: dict, strict: bool) -> None:
    """The brief's figure is the floor: a limit may be tighter, never looser, and a side the brief
    bounds must be bounded."""
    if "max" in brief:
        if "max" not in lim:
            v.fail(f"{k}.limit.max", f"the brief bounds it (max {brief['max']:g}); the limit has no max")
        if lim["max"] > brief["max"] and not _eq(lim["max"], brief["max"]):
            v.fail(f"{k}.limit.max", f"looser than the brief's figure: limit max {lim['max']:g} > brief's "
                                     f"{brief['max']:g} (the brief's table is the floor)")
    if "min" in brief:
        if "min" not in lim:
            v.fail(f"{k}.limit.min", f"the brief bounds it (min {brief['min']:g}); the limit has no min")
        if lim["min"] < brief["min"] and not _eq(lim["min"], brief["min"]):
            v.fail(f"{k}.limit.min", f"looser than the brief's figure: limit min {lim['min']:g} < brief's "
                                     f"{brief['min']:g} (the brief's table is the floor)")


def _dim(unit: str) -> str:
    """The physical kind of a settle unit: 'MHz' -> 'Hz'."""
    for base in ("Hz", "V", "A"):
        if unit.endswith(base):
            return base
    return unit


def load(path: str | Path) -> Spec:
    """Read and validate the spec; raise SpecError on any defect. Writes nothing."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise SpecError(f"{p}: cannot read: {e}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise SpecError(f"{p}: YAML parse error: {e}") from None
    return _validate(data, p)


def format_table(spec: Spec) -> str:
    rows = [("figure", "limit", "brief's figure", "unit", "bench")] + spec.table()
    w = [max(len(r[i]) for r in rows) for i in range(5)]
    lines = ["  ".join(c.ljust(w[i]) for i, c in enumerate(r)).rstrip() for r in rows]
    lines.insert(1, "  ".join("-" * x for x in w))
    out = [f"{spec.name} ({spec.pdk}): {spec.path}"] + lines
    return "\n".join(out)


def load_many(args: list[str]) -> tuple[list[Spec], int]:
    """The specs a CLI names (a block name, a block folder or a spec file; none: every block), and
    2 when one could not be loaded (its error printed), else 0."""
    from .block import BLOCKS, names
    specs, rc = [], 0
    for path in args or [BLOCKS / n / "spec.yaml" for n in names()]:
        p = Path(path)
        p = p if p.suffix in (".yaml", ".yml") else (p if p.is_dir() else BLOCKS / str(path)) / "spec.yaml"
        try:
            specs.append(load(p))
        except SpecError as e:
            print(f"spec error: {e}", file=sys.stderr)
            rc = 2
    return specs, rc


def main(argv: list[str] | None = None) -> int:
    specs, rc = load_many(sys.argv[1:] if argv is None else argv)
    for spec in specs:
        print(format_table(spec))
    return rc


if __name__ == "__main__":
    sys.exit(main())
