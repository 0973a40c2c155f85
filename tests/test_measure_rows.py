"""The DCO's measure holds every row list to what its bench runs (issue 32): the corner words, the
sweeps' codes of their form, the start-up words, the code-stepped deck's segments, the .ac words; the
derived rows (agreement, phase noise) are recomputed and must be the stored ones; each closing
window holds every quantity the benches record; a value is read as a number before abs() or
scaling, and times are >= 0. Hand-made bench results (no simulator) shaped as blocks/dco/jobs.py
writes them (bench_point). Each test's docstring names the mutation of blocks/dco/block.py it was
seen to fail on.

bench_point and settled are for any test that needs a point the DCO's measure passes."""
import copy
import functools
import json
import math

import pytest

from blocks.dco import behav, block as dco, jobs, netlist
from finetank import block, check

NAN = float("nan")
BLK = block.load("dco")
PROBES = list(BLK.sizing()["settle_probes"])
K_B = 1.380649e-23


# ---------------------------------------------------------------- a point as the benches write it
def settled(node_moved=0.0, vdd=1.62, **q):
    """A bench row whose two closing windows hold freq, amp, idd and every probed net (0.9 V, the
    sizing's settle_probes); window B's tail node moved by node_moved V (the tolerance is 2 mV)."""
    q = dict(dict(freq=2.4e9, amp=0.8, idd=2.7e-3), **q)
    w = dict(freq=q["freq"], amp=q["amp"], idd=q["idd"], **{f"node:{n}": 0.9 for n in PROBES})
    b = dict(w, **{"node:tail": 0.9 + node_moved})
    return dict({"vdd": vdd, "coarse": 16, "fine": 8, **q}, windows=dict(a=w, b=b))


def cap_table(corner="ss", temp=125.0, view="schematic") -> dict:
    """The model's table of a point (5 coarse, 4 fine bits, three drive amplitudes)."""
    return behav.CapTable(3.87e-13, [1.32e-14, 2.63e-14, 5.26e-14, 1.05e-13, 2.10e-13],
                          [1.17e-15, 2.34e-15, 4.69e-15, 9.37e-15], corner, temp, view, 0.9,
                          amps=[0.3, 0.9, 1.5], c_base_a=[4.03e-13, 3.87e-13, 4.05e-13],
                          g_base_a=[-3.1e-3, -9.6e-4, -3.6e-4], dg_coarse=[-7e-6, -1.9e-5, -4.1e-5, -8.5e-5, -1.7e-4],
                          dg_fine=[6e-8, 1.1e-7, 2.3e-7, 4.6e-7]).as_dict()


SPIRAL = netlist.spiral_model(BLK.sizing())


def model(p) -> behav.Model:
    """The behavioural model with the point's table (jobs.agree's)."""
    return behav.Model(SPIRAL, behav.CapTable.from_dict(p["model"]["cap_table"]))


COARSE_STEPS = [20e6, 25e6, 15e6, 14e6, 13e6]       # f(k) - f(k + 1) for coarse codes 0 .. 5 (fine 8)
TAIL_STEP = 20e6                                   # f(k) - f(k + 1) for every later code
FINE_STEPS = [1.4e6] * 15                          # f(k) - f(k + 1) for fine codes 0 .. 15 at the top code


def sweeps(coarse_steps=COARSE_STEPS, fine_steps=FINE_STEPS, form="short", vdd=1.62, f0=2.65e9, **stored):
    """A sweeps result as jobs.job_sweeps stores it: the form's coarse codes at fine 8, from f0
    (2.65 GHz) down by coarse_steps (then TAIL_STEP per code: code 31 at 2.043 GHz), the form's fine
    codes at the code nearest 2.6 GHz (jobs.top_code; code 2 here) from its frequency down by
    fine_steps, and the figures jobs.sweep_figures gives for them; `stored` then replaces stored keys."""
    codes, fcodes = jobs.sweep_codes(form)
    steps = list(coarse_steps) + [TAIL_STEP] * (31 - len(coarse_steps))
    f = [f0]
    for x in steps:
        f.append(f[-1] - x)
    co = [settled(coarse=k, fine=8, freq=f[k], vdd=vdd) for k in codes]
    top = jobs.top_code(co)
    g = [f[top]]
    for x in fine_steps:
        g.append(g[-1] - x)
    fi = [settled(coarse=top, fine=k, freq=g[k], vdd=vdd) for k in fcodes]
    return dict(dict(form=form, coarse=co, fine=fi, **jobs.sweep_figures(co, fi, top)), **stored)


