"""Transient bench: frequency, differential amplitude, supply current (kick start) and start-up time
(supply ramp + fixed-seed white noise on the tank nodes, finetank.noise) for a list of words at one condition point; and the
code-stepped transient (the code pins as PWL sources, one transient through a list of words).

Every run records, besides v(vd) and i(vdd), the mean voltage of the block's probed internal nets
(common.probes), and ends in the two windows of the settle proof (finetank.settle): each row carries
them ('windows': 'a', 'b'); the figures are read only where they prove the run settled."""
from __future__ import annotations

from finetank import noise, sim
from . import common as c

# 12/6 ns: same f as 20/8 ns within 1e-5 (kick start, finetank.characterise); TSTEP is not
# relaxed: 10 ps moved f by -0.16 %
TSTOP, TSTEP, WINDOW = 12e-9, 5e-12, 6e-9
RAMP = 0.5e-9           # supply ramp of the start-up and code-stepped benches


def _render(pt: c.Point, sizing: dict, dut, name: str, probes: dict, **kw) -> str:
    kw.setdefault("ramp", f"{RAMP:g}")
    kw.setdefault("tstep", f"{TSTEP:g}")
    return c.render("tran.spice.j2", layout_estimate=sizing.get("layout_estimate"), corner=pt.corner,
                    temp=pt.temp, vdd=pt.vdd, view=pt.view, dut=dut,
                    kick="1m", tag=name,
                    probes=" ".join(probes.values()), **kw)


def run(pt: c.Point, words: list, sizing: dict, startup: bool = False, noise_rms: float = 5e-6, noise_nt: float = 20e-12,
        tstop: float = TSTOP, tag: str = "", seed: int = 1,
        window: float = WINDOW, dut=None, tstep: float = TSTEP) -> list[dict]:
    """One transient per word. window: the closing span the figures are read over, whose two halves
    are the settle proof. dut: an explicit DUT netlist file (e.g. another extraction) instead of
    the view's own. tstep: the maximum time step (TSTEP unless a bench reads only relative
    quantities). startup: each tank node gets its own noise stream of `seed` (one file per node in
    the run folder), the same for every word of the run."""
    name = f"{'startup' if startup else 'tran'}_{pt.key}{tag}"
    wd = c.BUILD / "sim" / name
    dut = dut or c.dut_path(pt.view, sizing, form=pt.form)
    pr = c.probes(pt.view, sizing, dut)
    files = [noise.write(wd / f"noise_{node}.txt", noise_rms, noise_nt, tstop, seed, k).name
             for k, node in enumerate(("outp", "outn"))] if startup else []
    text = _render(pt, sizing, dut, name, pr, words=words, startup=startup, noise_rms=f"{noise_rms:.6g}",
                   pin_ramp=f"{RAMP:g}" if startup else None,
                   noise_nt=f"{noise_nt:g}", noise_files=files, tstop=f"{tstop:g}", tstep=f"{tstep:g}")
    sim.run_deck(text, wd, name)
    rows = []
    for k, w in enumerate(words):
        wv = c.analyse(sim.read_raw(wd / f"{name}_{k}.raw", c.tran_vectors(pr)), window, list(pr))
        rows.append(dict(corner=pt.corner, temp_c=pt.temp, vdd=pt.vdd, view=pt.view, coarse=w[0],
                         fine=w[1], freq=wv.freq, amp=wv.amp, idd=wv.idd,
                         t90=wv.t90 if startup else None, windows=wv.windows))
    return rows


def run_steps(pt: c.Point, words: list, edges: list, sizing: dict, tstop: float, kick_at: float,
              tag: str = "", dut=None, ramp: bool = True, tstep: float = TSTEP):
    """One transient through `words`, word k from edges[k] on, from a supply ramp (ramp) or from the
    operating point, with a kick at kick_at. Returns the waveform (columns: time, v(vd), i(vdd), one
    per probe) and the probe labels."""
    name = f"steps_{pt.key}{tag}"
    wd = c.BUILD / "sim" / name
    dut = dut or c.dut_path(pt.view, sizing, form=pt.form)
    pr = c.probes(pt.view, sizing, dut)
    text = _render(pt, sizing, dut, name, pr, words=[words[0]], pwl=c.pwl(words, edges, pt.vdd, ramp=RAMP if ramp else None),
                   startup=False,
                   ramp=f"{RAMP:g}" if ramp else "", tstep=f"{tstep:g}",
                   kick_at=f"{kick_at:g}", tstop=f"{tstop:g}")
    sim.run_deck(text, wd, name)
    return sim.read_raw(wd / f"{name}_0.raw", c.tran_vectors(pr)), list(pr)
