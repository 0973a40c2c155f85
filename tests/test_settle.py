"""The settle proof (finetank.settle) on synthetic transients (tests/cases/settle_waves.yaml): a
settled run passes, and a drifting frequency, a growing amplitude, a moving current or a drifting
node each fail it for that reason and no other; the settling time after a synthetic frequency step;
the spec's settle section and its errors; probed nets found in an extraction by connection."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from finetank import pex, settle, spec as S

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "blocks" / "dco" / "spec.yaml"
WAVES = yaml.safe_load((CASES / "settle_waves.yaml").read_text())


@pytest.fixture(scope="module")
def tols():
    return S.load(SPEC).settle


def synth(f0, amp0, idd0, t_end, dt, dfdt=0.0, damp=0.0, didd=0.0, dnode=0.0, **_):
    """Columns: time, differential output, supply current, node 'bias', node 'ride' (carrier)."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    phase = 2 * np.pi * (f0 * t + 0.5 * dfdt * t ** 2)
    v = (amp0 + damp * t) * np.sin(phase)
    idd = idd0 + didd * t
    bias = 0.9 + dnode * t
    ride = 0.5 + 0.3 * np.sin(phase + 0.7)
    return t, v, {"idd": idd, "node:bias": bias, "node:ride": ride}


@pytest.mark.parametrize("name", sorted(WAVES["cases"]))
def test_each_drift_is_caught_for_its_reason(name, tols):
    case = dict(WAVES["common"], **(WAVES["cases"][name] or {}))
    t, v, cols = synth(**case)
    w = settle.closing_windows(t, v, cols, case["t_end"], case["span"])
    verdict = settle.judge(w["a"], w["b"], tols)
    flagged = sorted(q for q, d in verdict.moved.items() if not d < tols[settle.kind(q)].si)
    assert flagged == sorted(case["expect"]), (name, verdict.detail)
    assert verdict.ok == (not case["expect"])
    if case["expect"]:
        assert verdict.note.startswith("not settled (") and settle.label(case["expect"][0]) + " moved" in verdict.note
    # the span reads the quantities over whole cycles: the carrier on 'ride' leaves < 1 mV
    assert abs(w["span"]["node:ride"] - 0.5) < 1e-3
    # (the span is cut to whole cycles: its centre is within a cycle of the nominal one)
    assert w["span"]["freq"] == pytest.approx(case["f0"] + case.get("dfdt", 0) * (case["t_end"] - case["span"] / 2),
                                              abs=0.2e6 + 2e-10 * case.get("dfdt", 0))


def test_the_drift_is_reported_by_how_much(tols):
    case = dict(WAVES["common"], **WAVES["cases"]["drifting_node"])
    t, v, cols = synth(**case)
    w = settle.closing_windows(t, v, cols, case["t_end"], case["span"])
    verdict = settle.judge(w["a"], w["b"], tols)
    # 2 mV/ns between the centres of two 2.5 ns windows cut to whole cycles (within a cycle each)
    assert verdict.moved["node:bias"] == pytest.approx(5e-3, abs=2e-3 * 0.42e-9 / 1e-9)
    assert re.search(r"node bias moved [45]\.\d+ mV > 2 mV", verdict.detail), verdict.detail


def test_no_oscillation_is_not_settled(tols):
    t = np.arange(0, 20e-9, 5e-12)
    flat = 1e-4 * np.ones_like(t)
    w = settle.closing_windows(t, flat, {"idd": 2.7e-3 * np.ones_like(t)}, 20e-9, 5e-9)
    verdict = settle.judge(w["a"], w["b"], tols)
    assert not verdict.ok and "freq undefined" in verdict.detail and math.isnan(w["span"]["freq"])


def test_quantity_without_tolerance_is_an_error(tols):
    with pytest.raises(settle.SettleError, match="no settle tolerance for 'temp'"):
        settle.judge({"temp": 1.0}, {"temp": 1.0}, tols)


def test_settling_time_of_a_frequency_step():
    """f steps from 2.40 to 2.38 GHz at 10 ns and then relaxes to it with tau = 3 ns: it stays
    within +-1 MHz of 2.38 GHz from tau ln(20 MHz / 1 MHz) = 8.99 ns after the step on."""
    dt, ts, tau, f1, f2 = 5e-12, 10e-9, 3e-9, 2.40e9, 2.38e9
    t = np.arange(0, 40e-9, dt)
    f = np.where(t < ts, f1, f2 + (f1 - f2) * np.exp(-(t - ts) / tau))
    v = np.sin(2 * np.pi * np.cumsum(f) * dt)
    tm, fi = settle.inst_freq(t, v, cycles=2)
    ts_got = settle.settling_time(tm, fi, ts, 40e-9, f2, 1e6)
    assert ts_got == pytest.approx(tau * math.log(20), abs=1e-9)      # within ~2 cycles
    # a tighter band takes longer; a band the run never enters has no settling time
    assert settle.settling_time(tm, fi, ts, 40e-9, f2, 0.1e6) > ts_got + 6e-9
    assert math.isnan(settle.settling_time(tm, fi, ts, 15e-9, f2, 1e6))
    # the power-up segment of a constant frequency is settled from its first estimate
    assert settle.settling_time(tm, fi, 0.0, ts, f1, 1e6) == 0.0