def rp_for(pn_dbc, f0, amp, q, F, temp_c) -> float:
    """The R_p at which Leeson (jobs.leeson, 1 MHz) gives pn_dbc at f0, amp and Q."""
    x = 1 + (f0 / (2 * q * 1e6)) ** 2
    return 10 ** (pn_dbc / 10) * amp ** 2 / (4 * F * K_B * (temp_c + 273.15) * x)


def segments(settling=None, vdd=1.62) -> list:
    """The code-stepped deck's segments (jobs.STEP_WORDS, jobs.step_edges), settled, each with its
    settling time (6 ns unless given)."""
    words, edges = jobs.STEP_WORDS, jobs.step_edges(jobs.STEP_WORDS)
    ends = edges[1:] + [edges[-1] + jobs.STEPS_T["hold"]]
    settling = settling or [6e-9] * len(words)
    return [settled(step="power-up" if k == 0 else f"{words[k - 1][0]},{words[k - 1][1]} -> {w[0]},{w[1]}",
                    coarse=w[0], fine=w[1], t0=t0, t1=t1, settling=s, vdd=vdd)
            for k, (w, t0, t1, s) in enumerate(zip(words, edges, ends, settling))]


# the words jobs.job_startup runs (test_block_holds_the_words_the_jobs_run holds block.py's to them)
STARTUP_WORDS = [(0, 0), (31, 15)]


def bench_point(corner="ss", temp=125.0, vdd=1.62, view="schematic", err_pct=None, pn=None, sw=None,
                edit=None) -> dict:
    """A point's result as the benches and derive write it (_bench_point; a fresh copy of the one
    built for the same arguments when there is no sw or edit)."""
    if sw is None and edit is None:
        return copy.deepcopy(_cached_point(corner, temp, vdd, view, tuple(err_pct or ()), tuple(pn or ())))
    return _bench_point(corner, temp, vdd, view, err_pct, pn, sw, edit)


@functools.lru_cache(maxsize=32)
def _cached_point(corner, temp, vdd, view, err_pct: tuple, pn: tuple) -> dict:
    return _bench_point(corner, temp, vdd, view, list(err_pct) or None, list(pn) or None)


def _bench_point(corner="ss", temp=125.0, vdd=1.62, view="schematic", err_pct=None, pn=None, sw=None,
                 edit=None) -> dict:
    """A point's result as the benches and derive write it, every figure passing: the ten corner
    words in the bench's order (jobs: benches/common.py CORNER_WORDS; amplitude 0.7 V, 2.6 mA) whose frequencies are the model's with error err_pct[k] % (0.1 %
    each unless given), the model's table, the sweeps (sw, else sweeps()), both start-up words (t90
    5 ns), the code-stepped deck, and the .ac words with R_p giving pn[k] dBc/Hz (-115 unless given);
    edit(p) then changes the benches' rows before derive computes the agreement and phase noise."""
    p = dict(corner=corner, temp_c=temp, vdd=vdd, view=view, commit="abcd66e", model=dict(cap_table=cap_table(
        corner, temp, view)))
    errs, m = err_pct or [0.1] * len(jobs.c.CORNER_WORDS), model(p)
    p["words"] = dict(words=[settled(coarse=w[0], fine=w[1], amp=0.7, idd=2.6e-3, vdd=vdd,
                                     freq=m.f(*w) / (1 + e / 100)) for w, e in zip(jobs.c.CORNER_WORDS, errs)])
    p["sweeps"] = sw or sweeps(vdd=vdd)
    p["startup"] = dict(rows=[settled(coarse=w[0], fine=w[1], t90=5e-9, amp=0.6, vdd=vdd) for w in STARTUP_WORDS],
                        noise=dict(tol_db=1.0, err_db=0.1, i_n=1.8e-11, gamma=1.5))
    p["steps"] = dict(words=jobs.STEP_WORDS, edges=jobs.step_edges(jobs.STEP_WORDS), lsb=2e6,
                      segments=segments(vdd=vdd))
    if edit:
        edit(p)
    F = BLK.spec.figures["phase_noise"].params["noise_factor"]
    amp, freq = {}, {}
    for r in reversed(p["words"]["words"] + p["sweeps"]["coarse"]):
        amp[(r["coarse"], r["fine"])], freq[(r["coarse"], r["fine"])] = r["amp"], r["freq"]
    acw = jobs.ac_words(p["sweeps"]["form"])
    pns = pn or [-115.0] * len(acw)
    p["ac"] = [dict(coarse=w[0], fine=w[1], f0=2.9e9, q=5.0, rp=rp_for(x, freq[w], amp[w], 5.0, F, temp))
               for w, x in zip(acw, pns)]
    dco.derive(BLK, p)
    return p


