"""The Verilog-A view's gates (blocks/dco/veriloga.py) and its results loader: each gate just past
its limit fails and just inside passes, on both signs of the error; one word of several just past
fails the point; a NaN, a missing word, a missing point or key, a file that is not JSON: never a
pass. No simulation: check_point runs with its simulator calls replaced by planted numbers."""
import dataclasses
import json
import math
from pathlib import Path

import pytest

from blocks.dco import behav, veriloga as va
from blocks.dco.benches import common as c

NAN = float("nan")
F0 = 2.4e9
WORDS = c.CORNER_WORDS
INSIDE, PAST = 0.98, 1.02           # fractions of a tolerance: just inside, just past
TABLE = behav.CapTable(4.0e-13, [1e-14, 2e-14, 4e-14, 8e-14, 1.6e-13], [1e-15, 2e-15, 4e-15, 8e-15],
                       amps=[0.3, 0.9, 1.5], c_base_a=[4.1e-13, 4.0e-13, 4.05e-13], g_base_a=[-3e-3, -1e-3, -4e-4],
                       dg_coarse=[-1e-5, -2e-5, -4e-5, -8e-5, -1.6e-4], dg_fine=[1e-7, 2e-7, 4e-7, 8e-7])


def rows_at(rel: dict, f_tr_rel: dict | None = None, words=WORDS) -> list:
    """word_rows with the Python model and the transistors at F0 for every word, and the
    Verilog-A frequency F0 (1 + rel[w]) (0 for a word rel does not name); f_tr_rel: the
    transistor frequency F0 (1 + f_tr_rel[w]) instead."""
    f_va = [F0 * (1 + rel.get(w, 0.0)) for w in words]
    f_tr = {w: F0 * (1 + (f_tr_rel or {}).get(w, 0.0)) for w in words}
    return va.word_rows(words, f_va, {w: F0 for w in words}, f_tr)


# ---------------------------------------------------------------- TOL_PY: Verilog-A vs the Python model
@pytest.mark.parametrize("sign", [1, -1])
def test_py_gate_just_past_fails_just_inside_passes(sign):
    """Every word at 0.98 TOL_PY passes, at 1.02 TOL_PY fails, for each sign of the error. Fails when
    pass_py's TOL_PY (blocks/dco/veriloga.py:pass_py) is replaced by 1.03 TOL_PY (just past passes),
    by 0.97 TOL_PY (just inside fails), or when within() drops abs() (the negative side passes)."""
    assert va.pass_py(rows_at({w: sign * INSIDE * va.TOL_PY for w in WORDS}))
    assert not va.pass_py(rows_at({w: sign * PAST * va.TOL_PY for w in WORDS}))


