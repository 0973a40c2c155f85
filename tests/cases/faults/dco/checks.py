"""The checks the DCO's planted faults name (faults.yaml here), beside the shared layout check of the
fault harness (finetank/faults.py). Each runs inside a copy of the sources (the faulted one or the
unpatched control) on that copy's sizing and views, and returns verdict parts {part: Verdict}. They
know no fault: a check is a measurement with a verdict. COST: what each runs in ngspice (CI budget)."""
from __future__ import annotations

import json
import math

from finetank.budget import Deck
from finetank.faults import FaultError, Verdict
from finetank.sim import finite_number


def _point(blk, corner: str, temp: float, vdd, view: str = "schematic", form: str = "full"):
    """The check's point from a case's args: vdd is typ, min or max (the spec's supply) or a
    number; anything else (a misspelt name, a NaN) is a FaultError naming it."""
    from blocks.dco.benches import common as c
    sup = blk.spec.conditions["supply"]
    if vdd in ("typ", "min", "max"):
        v = sup[vdd]
    elif isinstance(vdd, (int, float)) and not isinstance(vdd, bool) and math.isfinite(vdd):
        v = vdd
    else:
        raise FaultError(f"args.vdd {vdd!r}: expected typ, min, max or a finite number of volts")
    return c.Point(corner, float(temp), float(v), view, form)


def _ci_path(ctx):
    """The CI's schematic results file (its build folder)."""
    return ctx["ref_build"] / "results" / "check" / "schematic.json"


def _ci_file(ctx) -> tuple:
    """(path, points) of the CI's schematic results (its build folder). Missing, not JSON, cut
    short, without 'points' or with points that are no mapping: FaultError naming the file."""
    p = _ci_path(ctx)
    if not p.exists():
        raise FaultError(f"{p} missing: run the CI's benches first")
    try:
        res = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise FaultError(f"{p}: not JSON or truncated ({e})") from None
    pts = _ci_key(p, res, "points", "the file")
    if not isinstance(pts, dict):
        raise FaultError(f"{p}: points: expected a mapping of check points, got {type(pts).__name__}")
    return p, pts


def _ci_key(path, d, key: str, where: str):
    """d[key], else FaultError naming the file, where (the point and its keys above) and the key."""
    if not isinstance(d, dict) or key not in d:
        raise FaultError(f"{path}: {where}: no {key!r}" + ("" if isinstance(d, dict) else
                                                             f" (a {type(d).__name__}, not a mapping)"))
    return d[key]


def _ci_point(ctx, pt, *keys):
    """The CI's own bench results at a schematic check point (its build folder), down `keys`
    (e.g. 'startup', 'rows'); a point or key missing: FaultError naming the file, point and key."""
    p, pts = _ci_file(ctx)
    if pt.key not in pts:
        raise FaultError(f"{p}: the CI ran no benches at {pt.key} (it has {sorted(pts)})")
    d, where = pts[pt.key], pt.key
    for k in keys:
        d, where = _ci_key(p, d, k, where), f"{where} {k}"
    return d


def _code(v) -> str:
    """'' when v is a code (a whole number >= 0, not a bool), else what it is."""
    return "" if isinstance(v, int) and not isinstance(v, bool) and v >= 0 else f"{v!r:.40} is not a code"


def _figure(v) -> str:
    """'' when v is a number that is not infinite (NaN: a figure the bench did not read, which the
    verdict names as unread), else what it is."""
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        return f"{v!r:.40} is not a number"
    return f"{v!r} is infinite" if math.isinf(v) else ""


def _supply(v) -> str:
    """'' when v is a finite number of volts, else what it is."""
    return _figure(v) or ("" if math.isfinite(v) else f"{v!r} is not a supply")


def _windows(v) -> str:
    """'' when v holds the closing windows 'a' and 'b' as mappings (their quantities are judged by
    settle.judge, which names a garbled one), else what is missing."""
    if not isinstance(v, dict):
        return f"{v!r:.40} is not a mapping of closing windows"
    bad = [k for k in ("a", "b") if k not in v or not isinstance(v[k], dict)]
    return f"window {bad[0]!r} missing or not a mapping" if bad else ""


