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
    is an error naming the caller's file and the key: never the dataclass's default amplitude
    (0.6 V) or temperature (27 C), never a bare KeyError. Fails when the lack test in
    blocks/dco/behav.py:check_table is removed (a KeyError without the file), or from_drive goes
    back to r.get("G", 0.0)."""
    rows = [dict(coarse=0, fine=0, C=400e-15, G=-2e-3), dict(coarse=1, fine=0, C=409e-15),
            dict(coarse=0, fine=1, C=401e-15, G=-2e-3)]
    with pytest.raises(KeyError, match="without G.*word.*1,0"):
        behav.CapTable.from_drive(rows)
    rows[1]["G"] = -2e-3
    d = behav.CapTable.from_drive(rows, corner="ss", temp=125.0, amp=0.5).as_dict()
    assert behav.CapTable.from_dict(d, bits=(1, 1)).amp == 0.5
    for k in d:
        with pytest.raises(behav.CapTableError, match=f"^r.json: p1 model cap_table: no {k}$"):
            behav.CapTable.from_dict({x: v for x, v in d.items() if x != k}, "r.json: p1 model cap_table", (1, 1))


def _table() -> dict:
    """A stored table of the DCO's banks (5 coarse, 4 fine bits) with three drive amplitudes."""
    return behav.CapTable(4.0e-13, [1e-14, 2e-14, 4e-14, 8e-14, 1.6e-13], [1e-15, 2e-15, 4e-15, 8e-15],
                          "ss", 125.0, "extracted", 0.9, amps=[0.3, 0.9, 1.5], c_base_a=[4.1e-13, 4.0e-13, 4.05e-13],
                          g_base_a=[-3e-3, -1e-3, -4e-4], dg_coarse=[-1e-5, -2e-5, -4e-5, -8e-5, -1.6e-4],
                          dg_fine=[1e-7, 2e-7, 4e-7, 8e-7]).as_dict()


NAN = float("nan")


def _drop_last(d, k):
    d[k] = d[k][:-1]


def _add_one(d, k):
    d[k] = d[k] + [d[k][-1]]


@pytest.mark.parametrize("key, garble", [
    ("c_base", lambda d, k: d.update({k: NAN})), ("c_base", lambda d, k: d.update({k: None})),
    ("c_base", lambda d, k: d.update({k: True})), ("temp", lambda d, k: d.update({k: "125"})),
    ("temp", lambda d, k: d.update({k: float("inf")})), ("amp", lambda d, k: d.update({k: NAN})),
    ("d_coarse", lambda d, k: d[k].__setitem__(4, NAN)), ("d_coarse", lambda d, k: d[k].__setitem__(0, None)),
    ("d_fine", lambda d, k: d[k].__setitem__(2, NAN)), ("dg_coarse", lambda d, k: d[k].__setitem__(1, NAN)),
    ("dg_fine", lambda d, k: d[k].__setitem__(3, "1e-7")), ("amps", lambda d, k: d[k].__setitem__(1, NAN)),
    ("c_base_a", lambda d, k: d[k].__setitem__(0, NAN)), ("g_base_a", lambda d, k: d[k].__setitem__(2, NAN)),
    ("d_coarse", lambda d, k: d.update({k: 1e-14})), ("amps", lambda d, k: d.update({k: {"0.3": 1}})),
    ("d_coarse", _drop_last), ("d_coarse", _add_one), ("d_fine", _drop_last), ("d_fine", _add_one),
    ("dg_coarse", _drop_last), ("dg_coarse", _add_one), ("dg_fine", _drop_last), ("dg_fine", _add_one),
    ("c_base_a", _drop_last), ("c_base_a", _add_one), ("g_base_a", _drop_last), ("g_base_a", _add_one),
    ("amps", lambda d, k: d.update({k: d[k][::-1]})), ("amps", lambda d, k: d[k].__setitem__(1, 0.3)),
    ("amps", lambda d, k: d.update({k: d["c_base_a"], "c_base_a": d[k]})),
    ("corner", lambda d, k: d.update({k: ""})), ("corner", lambda d, k: d.update({k: 3})),
    ("view", lambda d, k: d.update({k: None})),
])
def test_captable_garbled_value_is_an_error_naming_where_and_key(key, garble):
    """Each value of a stored table garbled in turn (NaN, inf, None, a bool, a string, a list for a
    number or a number for a list, one value too few or too many against the DCO's 5 coarse and 4
    fine bits and the amplitudes' length, amplitudes not ascending, amps and c_base_a swapped, a
    corner or view that is no name): CapTableError naming where and the key; the table as written
    loads (the control). Fails when blocks/dco/behav.py:check_table drops the finite test of the
    scalars (NaN c_base loads), _numbers drops its finite test or its length test, c_base_a /
    g_base_a are not held to len(amps), the ascending test is removed, or the name test of corner
    and view is removed."""
    good = _table()
    t = behav.CapTable.from_dict(good, "r.json: p")
    assert (len(t.d_coarse), len(t.d_fine), t.view) == (5, 4, "extracted")
    d = _table()
    garble(d, key)
    with pytest.raises(behav.CapTableError, match=f"^r.json: p: {key}: "):
        behav.CapTable.from_dict(d, "r.json: p")


