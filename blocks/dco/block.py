"""The DCO block's hooks for the shared flow (finetank.block): netlist, layout generator, extraction,
benches (JOBS), how a point's bench results become the spec's figures (measure), Monte Carlo rows,
datasheet sections and extra CI stages."""
from __future__ import annotations

import json
import math
from pathlib import Path

from finetank import settle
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


def rails(blk, vdd: float) -> tuple:
    """(lo, hi) V that a probed net's mean must lie within: 0 .. VDD widened by conditions.settle.rails."""
    m = blk.spec.settle_tolerances(["rails"])["rails"].si
    return (-m, vdd + m)


def not_settled(blk, rows: list, label, what: str = "the rows") -> str:
    """'' when every row's closing windows prove it settled (the spec's conditions.settle), else
    the note of the first that did not: 'not settled (<label>: what moved, by how much)'. No row
    proves nothing: 'no rows: <what> is empty' (what: the row list's place, 'sweeps.fine')."""
    if not rows:
        return f"no rows: {what} is empty"
    for r in rows:
        a, b = r["windows"]["a"], r["windows"]["b"]
        v = settle.judge(a, b, blk.spec.settle_tolerances(sorted({settle.kind(q) for q in b})), rails(blk, r["vdd"]))
        if not v.ok:
            return f"not settled ({label(r)}: {v.detail})"
    return ""


def _word(r) -> str:
    return f"word {r['coarse']},{r['fine']}"


def settled_figure(blk, rows: list, value: float, note: str, what: str, label=_word) -> tuple:
    """(value, note) when the rows it is read from (`what`: their place) settled, else (NaN,
    'not settled (...)' or 'no rows: ...')."""
    bad = not_settled(blk, rows, label, what)
    return (float("nan"), bad) if bad else (value, note)


def startup_ns(blk, rows: list) -> tuple:
    """(worst t90 in ns, note) over the start-up words, t90 read against each word's settled
    amplitude; a word whose settled amplitude is below the spec's started_v never started: its time
    is undefined (NaN), so the row fails; so does a run that did not settle."""
    v0 = blk.spec.figures["startup"].params["started_v"]
    if not rows:
        return float("nan"), "no start-up rows: the bench returned no word"
    dead = [r for r in rows if not r["amp"] >= v0]
    if dead:
        return float("nan"), (f"no start-up: word {dead[0]['coarse']},{dead[0]['fine']} ends at "
                              f"{dead[0]['amp']:.3g} V (< {v0:g} V)")
    unread = [r for r in rows if math.isnan(r["t90"])]
    if unread:
        return float("nan"), (f"t90 unread: word {unread[0]['coarse']},{unread[0]['fine']} has no cycle "
                              f"at 90 % of its settled amplitude {unread[0]['amp']:.3g} V")
    return settled_figure(blk, rows, _max(r["t90"] for r in rows) * 1e9,
                          "supply ramp + fixed-seed noise, 90 % of the settled amplitude", "startup.rows")


def freq_settling_ns(blk, st: dict) -> tuple:
    """(worst settling time in ns, note) over the code-stepped deck's segments: each segment's end
    must prove it settled; a segment whose frequency never stayed inside the band has no time."""
    segs = st["segments"]
    if not segs:
        return float("nan"), "no segments: the code-stepped deck returned none"
    label = lambda sg: f"segment {sg['step']}, {sg['t1'] * 1e9:g} ns"   # noqa: E731
    bad = not_settled(blk, segs, label, "steps.segments")
    if bad:
        return float("nan"), bad
    never = [sg for sg in segs if math.isnan(sg["settling"])]
    if never:
        return float("nan"), f"{never[0]['step']}: never within +-{st['lsb'] / 1e6:.3g} MHz"
    worst = max(segs, key=lambda sg: sg["settling"])
    return worst["settling"] * 1e9, f"worst {worst['step']}; band +-{st['lsb'] / 1e6:.3g} MHz"


