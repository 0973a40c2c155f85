"""Every worst value the DCO's rows judge, on unequal inputs in both orders (a min and a max that
change places fail), one item of several just past each limit while the rest pass (and just inside
it, which passes), for each term of the verdict (the value, the settle proof, never started), and a
NaN among good values in both orders. Hand-made bench results (no simulator): blocks/dco/block.py
measure and extra_rows, blocks/dco/jobs.py, blocks/dco/mc.py stats. Each test's docstring names the
mutation of the source it catches."""
import json
import math
import types

import pytest

from blocks.dco import block as dco, jobs, mc
from finetank import block, characterise, check
from tests.test_measure_rows import COARSE_STEPS, FINE_STEPS, bench_point, settled, sweeps

NAN = float("nan")
ORDERS = [pytest.param(1, id="given"), pytest.param(-1, id="reversed")]
EPS = 1e-4          # "just": a relative step past or inside a limit


@pytest.fixture(scope="module")
def blk():
    return block.load("dco")


# the point of the hand-made results (the benches' rows: tests/test_measure_rows.py bench_point)
POINT = dict(corner="ss", temp_c=125.0, vdd=1.62, view="schematic")


def passes(blk, fig, value) -> bool:
    return check.row(blk.spec, fig, value)["pass"]


def measured(blk, **benches):
    """measure at POINT of the benches given (a point that ran only those)."""
    return dco.measure(blk, dict(POINT, **benches))


def move(row, moved):
    """Window B's tail node of a row moved by `moved` V from window A's."""
    row["windows"]["b"]["node:tail"] = row["windows"]["a"]["node:tail"] + moved