# the keys of a CI row each check reads, and the test each value must pass ('' when it does)
ROW_KEYS = {"coarse": _code, "fine": _code, "vdd": _supply, "windows": _windows}
CI_COARSE_ROW = dict(ROW_KEYS, freq=_figure)
CI_STARTUP_ROW = dict(ROW_KEYS, amp=_figure, t90=_figure)


def _ci_rows(ctx, pt, keys: tuple, need: dict) -> list:
    """The CI's rows at a schematic check point down `keys` (e.g. ('sweeps', 'coarse')): a list of
    mappings, each with every key of `need` passing its test (ROW_KEYS' kinds). Anything else is a
    FaultError naming the file, the point, the row and the key (a string frequency or amplitude was
    a TypeError in jobs.adjacent_steps or block.startup_ns, naming none of them)."""
    rows = _ci_point(ctx, pt, *keys)
    where = f"{_ci_path(ctx)}: {pt.key} {' '.join(keys)}"
    if not isinstance(rows, list):
        raise FaultError(f"{where}: expected a list of rows, got {type(rows).__name__}")
    for i, r in enumerate(rows):
        if not isinstance(r, dict):
            raise FaultError(f"{where} row {i}: expected a mapping, got {type(r).__name__}")
        for k, test in need.items():
            if k not in r:
                raise FaultError(f"{where} row {i}: no {k!r}")
            why = test(r[k])
            if why:
                raise FaultError(f"{where} row {i} {k}: {why}")
    return rows


def startup(blk, ctx, corner: str, temp: float, vdd, from_ci: bool = False) -> dict:
    """The start-up bench (supply ramp, fixed-seed noise on the tank nodes sized by .noise of the
    design as committed: prepare_startup, both start-up words) at the point: the start-up row with
    its reason when it fails: never started (the settled amplitude under started_v), not settled, or
    late (t90 past the limit). from_ci: the CI's own run of the same bench at that check point."""
    from blocks.dco.block import startup_ns
    from blocks.dco.benches import tran
    from blocks.dco.jobs import RELATIVE_TSTEP, STARTUP_T, STARTUP_WORDS
    words = [tuple(w) for w in STARTUP_WORDS]            # the start-up bench's words, as it runs them
    pt = _point(blk, corner, temp, vdd)
    if from_ci:
        rows = _ci_rows(ctx, pt, ("startup", "rows"), CI_STARTUP_ROW)
    else:
        nz = ctx["prepared"]
        rows = tran.run(pt, words, blk.sizing(), startup=True, noise_rms=nz["trnoise_rms"],
                        noise_nt=nz["trnoise_nt"], tstop=STARTUP_T[0], window=STARTUP_T[1], tag="_su",
                        tstep=RELATIVE_TSTEP)
    label = f"{pt.label()}{' (the CI run)' if from_ci else ''}"
    got = [_word_of(r) for r in rows]
    if got != words:
        return {"startup": Verdict(False, ["startup:unread"], f"{label}: start-up rows: "
                                                              f"{_deck_difference(got, words)}")}
    t90, note = startup_ns(blk, rows)
    why = startup_reason(blk, t90, note)
    return {"startup": Verdict(not why, why, f"{label}: start-up "
                                             f"{t90:.4g} ns (limit {blk.spec.limit_text('startup')}; {note})")}


def prepare_startup(blk, ctx, corner: str, temp: float, vdd) -> dict:
    """Run in the main tree before the copies: the .noise sizing of the design as committed at the
    point (the CI's cached one where its benches ran there), which every copy's start-up bench plays."""
    from blocks.dco.jobs import noise_at
    nz = noise_at(_point(blk, corner, temp, vdd), blk.sizing())
    return {"trnoise_rms": nz["trnoise_rms"], "trnoise_nt": nz["trnoise_nt"]}


