"""The DCO block's hooks for the shared flow (finetank.block): netlist, layout generator, extraction,
benches (JOBS), how a point's bench results become the spec's figures (measure), Monte Carlo rows,
datasheet sections and extra CI stages."""
from __future__ import annotations

import functools
import json
import math
from collections import Counter
from pathlib import Path

from finetank import characterise, settle
from finetank.devices import spiral
from finetank.layout import checks as lchecks
from finetank.layout.flow import Drawn
from . import jobs, mc as montecarlo, netlist

RC_VIEW = True          # the layout flow also extracts the resistance view (R + C, the signed-off view)
CELL = "dco"

JOBS = {"words": jobs.job_words, "model": jobs.job_model, "sweeps": jobs.job_sweeps,
        "startup": jobs.job_startup, "steps": jobs.job_steps, "ac": jobs.job_ac, "pushing": jobs.job_pushing}
# what each bench runs (the CI budget, finetank.budget)
COST = jobs.COST
# the coarse-sweep deck holds every corner word (one code-stepped transient)
PROVIDES = {"sweeps": ["words"]}
# benches no figure holds, run at the first check point in the schematic view (datasheet data)
INFO_JOBS = ["pushing"]
# longest first, so that no CPU idles behind a long job at the end of a run
JOB_ORDER = ["sweeps", "steps", "pushing", "words", "startup", "model", "ac"]


# ---------------------------------------------------------------- netlist, layout, extraction
def render(blk, sizing: dict, view: str = "sim") -> str:
    """The block's netlist: view 'sim' (spiral as its lumped model) or 'lvs' (as the layout draws it)."""
    return netlist.render_dut(sizing, view)


def layout(blk, sizing: dict, workdir: Path, rc_view: bool = False, guard_ring: bool = True,
           shield: bool = True) -> Drawn:
    """The whole tile; returns the drawing with the netlist it draws (LVS reference)."""
    from . import layout as lay
    cv = lay.draw(sizing, workdir, guard_ring=guard_ring, shield=shield, spiral_ports_only=rc_view)
    return Drawn(cv, lay.ref_netlist(sizing), CELL)


def layout_checks(blk, gds: Path, notes: dict) -> dict:
    """What R-C extraction cannot see: the guard ring and the ground shield under the spiral."""
    sp = blk.spec.figures["shield"].params
    return {"guard_ring": lchecks.guard_ring_check(gds, CELL),
            "shield": lchecks.shield_check(gds, CELL, notes.get("spiral"), sp["fill_min_pct"] / 100,
                                           sp["side_min_pct"] / 100, sp["side_band_pct"] / 100)}


def extract(blk, sizing: dict, layout_dir: Path, out: Path, rc: bool = True) -> dict:
    from . import pex
    s = pex.build(sizing, layout_dir, out, rc=rc)
    print(pex.report(s))
    return s


# ---------------------------------------------------------------- figures from bench results
# max and min that propagate NaN (a dead oscillator must not be hidden by Python's max ordering)
_max, _min = jobs.highest, jobs.lowest
# the words each bench runs, in its order (blocks/dco/jobs.py): the corner-word bench (and the coarse
# deck that provides it), the start-up bench (jobs.STARTUP_WORDS, job_startup's) and the code-stepped deck
CORNER_WORDS = list(jobs.c.CORNER_WORDS)
STARTUP_WORDS = [tuple(w) for w in jobs.STARTUP_WORDS]
STEP_WORDS = [tuple(w) for w in jobs.STEP_WORDS]
# what every closing window of a transient bench holds beside its probed nets ('node:<net>', the
# sizing's settle_probes: blocks/dco/benches/common.py columns, finetank/settle.py window)
WINDOW_QUANTITIES = ("freq", "amp", "idd")


class Unread(ValueError):
    """A value a row reads that is no number, or a time or size out of its range (its place named):
    the row fails (NaN) with that note."""


def number(d: dict, key: str, where: str, least: float | None = None, strict: bool = False) -> float:
    """d[key] as a float, read before any abs() or scaling: a number (a bool, a string or None is
    none); below `least` (or at it, when strict) an Unread naming `where`.key. NaN passes (its
    caller judges it: a time never read, a dead run)."""
    if key not in d:
        raise Unread(f"{where}.{key} missing")
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise Unread(f"{where}.{key}: expected a number, got {v!r:.60}")
    if least is not None and (v < least or (strict and v == least)):
        raise Unread(f"{where}.{key}: {v!r} is {'not above' if strict else 'below'} {least:g}")
    return float(v)


def unread_row(fn) -> tuple:
    """fn()'s (value, note), or (NaN, why) when a value it reads is Unread."""
    try:
        return fn()
    except Unread as e:
        return float("nan"), str(e)


def rails(blk, vdd: float) -> tuple:
    """(lo, hi) V that a probed net's mean must lie within: 0 .. VDD widened by conditions.settle.rails."""
    m = blk.spec.settle_tolerances(["rails"])["rails"].si
    return (-m, vdd + m)


def window_quantities(blk) -> list:
    """What each closing window of a transient bench records: freq, amp, idd and 'node:<net>' for
    every net of the sizing's settle_probes (the benches probe them all, in every view); read
    again whenever the sizing's file changes."""
    st = blk.sizing_path().stat()
    return list(_window_quantities(blk, st.st_mtime_ns, st.st_size))


