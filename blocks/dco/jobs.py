"""The DCO's benches as jobs of the shared runner (finetank.characterise): each takes a condition
point and the sizing and returns the raw figures of that bench. The spec names them (benches:)."""
from __future__ import annotations

import json
import math
import threading

import numpy as np

from finetank import settle
from finetank.budget import NO_DUT, Deck
from finetank.sim import json_default

from . import behav, netlist
from .benches import ac_tank, common as c, drive, noise, tran

K_B = 1.380649e-23
MID = (16, 8)
# Code-stepped sweeps (docs/dco/settle.md): one transient per sweep, from the operating point with a
# kick, its code pins PWL. The first word is read after `first` (the oscillation builds up and the
# tail-gate filter relaxes after the tail node's shift, tau ~ 5 ns); every later word after a hold:
# `coarse` when the step flips a coarse bit (its switch nodes swing 1.8 V through their bias
# resistors, the inverter and the extracted wiring, tau ~ 1.5-2 ns: within 2 mV after ~6.5 tau),
# `fine` when only fine bits change (the MOS caps are driven directly). Each word's closing `window` is its reading and its settle proof (s).
SWEEP_T = dict(first=20e-9, coarse=18e-9, fine=6e-9, window=5e-9, kick_at=0.02e-9)
# the corner words in the order the stepped words deck runs them (few units switched off per step)
WORD_ORDER = sorted(c.CORNER_WORDS)
# (tstop, closing window) of the start-up bench, s (see docs/dco/settle.md)
STARTUP_T = (60e-9, 20e-9)
# the start-up bench's words, in the order it runs them (job_startup): the band ends
STARTUP_WORDS = [(0, 0), (2 ** c.NC - 1, 2 ** c.NF - 1)]
# the code-stepped deck: power-up at (16, 8), then fine 8 -> 7 -> 8, coarse 16 -> 15 -> 16, and
# 16 -> 0 -> 31 -> 0 (the 16 -> 0 step is on the way); the fine 7 -> 8 pair sets the +-1 LSB band
STEP_WORDS = [(16, 8), (16, 7), (16, 8), (15, 8), (16, 8), (0, 8), (31, 8), (0, 8)]
LSB_PAIR = ((16, 7), (16, 8))
# s: power-up segment, hold per code step, closing window of each segment (two halves: the settle
# proof), kick after the supply ramp, cycles per frequency estimate (docs/dco/settle.md)
STEPS_T = dict(power_up=40e-9, hold=25e-9, window=5e-9, kick_at=0.6e-9, cycles=2)
# maximum time step of the start-up and code-stepped benches: they read only quantities relative to
# the same run's settled frequency and amplitude (t90, settling to +-1 LSB, the settle proof); a 10 ps
# step lowers the whole run's f, which cancels (docs/dco/settle.md gives the shift, with its run),
# for half the CPU
RELATIVE_TSTEP = 10e-12


def sweep_ends(words: list) -> tuple:
    """(edges, ends): where each word's segment starts and ends in a code-stepped sweep."""
    ends = [SWEEP_T["first"]]
    for a, b in zip(words, words[1:]):
        ends.append(ends[-1] + SWEEP_T["coarse" if a[0] != b[0] else "fine"])
    return [0.0] + ends[:-1], ends


def stepped(pt, s, words: list, tag: str, dut=None) -> list:
    """The words read one after another in one code-stepped transient (rows as tran.run's); dut: an
    explicit DUT netlist (another extraction) instead of the view's own."""
    edges, ends = sweep_ends(words)
    data, probes = tran.run_steps(pt, words, edges, s, tstop=ends[-1], kick_at=SWEEP_T["kick_at"],
                                  tag=tag, ramp=False, dut=dut)
    return c.segment_rows(pt, data, probes, words, ends, SWEEP_T["window"])


