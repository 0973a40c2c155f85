"""The DCO's planted faults (the brief's five, and nine more, four of them just past a limit): each
is a small, named, data-driven change to a copy of the design under build/dco/faults/ (never the
sources), with the check that must catch it and the reason. Run by the shared harness
(finetank.faults) beside an unfaulted control."""
from __future__ import annotations

import copy

import yaml

from finetank.budget import Deck
from finetank.devices import readback as rb
from finetank.faults import Fault, Verdict, drc_verdict, layout_check_verdict, layout_fault, lvs_verdict
from . import behav, netlist
from .benches import common as c, tran
from .jobs import RELATIVE_TSTEP, STARTUP_T, adjacent_steps, coarse_words, stepped


def pair_third(s: dict) -> dict:
    return pair_width(s, round(s["pair"]["w_finger"] / 3, 2))


def msb_half(s: dict) -> dict:
    f = copy.deepcopy(s)
    n = s["coarse"]["bits"]
    units = [{"mim_m": 2 ** i, "sw_m": 2 ** i} for i in range(n)]
    units[-1]["mim_m"] = 2 ** (n - 1) // 2
    f["coarse"]["units"] = units
    return f


def _spec_verdict(blk, values: dict, where: str) -> Verdict:
    """Spec rows (figure -> measured, or (measured, note)) held against the block's spec."""
    values = {k: v if isinstance(v, tuple) else (v, "") for k, v in values.items()}
    bad = [k for k, (v, _) in values.items() if not blk.spec.check(k, v)]
    det = ", ".join(f"{k} {v:.4g} {blk.spec.figures[k].unit}" + (f" ({n})" if n else "") for k, (v, n) in values.items())
    return Verdict(not bad, [f"spec:{k}" for k in bad], f"{where}: {det}")


def pair_width(s: dict, w: float) -> dict:
    f = copy.deepcopy(s)
    f["pair"]["w_finger"] = w
    return f


def _startup(blk, pt, sizing: dict, tag: str) -> tuple:
    """The start-up bench (supply ramp, the unfaulted design's .noise-sized noise sources, seed 1) on
    both start-up words of `sizing` at pt -> (rows, t90 in ns or NaN, note)."""
    from .block import startup_ns
    from .jobs import noise_at
    nz = noise_at(pt, blk.sizing())
    rows = tran.run(pt, [(31, 15), (0, 0)], sizing, startup=True, noise_rms=nz["trnoise_rms"],
                    noise_nt=nz["trnoise_nt"], tstop=STARTUP_T[0], window=STARTUP_T[1], tag=tag,
                    tstep=RELATIVE_TSTEP)
    t90, note = startup_ns(blk, rows)
    return rows, t90, note


def startup_reason(blk, t90: float, note: str) -> list:
    """Why the start-up row fails: it never started, it did not settle, or it started late."""
    if blk.spec.check("startup", t90):
        return []
    return ["startup:none" if note.startswith("no start-up") else
            "startup:not settled" if note.startswith("not settled") else "startup:late"]


def run_pair_third(blk, faulted: bool) -> Verdict:
    """Pair width cut to a third: no start-up at ss 125 C. The check is whether the oscillator
    starts at all: the amplitude at the end of the start-up bench's supply-ramp run, on both start-up
    words, against the spec's started_v (its start-up row's 'never started' threshold)."""
    s = blk.sizing()
    pt = c.Point("ss", 125.0, blk.spec.vdd_typ)
    su, _, _ = _startup(blk, pt, pair_third(s) if faulted else s,
                        "_fault_pair" if faulted else "_fault_pair_control")
    v0 = blk.spec.figures["startup"].params["started_v"]
    dead = [r for r in su if not r["amp"] >= v0]
    det = ", ".join(f"word {r['coarse']},{r['fine']} ends at {r['amp']:.3g} V" for r in su)
    return Verdict(not dead, ["startup:none"] if dead else [],
                   f"ss 125 C, start-up bench ({STARTUP_T[0] * 1e9:g} ns): {det} (started: >= {v0:g} V)")


# the pair's finger width that makes start-up just miss the limit at ss 125 C 1.62 V (um; the
# committed finger is 2.5 um): hand analysis section 7 (the growth rate against gm(W)), then simulated
PAIR_EDGE_W = 1.62


