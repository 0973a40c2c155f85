"""Verilog-A behavioural model of the DCO (issue 7): render, compile (OpenVAF), simulate, check.

The VA module `dco_va` computes f = 1/(2 pi sqrt(L(f) C(code))) with the same fitted capacitances as
behav.Model (a CapTable) and a polynomial fit of the spiral's L_eff(f, T) over 1.8-3.0 GHz, solved
by unrolled fixed-point iterations. Supply pushing: f *= 1 + kpush (V(vdd) - 1.8). Phase noise: a
white frequency-noise pin `fn` (f += kfn * V(fn)), driven in the bench by a fixed-seed white noise
source (finetank.noise: numpy samples played by ngspice's filesource).

Phase-noise relations (white FM, one-sided frequency-noise PSD S_f in Hz^2/Hz):
  phase phi = 2 pi int(df dt)  ->  S_phi(Df) = S_f / Df^2  ->  L(Df) = S_phi / 2 = S_f / (2 Df^2).
  a noise source with rms sigma and sample time NT is white with one-sided PSD 2 sigma^2 NT, so
  sigma = sqrt(S_f / (2 NT)) (in Hz; divided by kfn for volts).
  Period jitter: over one period T0 = 1/f0 the phase error (in cycles) is int_0^T0 df dt with variance
  (S_f / 2) T0; the period error is that divided by f0, so sigma_T^2 = S_f / (2 f0^3), hence
  L(Df) = f0^3 sigma_T^2 / Df^2  (Hajimiri: sigma_T^2 = c T0, L = f0^2 c / Df^2).
"""
from __future__ import annotations

import argparse
import json
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from finetank import noise, settle, sim
from finetank.devices import spiral as sp
from . import behav, netlist
from .benches import common as c

VA_DIR = c.BUILD / "va"
F_FIT = (1.8e9, 3.0e9)
F_REF = 2.4e9
DF_PN = 1e6
KFN = 1e6                       # Hz per volt on pin fn
TOL_PY, TOL_TR, TOL_PN_DB = 0.001, 0.005, 3.0
TOL_TR_EXTRACTED = 0.01     # the model fitted to the extracted netlist vs the extracted transistors


# ---------------------------------------------------------------- rendering / compiling
def fit_l(spiral_model, temp: float, deg: int = 4) -> np.ndarray:
    """Polynomial coefficients (highest first) of L_eff(f) in x = (f - F_REF)/1e9 over F_FIT."""
    f = np.linspace(*F_FIT, 121)
    l = np.array([behav.l_eff(spiral_model, x, temp) for x in f])
    return np.polyfit((f - F_REF) / 1e9, l, deg)


def fit_g(spiral_model, temp: float, deg: int = 4) -> np.ndarray:
    """Polynomial of the spiral's parallel loss conductance G_L(f) in x over F_FIT."""
    f = np.linspace(*F_FIT, 121)
    g = np.array([behav.g_inductor(spiral_model, x, temp) for x in f])
    return np.polyfit((f - F_REF) / 1e9, g, deg)


def pwl_expr(var: str, xs: list, ys: list) -> str:
    """Piecewise-linear interpolation of ys(xs) at `var` as nested ternaries (linear extrapolation
    at both ends), the same as behav._interp."""
    if len(xs) == 1:
        return f"{ys[0]:.12g}"
    segs = []
    for k in range(1, len(xs)):
        x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
        segs.append(f"({y0:.12g} + ({(y1 - y0) / (x1 - x0):.12g}) * ({var} - {x0:.12g}))")
    expr = segs[-1]
    for k in range(len(xs) - 2, 0, -1):
        expr = f"(({var} <= {xs[k]:.12g}) ? {segs[k - 1]} : {expr})"
    return expr


def horner(coef) -> str:
    s = f"{coef[0]:.12g}"
    for a in coef[1:]:
        s = f"({s}) * x + {a:.12g}"
    return s