def spread(n, vals, rest, order):
    """n values: vals (in `order`) first, in the middle and last, `rest` elsewhere."""
    out = [rest] * n
    for i, v in zip((0, n // 2, n - 1), list(vals)[::order]):
        out[i] = v
    return out


def _order(xs, order):
    return list(xs)[::order]


# ---------------------------------------------------------------- worst values, both orders
@pytest.mark.parametrize("order", ORDERS)
def test_fine_lsb_is_the_largest_step(order):
    """fine_stats' lsb_max is the largest |step| (steps -1.0, -1.4, -1.2 MHz: f rises with the code).
    Fails when highest() in blocks/dco/jobs.py:fine_lsb (fine_stats' lsb_max) is replaced by lowest()."""
    steps = _order([1.0e6, 1.4e6, 1.2e6], order)
    f = [2.2e9]
    for s in steps:
        f.append(f[-1] + s)
    rows = [dict(coarse=2, fine=k, freq=x) for k, x in enumerate(f)]
    assert jobs.fine_stats(rows)["lsb_max"] == pytest.approx(1.4e6)


@pytest.mark.parametrize("order", ORDERS)
def test_coarse_min_step_is_the_smallest_signed_step(order):
    """min_step over adjacent coarse codes: the negative step (-3 MHz, a non-monotonic code) wins over
    the smaller positive one (+1 MHz) and the larger ones. Fails when lowest() in
    blocks/dco/jobs.py:min_step is replaced by highest()."""
    steps = _order([25e6, 1e6, -3e6, 20e6], order)
    f = [2.65e9]
    for s in steps:
        f.append(f[-1] - s)
    rows = [dict(coarse=k, fine=8, freq=x) for k, x in enumerate(f)]
    assert jobs.min_step(rows, "coarse") == pytest.approx(-3e6)


@pytest.mark.parametrize("order", ORDERS)
def test_band_ends_are_the_least_and_greatest_coarse_word(blk, order):
    """band_low is the lowest coarse word's frequency, band_high the highest (2.03 and 2.65 GHz on
    the first, middle and last coarse rows in either order, 2.3 GHz elsewhere). Fails when _min in
    blocks/dco/block.py:sweeps_figures (f_lo) is replaced by _max, or _max (f_hi) by _min."""
    sw = sweeps()
    for r, f in zip(sw["coarse"], spread(len(sw["coarse"]), [2.65e9, 2.40e9, 2.03e9], 2.3e9, order)):
        r["freq"] = f
    m = measured(blk, sweeps=sw)
    assert m["band_low"][0] == pytest.approx(2.03) and m["band_high"][0] == pytest.approx(2.65)


@pytest.mark.parametrize("order", ORDERS)
def test_core_current_is_the_largest_word(blk, order):
    """core_current is the largest word's supply current. Fails when _max in
    blocks/dco/block.py:measure (core_current) is replaced by _min."""
    p = bench_point()
    for r, i in zip(p["words"]["words"], spread(10, [2.5e-3, 2.9e-3, 2.6e-3], 2.55e-3, order)):
        r["idd"] = i
    assert dco.measure(blk, p)["core_current"][0] == pytest.approx(2.9)


@pytest.mark.parametrize("order", ORDERS)
def test_amplitude_is_the_smallest_word(blk, order):
    """amplitude is the smallest word's amplitude. Fails when _min in blocks/dco/block.py:measure
    (amplitude) is replaced by _max."""
    p = bench_point()
    for r, a in zip(p["words"]["words"], spread(10, [0.9, 0.45, 0.7], 0.8, order)):
        r["amp"] = a
    assert dco.measure(blk, p)["amplitude"][0] == pytest.approx(0.45)


@pytest.mark.parametrize("order", ORDERS)
def test_agreement_is_the_largest_error_in_size(blk, order):
    """The agreement is max |err|, recomputed from the words and the model: a negative error larger
    in size (-0.45 %) wins over +0.2 % (first and last of ten words, 0.1 % elsewhere). Fails when
    _max in blocks/dco/block.py:agreement_figure is replaced by _min."""
    errs = [0.1] * 10
    errs[0], errs[9] = _order([0.2, -0.45], order)
    m = dco.measure(blk, bench_point(err_pct=errs))
    assert m["agreement_schematic"][0] == pytest.approx(0.45, rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_startup_is_the_latest_word(blk, order):
    """The start-up row is the worst (largest) t90. Fails when _max in
    blocks/dco/block.py:_startup (startup_ns) is replaced by _min."""
    rows = [settled(coarse=k, fine=k // 2, t90=t, amp=0.6) for k, t in zip((0, 31), _order([4e-9, 9e-9], order))]
    assert dco.startup_ns(blk, rows)[0] == pytest.approx(9.0)


@pytest.mark.parametrize("order", ORDERS)
def test_phase_noise_is_the_least_negative_word(blk, order):
    """The worst phase noise is the largest (least negative) dBc/Hz: -101 over -115 and -108 (first,
    middle and last of the twenty .ac words, -112 elsewhere). Fails when _max in
    blocks/dco/block.py:phase_noise_figure is replaced by _min."""
    m = dco.measure(blk, bench_point(pn=spread(20, [-115.0, -101.0, -108.0], -112.0, order)))
    assert m["phase_noise"][0] == pytest.approx(-101.0, rel=1e-9)


def _segs(settling, moved=None):
    moved = moved or [0.0] * len(settling)
    return [settled(step=f"s{k}", t1=(40 + 25 * k) * 1e-9, settling=s, node_moved=d)
            for k, (s, d) in enumerate(zip(settling, moved))]


@pytest.mark.parametrize("order", ORDERS)
def test_freq_settling_is_the_slowest_segment(blk, order):
    """The frequency settling row is the slowest segment (14 ns over 6 and 9 ns). Fails when max() in
    blocks/dco/block.py:_settling (freq_settling_ns) is replaced by min()."""
    v, note = dco.freq_settling_ns(blk, dict(lsb=2e6, segments=_segs(_order([6e-9, 14e-9, 9e-9], order))))
    assert v == pytest.approx(14.0) and "worst s1" in note


# ---------------------------------------------------------------- the Monte Carlo
def mc_run(amp=0.45, t90=9e-9, idd=2.6e-3, msb_step=22e6):
    """One Monte Carlo run as blocks/dco/mc.py analyse_run returns it (a settled one)."""
    freq = {f"{w[0]},{w[1]}": 2.2e9 - 1e6 * w[0] for w in mc.WORDS}
    return dict(freq=freq, amp=amp, t90=t90, idd=idd, msb_step=msb_step, fine_dnl_7_8=0.003, unsettled="")


def unsettled_run():
    """A run with a segment that did not settle: every figure NaN (analyse_run)."""
    r = mc_run()
    return dict({k: NAN for k in r if k not in ("freq", "unsettled")}, freq={k: NAN for k in r["freq"]},
                unsettled="word 31,15: amp moved 3 %")


def mc_rows(blk, tmp_path, monkeypatch, runs):
    """extra_rows over a Monte Carlo file written as blocks/dco/mc.py run writes it: {figure: row}."""
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    f = tmp_path / blk.name / "results" / "mc30.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(dict(n=len(runs), seed=1, commit="abcd66e", sizing_tag=characterise.sizing_tag(blk.sizing()),
                                 corner="ss", temp_c=125.0, vdd=1.62, view="schematic",
                                 runs=runs, stats=mc.stats(runs), unsettled=[r["unsettled"] for r in runs if r["unsettled"]])))
    api = types.SimpleNamespace(row=check.row, missing_row=check.missing_row)
    rows = dco.extra_rows(blk, api)
    return {r["figure"]: r for r in rows}


MC_WORST = [  # figure, run key, two unequal values, the worst (as the row reports it)
    ("coarse_monotonic", "msb_step", (21.5e6, 22.4e6), 21.5),
    ("startup", "t90", (7.8e-9, 9.4e-9), 9.4),
    ("core_current", "idd", (2.47e-3, 2.78e-3), 2.78),
    ("amplitude", "amp", (0.404, 0.47), 0.404),
]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("fig, key, vals, worst", MC_WORST, ids=[x[0] for x in MC_WORST])
def test_monte_carlo_rows_report_the_worst_run(blk, tmp_path, monkeypatch, order, fig, key, vals, worst):
    """Each Monte Carlo row is its worst run: min MSB step, max t90, max current, min amplitude (the
    two unequal runs first and last of thirty, the others between them). Fails when the side of that
    figure in blocks/dco/block.py:MC_ROWS is swapped ('min' <-> 'max')."""
    a, b = _order(vals, order)
    runs = [mc_run(**{key: v}) for v in [a] + [0.5 * (a + b)] * 28 + [b]]
    r = mc_rows(blk, tmp_path, monkeypatch, runs)[fig]
    assert r["measured"] == pytest.approx(worst) and r["pass"], r


# ---------------------------------------------------------------- one of several just past its limit
SIDES = [pytest.param(1 + EPS, False, id="just-past"), pytest.param(1 - EPS, True, id="just-inside")]


def corner_words(**at_k):
    """The ten corner words (the benches' rows, 0.6 V, 2.5 mA), word k's quantities replaced:
    at_k = {k: {quantity: value}}."""
    return [dict(settled(coarse=w[0], fine=w[1], amp=0.6, idd=2.5e-3), **at_k.get(str(i), {}))
            for i, w in enumerate(dco.CORNER_WORDS)]


@pytest.mark.parametrize("side, ok", SIDES)
@pytest.mark.parametrize("k", [0, 4, 9])
def test_one_corner_word_of_ten_past_the_amplitude(blk, k, side, ok):
    """Nine words at 0.6 V, word k at the minimum (0.4 V) divided by (1 +- 1e-4): just below it the
    row fails, just above it passes. Fails when _min in blocks/dco/block.py:measure (amplitude) is
    replaced by _max."""
    lim = blk.spec.figures["amplitude"].limit_min
    words = corner_words(**{str(k): dict(amp=lim / side)})
    assert passes(blk, "amplitude", measured(blk, words=dict(words=words))["amplitude"][0]) is ok


@pytest.mark.parametrize("side, ok", SIDES)
@pytest.mark.parametrize("k", [0, 4, 9])
def test_one_corner_word_of_ten_past_the_core_current(blk, k, side, ok):
    """Nine words at 2.5 mA, word k at the maximum (3 mA) times (1 +- 1e-4). Fails when _max in
    blocks/dco/block.py:measure (core_current) is replaced by _min."""
    lim = blk.spec.figures["core_current"].limit_max * 1e-3
    words = corner_words(**{str(k): dict(idd=lim * side)})
    assert passes(blk, "core_current", measured(blk, words=dict(words=words))["core_current"][0]) is ok


MOVES = [pytest.param(2.1e-3, False, id="node-moved-just-past"),
         pytest.param(1.9e-3, True, id="node-moved-just-inside")]


@pytest.mark.parametrize("moved, ok", MOVES)
@pytest.mark.parametrize("k", [0, 4, 9])
def test_one_corner_word_of_ten_not_settled(blk, k, moved, ok):
    """The settle term: word k's tail node moves 2.1 mV between its closing windows (tolerance 2 mV)
    while the others are still: the amplitude and current rows fail; at 1.9 mV they pass. Fails when
    settled_figure in blocks/dco/block.py returns the value whatever not_settled says."""
    words = corner_words()
    move(words[k], moved)
    m = measured(blk, words=dict(words=words))
    w = dco.CORNER_WORDS[k]
    for fig in ("amplitude", "core_current"):
        assert passes(blk, fig, m[fig][0]) is ok, m[fig]
        assert ok or f"word {w[0]},{w[1]}" in m[fig][1]


def _startup_rows(k, **q):
    """Two start-up words that started early (t90 5 ns, 0.6 V); word k takes q instead."""
    return [settled(coarse=w[0], fine=w[1], **dict(dict(t90=5e-9, amp=0.6), **(q if i == k else {})))
            for i, w in enumerate([(0, 0), (31, 15)])]


@pytest.mark.parametrize("side, ok", SIDES)
@pytest.mark.parametrize("k", [0, 1])
def test_one_startup_word_late(blk, k, side, ok):
    """The value term: word k's t90 at the limit (20 ns) times (1 +- 1e-4), the other at 5 ns. Fails
    when _max in blocks/dco/block.py:_startup (startup_ns) is replaced by _min."""
    lim = blk.spec.figures["startup"].limit_max * 1e-9
    v, note = dco.startup_ns(blk, _startup_rows(k, t90=lim * side))
    assert passes(blk, "startup", v) is ok, note


@pytest.mark.parametrize("side, ok", SIDES)
@pytest.mark.parametrize("k", [0, 1])
def test_one_startup_word_never_started(blk, k, side, ok):
    """The never-started term: word k settles at started_v (0.05 V) divided by (1 +- 1e-4): below it
    the row fails as 'no start-up' naming the word; above it, a started word, it passes. Fails when
    the started_v test in blocks/dco/block.py:_startup (`not a >= v0`) is removed."""
    v0 = blk.spec.figures["startup"].params["started_v"]
    v, note = dco.startup_ns(blk, _startup_rows(k, amp=v0 / side))
    assert passes(blk, "startup", v) is ok, note
    assert ok or note.startswith(f"no start-up: word {(0, 31)[k]},{(0, 15)[k]}")


@pytest.mark.parametrize("k", [0, 1])
def test_one_startup_word_with_a_nan_amplitude_is_unread(blk, k):
    """Word k's settled amplitude NaN (not read), the other word good: the row fails as 'amplitude
    unread' naming the word, never 'no start-up' (which a planted fault, pair_third, expects as
    'startup:none'). Fails when blocks/dco/block.py:_startup drops its NaN test (`not a >= v0` then
    reads the NaN as a word that never started)."""
    v, note = dco.startup_ns(blk, _startup_rows(k, amp=float("nan")))
    assert math.isnan(v) and not passes(blk, "startup", v)
    assert note.startswith(f"amplitude unread: word {(0, 31)[k]},{(0, 15)[k]}"), note


@pytest.mark.parametrize("moved, ok", MOVES)
@pytest.mark.parametrize("k", [0, 1])
def test_one_startup_word_not_settled(blk, k, moved, ok):
    """The settle term: word k's tail node moves 2.1 mV (fails) or 1.9 mV (passes). Fails when
    not_settled in blocks/dco/block.py never reports a movement (its `if not v.ok` test removed)."""
    v, note = dco.startup_ns(blk, _startup_rows(k, node_moved=moved))
    assert passes(blk, "startup", v) is ok, note
    assert ok or note.startswith("not settled (word")


@pytest.mark.parametrize("k", [0, 1])
def test_one_startup_word_without_t90(blk, k):
    """A word that started (0.6 V) but whose t90 was not read (NaN) fails the row with a note that
    says so (neither 'no start-up' nor a time), whichever word it is. Fails when the t90-unread test
    in blocks/dco/block.py:_startup is removed (the note would then claim a start-up time)."""
    v, note = dco.startup_ns(blk, _startup_rows(k, t90=NAN))
    assert not passes(blk, "startup", v) and note.startswith("t90 unread: word"), note


@pytest.mark.parametrize("side, ok", SIDES)
@pytest.mark.parametrize("k", [0, 10, 19])
def test_one_phase_noise_word_past(blk, k, side, ok):
    """Nineteen .ac words at -115 dBc/Hz, word k at the limit (-100) divided by (1 +- 1e-4) (just
    above -100 fails, just below passes). Fails when _max in blocks/dco/block.py:phase_noise_figure
    is replaced by _min."""
    lim = blk.spec.figures["phase_noise"].limit_max
    pn = [lim / side if i == k else -115.0 for i in range(20)]
    assert passes(blk, "phase_noise", dco.measure(blk, bench_point(pn=pn))["phase_noise"][0]) is ok


@pytest.mark.parametrize("moved, ok", MOVES)
@pytest.mark.parametrize("where", ["words", "coarse"])
def test_phase_noise_word_not_settled(blk, where, moved, ok):
    """The settle term of the phase-noise row: one word it reads its amplitude from (a corner word
    or a coarse word) moves 2.1 mV (fails) or 1.9 mV (passes). Fails when the phase-noise row in
    blocks/dco/block.py:measure proves no row settled (settled_figure given [] instead of the words
    and the coarse words)."""
    p = bench_point()
    move({"words": p["words"]["words"], "coarse": p["sweeps"]["coarse"]}[where][-1], moved)
    m = dco.measure(blk, p)
    assert passes(blk, "phase_noise", m["phase_noise"][0]) is ok, m["phase_noise"]


@pytest.mark.parametrize("side, ok", SIDES)
@pytest.mark.parametrize("k", [0, 2, 3])
def test_one_segment_settles_late(blk, k, side, ok):
    """Three segments at 6 ns, segment k at the limit (20 ns) times (1 +- 1e-4). Fails when max() in
    blocks/dco/block.py:_settling (freq_settling_ns) is replaced by min()."""
    lim = blk.spec.figures["freq_settling"].limit_max * 1e-9
    st = [lim * side if i == k else 6e-9 for i in range(4)]
    v, note = dco.freq_settling_ns(blk, dict(lsb=2e6, segments=_segs(st)))
    assert passes(blk, "freq_settling", v) is ok, note


@pytest.mark.parametrize("moved, ok", MOVES)
@pytest.mark.parametrize("k", [0, 3])
def test_one_segment_not_settled_or_never_in_band(blk, k, moved, ok):
    """The settle term (segment k's node moves 2.1 mV: fails; 1.9 mV: passes) and the never-in-band
    term (segment k has no settling time: fails naming it). Fails when the NaN test (`never`) in
    blocks/dco/block.py:_settling is removed, or freq_settling_ns's not_settled test."""
    v, note = dco.freq_settling_ns(blk, dict(lsb=2e6, segments=_segs([6e-9] * 4, [moved if i == k else 0.0
                                                                               for i in range(4)])))
    assert passes(blk, "freq_settling", v) is ok, note
    v, note = dco.freq_settling_ns(blk, dict(lsb=2e6, segments=_segs([NAN if i == k else 6e-9 for i in range(4)])))
    assert not passes(blk, "freq_settling", v) and note.startswith(f"s{k}: never within"), note


MC_PAST = [  # figure, run key, just past, just inside (the limit, in the run's units)
    ("coarse_monotonic", "msb_step", -1e3, 1e3),          # strict > 0 MHz: -1 kHz fails, +1 kHz passes
    ("startup", "t90", 20e-9 * (1 + EPS), 20e-9 * (1 - EPS)),
    ("core_current", "idd", 3e-3 * (1 + EPS), 3e-3 * (1 - EPS)),
    ("amplitude", "amp", 0.4 * (1 - EPS), 0.4 * (1 + EPS)),
]


@pytest.mark.parametrize("k", [0, 13, 29])
@pytest.mark.parametrize("fig, key, past, inside", MC_PAST, ids=[x[0] for x in MC_PAST])
def test_one_monte_carlo_run_of_thirty_past(blk, tmp_path, monkeypatch, fig, key, past, inside, k):
    """Twenty-nine good runs and run k just past the figure's limit: its row fails, the other rows
    pass; run k just inside: every row passes (stats by blocks/dco/mc.py stats). Fails when that
    figure's side in blocks/dco/block.py:MC_ROWS is swapped."""
    lims = {f: blk.spec.figures[f] for f, *_ in MC_PAST}
    assert lims["startup"].limit_max == 20.0 and lims["core_current"].limit_max == 3.0
    assert lims["amplitude"].limit_min == 0.4 and lims["coarse_monotonic"].limit_min == 0.0
    for v, ok in ((past, False), (inside, True)):
        runs = [mc_run(**({key: v} if i == k else {})) for i in range(30)]
        rows = mc_rows(blk, tmp_path, monkeypatch, runs)
        assert rows[fig]["pass"] is ok, rows[fig]
        assert all(r["pass"] for f, r in rows.items() if f != fig), rows


@pytest.mark.parametrize("k", [0, 29])
def test_one_monte_carlo_run_not_settled_fails_every_row(blk, tmp_path, monkeypatch, k):
    """The settle term: one run of thirty did not settle (its figures NaN): every row fails and says
    how many runs did not settle. Fails when mc_worst in blocks/dco/block.py ignores the stats' nan
    count (returns the min / max of the runs that settled)."""
    runs = [unsettled_run() if i == k else mc_run() for i in range(30)]
    rows = mc_rows(blk, tmp_path, monkeypatch, runs)
    assert len(rows) == 4
    for r in rows.values():
        assert not r["pass"] and math.isnan(r["measured"]) and "1 of 30 runs did not settle" in r["note"], r


@pytest.mark.parametrize("k", [0, 29])
def test_one_monte_carlo_run_that_never_reached_t90(blk, tmp_path, monkeypatch, k):
    """The never-started term of the Monte Carlo's start-up row: one run without a t90 (NaN) fails
    that row; the others pass. Fails when mc_worst in blocks/dco/block.py ignores the nan count."""
    runs = [mc_run(t90=NAN) if i == k else mc_run() for i in range(30)]
    rows = mc_rows(blk, tmp_path, monkeypatch, runs)
    assert not rows["startup"]["pass"] and all(r["pass"] for f, r in rows.items() if f != "startup"), rows


# ---------------------------------------------------------------- a NaN among good values
@pytest.mark.parametrize("fn", [dco._max, dco._min, jobs.highest, jobs.lowest],
                         ids=["block._max", "block._min", "jobs.highest", "jobs.lowest"])
def test_nan_propagates_in_either_order(fn):
    """A NaN first, in the middle or last gives NaN; so does an empty list. Fails when the NaN test
    of blocks/dco/block.py:_max (or _min, jobs.highest, jobs.lowest) is removed (Python's max keeps
    or drops a NaN by its place)."""
    for vals in ([NAN, 1.0, 2.0], [1.0, NAN, 2.0], [1.0, 2.0, NAN], []):
        assert math.isnan(fn(vals)), vals
    assert fn([2.0, 1.0]) == fn([1.0, 2.0]) in (1.0, 2.0)


@pytest.mark.parametrize("fn", [jobs.highest, jobs.lowest], ids=["jobs.highest", "jobs.lowest"])
@pytest.mark.parametrize("bad", ["0.9", True, None])
def test_a_value_that_is_no_number_is_refused_in_any_place(fn, bad):
    """A string (a figure written as "0.9"), a bool or None among numbers, first or last: a
    TypeError naming it, never float() of it ("0.9" read as 0.9, True as 1.0). Fails when
    jobs._numbers goes back to [float(v) for v in vals]."""
    for vals in ([bad, 1.0, 2.0], [1.0, 2.0, bad]):
        with pytest.raises(TypeError, match="not a number"):
            fn(vals)


@pytest.mark.parametrize("quantity", ["amp", "idd"])
def test_a_string_figure_in_a_word_fails_the_point(blk, quantity):
    """A corner word whose amplitude (current) is the string "0.9" ("1") beside good ones: measure
    raises, which the spec check turns into the point's failing rows (finetank.check.measure_point),
    never a row read as 0.9 V (1000 mA). Fails when jobs._numbers accepts strings."""
    words = corner_words()
    words[-1][quantity] = {"amp": "0.9", "idd": "1"}[quantity]
    with pytest.raises(TypeError, match="not a number"):
        measured(blk, words={"words": words})


@pytest.mark.ngspice
def test_agree_names_the_point_of_a_garbled_cap_table():
    """A cap table of another point in derive's agreement (a point of the flow's results with its
    table's temperature moved 1 C): an error naming the point, never the table read as if it were
    this point's. Fails when block.derive passes no where/at. Reads the flow's results (tool tier)."""
    b = block.load("dco")
    d = json.loads((b.build / "results" / "check" / "schematic.json").read_text())
    p = next(p for p in d["points"].values() if "model" in p and "words" in p)
    p["model"]["cap_table"]["temp"] = p["temp_c"] + 1.0
    with pytest.raises(ValueError, match=f"point {p['corner']} {p['temp_c']:g} C"):
        b.hook("derive")(b, p)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("fig, quantity", [("amplitude", "amp"), ("core_current", "idd")])
def test_nan_word_among_good_fails_the_row(blk, order, fig, quantity):
    """A corner word whose amplitude (or current) is NaN among good ones, first or last, fails the
    row. Fails when _min (_max) in blocks/dco/block.py drops its NaN test."""
    vals = _order([NAN, {"amp": 0.6, "idd": 2.5e-3}[quantity]] + [{"amp": 0.7, "idd": 2.6e-3}[quantity]] * 8, order)
    words = corner_words(**{str(i): {quantity: v} for i, v in enumerate(vals)})
    assert not passes(blk, fig, measured(blk, words=dict(words=words))[fig][0])


def _nan_word_freq(p, k):
    p["words"]["words"][k]["freq"] = NAN
    p["agreement"] = dco.agreement_rows(BLK, p)


def _nan_rp(p, k):
    p["ac"][k]["rp"] = NAN
    p["phase_noise"] = dco.phase_noise_rows(BLK, p)


def _nan_coarse_freq(p, k):
    p["sweeps"]["coarse"][k]["freq"] = NAN


NAN_AMONG_GOOD = {  # figures: how a NaN is planted at row k (the derived rows derived again)
    ("agreement_schematic",): _nan_word_freq, ("phase_noise",): _nan_rp, ("band_low", "band_high"): _nan_coarse_freq,
}
BLK = block.load("dco")


@pytest.mark.parametrize("k", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("figs", list(NAN_AMONG_GOOD), ids=["+".join(f) for f in NAN_AMONG_GOOD])
def test_nan_among_good_values_fails_each_row(blk, figs, k):
    """A NaN agreement error (a word's frequency NaN, the agreement derived again), a NaN phase noise
    (an .ac row's R_p NaN) or a NaN coarse frequency, on the first or the last row among good ones:
    its rows are NaN and fail. Fails when the NaN test of jobs.highest / lowest (block._max / _min)
    is removed."""
    p = bench_point()
    NAN_AMONG_GOOD[figs](p, k)
    m = dco.measure(blk, p)
    for fig in figs:
        assert math.isnan(m[fig][0]) and not passes(blk, fig, m[fig][0]), (fig, m[fig])


@pytest.mark.parametrize("order", ORDERS)
def test_nan_t90_among_good_fails_the_startup_row(blk, order):
    """A NaN t90 beside a good one, first or last, fails the start-up row. Fails when the t90-unread
    test in blocks/dco/block.py:_startup is removed and _max drops its NaN test."""
    rows = [settled(coarse=k, fine=k // 2, t90=t, amp=0.6) for k, t in zip((0, 31), _order([NAN, 5e-9], order))]
    assert not passes(blk, "startup", dco.startup_ns(blk, rows)[0])


@pytest.mark.parametrize("order", ORDERS)
def test_nan_frequency_among_steps_gives_no_step(order):
    """A NaN frequency among the coarse (or fine) codes makes the smallest step and the fine LSB NaN,
    first or last. Fails when lowest() / highest() in blocks/dco/jobs.py drop their NaN test."""
    f = _order([2.60e9, 2.58e9, NAN, 2.55e9], order)
    assert math.isnan(jobs.min_step([dict(coarse=k, freq=x) for k, x in enumerate(f)], "coarse"))
    assert math.isnan(jobs.fine_stats([dict(coarse=2, fine=k, freq=x) for k, x in enumerate(f)])["lsb_max"])


# ---------------------------------------------------------------- the sweeps' figures from their rows
SWEEP_FIGS = {"coarse_monotonic": "coarse_min_step", "fine_lsb": "fine_lsb", "fine_range": "fine_range_steps"}


def test_good_sweeps_pass(blk):
    """The planted sweeps pass every figure (so the failures below are the edits'), each equal to its
    stored value (MHz for the steps); the top code is 2. Fails when blocks/dco/block.py:sweep_figure
    divides by 1e6 for the range too (fine_range 1.4e-6)."""
    sw = sweeps()
    m = measured(blk, sweeps=sw)
    assert sw["fine_code_top"] == 2
    for fig, key in SWEEP_FIGS.items():
        assert passes(blk, fig, m[fig][0]), (fig, m[fig])
        assert m[fig][0] == sw[key] / (1.0 if fig == "fine_range" else 1e6), (fig, m[fig])


def test_no_rows_is_not_settled(blk):
    """An empty row list proves nothing: not_settled names it, settled_figure is NaN. Fails when the
    `if not rows:` test in blocks/dco/block.py:not_settled is removed (it returned '': settled)."""
    assert dco.not_settled(blk, [], dco._word, "sweeps.fine") == "no rows: sweeps.fine is empty"
    assert dco.not_settled(blk, [], dco._word) == "no rows: the rows is empty"
    v, note = dco.settled_figure(blk, [], 1.0, "x", "words.words")
    assert math.isnan(v) and note == "no rows: words.words is empty"


@pytest.mark.parametrize("part", ["coarse", "fine"])
def test_empty_sweep_fails_its_figures(blk, part):
    """"sweeps": {"fine": []} (or "coarse": []) beside the stored figures of a good sweep: every
    figure read from that list (the fine LSB too for coarse: its top code is placed by the coarse
    rows) fails, noting 'no rows: sweeps.<part> is empty'; the others pass. Fails when the `if not
    rows:` test of blocks/dco/block.py:list_problem is removed (the note lists every code as
    missing, never that the list is empty)."""
    m = measured(blk, sweeps=dict(sweeps(), **{part: []}))
    hit = {"coarse": ["band_low", "band_high", "band_low_lcorner", "band_high_lcorner", "coarse_monotonic",
                      "fine_lsb", "fine_range"], "fine": ["fine_lsb", "fine_range"]}[part]
    for fig, (v, note) in m.items():
        if fig in hit:
            assert not passes(blk, fig, v) and math.isnan(v), (fig, v, note)
            assert f"no rows: sweeps.{part} is empty" in note, (fig, note)
        else:
            assert passes(blk, fig, v), (fig, v, note)


@pytest.mark.parametrize("fig", list(SWEEP_FIGS))
@pytest.mark.parametrize("toward", [math.inf, -math.inf])
def test_stored_figure_one_digit_off_fails_naming_both(blk, fig, toward):
    """The stored figure one float step (the last digit) above or below the value its rows give: the
    row fails naming sweeps.<key> and both values, whichever side passes the limit. Fails when
    blocks/dco/block.py:recomputed returns the recomputed value without comparing the stored one
    (`if not same_number(...)` removed), or when sweep_figure reads the stored value instead of the
    rows' (13.000000000000002 MHz passed)."""
    sw = sweeps()
    key = SWEEP_FIGS[fig]
    good = sw[key]
    sw[key] = math.nextafter(good, toward)
    v, note = measured(blk, sweeps=sw)[fig]
    assert math.isnan(v) and note == f"sweeps.{key} {sw[key]!r} differs from {good!r} recomputed from its rows"


# the figure, the rows (coarse / fine steps) of a just-past and a just-inside case, and the stored key
LIM_CASES = {
    # strictly > 0 MHz: one coarse step of five at -1 kHz fails, +1 kHz passes
    "coarse_monotonic": lambda k, x: sweeps(coarse_steps=[(-1e3 if x > 1 else 1e3) if i == k else s
                                                          for i, s in enumerate(COARSE_STEPS)]),
    # <= 1.5 MHz: one fine step of fifteen at 1.5 MHz times (1 +- 1e-4)
    "fine_lsb": lambda k, x: sweeps(fine_steps=[1.5e6 * x if i == k else s for i, s in enumerate(FINE_STEPS)]),
}
# the steps planted (f(k) - f(k + 1)): first, middle and last of those the short form reads
STEP_AT = {"coarse_monotonic": [0, 2, 4], "fine_lsb": [0, 2, 7]}


@pytest.mark.parametrize("side, ok", SIDES)
@pytest.mark.parametrize("at", [0, 1, 2])
@pytest.mark.parametrize("fig", list(LIM_CASES))
def test_one_step_of_several_past_its_limit_fails_through_the_rows(blk, fig, at, side, ok):
    """One coarse step (of the five from code 0: the first, third or fifth) or fine step (of those
    the short form reads: 0 -> 1, 2 -> 3 or 7 -> 8) just past the figure's limit while the rest
    pass: the row, recomputed from the rows (and stored as the job stores it), fails; just inside
    it passes. Fails when lowest() in blocks/dco/jobs.py:min_step (coarse) or highest() in
    jobs.fine_lsb (fine) change places."""
    sw = LIM_CASES[fig](STEP_AT[fig][at], side)
    assert passes(blk, fig, measured(blk, sweeps=sw)[fig][0]) is ok


@pytest.mark.parametrize("side, ok", [pytest.param(1 - EPS, False, id="just-past"),
                                      pytest.param(1 + EPS, True, id="just-inside")])
def test_fine_range_just_past_and_inside(blk, side, ok):
    """The fine range (21 MHz at code 2) over the coarse step there, set to 1.3 (the minimum) times
    (1 -+ 1e-4) steps: just below fails, just above passes. Fails when blocks/dco/jobs.py:
    fine_range_steps reads the coarse step the other way (f(top + 1) - f(top): a negative range)."""
    lim = blk.spec.figures["fine_range"].limit_min
    steps = list(COARSE_STEPS)
    steps[2] = sum(FINE_STEPS) / (lim * side)
    v, note = measured(blk, sweeps=sweeps(coarse_steps=steps))["fine_range"]
    assert v == pytest.approx(lim * side, rel=1e-12) and passes(blk, "fine_range", v) is ok, note


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("part", ["coarse", "fine"])
def test_nan_frequency_first_or_last_fails_its_figures(blk, part, order):
    """A NaN frequency on the first or the last row of the coarse sweep's codes 0..5 (or of the fine
    sweep: code 15, which no adjacent code reads, the fine LSB passed at 1.4 MHz beside it): the
    smallest coarse step (the fine LSB and the range) is NaN and fails, naming the row. Fails when
    blocks/dco/block.py:sweep_figure drops freq_problem (fine code 15's NaN passed the LSB)."""
    sw = sweeps()
    rows = sw[part] if part == "fine" else sw[part][:6]
    rows[0 if order == 1 else -1]["freq"] = NAN
    m = measured(blk, sweeps=sw)
    for fig in (["coarse_monotonic"] if part == "coarse" else ["fine_lsb", "fine_range"]):
        v, note = m[fig]
        assert math.isnan(v) and not passes(blk, fig, v), (fig, note)
        k = 0 if order == 1 else len(rows) - 1
        assert f"sweeps.{part}[{k}].freq is NaN" in note, (fig, note)


def _fine_at(code):
    def edit(sw):
        for r in sw["fine"]:
            r["coarse"] = code
    return edit


def _swap_columns(sw):
    for r in sw["fine"]:
        r["coarse"], r["fine"] = r["fine"], r["coarse"]


TOP_GARBLES = {   # garble: (edit, what the note says)
    "stored top 3, rows at 2": (lambda sw: sw.update(fine_code_top=3), "sweeps.fine_code_top 3 differs from 2"),
    "stored top missing": (lambda sw: sw.pop("fine_code_top"), "sweeps.fine_code_top missing"),
    "fine rows at code 3": (_fine_at(3), "sweeps.fine holds coarse codes [3], not only the top code 2"),
    "fine columns swapped": (_swap_columns, "sweeps.fine holds coarse codes [0, 1, 3, 4"),
}


@pytest.mark.parametrize("stored, ok", [(True, False), (1.0, True), (1, True), ("1", False)])
def test_stored_top_code_true_is_no_code_1(monkeypatch, stored, ok):
    """Where the coarse rows place the fine sweep at code 1 (the real top at ss 125 C), a stored
    fine_code_top of true (or "1") is no code: top_code refuses it; 1 (or 1.0) is the code. Fails
    when blocks/dco/block.py:top_code drops its bool test (True == 1 in Python)."""
    monkeypatch.setattr(jobs, "top_code", lambda rows: 1)
    sw = {"coarse": [], "fine": [{"coarse": 1, "fine": 0}], "fine_code_top": stored}
    top, why = dco.top_code(sw)
    assert (top == 1 and why == "") if ok else (top is None and "differs from 1" in why), (top, why)


@pytest.mark.parametrize("garble", sorted(TOP_GARBLES))
def test_fine_sweep_at_another_code_fails(blk, garble):
    """The fine sweep's coarse code is the one the coarse rows place (jobs.top_code): a stored top
    code that differs or is missing, fine rows at another code (their steps themselves good), or
    the coarse and fine columns swapped fail the fine LSB and the fine range, naming what differs.
    Fails when blocks/dco/block.py:top_code drops its stored-code test (stored top 3) or its
    other-code test (fine rows at code 3: the LSB passed)."""
    edit, what = TOP_GARBLES[garble]
    sw = sweeps()
    edit(sw)
    m = measured(blk, sweeps=sw)
    for fig in ("fine_lsb", "fine_range"):
        v, note = m[fig]
        assert math.isnan(v) and what in note, (fig, note)
    assert passes(blk, "coarse_monotonic", m["coarse_monotonic"][0])


@pytest.mark.parametrize("fig", list(SWEEP_FIGS))
@pytest.mark.parametrize("bad", [None, "1.4", True, NAN, "missing"], ids=["null", "string", "bool", "nan", "missing"])
def test_stored_figure_garbled_fails_naming_it(blk, fig, bad):
    """A stored figure that is null, a string, a bool, NaN or missing, beside good rows: the row
    fails naming sweeps.<key> (no crash, no pass). Fails when blocks/dco/block.py:recomputed drops
    its comparison (a null coarse_min_step passed as the rows' 13 MHz), or when sweep_figure reads
    the stored value instead of the rows' (null: a TypeError, a crash)."""
    sw = sweeps()
    key = SWEEP_FIGS[fig]
    if bad == "missing":
        sw.pop(key)
    else:
        sw[key] = bad
    v, note = measured(blk, sweeps=sw)[fig]
    assert math.isnan(v) and note.startswith(f"sweeps.{key} "), note


def test_same_number_refuses_a_bool_and_compares_nan():
    """same_number: a bool is no number even where it equals the value (True == 1.0); NaN matches
    only NaN; a string or None never. Fails when the bool test in blocks/dco/block.py:same_number
    is removed."""
    assert not dco.same_number(True, 1.0) and not dco.same_number(False, 0.0)
    assert dco.same_number(1.0, 1.0) and dco.same_number(NAN, NAN)
    assert not dco.same_number(NAN, 1.0) and not dco.same_number(1.0, NAN)
    assert not dco.same_number("1.0", 1.0) and not dco.same_number(None, 1.0)


def test_zero_coarse_step_at_the_top_is_no_range(blk):
    """f(top) = f(top + 1): the fine range would be infinitely many coarse steps (and pass the
    minimum); it fails naming the zero step. Fails when the zero-step test in
    blocks/dco/jobs.py:fine_range_steps is removed (a ZeroDivisionError, not a row)."""
    sw = sweeps()
    sw["coarse"][3]["freq"] = sw["coarse"][2]["freq"]
    v, note = measured(blk, sweeps=sw)["fine_range"]
    assert math.isnan(v) and "zero coarse step at the top code 2" in note, note


@pytest.mark.parametrize("rows, what", [
    ([dict(coarse=2, fine=1, freq=2.6e9), dict(coarse=2, fine=2, freq=2.599e9)], "needs fine code 0"),
    ([dict(coarse=2, fine=0, freq=2.6e9)], "needs fine code 0 and a later code"),
    ([], "no rows: sweeps.fine is empty"),
])
def test_fine_range_steps_without_its_codes_is_an_error(rows, what):
    """fine_range_steps without fine code 0, with only one fine code or no row: a ValueError naming
    what it lacks, never a number. Fails when its code-0 test in blocks/dco/jobs.py is removed (a
    KeyError, or a zero range of one code)."""
    co = [dict(coarse=k, fine=8, freq=2.65e9 - 20e6 * k) for k in range(5)]
    with pytest.raises(ValueError, match=what):
        jobs.fine_range_steps(co, rows, 2)