def startup_reason(blk, t90: float, note: str) -> list:
    """Why the start-up row fails: it never started, it did not settle, it started late (a number
    past the limit), or its time was not read (NaN for another reason: never counted as late);
    [] when it passes."""
    if blk.spec.check("startup", t90):
        return []
    if note.startswith("no start-up"):
        return ["startup:none"]
    if note.startswith("not settled"):
        return ["startup:not settled"]
    return ["startup:unread"] if math.isnan(t90) else ["startup:late"]


def _ci_model(ctx, pt):
    """The behavioural model's table the CI's drive bench fitted at a schematic check point (the
    design's own model), from the CI's build folder: behav.CapTable.from_dict, every value checked
    and of this point's corner, temperature and view; FaultError naming the file, point and key."""
    from blocks.dco import behav
    d = _ci_point(ctx, pt, "model", "cap_table")
    try:
        return behav.CapTable.from_dict(d, f"{_ci_path(ctx)}: {pt.key} model cap_table",
                                        at=(pt.corner, pt.temp, pt.view))
    except behav.CapTableError as e:
        raise FaultError(str(e)) from None


def coarse_vs_model(blk, ctx, corner: str, temp: float, vdd, from_ci: bool = False) -> dict:
    """The short coarse deck at the point: the smallest coarse step (monotonicity) and the transistor
    frequency against the behavioural model of the design (the CI's fit at that point) at coarse 0,
    15, 16 and 31 (fine 8), held as the spec's rows. from_ci: the CI's own coarse deck there."""
    from blocks.dco import behav, netlist
    from blocks.dco.jobs import coarse_words, stepped, sweep_codes
    pt = _point(blk, corner, temp, vdd, form="short")
    s = blk.sizing()
    if from_ci:
        sweep = _ci_rows(ctx, pt, ("sweeps", "coarse"), CI_COARSE_ROW)
    else:
        sweep = [r for r in stepped(pt, s, coarse_words(pt.form), "_coarse_check") if r["fine"] == 8]
    model = behav.Model(netlist.spiral_model(s), _ci_model(ctx, pt))
    return {"spec": coarse_verdict(blk, sweep, sweep_codes(pt.form)[0], lambda k: model.f(k, 8),
                                   f"{pt.label()}, short coarse deck")}


# the coarse codes (fine 8) where coarse_vs_model holds the transistor against the model
MODEL_CODES = (0, 15, 16, 31)


def _deck_difference(got: list, want: list) -> str:
    """How the rows' words differ from the deck's: the words missing, extra and duplicated, else
    'out of order'."""
    parts = [f"{what} {ws}" for what, ws in (
        ("missing", [w for w in want if w not in got]),
        ("extra", [w for w in got if w not in want]),
        ("duplicated", [w for i, w in enumerate(got) if w in got[:i]])) if ws]
    return f"words {'; '.join(parts) or 'out of order'} (expected {want})"


# what coarse_verdict cannot read: neither figure, never a reason a fault expects
COARSE_UNREAD = ["spec:unread coarse_monotonic", "spec:unread agreement_schematic"]