def _swap(a, b):
    """A garble that exchanges columns a and b of a stored table."""
    return lambda d: d.update({a: d[b], b: d[a]})


@pytest.mark.parametrize("swap, key", [
    (_swap("d_coarse", "dg_coarse"), "d_coarse"), (_swap("d_fine", "dg_fine"), "d_fine"),
    (_swap("c_base_a", "g_base_a"), "c_base_a"),
    (lambda d: d.update(d_fine=[5.5e-8, 1.1e-7, 2.2e-7, 4.4e-7]), "d_fine"),
    (lambda d: d.update(c_base=d["g_base_a"][1]), "c_base"),
])
def test_captable_with_a_conductance_in_a_capacitance_column_is_an_error(swap, key):
    """A conductance (S) where a capacitance (F) belongs: the coarse, fine or amplitude columns
    swapped with their conductances, the smallest conductance a run's table holds (5.5e-8 S, a
    fine bit's in the schematic view of run ba1e662) in the fine column, a G as c_base: CapTableError
    naming where and the capacitance column. Fails when blocks/dco/behav.py:check_table no longer
    calls _capacitances (each loads), or CAP_KEYS drops "c_base_a" (the amplitude swap loads), or
    _capacitances drops its upper bound C_MAX (the fine swap and the 5.5e-8 S column load)."""
    d = _table()
    swap(d)
    with pytest.raises(behav.CapTableError, match=f"^r.json: p: {key}: .* is no capacitance of a capacitor"):
        behav.CapTable.from_dict(d, "r.json: p")


CAP_ITEMS = [("c_base", None), ("d_coarse", 0), ("d_coarse", 4), ("d_fine", 0), ("d_fine", 3),
             ("c_base_a", 0), ("c_base_a", 2)]


def _put(d: dict, key: str, i, x: float) -> dict:
    """d with d[key] (i None) or d[key][i] set to x, the rest as written."""
    if i is None:
        d[key] = x
    else:
        d[key][i] = x
    return d


@pytest.mark.parametrize("key, i", CAP_ITEMS)
@pytest.mark.parametrize("how", ["negative", "zero"])
def test_captable_negative_or_zero_capacitance_is_an_error(key, i, how):
    """One capacitance of a table (the base, the first or last coarse and fine bit, the first or last
    amplitude's base) negated or zero while the rest are as written: CapTableError naming where and
    the key. Fails when _capacitances in blocks/dco/behav.py drops its lower bound (a negative
    c_base or bit loads) or reads only the first value of each column (d[k][:1]: the last bit's
    sign flip loads)."""
    d = _table()
    x = -(d[key] if i is None else d[key][i]) if how == "negative" else 0.0
    with pytest.raises(behav.CapTableError, match=f"^r.json: p: {key}: {x!r} F"):
        behav.CapTable.from_dict(_put(d, key, i, x), "r.json: p")


