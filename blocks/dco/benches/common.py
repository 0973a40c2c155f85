"""Shared pieces of the benches: DUT files per view, template rendering, waveform analysis."""
from __future__ import annotations

import os
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from finetank import block as block_mod, pex, settle, sim
from finetank.pvt import Point  # noqa: F401  (benches take a condition point)
from .. import netlist

HERE = Path(__file__).resolve().parents[1]
BUILD = block_mod.BUILD / HERE.name
NC, NF = 5, 4
# corner words (coarse, fine) in capacitor-on terms: all off, all on, mid, each coarse-bit boundary
CORNER_WORDS = [(0, 0), (31, 15), (16, 8), (1, 8), (2, 8), (3, 8), (4, 8), (7, 8), (8, 8), (15, 8)]


def load_sizing(path: Path | None = None) -> dict:
    path = path or netlist.PARAMS      # the committed, converged sizes
    return yaml.safe_load(path.read_text())


# extracted views -> simulation netlist stem (finetank.pex): the signed-off view is R + C (Magic
# extresist on the resistance view, docs/dco/rc-extraction.md); extracted_c is the C-only extraction
EXTRACTED = {"extracted": "dco_pexrc_sim", "extracted_c": "dco_pex_sim"}
# the reduced R + C set (finetank.reduce): the `extracted` view of the short form (CI) while its
# check against the full set holds (blocks/dco/reduced.py); sign-off simulates the full set
REDUCED = "dco_pexrcred_sim"


def dut_path(view: str, sizing: dict, with_spiral: bool = True, with_pair: bool = True,
             form: str = "full") -> Path:
    """The DUT netlist file of a view: schematic is rendered here; extracted comes from PEX (the
    reduced R + C set for the short form while its check holds)."""
    suffix = ("" if with_spiral else "_nospiral") + ("" if with_pair else "_nopair")
    if view == "schematic":
        out = BUILD / "netlist" / f"dco_sim{suffix}_{sizing_tag(sizing)}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        text = netlist.render_dut(sizing, "sim", with_spiral=with_spiral, with_pair=with_pair)
        if not (out.exists() and out.read_text() == text):
            # concurrent benches share this file: write a private copy, then rename it into place
            # (a plain write_text let another bench read it half-written: 'unknown subckt dco')
            tmp = out.with_name(f"{out.name}.{os.getpid()}.{threading.get_ident()}.tmp")
            tmp.write_text(text)
            os.replace(tmp, out)
        return out
    if view in EXTRACTED:
        stem = EXTRACTED[view]
        if view == "extracted" and form == "short":
            from ..reduced import holds
            if holds(sizing)[0]:
                stem = REDUCED
        p = BUILD / "pex" / f"{stem}{suffix}.spice"
        if not p.exists():
            raise FileNotFoundError(f"{p} missing: run `make pex` first")
        return p
    raise ValueError(f"unknown view {view!r}")


class ProbeError(ValueError):
    """A probed node (params.yaml settle_probes) that a view does not have."""


def probes(view: str, sizing: dict, dut: Path | None = None) -> dict:
    """{schematic net: ngspice vector} of the internal nets the settle proof watches (the block's
    data: params.yaml settle_probes), inside the bench's DUT instance X1. The schematic names them;
    an extracted view names them by position, so they are found there by connection. A probe that
    the view does not have is an error naming the view and its file."""
    names = list(sizing.get("settle_probes") or [])
    dut = dut or dut_path(view, sizing)
    try:
        if view == "schematic":
            nodes = {n: n for n in names}
            have = pex.device_graph(dut.read_text(), "dco")["nets"]
            lack = [n for n in names if n not in have]
            if lack:
                raise pex.NetMatchError(f"{lack[0]!r} is not a net of subckt dco (nets: {sorted(have)})")
        else:
            nodes = pex.match_nets(netlist.render_dut(sizing, "sim"), dut.read_text(), "dco", names)
    except pex.NetMatchError as e:
        raise ProbeError(f"settle probe missing from the {view} view ({dut}): {e} "
                         f"[probes: {netlist.PARAMS} settle_probes]") from None
    return {n: f"v(x1.{nodes[n]})" for n in names}


def sizing_tag(sizing: dict) -> str:
    """Short content hash so concurrent benches on different sizings never share a DUT file."""
    import hashlib
    return hashlib.sha1(yaml.safe_dump(sizing, sort_keys=True).encode()).hexdigest()[:8]