@functools.lru_cache(maxsize=8)
def _window_quantities(blk, mtime_ns: int, size: int) -> tuple:
    """window_quantities of the sizing file as it is at (mtime_ns, size)."""
    return WINDOW_QUANTITIES + tuple(f"node:{n}" for n in blk.sizing()["settle_probes"])


def lacking(r: dict, need: list) -> str:
    """The first quantity of `need` that a row's closing window A or B lacks ('' when both hold
    all, or when a window is no mapping: settle.judge names that)."""
    for name in ("a", "b"):
        w = r["windows"][name]
        if isinstance(w, dict):
            miss = [q for q in need if q not in w]
            if miss:
                return f"{settle.label(miss[0])} missing from window {name.upper()}"
    return ""


def not_settled(blk, rows: list, label, what: str = "the rows") -> str:
    """'' when every row's closing windows prove it settled (the spec's conditions.settle), else
    the note of the first that did not: 'not settled (<label>: what moved, by how much)', or
    'not settled (<label>: <quantity> missing from window A)' when a window lacks freq, amp, idd or
    a probed net (window_quantities). No row proves nothing: 'no rows: <what> is empty' (what: the
    row list's place, 'sweeps.fine')."""
    if not rows:
        return f"no rows: {what} is empty"
    need = window_quantities(blk)
    for r in rows:
        miss = lacking(r, need)
        if miss:
            return f"not settled ({label(r)}: {miss})"
        a, b = r["windows"]["a"], r["windows"]["b"]
        v = settle.judge(a, b, blk.spec.settle_tolerances(sorted({settle.kind(q) for q in b})), rails(blk, r["vdd"]))
        if not v.ok:
            return f"not settled ({label(r)}: {v.detail})"
    return ""


def _word(r) -> str:
    return f"word {r['coarse']},{r['fine']}"


def _words(ws) -> str:
    return " ".join(f"{w[0]},{w[1]}" for w in ws)


def point_label(p: dict) -> str:
    """'point <corner> <temp> C <vdd> V <view>' of a point's result."""
    return f"point {p['corner']} {p['temp_c']:g} C {p['vdd']:g} V {p['view']}"


def list_problem(rows: list, want: list, what: str, at: str, form: str = "") -> str:
    """'' when the rows are the bench's words `want` ((coarse, fine) each), in its order; else why,
    naming the point (at), the list (what) and the bench's form: no row, a word missing, extra or
    duplicated, or the first row out of order."""
    if not rows:
        return f"{at}: no rows: {what} is empty"
    got = [(r["coarse"], r["fine"]) for r in rows]
    if got == want:
        return ""
    g, w = Counter(got), Counter(want)
    over = sorted((g - w).elements())
    parts = [f"{kind} {_words(ws)}" for kind, ws in (
        ("missing", sorted((w - g).elements())), ("extra", [x for x in over if x not in w]),
        ("duplicated", [x for x in over if x in w])) if ws]
    if not parts:
        k = next(i for i, (x, y) in enumerate(zip(got, want)) if x != y)
        parts = [f"out of order: row {k} is word {_words([got[k]])} where the bench runs {_words([want[k]])}"]
    runs = f"the bench runs {len(want)}{', ' + form if form else ''}"
    return f"{at}: {what} is not the bench's words ({len(got)} rows, {runs}): {'; '.join(parts)}"


def settled_figure(blk, rows: list, value: float, note: str, what: str, label=_word, held: str = "") -> tuple:
    """(value, note) when the rows it is read from (`what`: their place) are the bench's (held: ''
    or why not, list_problem) and settled, else (NaN, why, 'not settled (...)' or 'no rows: ...')."""
    bad = held or not_settled(blk, rows, label, what)
    return (float("nan"), bad) if bad else (value, note)


def startup_ns(blk, rows: list) -> tuple:
    """(worst t90 in ns, note) over the start-up words, t90 read against each word's settled
    amplitude; a word whose settled amplitude is below the spec's started_v never started: its time
    is undefined (NaN), so the row fails; so does a run that did not settle. An amplitude or t90
    that is no number, or a negative t90: the row fails naming it."""
    v0 = blk.spec.figures["startup"].params["started_v"]
    if not rows:
        return float("nan"), "no start-up rows: the bench returned no word"
    return unread_row(lambda: _startup(blk, rows, v0))