def job_words(pt, s):
    """The corner words in one code-stepped transient: frequency, amplitude, supply current (a
    point that runs the sweeps reads them from its coarse deck)."""
    rows = {(r["coarse"], r["fine"]): r for r in stepped(pt, s, WORD_ORDER, "_words")}
    return dict(words=[rows[w] for w in c.CORNER_WORDS])


def job_model(pt, s):
    """The behavioural model's table at this point, from the drive bench alone (no transient)."""
    return dict(cap_table=drive.fit_table(pt, s).as_dict())


def agree(words: list, cap_table: dict, s: dict, where: str = "cap_table", at: tuple | None = None) -> list:
    """The model's frequency and amplitude beside the transistor's, per corner word. where: the
    table's file and point (named by a CapTableError); at: (corner, temp, view) it must belong to."""
    model = behav.Model(netlist.spiral_model(s), behav.CapTable.from_dict(cap_table, where, at=at))
    out = []
    for r in words:
        fm = model.f(r["coarse"], r["fine"])
        out.append(dict(coarse=r["coarse"], fine=r["fine"], f_tr=r["freq"], f_model=fm,
                        amp_model=model.amp(r["coarse"], r["fine"], fm), err_pct=100 * (fm / r["freq"] - 1)))
    return out


def carry_codes(bits: int, last: bool = True) -> list:
    """The codes of a binary-weighted bank (C grows with the code) whose adjacent steps hold its
    extreme steps in Hz, and both end codes. The step k -> k+1 of carry class j (k ends in j ones)
    adds the same capacitance for every such k (the units add up), while |df/dC| shrinks as C grows:
    the class's largest |step| is its first instance (2^j - 1 -> 2^j), and its smallest signed step
    its first (a negative class) or its last (2^n - 1 - 2^j -> 2^n - 2^j; a positive class).
    last: also the last instances (a sweep read for its smallest step)."""
    top = 2 ** bits - 1
    out = {0, top}
    for j in range(bits):
        out |= {2 ** j - 1, 2 ** j}
        if last:
            out |= {top - 2 ** j, top - 2 ** j + 1}
    return sorted(out)


# the short forms CI runs (sign-off runs every code). Coarse (read for its smallest step): the carry
# codes, and every code from 0 to TOP_CODES[1] so that the in-band code nearest 2.6 GHz (1 to 5 at
# the check points, a5ae3f7..64b5593) and its neighbours are measured; fine (read for its largest
# step, the fine LSB, and its range): the first carry codes and the last code
TOP_CODES = (0, 8)
SHORT_COARSE = sorted(set(carry_codes(c.NC)) | set(range(TOP_CODES[0], TOP_CODES[1] + 1)))
SHORT_FINE = carry_codes(c.NF, last=False)


def sweep_codes(form: str) -> tuple:
    """(coarse codes at fine 8, fine codes at the top code) of a sweep's form."""
    if form == "full":
        return list(range(2 ** c.NC)), list(range(2 ** c.NF))
    if form == "short":
        return SHORT_COARSE, SHORT_FINE
    raise ValueError(f"unknown form {form!r}")


def coarse_words(form: str) -> list:
    """The coarse deck's words: the band ends around the coarse codes at fine 8."""
    return [(0, 0)] + [(k, 8) for k in sweep_codes(form)[0]] + [(2 ** c.NC - 1, 2 ** c.NF - 1)]


def _numbers(vals) -> list:
    """The values as floats; a value that is no number (a string such as "0.9", a bool, None) is a
    TypeError naming it, never float() of it (the spec check turns it into the point's failing rows)."""
    vals = list(vals)
    bad = [v for v in vals if isinstance(v, bool) or not isinstance(v, (int, float))]
    if bad:
        raise TypeError(f"not a number: {bad[0]!r}")
    return [float(v) for v in vals]


def lowest(vals) -> float:
    """min that propagates NaN (Python's min hides a NaN that is not first); NaN when empty."""
    vals = _numbers(vals)
    return float("nan") if not vals or any(math.isnan(v) for v in vals) else min(vals)


def highest(vals) -> float:
    """max that propagates NaN (as lowest)."""
    vals = _numbers(vals)
    return float("nan") if not vals or any(math.isnan(v) for v in vals) else max(vals)