def run_pair_startup_edge(blk, faulted: bool) -> Verdict:
    """Pair finger width cut only as far as makes start-up miss 20 ns at ss 125 C 1.62 V: the
    start-up row itself (t90 against the settled amplitude, settle proof) fails as 'late', beside
    the unfaulted design's run at the same point (the CI's own start-up bench there: same deck,
    same noise seed)."""
    from .block import startup_ns
    s = blk.sizing()
    pt = c.Point("ss", 125.0, blk.spec.conditions["supply"]["min"])
    if faulted:
        _, t90, note = _startup(blk, pt, pair_width(s, PAIR_EDGE_W), "_fault_pair_edge")
    else:                       # the CI's own start-up bench of the unfaulted design at this point
        t90, note = startup_ns(blk, _ci_result(blk, pt)["startup"]["rows"])
    why = startup_reason(blk, t90, note)
    w = PAIR_EDGE_W if faulted else s["pair"]["w_finger"]
    return Verdict(not why, why, f"ss 125 C {pt.vdd:g} V, pair finger {w:g} um: start-up {t90:.4g} ns "
                                 f"(limit {blk.spec.limit_text('startup')}; {note})")


def _ci_result(blk, pt) -> dict:
    """The CI benches' unfaulted run at a schematic check point: the control of the spec faults."""
    import json
    path = c.BUILD / "results" / "check" / "schematic.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: the control is the CI's own run of the unfaulted design")
    return json.loads(path.read_text())["points"][pt.key]


def _tt_result(blk) -> dict:
    return _ci_result(blk, c.Point("tt", 27.0, blk.spec.vdd_typ))


def run_msb_half(blk, faulted: bool) -> Verdict:
    """Coarse MSB halved: coarse monotonicity fails, and the behavioural model (the intended design's
    unit capacitances, as the CI's drive bench fitted them) disagrees with the transistor frequency.
    The control is the CI's own coarse sweep of the unfaulted design at the same point and window;
    the faulted sweep runs the same (short) form."""
    s = blk.sizing()
    ref = _tt_result(blk)
    if faulted:
        pt = c.Point("tt", 27.0, blk.spec.vdd_typ, form="short")
        rows = stepped(pt, msb_half(s), coarse_words(pt.form), "_fault_msb")
        sweep = [r for r in rows if r["fine"] == 8]
    else:
        sweep = ref["sweeps"]["coarse"]
    f = {r["coarse"]: r["freq"] for r in sweep}
    min_step = min(x for _, x in adjacent_steps(sweep, "coarse")) / 1e6
    model = behav.Model(netlist.spiral_model(s), behav.CapTable.from_dict(ref["model"]["cap_table"]))
    err = max(abs(model.f(k, 8) / f[k] - 1) * 100 for k in (0, 15, 16, 31))
    return _spec_verdict(blk, {"coarse_monotonic": min_step, "agreement_schematic": err},
                         "tt 27 C, coarse sweep" + ("" if faulted else " (the CI's run)"))


FINE_STEP_WORDS = [(16, k) for k in range(4)]


def fine_step(blk, out, faulted: bool) -> Verdict:
    """Fine codes 0..3 at coarse 16 on the C-only extraction of the (faulted or unfaulted) tile: the
    step of bit 0 must be there (>= 25 % of the mean of the next two steps)."""
    from . import pex
    d = out / "pex"
    pex.build(blk.sizing(), out, d, rc=False)
    rows = stepped(c.Point("tt", 27.0, blk.spec.vdd_typ, "extracted_c"), blk.sizing(), FINE_STEP_WORDS,
                   "_fault_fine" + ("" if faulted else "_control"), dut=d / "dco_pex_sim.spice")
    f = [r["freq"] for r in rows]
    step0, step1 = f[0] - f[1], (f[0] - f[2]) / 2
    ok = abs(step0) >= 0.25 * step1
    return Verdict(ok, [] if ok else ["fine step missing"],
                   f"fine step 0->1 {step0 / 1e6:.3g} MHz vs LSB {step1 / 1e6:.3g} MHz")


