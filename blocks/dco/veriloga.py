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
  L(Df) = f0^3 sigma_T^2 / Df^2  (written with the jitter constant c = sigma_T^2 / T0: L = f0^2 c / Df^2).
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


MID = (16, 8)            # the word the phase-noise and pushing rows are read at (the mid code)


class ResultError(ValueError):
    """A results file lacks what the Verilog-A view needs, or holds it garbled (file and key named)."""


def spec():
    """The DCO's spec (blocks/dco/spec.yaml): its views and check points."""
    from finetank import block
    return block.load("dco").spec


def check_points() -> list:
    """The spec's check points [(corner, temp_c, vdd)]: where every view's agreement rows are held."""
    return spec().check_points


def _finite(path, where: str, v) -> float:
    """v as a float when it is a finite number (a bool is none), else ResultError naming path/where."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ResultError(f"{path}: {where}: expected a finite number, got {v!r:.60}")
    return float(v)


def _need(path, d, key: str, where: str):
    """d[key], else ResultError naming the file, the point and the key."""
    if not isinstance(d, dict) or key not in d:
        raise ResultError(f"{path}: {where}: no {key!r}")
    return d[key]


def _rows(path, rows, where: str) -> list:
    """rows as a list of word rows (mappings with an integer coarse and fine), else ResultError
    naming the file, the point and the key (a mapping or a string is no list of rows)."""
    if not isinstance(rows, list):
        raise ResultError(f"{path}: {where}: expected a list of word rows, got {type(rows).__name__}")
    for i, r in enumerate(rows):
        if not isinstance(r, dict):
            raise ResultError(f"{path}: {where}: row {i}: expected a mapping, got {type(r).__name__}")
        for k in ("coarse", "fine"):
            v = _need(path, r, k, f"{where} row {i}")
            if isinstance(v, bool) or not isinstance(v, int):
                raise ResultError(f"{path}: {where} row {i}: {k}: expected an integer code, got {v!r:.40}")
    return rows


def _mid_row(path, rows, key: str, where: str) -> float:
    """The finite `key` of the MID word's row among rows (_rows), else ResultError."""
    hit = [r for r in _rows(path, rows, where) if (r["coarse"], r["fine"]) == MID]
    if len(hit) != 1:
        raise ResultError(f"{path}: {where}: {len(hit)} rows of word {MID[0]},{MID[1]} (expected one)")
    return _finite(path, f"{where} word {MID[0]},{MID[1]} {key}", _need(path, hit[0], key, where))


def read_results(path: Path) -> dict:
    """A bench results file's JSON; missing, not JSON or cut short: an error naming the file."""
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run the benches (sim / postsim stage) first")
    try:
        res = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ResultError(f"{path}: not JSON or truncated ({e})") from None
    return _need(path, res, "points", "the file")


def point_entry(path, pts: dict, pt: c.Point, push: bool) -> tuple:
    """(Point, CapTable, transistor rows, pn_dbc, pushing MHz/V or None) of one check point. It must
    carry its corner words (finite frequencies), the model's cap table and the phase noise at MID;
    push: it is the point the pushing bench ran at, so its pushing at MID must be there too."""
    key = pt.key
    p = _need(path, pts, key, "points")
    for k, want in (("corner", pt.corner), ("temp_c", pt.temp), ("vdd", pt.vdd), ("view", pt.view)):
        if _need(path, p, k, key) != want:
            raise ResultError(f"{path}: {key}: {k} is {p[k]!r}, the point's key says {want!r}")
    rows = _rows(path, _need(path, _need(path, p, "words", key), "words", f"{key} words"), f"{key} words")
    got = [(r["coarse"], r["fine"]) for r in rows]
    if sorted(got) != sorted(c.CORNER_WORDS):
        raise ResultError(f"{path}: {key} words: words {got}, expected the corner words {c.CORNER_WORDS}")
    for r in rows:
        _finite(path, f"{key} words word {r['coarse']},{r['fine']} freq", _need(path, r, "freq", f"{key} words"))
    table = cap_table(path, p, pt)
    pn = _mid_row(path, _need(path, p, "phase_noise", key), "pn_dbc", f"{key} phase_noise")
    mhz = _mid_row(path, _need(path, p, "pushing", key), "mhz_per_v", f"{key} pushing") if push else None
    return pt, table, rows, pn, mhz


def cap_table(path, p: dict, pt: c.Point) -> behav.CapTable:
    """The point's model cap table (behav.CapTable.from_dict: every value checked, and of this
    point's corner, temperature and view); ResultError naming the file, the point and the key."""
    d = _need(path, _need(path, p, "model", pt.key), "cap_table", f"{pt.key} model")
    try:
        return behav.CapTable.from_dict(d, f"{path}: {pt.key} model cap_table", at=(pt.corner, pt.temp, pt.view))
    except behav.CapTableError as e:
        raise ResultError(str(e)) from None


def load_points(path: Path, view: str, points: list | None = None) -> list:
    """[(Point, CapTable, transistor rows, pn_dbc, pushing MHz/V or None)] at every check point of
    the spec (`points`: [(corner, temp_c, vdd)], the spec's by default) in `view`, in their order.
    Each must be in the file with its corner words, model and phase noise; the first check point in
    the schematic view (where the pushing bench runs, finetank.characterise) must carry its pushing,
    the others have none (None, never 0). A missing file, a file that is not JSON or is cut short, a
    point or key missing, a NaN frequency, phase noise or pushing, rows that are no list of word rows
    (_rows), a cap table garbled or of another point (cap_table): an error naming the file and the
    point key. A point of the file that is no check point is not compared."""
    pts = read_results(path)
    cps = check_points() if points is None else points
    if not cps:
        raise ResultError(f"{path}: no check point to compare at")
    return [point_entry(path, pts, c.Point(co, float(t), float(v), view), view == "schematic" and k == 0)
            for k, (co, t, v) in enumerate(cps)]