def adjacent_steps(rows: list, key: str) -> list:
    """(code, f(code) - f(code + 1)) for every pair of adjacent codes among the rows (code: the
    row's `key`, 'coarse' or 'fine')."""
    f = {r[key]: r["freq"] for r in rows}
    return [(k, f[k] - f[k + 1]) for k in sorted(f) if k + 1 in f]


def min_step(rows: list, key: str) -> float:
    """The smallest signed adjacent step f(code) - f(code + 1) (a negative one: the codes are not
    monotonic there); NaN when a frequency is NaN or no two adjacent codes were read."""
    return lowest(x for _, x in adjacent_steps(rows, key))


def _placeable(code, freq) -> None:
    """A coarse row's frequency top_code can place by: a number (TypeError naming the code) and not
    NaN (ValueError naming the code)."""
    if isinstance(freq, bool) or not isinstance(freq, (int, float)):
        raise TypeError(f"coarse code {code}: frequency {freq!r:.40} is not a number: no top code placed")
    if math.isnan(freq):
        raise ValueError(f"coarse code {code}: frequency is NaN: no top code placed")


def top_code(rows: list, f_top: float = 2.6e9) -> int:
    """The coarse code whose frequency is nearest f_top, at most the second-highest code (its next
    code sets the coarse step). A form that does not measure that code and its neighbours cannot
    place it: an error naming the codes it has. A frequency that is no number (TypeError) or NaN
    (ValueError) is an error naming its code: the nearest code cannot be placed beside it (min()
    over |f - f_top| chose by the NaN's place: a NaN at code 0 gave 0, one at the true top the
    next nearest code)."""
    if not rows:
        raise ValueError("no rows: no coarse code to place the top code by")
    f = {r["coarse"]: r["freq"] for r in rows}
    codes = sorted(f)
    for k in codes:
        _placeable(k, f[k])
    best = min(codes, key=lambda k: abs(f[k] - f_top))
    best = min(best, 2 ** c.NC - 2)
    need = {k for k in (best - 1, best, best + 1) if 0 <= k < 2 ** c.NC}
    if not need <= set(codes):
        raise ValueError(f"the top code near {f_top / 1e9:g} GHz is {best} by the measured codes, but "
                         f"{sorted(need - set(codes))} were not measured (codes: {codes})")
    return best


def fine_lsb(fine: list) -> float:
    """The fine LSB: the largest |step| over adjacent fine codes (NaN when a frequency is NaN or no
    two adjacent codes were read)."""
    return highest(abs(x) for _, x in adjacent_steps(fine, "fine"))


def fine_stats(rows) -> dict:
    """The fine sweep's steps at one coarse code: largest |step| over adjacent codes, range from code
    0 to the last, and the DNL of each adjacent step against the mean LSB (keyed by its lower code)."""
    steps = adjacent_steps(rows, "fine")
    f = {r["fine"]: r["freq"] for r in rows}
    last = max(f)
    lsb = (f[0] - f[last]) / last
    return dict(code=rows[0]["coarse"], lsb_max=fine_lsb(rows), range=float(f[0] - f[last]),
                dnl={int(k): float(x / lsb - 1) for k, x in steps})


def fine_range_steps(coarse: list, fine: list, top: int) -> float:
    """The fine range at coarse code `top` (f(fine 0) - f(its last fine code)) in coarse steps there
    (f(top) - f(top + 1), from the coarse rows). Rows that cannot give it are a ValueError naming
    what is missing: no fine row, a fine row at another coarse code, fine code 0 or a second fine
    code not read, coarse code top or top + 1 not read, or a zero coarse step (the range would be
    infinitely many steps)."""
    if not fine:
        raise ValueError("no rows: sweeps.fine is empty")
    other = sorted({r["coarse"] for r in fine} - {top})
    if other:
        raise ValueError(f"sweeps.fine holds coarse codes {other}, not only the top code {top}")
    ff = {r["fine"]: r["freq"] for r in fine}
    if 0 not in ff or len(ff) < 2:
        raise ValueError(f"sweeps.fine needs fine code 0 and a later code, has {sorted(ff)}")
    fc = {r["coarse"]: r["freq"] for r in coarse}
    lack = [k for k in (top, top + 1) if k not in fc]
    if lack:
        raise ValueError(f"sweeps.coarse lacks coarse code {lack} (the coarse step at the top code {top})")
    step = fc[top] - fc[top + 1]
    if step == 0:
        raise ValueError(f"sweeps.coarse: zero coarse step at the top code {top}")
    return float((ff[0] - ff[max(ff)]) / step)