def coarse_verdict(blk, sweep: list, codes: list, model_f, label: str) -> Verdict:
    """The spec part of coarse_vs_model from the coarse deck's rows and model_f(code), the model's
    frequency there: the smallest coarse step and the worst |model / transistor - 1| at MODEL_CODES
    against the spec's rows ('spec:<figure>' when one fails). The rows must be the deck's words,
    (code, 8) for each of `codes` in order (none missing, extra or duplicated: the smallest step
    over a sweep without a code skips that code's steps), each with a frequency that is a number;
    else both figures are 'spec:unread <figure>'. A row whose closing windows do not prove it
    settled: 'spec:not settled'; a code of MODEL_CODES not in the deck or a value that is NaN:
    'spec:unread <figure>'. None of these is a reason a fault expects ('spec:<figure>')."""
    from blocks.dco.block import not_settled
    from blocks.dco.jobs import highest, min_step
    got, want = [_word_of(r) for r in sweep], [(k, 8) for k in codes]
    if got != want:
        return Verdict(False, list(COARSE_UNREAD), f"{label}: {_deck_difference(got, want)}")
    odd = [r["coarse"] for r in sweep if not ("freq" in r and _figure(r["freq"]) == "")]
    if odd:
        return Verdict(False, list(COARSE_UNREAD), f"{label}: coarse codes {odd}: frequency missing, not a "
                                                   f"number or infinite")
    moved = not_settled(blk, sweep, lambda r: f"word {r['coarse']},{r['fine']}", "the coarse deck's rows")
    if moved:
        return Verdict(False, ["spec:not settled"], f"{label}: {moved}")
    f = {r["coarse"]: r["freq"] for r in sweep}
    lack = [k for k in MODEL_CODES if k not in f]
    if lack:
        return Verdict(False, ["spec:unread agreement_schematic"], f"{label}: coarse codes {lack} not in the deck")
    vals = {"coarse_monotonic": min_step(sweep, "coarse") / 1e6,
            "agreement_schematic": highest(abs(model_f(k) / f[k] - 1) * 100 for k in MODEL_CODES)}
    bad = [k for k, v in vals.items() if not blk.spec.check(k, v)]
    det = ", ".join(f"{k} {v:.4g} {blk.spec.figures[k].unit}" for k, v in vals.items())
    return Verdict(not bad, [f"spec:unread {k}" if math.isnan(vals[k]) else f"spec:{k}" for k in bad],
                   f"{label}: {det}")


FINE_STEP_WORDS = [(16, k) for k in range(4)]
# the step of bit 0 against the LSB: at least this fraction of it, else the step is missing
FINE_STEP_FRACTION = 0.25


def _word_of(r):
    """(coarse, fine) of a row; the row itself when it is not a row with both."""
    return (r["coarse"], r["fine"]) if isinstance(r, dict) and "coarse" in r and "fine" in r else r


_number = finite_number         # a finite number (not a bool, NaN or an infinity)


def fine_step_verdict(blk, rows: list) -> Verdict:
    """The fine-step part from the rows of FINE_STEP_WORDS (in order): the step 0 -> 1 (bit 0) at
    least FINE_STEP_FRACTION of the LSB, (f(0) - f(2)) / 2 (half of bit 1's step; with the bits
    adding up, the mean of the steps 1 -> 2 and 2 -> 3), on magnitudes (either direction of the
    code). A row missing, out of order, without a frequency or with a NaN one: 'fine step unread';
    a row whose closing windows do not prove it settled: 'fine step not settled'; a zero LSB (bit 1
    moves nothing, the step cannot be judged): 'fine LSB zero'. None of them is the fault's reason,
    'fine step missing', which needs both numbers read, settled, and the LSB there."""
    from blocks.dco.block import not_settled
    got = [_word_of(r) for r in rows]
    if got != FINE_STEP_WORDS:
        return Verdict(False, ["fine step unread"], f"the rows are words {got}, expected {FINE_STEP_WORDS}")
    f = [r["freq"] if "freq" in r else None for r in rows]
    if not all(_number(x) for x in f):
        return Verdict(False, ["fine step unread"], f"a frequency is missing or NaN: {f}")
    moved = not_settled(blk, rows, lambda r: f"word {r['coarse']},{r['fine']}", "the fine-step deck's rows")
    if moved:
        return Verdict(False, ["fine step not settled"], moved)
    step0, lsb = f[0] - f[1], (f[0] - f[2]) / 2
    if lsb == 0:
        return Verdict(False, ["fine LSB zero"],
                       f"f(16,0) = f(16,2) = {f[0] / 1e6:.6g} MHz: no LSB to judge the step by")
    ok = bool(abs(step0) >= FINE_STEP_FRACTION * abs(lsb))
    return Verdict(ok, [] if ok else ["fine step missing"],
                   f"fine step 0->1 {step0 / 1e6:.3g} MHz against the LSB {lsb / 1e6:.3g} MHz")


