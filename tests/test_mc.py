"""Monte Carlo: a fixed seed gives identical numbers run after run; another seed gives others (ngspice).
Its statistics (unit): the worst values block.extra_rows reads (min of the MSB step and amplitude,
max of the start-up time and current) on unequal runs in both orders, a run without figures counted
in `nan`, a NaN never hidden by Python's max ordering."""
import json
import math

import numpy as np
import pytest

from blocks.dco import mc
from blocks.dco.benches import common as c

NAN = float("nan")


def test_pwl_words_apply_fine_pins_active_low():
    words = [(31, 15), (0, 0)]
    p = c.pwl(words, mc.timing(words)[0], 1.8)
    assert p["cb4"].startswith("0 1.8") and p["fb0"].startswith("0 0.0")
    assert p["fb0"].endswith("1.8")


@pytest.mark.ngspice
@pytest.mark.slow
def test_same_seed_same_numbers():
    from finetank import block
    s = c.load_sizing()
    pt = c.Point(*mc.POINT)
    tol = block.load("dco").spec.settle_tolerances(["freq", "amp", "idd", "node"])
    rails = (-0.3, pt.vdd + 0.3)
    a = mc.run_chunk((0, 1, 11, s, pt, tol, rails))
    b = mc.run_chunk((0, 1, 11, s, pt, tol, rails))
    assert a == b and not a[0]["unsettled"], a[0]["unsettled"]
    # another seed draws another mismatch
    other = mc.run_chunk((0, 1, 12, s, pt, tol, rails))
    assert other[0]["freq"] != a[0]["freq"]


def test_mc_segments_follow_the_sweeps_holds():
    """The first word FIRST long, then 18 ns for a coarse step and 6 ns for a fine-only one."""
    edges, ends = mc.timing([(31, 15), (0, 0), (16, 8), (16, 7)])
    assert edges[0] == 0.0 and ends[0] == pytest.approx(mc.FIRST)
    holds = [b - a for a, b in zip(ends, ends[1:])]
    assert holds == pytest.approx([18e-9, 18e-9, 6e-9])


# ---------------------------------------------------------------- statistics (no simulation)
def run_with(amp=0.43, t90=8.7e-9, idd=2.6e-3, msb=22e6, dnl=0.0, f=2.2e9) -> dict:
    """One run's figures as analyse_run returns them (every word at frequency f)."""
    return dict(freq={f"{w[0]},{w[1]}": f for w in mc.WORDS}, amp=amp, t90=t90, idd=idd, msb_step=msb,
                fine_dnl_7_8=dnl, unsettled="")


# the worst side extra_rows reads of each stats key, and a low and a high run value of its figure
WORST = {"amp_V": ("min", "amp", 0.40, 0.47, 1.0), "t90_ns": ("max", "t90", 7.8e-9, 9.4e-9, 1e9),
         "idd_mA": ("max", "idd", 2.47e-3, 2.78e-3, 1e3), "msb_step_MHz": ("min", "msb", 21.7e6, 22.3e6, 1e-6)}


@pytest.mark.parametrize("key", list(WORST))
@pytest.mark.parametrize("order", ["low-first", "high-first"])
def test_stats_min_and_max_on_unequal_runs_in_both_orders(key, order):
    """Three unequal runs (low, middle, high) given in both orders: min is the low one, max the high
    one, whichever comes first. Fails when blocks/dco/mc.py:column's min and max change places
    (min=ok.max(), max=ok.min()), or when either reads the first or last run instead."""
    side, fig, lo, hi, scale = WORST[key]
    vals = [lo, 0.5 * (lo + hi), hi] if order == "low-first" else [hi, 0.5 * (lo + hi), lo]
    st = mc.stats([run_with(**{fig: v}) for v in vals])[key]
    assert st["min"] == pytest.approx(lo * scale) and st["max"] == pytest.approx(hi * scale)
    assert st["nan"] == 0 and st["min"] < st["max"]
    worst = lo if side == "min" else hi             # what extra_rows reads: the worst run
    assert st[side] == pytest.approx(worst * scale)


@pytest.mark.parametrize("key", list(WORST))
@pytest.mark.parametrize("at", [0, 1, 2])
def test_stats_count_a_run_without_figures_in_nan(key, at):
    """One run of three with a NaN figure (first, middle, last): `nan` is 1 and min / max are the
    other runs' (nanmin / nanmax), never NaN by the order. Fails when column's `nan` count is
    removed (nan=0, so extra_rows would read the worst of the runs that settled as if all had) or
    when min / max use Python's min() / max() over all runs (the NaN, or not, by its place)."""
    side, fig, lo, hi, scale = WORST[key]
    vals = [lo, hi, hi]
    vals[at] = NAN
    st = mc.stats([run_with(**{fig: v}) for v in vals])[key]
    rest = [v for v in vals if not math.isnan(v)]
    assert st["nan"] == 1
    assert st["min"] == pytest.approx(min(rest) * scale) and st["max"] == pytest.approx(max(rest) * scale)