def measured(p) -> dict:
    return dco.measure(BLK, p)


def passes(fig, value) -> bool:
    return check.row(BLK.spec, fig, value)["pass"]


# the figures read from each list of a point (the rest must keep passing when one list is garbled)
READ_FROM = {
    "words.words": {"core_current", "amplitude", "agreement_schematic", "phase_noise"},
    "sweeps.coarse": {"band_low", "band_high", "band_low_lcorner", "band_high_lcorner", "coarse_monotonic",
                      "fine_lsb", "fine_range", "phase_noise"},
    "sweeps.fine": {"fine_lsb", "fine_range"},
    "startup.rows": {"startup"},
    "steps.segments": {"freq_settling"},
    "ac": {"phase_noise"},
    "agreement": {"agreement_schematic"},
    "phase_noise": {"phase_noise"},
}
FIGURES = set().union(*READ_FROM.values()) | {"trnoise_sizing"}


def rows_of(p, what) -> list:
    d = p
    for k in what.split("."):
        d = d[k]
    return d


def only_failing(m, figs, what=None) -> None:
    """Every figure of `figs` NaN and failing (its note naming `what`), every other one passing."""
    assert set(m) == FIGURES, set(m) ^ FIGURES
    for fig, (v, note) in m.items():
        if fig in figs:
            assert math.isnan(v) and not passes(fig, v), (fig, v, note)
            assert what is None or what in note, (fig, note)
        else:
            assert passes(fig, v), (fig, v, note)


def test_bench_point_passes():
    """The control: the bench-shaped point passes every figure with a number (so each failure below
    is its edit's), and its derived rows are ten and twenty. Fails when measure in
    blocks/dco/block.py holds words.words to jobs.WORD_ORDER (the deck's run order) instead of the
    corner words' order."""
    p = bench_point()
    assert len(p["agreement"]) == 10 and len(p["phase_noise"]) == 20
    only_failing(measured(p), set())


def test_full_form_point_passes_and_a_short_list_named_full_fails():
    """The form is the sweeps' own: a full-form sweep (32 coarse, 16 fine codes) passes; the short
    form's rows labelled 'full' fail every figure read from them, naming the form and the missing
    codes. Fails when blocks/dco/block.py:form_codes ignores sweeps.form (the short codes held)."""
    only_failing(measured(bench_point(sw=sweeps(form="full"))), set())
    p = bench_point()
    p["sweeps"]["form"] = "full"
    m = measured(p)
    only_failing(m, READ_FROM["sweeps.coarse"], ", full form): missing")
    assert "sweeps.coarse is not the bench's words (18 rows, the bench runs 32, full form): missing 9,8" in \
        m["band_low"][1], m["band_low"]


@pytest.mark.parametrize("form", ["missing", "long", None, True])
def test_sweeps_form_unread_fails_its_figures(form):
    """sweeps.form missing, not a form the job runs, null or a bool: every figure read from the
    sweeps (and the phase noise, whose .ac words the form sets) fails naming sweeps.form. Fails when
    blocks/dco/block.py:sweep_lists gives '' when form_codes cannot read the form."""
    p = bench_point()
    if form == "missing":
        p["sweeps"].pop("form")
    else:
        p["sweeps"]["form"] = form
    only_failing(measured(p), READ_FROM["sweeps.coarse"], "point ss 125 C 1.62 V schematic: sweeps.form")


# ---------------------------------------------------------------- gap 1: a row list that is not the bench's
def _drop(k):
    return lambda rows: rows.pop(k)


def _dup(k):
    return lambda rows: rows.insert(k, copy.deepcopy(rows[k]))


def _swap(i, j):
    def edit(rows):
        rows[i], rows[j] = rows[j], rows[i]
    return edit


def _extra(w):
    def edit(rows):
        rows.append(dict(copy.deepcopy(rows[-1]), coarse=w[0], fine=w[1]))
    return edit


