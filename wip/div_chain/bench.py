"""div_chain benches: one transient deck (templates/benches/tran.spice.j2) holding several runs (the
clock and sel sources altered between them), and the edge arithmetic on the waveforms. Edges are
crossings of VDD/2; a waveform is judged only after the chain has settled: the first edge of every
tap is dropped, and the division is checked interval by interval over the whole window after it."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from finetank import netlist as fnet, sim
from finetank.block import BUILD
from . import netlist

HERE = Path(__file__).resolve().parent
NAME = "div_chain"
CLOAD = 50e-15
# the bench's clock driver (not part of the block): two inverters from an ideal pulse
DRIVER = {"p1": 2.0, "n1": 1.0, "p2": 4.0, "n2": 2.0}
T_DELAY = 0.2e-9
VECTORS = ["v(clk)", "v(out)"] + [f"v(xdut.{t})" for t in netlist.taps()] + ["i(vdd)"]
COLUMNS = ["clk", "out"] + netlist.taps() + ["idd"]


@dataclass
class Run:
    f_in: float
    cycles: float                     # simulated input cycles (after T_DELAY)
    schedule: list                    # [(time, sel value)]
    tag: str
    tstep_div: float = 8.0            # tstep = T / tstep_div (the deck's maximum step)


def dut_path(view: str, wd: Path, sizing: dict) -> Path:
    """The block's netlist in the view: schematic (rendered here) or the extracted one."""
    if view == "schematic":
        p = wd / "div_chain.spice"
        p.write_text(netlist.render(sizing, "sim"))
        return p
    from .pex import sim_netlist
    return sim_netlist(view)


def sel_pwl(schedule, vdd: float, t_edge: float = 20e-12) -> list[str]:
    """schedule: [(time, sel value)] -> PWL text per sel bit (bit i of the value)."""
    out = []
    for i in range(3):
        pts = []
        for k, (t, v) in enumerate(schedule):
            lvl = vdd * ((v >> i) & 1)
            if k == 0:
                pts.append((0.0, lvl))
            else:
                prev = vdd * ((schedule[k - 1][1] >> i) & 1)
                pts += [(t, prev), (t + t_edge, lvl)]
        if len(pts) == 1:
            pts.append((1.0, pts[0][1]))
        out.append(" ".join(f"{t:.6g} {v:.6g}" for t, v in pts))
    return out


def deck_runs(runs: list[Run], vdd: float) -> list[dict]:
    out = []
    for r in runs:
        T = 1.0 / r.f_in
        te = min(20e-12, 0.1 * T)
        out.append(dict(pulse=[0, f"{vdd:g}", f"{T_DELAY:g}", f"{te:g}", f"{te:g}", f"{T / 2 - te:.6g}", f"{T:.6g}"],
                        sel=sel_pwl(r.schedule, vdd), tstep=f"{T / r.tstep_div:.4g}",
                        tstop=f"{T_DELAY + r.cycles * T:.6g}", tsave=0, outfile=f"{r.tag}.dat"))
    return out


def run(pt, sizing: dict, runs: list[Run], tag: str, dut: Path | None = None, timeout: float = 1200) -> dict:
    """The runs in one deck; returns {run tag: {"t", column: array}}."""
    wd = BUILD / NAME / "sim" / pt.key
    wd.mkdir(parents=True, exist_ok=True)
    dut = dut or dut_path(pt.view, wd, sizing)
    for r in runs:
        (wd / f"{r.tag}.dat").unlink(missing_ok=True)
    deck = fnet.env(HERE / "templates").get_template("benches/tran.spice.j2").render(
        lib=sim.model_lib(), corner=pt.corner, temp=pt.temp, vdd=pt.vdd, view=pt.view, dut=dut,
        drv=DRIVER, cload=CLOAD, runs=deck_runs(runs, pt.vdd), vectors=VECTORS)
    out = sim.run_deck(deck, wd, tag, timeout=timeout)
    res = {}
    for k, r in enumerate(runs):
        if f"DIVCHAIN run={k} done=1" not in out:
            raise sim.SimError(f"{wd / (tag + '.log')}: run {k} ({r.tag}) did not finish")
        a = sim.read_wrdata(wd / f"{r.tag}.dat")
        res[r.tag] = {"t": a[:, 0], **{c: a[:, i + 1] for i, c in enumerate(COLUMNS)}}
    return res


def edges(t: np.ndarray, v: np.ndarray, vth: float, rising: bool | None = True) -> np.ndarray:
    """Times of threshold crossings (linear interpolation): rising, falling, or both (None)."""
    s = v > vth
    up, dn = (~s[:-1] & s[1:]), (s[:-1] & ~s[1:])
    idx = np.nonzero(up if rising is True else dn if rising is False else (up | dn))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (vth - v0) * (t1 - t0) / (v1 - v0)


def division(t, v, vth, T, half: int, t0: float, t1: float | None = None, need: int = 8) -> dict:
    """Is v a divided clock with half-period `half` input periods in [t0, t1]? The first edge
    after t0 is the settling reference; every later interval between consecutive edges (either
    polarity) must be half x T within T/2 (no missing or extra edge), over at least `need`
    half-periods (4 output periods). Returns ok, the number of intervals, the worst deviation (in T)."""
    e = edges(t, v, vth, None)
    e = e[(e > t0) & ((e < t1) if t1 is not None else True)]
    if len(e) < 2:
        return {"ok": False, "n": 0, "dev": float("nan"), "why": f"{len(e)} edges"}
    d = np.diff(e) / T - half
    n = len(d)
    worst = float(np.max(np.abs(d)))
    ok = n >= need and worst < 0.5
    return {"ok": bool(ok), "n": int(n), "dev": worst,
            "why": "" if ok else (f"{n} half-periods < {need}" if n < need else f"interval off by {worst:.2f} T")}


def duty(t, v, vth, t0: float, t1: float | None = None) -> tuple[float, int]:
    """Duty cycle (%) over the whole periods (rising edge to rising edge) in [t0, t1] and how many;
    the worst (farthest from 50 %) period."""
    up, dn = edges(t, v, vth, True), edges(t, v, vth, False)
    sel = (up > t0) & ((up < t1) if t1 is not None else True)
    up = up[sel]
    worst, n = float("nan"), 0
    for a, b in zip(up[:-1], up[1:]):
        f = dn[(dn > a) & (dn < b)]
        if len(f) != 1:
            return float("nan"), n
        dc = 100.0 * (f[0] - a) / (b - a)
        n += 1
        if np.isnan(worst) or abs(dc - 50) > abs(worst - 50):
            worst = dc
    return worst, n