def sweep_figures(coarse: list, fine: list, top: int) -> dict:
    """The sweeps' figures from their rows (the job stores them; block.measure recomputes them from
    the stored rows and fails a figure whose stored value differs): the smallest coarse step, the
    fine LSB and smallest fine step, the fine range in Hz and in coarse steps at the top code."""
    fst = fine_stats(fine)
    f = {r["coarse"]: r["freq"] for r in coarse}
    return dict(fine_code_top=top, fine_lsb=fine_lsb(fine), fine_min_step=min_step(fine, "fine"),
                fine_range=fst["range"], coarse_step_at_top=float(f[top] - f[top + 1]),
                fine_range_steps=fine_range_steps(coarse, fine, top),
                coarse_min_step=min_step(coarse, "coarse"), fine_at=[fst])


def job_sweeps(pt, s):
    """The coarse codes of the point's form (fine 8), between (0, 0) and (31, 15), then the fine
    codes of its form at the in-band code nearest 2.6 GHz, each sweep one code-stepped transient.
    The coarse deck holds every corner word, so it yields the corner-word bench as well (PROVIDES).
    Full form (sign-off): every code; short form (CI): sweep_codes('short')."""
    codes, fcodes = sweep_codes(pt.form)
    rows = stepped(pt, s, coarse_words(pt.form), "_coarse")
    by = {(r["coarse"], r["fine"]): r for r in rows}
    coarse = [by[(k, 8)] for k in codes]
    words = dict(words=[by[w] for w in c.CORNER_WORDS])
    top = top_code(coarse)
    fine = stepped(pt, s, [(top, k) for k in fcodes], "_fine")
    return dict(_provides={"words": words}, form=pt.form, coarse=coarse, fine=fine,
                **sweep_figures(coarse, fine, top))


_NOISE_LOCKS: dict = {}
_NOISE_LOCKS_LOCK = threading.Lock()


def noise_at(pt, s) -> dict:
    """The .noise sizing of the noise sources depends on the corner, temperature and supply, not
    on the view (one pair device at the schematic's static bias): computed once per P/T/V and kept
    beside the sizing it was made for (the schematic and extracted start-up benches share it),
    written through finetank.sim.json_default (a value JSON cannot hold: a TypeError naming the file)."""
    f = c.BUILD / "sim" / f"noise_{pt.corner}_{pt.temp:g}C_{pt.vdd:g}V_{c.sizing_tag(s)}.json"
    with _NOISE_LOCKS_LOCK:
        lock = _NOISE_LOCKS.setdefault(f.name, threading.Lock())
    with lock:                  # two benches at one P/T/V run it once
        if f.exists():
            return json.loads(f.read_text())
        nz = noise.run(pt, s)
        try:
            text = json.dumps(nz, default=json_default)
        except TypeError as e:
            raise TypeError(f"{f}: {e}") from None
        f.parent.mkdir(parents=True, exist_ok=True)
        tmp = f.with_suffix(f".{id(nz)}.tmp")
        tmp.write_text(text)
        tmp.replace(f)
        return nz