GARBLES = {  # list: [(id, edit, what the note says)]
    "words.words": [("word 3,8 dropped", _drop(5), "missing 3,8"), ("word 0,0 doubled", _dup(0), "duplicated 0,0"),
                    ("word 5,8 added", _extra((5, 8)), "extra 5,8"),
                    ("first and last swapped", _swap(0, 9),
                     "out of order: row 0 is word 15,8 where the bench runs 0,0")],
    "sweeps.coarse": [("code 6 dropped", _drop(6), "missing 6,8"), ("code 31 dropped", _drop(-1), "missing 31,8"),
                      ("code 16 doubled", _dup(10), "duplicated 16,8"), ("code 9 added", _extra((9, 8)), "extra 9,8"),
                      ("codes 27 and 28 swapped", _swap(13, 14), "out of order: row 13 is word 28,8")],
    "sweeps.fine": [("code 8 dropped", _drop(6), "missing 2,8"), ("code 0 doubled", _dup(0), "duplicated 2,0"),
                    ("code 9 added", _extra((2, 9)), "extra 2,9"), ("codes 7 and 8 swapped", _swap(5, 6),
                                                                    "out of order: row 5 is word 2,8")],
    "startup.rows": [("word 31,15 dropped", _drop(1), "missing 31,15"), ("word 0,0 doubled", _dup(0), "duplicated 0,0"),
                     ("words swapped", _swap(0, 1), "out of order: row 0 is word 31,15")],
    "steps.segments": [("segment 6 dropped", _drop(6), "missing 31,8"),
                       ("segment 0 doubled", _dup(0), "duplicated 16,8"),
                       ("segments 3 and 4 swapped", _swap(3, 4),
                        "out of order: row 3 is word 16,8 where the bench runs 15,8")],
    "ac": [("word 31,15 dropped", _drop(-1), "missing 31,15"), ("code 3 doubled", _dup(3), "duplicated 3,8"),
           ("ends swapped", _swap(18, 19), "out of order: row 18 is word 31,15")],
}
CASES = [pytest.param(what, e, note, id=f"{what}: {i}") for what, cases in GARBLES.items() for i, e, note in cases]


@pytest.mark.parametrize("what, edit, note", CASES)
def test_row_list_not_the_benchs_fails_what_is_read_from_it(what, edit, note):
    """A row of a list missing, extra, duplicated or out of order (the derived rows derived again
    from the garbled list, the sweeps' stored figures recomputed to match it): every figure read
    from that list fails, its note naming the point, the list and the word; every other figure
    passes. Fails when blocks/dco/block.py:list_problem returns '' (each list passed: coarse row 6
    dropped passed coarse_monotonic, one segment of eight dropped passed freq_settling)."""
    p = bench_point()
    edit(rows_of(p, what))
    if what.startswith("sweeps"):
        sw = p["sweeps"]
        sw.update(jobs.sweep_figures(sw["coarse"], sw["fine"], sw["fine_code_top"]))
    if what == "words.words":
        p["agreement"] = dco.agreement_rows(BLK, p)
    if what in ("words.words", "ac"):
        p["phase_noise"] = dco.phase_noise_rows(BLK, p)
    m = measured(p)
    only_failing(m, READ_FROM[what], note)
    for fig in READ_FROM[what]:
        assert m[fig][1].startswith("point ss 125 C 1.62 V schematic: ") and f"{what}" in m[fig][1], m[fig]


def test_the_non_monotonic_coarse_row_dropped_fails():
    """The first review's case: coarse code 6 one step above code 5 (-1 MHz: not monotonic) fails
    coarse_monotonic; the same sweep with row 6 dropped and its stored figure recomputed to match
    (15 MHz, a pass by its value) fails too, naming sweeps.coarse and code 6. Fails when
    blocks/dco/block.py:sweep_figure skips held[part] (the dropped row passed at 15 MHz)."""
    p = bench_point(sw=sweeps(coarse_steps=COARSE_STEPS + [-1e6]))
    v, note = measured(p)["coarse_monotonic"]
    assert v == pytest.approx(-1.0) and not passes("coarse_monotonic", v), note
    sw = p["sweeps"]
    sw["coarse"].pop(6)
    sw.update(jobs.sweep_figures(sw["coarse"], sw["fine"], sw["fine_code_top"]))
    assert sw["coarse_min_step"] == 13e6
    v, note = measured(p)["coarse_monotonic"]
    assert math.isnan(v) and ("sweeps.coarse is not the bench's words (17 rows, the bench runs 18, short form): "
                              "missing 6,8") in note, note


def test_the_large_fine_step_dropped_fails():
    """The review's fine case: the step 7 -> 8 at 4.4 MHz fails fine_lsb; fine row 8 dropped and the
    stored LSB recomputed (1.4 MHz, a pass by its value) fails too, naming sweeps.fine. Fails when
    blocks/dco/block.py:sweep_lists leaves out the fine list (out['fine'] = bad only)."""
    p = bench_point(sw=sweeps(fine_steps=[1.4e6] * 7 + [4.4e6] + [1.4e6] * 7))
    v, note = measured(p)["fine_lsb"]
    assert v == pytest.approx(4.4) and not passes("fine_lsb", v), note
    sw = p["sweeps"]
    sw["fine"].pop(6)
    sw.update(jobs.sweep_figures(sw["coarse"], sw["fine"], sw["fine_code_top"]))
    assert sw["fine_lsb"] == pytest.approx(1.4e6)
    v, note = measured(p)["fine_lsb"]
    assert math.isnan(v) and ("sweeps.fine is not the bench's words (7 rows, the bench runs 8, short form at coarse "
                              "code 2): missing 2,8") in note, note


