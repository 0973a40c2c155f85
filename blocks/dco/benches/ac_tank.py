"""AC tank bench: R_p (|Z| at resonance) and loaded Q (f0 / -3 dB bandwidth) per word."""
from __future__ import annotations

import numpy as np

from finetank import sim
from . import common as c


def rp_q(data: np.ndarray) -> tuple[float, float, float]:
    """data: frequency, v(vd) (complex; with 1 A driven across the tank, its differential impedance)."""
    f, z = data[:, 0].real, np.abs(data[:, 1])
    k = int(np.argmax(z))
    half = z >= z[k] / np.sqrt(2)
    lo, hi = k, k
    while lo > 0 and half[lo - 1]:
        lo -= 1
    while hi < len(z) - 1 and half[hi + 1]:
        hi += 1
    return float(f[k]), float(z[k]), float(f[k] / (f[hi] - f[lo]))


def run(pt: c.Point, sizing: dict, words: list, tag: str = "") -> list[dict]:
    name = f"ac_{pt.key}{tag}"
    wd = c.BUILD / "sim" / name
    text = c.render("ac_tank.spice.j2", layout_estimate=sizing.get("layout_estimate"), corner=pt.corner, temp=pt.temp, vdd=pt.vdd, view=pt.view,
                    dut=c.dut_path(pt.view, sizing, with_pair=False, form=pt.form), words=words, npts=801,
                    fstart="1.5e9", fstop="3.5e9", tag=name)
    sim.run_deck(text, wd, name)
    rows = []
    for k, w in enumerate(words):
        f0, rp, q = rp_q(sim.read_raw(wd / f"{name}_{k}.raw", ["v(vd)"]))
        rows.append(dict(coarse=w[0], fine=w[1], f0=f0, rp=rp, q=q))
    return rows