def spiral_model():
    return netlist.spiral_model(c.load_sizing())


# ---------------------------------------------------------------- the gates (each a small function)
def err_pct(f: float, ref: float) -> float:
    """Relative error of f against ref in % (NaN when either is NaN or ref is 0 / missing)."""
    if f is None or ref is None or ref == 0:
        return float("nan")
    return 100 * (f / ref - 1)


def within(err: float, tol: float) -> bool:
    """|err| (%) strictly inside 100 tol; NaN or None is never inside."""
    return err is not None and bool(abs(err) < 100 * tol)


def tol_tr(view: str) -> float:
    """The Verilog-A view's tolerance against the transistors of `view`; a view without one is an error."""
    tols = {"schematic": TOL_TR, "extracted": TOL_TR_EXTRACTED}
    if view not in tols:
        raise ValueError(f"view {view!r}: no Verilog-A tolerance against its transistors (views: {sorted(tols)})")
    return tols[view]


def word_rows(words: list, f_va: list, f_py: dict, f_tr: dict) -> list:
    """Per word: the Verilog-A frequency against the Python model's and the transistors' (None when
    the transistor rows lack the word). One f_va per word, else an error."""
    if len(f_va) != len(words):
        raise ValueError(f"{len(f_va)} Verilog-A frequencies for {len(words)} words")
    out = []
    for w, fv in zip(words, f_va):
        fp, ft = f_py[tuple(w)], f_tr.get(tuple(w))
        out.append(dict(coarse=w[0], fine=w[1], f_va=fv, f_py=fp, err_py_pct=err_pct(fv, fp),
                        f_tr=ft, err_tr_pct=None if ft is None else err_pct(fv, ft)))
    return out


def pass_py(rows: list) -> bool:
    """Every word's Verilog-A frequency within TOL_PY of the Python model's (no word: a fail)."""
    return bool(rows) and all(within(r["err_py_pct"], TOL_PY) for r in rows)


def pass_tr(rows: list, view: str) -> bool:
    """Every word's Verilog-A frequency within tol_tr(view) of the transistors' (a word without a
    transistor frequency, or no word: a fail)."""
    tol = tol_tr(view)
    return bool(rows) and all(r["f_tr"] is not None and within(r["err_tr_pct"], tol) for r in rows)


PUSH_TOL = 0.05         # the Verilog-A model's pushing within 5 % of the transistors' (relative)


def pass_push(meas: float, set_: float) -> bool:
    """The measured pushing within PUSH_TOL of the set one (relative); a set pushing of 0 or NaN
    has no relative bound: a fail."""
    if not set_ or not math.isfinite(set_):
        return False
    return bool(abs(meas / set_ - 1) < PUSH_TOL)


def pass_pn(meas_db: float, set_db: float) -> bool:
    """The transient-noise phase noise within TOL_PN_DB of the set (Leeson) one; NaN is a fail."""
    return bool(abs(meas_db - set_db) < TOL_PN_DB)


def check_point(pt, table, rows, pn_dbc, push, words=c.CORNER_WORDS, noise: bool = True) -> dict:
    """The Verilog-A model fitted to this point's drive bench, against the Python model and the
    transistor rows on the words; push (MHz/V, None where the pushing bench did not run) and the
    phase noise checked where asked. Lists the verdicts it gives in 'checks' (verdict() needs each)."""
    sm = spiral_model()
    model = behav.Model(sm, table)
    f_mid = model.f(*MID)
    kpush = 0.0 if push is None else push * 1e6 / f_mid
    osdi = compile_va(render_va(table, sm, table.temp, table.amp, kpush), VA_DIR, f"dco_va_{pt.key.lower()}")
    f_va = run_steps(osdi, words, pt, tag=f"steps_{pt.key.lower()}")
    checks = ["py", "tr"] + (["push"] if push is not None else []) + (["pn"] if noise else [])
    out = dict(key=pt.key, corner=pt.corner, temp_c=pt.temp, vdd=pt.vdd, view=pt.view, checks=checks)
    tr = {(r["coarse"], r["fine"]): r["freq"] for r in rows}
    out["words"] = word_rows(words, f_va, {tuple(w): model.f(*w) for w in words}, tr)
    out["pass_py"] = pass_py(out["words"])
    out["tol_tr_pct"] = 100 * tol_tr(pt.view)
    out["pass_tr"] = pass_tr(out["words"], pt.view)
    if push is not None:
        out["push"] = dict(set_mhz_per_v=push, meas_mhz_per_v=run_push(osdi, MID, pt, tag=f"push_{pt.key.lower()}"))
        out["pass_push"] = pass_push(out["push"]["meas_mhz_per_v"], push)
    if noise:
        out["noise"] = run_noise(osdi, MID, pt, pn_dbc, tag=f"noise_{pt.key.lower()}")
        out["pass_pn"] = pass_pn(out["noise"]["pn_meas"], out["noise"]["pn_set"])
    return out


def agreement(points=None, noise: bool = True) -> dict:
    """The model fitted to each view (its drive-bench capacitances), each against its own
    transistor view, at every check point of the spec's views."""
    pts = points if points is not None else [x for v in spec().views for x in load_points(result_file(v), v)]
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
    from finetank.datasheet import commit
    res["commit"] = commit()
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
