"""The div_chain benches (JOBS): two decks per condition point, each several transients.

long   f_in = 1.5 GHz, sel = 7 (N = 256), 1170 input cycles: every tap counted over >= 4 of its
       periods after settling (tap 8: 8 half-periods of 128 cycles after its first edge); out at
       N = 256 (levels, duty); the slowest input of the spec, so the leakage-limited f_in,min.
quick  (a) f_in = 2.72 GHz: sel = 7 for 128 cycles (supply current at N = 256, averaged over whole
       periods of tap 5), then sel 0, 1, 2, 3, 4, 0, each held 6 output periods (out duty at
       N = 2 .. 32, ratio change, shortest pulse); taps 1..6 counted throughout;
       (b) f_in = 3.0 and 2.0 GHz, sel = 0, 290 cycles: taps 1..6 counted;
       (c) f_in,max sweep 3.25 .. 6 GHz, 44 cycles each: taps 1..3 counted.
Taps 7 and 8 at 2.0/2.72/3.0 GHz are clocked by the same slow cell kind as taps 3..6: they see
f_in/64 and f_in/128, between what taps 3..6 see there (counted, the speed side) and what taps 7..8
see in the 1.5 GHz run (counted, the leakage side); the note of each row says which taps were counted.
"""
from __future__ import annotations

import numpy as np

from . import bench as b

N_TAPS = 8
F_LONG = 1.5e9
F_QUICK = (2.0e9, 2.72e9, 3.0e9)
F_SWEEP = (3.0e9, 3.5e9, 4.0e9, 4.5e9, 5.0e9)
LONG_CYCLES = 1170
RATIO_SEQ = [7, 0, 1, 2, 3, 0]
CURRENT_CYCLES = 128
HOLD_PERIODS = 4
SHORT_CYCLES = 150
SWEEP_CYCLES = 44
SETTLE_CYCLES = 6        # input cycles dropped at the start of every run (power-up, driver)


def ratio(sel: int) -> int:
    return 2 ** (sel + 1)


def ratio_schedule(f_in: float) -> tuple[list, float]:
    T = 1.0 / f_in
    t = b.T_DELAY + CURRENT_CYCLES * T
    sched = [(0.0, RATIO_SEQ[0])]
    for s in RATIO_SEQ[1:]:
        sched.append((t, s))
        t += HOLD_PERIODS * ratio(s) * T
    return sched, (t - b.T_DELAY) / T


def count_taps(w: dict, T: float, vdd: float, taps, t0: float) -> dict:
    """tap k -> division result (half-period 2^(k-1) input cycles) after t0."""
    return {k: b.division(w["t"], w[f"tap{k}"], vdd / 2, T, 2 ** (k - 1), t0) for k in taps}


def _levels(w: dict, vdd: float, t0: float) -> dict:
    """out's settled levels: the middle half of every whole low and high phase after t0."""
    t, v = w["t"], w["out"]
    e = b.edges(t, v, vdd / 2, None)
    e = e[e > t0]
    lo, hi = [], []
    for a, c in zip(e[:-1], e[1:]):
        m = (t > a + 0.25 * (c - a)) & (t < c - 0.25 * (c - a))
        if not m.any():
            continue
        seg = v[m]
        (hi if seg.mean() > vdd / 2 else lo).append(seg)
    if not lo or not hi:
        return {"vol": float("nan"), "voh": float("nan"), "n_lo": len(lo), "n_hi": len(hi)}
    return {"vol": float(max(s.max() for s in lo)), "voh": float(min(s.min() for s in hi)),
            "n_lo": len(lo), "n_hi": len(hi)}


def _edge_time(w: dict, vdd: float) -> float:
    """10-90 % rise time of clk as the DUT's input sees it (mean over the settled edges)."""
    t, v = w["t"], w["clk"]
    a, c = b.edges(t, v, 0.1 * vdd, True), b.edges(t, v, 0.9 * vdd, True)
    a = a[a > b.T_DELAY + 2e-9]
    out = [c[c > x][0] - x for x in a[:-1] if (c > x).any()]
    return float(np.mean(out)) if out else float("nan")


def job_long(pt, sizing: dict) -> dict:
    T = 1.0 / F_LONG
    w = b.run(pt, sizing, [b.Run(F_LONG, LONG_CYCLES, [(0.0, 7)], "long_1g5")], "long")["long_1g5"]
    t0 = b.T_DELAY + SETTLE_CYCLES * T
    taps = count_taps(w, T, pt.vdd, range(1, N_TAPS + 1), t0)
    outd = b.division(w["t"], w["out"], pt.vdd / 2, T, 128, t0)
    dc, n = b.duty(w["t"], w["out"], pt.vdd / 2, t0)
    return {"f_in": F_LONG, "taps": {str(k): v for k, v in taps.items()}, "out": outd,
            "duty_256": dc, "duty_n": n, **_levels(w, pt.vdd, t0), "t_edge": _edge_time(w, pt.vdd),
            "t_end": float(w["t"][-1])}


