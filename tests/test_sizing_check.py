"""The sizing check (blocks/dco/sizing.py, CI's sizing-check stage) without a simulator: the band
edges over the corners (covered: the lowest f_max, the highest f_min; binding: the corners that set
them) on unequal corners in both orders, a NaN edge in either place, one corner of three just past
and just inside each edge's target (and at it), and check() on planted drive-bench models and cap
tables (the layout estimate just past and just inside its tolerance on both signs). Each test's
docstring names the mutation of the source it catches."""
import math
import types

import pytest

from blocks.dco import netlist, sizing

NAN = float("nan")
EPS = 1e-4
TGT = dict(f_hi=2.70e9, f_lo=2.00e9)
A, B, C = ("ss", 125.0), ("ff", -40.0), ("tt", 27.0)


class Edges:
    """A model of one corner as band_edges reads it: f(0, 0) is f_max (every cap off), f(31, 15)
    f_min (every cap on)."""

    def __init__(self, f_max: float, f_min: float):
        self.f_max, self.f_min = f_max, f_min

    def f(self, coarse: int, fine: int) -> float:
        return {(0, 0): self.f_max, (31, 15): self.f_min}[(coarse, fine)]


def models(*edges, corners=(A, B, C)) -> dict:
    """{corner: Edges} in the given order (a dict keeps it: min and max see it)."""
    return {k: Edges(*e) for k, e in zip(corners, edges)}


ORDERS = [pytest.param(1, id="given"), pytest.param(-1, id="reversed")]


# ---------------------------------------------------------------- covered and binding, both orders
@pytest.mark.parametrize("order", ORDERS)
def test_covered_reads_the_lowest_f_max_and_the_highest_f_min(order):
    """Two unequal corners in both orders: hi is the lower f_max (2.75 GHz), lo the higher f_min
    (1.95 GHz). Fails when lowest() and highest() in blocks/dco/sizing.py:covered change places."""
    m = models(*[(2.80e9, 1.90e9), (2.75e9, 1.95e9)][::order], corners=[A, B][::order])
    ok, hi, lo = sizing.covered(m, TGT)
    assert (ok, hi, lo) == (True, 2.75e9, 1.95e9)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("edge", [0, 1], ids=["f_max NaN", "f_min NaN"])
def test_covered_nan_edge_in_either_place_is_not_covered(order, edge):
    """Two corners, one edge NaN at the second corner, then at the first: (False, NaN ...) in both
    orders (Python's min gave (True, 2.8e9, ...) with the NaN second, (False, nan, ...) with it
    first). Fails when blocks/dco/sizing.py:covered uses Python's min / max again."""
    bad = [2.80e9, 1.90e9]
    bad[edge] = NAN
    m = models(*[(2.80e9, 1.90e9), tuple(bad)][::order])
    ok, hi, lo = sizing.covered(m, TGT)
    assert ok is False and math.isnan((hi, lo)[edge]), (ok, hi, lo)
    assert (hi, lo)[1 - edge] == (2.80e9, 1.90e9)[1 - edge]


TOL = 3e-3
EDGE_CASES = {   # case: (the edges of the one corner of three, covered)
    "f_max just past": ((TGT["f_hi"] * (1 - TOL) * (1 - EPS), 1.9e9), False),
    "f_max at the target": ((TGT["f_hi"] * (1 - TOL), 1.9e9), True),
    "f_max just inside": ((TGT["f_hi"] * (1 - TOL) * (1 + EPS), 1.9e9), True),
    "f_min just past": ((2.8e9, TGT["f_lo"] * (1 + TOL) * (1 + EPS)), False),
    "f_min at the target": ((2.8e9, TGT["f_lo"] * (1 + TOL)), True),
    "f_min just inside": ((2.8e9, TGT["f_lo"] * (1 + TOL) * (1 - EPS)), True),
}


@pytest.mark.parametrize("k", [0, 1, 2])
@pytest.mark.parametrize("case", list(EDGE_CASES))
def test_one_corner_of_three_past_an_edge(case, k):
    """Two corners well inside (2.8 / 1.9 GHz) and corner k at, just past or just inside the f_max
    or f_min target within the tolerance: just past is not covered, at and just inside are. Fails
    when blocks/dco/sizing.py:covered's `hi >=` becomes `hi >` (at the target), or lowest() /
    highest() are replaced by a read of one corner (the first or last)."""
    one, ok = EDGE_CASES[case]
    m = models(*[one if i == k else (2.8e9, 1.9e9) for i in range(3)])
    assert sizing.covered(m, TGT, TOL)[0] is ok