def band_lcorner(blk, f_low: float, f_high: float) -> dict:
    """The band ends with the spiral at L (1 -+ u), u from the model's error against the measured
    spirals (f scales as 1/sqrt(L)): the low end at L (1 - u), the high end at L (1 + u)."""
    out = {}
    for fig, f, sign in (("band_low_lcorner", f_low, -1), ("band_high_lcorner", f_high, +1)):
        u = spiral.l_uncertainty(blk.spec.figures[fig].params["l_percentile"])
        out[fig] = (f / math.sqrt(1 + sign * u), f"L {'+' if sign > 0 else '-'} {100 * u:.2f} %")
    return out


def derive(blk, p: dict) -> None:
    """The model against the transistors on the corner words; phase noise (Leeson) at each .ac
    word, with the amplitude and frequency simulated there."""
    if "model" in p and "words" in p:
        where = f"point {p['corner']} {p['temp_c']:g} C {p['vdd']:g} V {p['view']}: model.cap_table"
        p["agreement"] = jobs.agree(p["words"]["words"], p["model"]["cap_table"], blk.sizing(), where,
                                    at=(p["corner"], p["temp_c"], p["view"]))
    if "ac" in p and "words" in p and "sweeps" in p:
        F = blk.spec.figures["phase_noise"].params["noise_factor"]
        p["phase_noise"] = jobs.phase_noise(p["ac"], p["words"]["words"] + p["sweeps"]["coarse"], F,
                                            p["temp_c"])


def same_number(stored, value: float) -> bool:
    """The stored figure is the recomputed one to the last digit (a number, not a bool; NaN only
    beside NaN)."""
    if isinstance(stored, bool) or not isinstance(stored, (int, float)):
        return False
    return stored == value or (math.isnan(stored) and math.isnan(value))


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
    else (None, why): the coarse rows cannot place it, the stored fine_code_top differs, or a fine
    row is at another coarse code."""
    try:
        top = jobs.top_code(sw["coarse"])
    except ValueError as e:
        return None, f"sweeps.fine_code_top not recomputed from its rows: {e}"
    if "fine_code_top" not in sw:
        return None, f"sweeps.fine_code_top missing (recomputed {top} from its rows)"
    stored = sw["fine_code_top"]
    if isinstance(stored, bool) or stored != top:
        return None, f"sweeps.fine_code_top {stored!r} differs from {top} recomputed from its rows"
    other = sorted({r["coarse"] for r in sw["fine"]} - {top})
    if other:
        return None, f"sweeps.fine holds coarse codes {other}, not only the top code {top}"
    return top, ""


def sweep_figure(blk, sw: dict, parts: list, key: str, fn, unit: float, note: str, unread: str) -> tuple:
    """(value, note) of a sweeps figure: each row list of `parts` ('coarse', 'fine') must hold rows
    that settled, then unread ('' or why the rows cannot give the figure, top_code) fails it, else
    the figure is recomputed from the rows (recomputed), in `unit`s (1e6: MHz)."""
    for part in parts:
        bad = not_settled(blk, sw[part], _word, f"sweeps.{part}")
        if bad:
            return float("nan"), bad
    if unread:
        return float("nan"), unread
    v, why = recomputed(sw, key, fn)
    return (float("nan"), why) if why else (v / unit, note)


def sweeps_figures(blk, sw: dict) -> dict:
    """The sweeps' figures: band ends (and at the inductor's corners) from the coarse rows; the
    smallest coarse step, the fine LSB and the fine range recomputed from the rows (jobs), each
    failing when its stored value differs or its rows are empty or did not settle."""
    out, co = {}, sw["coarse"]
    f_lo, f_hi = _min(w["freq"] for w in co) / 1e9, _max(w["freq"] for w in co) / 1e9
    out["band_low"] = settled_figure(blk, co, f_lo, "coarse 31, fine 8", "sweeps.coarse")
    out["band_high"] = settled_figure(blk, co, f_hi, "coarse 0, fine 8", "sweeps.coarse")
    for fig, (v, note) in band_lcorner(blk, f_lo, f_hi).items():
        out[fig] = settled_figure(blk, co, v, note, "sweeps.coarse")
    out["coarse_monotonic"] = sweep_figure(blk, sw, ["coarse"], "coarse_min_step",
                                           lambda: jobs.min_step(co, "coarse"), 1e6, "smallest coarse step", "")
    top, why = top_code(sw)
    for fig, key, parts, fn, unit in (
            ("fine_lsb", "fine_lsb", ["fine"], lambda: jobs.fine_lsb(sw["fine"]), 1e6),
            ("fine_range", "fine_range_steps", ["coarse", "fine"],
             lambda: jobs.fine_range_steps(co, sw["fine"], top), 1.0)):
        out[fig] = sweep_figure(blk, sw, parts, key, fn, unit, f"coarse code {top}", why)
    return out


def measure(blk, p: dict) -> dict:
    """{figure: (value, note)} for every figure whose benches ran at this point; a figure read from
    a transient that did not prove it settled, or from no row, is NaN with the note 'not settled
    (...)' or 'no rows: ...'."""
    out = {}
    if "words" in p:
        words = p["words"]["words"]
        out["core_current"] = settled_figure(blk, words, _max(w["idd"] for w in words) * 1e3, "max over corner words",
                                             "words.words")
        out["amplitude"] = settled_figure(blk, words, _min(w["amp"] for w in words), "worst corner word", "words.words")
    if "agreement" in p:
        agr = "agreement_schematic" if p["view"] == "schematic" else "agreement_extracted"
        out[agr] = settled_figure(blk, p["words"]["words"], _max(abs(w["err_pct"]) for w in p["agreement"]),
                                  "worst corner word", "words.words") if p["agreement"] else (
            float("nan"), "no rows: agreement is empty")
    if "sweeps" in p:
        out.update(sweeps_figures(blk, p["sweeps"]))
    if "startup" in p:
        su = p["startup"]
        out["startup"] = startup_ns(blk, su["rows"])
        nz = su["noise"]
        out["trnoise_sizing"] = (abs(nz["err_db"]), f"i_n {nz['i_n']:.3g} A/rtHz, gamma {nz['gamma']:.2f}")
    if "phase_noise" in p:
        out["phase_noise"] = settled_figure(blk, p["words"]["words"] + p["sweeps"]["coarse"],
                                            _max(x["pn_dbc"] for x in p["phase_noise"]), "worst word",
                                            "words.words + sweeps.coarse") if p["phase_noise"] else (
            float("nan"), "no rows: phase_noise is empty")
    if "steps" in p:
        out["freq_settling"] = freq_settling_ns(blk, p["steps"])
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
           "commit": (str, "the commit it was simulated at")}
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