def _ratio_analysis(w: dict, sched: list, T: float, vdd: float) -> dict:
    """Per held sel after the first: out divides by N after 2 output periods, duty over the rest;
    the shortest pulse on out from the first change on; where the new ratio holds from."""
    t, v = w["t"], w["out"]
    e_all = b.edges(t, v, vdd / 2, None)
    rows = []
    for k in range(1, len(sched)):
        tc, s = sched[k]
        t_end = sched[k + 1][0] if k + 1 < len(sched) else t[-1]
        N = ratio(s)
        e = e_all[(e_all > tc) & (e_all <= t_end)]
        # settled from: the first edge after which every interval is N/2 T within T/2
        settle = float("nan")
        for i in range(len(e) - 1):
            d = np.abs(np.diff(e[i:]) / T - N / 2)
            if len(d) >= 4 and np.all(d < 0.5):
                settle = (e[i] - tc) / (N * T)
                break
        dc, nd = b.duty(t, v, vdd / 2, tc + 2 * N * T, t_end)
        rows.append({"from": sched[k - 1][1], "to": s, "N": N, "settle_periods": settle, "duty": dc, "duty_n": nd,
                     "n_edges": int(len(e))})
    e = e_all[e_all > sched[1][0]]
    pulses = np.diff(e) / T
    return {"changes": rows, "min_pulse": float(pulses.min()) if len(pulses) else float("nan")}


def job_quick(pt, sizing: dict) -> dict:
    f_r = 2.72e9
    sched, cyc = ratio_schedule(f_r)
    runs = [b.Run(f_r, cyc, sched, "ratio_2g72")]
    runs += [b.Run(f, SHORT_CYCLES, [(0.0, 0)], f"short_{f / 1e9:g}") for f in (2.0e9, 3.0e9)]
    runs += [b.Run(f, SWEEP_CYCLES, [(0.0, 0)], f"sweep_{f / 1e9:g}") for f in F_SWEEP[1:]]
    res = b.run(pt, sizing, runs, "quick")
    out = {}
    # (a) 2.72 GHz: current at N = 256 over whole tap-5 periods in the sel = 7 window, taps 1..6
    T = 1.0 / f_r
    w = res["ratio_2g72"]
    t0 = b.T_DELAY + SETTLE_CYCLES * T
    up5 = b.edges(w["t"], w["tap5"], pt.vdd / 2, True)
    up5 = up5[(up5 > t0) & (up5 < sched[1][0])]
    if len(up5) >= 2:
        m = (w["t"] >= up5[0]) & (w["t"] <= up5[-1])
        idd = float(-np.trapezoid(w["idd"][m], w["t"][m]) / (up5[-1] - up5[0]))
        nper = len(up5) - 1
    else:
        idd, nper = float("nan"), 0
    out["current"] = {"f_in": f_r, "idd": idd, "periods_tap5": nper}
    out["taps"] = {f"{f_r / 1e9:g}": {str(k): v for k, v in count_taps(w, T, pt.vdd, range(1, 6), t0).items()}}
    out["ratio"] = _ratio_analysis(w, sched, T, pt.vdd)
    out["ratio"]["f_in"] = f_r
    # (b) 2.0 and 3.0 GHz
    for f in (2.0e9, 3.0e9):
        T = 1.0 / f
        w = res[f"short_{f / 1e9:g}"]
        out["taps"][f"{f / 1e9:g}"] = {str(k): v for k, v in
                                       count_taps(w, T, pt.vdd, range(1, 6), b.T_DELAY + SETTLE_CYCLES * T).items()}
    # (c) f_in,max sweep: taps 1..3 (3.0 GHz from (b))
    sweep = []
    for f in F_SWEEP:
        T = 1.0 / f
        if f == 3.0e9:
            ok = all(out["taps"]["3"][str(k)]["ok"] for k in (1, 2, 3))
        else:
            c = count_taps(res[f"sweep_{f / 1e9:g}"], T, pt.vdd, (1, 2, 3), b.T_DELAY + SETTLE_CYCLES * T)
            ok = all(x["ok"] for x in c.values())
        sweep.append({"f_in": f, "ok": bool(ok)})
    out["sweep"] = sweep
    return out
