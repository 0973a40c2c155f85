"""Shared pieces of the benches: DUT files per view, template rendering, waveform analysis."""
from __future__ import annotations

import os
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

from finetank import block as block_mod, sim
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
# extresist on the resistance view, docs/rc-extraction.md); extracted_c is the C-only extraction
EXTRACTED = {"extracted": "dco_pexrc_sim", "extracted_c": "dco_pex_sim"}


def dut_path(view: str, sizing: dict, with_spiral: bool = True, with_pair: bool = True) -> Path:
    """The DUT netlist file of a view: schematic is rendered here; extracted comes from PEX."""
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
        p = BUILD / "pex" / f"{EXTRACTED[view]}{suffix}.spice"
        if not p.exists():
            raise FileNotFoundError(f"{p} missing: run `make pex` first")
        return p
    raise ValueError(f"unknown view {view!r}")


def sizing_tag(sizing: dict) -> str:
    """Short content hash so concurrent benches on different sizings never share a DUT file."""
    import hashlib
    return hashlib.sha1(yaml.safe_dump(sizing, sort_keys=True).encode()).hexdigest()[:8]


def render(template: str, **ctx) -> str:
    ctx.setdefault("lib", str(sim.model_lib()))
    ctx.setdefault("nc", NC)
    ctx.setdefault("nf", NF)
    ctx.setdefault("layout_estimate", None)
    return netlist.env().get_template(f"benches/{template}").render(**ctx)


def vdd_of(pt) -> float:
    return float(pt.vdd)


def rising_crossings(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def cycle_peaks(t: np.ndarray, v: np.ndarray):
    """(time, half peak-to-peak) per cycle between rising zero crossings."""
    tz = rising_crossings(t, v)
    idx = np.searchsorted(t, tz)
    out_t, out_a = [], []
    for a, b in zip(idx[:-1], idx[1:]):
        seg = v[a:b]
        if len(seg) > 2:
            out_t.append(t[b])
            out_a.append((seg.max() - seg.min()) / 2)
    return np.array(out_t), np.array(out_a)


@dataclass
class Wave:
    freq: float            # Hz, over the last `window`
    amp: float             # differential peak, V
    idd: float             # mean supply current, A
    t90: float             # first cycle end with amplitude >= 90 % of final, s
    extra: dict = field(default_factory=dict)


def analyse(data: np.ndarray, window: float) -> Wave:
    t, vd, ivdd = data[:, 0], data[:, 1], data[:, 2]
    tend = t[-1]
    m = t >= tend - window
    tz = rising_crossings(t[m], vd[m])
    if len(tz) < 3:
        return Wave(float("nan"), float(np.ptp(vd[m]) / 2), float(-ivdd[m].mean()), float("nan"))
    freq = (len(tz) - 1) / (tz[-1] - tz[0])
    tp, ap = cycle_peaks(t, vd)
    amp = float(ap[tp >= tend - window].mean()) if np.any(tp >= tend - window) else float("nan")
    t90 = float(tp[np.argmax(ap >= 0.9 * amp)]) if np.any(ap >= 0.9 * amp) else float("nan")
    return Wave(float(freq), amp, float(-ivdd[m].mean()), t90)
