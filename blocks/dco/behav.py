"""Behavioural model f(code) = 1/(2 pi sqrt(L C(code))).

C(code) = C_base + sum_i b_i dC_coarse_i + sum_j f_j dC_fine_j, each term measured by ngspice (drive
bench) at the corner. L is the spiral's effective inductance at f (lumped model, centre tap at AC
ground, series R at the temperature), so f is solved by a short fixed-point iteration.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from finetank.devices import spiral as sp
from finetank.sim import finite_number


@dataclass
class CapTable:
    """Measured capacitances of one corner/view (F, differential)."""
    c_base: float
    d_coarse: list
    d_fine: list
    corner: str = "tt"
    temp: float = 27.0
    view: str = "schematic"
    amp: float = 0.6
    extra: dict = field(default_factory=dict)
    # describing-function data (optional): base word (all off) driven at several amplitudes
    amps: list = field(default_factory=list)       # V, differential peak, ascending
    c_base_a: list = field(default_factory=list)   # F, C of the base word at each amplitude
    g_base_a: list = field(default_factory=list)   # S, Re(Y) of the base word (pair's -G + losses)
    dg_coarse: list = field(default_factory=list)  # S, conductance added by each coarse bit
    dg_fine: list = field(default_factory=list)    # S, conductance added by each fine bit

    def _bits(self, coarse: int, fine: int, dc: list, df: list) -> float:
        return (sum(d for i, d in enumerate(dc) if (coarse >> i) & 1)
                + sum(d for j, d in enumerate(df) if (fine >> j) & 1))

    def c(self, coarse: int, fine: int, amp: float | None = None) -> float:
        base = self.c_base if amp is None or not self.amps else _interp(amp, self.amps, self.c_base_a)
        return base + self._bits(coarse, fine, self.d_coarse, self.d_fine)

    def g(self, coarse: int, fine: int, amp: float) -> float:
        """Re(Y) of the tank without its inductor at amplitude amp (negative: net gain)."""
        return _interp(amp, self.amps, self.g_base_a) + self._bits(coarse, fine, self.dg_coarse, self.dg_fine)

    def with_amplitudes(self, base_rows: list) -> "CapTable":
        """Add the base word's C and G at several amplitudes (rows: amp, C, G)."""
        rows = sorted(base_rows, key=lambda r: r["amp"])
        self.amps = [r["amp"] for r in rows]
        self.c_base_a = [r["C"] for r in rows]
        self.g_base_a = [r["G"] for r in rows]
        return self

    @classmethod
    def from_drive(cls, rows: list, **kw) -> "CapTable":
        by = {(r["coarse"], r["fine"]): r["C"] for r in rows}
        base = by[(0, 0)]
        nc = sum(1 for (a, b) in by if b == 0 and a and a & (a - 1) == 0)
        nf = sum(1 for (a, b) in by if a == 0 and b and b & (b - 1) == 0)
        lack = [f"{r['coarse']},{r['fine']}" for r in rows if "G" not in r]
        if lack:
            raise KeyError(f"drive rows without G (Re Y) at word(s) {', '.join(lack)}")
        g = {(r["coarse"], r["fine"]): r["G"] for r in rows}
        return cls(base, [by[(2 ** i, 0)] - base for i in range(nc)],
                   [by[(0, 2 ** j)] - base for j in range(nf)],
                   dg_coarse=[g[(2 ** i, 0)] - g[(0, 0)] for i in range(nc)],
                   dg_fine=[g[(0, 2 ** j)] - g[(0, 0)] for j in range(nf)], **kw)

    def as_dict(self) -> dict:
        return dict(corner=self.corner, temp=self.temp, view=self.view, amp=self.amp,
                    c_base=self.c_base, d_coarse=list(self.d_coarse), d_fine=list(self.d_fine),
                    amps=list(self.amps), c_base_a=list(self.c_base_a), g_base_a=list(self.g_base_a),
                    dg_coarse=list(self.dg_coarse), dg_fine=list(self.dg_fine))

    @classmethod
    def from_dict(cls, d: dict, where: str = "cap_table", bits: tuple | None = None,
                  at: tuple | None = None) -> "CapTable":
        """The table as_dict wrote, every key required and checked (check_table): a key missing, a
        value that is no finite number, a list of the wrong length (bits: (coarse, fine), the DCO's
        own by default, bank_bits), amplitudes not ascending, a corner or view that is no name, or
        (at: (corner, temp, view)) a table of another point is a CapTableError starting with `where`
        (the caller's file and point), never the dataclass's default."""
        check_table(d, where, bank_bits() if bits is None else bits, at)
        return cls(**{k: d[k] for k in TABLE_KEYS})


class CapTableError(ValueError):
    """A stored cap table lacks a key or holds a value that cannot be read (where and key named)."""


TABLE_KEYS = ("c_base", "d_coarse", "d_fine", "corner", "temp", "view", "amp", "amps", "c_base_a",
              "g_base_a", "dg_coarse", "dg_fine")
# the capacitance columns (F) and the size of a capacitor they must hold: a sanity bound of the kind,
# no spec limit. Run ba1e662's tables (both views, five check points) hold 1.14 fF (a fine bit) to
# 0.428 pF (the base word) there, and 5.5e-8 S to 3.6e-3 S in magnitude, most of them negative, in the
# conductance columns: a conductance in a capacitance column, a sign flip or a zero falls outside.
CAP_KEYS = ("c_base", "d_coarse", "d_fine", "c_base_a")
C_MIN, C_MAX = 1e-18, 1e-9