@pytest.mark.parametrize("what", ["agreement", "phase_noise"])
@pytest.mark.parametrize("cut", ["one row", "last dropped", "first doubled", "empty"])
def test_derived_rows_cut_short_fail(what, cut):
    """A stored agreement or phase noise of one row (the worst word's), without its last row, with
    its first doubled, or empty: its figure fails naming the point and the list; the rest pass.
    Fails when blocks/dco/block.py:same_rows returns '' (a one-row agreement passed)."""
    p = bench_point(err_pct=[0.1] * 9 + [0.3], pn=[-115.0] * 19 + [-105.0])
    rows = p[what]
    {"one row": lambda: p.update({what: rows[-1:]}), "last dropped": rows.pop,
     "first doubled": lambda: rows.insert(0, dict(rows[0])), "empty": lambda: p.update({what: []})}[cut]()
    m = measured(p)
    only_failing(m, READ_FROM[what], what)
    assert m[next(iter(READ_FROM[what]))][1].startswith("point ss 125 C 1.62 V schematic: "), m


@pytest.mark.parametrize("k", [0, -1], ids=["first", "last"])
@pytest.mark.parametrize("what, key, change", [
    ("agreement", "err_pct", lambda x: x / 2), ("agreement", "err_pct", lambda x: False),
    ("agreement", "f_model", lambda x: x * (1 + 1e-12)), ("phase_noise", "pn_dbc", lambda x: x - 10.0),
    ("phase_noise", "pn_dbc", lambda x: math.nextafter(x, 0.0)), ("phase_noise", "amp", lambda x: True),
], ids=["err halved", "err false", "f_model 1e-12 off", "pn 10 dB better", "pn one digit off", "amp true"])
def test_derived_row_edited_fails_naming_it(k, what, key, change):
    """A stored derived row's value edited (the worst word's error halved or false, a model
    frequency 1e-12 off, a phase noise 10 dB better or one digit off, an amplitude true), at the
    first or last row: the figure fails naming <list>[k].<key> and both values. Fails when
    blocks/dco/block.py:same_rows drops its same_number comparison (a halved error passed)."""
    p = bench_point()
    k = k if k == 0 else len(p[what]) - 1
    p[what][k][key] = change(p[what][k][key])
    m = measured(p)
    only_failing(m, READ_FROM[what], f"{what}[{k}].{key} ")
    assert "differs from" in m[sorted(READ_FROM[what])[0]][1]


@pytest.mark.parametrize("what", ["agreement", "phase_noise"])
def test_derived_rows_without_their_sources_fail(what):
    """A stored agreement without the model it is recomputed from, a phase noise without its .ac
    rows, or either missing beside its sources: the figure fails naming it. Fails when the source
    test (`if "model" not in p` in blocks/dco/block.py:agreement_figure, `if not all(...)` in
    phase_noise_figure) or the stored-rows test (`if "agreement" not in p`, `if "phase_noise" not in
    p`) is removed: a KeyError, the whole point failing without naming what is missing."""
    src = {"agreement": "model", "phase_noise": "ac"}[what]
    p = bench_point()
    p.pop(src)
    only_failing(measured(p), READ_FROM[what], f"{what} stored without")
    p = bench_point()
    p.pop(what)
    only_failing(measured(p), READ_FROM[what], f"{what} missing")


# ---------------------------------------------------------------- gap 2: a window without a quantity
QUANTITIES = ["freq", "amp", "idd"] + [f"node:{n}" for n in PROBES]


def test_window_quantities_are_the_benches():
    """What each window must hold: freq, amp, idd and a node per settle probe of params.yaml (fifteen
    nets). Fails when blocks/dco/block.py:window_quantities drops the probed nets."""
    assert dco.window_quantities(BLK) == QUANTITIES and len(PROBES) == 15


@pytest.mark.parametrize("q, window", [(q, "both") for q in QUANTITIES] + [
    (q, w) for q in ("freq", "idd", "node:dn4") for w in ("a", "b")])