@pytest.mark.parametrize("k", [0, 4, len(WORDS) - 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_py_gate_one_word_past_among_passing_fails(k, sign):
    """Word k (first, middle, last) just past TOL_PY on one side, the others just inside on both
    sides. Fails when pass_py's all() is replaced by any(), or when it reads only rows[:1]."""
    rel = {w: (-1) ** i * INSIDE * va.TOL_PY for i, w in enumerate(WORDS)}
    rel[WORDS[k]] = sign * PAST * va.TOL_PY
    assert not va.pass_py(rows_at(rel))


# ---------------------------------------------------------------- TOL_TR / TOL_TR_EXTRACTED: vs the transistors
@pytest.mark.parametrize("view, tol", [("schematic", va.TOL_TR), ("extracted", va.TOL_TR_EXTRACTED)])
@pytest.mark.parametrize("sign", [1, -1])
def test_tr_gate_just_past_fails_just_inside_passes(view, tol, sign):
    """Each view against its own tolerance (schematic TOL_TR, extracted TOL_TR_EXTRACTED): 0.98 of it
    passes, 1.02 fails, each sign. Fails when pass_tr (blocks/dco/veriloga.py) judges against 1.03 x
    tol_tr(view) (just past passes) or 0.97 x (just inside fails), when tol_tr returns another
    value, or when within() drops abs()."""
    assert va.tol_tr(view) == tol
    assert va.pass_tr(rows_at({w: sign * INSIDE * tol for w in WORDS}), view)
    assert not va.pass_tr(rows_at({w: sign * PAST * tol for w in WORDS}), view)


def test_tr_gate_tolerances_are_not_swapped():
    """An error between TOL_TR and TOL_TR_EXTRACTED passes in the extracted view and fails in the
    schematic view. Fails when tol_tr's two tolerances change places, or when every view gets
    TOL_TR_EXTRACTED (the former `TOL_TR if schematic else TOL_TR_EXTRACTED` for an unknown view)."""
    mid = 0.5 * (va.TOL_TR + va.TOL_TR_EXTRACTED)
    rows = rows_at({w: mid for w in WORDS})
    assert va.pass_tr(rows, "extracted") and not va.pass_tr(rows, "schematic")
    with pytest.raises(ValueError, match="extracted_c"):
        va.tol_tr("extracted_c")


@pytest.mark.parametrize("view", ["schematic", "extracted"])
@pytest.mark.parametrize("k", [0, 4, len(WORDS) - 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_tr_gate_one_word_past_among_passing_fails(view, k, sign):
    """One word just past the view's tolerance (the transistor frequency moved), the others just
    inside on alternating sides. Fails when pass_tr's all() is replaced by any()."""
    tol = va.tol_tr(view)
    rel = {w: (-1) ** i * INSIDE * tol for i, w in enumerate(WORDS)}
    rel[WORDS[k]] = -sign * PAST * tol          # f_tr off by this: err = 1/(1 + x) - 1
    f_tr_rel = {w: 1 / (1 + x) - 1 for w, x in rel.items()}
    rows = rows_at({}, f_tr_rel)
    assert va.pass_tr([r for i, r in enumerate(rows) if i != k], view)
    assert not va.pass_tr(rows, view)


def test_tr_gate_word_without_transistor_frequency_fails():
    """A word the transistor rows lack (f_tr None) fails the point, the others inside. Fails when
    pass_tr's `r["f_tr"] is not None` check and within()'s `err is not None` are removed (a
    TypeError instead of a failing verdict)."""
    rows = rows_at({})
    rows[3] = dict(rows[3], f_tr=None, err_tr_pct=None)
    assert not va.pass_tr(rows, "schematic")


@pytest.mark.parametrize("gate", ["py", "tr"])
def test_no_word_is_no_pass(gate):
    """all([]) is True: an empty word list must still fail. Fails when `bool(rows) and` is removed
    from pass_py / pass_tr."""
    ok = va.pass_py([]) if gate == "py" else va.pass_tr([], "schematic")
    assert ok is False


def test_word_rows_need_one_frequency_per_word():
    """zip() would drop the words past a short f_va list. Fails when word_rows' length check is
    removed (the rows of 9 words are judged as the whole point)."""
    with pytest.raises(ValueError, match="9 Verilog-A frequencies for 10 words"):
        va.word_rows(WORDS, [F0] * 9, {w: F0 for w in WORDS}, {w: F0 for w in WORDS})


# ---------------------------------------------------------------- NaN never passes
@pytest.mark.parametrize("where", ["f_va", "f_py", "f_tr"])
def test_nan_frequency_fails_its_gate(where):
    """A NaN Verilog-A, Python-model or transistor frequency at one word, the rest exact: the gates
    that read it fail (NaN < tol is False). Fails when within() is written
    `not abs(err) >= 100 * tol` (NaN then passes)."""
    f_va = [F0] * len(WORDS)
    f_py = {w: F0 for w in WORDS}
    f_tr = {w: F0 for w in WORDS}
    w5 = WORDS[5]
    if where == "f_va":
        f_va[5] = NAN
    elif where == "f_py":
        f_py[w5] = NAN
    else:
        f_tr[w5] = NAN
    rows = va.word_rows(WORDS, f_va, f_py, f_tr)
    assert va.pass_py(rows) is (where == "f_tr")
    assert va.pass_tr(rows, "schematic") is (where == "f_py")


def test_within_nan_and_none_are_outside():
    """Fails when within() is written `not abs(err) >= 100 * tol`, or loses its None check."""
    assert va.within(0.0, 0.001) and not va.within(NAN, 0.001) and not va.within(None, 0.001)


# ---------------------------------------------------------------- pushing (5 %) and phase noise (TOL_PN_DB)
@pytest.mark.parametrize("set_", [8.96, -8.96])
@pytest.mark.parametrize("sign", [1, -1])
def test_push_gate_just_past_fails_just_inside_passes(set_, sign):
    """The measured pushing at (1 +- 0.98 PUSH_TOL) of a positive or negative set pushing passes, at
    (1 +- 1.02 PUSH_TOL) fails. Fails when pass_push's PUSH_TOL is replaced by 1.03 PUSH_TOL or 0.97
    PUSH_TOL, or when it drops abs()."""
    assert va.PUSH_TOL == 0.05
    assert va.pass_push(set_ * (1 + sign * INSIDE * va.PUSH_TOL), set_)
    assert not va.pass_push(set_ * (1 + sign * PAST * va.PUSH_TOL), set_)


@pytest.mark.parametrize("meas, set_", [(NAN, 8.96), (8.96, NAN), (0.0, 0.0), (0.1, 0.0)])
def test_push_gate_nan_or_zero_set_fails(meas, set_):
    """A NaN measured or set pushing, or a set pushing of 0 (no relative bound): a fail, never a
    pass or a ZeroDivisionError. Fails when pass_push's `not set_ or not isfinite(set_)` check is
    removed (0 divides; NaN set: abs(NaN) < x is False, the NaN meas case holds by itself)."""
    assert va.pass_push(meas, set_) is False


@pytest.mark.parametrize("sign", [1, -1])
def test_pn_gate_just_past_fails_just_inside_passes(sign):
    """The transient-noise phase noise 0.98 TOL_PN_DB off the set one passes, 1.02 TOL_PN_DB fails,
    above and below. Fails when pass_pn's TOL_PN_DB is replaced by 1.03 TOL_PN_DB or 0.97 TOL_PN_DB,
    or when pass_pn drops abs() (the low side passes)."""
    set_ = -114.3
    assert va.pass_pn(set_ + sign * INSIDE * va.TOL_PN_DB, set_)
    assert not va.pass_pn(set_ + sign * PAST * va.TOL_PN_DB, set_)
    assert not va.pass_pn(NAN, set_) and not va.pass_pn(set_, NAN)


# ---------------------------------------------------------------- check_point with planted simulator numbers
class FakeModel:
    """behav.Model's f() from a dict (the Python model's frequency per word)."""
    freqs: dict = {}

    def __init__(self, sm, table):
        pass

    def f(self, coarse, fine):
        return self.freqs.get((coarse, fine), F0)


def planted_point(monkeypatch, f_va=None, f_py=None, f_tr=None, push_meas=8.96, pn_meas=-114.3):
    """check_point at the tt schematic point with the simulator calls replaced: the Verilog-A
    frequencies f_va (list), the model's f_py ({word: Hz}), the transistor rows f_tr ({word: Hz}),
    the measured pushing and phase noise; set pushing 8.96 MHz/V, set phase noise -114.3 dBc/Hz."""
    monkeypatch.setattr(va, "spiral_model", lambda: None)
    monkeypatch.setattr(va.behav, "Model", type("M", (FakeModel,), {"freqs": f_py or {}}))
    monkeypatch.setattr(va, "render_va", lambda *a, **k: "")
    monkeypatch.setattr(va, "compile_va", lambda *a, **k: Path("planted.osdi"))
    monkeypatch.setattr(va, "run_steps", lambda *a, **k: list(f_va or [F0] * len(WORDS)))
    monkeypatch.setattr(va, "run_push", lambda *a, **k: push_meas)
    monkeypatch.setattr(va, "run_noise", lambda osdi, w, pt, pn, **k: dict(pn_set=pn, pn_meas=pn_meas))
    rows = [dict(coarse=w[0], fine=w[1], freq=(f_tr or {}).get(w, F0)) for w in WORDS]
    pt = c.Point("tt", 27.0, 1.8, "schematic")
    return va.check_point(pt, TABLE, rows, -114.3, 8.96)


def test_check_point_planted_exact_numbers_pass(monkeypatch):
    """The control: planted numbers that agree give every verdict asked for, each a pass. Fails when
    check_point leaves a verdict out of 'checks' (e.g. `(["pn"] if noise else [])` made `[]`)."""
    r = planted_point(monkeypatch)
    assert r["checks"] == ["py", "tr", "push", "pn"] and va.verdict([r]) == (True, [])


@pytest.mark.parametrize("where", ["f_va", "f_py", "f_tr", "push", "pn"])
def test_check_point_with_a_nan_fails(monkeypatch, where):
    """A NaN Verilog-A frequency (one word), Python-model frequency, transistor frequency, measured
    pushing or phase noise: the point's verdict fails. Fails when within() is written
    `not abs(err) >= 100 * tol`, or pass_push / pass_pn the same way (NaN passes)."""
    w5 = WORDS[5]
    kw = {"f_va": dict(f_va=[F0] * 5 + [NAN] + [F0] * 4), "f_py": dict(f_py={w5: NAN}),
          "f_tr": dict(f_tr={w5: NAN}), "push": dict(push_meas=NAN), "pn": dict(pn_meas=NAN)}[where]
    r = planted_point(monkeypatch, **kw)
    ok, why = va.verdict([r])
    assert not ok and why, r


def test_check_point_one_word_just_past_fails(monkeypatch):
    """One Verilog-A frequency 1.02 TOL_PY off, the others exact: pass_py fails and so does the
    point (pass_tr holds: 1.02 TOL_PY is far inside TOL_TR). Fails when check_point's pass_py reads
    only the first word, or any() instead of all()."""
    f_va = [F0] * len(WORDS)
    f_va[7] = F0 * (1 + PAST * va.TOL_PY)
    r = planted_point(monkeypatch, f_va=f_va)
    assert r["pass_py"] is False and r["pass_tr"] is True
    assert va.verdict([r]) == (False, [f"{r['key']}: pass_py failed"])


def test_check_point_without_push_asks_for_no_push(monkeypatch):
    """push None (not the pushing bench's point): no pushing verdict asked for, and run_push is not
    called; push 0.0 (a measured zero) is asked for and fails (no relative bound). Fails when
    check_point's `push is not None` is written `if push` (a 0.0 pushing skips its check)."""
    r = planted_point(monkeypatch)
    pt = c.Point("ss", 125.0, 1.62, "schematic")
    rows = [dict(coarse=w[0], fine=w[1], freq=F0) for w in WORDS]

    def no_push(*a, **k):
        raise AssertionError("run_push called at a point without a pushing result")
    monkeypatch.setattr(va, "run_push", no_push)
    none = va.check_point(pt, TABLE, rows, -114.3, None)
    assert "push" not in none["checks"] and "pass_push" not in none
    monkeypatch.setattr(va, "run_push", lambda *a, **k: 0.0)
    zero = va.check_point(pt, TABLE, rows, -114.3, 0.0)
    assert "push" in zero["checks"] and zero["pass_push"] is False
    assert va.verdict([r, none])[0] and not va.verdict([r, zero])[0]


# ---------------------------------------------------------------- load_points: what each check point must carry
POINTS = [("tt", 27.0, 1.8), ("ss", 125.0, 1.62)]


def good_file(view="schematic") -> dict:
    """A results file with both POINTS in `view`: corner words, cap table, phase noise at 16,8; the
    first carries the pushing (as the pushing bench runs at the first check point, schematic)."""
    pts = {}
    for k, (co, t, v) in enumerate(POINTS):
        p = dict(corner=co, temp_c=t, vdd=v, view=view,
                 words=dict(words=[dict(coarse=w[0], fine=w[1], freq=F0 - 1e6 * i) for i, w in enumerate(WORDS)]),
                 model=dict(cap_table=dataclasses.replace(TABLE, corner=co, temp=t, view=view).as_dict()),
                 phase_noise=[dict(coarse=0, fine=8, pn_dbc=-113.0), dict(coarse=16, fine=8, pn_dbc=-114.0 - k)])
        if k == 0 and view == "schematic":
            p["pushing"] = [dict(coarse=0, fine=0, mhz_per_v=26.3), dict(coarse=16, fine=8, mhz_per_v=8.96)]
        pts[c.Point(co, t, v, view).key] = p
    return {"points": pts}


def write(tmp_path, res, name="schematic.json") -> Path:
    p = tmp_path / name
    p.write_text(json.dumps(res))
    return p


def test_load_points_reads_every_check_point(tmp_path):
    """The control: both points, pushing at the first schematic point only (None at the other and
    in the extracted view, never 0.0). Fails when load_points gives the pushing to another point or
    defaults it to 0.0."""
    out = va.load_points(write(tmp_path, good_file()), "schematic", POINTS)
    assert [p[0].key for p in out] == ["schematic_tt_27C_1.8V", "schematic_ss_125C_1.62V"]
    assert [p[3] for p in out] == [-114.0, -115.0] and [p[4] for p in out] == [8.96, None]
    ext = va.load_points(write(tmp_path, good_file("extracted"), "extracted.json"), "extracted", POINTS)
    assert [p[4] for p in ext] == [None, None]


@pytest.mark.parametrize("key", ["words", "model", "phase_noise"])
@pytest.mark.parametrize("k", [0, 1])
def test_point_without_what_it_must_carry_is_an_error(tmp_path, key, k):
    """A check point without its corner words, model or phase noise: an error naming the file and
    the point key, never a silent skip. Fails when point_entry skips such a point (the former
    `continue`), e.g. load_points keeping only the points that hold `key`."""
    res = good_file()
    pkey = list(res["points"])[k]
    del res["points"][pkey][key]
    path = write(tmp_path, res)
    with pytest.raises(va.ResultError, match=rf"schematic\.json: {pkey}: no '{key}'"):
        va.load_points(path, "schematic", POINTS)


def test_missing_check_point_is_an_error(tmp_path):
    """A check point the file does not hold: an error naming it. Fails when load_points skips the
    check points the file lacks."""
    res = good_file()
    del res["points"]["schematic_ss_125C_1.62V"]
    with pytest.raises(va.ResultError, match=r"points: no 'schematic_ss_125C_1.62V'"):
        va.load_points(write(tmp_path, res), "schematic", POINTS)


@pytest.mark.parametrize("garble", ["no-pushing", "no-mid-row", "nan"])
def test_pushing_missing_where_it_must_exist_is_an_error(tmp_path, garble):
    """The first schematic check point without its pushing, without the 16,8 row, or with a NaN
    pushing: an error naming the file and the point. Fails when load_points takes the pushing as
    `p.get("pushing")` (the former default: 0.0, no pushing check)."""
    res = good_file()
    p = res["points"]["schematic_tt_27C_1.8V"]
    if garble == "no-pushing":
        del p["pushing"]
    elif garble == "no-mid-row":
        p["pushing"] = p["pushing"][:1]
    else:
        p["pushing"][1]["mhz_per_v"] = NAN
    with pytest.raises(va.ResultError, match=r"schematic\.json: (schematic_tt_27C_1.8V: no 'pushing'|"
                                             r"schematic_tt_27C_1.8V pushing)"):
        va.load_points(write(tmp_path, res), "schematic", POINTS)


@pytest.mark.parametrize("cut", [0.5, 0.9, 0.999])
def test_results_not_json_or_truncated_is_an_error(tmp_path, cut):
    """The file cut at 50 / 90 / 99.9 % of its length, or not JSON: ResultError naming the file.
    Fails when read_results' JSONDecodeError handling is removed (a bare JSONDecodeError, no file)."""
    text = json.dumps(good_file())
    path = tmp_path / "schematic.json"
    path.write_text(text[:int(cut * len(text))])
    with pytest.raises(va.ResultError, match=r"schematic\.json: not JSON or truncated"):
        va.load_points(path, "schematic", POINTS)
    path.write_text("points: none")
    with pytest.raises(va.ResultError, match=r"schematic\.json: not JSON"):
        va.load_points(path, "schematic", POINTS)


@pytest.mark.parametrize("what", ["freq", "pn"])
def test_nan_frequency_or_phase_noise_in_results_is_an_error(tmp_path, what):
    """json reads a bare NaN token: a NaN word frequency or phase noise must be an error naming the
    point and the word. Fails when point_entry's _finite() check of that value is removed."""
    res = good_file()
    p = res["points"]["schematic_ss_125C_1.62V"]
    if what == "freq":
        p["words"]["words"][4]["freq"] = NAN
        msg = r"schematic_ss_125C_1.62V words word 2,8 freq: expected a finite number, got nan"
    else:
        p["phase_noise"][1]["pn_dbc"] = NAN
        msg = r"schematic_ss_125C_1.62V phase_noise word 16,8 pn_dbc: expected a finite number"
    text = json.dumps(res)
    assert "NaN" in text
    with pytest.raises(va.ResultError, match=msg):
        va.load_points(write(tmp_path, res), "schematic", POINTS)


@pytest.mark.parametrize("garble", ["vdd", "view", "swapped-word", "missing-word"])
def test_garbled_point_is_an_error(tmp_path, garble):
    """A point whose vdd or view is not its key's, a word row with coarse and fine swapped, or a
    corner word missing: an error naming the file and the point. Fails when point_entry's check of
    the point's fields against its key, or of its words against CORNER_WORDS, is removed."""
    res = good_file()
    p = res["points"]["schematic_tt_27C_1.8V"]
    rows = p["words"]["words"]
    if garble == "vdd":
        p["vdd"] = 1.62
    elif garble == "view":
        p["view"] = "extracted"
    elif garble == "swapped-word":
        rows[1]["coarse"], rows[1]["fine"] = rows[1]["fine"], rows[1]["coarse"]
    else:
        del rows[-1]
    with pytest.raises(va.ResultError, match=r"schematic\.json: schematic_tt_27C_1.8V"):
        va.load_points(write(tmp_path, res), "schematic", POINTS)


def test_no_check_point_is_an_error(tmp_path):
    """An empty list of check points compares nothing: an error. Fails when load_points' `if not
    cps` check is removed (an empty list, which agreement() would run as no point)."""
    with pytest.raises(va.ResultError, match="no check point"):
        va.load_points(write(tmp_path, good_file()), "schematic", [])


def test_load_points_defaults_to_the_spec_check_points():
    """Without `points`, the spec's check points in their order (the first is where the pushing
    bench runs, finetank.characterise.plan). Fails when check_points() returns them in another
    order (e.g. reversed: the pushing would be required at the wrong point)."""
    cps = va.check_points()
    assert cps and all(isinstance(x, tuple) and len(x) == 3 for x in cps)
    assert cps == va.spec().check_points and not math.isnan(cps[0][1])


# ---------------------------------------------------------------- rows and cap tables of another shape
def _set(d, path, v):
    """d[path[0]]...[path[-1]] = v."""
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = v


TT = "schematic_tt_27C_1.8V"


@pytest.mark.parametrize("path, value, msg", [
    (("words", "words", 3), [4, 8, F0], rf"{TT} words: row 3: expected a mapping, got list"),
    (("words", "words", 0), "0,0", rf"{TT} words: row 0: expected a mapping, got str"),
    (("words", "words"), {"0,0": F0}, rf"{TT} words: expected a list of word rows, got dict"),
    (("words", "words", 2, "coarse"), "16", rf"{TT} words row 2: coarse: expected an integer code"),
    (("phase_noise",), {"16,8": {"pn_dbc": -114.0}}, rf"{TT} phase_noise: expected a list of word rows, got dict"),
    (("phase_noise", 0), [0, 8, -113.0], rf"{TT} phase_noise: row 0: expected a mapping, got list"),
    (("phase_noise", 1), None, rf"{TT} phase_noise: row 1: expected a mapping, got NoneType"),
    (("phase_noise", 0, "fine"), 8.0, rf"{TT} phase_noise row 0: fine: expected an integer code"),
    (("pushing",), {"16,8": 8.96}, rf"{TT} pushing: expected a list of word rows, got dict"),
    (("pushing", 0), "26.3", rf"{TT} pushing: row 0: expected a mapping, got str"),
])
def test_rows_of_another_shape_are_an_error_naming_file_point_and_key(tmp_path, path, value, msg):
    """A word, phase-noise or pushing row that is no mapping (a list, a string, None), a list of
    rows given as a mapping, or a code that is no integer: ResultError naming the file, the point and
    the key, never an AttributeError or a row read by position. Fails when blocks/dco/veriloga.py:
    _rows' list test or mapping test is removed (r.get / r["coarse"] on a dict key or a list), or its
    integer-code test (a "16" string or 8.0 read as no word)."""
    res = good_file()
    _set(res["points"][TT], path, value)
    with pytest.raises(va.ResultError, match=rf"schematic\.json: {msg}"):
        va.load_points(write(tmp_path, res), "schematic", POINTS)


@pytest.mark.parametrize("garble, msg", [
    (lambda t: t.update(c_base=NAN), "c_base: expected a finite number"),
    (lambda t: t.update(d_coarse=t["d_coarse"][:4]), "d_coarse: 4 values, expected 5"),
    (lambda t: t["d_fine"].__setitem__(3, None), "d_fine: expected a list of finite numbers"),
    (lambda t: t.update(g_base_a=t["g_base_a"][:2]), "g_base_a: 2 values, expected 3"),
    (lambda t: t.pop("amp"), "no amp"),
    (lambda t: t.update(corner="ss", temp=125.0), "a table of ss 125 C schematic, expected tt 27 C schematic"),
    (lambda t: t.update(view="extracted"), "a table of tt 27 C extracted, expected tt 27 C schematic"),
])
def test_cap_table_garbled_in_the_results_is_an_error_naming_file_and_point(tmp_path, garble, msg):
    """The tt point's cap table with a NaN (json's bare NaN token), one coarse value short, a None,
    the amplitude rows of another length, a key missing, or the table of another point (the ss one,
    or the extracted view's): ResultError naming the file, the point and the key. Fails when
    blocks/dco/veriloga.py:cap_table calls from_dict without `where` (no file in the message) or
    without `at` (a swapped table loads), or does not turn CapTableError into ResultError."""
    res = good_file()
    garble(res["points"][TT]["model"]["cap_table"])
    with pytest.raises(va.ResultError, match=rf"schematic\.json: {TT} model cap_table: {msg}"):
        va.load_points(write(tmp_path, res), "schematic", POINTS)


@pytest.mark.parametrize("garble, msg", [
    (lambda t: t.update(d_coarse=t["dg_coarse"], dg_coarse=t["d_coarse"]), r"d_coarse: -1e-05 F \(value 0\)"),
    (lambda t: t.update(c_base_a=t["g_base_a"], g_base_a=t["c_base_a"]), r"c_base_a: -0.003 F \(value 0\)"),
    (lambda t: t.update(c_base=-t["c_base"]), r"c_base: -4e-13 F is no capacitance"),
])
def test_cap_table_with_swapped_columns_or_a_negative_capacitance_is_an_error(tmp_path, garble, msg):
    """The tt point's cap table with its coarse or amplitude columns swapped with their
    conductances, or a negative c_base: ResultError naming the file, the point and the column (the
    Verilog-A view's parameters are never written from it). Fails when blocks/dco/behav.py:
    check_table no longer calls _capacitances (each table loads)."""
    res = good_file()
    garble(res["points"][TT]["model"]["cap_table"])
    with pytest.raises(va.ResultError, match=rf"schematic\.json: {TT} model cap_table: {msg}"):
        va.load_points(write(tmp_path, res), "schematic", POINTS)
