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
    monkeypatch.setattr(sizing, "_tt_models", lambda: {"schematic": types.SimpleNamespace(c_base=100e-15),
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