def bank_bits(sizing: dict | None = None) -> tuple[int, int]:
    """(coarse bits, fine bits) of the DCO's banks: the sizing's coarse.bits and fine.bits (the
    committed params.yaml when no sizing is given)."""
    from . import netlist
    s = netlist.load_params() if sizing is None else sizing
    return int(s["coarse"]["bits"]), int(s["fine"]["bits"])


_finite = finite_number          # a finite real number (a bool, None, a string or NaN is none)


def _numbers(d: dict, where: str, key: str, n: int | None) -> list:
    """d[key] as a list of finite numbers of length n (any length when n is None), else CapTableError."""
    v = d[key]
    if not isinstance(v, list) or not all(_finite(x) for x in v):
        raise CapTableError(f"{where}: {key}: expected a list of finite numbers, got {v!r:.80}")
    if n is not None and len(v) != n:
        raise CapTableError(f"{where}: {key}: {len(v)} values, expected {n}")
    return v


def _capacitances(d: dict, where: str) -> None:
    """Every value of CAP_KEYS a capacitance of a capacitor's size, C_MIN <= C <= C_MAX (a negative,
    a zero or a conductance in a capacitance column is a CapTableError naming the key and value)."""
    for k in CAP_KEYS:
        for i, x in enumerate(d[k] if isinstance(d[k], list) else [d[k]]):
            if not C_MIN <= x <= C_MAX:
                at = f" (value {i})" if isinstance(d[k], list) else ""
                raise CapTableError(f"{where}: {k}: {x!r} F{at} is no capacitance of a capacitor "
                                    f"({C_MIN:g} to {C_MAX:g} F)")


def check_table(d, where: str, bits: tuple, at: tuple | None = None) -> None:
    """Every key of TABLE_KEYS in d and readable (from_dict's checks), the capacitances of a
    capacitor's size (_capacitances); CapTableError naming `where` and the key otherwise."""
    if not isinstance(d, dict):
        raise CapTableError(f"{where}: expected a mapping, got {type(d).__name__}")
    lack = [k for k in TABLE_KEYS if k not in d]
    if lack:
        raise CapTableError(f"{where}: no {', '.join(lack)}")
    for k in ("c_base", "temp", "amp"):
        if not _finite(d[k]):
            raise CapTableError(f"{where}: {k}: expected a finite number, got {d[k]!r:.60}")
    for k in ("corner", "view"):
        if not isinstance(d[k], str) or not d[k]:
            raise CapTableError(f"{where}: {k}: expected a name, got {d[k]!r:.60}")
    nc, nf = bits
    for k, n in (("d_coarse", nc), ("dg_coarse", nc), ("d_fine", nf), ("dg_fine", nf)):
        _numbers(d, where, k, n)
    amps = _numbers(d, where, "amps", None)
    for k in ("c_base_a", "g_base_a"):
        _numbers(d, where, k, len(amps))
    if any(b <= a for a, b in zip(amps, amps[1:])):
        raise CapTableError(f"{where}: amps: expected ascending, got {amps}")
    _capacitances(d, where)
    if at is not None and (d["corner"], d["temp"], d["view"]) != tuple(at):
        raise CapTableError(f"{where}: a table of {d['corner']} {d['temp']:g} C {d['view']}, "
                            f"expected {at[0]} {at[1]:g} C {at[2]}")


def _interp(x: float, xs: list, ys: list) -> float:
    """Piecewise-linear in amplitude, linear extrapolation beyond the measured ends."""
    if len(xs) == 1:
        return ys[0]
    k = 1
    while k < len(xs) - 1 and x > xs[k]:
        k += 1
    x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def l_eff(m: sp.SpiralModel, f: float, temp: float) -> float:
    """Parallel-equivalent inductance of the spiral at f (CT at AC ground)."""
    y = 1 / sp.z_diff(m, f, ct_grounded=True, temp_c=temp)
    return -1 / (2 * math.pi * f * y.imag)


def freq(m: sp.SpiralModel, c: float, temp: float, f_guess: float = 2.4e9, n: int = 20) -> float:
    f = f_guess
    for _ in range(n):
        f_new = 1 / (2 * math.pi * math.sqrt(l_eff(m, f, temp) * c))
        if abs(f_new - f) < 1e-3:
            break
        f = f_new
    return f_new


def g_inductor(m: sp.SpiralModel, f: float, temp: float) -> float:
    """Re(Y) of the spiral (CT at AC ground): its loss as a parallel conductance."""
    return (1 / sp.z_diff(m, f, ct_grounded=True, temp_c=temp)).real


class Model:
    """f(code) = 1/(2 pi sqrt(L_eff(f) C(code, A))). With describing-function data, the amplitude A
    is where the tank's total conductance (pair + banks + spiral) is zero; without it, C is taken at
    the single drive amplitude."""

    def __init__(self, spiral_model: sp.SpiralModel, table: CapTable):
        self.sm, self.t = spiral_model, table

    def amp(self, coarse: int, fine: int, f: float) -> float:
        t = self.t
        gl = g_inductor(self.sm, f, t.temp)
        fn = lambda a: t.g(coarse, fine, a) + gl  # noqa: E731
        lo, hi = 0.05, 3.0
        if fn(lo) > 0:
            return 0.0
        if fn(hi) < 0:
            return hi
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if fn(mid) < 0 else (lo, mid)
        return 0.5 * (lo + hi)

    def f(self, coarse: int, fine: int) -> float:
        if not self.t.amps:
            return freq(self.sm, self.t.c(coarse, fine), self.t.temp)
        f = freq(self.sm, self.t.c(coarse, fine, self.t.amp), self.t.temp)
        for _ in range(6):
            a = self.amp(coarse, fine, f)
            f = freq(self.sm, self.t.c(coarse, fine, a), self.t.temp, f_guess=f)
        return f