@pytest.mark.parametrize("order", ORDERS)
def test_binding_corners_in_both_orders(order):
    """The slowest all-off corner (lowest f_max: ss) and the fastest all-on (highest f_min: ff), the
    third corner between them, in both orders. Fails when lowest() and highest() in
    blocks/dco/sizing.py:binding change places (ff and tt were returned)."""
    m = models(*[(2.74e9, 1.93e9), (2.82e9, 1.97e9), (2.78e9, 1.90e9)][::order], corners=[A, B, C][::order])
    assert sizing.binding(m) == sorted([A, B])


@pytest.mark.parametrize("order", ORDERS)
def test_binding_nan_edge_is_undecided(order):
    """A NaN f_min at one corner, first or last: no binding corners (a ValueError naming the
    corner), never the corners Python's min / max pick by its place. Fails when the NaN test of
    blocks/dco/sizing.py:binding is removed (a StopIteration, or a corner beside the NaN)."""
    m = models(*[(2.74e9, 1.93e9), (2.82e9, NAN)][::order], corners=[A, B][::order])
    with pytest.raises(ValueError, match=r"binding corners undecided.*\('ff', -40\.0\)"):
        sizing.binding(m)


# ---------------------------------------------------------------- check(): the CI stage on planted models
def _check(monkeypatch, edges: dict, d_c: float) -> int:
    """sizing.check on the committed params with the extracted view's models at the binding corners
    planted (edges: corner -> (f_max, f_min), in that order) and the tt cap tables' all-off C apart
    by d_c (F, extracted - schematic)."""
    s = netlist.load_params()
    monkeypatch.setattr(sizing, "measure", lambda sz, view, corners=None, corr=None: {
        k: Edges(*e) for k, e in edges.items()})
    monkeypatch.setattr(sizing, "_tt_models", lambda vdd: {"schematic": types.SimpleNamespace(c_base=100e-15),
                                                       "extracted": types.SimpleNamespace(c_base=100e-15 + d_c)})
    return sizing.check(s)


def _targets():
    return sizing.targets(netlist.load_params())


def _good_edges():
    t = _targets()
    return {A: (t["f_hi"] * 1.01, t["f_lo"] * 0.98), B: (t["f_hi"] * 1.02, t["f_lo"] * 0.99)}


def test_check_passes_on_covered_models(monkeypatch):
    """Both binding corners cover the band with margin and the estimate has not moved: exit 0 (so
    the failures below are the edits'). Fails when blocks/dco/sizing.py:check returns 1 whatever."""
    assert _check(monkeypatch, _good_edges(), 0.0) == 0


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("edge", [0, 1], ids=["f_max NaN", "f_min NaN"])
def test_check_nan_edge_in_either_place_fails(monkeypatch, order, edge):
    """A NaN band edge at the first or the second binding corner: the check exits 1. Fails when
    blocks/dco/sizing.py:covered uses Python's min / max again (the NaN second passed)."""
    g = _good_edges()
    k = [A, B][::order][1]
    e = list(g[k])
    e[edge] = NAN
    g[k] = tuple(e)
    assert _check(monkeypatch, {c: g[c] for c in [A, B][::order]}, 0.0) == 1


@pytest.mark.parametrize("edge, side, ok", [(0, 1 - EPS, 1), (0, 1 + EPS, 0), (1, 1 + EPS, 1), (1, 1 - EPS, 0)],
                         ids=["f_max just past", "f_max just inside", "f_min just past", "f_min just inside"])
def test_check_one_corner_just_past_an_edge(monkeypatch, edge, side, ok):
    """One binding corner's f_max (f_min) at its target times (1 - 0.3 %) (times (1 + 0.3 %)) and
    (1 -+ 1e-4): just past exits 1, just inside 0. Fails when blocks/dco/sizing.py:check judges
    with the schematic tolerance (covered's default 0.1 %) instead of EXTRACTED_TOL."""
    t, g = _targets(), _good_edges()
    e = list(g[B])
    e[edge] = t["f_hi"] * (1 - sizing.EXTRACTED_TOL) * side if edge == 0 else t["f_lo"] * (1 + sizing.EXTRACTED_TOL) * side
    g[B] = tuple(e)
    assert _check(monkeypatch, g, 0.0) == ok