def test_a_quantity_missing_from_a_window_is_not_settled(q, window):
    """One quantity (each of freq, amp, idd and every probed net) removed from both windows of the
    last corner word, or one of three from window A or B alone: the figures read from the words fail, 'not settled (word 15,8: <q>
    missing from window <A/B>)'. Fails when blocks/dco/block.py:not_settled skips lacking() (both
    windows without the quantity passed)."""
    p = bench_point()
    for w in ("a", "b") if window == "both" else (window,):
        p["words"]["words"][-1]["windows"][w].pop(q)
    label = f"{q.split(':')[0]} {q.split(':')[1]}" if ":" in q else q
    where = "A" if window != "b" else "B"
    only_failing(measured(p), {"core_current", "amplitude", "agreement_schematic", "phase_noise"},
                 f"not settled (word 15,8: {label} missing from window {where})")


@pytest.mark.parametrize("what", ["words.words", "sweeps.coarse", "sweeps.fine", "startup.rows", "steps.segments"])
@pytest.mark.parametrize("k", [0, -1])
def test_windows_stripped_to_freq_are_not_settled(what, k):
    """The review's case: the first or last row of each list with both closing windows stripped to
    {"freq"} (amplitude, current and every probed net gone): every figure read from that list fails
    as not settled, naming the amplitude. Fails when blocks/dco/block.py:not_settled skips
    lacking()."""
    p = bench_point()
    r = rows_of(p, what)[k]
    for w in ("a", "b"):
        r["windows"][w] = {"freq": r["windows"][w]["freq"]}
    m = measured(p)
    for fig in READ_FROM[what]:
        v, note = m[fig]
        assert math.isnan(v) and not passes(fig, v) and "amp missing from window A" in note, (fig, note)
        assert note.startswith("not settled (")


@pytest.mark.ngspice
def test_every_window_of_the_ci_runs_holds_every_quantity():
    """The benches' real windows (build/dco/results/check/*.json of the flow's run; tool tier) hold
    every quantity window_quantities asks: the requirement changes no verdict there. No result file
    fails. Fails when blocks/dco/block.py:WINDOW_QUANTITIES asks a quantity no bench records."""
    need = set(dco.window_quantities(BLK))
    files = sorted((BLK.build / "results" / "check").glob("*.json"))
    assert files, f"no result file in {BLK.build / 'results' / 'check'}: run the flow's sim stage first"
    for f in files:
        for key, p in json.loads(f.read_text())["points"].items():
            for what in ("words.words", "sweeps.coarse", "sweeps.fine", "startup.rows", "steps.segments"):
                for r in rows_of(p, what):
                    for w in ("a", "b"):
                        assert need <= set(r["windows"][w]), (f, key, what, need - set(r["windows"][w]))


# ---------------------------------------------------------------- gap 4: types and ranges before abs and scaling
@pytest.mark.parametrize("bad", [True, False, "0.2", None, "missing"])
def test_trnoise_error_not_a_number_fails_naming_it(bad):
    """startup.noise.err_db true (abs gave 1), false (0), a string, null or missing: the
    trnoise_sizing row fails naming the key; the others pass. Fails when
    blocks/dco/block.py:trnoise_figure reads abs(nz['err_db']) without number()."""
    p = bench_point()
    if bad == "missing":
        p["startup"]["noise"].pop("err_db")
    else:
        p["startup"]["noise"]["err_db"] = bad
    only_failing(measured(p), {"trnoise_sizing"}, "startup.noise.err_db")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("k, ok", [(1 + 1e-4, False), (1 - 1e-4, True)], ids=["just-past", "just-inside"])
def test_trnoise_error_just_past_and_inside(sign, k, ok):
    """|err_db| against its 1 dB limit on both signs: 1.0001 dB fails, 0.9999 dB passes. Fails when
    blocks/dco/block.py:trnoise_figure drops abs() (-1.0001 dB passed)."""
    p = bench_point()
    p["startup"]["noise"]["err_db"] = sign * BLK.spec.figures["trnoise_sizing"].limit_max * k
    v, note = measured(p)["trnoise_sizing"]
    assert v == pytest.approx(abs(p["startup"]["noise"]["err_db"]), rel=1e-15), note
    assert passes("trnoise_sizing", v) is ok, note


@pytest.mark.parametrize("k", [0, 7])
@pytest.mark.parametrize("bad, what", [(False, "expected a number, got False"), (True, "expected a number"),
                                       ("6e-9", "expected a number"), (None, "expected a number"),
                                       (-1e-9, "-1e-09 is below 0"), (-1e-18, "is below 0")],
                         ids=["false", "true", "string", "null", "-1 ns", "-1e-18 s"])
