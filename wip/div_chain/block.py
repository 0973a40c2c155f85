"""The div_chain block's hooks for the shared flow (finetank.block): netlist, layout generator,
extraction, benches (JOBS), figures from bench results (measure), datasheet, own stages (its planted
faults: wip/README.md)."""
from __future__ import annotations

import math
from pathlib import Path

from . import jobs, netlist

CELL = "div_chain"
JOBS = {"long": jobs.job_long, "quick": jobs.job_quick}
JOB_ORDER = ["long", "quick"]          # the long deck first: no CPU idles behind it at the end


def render(blk, sizing: dict, view: str = "sim") -> str:
    return netlist.render(sizing, view)


def layout(blk, sizing: dict, workdir: Path, **kw):
    from . import layout as lay
    return lay.draw(sizing, Path(workdir))


def layout_checks(blk, gds: Path, notes: dict) -> dict:
    from . import layout as lay
    return lay.checks(gds, notes)


def extract(blk, sizing: dict, layout_dir: Path, out: Path, rc: bool = True) -> dict:
    from . import pex
    s = pex.build(Path(layout_dir), Path(out))
    print(pex.report(s))
    return s


def _fails(d: dict) -> list[str]:
    return [k for k, v in d.items() if not v["ok"]]


def _taps_note(d: dict) -> str:
    bad = _fails(d)
    ks = sorted(int(k) for k in d)
    cnt = ", ".join("%d: %d" % (k, d[str(k)]["n"]) for k in ks[-2:])
    fails = ", ".join("tap%s %s" % (k, d[k]["why"]) for k in bad)
    return f"taps {ks[0]}..{ks[-1]} counted ({cnt} half-periods)" + (f"; FAIL {fails}" if bad else "")


def _worst_duty(vals: list) -> float:
    vals = [float(v) for v in vals]
    if not vals or any(math.isnan(v) for v in vals):
        return float("nan")
    return max(vals, key=lambda v: abs(v - 50.0))


def measure(blk, p: dict) -> dict:
    out = {}
    vdd = float(p["vdd"])
    if "long" in p:
        L = p["long"]
        taps = L["taps"]
        bad = _fails(taps) + ([] if L["out"]["ok"] else ["out"])
        out["divides_1g5"] = (len(bad), _taps_note(taps) + f"; out {L['out']['n']} half-periods at N = 256")
        out["f_in_min_256"] = (jobs.F_LONG / 1e9 if not bad else float("nan"),
                               "divides at 1.5 GHz, N = 256 (lowest f_in of the spec)" if not bad
                               else f"does not divide at 1.5 GHz: {bad}")
        out["vol"] = (L["vol"] / vdd, f"VOL {L['vol'] * 1e3:.2f} mV over {L['n_lo']} low phases, 50 fF, N = 256")
        out["voh"] = (L["voh"] / vdd, f"VOH {L['voh']:.4f} V over {L['n_hi']} high phases, 50 fF, N = 256")
        out["input_edge"] = (L["t_edge"] * 1e12, "clk 10-90 % rise at the DUT pin, from the bench's two-inverter driver")
    if "quick" in p:
        Q = p["quick"]
        for f, fig in (("2", "divides_2g0"), ("2.72", "divides_2g72"), ("3", "divides_3g0")):
            d = Q["taps"][f]
            out[fig] = (len(_fails(d)), _taps_note(d) + "; taps 6..8: same cell, bracketed by taps 3..5 here and the 1.5 GHz count")
        ok = [s["f_in"] for s in Q["sweep"]]
        fmax = float("nan")
        for s in Q["sweep"]:
            if not s["ok"]:
                break
            fmax = s["f_in"] / 1e9
        top = Q["sweep"][-1]["f_in"] / 1e9
        out["f_in_max"] = (fmax, f"highest of {[x / 1e9 for x in ok]} GHz with every lower one dividing (taps 1..3)"
                           + (f"; >= {top:g} (top of the sweep)" if fmax == top else ""))
        c = Q["current"]
        out["supply_current"] = (c["idd"] * 1e3, f"f_in 2.72 GHz, N = 256, mean over {c['periods_tap5']} tap-5 periods")
        R = Q["ratio"]
        ch = R["changes"]
        out["ratio_settle"] = (max((x["settle_periods"] for x in ch), default=float("nan"))
                               if all(not math.isnan(x["settle_periods"]) for x in ch) else float("nan"),
                               "transitions " + ", ".join(f"{x['from']}->{x['to']}: {x['settle_periods']:.2f}" for x in ch))
        out["min_pulse"] = (R["min_pulse"], "shortest out pulse from the first sel change on, in input periods (2.72 GHz)")
    if "long" in p and "quick" in p:
        ch = p["quick"]["ratio"]["changes"]
        d = {f"N={x['N']}": x["duty"] for x in ch}
        d["N=256"] = p["long"]["duty_256"]
        w = _worst_duty(d.values())
        out["duty_cycle"] = (w, ", ".join(f"{k}: {v:.1f}" for k, v in d.items()))
    return out


def layout_rows(blk, summary: dict) -> dict:
    sides = [float(summary["width_um"]), float(summary["height_um"])]
    return {"tile": (float("nan") if any(math.isnan(x) for x in sides) else max(sides),
                     f"{summary['width_um']:.1f} x {summary['height_um']:.1f} um")}


def __getattr__(name):          # STAGES, datasheet are loaded on first use
    mod = {"STAGES": "stages", "datasheet": "datasheet"}.get(name)
    if mod is None or not (Path(__file__).parent / f"{mod}.py").exists():
        raise AttributeError(name)
    if name == "STAGES":
        from .stages import STAGES as S
        return S
    if name == "datasheet":
        from .datasheet import sections
        return sections
    raise AttributeError(name)