@pytest.mark.parametrize("sign", [1, -1], ids=["extracted larger", "extracted smaller"])
@pytest.mark.parametrize("side, ok", [(1 + EPS, 1), (1 - EPS, 0)], ids=["just past", "just inside"])
def test_check_layout_estimate_just_past_and_inside(monkeypatch, sign, side, ok):
    """The extracted - schematic all-off C at tt moves the estimate by 2 d: at ESTIMATE_TOL of the
    committed c_node_vss times (1 +- 1e-4), on either sign, the check exits 1 / 0. Fails when
    blocks/dco/sizing.py:check's abs() in `abs(2 * d) <= ...` is removed (a smaller extracted C
    passed however far)."""
    old = netlist.load_params()["layout_estimate"]["c_node_vss"]
    d = sign * sizing.ESTIMATE_TOL * old / 2 * side
    assert _check(monkeypatch, _good_edges(), d) == ok


# ---------------------------------------------------------------- the benches' models the check reads
def _table(view: str, corner="tt", temp=27.0, c_base=387e-15) -> dict:
    """A drive-bench cap table as behav.CapTable.as_dict writes it (5 coarse, 4 fine bits)."""
    return dict(corner=corner, temp=temp, view=view, amp=0.9, c_base=c_base, d_coarse=[1e-15 * 2 ** i for i in range(5)],
                d_fine=[0.1e-15 * 2 ** i for i in range(4)], amps=[0.3, 0.6, 0.9], c_base_a=[c_base] * 3,
                g_base_a=[1e-3] * 3, dg_coarse=[0.0] * 5, dg_fine=[0.0] * 4)


def _point(view, corner="tt", temp=27.0, vdd=1.8, **table):
    return dict(corner=corner, temp_c=temp, vdd=vdd, view=view, model=dict(cap_table=_table(view, corner, temp, **table)))


def _write(tmp_path, monkeypatch, edit=None, text=None):
    """Result files of both views (tt 27 C at 1.62 V and at 1.8 V, ss 125 C 1.62 V, each with a
    model) in tmp_path/results/check, the extracted one changed by edit(d) or replaced by text;
    returns it."""
    import json
    from blocks.dco.benches import common as c
    monkeypatch.setattr(c, "BUILD", tmp_path)
    d = tmp_path / "results" / "check"
    d.mkdir(parents=True, exist_ok=True)
    for view in ("schematic", "extracted"):
        pts = {f"{view}_tt_27C_1.62V": _point(view, vdd=1.62, c_base=300e-15),
               f"{view}_tt_27C_1.8V": _point(view, c_base=387e-15 if view == "schematic" else 390e-15),
               f"{view}_ss_125C_1.62V": _point(view, "ss", 125.0, 1.62)}
        r = {"points": pts}
        if view == "extracted" and edit:
            edit(r)
        (d / f"{view}.json").write_text(text if (text is not None and view == "extracted") else json.dumps(r))
    return d / "extracted.json"


def test_tt_models_read_the_one_tt_point_of_each_view(tmp_path, monkeypatch):
    """The models at tt 27 C and the typical supply (1.8 V) of each view, not the tt point at 1.62 V
    that comes first in the file. Fails when blocks/dco/sizing.py:_point_at matches on the corner
    and temperature alone (two points: an error; it took the first tt point before)."""
    _write(tmp_path, monkeypatch)
    t = sizing._tt_models(1.8)
    assert (t["schematic"].c_base, t["extracted"].c_base) == (387e-15, 390e-15)
    assert (t["extracted"].corner, t["extracted"].view) == ("tt", "extracted")