def _startup(blk, rows: list, v0: float) -> tuple:
    """startup_ns on rows whose amplitudes and times are read first (number)."""
    amp = [number(r, "amp", f"startup.rows[{k}]") for k, r in enumerate(rows)]
    nan = [k for k, a in enumerate(amp) if math.isnan(a)]
    if nan:                          # a settled amplitude not read: unread, never "did not start"
        r = rows[nan[0]]
        return float("nan"), f"amplitude unread: word {r['coarse']},{r['fine']} has a NaN settled amplitude"
    dead = [k for k, a in enumerate(amp) if not a >= v0]
    if dead:
        r = rows[dead[0]]
        return float("nan"), f"no start-up: word {r['coarse']},{r['fine']} ends at {amp[dead[0]]:.3g} V (< {v0:g} V)"
    t90 = [number(r, "t90", f"startup.rows[{k}]", least=0.0) for k, r in enumerate(rows)]
    unread = [k for k, t in enumerate(t90) if math.isnan(t)]
    if unread:
        r = rows[unread[0]]
        return float("nan"), (f"t90 unread: word {r['coarse']},{r['fine']} has no cycle "
                              f"at 90 % of its settled amplitude {amp[unread[0]]:.3g} V")
    return settled_figure(blk, rows, _max(t90) * 1e9,
                          "supply ramp + fixed-seed noise, 90 % of the settled amplitude", "startup.rows")


def freq_settling_ns(blk, st: dict) -> tuple:
    """(worst settling time in ns, note) over the code-stepped deck's segments: each segment's end
    must prove it settled; a segment whose frequency never stayed inside the band has no time; a
    settling time that is no number or negative fails the row naming it."""
    segs = st["segments"]
    if not segs:
        return float("nan"), "no segments: the code-stepped deck returned none"
    label = lambda sg: f"segment {sg['step']}, {sg['t1'] * 1e9:g} ns"   # noqa: E731
    bad = not_settled(blk, segs, label, "steps.segments")
    if bad:
        return float("nan"), bad
    return unread_row(lambda: _settling(segs, st))


def _settling(segs: list, st: dict) -> tuple:
    """freq_settling_ns on settled segments, each settling time read first (number, >= 0)."""
    t = [number(sg, "settling", f"steps.segments[{k}]", least=0.0) for k, sg in enumerate(segs)]
    never = [k for k, x in enumerate(t) if math.isnan(x)]
    if never:
        return float("nan"), f"{segs[never[0]]['step']}: never within +-{st['lsb'] / 1e6:.3g} MHz"
    k = max(range(len(t)), key=lambda i: t[i])
    return t[k] * 1e9, f"worst {segs[k]['step']}; band +-{st['lsb'] / 1e6:.3g} MHz"


def band_lcorner(blk, f_low: float, f_high: float) -> dict:
    """The band ends with the spiral at L (1 -+ u), u from the model's error against the measured
    spirals (f scales as 1/sqrt(L)): the low end at L (1 - u), the high end at L (1 + u)."""
    out = {}
    for fig, f, sign in (("band_low_lcorner", f_low, -1), ("band_high_lcorner", f_high, +1)):
        u = spiral.l_uncertainty(blk.spec.figures[fig].params["l_percentile"])
        out[fig] = (f / math.sqrt(1 + sign * u), f"L {'+' if sign > 0 else '-'} {100 * u:.2f} %")
    return out


def agreement_rows(blk, p: dict) -> list:
    """The model against the transistors on the corner words (jobs.agree), the table named by its
    point and held to it."""
    return jobs.agree(p["words"]["words"], p["model"]["cap_table"], blk.sizing(), f"{point_label(p)}: model.cap_table",
                      at=(p["corner"], p["temp_c"], p["view"]))


def phase_noise_rows(blk, p: dict) -> list:
    """Leeson at each .ac word (jobs.phase_noise), with the amplitude and frequency simulated there."""
    F = blk.spec.figures["phase_noise"].params["noise_factor"]
    return jobs.phase_noise(p["ac"], p["words"]["words"] + p["sweeps"]["coarse"], F, p["temp_c"])


def derive(blk, p: dict) -> None:
    """The model against the transistors on the corner words; phase noise (Leeson) at each .ac
    word, with the amplitude and frequency simulated there."""
    if "model" in p and "words" in p:
        p["agreement"] = agreement_rows(blk, p)
    if "ac" in p and "words" in p and "sweeps" in p:
        p["phase_noise"] = phase_noise_rows(blk, p)


def same_number(stored, value: float) -> bool:
    """The stored figure is the recomputed one to the last digit (a number, not a bool; NaN only
    beside NaN)."""
    if isinstance(stored, bool) or not isinstance(stored, (int, float)):
        return False
    return stored == value or (math.isnan(stored) and math.isnan(value))


def same_rows(stored, again: list, what: str, at: str, src: str) -> str:
    """'' when the stored derived rows (`what`: 'agreement') are those recomputed from `src`, word by
    word (list_problem) and key by key to the last digit (same_number), else the first difference,
    naming the point, the row and the key. Stored rows that are not a list of mappings: TypeError."""
    if not isinstance(stored, list) or not all(isinstance(r, dict) for r in stored):
        raise TypeError(f"{at}: {what}: expected a list of rows (mappings), got {stored!r:.60}")
    held = list_problem(stored, [(r["coarse"], r["fine"]) for r in again], what, at)
    if held:
        return f"{held} (recomputed from {src})"
    for k, (s, a) in enumerate(zip(stored, again)):
        for key in sorted(set(s) | set(a)):
            if key not in s:
                return f"{at}: {what}[{k}].{key} missing (recomputed {a[key]!r} from {src})"
            if key not in a:
                return f"{at}: {what}[{k}].{key}: not a key of the rows recomputed from {src}"
            if not same_number(s[key], a[key]):
                return f"{at}: {what}[{k}].{key} {s[key]!r} differs from {a[key]!r} recomputed from {src}"
    return ""