def fine_step(blk, ctx) -> dict:
    """Fine codes 0..3 at coarse 16 on the C-only extraction of the copy's tile (tt 27 C, typical
    supply): the step of bit 0 must be there, at least a quarter of the LSB (fine_step_verdict)."""
    from blocks.dco import pex
    from blocks.dco.jobs import stepped
    lay = ctx["layout_dir"]
    d = lay / "pex_c"
    pex.build(blk.sizing(), lay, d, rc=False)
    pt = _point(blk, "tt", 27, "typ", view="extracted_c")
    rows = stepped(pt, blk.sizing(), FINE_STEP_WORDS, "_fine_check", dut=d / "dco_pex_sim.spice")
    return {"fine_step": fine_step_verdict(blk, rows)}


def readback(blk, ctx) -> dict:
    """The spiral read-back on the copy's GDS: L and R recomputed from the drawn spiral against the
    model cell of the copy's sizing (readback_verdict)."""
    from blocks.dco import netlist
    from finetank.devices import readback as rb
    s = blk.sizing()
    return {"readback": readback_verdict(rb.run(ctx["layout_dir"], "dco", netlist.spiral_geom(s), netlist.f_model(s)))}


def readback_verdict(r: dict) -> Verdict:
    """The readback part from finetank.devices.readback.run's result: 'readback:<quantity>' for each
    row that failed (L_nH, Rdc_ohm, turns, width, spacing, outer, turns_consistent). No rows, a row
    without its name or ok, or a pass flag that is not a bool or contradicts the rows: FaultError
    (never a verdict)."""
    rows = r["rows"]
    if not isinstance(rows, list) or not rows:
        raise FaultError(f"read-back: rows {rows!r:.60}: expected a list of rows")
    for i, row in enumerate(rows):
        lack = [k for k in ("name", "ok") if not isinstance(row, dict) or k not in row]
        if lack:
            raise FaultError(f"read-back: row {i}: no {', '.join(lack)}")
    bad = [row["name"] for row in rows if not row["ok"]]
    if not isinstance(r["pass"], bool) or r["pass"] != (not bad):
        raise FaultError(f"read-back: pass is {r['pass']!r:.20} with failing rows {bad}")
    return Verdict(r["pass"], [f"readback:{b}" for b in bad],
                   f"read-back {'pass' if r['pass'] else 'fail'} {bad[:3]}")


# ---------------------------------------------------------------- what each check runs (CI budget)
def _startup_cost(blk, args: dict) -> list:
    from blocks.dco.jobs import startup_deck
    return [startup_deck("schematic")]


def _prepare_startup_cost(blk, args: dict) -> list:
    """noise_at's decks, unless the CI's benches ran the start-up bench at that point (cached)."""
    from blocks.dco.jobs import noise_decks
    return [] if _is_check_point(blk, _point(blk, **args)) else noise_decks()


def _is_check_point(blk, pt) -> bool:
    from finetank import pvt
    return any(p.pvt == pt.pvt and "startup" in pvt.benches_at(blk.spec, p)
               for p in pvt.check_set(blk.spec, ["schematic"]))


def _coarse_cost(blk, args: dict) -> list:
    from blocks.dco.jobs import coarse_words, stepped_ns
    return [Deck("schematic", stepped_ns(coarse_words("short")), 1)]


def _fine_step_cost(blk, args: dict) -> list:
    from blocks.dco.jobs import stepped_ns
    return [Deck("extracted_c", stepped_ns(FINE_STEP_WORDS), 1)]


COST = {"layout": lambda blk, args: [], "startup": _startup_cost, "coarse_vs_model": _coarse_cost,
        "fine_step": _fine_step_cost, "readback": lambda blk, args: []}
# run in the main tree before the copies (shared inputs of a check), with what each runs
PREPARE = {"startup": prepare_startup}
PREPARE_COST = {"startup": _prepare_startup_cost}
