"""Waveform analysis and behavioural-model arithmetic (no tools)."""
import math

import numpy as np
import pytest

from blocks.dco import behav, netlist
from finetank.devices import spiral as sp
from blocks.dco.benches import common as c, drive


def synth(f=2.4e9, amp=0.8, tau=2e-9, t_end=30e-9, dt=2e-12):
    t = np.arange(0, t_end, dt)
    env = amp * (1 - np.exp(-t / tau))
    v = env * np.sin(2 * np.pi * f * t)
    return np.column_stack([t, v, -2.5e-3 * np.ones_like(t)])


def test_analyse_sine():
    w = c.analyse(synth(), 8e-9)
    assert w.freq == pytest.approx(2.4e9, rel=1e-4)
    assert w.amp == pytest.approx(0.8, rel=2e-3)
    assert w.idd == pytest.approx(2.5e-3)
    # 90 % of final amplitude at t = tau ln 10 = 4.6 ns (within a cycle)
    assert w.t90 == pytest.approx(2e-9 * math.log(10), abs=0.5e-9)


def test_analyse_dead_oscillator_gives_nan():
    d = synth(amp=0.0)
    w = c.analyse(d, 8e-9)
    assert math.isnan(w.freq)


def test_admittance_of_capacitor():
    f, cdiff = 2.4e9, 500e-15
    t = np.arange(0, 5 / f, 1 / (f * 200))
    vd = 0.6 * np.sin(2 * np.pi * f * t)
    i_dm = cdiff * np.gradient(vd, t)
    # sources: current into the DUT = -i(V); i_p - i_n = 2 i_dm
    data = np.column_stack([t, vd, -i_dm, i_dm])
    y = drive.admittance(data, f, 3)
    assert y.imag / (2 * np.pi * f) == pytest.approx(cdiff, rel=1e-3)
    assert abs(y.real) < 1e-3 * abs(y.imag)


def test_captable_decodes_and_adds():
    rows = [dict(coarse=0, fine=0, C=400e-15, G=-2e-3)]
    rows += [dict(coarse=2 ** i, fine=0, C=400e-15 + 9e-15 * 2 ** i, G=-2e-3 + 1e-5 * 2 ** i) for i in range(5)]
    rows += [dict(coarse=0, fine=2 ** j, C=400e-15 + 0.9e-15 * 2 ** j, G=-2e-3) for j in range(4)]
    t = behav.CapTable.from_drive(rows)
    assert t.c(31, 15) == pytest.approx(400e-15 + 9e-15 * 31 + 0.9e-15 * 15)
    assert t.c(5, 0) == pytest.approx(400e-15 + 9e-15 * 5)
    assert t.dg_coarse[2] == pytest.approx(4e-5)


def test_captable_needs_every_key():
    """A drive row without G, or a stored table without one key (each in turn, the rest present),
    is an error naming it: never the dataclass's default amplitude (0.6 V) or temperature (27 C).
    Fails when from_dict goes back to `if k in d` or from_drive to r.get("G", 0.0)."""
    rows = [dict(coarse=0, fine=0, C=400e-15, G=-2e-3), dict(coarse=1, fine=0, C=409e-15),
            dict(coarse=0, fine=1, C=401e-15, G=-2e-3)]
    with pytest.raises(KeyError, match="without G.*word.*1,0"):
        behav.CapTable.from_drive(rows)
    rows[1]["G"] = -2e-3
    d = behav.CapTable.from_drive(rows, corner="ss", temp=125.0, amp=0.5).as_dict()
    assert behav.CapTable.from_dict(d).amp == 0.5
    for k in d:
        with pytest.raises(KeyError, match=f"cap_table without {k}"):
            behav.CapTable.from_dict({x: v for x, v in d.items() if x != k})


def test_model_frequency_is_lc():
    m = netlist.spiral_model(netlist.load_params())
    f = behav.freq(m, 600e-15, 27.0)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(behav.l_eff(m, f, 27.0) * 600e-15)), rel=1e-6)
    assert behav.freq(m, 700e-15, 27.0) < f


def test_phase_noise_at_every_ac_word_uses_that_words_amplitude():
    """Leeson per .ac word: amplitude/frequency of the corner word when simulated there, else of the
    coarse sweep; at one amplitude and Q, twice the R_p is 3 dB more phase noise (P_sig = A^2 / 2 R_p)."""
    from blocks.dco.jobs import ac_words, coarse_words, phase_noise
    assert {(k, 8) for k in range(32)} <= set(ac_words("full"))
    # every .ac word of a form is a word that form's coarse deck simulates (its amplitude is there)
    for form in ("short", "full"):
        assert set(ac_words(form)) <= set(coarse_words(form))
    words = [dict(coarse=31, fine=15, amp=0.5, freq=2.0e9)]
    sweep = [dict(coarse=k, fine=8, amp=0.4 + 0.01 * k, freq=2.6e9 - 1e7 * k) for k in range(32)]
    ac = [dict(coarse=31, fine=15, rp=350.0, q=4.0), dict(coarse=3, fine=8, rp=700.0, q=5.0),
          dict(coarse=4, fine=8, rp=350.0, q=5.0)]
    pn = phase_noise(ac, words + sweep, 4.0, 27.0)
    assert pn[0]["amp"] == 0.5 and pn[0]["f0"] == 2.0e9
    assert abs(pn[1]["amp"] - 0.43) < 1e-12 and pn[1]["f0"] == 2.57e9
    assert pn[1]["pn_dbc"] > pn[2]["pn_dbc"] + 2.0


def test_sizing_binding_corners_are_slowest_off_and_fastest_on():
    from blocks.dco.sizing import binding

    class M:
        def __init__(self, f_off, f_on):
            self.e = {(0, 0): f_off, (31, 15): f_on}

        def f(self, c, fn):
            return self.e[(c, fn)]
    models = {("tt", 27.0): M(2.70e9, 2.05e9), ("ss", 125.0): M(2.62e9, 1.99e9),
              ("ff", -40.0): M(2.75e9, 2.09e9), ("ss", -40.0): M(2.64e9, 2.00e9)}
    assert binding(models) == [("ff", -40.0), ("ss", 125.0)]
    models[("ss", -40.0)] = M(2.60e9, 2.00e9)
    assert binding(models) == [("ff", -40.0), ("ss", -40.0)]


def test_settle_probe_missing_from_a_view_is_loud():
    """The probed nets are the block's data (params.yaml settle_probes); a name the view does not
    have (e.g. a net of the redesign not yet drawn) stops the bench, it is never skipped."""
    s = c.load_sizing()
    assert set(c.probes("schematic", s)) == set(s["settle_probes"])
    assert c.probes("schematic", s)["tail"] == "v(x1.tail)"
    s = dict(s, settle_probes=s["settle_probes"] + ["nbias2"])
    with pytest.raises(c.ProbeError, match=r"settle probe missing from the schematic view .*'nbias2'"):
        c.probes("schematic", s)