GARBLES = {   # garble: (edit of the extracted file's dict or its text, what the error names)
    "not JSON": (None, "not JSON or truncated"),
    "truncated": (None, "not JSON or truncated"),
    "no points": (lambda r: r.pop("points"), "expected a mapping with a mapping 'points'"),
    "points a list": (lambda r: r.update(points=[]), "expected a mapping with a mapping 'points'"),
    "a point without vdd": (lambda r: r["points"]["extracted_ss_125C_1.62V"].pop("vdd"),
                            "points.extracted_ss_125C_1.62V: expected a mapping with corner, temp_c and vdd"),
    "no tt point": (lambda r: r["points"].pop("extracted_tt_27C_1.8V"), "0 points at tt 27 C 1.8 V"),
    "two tt points": (lambda r: r["points"].update(again=_point("extracted")), "2 points at tt 27 C 1.8 V"),
    "tt at 1.98 V": (lambda r: r["points"]["extracted_tt_27C_1.8V"].update(vdd=1.98), "0 points at tt 27 C 1.8 V"),
    "no model": (lambda r: r["points"]["extracted_tt_27C_1.8V"].pop("model"),
                 "points.extracted_tt_27C_1.8V.model.cap_table: missing"),
    "no cap_table": (lambda r: r["points"]["extracted_tt_27C_1.8V"]["model"].pop("cap_table"),
                     "points.extracted_tt_27C_1.8V.model.cap_table: missing"),
    "c_base NaN": (lambda r: r["points"]["extracted_tt_27C_1.8V"]["model"]["cap_table"].update(c_base=NAN),
                   "points.extracted_tt_27C_1.8V.model.cap_table: c_base"),
    "a table of ss": (lambda r: r["points"]["extracted_tt_27C_1.8V"]["model"].update(cap_table=_table("extracted", "ss", 125.0)),
                      "points.extracted_tt_27C_1.8V.model.cap_table: a table of ss 125 C extracted"),
    "a schematic table": (lambda r: r["points"]["extracted_tt_27C_1.8V"]["model"].update(cap_table=_table("schematic")),
                          "a table of tt 27 C schematic, expected tt 27 C extracted"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_tt_models_garbled_is_an_error_naming_the_file(tmp_path, monkeypatch, garble):
    """The extracted result file not JSON, cut short, without points, with a point lacking its
    supply, without the tt point or with two, the tt point at another supply, without its model or
    cap table, a NaN in the table, a table of another corner or view: an error naming the file (and
    the point and key), never a KeyError without them nor another point's model. Fails when
    blocks/dco/sizing.py:_tt_models calls CapTable.from_dict without where and at (the NaN's error
    names no file; the ss and schematic tables were taken), or _point_at takes the first match (two
    tt points passed)."""
    edit, what = GARBLES[garble]
    text = {"not JSON": "points: {}", "truncated": '{"points": {"extracted_tt_27C_1.8V": {"corner": "tt"'}.get(garble)
    f = _write(tmp_path, monkeypatch, edit=edit, text=text)
    with pytest.raises(ValueError) as e:
        sizing._tt_models(1.8)
    assert str(e.value).startswith(str(f)) and what in str(e.value), str(e.value)


def test_tt_models_missing_file_names_it(tmp_path, monkeypatch):
    """No result file of a view: FileNotFoundError naming it. Fails when _results in
    blocks/dco/sizing.py drops its exists() test (json would raise without the stage's hint)."""
    f = _write(tmp_path, monkeypatch)
    f.unlink()
    with pytest.raises(FileNotFoundError, match=f"{f} missing"):
        sizing._tt_models(1.8)


# ---------------------------------------------------------------- the loop's step: a NaN corner
def _step_models(bad: str | None, order: int) -> dict:
    """Two corner models as sizing.step reads them (a real spiral model; cap tables planted), the
    second's `bad` quantity NaN; given in `order`."""
    from blocks.dco import behav
    sm = netlist.spiral_model(netlist.load_params())

    def table(temp, c_base):
        t = behav.CapTable(c_base, [9e-15 * 2 ** i for i in range(5)], [1e-15] * 4, temp=temp)
        return behav.Model(sm, t)
    ms = [("ss", table(125.0, 400e-15)), ("ff", table(-40.0, 390e-15))]
    if bad == "c_base":
        ms[1][1].t.c_base = NAN
    elif bad == "d_coarse":
        ms[1][1].t.d_coarse[0] = NAN
    elif bad == "d_fine":
        ms[1][1].t.d_fine[0] = NAN
    return dict(ms[::order])


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("bad", ["c_base", "d_coarse", "d_fine"])
def test_step_with_a_nan_corner_is_an_error_in_either_order(bad, order):
    """A corner model with a NaN base C (coarse unit, fine unit), first or last: the step is an
    error naming the quantity, never sizes taken from the other corner (Python's min and max keep
    or drop a NaN by its place). Fails when step() goes back to min()/max() without _finite."""
    s = netlist.load_params()
    tgt = dict(f_hi=2.70e9, f_lo=2.00e9, overlap=1.3, fine_margin=1.15)
    sizing.step(s, _step_models(None, order), tgt)           # the control: no NaN, a step
    with pytest.raises(ValueError, match="sizing step: .* not a finite number"):
        sizing.step(s, _step_models(bad, order), tgt)
