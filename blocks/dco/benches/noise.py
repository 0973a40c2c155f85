"""Noise bench: .noise on one pair device at the DCO's static bias point gives the drain current
noise density i_n; the start-up benches inject fixed-seed white noise sources (finetank.noise) of rms
i_n / sqrt(2 NT) on the tank nodes. The sizing is checked: a transient run of that source, its PSD
(Welch) against i_n^2, within TOL_DB."""
from __future__ import annotations

import math

import numpy as np
from scipy import signal

from finetank import noise, sim
from . import common as c

TOL_DB = 1.0
# noise sample interval: white up to 1/(2 NT) = 25 GHz; its linear interpolation costs
# sinc^4(f NT) = -0.07 dB at 2.5 GHz. (With trnoise, a 5 ps interval put a breakpoint every step:
# 17850 timepoints for a 20 ns start-up instead of 7005, 2.3x the time, same t90 within 0.01 ns)
NT = 20e-12
F0 = 2.4e9


SEED = 3         # the sizing check's own noise stream (the start-up benches use theirs)
TR_CHECK_T = 400e-9     # s, the transient check's length (its PSD against .noise)


def rms_for(i_n: float, nt: float = NT) -> float:
    """White sampled noise of rms a at interval nt has one-sided PSD 2 a^2 nt."""
    return noise.rms_for(i_n ** 2, nt)


def run(pt: c.Point, s: dict, word=(16, 8)) -> dict:
    base = f"noise_{pt.key}"
    wd = c.BUILD / "sim" / base
    common = dict(corner=pt.corner, temp=pt.temp, vdd=pt.vdd, view=pt.view,
                  layout_estimate=s.get("layout_estimate"))
    # the static bias point is taken from the schematic DUT (same devices; the extracted netlist has
    # no named tail net); the noise of one pair device at that bias is what the noise sources carry
    sch = dict(common, view="schematic")
    out = sim.run_deck(c.render("noise.spice.j2", step="op", dut=c.dut_path("schematic", s), word=word, **sch),
                       wd, base + "_op")
    op = sim.parse_kv(out, "OP")[0]
    p = s["pair"]
    out = sim.run_deck(c.render("noise.spice.j2", step="noise", vtail=op["vtail"], w=p["w_finger"], l=p["l"],
                                m=p["fingers"], f0=F0, **common), wd, base + "_noise")
    dev = sim.parse_kv(out, "DEV")[0]
    i_n = sim.parse_kv(out, "NOISE")[0]["in"]
    rms = rms_for(i_n)
    tstop = TR_CHECK_T
    src = noise.write(wd / f"{base}_tr_src.txt", rms, NT, tstop, SEED, 0)
    sim.run_deck(c.render("noise.spice.j2", step="tran", nt=NT, tstop=tstop, noise_file=src.name,
                          tag=base + "_tr", **common), wd, base + "_tr")
    d = sim.read_raw(wd / f"{base}_tr.raw", ["v(d)"])
    t, v = d[:, 0], d[:, 1]
    fs = 1 / NT
    tu = np.arange(t[0], t[-1], NT)
    f, psd = signal.welch(np.interp(tu, t, v), fs=fs, nperseg=4096)
    band = (f > 0.5e9) & (f < 5e9)
    psd_db = 10 * math.log10(psd[band].mean())
    target_db = 10 * math.log10(i_n ** 2)
    return dict(corner=pt.corner, temp_c=pt.temp, vtail=op["vtail"], id=dev["id"], gm=dev["gm"],
                i_n=i_n, gamma=i_n ** 2 / (4 * 1.380649e-23 * (pt.temp + 273.15) * dev["gm"]),
                trnoise_rms=rms, trnoise_nt=NT, psd_tran_db=psd_db, psd_noise_db=target_db,
                err_db=psd_db - target_db, pass_=abs(psd_db - target_db) <= TOL_DB, tol_db=TOL_DB)