def recomputed(sw: dict, key: str, fn) -> tuple:
    """(value, '') of the sweeps' figure `key` recomputed from its rows by fn(), else (NaN, why):
    the rows cannot give it (fn's ValueError), the stored sweeps.<key> is missing, or it differs
    from the recomputed value (both named)."""
    try:
        v = fn()
    except ValueError as e:
        return float("nan"), f"sweeps.{key} not recomputed from its rows: {e}"
    if math.isnan(v):
        return v, f"sweeps.{key} recomputed from its rows is NaN (a NaN frequency, or no two adjacent codes)"
    if key not in sw:
        return float("nan"), f"sweeps.{key} missing (recomputed {v!r} from its rows)"
    if not same_number(sw[key], v):
        return float("nan"), f"sweeps.{key} {sw[key]!r} differs from {v!r} recomputed from its rows"
    return v, ""


def top_code(sw: dict) -> tuple:
    """(the fine sweep's coarse code, '') as the job chose it (jobs.top_code of the coarse rows),
    else (None, why): the coarse rows cannot place it (a frequency NaN, no number or missing, or
    the codes around it not read), the stored fine_code_top differs, or a fine row is at another
    coarse code."""
    try:
        top = jobs.top_code(sw["coarse"])
    except (ValueError, TypeError) as e:
        return None, f"sweeps.fine_code_top not recomputed from its rows: {e}"
    except KeyError as e:
        return None, f"sweeps.fine_code_top not recomputed from its rows: a coarse row lacks {e}"
    if "fine_code_top" not in sw:
        return None, f"sweeps.fine_code_top missing (recomputed {top} from its rows)"
    stored = sw["fine_code_top"]
    if isinstance(stored, bool) or stored != top:
        return None, f"sweeps.fine_code_top {stored!r} differs from {top} recomputed from its rows"
    other = sorted({r["coarse"] for r in sw["fine"]} - {top})
    if other:
        return None, f"sweeps.fine holds coarse codes {other}, not only the top code {top}"
    return top, ""


def form_codes(sw: dict, at: str) -> tuple:
    """((coarse codes, fine codes) of the sweeps' form (jobs.sweep_codes), '') or (None, why): the
    stored sweeps.form missing or not a form the job runs."""
    if "form" not in sw:
        return None, f"{at}: sweeps.form missing (the codes the sweeps ran are not known)"
    try:
        return jobs.sweep_codes(sw["form"]), ""
    except ValueError as e:
        return None, f"{at}: sweeps.form: {e}"


def sweep_lists(sw: dict, at: str) -> dict:
    """Why each sweep list is not the bench's ('' when it is; list_problem): 'coarse' the form's
    coarse codes at fine 8, 'fine' the form's fine codes at the top code (jobs.job_sweeps)."""
    codes, why = form_codes(sw, at)
    if why:
        return {"coarse": why, "fine": why}
    out = {"coarse": list_problem(sw["coarse"], [(k, 8) for k in codes[0]], "sweeps.coarse", at, f"{sw['form']} form")}
    top, bad = top_code(sw)
    out["fine"] = bad or list_problem(sw["fine"], [(top, k) for k in codes[1]], "sweeps.fine", at,
                                      f"{sw['form']} form at coarse code {top}")
    return out


def unread_freq(rows: list, part: str) -> str:
    """'' when every row's frequency is a number (NaN passes: the figure read from it is NaN), else
    the first that is none or missing, named (sweeps.<part>[k].freq)."""
    try:
        for k, r in enumerate(rows):
            number(r, "freq", f"sweeps.{part}[{k}]")
    except Unread as e:
        return str(e)
    return ""


def freq_problem(rows: list, part: str) -> str:
    """'' when every row's frequency is a number, else the first that is none or NaN (a row no
    adjacent code reads, fine code 15 of the short form, would not reach the figure otherwise)."""
    why = unread_freq(rows, part)
    if why:
        return why
    bad = [k for k, r in enumerate(rows) if math.isnan(r["freq"])]
    return f"sweeps.{part}[{bad[0]}].freq is NaN (word {rows[bad[0]]['coarse']},{rows[bad[0]]['fine']})" if bad else ""


def sweep_figure(blk, sw: dict, parts: list, key: str, fn, unit: float, note: str, unread: str,
                 held: dict) -> tuple:
    """(value, note) of a sweeps figure: each row list of `parts` ('coarse', 'fine') must be the
    bench's (held: part -> '' or why, sweep_lists) and hold rows that settled, each with a frequency
    (freq_problem), then unread ('' or why the rows cannot give the figure, top_code) fails it, else
    the figure is recomputed from the rows (recomputed), in `unit`s (1e6: MHz)."""
    for part in parts:
        bad = held[part] or not_settled(blk, sw[part], _word, f"sweeps.{part}") or freq_problem(sw[part], part)
        if bad:
            return float("nan"), bad
    if unread:
        return float("nan"), unread
    v, why = recomputed(sw, key, fn)
    return (float("nan"), why) if why else (v / unit, note)