def test_settling_time_not_a_time_fails_naming_it(k, bad, what):
    """A segment's settling time false (Python's max gave 0.0 ns), true, a string, null or negative
    (-1 ns, -1e-18 s), first or last of eight: freq_settling fails naming steps.segments[k].settling.
    Fails when blocks/dco/block.py:_settling reads sg['settling'] without number() (false and -1 ns
    passed)."""
    p = bench_point()
    p["steps"]["segments"][k]["settling"] = bad
    only_failing(measured(p), {"freq_settling"}, f"steps.segments[{k}].settling")
    assert what in measured(p)["freq_settling"][1]


def test_settling_time_zero_passes():
    """A segment that never left the band settles in 0 ns: a time, and the row passes at the slowest
    other segment (6 ns). Fails when blocks/dco/block.py:_settling holds settling strictly above 0."""
    p = bench_point()
    p["steps"]["segments"][3]["settling"] = 0.0
    v, note = measured(p)["freq_settling"]
    assert v == pytest.approx(6.0) and passes("freq_settling", v), note


@pytest.mark.parametrize("k", [0, 1])
@pytest.mark.parametrize("key, bad, what", [("t90", -3e-9, "t90: -3e-09 is below 0"), ("t90", -1e-18, "is below 0"),
                                            ("t90", True, "expected a number"), ("t90", "5e-9", "expected a number"),
                                            ("amp", True, "expected a number"), ("amp", "0.6", "expected a number")],
                         ids=["t90 -3 ns", "t90 -1e-18 s", "t90 true", "t90 string", "amp true", "amp string"])
def test_startup_value_not_a_number_or_negative_fails_naming_it(k, key, bad, what):
    """A start-up word's t90 negative (-3 ns, -1e-18 s), true or a string, or its amplitude true
    (read as 1 V: started) or a string, at either word: the start-up row fails naming
    startup.rows[k].<key>. Fails when blocks/dco/block.py:_startup reads r['amp'] / r['t90']
    without number()."""
    p = bench_point()
    p["startup"]["rows"][k][key] = bad
    v, note = measured(p)["startup"]
    assert math.isnan(v) and not passes("startup", v) and f"startup.rows[{k}].{key}" in note and what in note, note


def test_startup_t90_zero_is_a_time():
    """t90 = 0 at one word (the amplitude at 90 % from the first cycle) is a time: the row is the
    other word's 5 ns and passes. Fails when blocks/dco/block.py:_startup holds t90 strictly above 0."""
    p = bench_point()
    p["startup"]["rows"][0]["t90"] = 0.0
    v, note = measured(p)["startup"]
    assert v == pytest.approx(5.0) and passes("startup", v), note


@pytest.mark.parametrize("key", ["width_um", "height_um"])
@pytest.mark.parametrize("bad, err, what", [(0, ValueError, "0 um is no side"),
                                            (-5.0, ValueError, "-5.0 um is no side"),
                                            (-1e-12, ValueError, "is no side"), (True, TypeError, "expected a number"),
                                            ("296.81", TypeError, "expected a number"),
                                            (None, TypeError, "expected a number")],
                         ids=["0", "-5", "-1e-12", "true", "string", "null"])
def test_tile_side_not_a_side_is_an_error_naming_it(key, bad, err, what):
    """A tile side of 0, -5 um, -1e-12 um (tile_area passed as the other side), true, a string or
    null: an error naming the key, which the spec check turns into the failing row. Fails when
    blocks/dco/block.py:layout_rows reads the sides without tile_side()."""
    s = {"width_um": 296.81, "height_um": 274.84, key: bad}
    with pytest.raises(err, match=f"^{key}: .*{what}"):
        BLK.hook("layout_rows")(BLK, s)


def test_tile_side_just_above_zero_is_a_side():
    """The smallest side, 1e-12 um, is a side: the row is the larger side. Fails when
    blocks/dco/block.py:tile_side refuses a side below 1 um (a check of its own, not the kind's)."""
    v, note = BLK.hook("layout_rows")(BLK, {"width_um": 1e-12, "height_um": 274.84})["tile_area"]
    assert v == 274.84 and passes("tile_area", v), note


# a clean summary as the layout flow writes it (finetank/check.py read_summary's keys)
SUMMARY = {"block": "dco", "cell": "dco", "drc_magic": 0, "drc_magic_rules": {}, "drc_klayout": 0,
           "drc_klayout_rules": {}, "drc_errors": {}, "lvs_report": "/x/build/dco/layout/lvs.out",
           "lvs_pass": True, "lvs_detail": "Circuits match uniquely.", "lvs_kind": "match",
           "checks": {"guard_ring": True, "shield": True}, "check_counts": {"guard_ring": 0, "shield": 0},
           "width_um": 296.81, "height_um": 274.84, "area_um2": 81575.3, "commit": "abc1234", "errors": {},
           "rc_error": None}