def job_startup(pt, s):
    """.noise at the static bias sizes the fixed-seed noise sources (checked against a transient-noise PSD),
    then start-up from a supply ramp with those sources as the only excitation, run STARTUP_T long:
    its closing window proves the amplitude settled, and t90 is read against that amplitude."""
    nz = noise_at(pt, s)
    rows = tran.run(pt, STARTUP_WORDS, s, startup=True, noise_rms=nz["trnoise_rms"],
                    noise_nt=nz["trnoise_nt"], tstop=STARTUP_T[0], window=STARTUP_T[1], tag="_su",
                    tstep=RELATIVE_TSTEP)
    return dict(rows=rows, noise=nz)


def step_edges(words: list) -> list:
    """Start of each word's segment in the code-stepped deck: power-up, then a hold per step."""
    return [0.0] + [STEPS_T["power_up"] + k * STEPS_T["hold"] for k in range(len(words) - 1)]


def steps_analysis(data, probes: list, words: list, edges: list, t_end: float, vdd: float) -> dict:
    """Per segment of the code-stepped deck: its closing windows (settle proof), its settled
    frequency and amplitude, and its settling time: from the segment's start (the supply ramp, or
    the code step) until the frequency (zero crossings over STEPS_T['cycles'] cycles) stays within
    +-1 LSB of the settled value, the LSB being |f(16,7) - f(16,8)| settled in this same deck (the
    fine 7 -> 8 step's two segments)."""
    t, vd = data[:, 0], data[:, 1]
    cols = c.columns(data, probes)
    ends = list(edges[1:]) + [t_end]
    segs = []
    for k, (w, t0, t1) in enumerate(zip(words, edges, ends)):
        cw = settle.closing_windows(t, vd, cols, t1, STEPS_T["window"])
        segs.append(dict(step="power-up" if k == 0 else f"{words[k - 1][0]},{words[k - 1][1]} -> {w[0]},{w[1]}",
                         coarse=w[0], fine=w[1], vdd=vdd, t0=t0, t1=t1, freq=cw["span"]["freq"], amp=cw["span"]["amp"],
                         windows={"a": cw["a"], "b": cw["b"]}))
    k7 = next(k for k, sg in enumerate(segs) if (sg["coarse"], sg["fine"]) == LSB_PAIR[0])
    lsb = abs(segs[k7]["freq"] - segs[k7 + 1]["freq"])
    tm, f = settle.inst_freq(t, vd, STEPS_T["cycles"])
    for sg in segs:
        sg["settling"] = settle.settling_time(tm, f, sg["t0"], sg["t1"], sg["freq"], lsb)
    return dict(lsb=lsb, segments=segs, trace=_decimated(tm, f))