def render_va(table: behav.CapTable, spiral_model, temp: float, amp: float, kpush_per_v: float = 0.0,
              kfn: float = KFN, n_iter: int = 8) -> str:
    """Verilog-A text of dco_va for one CapTable; kpush_per_v is the relative pushing (1/V)."""
    ctx = dict(corner=table.corner, temp=temp, view=table.view, nc=len(table.d_coarse),
               nf=len(table.d_fine), amp=amp, kpush=kpush_per_v, kfn=kfn, c_base=table.c_base,
               d_coarse=table.d_coarse, d_fine=table.d_fine, f_ref=F_REF, fmin=F_FIT[0],
               fmax=F_FIT[1], n_iter=n_iter, lpoly_horner=horner(fit_l(spiral_model, temp)),
               gpoly_horner=horner(fit_g(spiral_model, temp)), describing=bool(table.amps),
               dg_coarse=table.dg_coarse, dg_fine=table.dg_fine,
               cbase_pwl=pwl_expr("a", table.amps, table.c_base_a) if table.amps else "",
               gbase_pwl=pwl_expr("a", table.amps, table.g_base_a) if table.amps else "")
    return netlist.env().get_template("dco.va.j2").render(**ctx)


def compile_va(text: str, out_dir: Path = VA_DIR, name: str = "dco_va") -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    va = out_dir / f"{name}.va"
    va.write_text(text)
    osdi = va.with_suffix(".osdi")
    osdi.unlink(missing_ok=True)
    proc = subprocess.run(["openvaf", va.name, "-o", osdi.name], cwd=out_dir, capture_output=True, text=True)
    if proc.returncode != 0 or not osdi.exists():
        raise RuntimeError(f"openvaf failed on {va}: {proc.stdout}{proc.stderr}")
    return osdi


# ---------------------------------------------------------------- benches
def pwl_sources(words: list, hold: float, vdd: float, nc: int = 5, nf: int = 4, tr: float = 20e-12) -> list:
    """(pin, PWL text) per code pin; fine pins are active-low."""
    out = []
    for name, nbits, lvl in [("cb", nc, lambda b: vdd * b), ("fb", nf, lambda b: vdd * (1 - b))]:
        for i in range(nbits):
            idx = 0 if name == "cb" else 1
            pts = []
            for k, w in enumerate(words):
                v = lvl((w[idx] >> i) & 1)
                t0 = k * hold + (tr if k else 0.0)
                pts += [f"{t0:.6g} {v:g}", f"{(k + 1) * hold:.6g} {v:g}"]
            out.append((f"{name}{i}", " ".join(pts)))
    return out


def _run(osdi: Path, pt: c.Point, tag: str, words: list, hold: float, tstep: float,
         noise_rms: float = 0.0, noise_nt: float = 10e-12, seed: int = 1) -> np.ndarray:
    wd = VA_DIR / f"run_{tag}"
    tstop = hold * len(words)
    src = noise.write(wd / f"{tag}_fn.txt", noise_rms, noise_nt, tstop, seed, 0).name if noise_rms else ""
    text = c.render("va_steps.spice.j2", osdi=str(Path(osdi).resolve()), hold=hold, vdd=pt.vdd,
                    pwls=pwl_sources(words, hold, pt.vdd), noise_rms=noise_rms, noise_nt=noise_nt,
                    noise_file=src, tstep=tstep, tstop=tstop, tag=tag)
    sim.run_deck(text, wd, tag)
    return sim.read_raw(wd / f"{tag}.raw", ["v(outp,outn)"])


def seg_freqs(data: np.ndarray, n: int, hold: float, frac: float = 0.5) -> list:
    """Frequency of each held segment from rising zero crossings in its last `frac`."""
    t, v = data[:, 0], data[:, 1]
    tz = settle.rising_crossings(t, v)
    out = []
    for k in range(n):
        z = tz[(tz > (k + 1 - frac) * hold) & (tz < (k + 1) * hold)]
        out.append(float((len(z) - 1) / (z[-1] - z[0])) if len(z) > 2 else float("nan"))
    return out


HOLD = 20e-9            # s, each word's hold in the stepped Verilog-A deck
F_GUESS = 2.3e9         # Hz, the noise run's length is NCYC_NOISE periods of this


def run_steps(osdi: Path, words: list, pt: c.Point, hold: float = HOLD, tstep: float = 2e-12,
              tag: str = "steps") -> list:
    """Word sequence held `hold` each (as an ADPLL does) -> measured frequency per word."""
    return seg_freqs(_run(osdi, pt, tag, words, hold, tstep), len(words), hold)


def sf_from_leeson(pn_dbc: float, df: float = DF_PN) -> float:
    return 2 * df ** 2 * 10 ** (pn_dbc / 10)