def run_spiral_mismatch(blk, faulted: bool) -> Verdict:
    """The drawn spiral differs from the model cell (track 2 um narrower): the read-back must fail."""
    from finetank.layout import flow
    s = blk.sizing()
    lay = blk.build / "layout"
    if faulted:
        f = copy.deepcopy(s)
        f["spiral"]["width"] = s["spiral"]["width"] - 2.0
        lay = blk.build / "faults" / "spiral_mismatch"
        lay.mkdir(parents=True, exist_ok=True)
        (lay / "sizing.yaml").write_text(yaml.safe_dump(f))
        flow.main_flow(blk, lay / "sizing.yaml", lay, log=lambda m: None, rc=False, drc=False)
    r = rb.run(lay, "dco", netlist.spiral_geom(s), netlist.f_model(s))
    bad = [row.get("name") for row in r["rows"] if not row["ok"]]
    return Verdict(r["pass"], [f"readback:{b}" for b in bad], f"read-back {'pass' if r['pass'] else 'fail'} {bad[:3]}")


FAULTS = [
    Fault("pair_third", "pair finger width cut to a third (schematic)", "start-up at ss 125 C",
          ["startup:none"], run_pair_third, brief="the pair's width cut to a third (no start-up at ss)"),
    Fault("msb_half", "coarse MSB capacitor halved (schematic)", "spec at tt 27 C",
          ["spec:coarse_monotonic", "spec:agreement_schematic"], run_msb_half,
          brief="the coarse MSB capacitor halved (monotonicity and agreement fail)"),
    layout_fault("tank_tail_short", "met4 strap from the tail strap to the outp trunk", "lvs",
                 ["lvs:net"], lvs_verdict, brief="a tank node shorted to the tail (LVS fails)"),
    layout_fault("fine_drain_open", "fine-bank bit 0 MOS caps: S/D not connected to fb0",
                 "lvs + fine step (extracted)", ["lvs:net", "fine step missing"], lvs_verdict, extra=fine_step,
                 brief="one fine-bank switch drain opened (LVS fails, and one code step goes missing)"),
    Fault("pair_startup_edge", f"pair finger width {PAIR_EDGE_W:g} um (schematic): start-up just past 20 ns",
          "start-up at ss 125 C 1.62 V", ["startup:late"], run_pair_startup_edge),
    layout_fault("mim_spacing", "two MiM units of the MSB 0.3 um closer than the capm spacing rule", "drc",
                 ["klayout:capm.2a", "magic:MiM cap spacing"], drc_verdict, brief="MiM spacing cut (DRC fails)"),
    layout_fault("mim_spacing_edge", "two MiM units of the MSB one grid step (5 nm) under the capm spacing rule",
                 "drc", ["klayout:capm.2a", "magic:MiM cap spacing"], drc_verdict),
    layout_fault("fine_w_grid", "one unit of the fine MSB drawn one W step (10 nm) wider than its netlist",
                 "lvs", ["lvs:property"], lvs_verdict),
    layout_fault("fine_w_ref", "one unit of the fine MSB one grid step (5 nm) wider in the LVS reference than drawn",
                 "lvs", ["lvs:property"], lvs_verdict),
    layout_fault("pair_missized", "the pair drawn with L 0.20 um against 0.15 um in its netlist", "lvs",
                 ["lvs:property"], lvs_verdict),
    layout_fault("net_open", "bias resistor RBP0 not connected to dp0", "lvs", ["lvs:net"], lvs_verdict),
    layout_fault("no_guard_ring", "guard ring omitted", "layout: guard ring", ["guard_ring:missing"],
                 layout_check_verdict("guard_ring")),
    layout_fault("no_shield", "ground shield omitted", "layout: shield", ["shield:missing"],
                 layout_check_verdict("shield")),
    Fault("spiral_mismatch", "spiral drawn 2 um narrower than the model cell", "spiral read-back",
          ["readback:"], run_spiral_mismatch),
]


def fault_cost(blk) -> list:
    """What the faults stage runs in ngspice (CI budget, finetank.budget): the start-up bench for
    pair_third (faulted and control, at ss 125 C and the typical supply, with that point's .noise
    sizing) and pair_startup_edge (faulted; its control is the CI's run), the short coarse deck for
    msb_half (faulted; its control is the CI's run), and the fine steps of fine_drain_open (faulted
    and control, C-only extraction)."""
    from .jobs import coarse_words, noise_decks, stepped_ns
    su = Deck("schematic", 2 * STARTUP_T[0] * 1e9, 1)
    fine = Deck("extracted_c", stepped_ns(FINE_STEP_WORDS), 1)
    return ([su, su] + noise_decks() + [su] + [Deck("schematic", stepped_ns(coarse_words("short")), 1)]
            + [fine, fine])
