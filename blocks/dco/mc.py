"""Mismatch Monte Carlo: fixed-seed runs on the kit's *_mm corner (every device gets its own draw:
pair, switches, MiM, MOS caps, mirror, bias cell), at the P/T/V point where the amplitude row binds
(POINT). Per run, one code-stepped transient: start-up time and amplitude, frequency on the words,
MSB-boundary monotonicity (f(15,8) > f(16,8)) and fine DNL at the mid-code major transition (7 -> 8).
Every word is read over its segment's closing window, which is also its settle proof (the spec's
conditions.settle, as the CI benches): a run with a segment that did not settle has no figures (NaN).
Runs are split in fixed chunks (seed = base + chunk index) so the numbers do not depend on the number
of cores; the same seed gives identical numbers."""
from __future__ import annotations

import argparse
import math
import sys

import numpy as np

from finetank import settle, sim
from finetank.characterise import sizing_tag, to_json
from .benches import common as c
from .jobs import SWEEP_T, highest, sweep_ends

CHUNK = 5
TSTEP = 5e-12
# the P/T/V point of the CI's Monte Carlo: where the amplitude row binds (ss, 125 C, 1.62 V; hand
# analysis, section 13); the MSB step is held there too
POINT = ("ss", 125.0, 1.62)
VIEW = "schematic"
# the runs of CI's Monte Carlo: the mc30 stage (blocks/dco/stages.py) runs main(["--runs", "30"]),
# which writes results/mc30.json; block.extra_rows requires a file of this many runs (tests/test_mc.py
# holds the stage to it)
CI_RUNS = 30
# first the band bottom (31, 15), where the amplitude is read; then every step the issue-13 deck
# holds (the MSB boundary both ways and the fine 7 -> 8 pair)
WORDS = [(31, 15), (0, 0), (16, 8), (15, 8), (16, 0), (16, 7), (16, 15)]
FIRST = 30e-9            # from the operating point with a ~1 mV kick: build-up, then the bias relaxes


def timing(words) -> tuple:
    """(edges, ends) of the words' segments: the first FIRST long, then the sweeps' holds."""
    edges, ends = sweep_ends(words)
    shift = FIRST - SWEEP_T["first"]
    return [0.0] + [e + shift for e in edges[1:]], [e + shift for e in ends]


def analyse_run(data: np.ndarray, probes: list, words, tol, rails: tuple) -> dict:
    """One run's figures, each word over its segment's closing window; NaN figures (and the reason
    in 'unsettled') when a segment's two closing windows do not prove it settled."""
    t, vd = data[:, 0], data[:, 1]
    cols = c.columns(data, probes)
    out, bad = {}, ""
    for w, t1 in zip(words, timing(words)[1]):
        cw = settle.closing_windows(t, vd, cols, t1, SWEEP_T["window"])
        v = settle.judge(cw["a"], cw["b"], tol, rails)
        if not v.ok and not bad:
            bad = f"word {w[0]},{w[1]}: {v.detail}"
        out[w] = cw["span"]
    f = {w: x["freq"] for w, x in out.items()}
    first = out[words[0]]
    lsb = (f[(16, 0)] - f[(16, 15)]) / 15
    res = dict(freq={f"{k[0]},{k[1]}": v for k, v in f.items()}, amp=first["amp"], t90=c.t90(t, vd, first["amp"]),
               idd=highest(x["idd"] for x in out.values()), msb_step=f[(15, 8)] - f[(16, 8)],
               fine_dnl_7_8=(f[(16, 7)] - f[(16, 8)]) / lsb - 1 if lsb > 0 else float("nan"))
    if bad:
        res = {k: ({kk: float("nan") for kk in v} if isinstance(v, dict) else float("nan")) for k, v in res.items()}
    res["unsettled"] = bad
    return res


