"""Mismatch Monte Carlo: fixed-seed runs on the kit's *_mm corner (every device gets its own draw:
pair, switches, MiM, MOS caps, mirror). Per run: start-up time and amplitude, frequency on the corner
words, MSB-boundary monotonicity (f(15,8) > f(16,8)) and fine DNL at the mid-code major transition
(7 -> 8). Runs are split in fixed chunks (seed = base + chunk index) so the numbers do not depend on
the number of cores; the same seed gives identical numbers."""
from __future__ import annotations

import argparse
import json
import math
import sys

import numpy as np

from finetank import settle, sim
from .benches import common as c

CHUNK = 5
TSEG, TFIRST, TSTEP, WIN = 10e-9, 20e-9, 5e-12, 6e-9
WORDS = [(31, 15), (0, 0), (16, 8), (15, 8), (16, 0), (16, 7), (16, 15)]


def edges(words) -> list:
    return [0.0] + [TFIRST + k * TSEG for k in range(len(words) - 1)]


def segments(words):
    ends = [TFIRST + k * TSEG for k in range(len(words))]
    return [(e - WIN, e) for e in ends]


def analyse_run(data: np.ndarray, words) -> dict:
    t, vd, i = data[:, 0], data[:, 1], data[:, 2]
    out = {}
    for w, (a, b) in zip(words, segments(words)):
        m = (t >= a) & (t <= b)
        tz = settle.rising_crossings(t[m], vd[m])
        f = (len(tz) - 1) / (tz[-1] - tz[0]) if len(tz) > 2 else float("nan")
        out[w] = f
    first = (t <= TFIRST)
    wv = c.analyse(data[first], WIN)
    lsb = (out[(16, 0)] - out[(16, 15)]) / 15
    return dict(freq={f"{k[0]},{k[1]}": v for k, v in out.items()}, amp=wv.amp, t90=wv.t90,
                idd=wv.idd, msb_step=out[(15, 8)] - out[(16, 8)],
                fine_dnl_7_8=(out[(16, 7)] - out[(16, 8)]) / lsb - 1 if lsb > 0 else float("nan"))


def run_chunk(args) -> list:
    k, nruns, seed, s, pt = args
    name = f"mc_{pt.key}_seed{seed}"
    wd = c.BUILD / "mc" / name
    tstop = TFIRST + TSEG * (len(WORDS) - 1)
    text = c.render("mc.spice.j2", layout_estimate=s.get("layout_estimate"), corner=pt.corner, temp=pt.temp, vdd=pt.vdd, view=pt.view,
                    dut=c.dut_path(pt.view, s), pwl=c.pwl(WORDS, edges(WORDS), pt.vdd), ramp="0.5n", tseg=f"{TSEG:g}", noise_rms=5e-6,
                    tstep=f"{TSTEP:g}", tstop=f"{tstop:g}", seed=seed, runs=nruns, tag=name)
    sim.run_deck(text, wd, name)
    return [analyse_run(sim.read_wrdata(wd / f"{name}_run{r}"), WORDS) for r in range(nruns)]


def stats(runs: list) -> dict:
    def col(fn):
        v = np.array([fn(r) for r in runs], float)
        return dict(mean=float(np.nanmean(v)), sigma=float(np.nanstd(v, ddof=1)) if len(v) > 1 else 0.0,
                    min=float(np.nanmin(v)), max=float(np.nanmax(v)), nan=int(np.isnan(v).sum()))
    out = {"amp_V": col(lambda r: r["amp"]), "t90_ns": col(lambda r: r["t90"] * 1e9),
           "idd_mA": col(lambda r: r["idd"] * 1e3), "msb_step_MHz": col(lambda r: r["msb_step"] / 1e6),
           "fine_dnl_7_8_lsb": col(lambda r: r["fine_dnl_7_8"])}
    for w in WORDS:
        key = f"{w[0]},{w[1]}"
        out[f"f_{key}_GHz"] = col(lambda r, key=key: r["freq"][key] / 1e9)
    return out


def run(n: int, seed: int, pt: c.Point, s: dict) -> dict:
    chunks = [(k, min(CHUNK, n - k * CHUNK), seed + k, s, pt) for k in range(math.ceil(n / CHUNK))]
    res = sim.run_many(chunks, run_chunk, f"mc {n}")
    runs = [r for ch in res for r in ch]
    return dict(n=n, seed=seed, corner=pt.corner, temp_c=pt.temp, vdd=pt.vdd, view=pt.view, runs=runs,
                stats=stats(runs))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs", type=int, default=30)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vdd", type=float, default=None, help="default: the spec's typical supply")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    from finetank import block
    vdd = a.vdd if a.vdd is not None else block.load("dco").spec.vdd_typ
    res = run(a.runs, a.seed, c.Point(a.corner, a.temp, vdd), c.load_sizing())
    out = a.out or str(c.BUILD / "results" / f"mc{a.runs}.json")
    c.BUILD.joinpath("results").mkdir(parents=True, exist_ok=True)
    with open(out, "w") as fh:
        json.dump(res, fh, indent=1, default=float)
    for k, v in res["stats"].items():
        print(f"{k:22s} mean {v['mean']:.5g}  sigma {v['sigma']:.3g}  min {v['min']:.5g}  max {v['max']:.5g}  nan {v['nan']}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