def sweeps_figures(blk, sw: dict, at: str) -> dict:
    """The sweeps' figures: band ends (and at the inductor's corners) from the coarse rows; the
    smallest coarse step, the fine LSB and the fine range recomputed from the rows (jobs), each
    failing when its stored value differs, its rows are not the bench's codes (at: the point), are
    empty, did not settle or hold a frequency that is no number (named: the other figures keep
    theirs)."""
    out, co = {}, sw["coarse"]
    held = sweep_lists(sw, at)
    ends = held["coarse"] or unread_freq(co, "coarse")
    f = [math.nan] if ends else [w["freq"] for w in co]
    f_lo, f_hi = _min(f) / 1e9, _max(f) / 1e9
    out["band_low"] = settled_figure(blk, co, f_lo, "coarse 31, fine 8", "sweeps.coarse", held=ends)
    out["band_high"] = settled_figure(blk, co, f_hi, "coarse 0, fine 8", "sweeps.coarse", held=ends)
    for fig, (v, note) in band_lcorner(blk, f_lo, f_hi).items():
        out[fig] = settled_figure(blk, co, v, note, "sweeps.coarse", held=ends)
    out["coarse_monotonic"] = sweep_figure(blk, sw, ["coarse"], "coarse_min_step",
                                           lambda: jobs.min_step(co, "coarse"), 1e6, "smallest coarse step", "", held)
    top, why = top_code(sw)
    for fig, key, parts, fn, unit in (
            ("fine_lsb", "fine_lsb", ["coarse", "fine"], lambda: jobs.fine_lsb(sw["fine"]), 1e6),
            ("fine_range", "fine_range_steps", ["coarse", "fine"],
             lambda: jobs.fine_range_steps(co, sw["fine"], top), 1.0)):
        out[fig] = sweep_figure(blk, sw, parts, key, fn, unit, f"coarse code {top}", why, held)
    return out


def agreement_figure(blk, p: dict, at: str) -> tuple:
    """(worst |model / transistor - 1| in %, note) over the corner words: the words the bench's
    (CORNER_WORDS) and settled, the stored agreement the one recomputed from the words and the
    model's table (a row cut, added or edited fails, named); a table that cannot be read fails
    naming it."""
    words = p["words"]["words"]
    if "model" not in p:
        return float("nan"), f"{at}: agreement stored without model.cap_table to recompute it from"
    if "agreement" not in p:
        return float("nan"), f"{at}: agreement missing (derive computes it from words and model)"
    held = list_problem(words, CORNER_WORDS, "words.words", at)
    if held:
        return float("nan"), held
    try:
        again = agreement_rows(blk, p)
    except ValueError as e:
        return float("nan"), f"agreement not recomputed: {e}"
    bad = same_rows(p["agreement"], again, "agreement", at, "words.words and model.cap_table")
    return settled_figure(blk, words, _max(abs(r["err_pct"]) for r in again), "worst corner word", "words.words",
                          held=bad)


def ac_problem(p: dict, at: str) -> str:
    """'' when the .ac rows are the form's words (jobs.ac_words of sweeps.form) with R_p and Q
    numbers above 0, and the amplitude and frequency at each are readable (pn_inputs), else why
    (the point, the list and the row named). The corner words and coarse rows must be the benches'
    first (phase_noise_figure)."""
    _, why = form_codes(p["sweeps"], at)
    if why:
        return why
    want = [tuple(w) for w in jobs.ac_words(p["sweeps"]["form"])]
    held = list_problem(p["ac"], want, "ac", at, f"{p['sweeps']['form']} form")
    if held:
        return held
    try:
        for k, a in enumerate(p["ac"]):
            for key in ("rp", "q"):
                number(a, key, f"{at}: ac[{k}]", least=0.0, strict=True)
        pn_inputs(p, at)
    except Unread as e:
        return str(e)
    return ""


def pn_inputs(p: dict, at: str) -> None:
    """The amplitude and frequency jobs.phase_noise takes at each .ac word (the corner word's, else
    the coarse row's) must be numbers above 0 and not infinite (NaN passes: the figure is NaN);
    else an Unread naming the row and the key."""
    rows = [(f"words.words[{k}]", r) for k, r in enumerate(p["words"]["words"])]
    rows += [(f"sweeps.coarse[{k}]", r) for k, r in enumerate(p["sweeps"]["coarse"])]
    at_word = {}
    for where, r in reversed(rows):
        at_word[(r["coarse"], r["fine"])] = (where, r)
    for a in p["ac"]:
        where, r = at_word[(a["coarse"], a["fine"])]
        for key in ("amp", "freq"):
            if math.isinf(number(r, key, f"{at}: {where}", least=0.0, strict=True)):
                raise Unread(f"{at}: {where}.{key}: {r[key]!r} is not a finite number")