def trnoise_rms(s_f: float, nt: float, kfn: float = KFN) -> float:
    return math.sqrt(s_f / (2 * nt)) / kfn


# 1000 periods: the period variance is estimated within sqrt(2/1000) = 4.5 % (0.2 dB), against the
# check's 3 dB tolerance (3000 periods gave 2.6 %, 0.11 dB, at three times the simulation time)
NCYC_NOISE = 1000


def run_noise(osdi: Path, word: tuple, pt: c.Point, pn_dbc: float, ncyc: int = NCYC_NOISE,
              tstep: float = 2e-12, nt: float = 10e-12, tag: str = "noise") -> dict:
    """Transient-noise run; period jitter -> L(1 MHz) = f0^3 sigma_T^2 / Df^2."""
    tstop = ncyc / F_GUESS
    d = _run(osdi, pt, tag, [word], tstop, tstep, trnoise_rms(sf_from_leeson(pn_dbc), nt), nt)
    tz = settle.rising_crossings(d[:, 0], d[:, 1])
    per = np.diff(tz[tz > 2e-9])
    f0 = 1 / per.mean()
    l_meas = 10 * math.log10(f0 ** 3 * per.var() / DF_PN ** 2)
    return dict(f0=float(f0), sigma_t=float(per.std()), n_periods=len(per), pn_set=pn_dbc, pn_meas=l_meas)


def run_push(osdi: Path, word: tuple, pt: c.Point, dv: float = 0.1, tag: str = "push") -> float:
    """Measured pushing (MHz/V) of the VA model around pt.vdd."""
    p2 = c.Point(pt.corner, pt.temp, pt.vdd + dv, pt.view)
    f1, f2 = (run_steps(osdi, [word], q, tag=f"{tag}_{k}")[0] for k, q in enumerate((pt, p2)))
    return (f2 - f1) / dv / 1e6


# ---------------------------------------------------------------- checks
def result_file(view: str) -> Path:
    return c.BUILD / "results" / "check" / f"{view}.json"


def load_points(path: Path) -> list:
    """[(Point, CapTable, transistor rows, pn_dbc, pushing MHz/V)] for every point of a result file
    that has the corner words and the phase noise (the points where the agreement rows are held).
    A missing file is an error, never a fallback."""
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run the benches (sim / postsim stage) first")
    res = json.loads(path.read_text())
    push = next((r["mhz_per_v"] for p in res["points"].values() for r in p.get("pushing") or []
                 if (r["coarse"], r["fine"]) == (16, 8)), None)
    out = []
    for p in res["points"].values():
        if "words" not in p or "model" not in p or "phase_noise" not in p:
            continue
        t = behav.CapTable.from_dict(p["model"]["cap_table"])
        pn = next(r["pn_dbc"] for r in p["phase_noise"] if (r["coarse"], r["fine"]) == (16, 8))
        pt = c.Point(p["corner"], p["temp_c"], p["vdd"], p["view"])
        out.append((pt, t, p["words"]["words"], pn, push if pt.view == "schematic" and p.get("pushing") else 0.0))
    if not out:
        raise ValueError(f"{path}: no point with corner words and phase noise")
    return out


def spiral_model():
    return netlist.spiral_model(c.load_sizing())


