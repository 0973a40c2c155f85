"""Datasheet and sign-off report arithmetic: worst value and margin per row, verdicts that name the
not-yet-met list, and a report header that names the commit."""
import math

from finetank import block, datasheet, notmet, signoff


def rows():
    base = dict(block="dco", unit="mA", limit="<= 3 mA", brief="<= 3 mA", note="", view="schematic", vdd=1.8)
    return [dict(base, figure="core_current", measured=2.7, corner="tt", temp_c=27.0, **{"pass": True}),
            dict(base, figure="core_current", measured=3.3, corner="ff", temp_c=-40.0, vdd=1.98, **{"pass": False}),
            dict(base, figure="amplitude", unit="V", limit=">= 0.4 V", measured=float("nan"), corner="ss",
                 temp_c=125.0, **{"pass": False})]


def test_margin_both_sides():
    spec = block.load("dco").spec
    m, txt = datasheet.margin(spec.figures["core_current"], 2.7)
    assert math.isclose(m, 0.3) and "+10.0 %" in txt
    m, _ = datasheet.margin(spec.figures["amplitude"], 0.35)
    assert math.isclose(m, -0.05)


def test_worst_row_and_unmeasured_is_worst():
    spec = block.load("dco").spec
    w = {n: r for n, _, r, _, _ in datasheet.worst_rows(spec, rows())}
    assert w["core_current"]["measured"] == 3.3
    assert math.isnan(w["amplitude"]["measured"])


def test_summary_verdicts():
    spec = block.load("dco").spec
    rs = rows()
    known = {notmet.key(rs[1]): 13}
    md = datasheet.summary_md(spec, rs, known)
    cc = [ln for ln in md.splitlines() if ln.startswith("| core_current")][0]
    assert "1 not yet met" in cc and "ff -40 C 1.98 V" in cc
    amp = [ln for ln in md.splitlines() if ln.startswith("| amplitude")][0]
    assert "**1 FAIL**" in amp and "not measured" in amp


def test_signoff_report_names_commit_and_counts():
    blk = block.load("dco")
    rs = rows()
    v = notmet.judge(rs, [], "dco")
    md = signoff.report(blk, rs, v, 60.0, ["schematic", "extracted"])
    head = md.splitlines()[2]
    assert head.startswith("Rows of ") and "90 points" in md
    assert head.startswith(f"Rows of {datasheet.run_text(rs, datasheet.commit())};")
    assert "## Failing points" in md and "failing 2" in md


# ---------------------------------------------------------------- issue 32: the run a datasheet names
def _sim_rows(*commits):
    """Checked rows: one simulated row per commit given, and one layout row that records none."""
    rs = [dict(figure="core_current", view="schematic", commit=c) for c in commits]
    return rs + [dict(figure="tile_area", view="layout", commit="")]


def test_header_names_one_clean_run():
    """Every simulated row at one clean commit: 'run <commit>', and what records none. Fails when
    `len(runs) == 1` in finetank/datasheet.py:run_text is replaced by `len(runs) >= 1`."""
    t = datasheet.run_text(_sim_rows("abcd66e", "abcd66e"), "abcd66e")
    assert t.startswith("run abcd66e (") and "layout record none" in t and datasheet.MIXED not in t
    t = datasheet.run_text(_sim_rows("abcd66e"), "a206714")
    assert t.startswith("run abcd66e (") and "generated at a206714" in t
    for rows, head in ((_sim_rows("abcd66e", "65abf64"), "abcd66e"), (_sim_rows("65abf64", "abcd66e"), "abcd66e")):
        t = datasheet.run_text(rows, head)
        assert t.startswith(datasheet.MIXED) and "abcd66e (1 rows)" in t and "65abf64 (1 rows)" in t, t


def test_header_of_a_dirty_or_unrecorded_run_says_so():
    """A row simulated on a tree with uncommitted changes, or no row recording a commit, is not a
    run: the header says MIXED. Fails when `SHA.fullmatch(runs[0])` is dropped from run_text in
    finetank/datasheet.py (a dirty commit would be named as a run)."""
    dirty = "64b5593" + datasheet.DIRTY
    t = datasheet.run_text(_sim_rows(dirty, dirty), "64b5593")
    assert t.startswith(datasheet.MIXED) and "uncommitted changes" in t and "run 64b5593" not in t
    t = datasheet.run_text(_sim_rows(), "abcd66e")
    assert t.startswith(datasheet.MIXED) and "no row records a commit" in t
    t = datasheet.run_text(_sim_rows("abcd66e"), "abcd66e" + datasheet.DIRTY)
    assert "uncommitted changes" in t