def test_stats_every_run_without_figures_and_one_run():
    """All runs NaN: nan = n and every statistic NaN (no number to read as a worst value); one run:
    sigma undefined (NaN, it was 0.0), min = max = its value; no run: an error. Fails when column's
    sigma for one run is 0.0 again, or when its `if not len(v)` check is removed (stats of nothing)."""
    st = mc.stats([run_with(amp=NAN), run_with(amp=NAN)])["amp_V"]
    assert st["nan"] == 2 and all(math.isnan(st[k]) for k in ("mean", "sigma", "min", "max"))
    one = mc.stats([run_with(amp=0.42)])["amp_V"]
    assert one["min"] == one["max"] == one["mean"] == 0.42 and math.isnan(one["sigma"]) and one["nan"] == 0
    with pytest.raises(ValueError, match="no run"):
        mc.stats([])


def test_one_nan_propagating_max():
    """A run's current is jobs.highest over its words, the one NaN-propagating max (tested in
    tests/test_worst_values.py): mc.py holds no copy of its own. Fails when blocks/dco/mc.py
    defines nan_max again (or any other max of its own)."""
    from blocks.dco import jobs
    assert mc.highest is jobs.highest
    assert not hasattr(mc, "nan_max")


def test_ci_run_count_is_the_mc30_stage(monkeypatch):
    """The run count extra_rows requires (mc.CI_RUNS) is the one the mc30 stage runs and the CI
    budget counts: blocks/dco/stages.py mc30 calls mc.main with --runs CI_RUNS, and its cost holds
    CI_RUNS runs of the deck (mc.chunk_sizes). Fails when mc.CI_RUNS differs from the stage's 30
    (e.g. 29 or 31)."""
    from blocks.dco import stages
    seen = []
    monkeypatch.setattr(mc, "main", lambda argv=None: seen.append(list(argv)) or 0)
    assert stages.mc30(None) == 0
    a = seen[0]
    assert int(a[a.index("--runs") + 1]) == mc.CI_RUNS
    ns = mc.timing(mc.WORDS)[1][-1] * 1e9
    assert sum(d.ns for d in stages._mc30_cost(None)) == pytest.approx(mc.CI_RUNS * ns)


def test_main_writes_the_point_and_view_extra_rows_requires(tmp_path, monkeypatch):
    """mc.main by default simulates at mc.POINT in mc.VIEW (what block.MC_POINT requires of the
    file) and writes results/mc<runs>.json. Fails when mc.main's Point drops the VIEW (another
    view) or its defaults leave POINT."""
    got = {}

    def fake_run(n, seed, pt, s):
        got.update(n=n, seed=seed, pt=pt)
        return dict(n=n, seed=seed, commit="abcd66e", corner=pt.corner, temp_c=pt.temp, vdd=pt.vdd, view=pt.view,
                    runs=[], stats={}, unsettled=[])
    monkeypatch.setattr(mc, "run", fake_run)
    monkeypatch.setattr(c, "BUILD", tmp_path)
    monkeypatch.setattr(c, "load_sizing", lambda: {})
    assert mc.main(["--runs", str(mc.CI_RUNS)]) == 0
    pt = got["pt"]
    assert (pt.corner, pt.temp, pt.vdd, pt.view) == (*mc.POINT, mc.VIEW) and got["n"] == mc.CI_RUNS
    from blocks.dco import block as dco
    assert dco.MC_POINT == dict(corner=pt.corner, temp_c=pt.temp, vdd=pt.vdd, view=pt.view)
    assert (tmp_path / "results" / f"mc{mc.CI_RUNS}.json").exists()


# ---------------------------------------------------------------- analyse_run on a planted waveform
def planted_wave(idd_by_word: dict, drift_word=None, dt=4e-12) -> np.ndarray:
    """Columns time, v(vd), i(vdd) of mc.WORDS' segments (mc.timing): word k a sine of 0.4 V at
    2.0 + 0.05 k GHz drawing idd_by_word[w] (i(vdd) is its negative); drift_word's frequency moves
    by 2 % across its segment (it does not settle)."""
    ends = mc.timing(mc.WORDS)[1]
    t = np.arange(0.0, ends[-1] + dt, dt)
    k = np.searchsorted(ends, t).clip(max=len(ends) - 1)
    f = 2.0e9 + 0.05e9 * k
    if drift_word is not None:
        j = mc.WORDS.index(drift_word)
        t0 = 0.0 if j == 0 else ends[j - 1]
        m = k == j
        f = np.where(m, f * (1 + 0.02 * (t - t0) / (ends[j] - t0)), f)
    ph = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    idd = np.array([idd_by_word[mc.WORDS[i]] for i in k])
    return np.column_stack([t, 0.4 * np.sin(ph), -idd])