@pytest.mark.parametrize("direction,sign", [("rising (from below)", -1.0), ("falling (from above)", 1.0)])
@pytest.mark.parametrize("factor,t_settled", [(1.001, 5e-9), (0.999, 4e-9)], ids=["just outside", "just inside"])
def test_settling_time_from_either_side_of_the_band(direction, sign, factor, t_settled):
    """Estimates 1..10 ns after a step, approaching f_final from below (a rising step) or from above
    (a falling one): 5, 3, 2 bands away, then the 5 ns estimate factor x band away, then 0.5 band
    and less. Just outside the band (1.001 x), the run settles at 5 ns; just inside (0.999 x), at
    4 ns, the last estimate outside. Fails when finetank/settle.py:settling_time's
    `np.abs(y - f_final) > band` becomes `y - f_final > band` (a frequency still below the band reads
    as settled: the rising step gives 0.0)."""
    f_final, band, t_step = 2.4e9, 1e6, 20e-9
    k = np.array([5.0, 3.0, 2.0, 2.0, factor, 0.5, 0.4, 0.3, 0.2, 0.1])
    tm = t_step + np.arange(1, 11) * 1e-9
    got = settle.settling_time(tm, f_final + sign * k * band, t_step, t_step + 10e-9, f_final, band)
    assert got == pytest.approx(t_settled, abs=1e-15), (direction, factor, got)


def test_spec_settle_section(tols):
    assert tols["freq"].si == pytest.approx(0.15e6) and not tols["freq"].relative
    assert tols["amp"].relative and tols["amp"].si == pytest.approx(0.01)
    assert tols["node"].si == pytest.approx(2e-3) and tols["node"].text(5e-3) == "5 mV"
    assert all(len(t.reason) > 20 for t in tols.values())


@pytest.mark.parametrize("old,new,key,what", [
    ("    node: {max: 2.0, unit: mV,", "    node: {max: 2.0, unit: mVolt,", "conditions.settle.node.unit", "unknown unit 'mVolt'"),
    ("    node: {max: 2.0, unit: mV,", "    node: {max: 0, unit: mV,", "conditions.settle.node.max", "expected a tolerance > 0"),
    ("    amp: {max: 1.0, unit: \"%\", reason:", "    amp: {max: 1.0, unit: \"%\", why:", "conditions.settle.amp.why", "unknown key 'why'"),
])
def test_bad_settle_section_refused(tmp_path, old, new, key, what):
    text = SPEC.read_text()
    assert text.count(old) == 1
    p = tmp_path / "changed.yaml"
    p.write_text(text.replace(old, new))
    with pytest.raises(S.SpecError) as ei:
        S.load(p)
    assert str(p) in str(ei.value) and key in str(ei.value) and what in str(ei.value)


def test_missing_tolerance_names_file_and_key():
    spec = S.load(SPEC)
    with pytest.raises(S.SpecError, match=r"spec\.yaml: conditions\.settle\.temp: required by the settle proof"):
        spec.settle_tolerances(["freq", "temp"])


# --------------------------------------------------------------- probed nets in an extraction
REF, EXT = (CASES / "pex" / "probe_ref.spice").read_text(), (CASES / "pex" / "probe_ext.spice").read_text()


def test_probed_nets_found_by_connection():
    m = pex.match_nets(REF, EXT, "osc", ["tail", "bias", "sw_p", "sw_n"])
    # the node is a device terminal of the right extracted net (its sub-nodes joined by parasitic R)
    assert m == {"tail": "a_10_20.t1", "bias": "a_30_40.t0", "sw_p": "a_50_60.t2", "sw_n": "a_70_80.t0"}


def test_probe_missing_or_ambiguous_is_an_error():
    with pytest.raises(pex.NetMatchError, match="'ngate' is not a net of the schematic's subckt osc"):
        pex.match_nets(REF, EXT, "osc", ["ngate"])
    # an extraction without the bias resistor: 'bias' connects as no extracted net does
    broken = "\n".join(l for l in EXT.splitlines() if not l.startswith("X4 "))
    with pytest.raises(pex.NetMatchError, match="'bias': 0 nets of the extraction"):
        pex.match_nets(REF, broken, "osc", ["bias"])