def phase_noise_figure(blk, p: dict, at: str) -> tuple:
    """(worst phase noise in dBc/Hz, note) over the .ac words: the .ac, corner-word and coarse rows
    the benches' (ac_problem, CORNER_WORDS, sweep_lists) and settled, the stored phase noise the one
    recomputed from them (jobs.phase_noise: a row cut, added or edited fails, named)."""
    if not all(k in p for k in ("ac", "words", "sweeps")):
        return float("nan"), f"{at}: phase_noise stored without ac, words and sweeps to recompute it from"
    if "phase_noise" not in p:
        return float("nan"), f"{at}: phase_noise missing (derive computes it from ac, words and sweeps)"
    rows = p["words"]["words"] + p["sweeps"]["coarse"]
    held = (list_problem(p["words"]["words"], CORNER_WORDS, "words.words", at)
            or sweep_lists(p["sweeps"], at)["coarse"] or ac_problem(p, at))
    if held:
        return float("nan"), held
    again = phase_noise_rows(blk, p)
    bad = same_rows(p["phase_noise"], again, "phase_noise", at, "ac, words.words and sweeps.coarse")
    return settled_figure(blk, rows, _max(x["pn_dbc"] for x in again), "worst word", "words.words + sweeps.coarse",
                          held=bad)


def trnoise_figure(nz: dict) -> tuple:
    """(|the noise sources' error| in dB, note): err_db read as a number first."""
    err = number(nz, "err_db", "startup.noise")
    return abs(err), f"i_n {nz['i_n']:.3g} A/rtHz, gamma {nz['gamma']:.2f}"


def measure(blk, p: dict) -> dict:
    """{figure: (value, note)} for every figure whose benches ran at this point; a figure read from
    rows that are not the bench's words (a row missing, extra, duplicated or out of order), from a
    transient that did not prove it settled, or from no row, is NaN with a note naming the point and
    the list, 'not settled (...)' or 'no rows: ...'; the derived rows (agreement, phase noise) are
    recomputed and must be the stored ones."""
    out, at = {}, point_label(p)
    if "words" in p:
        words = p["words"]["words"]
        held = list_problem(words, CORNER_WORDS, "words.words", at)
        out["core_current"] = settled_figure(blk, words, _max(w["idd"] for w in words) * 1e3, "max over corner words",
                                             "words.words", held=held)
        out["amplitude"] = settled_figure(blk, words, _min(w["amp"] for w in words), "worst corner word", "words.words",
                                          held=held)
    if "agreement" in p or ("model" in p and "words" in p):
        agr = "agreement_schematic" if p["view"] == "schematic" else "agreement_extracted"
        out[agr] = agreement_figure(blk, p, at)
    if "sweeps" in p:
        out.update(sweeps_figures(blk, p["sweeps"], at))
    if "startup" in p:
        su = p["startup"]
        held = list_problem(su["rows"], STARTUP_WORDS, "startup.rows", at) if su["rows"] else ""
        out["startup"] = (float("nan"), held) if held else startup_ns(blk, su["rows"])
        out["trnoise_sizing"] = unread_row(lambda: trnoise_figure(su["noise"]))
    if "phase_noise" in p or "ac" in p:
        out["phase_noise"] = phase_noise_figure(blk, p, at)
    if "steps" in p:
        st = p["steps"]
        held = list_problem(st["segments"], STEP_WORDS, "steps.segments", at) if st["segments"] else ""
        out["freq_settling"] = (float("nan"), held) if held else freq_settling_ns(blk, st)
    return out


# the Monte Carlo's rows: (figure, stats key, the side its worst run is on, note)
MC_ROWS = [("coarse_monotonic", "msb_step_MHz", "min", "MSB boundary f(15)-f(16)"),
           ("startup", "t90_ns", "max", "worst run"),
           ("core_current", "idd_mA", "max", "worst run"),
           ("amplitude", "amp_V", "min", "worst run, word 31,15")]
# the Monte Carlo file's header: key -> (types, what it must be)
MC_HEAD = {"corner": (str, "a string"), "temp_c": ((int, float), "a number"), "vdd": ((int, float), "a number"),
           "view": (str, "a string"), "n": (int, "an integer"), "seed": (int, "an integer"),
           "runs": (list, "a list of runs"), "stats": (dict, "a mapping"), "unsettled": (list, "a list"),
           "commit": (str, "the commit it was simulated at"),
           "sizing_tag": (str, "the sizing_tag of the sizes it simulated (characterise.sizing_tag)")}
# the point the file must be simulated at (blocks/dco/mc.py POINT and VIEW): header key -> value
MC_POINT = dict(zip(("corner", "temp_c", "vdd", "view"), (*montecarlo.POINT, montecarlo.VIEW)))
# a run as blocks/dco/mc.py analyse_run writes it: key -> (types, what it must be); a NaN figure is a
# run that did not settle (mc.stats counts it in nan)
MC_RUN = {"freq": (dict, "a mapping"), "amp": ((int, float), "a number"), "t90": ((int, float), "a number"),
          "idd": ((int, float), "a number"), "msb_step": ((int, float), "a number"),
          "fine_dnl_7_8": ((int, float), "a number"), "unsettled": (str, "a string")}
# the statistics of a column (blocks/dco/mc.py column)
MC_STATS = ("mean", "sigma", "min", "max", "nan")


class McError(ValueError):
    """The Monte Carlo's result file cannot be read as the rows need it (the file and key named)."""