@pytest.fixture(scope="module")
def settle_tol():
    from finetank import block
    return block.load("dco").spec.settle_tolerances(["freq", "amp", "idd", "node"])


@pytest.mark.parametrize("hi_word", [mc.WORDS[0], mc.WORDS[-1]])
def test_analyse_run_current_is_the_largest_word(settle_tol, hi_word):
    """Unequal supply currents per word, the largest on the first or the last word: the run's idd is
    the largest, its amplitude the first word's. Fails when analyse_run's highest(idd) is replaced by
    min(), or reads only the first (or only the last) word."""
    idd = {w: 2.5e-3 + 1e-5 * i for i, w in enumerate(mc.WORDS)}
    idd[hi_word] = 2.9e-3
    r = mc.analyse_run(planted_wave(idd), [], mc.WORDS, settle_tol, (-0.3, 1.92))
    assert r["unsettled"] == "" and r["idd"] == pytest.approx(2.9e-3, rel=1e-6)
    assert r["amp"] == pytest.approx(0.4, rel=1e-3)


def test_analyse_run_unsettled_run_has_no_figures_and_counts_in_nan(settle_tol):
    """A word whose frequency drifts 2 % over its segment: the run's figures are NaN and its
    reason names the word; with two settled runs, stats count it in `nan` and take min / max from
    the settled ones. Fails when analyse_run keeps the figures of a run that did not settle (the
    `if bad:` block removed)."""
    idd = {w: 2.6e-3 for w in mc.WORDS}
    tol, rails = settle_tol, (-0.3, 1.92)
    bad = mc.analyse_run(planted_wave(idd, drift_word=(16, 8)), [], mc.WORDS, tol, rails)
    assert bad["unsettled"].startswith("word 16,8:") and math.isnan(bad["idd"]) and math.isnan(bad["amp"])
    good = mc.analyse_run(planted_wave(idd), [], mc.WORDS, tol, rails)
    st = mc.stats([good, bad, good])
    assert all(st[k]["nan"] == 1 for k in ("amp_V", "t90_ns", "idd_mA", "msb_step_MHz"))
    assert st["idd_mA"]["max"] == pytest.approx(2.6, rel=1e-6)


def test_main_writes_numpy_scalars_as_json_values_and_refuses_the_rest(tmp_path, monkeypatch):
    """mc30.json keeps a numpy bool a bool (False, not 0.0) and a numpy integer an int; a value JSON
    cannot hold (an array) is a TypeError naming the file and nothing is written (the simulation
    replaced by a planted result). Fails when blocks/dco/mc.py:main writes with `default=float`
    (False read back as 0.0, the array of one as its value)."""
    res = dict(n=1, seed=1, commit="abc1234", corner="tt", temp_c=27.0, vdd=1.8, view="extracted",
               runs=[dict(started=np.bool_(False), nan=np.int64(2), amp=np.float64(0.5))], stats={}, unsettled=[])
    monkeypatch.setattr(mc, "run", lambda n, seed, pt, s: res)
    monkeypatch.setattr(c, "load_sizing", lambda: {})
    out = tmp_path / "mc1.json"
    assert mc.main(["--runs", "1", "--out", str(out)]) == 0
    run = json.loads(out.read_text())["runs"][0]
    assert run == {"started": False, "nan": 2, "amp": 0.5} and run["started"] is False and type(run["nan"]) is int
    out.unlink()
    res["runs"][0]["amp"] = np.array([0.5])
    with pytest.raises(TypeError, match=f"{out}: .*ndarray"):
        mc.main(["--runs", "1", "--out", str(out)])
    assert not out.exists()


def test_run_records_the_sizing_it_simulated(monkeypatch):
    """mc30.json records the sizing_tag of the sizes it simulated (characterise.sizing_tag, as the
    bench results do), so its rows can be held to the block's params.yaml; the decks are replaced
    by two planted runs. Fails when blocks/dco/mc.py:run drops `sizing_tag=sizing_tag(s)`."""
    from finetank import block, characterise, datasheet
    monkeypatch.setattr(mc.sim, "run_many", lambda chunks, fn, what: [[run_with(), run_with(amp=0.47)]])
    monkeypatch.setattr(datasheet, "commit", lambda: "abc1234")
    s = c.load_sizing()
    res = mc.run(2, 1, c.Point(*mc.POINT, mc.VIEW), s)
    assert res["sizing_tag"] == characterise.sizing_tag(block.load("dco").sizing()) == characterise.sizing_tag(s)
    assert res["stats"]["amp_V"]["min"] == 0.43 and res["commit"] == "abc1234"