def run_chunk(args) -> list:
    k, nruns, seed, s, pt, tol, rails = args
    name = f"mc_{pt.key}_seed{seed}"
    wd = c.BUILD / "mc" / name
    edges, ends = timing(WORDS)
    pr = c.probes(pt.view, s)
    text = c.render("mc.spice.j2", layout_estimate=s.get("layout_estimate"), corner=pt.corner, temp=pt.temp, vdd=pt.vdd, view=pt.view,
                    dut=c.dut_path(pt.view, s), pwl=c.pwl(WORDS, edges, pt.vdd), noise_rms=5e-6,
                    tstep=f"{TSTEP:g}", tstop=f"{ends[-1]:g}", seed=seed, runs=nruns, tag=name,
                    probes=" ".join(pr.values()))
    sim.run_deck(text, wd, name)
    vecs = c.tran_vectors(pr)
    return [analyse_run(sim.read_raw(wd / f"{name}_run{r}.raw", vecs), list(pr), WORDS, tol, rails) for r in range(nruns)]


def column(v) -> dict:
    """mean, sigma, min and max over the runs that have the figure (nanmean, nanmin, ...) and `nan`,
    how many runs do not (a run that did not settle): a reader takes a worst value only with nan 0
    (block.extra_rows). sigma of fewer than two runs is undefined (NaN), so is every statistic of a
    column with no finite value; no run at all is an error."""
    v = np.array(v, float)
    if not len(v):
        raise ValueError("statistics of no run")
    ok = v[~np.isnan(v)]
    nan = float("nan")
    return dict(mean=float(ok.mean()) if len(ok) else nan, sigma=float(ok.std(ddof=1)) if len(ok) > 1 else nan,
                min=float(ok.min()) if len(ok) else nan, max=float(ok.max()) if len(ok) else nan,
                nan=int(len(v) - len(ok)))


def stats(runs: list) -> dict:
    """Per figure of the runs (column): the start-up time, current and amplitude, the MSB step, the
    fine DNL, the frequency of each word."""
    def col(fn):
        return column([fn(r) for r in runs])
    out = {"amp_V": col(lambda r: r["amp"]), "t90_ns": col(lambda r: r["t90"] * 1e9),
           "idd_mA": col(lambda r: r["idd"] * 1e3), "msb_step_MHz": col(lambda r: r["msb_step"] / 1e6),
           "fine_dnl_7_8_lsb": col(lambda r: r["fine_dnl_7_8"])}
    for w in WORDS:
        key = f"{w[0]},{w[1]}"
        out[f"f_{key}_GHz"] = col(lambda r, key=key: r["freq"][key] / 1e9)
    return out


def chunk_sizes(n: int) -> list:
    """Runs per chunk (one ngspice deck each) of an n-run Monte Carlo."""
    return [min(CHUNK, n - k * CHUNK) for k in range(math.ceil(n / CHUNK))]


def run(n: int, seed: int, pt: c.Point, s: dict) -> dict:
    from finetank import block
    from .block import rails
    blk = block.load("dco")
    tol = blk.spec.settle_tolerances(["freq", "amp", "idd", "node"])
    chunks = [(k, m, seed + k, s, pt, tol, rails(blk, pt.vdd)) for k, m in enumerate(chunk_sizes(n))]
    res = sim.run_many(chunks, run_chunk, f"mc {n}")
    runs = [r for ch in res for r in ch]
    from finetank.datasheet import commit
    return dict(n=n, seed=seed, commit=commit(), sizing_tag=sizing_tag(s), corner=pt.corner, temp_c=pt.temp,
                vdd=pt.vdd, view=pt.view, runs=runs, stats=stats(runs),
                unsettled=[r["unsettled"] for r in runs if r["unsettled"]])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs", type=int, default=30)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--corner", default=POINT[0])
    ap.add_argument("--temp", type=float, default=POINT[1])
    ap.add_argument("--vdd", type=float, default=POINT[2])
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    res = run(a.runs, a.seed, c.Point(a.corner, a.temp, a.vdd, VIEW), c.load_sizing())
    out = a.out or str(c.BUILD / "results" / f"mc{a.runs}.json")
    c.BUILD.joinpath("results").mkdir(parents=True, exist_ok=True)
    text = to_json(res, out, indent=1)        # numpy's scalars as Python's; anything else refused, naming the file
    with open(out, "w") as fh:
        fh.write(text)
    for k, v in res["stats"].items():
        print(f"{k:22s} mean {v['mean']:.5g}  sigma {v['sigma']:.3g}  min {v['min']:.5g}  max {v['max']:.5g}  nan {v['nan']}")
    for u in res["unsettled"][:5]:
        print(f"not settled: {u}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
