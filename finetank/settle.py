"""Settled quantities: a frequency, amplitude or current is read only after every node of the circuit
has settled, and the bench proves it.

An oscillator transient ends in two consecutive windows A and B. Each window is cut to whole cycles
of the differential output (first to last rising zero crossing inside it), so a node that carries the
carrier leaves no residue in its mean. Per window: the frequency (cycles over the time between the
first and last crossing), the amplitude (mean half peak-to-peak per cycle) and the time-mean of every
other recorded column (a supply current, probed node voltages). ``judge(a, b, tolerances)`` holds
each quantity's move from A to B against its tolerance (the spec's conditions.settle, keyed by the
quantity's kind: the part of its name before ':', e.g. 'node:tail' -> 'node'); a run that moved more
is "not settled", naming every quantity that moved and by how much.

What two windows can prove: a drift with time constant tau moves a quantity by about (W / tau) of its
remaining excursion between windows of length W; the window length is the bench's choice.

Also here: the instantaneous frequency from zero crossings, and the settling time after a step (the
time until the frequency stays inside a band around its settled value).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class SettleError(ValueError):
    """A quantity without a tolerance, or a window that cannot be read."""


def rising_crossings(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Times of the rising zero crossings of v (linear interpolation between samples)."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def cycle_peaks(t: np.ndarray, v: np.ndarray):
    """(time, half peak-to-peak) per cycle between rising zero crossings (time: the cycle's end)."""
    tz = rising_crossings(t, v)
    idx = np.searchsorted(t, tz)
    out_t, out_a = [], []
    for a, b in zip(idx[:-1], idx[1:]):
        seg = v[a:b]
        if len(seg) > 2:
            out_t.append(t[b])
            out_a.append((seg.max() - seg.min()) / 2)
    return np.array(out_t), np.array(out_a)


def _cum(t: np.ndarray, x: np.ndarray) -> np.ndarray:
    """Running trapezoid integral of x over t (so a mean between any two times is exact for the
    piecewise-linear waveform)."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))])


def _mean(t, cum, t0, t1) -> float:
    return float((np.interp(t1, t, cum) - np.interp(t0, t, cum)) / (t1 - t0))


def window(t: np.ndarray, v: np.ndarray, cols: dict, t0: float, t1: float) -> dict:
    """Quantities of the window [t0, t1] cut to whole cycles of v: freq (Hz), amp (V, mean half
    peak-to-peak per cycle), and the mean of each column in cols {name: samples}. A window with
    fewer than two whole cycles has no frequency or amplitude (NaN); its means are over [t0, t1]."""
    tz = rising_crossings(t, v)
    tz = tz[(tz >= t0) & (tz <= t1)]
    if len(tz) >= 3:
        a, b = tz[0], tz[-1]
        freq = (len(tz) - 1) / (b - a)
        m = (t >= a) & (t <= b)
        _, amps = cycle_peaks(t[m], v[m])
        amp = float(amps.mean()) if len(amps) else math.nan
    else:
        a, b, freq, amp = t0, t1, math.nan, math.nan
    out = {"freq": float(freq), "amp": amp}
    for name, x in cols.items():
        out[name] = _mean(t, _cum(t, np.asarray(x, float)), a, b)
    return out


def closing_windows(t, v, cols: dict, t_end: float, span: float) -> dict:
    """The two consecutive windows that close a run at t_end (each span/2 long) and the whole span:
    {'a': quantities, 'b': quantities, 'span': quantities, 't': [t_end - span, t_end - span/2, t_end]}."""
    t0, tm = t_end - span, t_end - span / 2
    return {"a": window(t, v, cols, t0, tm), "b": window(t, v, cols, tm, t_end),
            "span": window(t, v, cols, t0, t_end), "t": [t0, tm, t_end]}


def kind(quantity: str) -> str:
    """The tolerance a quantity is held to: 'node:tail' -> 'node', 'freq' -> 'freq'."""
    return quantity.split(":", 1)[0]


def label(quantity: str) -> str:
    k, _, rest = quantity.partition(":")
    return f"{k} {rest}" if rest else k


@dataclass(frozen=True)
class Verdict:
    ok: bool
    detail: str         # what moved beyond its tolerance, by how much, worst first ('' when settled)
    moved: dict         # quantity -> move from A to B (SI, or a fraction for relative tolerances)

    @property
    def note(self) -> str:
        return "settled" if self.ok else f"not settled ({self.detail})"


NOTE_WORST = 4      # a note names the worst movements (all of them are in Verdict.moved)


def off_rails(w: dict, lo: float, hi: float) -> list:
    """The node quantities of a window whose mean lies outside [lo, hi] V: [(quantity, value)]."""
    return [(q, x) for q, x in w.items() if kind(q) == "node" and not lo <= x <= hi]


def _number(x) -> bool:
    """A real number (not a bool, a string or None); NaN counts as a number here (it is judged apart)."""
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def unreadable(a: dict, b: dict) -> list:
    """What keeps two windows from being compared, one entry per problem: a window that holds no
    quantity, a quantity present in one window and missing from the other, a value that is not a
    number. [] when every quantity of either window is a number in both."""
    bad = [f"window {n} is not a mapping ({w!r})" for n, w in (("A", a), ("B", b)) if not isinstance(w, dict)]
    if bad:
        return bad
    bad = [f"window {n} holds no quantity" for n, w in (("A", a), ("B", b)) if not w]
    for q in sorted(set(a) | set(b)):
        lack = [n for n, w in (("A", a), ("B", b)) if q not in w]
        if lack:
            bad.append(f"{label(q)} missing from window {lack[0]}")
        elif not (_number(a[q]) and _number(b[q])):
            bad.append(f"{label(q)} not a number ({a[q]!r} in A, {b[q]!r} in B)")
    return bad


def judge(a: dict, b: dict, tolerances: dict, rails: tuple | None = None) -> Verdict:
    """Every quantity of window A and of window B against the other window. tolerances: {kind:
    object with .si, .relative, .text(moved)} (finetank.spec.SettleTolerance). A quantity whose kind
    has no tolerance is an error; an empty window, a quantity missing from either window, a value
    that is not a number and a NaN in either window (no oscillation, no whole cycle) are not settled.
    rails: (lo, hi) in V: a node whose mean lies outside them in either window is no state of the
    circuit (a spurious solution of the simulator, e.g. a model's negative-resistance region),
    however still."""
    moved = {}
    bad = [(math.inf, x) for x in unreadable(a, b)]
    if not (isinstance(a, dict) and isinstance(b, dict)):
        return Verdict(False, "; ".join(x[1] for x in bad), moved)
    both = sorted(q for q in set(a) & set(b) if _number(a[q]) and _number(b[q]))
    if rails is not None:
        out = dict(off_rails({q: a[q] for q in both}, *rails) + off_rails({q: b[q] for q in both}, *rails))
        bad += [(math.inf, f"{label(q)} at {x:.4g} V, outside the rails {rails[0]:g}..{rails[1]:g} V")
                for q, x in sorted(out.items())]
    for q in both:
        k = kind(q)
        if k not in tolerances:
            raise SettleError(f"quantity {q!r}: no settle tolerance for {k!r} (stated: {sorted(tolerances)})")
        tol = tolerances[k]
        x, y = a[q], b[q]
        if math.isnan(x) or math.isnan(y):
            moved[q] = math.nan
            bad.append((math.inf, f"{label(q)} undefined (no whole cycles)"))
            continue
        if tol.relative and x == 0:
            d = math.inf if y != x else 0.0
        else:
            d = abs(y - x) / abs(x) if tol.relative else abs(y - x)
        moved[q] = d
        if not d < tol.si:
            bad.append((d / tol.si, f"{label(q)} moved {tol.text(d)} > {tol.text(tol.si)}"))
    bad.sort(key=lambda x: -x[0])
    detail = "; ".join(x[1] for x in bad[:NOTE_WORST])
    if len(bad) > NOTE_WORST:
        detail += f"; {len(bad) - NOTE_WORST} more"
    return Verdict(not bad, detail, moved)


def inst_freq(t: np.ndarray, v: np.ndarray, cycles: int = 1):
    """Instantaneous frequency from rising zero crossings over `cycles` cycles: (time of the end of
    each interval, frequency). Consecutive intervals overlap when cycles > 1 (a moving average)."""
    tz = rising_crossings(t, v)
    if len(tz) <= cycles:
        return np.array([]), np.array([])
    dt = tz[cycles:] - tz[:-cycles]
    return tz[cycles:], cycles / dt


def settling_time(tm: np.ndarray, f: np.ndarray, t_step: float, t_end: float, f_final: float,
                  band: float) -> float:
    """Time from t_step until the frequency stays within +-band of f_final, over the estimates that
    end in (t_step, t_end]: the end of the last estimate outside the band, minus t_step (0 when none
    is outside). NaN when there is no estimate, or when the last one is still outside the band."""
    m = (tm > t_step) & (tm <= t_end)
    x, y = tm[m], f[m]
    if not len(x) or math.isnan(f_final) or not band > 0:
        return math.nan
    out = np.nonzero(np.abs(y - f_final) > band)[0]
    if not len(out):
        return 0.0
    if out[-1] == len(x) - 1:
        return math.nan
    return float(x[out[-1]] - t_step)