def mc_field(path, d: dict, key: str, types, what: str, where: str = "", finite: bool = True):
    """d[key], which must be present and of `types` (a bool is no number; a float is never infinite,
    and NaN only when not `finite`), else McError naming the file and the key (`where`: its parents,
    'stats.amp_V.')."""
    if not isinstance(d, dict):
        raise McError(f"{path}: {where.rstrip('.') or 'the file'}: expected a mapping, got {d!r:.60}")
    if key not in d:
        raise McError(f"{path}: key {where}{key} missing")
    v = d[key]
    bad = isinstance(v, bool) or not isinstance(v, types) or (
        isinstance(v, float) and (math.isinf(v) or (finite and math.isnan(v))))
    if bad:
        raise McError(f"{path}: key {where}{key}: expected {what}, got {v!r:.60}")
    return v


def mc_point(path, mc: dict, tag: str) -> None:
    """The file's point must be the Monte Carlo's (MC_POINT), its run count the one CI asks for
    (mc.CI_RUNS, the mc30 stage) with as many runs, its sizing_tag the block's current sizing (tag:
    characterise.sizing_tag of its params, as finetank/check.py holds a result file's) and its
    commit a clean commit (7 to 40 hex digits): else McError naming the file and the key."""
    from finetank.datasheet import SHA
    for key, want in MC_POINT.items():
        if mc[key] != want:
            raise McError(f"{path}: key {key}: expected the Monte Carlo's point {want!r} (blocks/dco/mc.py), "
                          f"got {mc[key]!r}")
    if mc["n"] != montecarlo.CI_RUNS:
        raise McError(f"{path}: key n: expected the run count CI asks for, {montecarlo.CI_RUNS} (the mc30 "
                      f"stage), got {mc['n']}")
    if len(mc["runs"]) != mc["n"]:
        raise McError(f"{path}: key runs: n = {mc['n']}, but it holds {len(mc['runs'])} runs")
    if mc["sizing_tag"] != tag:
        raise McError(f"{path}: key sizing_tag: {mc['sizing_tag']!r} is not the block's current sizing {tag!r} "
                      f"(a Monte Carlo of another params.yaml)")
    if not SHA.fullmatch(mc["commit"]):
        raise McError(f"{path}: key commit: expected a clean commit (7-40 hex digits), got {mc['commit']!r:.60}")


def unsettled_run(path, r: dict, k: int) -> None:
    """A run with a reason (it did not settle) has NaN figures, every one (mc.analyse_run): a number
    beside a reason is McError naming runs[k] and the figure."""
    if not r["unsettled"]:
        return
    vals = [(key, r[key]) for key, (types, _) in MC_RUN.items() if types == (int, float)]
    vals += [(f"freq.{w[0]},{w[1]}", r["freq"][f"{w[0]},{w[1]}"]) for w in montecarlo.WORDS]
    num = [(key, x) for key, x in vals if not math.isnan(x)]
    if num:
        raise McError(f"{path}: key runs[{k}].{num[0][0]}: {num[0][1]!r} beside the run's reason "
                      f"{r['unsettled']!r:.60} (a run that did not settle has NaN figures)")


def mc_runs(path, mc: dict) -> dict:
    """mc.stats of the file's runs, each run checked first (MC_RUN; its freq a number per word of
    mc.WORDS, NaN allowed: a run that did not settle); the unsettled list must be the runs' own
    reasons, and a run with a reason NaN figures (unsettled_run). A run or key missing or garbled:
    McError naming runs[k] and the key."""
    for k, r in enumerate(mc["runs"]):
        for key, (types, what) in MC_RUN.items():
            mc_field(path, r, key, types, what, f"runs[{k}].", finite=False)
        for w in montecarlo.WORDS:
            mc_field(path, r["freq"], f"{w[0]},{w[1]}", (int, float), "a number", f"runs[{k}].freq.", finite=False)
    why = [r["unsettled"] for r in mc["runs"] if r["unsettled"]]
    if mc["unsettled"] != why:
        raise McError(f"{path}: key unsettled: {mc['unsettled']!r:.80} is not the runs' reasons {why!r:.80}")
    for k, r in enumerate(mc["runs"]):
        unsettled_run(path, r, k)
    return montecarlo.stats(mc["runs"])


def mc_same(path, stored: dict, again: dict, key: str) -> None:
    """The stored statistics of one stats key (MC_STATS) are those recomputed from the runs, each to
    the last digit: else McError naming the key and both values."""
    where = f"stats.{key}."
    st = mc_field(path, stored, key, dict, "a mapping", "stats.")
    extra = sorted(set(st) - set(MC_STATS))
    if extra:
        raise McError(f"{path}: key {where}{extra[0]}: not a statistic of the runs ({', '.join(MC_STATS)})")
    for f in MC_STATS:
        mc_field(path, st, f, (int, float), "a number", where, finite=False)
        if not same_number(st[f], again[key][f]):
            raise McError(f"{path}: key {where}{f}: {st[f]!r} differs from {again[key][f]!r} recomputed from the runs")