def mc_point(path, mc: dict) -> None:
    """The file's point must be the Monte Carlo's (MC_POINT), its run count the one CI asks for
    (mc.CI_RUNS, the mc30 stage) with as many runs, and its commit a clean commit (7 to 40 hex
    digits): else McError naming the file and the key."""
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


def mc_load(path: Path) -> tuple:
    """(the Monte Carlo's result file, mc.stats of its runs) with its header checked (MC_HEAD,
    mc_point), its runs (mc_runs) and every stats key no row reads (mc_same); a file that is not
    JSON, is cut short, lacks a key or holds a wrong one: McError naming the file and the key."""
    try:
        mc = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise McError(f"{path}: not JSON or truncated ({e})") from None
    for key, (types, what) in MC_HEAD.items():
        mc_field(path, mc, key, types, what)
    mc_point(path, mc)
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
    than CI's or than its runs, names no clean commit, or holds a garbled run or a statistic that
    no row reads and that its runs do not give fails every row; a stats key a row reads that is
    missing, garbled or not its runs' fails that row; each note names the file and the key."""
    path = blk.build / "results" / f"mc{montecarlo.CI_RUNS}.json"
    if not path.exists():
        return [check.missing_row("monte_carlo", path)]
    try:
        mc, again = mc_load(path)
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


def layout_rows(blk, summary: dict) -> dict:
    """The tile row of the brief: the larger side of the bounding box (NaN when either side is: a
    missing GDS is no tile)."""
    return {"tile_area": (_max([summary["width_um"], summary["height_um"]]),
                          f"{summary['width_um']:.1f} x {summary['height_um']:.1f} um")}