@pytest.mark.parametrize("side", [0, -5.0, True])
def test_tile_side_not_a_side_fails_the_spec_checks_row(tmp_path, monkeypatch, side):
    """Through the spec check (finetank/check.py layout_rows): a width of 0, -5 um or true fails the
    tile_area row naming width_um; the clean summary passes it. Fails when
    blocks/dco/block.py:layout_rows reads the sides without tile_side() (0 and -5 passed)."""
    monkeypatch.setattr(type(BLK), "build", property(lambda self: tmp_path / self.name))
    f = tmp_path / BLK.name / "layout" / "summary.json"
    f.parent.mkdir(parents=True)

    def tile_row(s):
        f.write_text(json.dumps(s))
        return next(r for r in check.layout_rows(BLK) if r["figure"] == "tile_area")
    assert tile_row(SUMMARY)["pass"]
    r = tile_row(dict(SUMMARY, width_um=side))
    assert not r["pass"] and "width_um" in r["note"], r


# ---------------------------------------------------------------- the benches' words, as block.py holds them
def test_block_holds_the_words_the_jobs_run(monkeypatch):
    """CORNER_WORDS, STARTUP_WORDS and STEP_WORDS of blocks/dco/block.py are the words the jobs run:
    job_startup's tran.run words (captured), job_words' rows in the corner words' order, the
    code-stepped deck's STEP_WORDS. Fails when STARTUP_WORDS in blocks/dco/block.py is reversed."""
    seen = {}
    monkeypatch.setattr(jobs, "noise_at", lambda pt, s: dict(trnoise_rms=1e-6, trnoise_nt=1e-12))
    monkeypatch.setattr(jobs.tran, "run", lambda pt, words, s, **kw: seen.setdefault("words", list(words)) and [])
    jobs.job_startup(None, {})
    assert seen["words"] == dco.STARTUP_WORDS
    monkeypatch.setattr(jobs, "stepped",
                        lambda pt, s, words, tag, dut=None: [dict(coarse=w[0], fine=w[1]) for w in words])
    assert [(r["coarse"], r["fine"]) for r in jobs.job_words(None, {})["words"]] == dco.CORNER_WORDS
    assert dco.STEP_WORDS == [tuple(w) for w in jobs.STEP_WORDS]


PN_INPUTS = [(where, k, key, bad, what) for where, k in (("words.words", 0), ("words.words", 9), ("sweeps.coarse", 5))
             for key, bad, what in (("amp", 0.0, "0.0 is not above 0"), ("amp", math.inf, "inf is not a finite"),
                                    ("freq", -2.4e9, "is not above 0"))] + [
    ("sweeps.coarse", 5, "amp", True, "expected a number"), ("sweeps.coarse", 5, "amp", "0.7", "expected a number")] + [
    ("ac", k, key, bad, what) for k in (0, len(jobs.ac_words("short")) - 1) for key in ("rp", "q")
    for bad, what in ((0.0, "0.0 is not above 0"), (-300.0, "is not above 0"), ("617", "expected a number"),
                      (None, "expected a number"))]


@pytest.mark.parametrize("where, k, key, bad, what", PN_INPUTS)
def test_phase_noise_inputs_read_first(where, k, key, bad, what):
    """The amplitude or frequency jobs.phase_noise takes at an .ac word (a corner word, first or
    last, or coarse code 5, which only the sweep reads) 0, infinite or negative, or at code 5 true or
    a string (a corner word's is read by the amplitude row first: a TypeError for the point): the
    phase noise fails naming <list>[k].<key> (amplitude 0 was a ZeroDivisionError in jobs.leeson, which
    the spec check does not catch: a crash; infinity a math domain error failing the whole point);
    the .ac R_p or Q of the first or last .ac word 0, negative, a string or null: the phase noise
    fails naming ac[k].<key> (0 was a ZeroDivisionError in jobs.leeson). Fails when
    blocks/dco/block.py:ac_problem does not call pn_inputs, and when it drops its R_p / Q test."""
    p = bench_point()
    rows_of(p, where)[k][key] = bad
    v, note = measured(p)["phase_noise"]
    assert math.isnan(v) and f"point ss 125 C 1.62 V schematic: {where}[{k}].{key}: " in note and what in note, note