def render(template: str, **ctx) -> str:
    ctx.setdefault("lib", str(sim.model_lib(ctx.get("corner"))))
    ctx.setdefault("nc", NC)
    ctx.setdefault("nf", NF)
    ctx.setdefault("layout_estimate", None)
    ctx.setdefault("pwl", None)           # code pins as PWL sources (code-stepped benches)
    ctx.setdefault("pin_ramp", None)      # static code pins that ramp with the supply (start-up bench)
    ctx.setdefault("kick_at", "0.02n")
    ctx.setdefault("probes", "")
    return netlist.env().get_template(f"benches/{template}").render(**ctx)


CODE_EDGE = 20e-12     # s, rise/fall of a code pin in the code-stepped benches


def pwl(words: list, edges: list, vdd: float, nc: int = NC, nf: int = NF, ramp: float | None = None) -> dict:
    """PWL strings for every code pin: word k from edges[k] on (edges[0] = 0), each change a
    CODE_EDGE ramp; fine pins are active-low (cap on = 0 V). ramp: the pins start at 0 V and reach
    the first word's levels with the supply, `ramp` s after t = 0 (a deck that ramps the supply)."""
    out = {}
    for name, n, bit_of in (("cb", nc, lambda w, i: (w[0] >> i) & 1), ("fb", nf, lambda w, j: 1 - ((w[1] >> j) & 1))):
        for b in range(n):
            pts, prev = [], None
            for t, w in zip(edges, words):
                v = vdd * bit_of(w, b)
                if prev is None:
                    pts.append(f"0 0 {ramp:.6g} {v}" if ramp else f"0 {v}")
                elif v != prev:
                    pts += [f"{t:.6g} {prev}", f"{t + CODE_EDGE:.6g} {v}"]
                prev = v
            out[f"{name}{b}"] = " ".join(pts)
    return out


def vdd_of(pt) -> float:
    return float(pt.vdd)


@dataclass
class Wave:
    freq: float            # Hz, over the closing span (both settle windows)
    amp: float             # differential peak, V, over the closing span
    idd: float             # mean supply current, A, over the closing span
    t90: float             # first cycle end with amplitude >= 90 % of amp, s
    windows: dict = field(default_factory=dict)   # the two closing windows (finetank.settle): 'a', 'b'


def tran_vectors(probes: dict) -> list:
    """The vectors a transient bench writes (tran, mc: `v(vd) i(vdd) {{ probes }}`), read back by
    name in this order: v(vd), i(vdd), then one per probe (the columns after time that `columns`
    and `analyse` read)."""
    return ["v(vd)", "i(vdd)", *probes.values()]


def columns(data: np.ndarray, probes: list | None = None) -> dict:
    """The settle-checked columns of a transient (time, v(vd), i(vdd), then one per probe label)."""
    cols = {"idd": -data[:, 2]}
    cols.update({f"node:{p}": data[:, 3 + k] for k, p in enumerate(probes or [])})
    return cols


def segment_rows(pt, data: np.ndarray, probes: list, words: list, ends: list, window: float) -> list:
    """A code-stepped transient read word by word: word k over the closing `window` of its segment
    (ending at ends[k]), which is also its settle proof (two halves, each cut to whole cycles)."""
    t, vd = data[:, 0], data[:, 1]
    cols = columns(data, probes)
    rows = []
    for w, t1 in zip(words, ends):
        cw = settle.closing_windows(t, vd, cols, t1, window)
        sp = cw["span"]
        rows.append(dict(corner=pt.corner, temp_c=pt.temp, vdd=pt.vdd, view=pt.view, coarse=w[0], fine=w[1],
                         freq=sp["freq"], amp=sp["amp"], idd=sp["idd"], t90=None,
                         windows={"a": cw["a"], "b": cw["b"]}))
    return rows


def t90(t: np.ndarray, vd: np.ndarray, amp: float) -> float:
    """First cycle peak at >= 90 % of the settled amplitude `amp` (NaN if none reaches it)."""
    tp, ap = settle.cycle_peaks(t, vd)
    hit = ap >= 0.9 * amp
    return float(tp[np.argmax(hit)]) if np.any(hit) else float("nan")


def analyse(data: np.ndarray, window: float, probes: list | None = None) -> Wave:
    """A transient (columns: time, v(vd), i(vdd), then one column per probe label) read over its
    closing `window`, which is also the settle proof: its two halves, each cut to whole cycles."""
    t, vd = data[:, 0], data[:, 1]
    cols = columns(data, probes)
    w = settle.closing_windows(t, vd, cols, float(t[-1]), window)
    sp = w["span"]
    return Wave(sp["freq"], sp["amp"], sp["idd"], t90(t, vd, sp["amp"]), windows={"a": w["a"], "b": w["b"]})