def test_commit_is_read_from_git_and_a_failing_git_is_an_error(monkeypatch, tmp_path):
    """HEAD's commit, never an empty string: outside a repository git fails (exit 128), and without
    git on the PATH it cannot run; both are errors. Fails when `if r.returncode: raise ...` in
    finetank/datasheet.py:_git is dropped (an empty commit would be written)."""
    import re
    import pytest
    assert re.fullmatch(r"[0-9a-f]{7,40}( \(with uncommitted changes\))?", datasheet.commit())
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    monkeypatch.setattr(datasheet.block_mod, "ROOT", tmp_path)
    with pytest.raises(RuntimeError, match="exit 128"):
        datasheet.commit()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="cannot be read"):
        datasheet.commit()


def test_worst_row_in_either_order():
    """The smallest margin is the worst whatever the rows' order. Fails when `min(rs, key=key)` in
    finetank/datasheet.py:worst_rows is replaced by `max(rs, key=key)`."""
    spec = block.load("dco").spec
    rs = rows()[:2]
    for order in (rs, rs[::-1]):
        w = {n: r for n, _, r, _, _ in datasheet.worst_rows(spec, order)}
        assert w["core_current"]["measured"] == 3.3


def test_margin_of_a_two_sided_limit_is_the_nearer_side():
    """A value near either limit of a two-sided figure: the margin is to the nearer one. Fails when
    `min(ms, key=...)` in finetank/datasheet.py:margin is replaced by `max(ms, key=...)`."""
    class Fig:
        limit_max, limit_min, unit = 1.98, 1.62, "V"
    for v, near in ((1.64, 1.64 - 1.62), (1.96, 1.98 - 1.96)):
        m, _ = datasheet.margin(Fig, v)
        assert math.isclose(m, near), (v, m)


def _fom_res(freqs, idds):
    pn = [dict(coarse=c, fine=f, f0=2.4e9, pn_dbc=-110.0) for c, f in ((0, 0), (16, 8), (31, 15))]
    return {"points": {"tt": dict(corner="tt", temp_c=27.0, vdd=1.8, phase_noise=pn,
                                  sweeps={"coarse": [{"freq": x} for x in freqs]},
                                  words={"words": [{"idd": x} for x in idds]})}}


def test_fom_tuning_range_and_power_in_either_order():
    """TR from the sweep's highest and lowest frequency, P from the highest current, in either order.
    Fails when `max(f) - min(f)` in blocks/dco/datasheet.py:fom is swapped to `min(f) - max(f)`, or
    `max(w["idd"] ...)` is replaced by `min(...)`."""
    from blocks.dco import datasheet as dds
    f, i = [2.0e9, 2.3e9, 2.7e9], [2.0e-3, 2.5e-3]
    tr = 200 * 0.7 / 4.7
    pw = 2.5e-3 * 1.8 * 1e3
    fo = -110.0 - 20 * math.log10(2400) + 10 * math.log10(pw)
    for ff, ii in ((f, i), (f[::-1], i[::-1])):
        line = dds.fom(_fom_res(ff, ii)).splitlines()[2]
        cells = [c.strip() for c in line.strip("|").split("|")]
        assert cells[3] == f"{pw:.2f}" and cells[4] == f"{tr:.1f}", cells
        assert cells[5] == f"{fo:.1f}" and cells[6] == f"{fo - 20 * math.log10(tr / 10):.1f}", cells


def test_a_verilog_a_result_without_its_time_says_so(tmp_path, monkeypatch):
    """No time is printed as 0 s. Fails when blocks/dco/datasheet.py:va_md prints a default for a
    missing elapsed_s."""
    import json
    from blocks.dco import datasheet as dds
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "veriloga.json").write_text(json.dumps({"points": [], "pass_all": True}))
    monkeypatch.setattr(dds, "BUILD", tmp_path)
    md = dds.va_md()
    assert "time not recorded: veriloga.json has no elapsed_s" in md and "(0 s)" not in md


def _fom_cells(freqs, idds) -> list:
    from blocks.dco import datasheet as dds
    line = dds.fom(_fom_res(freqs, idds)).splitlines()[2]
    return [c.strip() for c in line.strip("|").split("|")]