@pytest.mark.parametrize("key, i", CAP_ITEMS)
@pytest.mark.parametrize("x, ok", [
    (1e-9, True), (math.nextafter(1e-9, 0.0), True), (math.nextafter(1e-9, 1.0), False),
    (1e-18, True), (math.nextafter(1e-18, 1.0), True), (math.nextafter(1e-18, 0.0), False),
])
def test_captable_capacitance_just_past_its_bounds_fails_just_inside_passes(key, i, x, ok):
    """One capacitance at 1 nF or 1 aF (the bounds of a capacitor's size, C_MAX and C_MIN), one float
    step inside or past, while the rest are as written: inside loads, past is a CapTableError naming
    where and the key. Fails when _capacitances in blocks/dco/behav.py takes C_MIN <= x <= C_MAX
    for C_MIN < x <= C_MAX (1 aF refused) or C_MIN <= x < C_MAX (1 nF refused), or when C_MAX is
    made 1e-8 or C_MIN 1e-19 (the step past loads)."""
    d = _put(_table(), key, i, x)
    if ok:
        t = behav.CapTable.from_dict(d, "r.json: p")
        assert (getattr(t, key) if i is None else getattr(t, key)[i]) == x
        return
    with pytest.raises(behav.CapTableError, match=f"^r.json: p: {key}: {x!r} F"):
        behav.CapTable.from_dict(d, "r.json: p")


@pytest.mark.parametrize("bad", [None, [], "cap_table", 4.0e-13])
def test_captable_that_is_no_mapping_is_an_error(bad):
    """A cap_table that is no mapping: CapTableError naming where. Fails when check_table's mapping
    test is removed (a TypeError / AttributeError without the file)."""
    with pytest.raises(behav.CapTableError, match="^r.json: p: expected a mapping"):
        behav.CapTable.from_dict(bad, "r.json: p")


def test_captable_lengths_are_the_dcos_bank_bits():
    """from_dict's default lengths are the DCO's own banks: coarse.bits and fine.bits of params.yaml,
    whose top codes are the corner word 31,15; a sizing of other bits is held to its own. Fails when
    bank_bits in blocks/dco/behav.py swaps the coarse and fine bits (every stored table fails) or
    from_dict ignores `bits`."""
    nc, nf = behav.bank_bits()
    assert (2 ** nc - 1, 2 ** nf - 1) in c.CORNER_WORDS and (nc, nf) == (5, 4)
    assert behav.bank_bits({"coarse": {"bits": 6}, "fine": {"bits": 3}}) == (6, 3)
    behav.CapTable.from_dict(_table())
    with pytest.raises(behav.CapTableError, match="d_coarse: 5 values, expected 6"):
        behav.CapTable.from_dict(_table(), bits=(6, 4))


@pytest.mark.parametrize("at, ok", [(("ss", 125.0, "extracted"), True), (("tt", 125.0, "extracted"), False),
                                    (("ss", 27.0, "extracted"), False), (("ss", 125.0, "schematic"), False)])
def test_captable_of_another_point_is_an_error(at, ok):
    """at: the point the caller reads the table for; a table of another corner, temperature or view
    (a table swapped between points) is an error naming both. Fails when check_table's `at` test is
    removed."""
    if ok:
        assert behav.CapTable.from_dict(_table(), "r.json: p", at=at).corner == "ss"
        return
    with pytest.raises(behav.CapTableError, match="^r.json: p: a table of ss 125 C extracted, expected"):
        behav.CapTable.from_dict(_table(), "r.json: p", at=at)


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