def test_rails(tols):
    """A node whose mean lies outside the rails is not settled however still it is; the margin is the
    caller's (lo, hi); judge without rails does not look."""
    a = {"freq": 2.4e9, "node:dn0": 1.62}
    assert settle.judge(a, dict(a), tols, rails=(-0.3, 1.92)).ok
    for x, ok in ((1.9199, True), (1.9201, False), (-0.2999, True), (-0.3001, False), (2788.0, False)):
        w = dict(a, **{"node:dn0": x})
        v = settle.judge(w, dict(w), tols, rails=(-0.3, 1.92))
        assert v.ok == ok, (x, v.detail)
        assert ok or "outside the rails" in v.detail
    w = dict(a, **{"node:dn0": 2788.0})
    assert settle.judge(w, dict(w), tols).ok


# ---------------------------------------------------------------- garbled windows are never settled
GOOD = {"freq": 2.4e9, "amp": 0.8, "idd": 2.7e-3, "node:tail": 0.9}


def _garbled(a: dict, b: dict, tols) -> settle.Verdict:
    """judge on windows a, b with the rails of a 1.62 V point (-0.3 .. 1.92 V)."""
    return settle.judge(a, b, tols, rails=(-0.3, 1.92))


def test_empty_window_is_not_settled(tols):
    """An empty closing window (A or B) proves nothing: not settled, naming the window. Fails when
    finetank/settle.py:unreadable's line `bad = [f"window {n} holds no quantity" ...]` is replaced
    by `return []` (the windows are not read for gaps: an empty B passes, as under the old
    `for q in b:`)."""
    assert _garbled(dict(GOOD), dict(GOOD), tols).ok
    for a, b, which in (({}, dict(GOOD), "A"), (dict(GOOD), {}, "B"), ({}, {}, "A")):
        v = _garbled(a, b, tols)
        assert not v.ok and f"window {which} holds no quantity" in v.detail, (which, v.detail)


@pytest.mark.parametrize("q", sorted(GOOD))
@pytest.mark.parametrize("side", ["A", "B"])
def test_quantity_missing_from_one_window_is_not_settled(tols, q, side):
    """A quantity in one window and not the other is not settled, naming the quantity and the window
    it is missing from (each quantity, each side). Fails when finetank/settle.py:unreadable's
    `for q in sorted(set(a) | set(b)):` is replaced by `for q in sorted(set(a) & set(b)):`."""
    short = {k: x for k, x in GOOD.items() if k != q}
    a, b = (short, dict(GOOD)) if side == "A" else (dict(GOOD), short)
    v = _garbled(a, b, tols)
    assert not v.ok and f"{settle.label(q)} missing from window {side}" in v.detail, v.detail


@pytest.mark.parametrize("garble", ["a string", "None", "a bool", "NaN", "a list"])
def test_value_not_a_number_is_not_settled(tols, garble):
    """A value that is not a number (a string, None, a bool, a list) in window B, or a NaN, is not
    settled, never a crash that hides the quantity. Fails when finetank/settle.py:_number is replaced
    by `return True` (the string crashes math.isnan, a bool True passes as 1.0)."""
    x = {"a string": "0.9", "None": None, "a bool": True, "NaN": math.nan, "a list": [0.9]}[garble]
    a = dict(GOOD, **{"node:tail": 1.0})
    b = dict(a, **{"node:tail": x})
    v = _garbled(a, b, tols)
    assert not v.ok and "node tail" in v.detail, v.detail
    assert ("undefined" if garble == "NaN" else "not a number") in v.detail, v.detail


def test_window_not_a_mapping_is_not_settled(tols):
    """A window that is not a mapping (null, a list) is not settled, naming the window. Fails when
    finetank/settle.py:judge's early `return Verdict(False, ...)` for it is removed (set(None) crashes)."""
    for a, b, which in ((None, dict(GOOD), "A"), (dict(GOOD), [1, 2], "B")):
        v = _garbled(a, b, tols)
        assert not v.ok and f"window {which} is not a mapping" in v.detail, v.detail


def test_one_quantity_of_several_just_past_is_not_settled(tols):
    """One quantity of four moved 1.001 x its tolerance (up, and down) while the others stay still:
    not settled, naming that one; 0.999 x: settled. Fails when finetank/settle.py:judge's
    `if not d < tol.si:` is replaced by `if not d < 2 * tol.si:`."""
    for q in sorted(GOOD):
        tol = tols[settle.kind(q)]
        x = GOOD[q]
        step = tol.si * (abs(x) if tol.relative else 1.0)
        for factor, want in ((1.001, False), (0.999, True)):
            for sign in (+1, -1):
                v = _garbled(dict(GOOD), dict(GOOD, **{q: x + sign * factor * step}), tols)
                assert v.ok == want, (q, factor, sign, v.detail)
                assert want or f"{settle.label(q)} moved" in v.detail