def test_fom_a_nan_frequency_or_current_in_any_place_shows():
    """A NaN coarse-sweep frequency first, in the middle or last, in the sweep's order and reversed,
    gives a NaN tuning range and FoM_T; a NaN supply current in either place of the two a NaN power
    and FoM; the good rows beside them give numbers. Fails when blocks/dco/datasheet.py:fom takes
    Python's max(f) and min(f) for highest(f) and lowest(f) (a NaN that is not first is dropped), or
    max(w["idd"] ...) for highest(...). (lowest(f) alone made min(f) is not caught: highest(f) still
    carries the NaN into TR.)"""
    nan = float("nan")
    f, i = [2.0e9, 2.3e9, 2.7e9], [2.0e-3, 2.5e-3]
    good = _fom_cells(f, i)
    assert "nan" not in " ".join(good), good
    for k in range(3):
        for order in (1, -1):
            ff = [nan if j == k else x for j, x in enumerate(f)][::order]
            cells = _fom_cells(ff, i)
            assert cells[4] == "nan" and cells[6] == "nan" and cells[3] == good[3], (ff, cells)
    for k in range(2):
        for order in (1, -1):
            ii = [nan if j == k else x for j, x in enumerate(i)][::order]
            cells = _fom_cells(f, ii)
            assert cells[3] == "nan" and cells[5] == "nan" and cells[4] == good[4], (ii, cells)


def _shift_files(tmp_path, monkeypatch, garble=None):
    """BUILD with results/check/{schematic,extracted}.json at tt 27 C 1.8 V, each with its cap table
    (the extracted coarse bits 15 % smaller); garble(points of extracted.json) when given."""
    import json
    from blocks.dco import behav, datasheet as dds
    d = tmp_path / "results" / "check"
    d.mkdir(parents=True)
    for view, k in (("schematic", 1.0), ("extracted", 0.85)):
        t = behav.CapTable(4e-13, [k * 1e-14 * 2 ** i for i in range(5)], [1e-15 * 2 ** j for j in range(4)],
                           "tt", 27.0, view, 0.9, amps=[0.3, 0.9], c_base_a=[4.1e-13, 4e-13], g_base_a=[-3e-3, -1e-3],
                           dg_coarse=[-1e-5] * 5, dg_fine=[1e-7] * 4)
        pts = {f"{view}_tt_27C_1.8V": dict(corner="tt", temp_c=27.0, vdd=1.8, model={"cap_table": t.as_dict()})}
        if garble and view == "extracted":
            garble(pts["extracted_tt_27C_1.8V"])
        (d / f"{view}.json").write_text(json.dumps({"points": pts}))
    monkeypatch.setattr(dds, "BUILD", tmp_path)
    return dds.step_shift_md()


def test_step_shift_reads_each_table_checked(tmp_path, monkeypatch):
    """The schematic -> extracted table: the planted tables give -15.0 % on every coarse bit; an
    extracted table with a NaN coarse bit, a coarse bit too few, or the schematic view's table is an
    error naming extracted.json, the point and the key (it printed 'nan %', dropped the bit in zip, or
    compared a table with itself); a point without its model says so. Fails when
    blocks/dco/datasheet.py:step_shift_md reads the cap_table dicts directly instead of through
    CapTable.from_dict (NaN printed, the short list zipped), drops `at` (the swapped table read),
    or when its no-model line is removed (a silent skip)."""
    import pytest
    from blocks.dco import behav
    md = _shift_files(tmp_path / "good", monkeypatch)
    assert md.count("| -15.0 % |") == 5 and "nan" not in md, md
    garbles = [(lambda p: p["model"]["cap_table"]["d_coarse"].__setitem__(2, float("nan")), "d_coarse: expected"),
               (lambda p: p["model"]["cap_table"]["d_coarse"].pop(), "d_coarse: 4 values, expected 5"),
               (lambda p: p["model"]["cap_table"].update(view="schematic"), "a table of tt 27 C schematic")]
    for n, (garble, msg) in enumerate(garbles):
        with pytest.raises(behav.CapTableError, match=rf"extracted\.json: extracted_tt_27C_1.8V model cap_table: {msg}"):
            _shift_files(tmp_path / f"garbled{n}", monkeypatch, garble)
    md = _shift_files(tmp_path / "nomodel", monkeypatch, lambda p: p.pop("model"))
    assert "| tt | 27 | 1.8 | no model in extracted.json |" in md, md