def _decimated(tm, f, n: int = 400) -> dict:
    """The instantaneous frequency, at most n points (datasheet plot)."""
    step = max(1, len(tm) // n)
    return dict(t=[float(x) for x in tm[::step]], f=[float(x) for x in f[::step]])


def job_steps(pt, s):
    """The frequency's settling after the supply ramp and after each code step of STEP_WORDS, in one
    transient whose code pins are PWL sources."""
    edges = step_edges(STEP_WORDS)
    t_end = edges[-1] + STEPS_T["hold"]
    data, probes = tran.run_steps(pt, STEP_WORDS, edges, s, tstop=t_end, kick_at=STEPS_T["kick_at"],
                                  tstep=RELATIVE_TSTEP)
    return dict(words=STEP_WORDS, edges=edges, **steps_analysis(data, probes, STEP_WORDS, edges, t_end, pt.vdd))


def ac_words(form: str) -> list:
    """The .ac words: the coarse codes of the form's sweep (fine 8), and the band ends (the phase
    noise at each needs the amplitude the sweep simulated there)."""
    return [(k, 8) for k in sweep_codes(form)[0]] + [(0, 0), (2 ** c.NC - 1, 2 ** c.NF - 1)]


def job_ac(pt, s):
    return ac_tank.run(pt, s, ac_words(pt.form))


def leeson(f0, q, rp, amp, F, df=1e6, temp_c=27.0):
    psig = amp ** 2 / (2 * rp)
    return 10 * math.log10(2 * F * K_B * (temp_c + 273.15) / psig * (1 + (f0 / (2 * q * df)) ** 2))


def phase_noise(ac_rows, word_rows, F, temp_c):
    """Leeson at each .ac word, with the amplitude and frequency simulated at that word (corner
    words first, else the coarse sweep)."""
    out = []
    amp = {(r["coarse"], r["fine"]): r["amp"] for r in reversed(word_rows)}
    freq = {(r["coarse"], r["fine"]): r["freq"] for r in reversed(word_rows)}
    for a in ac_rows:
        w = (a["coarse"], a["fine"])
        f0 = freq[w]
        pn = leeson(f0, a["q"], a["rp"], amp[w], F, temp_c=temp_c)
        out.append(dict(coarse=w[0], fine=w[1], f0=f0, rp=a["rp"], q=a["q"], amp=amp[w], pn_dbc=pn,
                        trend=4 * 10 * math.log10(f0) - 3 * 10 * math.log10(a["rp"])))
    return out


def job_pushing(pt, s):
    """Supply pushing around the point's supply: three words at the spec's three supplies."""
    res = {}
    for v in (1.62, 1.8, 1.98):
        res[v] = tran.run(pt.with_(vdd=v), [(0, 0), MID, (31, 15)], s, tag="_push")
    out = []
    for k in range(3):
        f = [res[v][k]["freq"] for v in (1.62, 1.8, 1.98)]
        out.append(dict(coarse=res[1.8][k]["coarse"], fine=res[1.8][k]["fine"], f=f,
                        mhz_per_v=(f[2] - f[0]) / 0.36 / 1e6))
    return out


# ---------------------------------------------------------------- what each bench runs (CI budget)
# finetank.budget counts the CI plan from these; flow.ci holds every stage's ngspice runs against it
def _ns(t: float) -> float:
    return t * 1e9


def stepped_ns(words: list) -> float:
    """Simulated ns of a code-stepped deck through `words` (stepped)."""
    return _ns(sweep_ends(words)[1][-1])


def noise_decks() -> list:
    """noise_at's decks where it runs (once per P/T/V, the first view that starts up there): the
    schematic's operating point, the .noise of one pair device, and the sizing's transient check."""
    return [Deck("schematic", 0.0, 1), Deck(NO_DUT, 0.0, 1), Deck(NO_DUT, _ns(noise.TR_CHECK_T), 1)]


def cost_words(pt, s) -> list:
    return [Deck(pt.view, stepped_ns(WORD_ORDER), 1)]


def cost_model(pt, s) -> list:
    return [Deck(pt.view, _ns((len(drive.words_for_fit()) + len(drive.AMPS)) * drive.CYCLES / drive.F_DRIVE), 1)]


def cost_sweeps(pt, s) -> list:
    fine = sweep_codes(pt.form)[1]
    return [Deck(pt.view, stepped_ns(coarse_words(pt.form)), 1), Deck(pt.view, stepped_ns([(0, k) for k in fine]), 1)]


def startup_deck(view: str) -> Deck:
    """The start-up bench's transient (both start-up words) in a view, without its noise sizing."""
    return Deck(view, len(STARTUP_WORDS) * _ns(STARTUP_T[0]), 1)


def cost_startup(pt, s) -> list:
    return (noise_decks() if pt.view == "schematic" else []) + [startup_deck(pt.view)]


def cost_steps(pt, s) -> list:
    return [Deck(pt.view, _ns(step_edges(STEP_WORDS)[-1] + STEPS_T["hold"]), 1)]


def cost_ac(pt, s) -> list:
    return [Deck(pt.view, 0.0, 1)]


def cost_pushing(pt, s) -> list:
    return [Deck(pt.view, 3 * _ns(tran.TSTOP), 1) for _ in (1.62, 1.8, 1.98)]


COST = {"words": cost_words, "model": cost_model, "sweeps": cost_sweeps, "startup": cost_startup,
        "steps": cost_steps, "ac": cost_ac, "pushing": cost_pushing}
