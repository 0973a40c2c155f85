"""The reduced R + C view (issue 21): the node elimination is exact for resistor networks and keeps
every pin and device terminal; its check against the full view fails one step past each of the
issue's limits (frequency 0.05 %, amplitude 1 %, current 1 %, start-up 0.5 ns) and passes one step
inside; a record made on other parameters or another extraction, or not faster, is not used."""
from __future__ import annotations

import copy

import numpy as np
import pytest

from finetank.reduce import ReduceError, reduce, value

NET = """* test
.subckt top a b d
R1 a n1 10
R2 n1 n2 20
R3 n2 m 5
R4 m b 7
R5 m t 3
C1 n1 0 1f
C2 m 0 2f
X1 t d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R6 q1 q2 1
.ends
"""


def _parse(text):
    res, caps, dev = [], [], []
    body = False
    for ln in text.splitlines():
        t = ln.split()
        if t[:1] == [".subckt"]:
            body = True
            continue
        if not body or not t or t[0].startswith("*") or t[0] == ".ends":
            continue
        if t[0][0] == "R":
            res.append((t[1], t[2], value(t[3])))
        elif t[0][0] == "C":
            caps.append((t[1], t[2], value(t[3])))
        else:
            dev.append(t)
    return res, caps, dev


def _r_between(res, ports, x, y):
    """Resistance between ports x and y of the network with the other ports open (Laplacian; the
    separate q1-q2 piece left out)."""
    res = [r for r in res if not r[0].startswith("q")]
    nodes = sorted({n for a, b, _ in res for n in (a, b)})
    ix = {n: i for i, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for a, b, r in res:
        for p, q in ((a, b), (b, a)):
            G[ix[p], ix[p]] += 1 / r
            G[ix[p], ix[q]] -= 1 / r
    i = np.zeros(len(nodes))
    i[ix[x]], i[ix[y]] = 1.0, -1.0
    g = G.copy()
    g[ix[y], :] = 0
    g[ix[y], ix[y]] = 1
    i[ix[y]] = 0
    v = np.linalg.solve(g, i)
    return v[ix[x]]


def test_series_and_star_eliminations_keep_the_resistances_between_kept_nodes():
    out, st = reduce(NET, "top", tau_max=1e-12, max_degree=3)
    res0, _, _ = _parse(NET)
    res1, caps1, dev1 = _parse(out)
    for x, y in (("a", "b"), ("a", "t"), ("b", "t")):
        assert _r_between(res1, None, x, y) == pytest.approx(_r_between(res0, None, x, y), rel=1e-7)   # values written to 8 digits
    nodes1 = {n for a, b, _ in res1 for n in (a, b)}
    assert {"a", "b", "t"} <= nodes1 and "n1" not in nodes1 and "n2" not in nodes1
    assert dev1 and dev1[0][1] == "t"                       # the device line is kept, untouched
    assert sum(c for _, _, c in caps1) == pytest.approx(3e-15)      # no capacitance is lost
    assert st["resistors"][0] == 6


def test_a_slow_node_is_kept():
    """n1 (1 fF at 1/(1/10 + 1/20) ohm: C/G = 6.7 fs) goes at tau 10 fs and stays at tau 5 fs."""
    gone, _ = reduce(NET, "top", tau_max=10e-15)
    kept, _ = reduce(NET, "top", tau_max=5e-15)
    assert " n1 " not in gone and " n1 " in kept


def test_a_node_with_more_neighbours_than_allowed_is_kept():
    """m has three resistor neighbours (n2, b, t): kept at max_degree 2, eliminated at 3."""
    two, _ = reduce(NET, "top", tau_max=1e-9, max_degree=2)
    three, _ = reduce(NET, "top", tau_max=1e-9, max_degree=3)
    assert " m " in two and " m " not in three


def test_pins_and_terminals_are_never_eliminated():
    out, _ = reduce(NET, "top", tau_max=1.0, max_degree=99)
    res1, _, _ = _parse(out)
    nodes = {n for a, b, _ in res1 for n in (a, b)}
    assert {"a", "b", "t"} <= nodes


@pytest.mark.parametrize("bad", [NET.replace(".subckt top", ".subckt other"), NET.replace("R6 q1 q2 1", "R6 q1 q2 1\n+ x"),
                                 NET.replace("R6 q1 q2 1", "R6 q1 q2 -1"), NET.replace(".ends", ""),
                                 NET.replace("R6 q1 q2 1", "R6 q1 q2 1zz!")])
def test_what_cannot_be_reduced_is_an_error(bad):
    with pytest.raises(ReduceError):
        reduce(bad, "top")


# ---------------------------------------------------------------- the check against the full view
def _record():
    words = [dict(coarse=0, fine=0, freq=2.7e9, amp=0.6, idd=2.5e-3), dict(coarse=31, fine=15, freq=2.0e9, amp=0.45, idd=2.6e-3)]
    su = [dict(coarse=0, fine=0, t90_ns=5.0), dict(coarse=31, fine=15, t90_ns=8.0)]
    pt = {"full": dict(words=copy.deepcopy(words), startup=copy.deepcopy(su), cpu_s=100.0),
          "reduced": dict(words=copy.deepcopy(words), startup=copy.deepcopy(su), cpu_s=80.0)}
    return {"reduced_view": {"tau_max": 1e-13, "max_degree": 3}, "fingerprint": dict(FP),
            "reduced_fingerprint": dict(FP, rc_nodes=90, resistors=4),
            "points": {f"p{k}": copy.deepcopy(pt) for k in range(3)}}


FP = {"instances": 3, "resistors": 5, "capacitors": 2, "rc_nodes": 100}


SIZING = {"reduced_view": {"tau_max": 1e-13, "max_degree": 3}}


def test_a_record_within_every_limit_holds():
    from blocks.dco.reduced import judge
    assert judge(_record(), SIZING, dict(FP)) == []


@pytest.mark.parametrize("q,limit_pct", [("freq", 0.05), ("amp", 1.0), ("idd", 1.0)])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("word", [0, 1])
def test_one_word_just_past_a_limit_fails_just_inside_passes(q, limit_pct, sign, word):
    from blocks.dco.reduced import judge
    for frac, ok in ((1.02, False), (0.98, True)):
        rec = _record()
        w = rec["points"]["p1"]["reduced"]["words"][word]
        w[q] *= 1 + sign * frac * limit_pct / 100
        assert (judge(rec, SIZING, dict(FP)) == []) is ok, (q, sign, word, frac)


@pytest.mark.parametrize("sign", [+1, -1])
def test_start_up_just_past_half_a_ns_fails(sign):
    from blocks.dco.reduced import judge
    for d, ok in ((0.51, False), (0.49, True)):
        rec = _record()
        rec["points"]["p2"]["reduced"]["startup"][1]["t90_ns"] += sign * d
        assert (judge(rec, SIZING, dict(FP)) == []) is ok


@pytest.mark.parametrize("mut", ["as many nodes", "as many elements", "other devices", "params", "fingerprint",
                                 "two points", "no start-up", "words swapped"])
def test_a_record_that_does_not_hold_is_not_used(mut):
    from blocks.dco.reduced import judge
    rec, fp = _record(), dict(FP)
    if mut == "as many nodes":
        rec["reduced_fingerprint"]["rc_nodes"] = 100
    elif mut == "as many elements":
        rec["reduced_fingerprint"]["resistors"] = 5
    elif mut == "other devices":
        rec["reduced_fingerprint"]["instances"] = 2
    elif mut == "params":
        rec["reduced_view"] = {"tau_max": 1e-12, "max_degree": 3}
    elif mut == "fingerprint":
        fp = dict(FP, resistors=6)
    elif mut == "two points":
        rec["points"].pop("p0")
    elif mut == "no start-up":
        rec["points"]["p0"]["reduced"]["startup"] = []
    elif mut == "words swapped":
        rec["points"]["p0"]["reduced"]["words"].reverse()
    assert judge(rec, SIZING, fp) != []


def test_the_committed_record_holds_for_the_committed_parameters():
    import yaml
    from blocks.dco import reduced
    from blocks.dco.benches import common as c
    rec = yaml.safe_load(reduced.RECORD.read_text())
    assert reduced.judge(rec, c.load_sizing(), None) == []
    assert len(rec["points"]) == reduced.POINTS


@pytest.mark.magic
def test_ci_simulates_the_reduced_view_of_this_extraction():
    """After the flow: the committed record was made on this very extraction (its fingerprint), so
    CI's extracted view is the reduced set; a stale record fails here instead of slowing CI down."""
    from blocks.dco import reduced
    from blocks.dco.benches import common as c
    ok, why = reduced.holds(c.load_sizing())
    assert ok, why
