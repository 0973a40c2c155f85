"""Drive bench: large-signal differential capacitance of the tank without its inductor, per word.
Used by the sizing loop and to fit the behavioural model (per-unit on/off capacitances)."""
from __future__ import annotations

import numpy as np

from finetank import sim
from . import common as c

F_DRIVE = 2.4e9
CYCLES, SETTLE, PTS = 5, 3, 200


def words_for_fit(nc: int = c.NC, nf: int = c.NF) -> list:
    """Base word, each coarse bit alone, each fine bit alone, and all on (a cross-check)."""
    return ([(0, 0)] + [(2 ** i, 0) for i in range(nc)] + [(0, 2 ** j) for j in range(nf)]
            + [(2 ** nc - 1, 2 ** nf - 1)])


def admittance(data: np.ndarray, freq: float, settle: int) -> complex:
    """Y_dm = I_dm / V_dm from the fundamental over the cycles after `settle`."""
    t, vd, ip, inn = data[:, 0], data[:, 1], -data[:, 2], -data[:, 3]
    m = t >= settle / freq - 1e-15
    t, vd, idm = t[m], vd[m], (ip[m] - inn[m]) / 2
    ph = np.exp(-2j * np.pi * freq * t)
    return complex(np.trapezoid(idm * ph, t) / np.trapezoid(vd * ph, t))


AMPS = [0.3, 0.6, 0.9, 1.2, 1.5, 1.8]   # V, describing-function grid for the base word
AMP_UNITS = 0.9                            # V, amplitude the per-unit capacitances are measured at


def run(pt: c.Point, sizing: dict, amp: float, words: list | None = None,
        freq: float = F_DRIVE, tag: str = "", amps: list | None = None) -> list[dict]:
    """Drive each word at `amp`; with `amps`, also the base word (0,0) at each of those amplitudes
    (rows with key 'amp')."""
    words = words or words_for_fit()
    runs = [(w, amp) for w in words] + [((0, 0), a) for a in (amps or [])]
    name = f"drive_{pt.key}{tag}"
    wd = c.BUILD / "sim" / name
    tstep = 1 / (freq * PTS)
    text = c.render("drive.spice.j2", layout_estimate=sizing.get("layout_estimate"), corner=pt.corner, temp=pt.temp, vdd=pt.vdd, view=pt.view,
                    dut=c.dut_path(pt.view, sizing, with_spiral=False, form=pt.form), runs=runs, amp=amp,
                    freq=freq, tstep=f"{tstep:.4g}", tstop=f"{CYCLES / freq:.6g}", tag=name)
    sim.run_deck(text, wd, name)
    rows = []
    w = 2 * np.pi * freq
    for k, (word, a) in enumerate(runs):
        y = admittance(sim.read_raw(wd / f"{name}_{k}.raw", ["v(vd)", "i(vp)", "i(vn)"]), freq, SETTLE)
        rows.append(dict(coarse=word[0], fine=word[1], C=y.imag / w, G=y.real, amp=a, sweep=k >= len(words)))
    return rows


def fit_table(pt: c.Point, sizing: dict, tag: str = "") -> "behav.CapTable":
    """The behavioural model's table at one point: per-unit C and G at AMP_UNITS, and the base
    word's C and G over the AMPS grid (describing function). No transient result is used."""
    from .. import behav
    rows = run(pt, sizing, AMP_UNITS, tag=tag, amps=AMPS)
    t = behav.CapTable.from_drive([r for r in rows if not r["sweep"]], corner=pt.corner, temp=pt.temp,
                                  view=pt.view, amp=AMP_UNITS)
    return t.with_amplitudes([r for r in rows if r["sweep"]])
