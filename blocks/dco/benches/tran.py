"""Transient bench: frequency, differential amplitude, supply current (kick start) and start-up time
(supply ramp + trnoise on the tank nodes) for a list of words at one condition point."""
from __future__ import annotations

from pathlib import Path

from finetank import sim
from . import common as c

# 12/6 ns: same f as 20/8 ns within 1e-5 (kick start, finetank.characterise); TSTEP is not
# relaxed: 10 ps moved f by -0.16 %
TSTOP, TSTEP, WINDOW = 12e-9, 5e-12, 6e-9


def run(pt: c.Point, words: list, sizing: dict, startup: bool = False, noise_rms: float = 5e-6, noise_nt: float = 20e-12,
        tstop: float = TSTOP, tag: str = "", seed: int = 1,
        window: float = WINDOW, dut=None) -> list[dict]:
    """dut: an explicit DUT netlist file (e.g. a faulted extraction) instead of the view's own."""
    name = f"{'startup' if startup else 'tran'}_{pt.key}{tag}"
    wd = c.BUILD / "sim" / name
    text = c.render("tran.spice.j2", layout_estimate=sizing.get("layout_estimate"), corner=pt.corner, temp=pt.temp, vdd=pt.vdd, view=pt.view,
                    dut=dut or c.dut_path(pt.view, sizing), words=words, startup=startup, ramp="0.5n",
                    noise_rms=noise_rms, noise_nt=f"{noise_nt:g}", kick="1m", tstep=f"{TSTEP:g}", tstop=f"{tstop:g}",
                    tag=name, seed=seed)
    sim.run_deck(text, wd, name)
    rows = []
    for k, w in enumerate(words):
        wv = c.analyse(sim.read_wrdata(wd / f"{name}_{k}.txt"), window)
        rows.append(dict(corner=pt.corner, temp_c=pt.temp, vdd=pt.vdd, view=pt.view, coarse=w[0],
                         fine=w[1], freq=wv.freq, amp=wv.amp, idd=wv.idd,
                         t90=wv.t90 if startup else None))
    return rows