def mc_load(path: Path, tag: str) -> tuple:
    """(the Monte Carlo's result file, mc.stats of its runs) with its header checked (MC_HEAD,
    mc_point against the sizing tag), its runs (mc_runs) and every stats key no row reads (mc_same); a file that is not
    JSON, is cut short, lacks a key or holds a wrong one: McError naming the file and the key."""
    try:
        mc = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise McError(f"{path}: not JSON or truncated ({e})") from None
    for key, (types, what) in MC_HEAD.items():
        mc_field(path, mc, key, types, what)
    mc_point(path, mc, tag)
    again = mc_runs(path, mc)
    read = {key for _, key, *_ in MC_ROWS}
    extra = sorted(set(mc["stats"]) - set(again))
    if extra:
        raise McError(f"{path}: key stats.{extra[0]}: not a column of the runs")
    for key in sorted(set(again) - read):
        mc_same(path, mc["stats"], again, key)
    return mc, again


def mc_worst(path, mc: dict, key: str, side: str) -> tuple:
    """(worst value, note) of one stats key as stored: its `side` ('min' / 'max'); NaN when a run
    did not settle (nan > 0: its figures are NaN, so its row fails). A missing or garbled key, or a
    nan count outside 0 .. n: McError naming it. mc_row holds the statistics to the runs (mc_same)."""
    where = f"stats.{key}."
    st = mc_field(path, mc["stats"], key, dict, "a mapping", "stats.")
    nan = mc_field(path, st, "nan", int, "an integer", where)
    if not 0 <= nan <= mc["n"]:
        raise McError(f"{path}: key {where}nan: expected 0 .. n = {mc['n']}, got {nan}")
    v = mc_field(path, st, side, (int, float), "a number", where, finite=not nan)
    if nan:
        return float("nan"), f"{nan} of {mc['n']} runs did not settle (no figures)"
    return float(v), ""


def mc_row(blk, check, path, mc: dict, again: dict, fig: str, key: str, side: str, note: str) -> dict:
    """One Monte Carlo row at the file's point: its worst value (mc_worst) from statistics that are
    the runs' own (mc_same against again, mc.stats of the runs); a stats key missing, garbled or not
    the runs' fails it, named."""
    k = dict(corner=f"{mc['corner']}_mm", temp=mc["temp_c"], vdd=mc["vdd"], view=f"{mc['view']} MC{mc['n']}",
             commit=mc["commit"])
    try:
        v, why = mc_worst(path, mc, key, side)
        mc_same(path, mc["stats"], again, key)
        if fig == "coarse_monotonic" and not why:
            mean = mc_field(path, mc["stats"][key], "mean", (int, float), "a finite number", f"stats.{key}.")
            note = f"{note}, seed {mc['seed']}; mean {mean:.3g}"
    except McError as e:
        return check.row(blk.spec, fig, float("nan"), **k, note=str(e))
    return check.row(blk.spec, fig, v, **k, note=why or note)


def extra_rows(blk, check) -> list:
    """Where matching matters: the 30-run Monte Carlo (build/dco/results/mc30.json) at the P/T/V point
    where the amplitude binds: the MSB step, start-up, current and amplitude of its worst run (a run
    that did not settle has no figures, so its row fails). A file that is missing, not JSON, cut
    short, lacks a key of its header, is not at the Monte Carlo's point, holds another run count
    than CI's or than its runs, is of another sizing than the block's params.yaml (sizing_tag),
    names no clean commit, or holds a garbled run or a statistic that
    no row reads and that its runs do not give fails every row; a stats key a row reads that is
    missing, garbled or not its runs' fails that row; each note names the file and the key."""
    path = blk.build / "results" / f"mc{montecarlo.CI_RUNS}.json"
    if not path.exists():
        return [check.missing_row("monte_carlo", path)]
    try:
        mc, again = mc_load(path, characterise.sizing_tag(blk.sizing()))
    except McError as e:
        return [check.row(blk.spec, fig, float("nan"), view="Monte Carlo", note=str(e)) for fig, *_ in MC_ROWS]
    return [mc_row(blk, check, path, mc, again, *r) for r in MC_ROWS]


# ---------------------------------------------------------------- sizing, datasheet, stages
def sizing(blk, check: bool = False) -> int:
    from . import sizing as sz
    return sz.main(["--check"] if check else ["--with-layout"])


def __getattr__(name):          # STAGES are loaded on first use (they import the benches)
    if name == "STAGES":
        from .stages import STAGES as S
        return S
    if name == "STAGE_COST":
        from .stages import STAGE_COST as SC
        return SC
    if name == "datasheet":
        from .datasheet import sections
        return sections
    raise AttributeError(name)


def tile_side(summary: dict, key: str) -> float:
    """A side of the tile's bounding box, um: a number above 0 (NaN passes: no tile), else a
    TypeError or ValueError naming the key (the spec check fails the row with it)."""
    v = summary[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise TypeError(f"{key}: expected a number, got {v!r:.60}")
    if not v > 0 and not math.isnan(v):
        raise ValueError(f"{key}: {v!r} um is no side (a side is > 0)")
    return float(v)


def layout_rows(blk, summary: dict) -> dict:
    """The tile row of the brief: the larger side of the bounding box (NaN when either side is: a
    missing GDS is no tile); a side that is no number or not above 0 is an error naming it."""
    w, h = tile_side(summary, "width_um"), tile_side(summary, "height_um")
    return {"tile_area": (_max([w, h]), f"{w:.1f} x {h:.1f} um")}