def check_point(pt, table, rows, pn_dbc, push, words=c.CORNER_WORDS, noise: bool = True) -> dict:
    sm = spiral_model()
    model = behav.Model(sm, table)
    f_mid = model.f(16, 8)
    osdi = compile_va(render_va(table, sm, table.temp, table.amp, push * 1e6 / f_mid),
                      VA_DIR, f"dco_va_{pt.key.lower()}")
    f_va = run_steps(osdi, words, pt, tag=f"steps_{pt.key.lower()}")
    # the verdicts this point must give (verdict() fails a point that lacks one)
    checks = ["py", "tr"] + (["push"] if push else []) + (["pn"] if noise else [])
    out = dict(key=pt.key, corner=pt.corner, temp_c=pt.temp, vdd=pt.vdd, view=pt.view, checks=checks, words=[])
    tr = {(r["coarse"], r["fine"]): r["freq"] for r in rows or []}
    for w, fv in zip(words, f_va):
        fp = model.f(*w)
        ft = tr.get(tuple(w))
        out["words"].append(dict(coarse=w[0], fine=w[1], f_va=fv, f_py=fp, err_py_pct=100 * (fv / fp - 1),
                                 f_tr=ft, err_tr_pct=None if ft is None else 100 * (fv / ft - 1)))
    out["pass_py"] = all(abs(r["err_py_pct"]) < 100 * TOL_PY for r in out["words"])
    tol_tr = TOL_TR if pt.view == "schematic" else TOL_TR_EXTRACTED
    out["tol_tr_pct"] = 100 * tol_tr
    out["pass_tr"] = bool(tr) and all(r["f_tr"] is not None and abs(r["err_tr_pct"]) < 100 * tol_tr
                                      for r in out["words"])
    if push:
        out["push"] = dict(set_mhz_per_v=push, meas_mhz_per_v=run_push(osdi, (16, 8), pt, tag=f"push_{pt.key.lower()}"))
        out["pass_push"] = bool(abs(out["push"]["meas_mhz_per_v"] / push - 1) < 0.05)
    if noise:
        out["noise"] = run_noise(osdi, (16, 8), pt, pn_dbc, tag=f"noise_{pt.key.lower()}")
        out["pass_pn"] = bool(abs(out["noise"]["pn_meas"] - out["noise"]["pn_set"]) < TOL_PN_DB)
    return out


def agreement(points=None, noise: bool = True) -> dict:
    """The model fitted to each view (its drive-bench capacitances), each against its own
    transistor view, at every point where the agreement rows are held."""
    pts = points if points is not None else [x for v in ("schematic", "extracted") for x in load_points(result_file(v))]
    res = sim.run_many(pts, lambda p: check_point(*p, noise=noise), "veriloga")
    ok, problems = verdict(res)
    return dict(points=res, pass_all=ok, problems=problems)


def verdict(points: list) -> tuple[bool, list]:
    """(ok, problems): every point gives each verdict it was asked for (its 'checks') and each is a
    pass; a verdict that is missing is a failure, never a pass. At least one point ran the pushing
    check (the pushing bench runs at the first check point), and there is at least one point."""
    problems = [f"{r['key']}: no verdict pass_{k}" if f"pass_{k}" not in r else f"{r['key']}: pass_{k} failed"
                for r in points for k in r.get("checks") or ["py", "tr"] if r.get(f"pass_{k}") is not True]
    problems += [f"{r['key']}: no list of checks" for r in points if not r.get("checks")]
    if not any("push" in (r.get("checks") or []) for r in points):
        problems.append("no point ran the pushing check")
    if not points:
        problems.append("no point")
    return not problems, problems


def table_text(res: dict) -> str:
    lines = []
    for r in res["points"]:
        lines.append(f"{r['key']}: py {'PASS' if r['pass_py'] else 'FAIL'}  "
                     f"tr {'PASS' if r['pass_tr'] else 'FAIL'}"
                     + (f"  pn {'PASS' if r['pass_pn'] else 'FAIL'} set {r['noise']['pn_set']:.2f} "
                        f"meas {r['noise']['pn_meas']:.2f} dBc/Hz" if "noise" in r else "")
                     + (f"  push {'PASS' if r['pass_push'] else 'FAIL'} set {r['push']['set_mhz_per_v']:.2f} "
                        f"meas {r['push']['meas_mhz_per_v']:.2f} MHz/V" if "push" in r else ""))
        lines.append("  word     f_va GHz   f_py GHz  err_py %   f_tr GHz  err_tr %")
        for w in r["words"]:
            tr = (f"{w['f_tr'] / 1e9:10.5f} {w['err_tr_pct']:9.3f}" if w["f_tr"] else "       n/a       n/a")
            lines.append(f"  {w['coarse']:2d},{w['fine']:2d}  {w['f_va'] / 1e9:10.5f} {w['f_py'] / 1e9:10.5f} "
                         f"{w['err_py_pct']:9.4f} {tr}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--no-noise", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    res = agreement(noise=not a.no_noise)
    res["elapsed_s"] = time.time() - t0
    out = c.BUILD / "results" / "veriloga.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    print(table_text(res))
    for x in res["problems"]:
        print(f"  {x}")
    print(f"{'PASS' if res['pass_all'] else 'FAIL'} ({res['elapsed_s']:.0f} s) -> {out}")
    return 0 if res["pass_all"] else 1


if __name__ == "__main__":
    sys.exit(main())
