"""The block loader and the flow's plan: a block is a folder; a folder that lacks a hook or names a
bench it does not implement is refused with the file named; the shared flow names no block."""
import math
import re
import shutil
from pathlib import Path

import pytest

from finetank import block, characterise, check, flow, pvt

ROOT = Path(__file__).resolve().parents[1]
INV = ROOT / "tests" / "cases" / "blocks" / "inv"


def test_blocks_found():
    assert "dco" in block.names()
    assert block.load("dco").spec.block == "dco"


def test_example_block_loads_by_path():
    b = block.load(str(INV))
    assert b.name == "inv" and b.build.name == "inv"
    assert [n for n, _ in flow.ci_plan(b)][:3] == ["spec", "netlist", "layout"]
    assert "pex" not in [n for n, _ in flow.ci_plan(b)]           # schematic-only block: no extraction


def test_dco_plan_has_every_stage():
    names = [n for n, _ in flow.ci_plan(block.load("dco"))]
    for s in ("layout", "pex", "readback", "sim", "postsim", "sizing-check", "mc30", "veriloga", "check",
              "faults", "datasheet"):
        assert s in names, s
    assert names.index("postsim") < names.index("sizing-check") < names.index("check")


def test_missing_hook_refused(tmp_path):
    d = tmp_path / "a" / "inv"
    shutil.copytree(INV, d)
    (d / "block.py").write_text((d / "block.py").read_text().replace("def measure(", "def measure_off("))
    with pytest.raises(block.BlockError, match=r"block\.py: missing hooks \['measure'\]"):
        block.load(str(d))


def test_unimplemented_bench_refused(tmp_path):
    d = tmp_path / "b" / "inv"
    shutil.copytree(INV, d)
    (d / "block.py").write_text(re.sub(r"JOBS = \{[^}]*\}", "JOBS = {}", (d / "block.py").read_text()))
    with pytest.raises(block.BlockError, match=r"spec\.yaml: benches \['dc'\] named by figures have no job"):
        block.load(str(d))


def test_points_run_only_what_is_held_there(tmp_path):
    spec = block.load("dco").spec
    every = {"words", "model", "sweeps", "startup", "ac", "steps"}
    assert set(pvt.benches_at(spec, pvt.Point("fs", -40.0, 1.62, "extracted"))) == every
    assert len(pvt.full_set(spec)) == 5 * 3 * 3 * 2
    # the start-up rows held at ss only: a fs point no longer runs the start-up bench
    text = spec.path.read_text()
    for fig in ("startup", "trnoise_sizing"):
        i = text.index(f"\n  {fig}:\n")
        j = text.index("    conditions: {", i)
        text = text[:j] + "    conditions: {corners: [ss], " + text[j + len("    conditions: {"):]
    p = tmp_path / "dco" / "spec.yaml"
    p.parent.mkdir()
    p.write_text(text.replace("{corners: [ss], }", "{corners: [ss]}"))
    from finetank import spec as S
    cut = S.load(p)
    assert set(pvt.benches_at(cut, pvt.Point("fs", -40.0, 1.62, "extracted"))) == every - {"startup"}
    assert set(pvt.benches_at(cut, pvt.Point("ss", 125.0, 1.62, "extracted"))) == every


def test_shared_flow_names_no_block():
    """No block name, design frequency or block pin in the shared modules."""
    words = re.compile(r"\b(dco|outp|outn|2\.4e9|spiral_lumped|cb0|fb0)\b")
    bad = []
    for f in sorted((ROOT / "finetank").rglob("*.py")):
        for i, line in enumerate(f.read_text().splitlines(), 1):
            code = line.split("#")[0]
            own = f.name == "spiral.py" and "spiral_lumped" in code      # the device's own cell name
            if words.search(code) and not own:
                bad.append(f"{f.relative_to(ROOT)}:{i}: {line.strip()}")
    assert bad == [], "\n".join(bad)


def test_band_at_the_inductor_corner():
    """The band ends move as 1/sqrt(L): the low end at L (1 - u) rises, the high end at L (1 + u)
    falls, u from the spiral model's error against the measured spirals."""
    from blocks.dco import block as dco
    from finetank.devices import spiral
    b = block.load("dco")
    out = dco.band_lcorner(b, 2.05, 2.65)
    u = spiral.l_uncertainty(b.spec.figures["band_low_lcorner"].params["l_percentile"])
    assert out["band_low_lcorner"][0] == pytest.approx(2.05 / (1 - u) ** 0.5)
    assert out["band_high_lcorner"][0] == pytest.approx(2.65 / (1 + u) ** 0.5)
    assert out["band_low_lcorner"][0] > 2.05 and out["band_high_lcorner"][0] < 2.65


@pytest.mark.parametrize("inject, fails", [("", False), ("K1 La Lb 0.5", True), ("Vx out 0 1", True),
                                           ("Cx out VSS 1f", True)])
def test_netlist_stage_holds_no_ideal_element(tmp_path, monkeypatch, capsys, inject, fails):
    """The flow's netlist stage scans every view it renders (finetank.ideal): one ideal element in
    the block's subckt fails the stage and names the line; the clean block passes."""
    monkeypatch.setattr(block, "BUILD", tmp_path)
    b = block.load(str(INV))
    render = b.mod.render
    monkeypatch.setattr(b.mod, "render", lambda blk, s, view: render(blk, s, view).replace(
        "\n.ends", f"\n{inject}\n.ends", 1) if inject else render(blk, s, view))
    assert flow.st_netlist(b) == (1 if fails else 0)
    out = capsys.readouterr().out
    counts = re.findall(r"ideal elements: \S+: (\d+)", out)
    assert len(counts) == 2 and sum(map(int, counts)) == (2 if fails else 0), out
    assert not inject or inject in out


# ---------------------------------------------------------------- the Monte Carlo's rows (extra_rows)
def _mc_file(tmp_path, monkeypatch, edit=None, text=None):
    """A 30-run Monte Carlo file as blocks/dco/mc.py writes it (stats by mc.stats), edited by
    `edit(d)` or replaced by `text`; returns (the DCO block reading it, the file)."""
    import json
    from blocks.dco import mc
    b = block.load("dco")
    monkeypatch.setattr(type(b), "build", property(lambda self: tmp_path / self.name))
    runs = [dict(freq={f"{w[0]},{w[1]}": 2.2e9 for w in mc.WORDS}, amp=0.45 + 0.001 * k, t90=9e-9, idd=2.6e-3,
                 msb_step=22e6, fine_dnl_7_8=0.003, unsettled="") for k in range(30)]
    d = dict(n=30, seed=1, commit="abcd66e", sizing_tag=characterise.sizing_tag(b.sizing()), corner="ss",
             temp_c=125.0, vdd=1.62, view="schematic", runs=runs, stats=mc.stats(runs), unsettled=[])
    if edit:
        edit(d)
    f = tmp_path / "dco" / "results" / "mc30.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(text(json.dumps(d)) if text else json.dumps(d))
    return b, f


def _mc_rows(b):
    from finetank import check
    return {r["figure"]: r for r in b.hook("extra_rows")(b, check._CheckApi)}


def test_monte_carlo_rows_pass_on_a_good_file(tmp_path, monkeypatch):
    """The four rows at the file's point, each passing (so the failures below are the edits'), the
    MSB row's note with its seed and mean. Fails when mc_row in blocks/dco/block.py drops the seed
    and mean from that note."""
    rows = _mc_rows(_mc_file(tmp_path, monkeypatch)[0])
    assert set(rows) == {"coarse_monotonic", "startup", "core_current", "amplitude"}
    for r in rows.values():
        assert r["pass"] and (r["corner"], r["temp_c"], r["vdd"], r["view"]) == ("ss_mm", 125.0, 1.62, "schematic MC30")
        assert r["commit"] == "abcd66e"        # the run the datasheet names
    assert "seed 1; mean 22" in rows["coarse_monotonic"]["note"]


@pytest.mark.parametrize("key", ["vdd", "corner", "temp_c", "view", "n", "seed", "runs", "stats", "unsettled", "commit",
                                 "sizing_tag"])
def test_monte_carlo_header_key_missing_fails_every_row_naming_it(tmp_path, monkeypatch, key):
    """A header key missing (the supply above all: no 1.8 V default) fails all four rows, each note
    naming the file and the key. Fails when blocks/dco/block.py reads vdd as before: not in MC_HEAD
    and mc.get("vdd", 1.8) in mc_row (the vdd case passes then); runs or unsettled: when MC_HEAD
    drops them (a KeyError, a crash)."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=lambda d: d.pop(key))
    rows = _mc_rows(b)
    assert len(rows) == 4
    for r in rows.values():
        assert not r["pass"] and f"{f}: key {key} missing" in r["note"], r


@pytest.mark.parametrize("key, bad", [("vdd", "1.62"), ("vdd", float("nan")), ("vdd", None), ("temp_c", True),
                                      ("vdd", float("inf")), ("n", 30.0), ("n", 0), ("seed", "1"), ("corner", 3),
                                      ("stats", []), ("runs", {}), ("commit", None)])
def test_monte_carlo_header_key_garbled_fails_every_row_naming_it(tmp_path, monkeypatch, key, bad):
    """A header value of the wrong type (a string supply, a NaN, a bool, no runs) fails all four
    rows naming the file and the key. Fails when mc_field in blocks/dco/block.py accepts any type."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=lambda d: d.update({key: bad}))
    for r in _mc_rows(b).values():
        assert not r["pass"] and f"{f}: key {key}" in r["note"], r


@pytest.mark.parametrize("fig, path", [
    ("amplitude", ["amp_V"]), ("amplitude", ["amp_V", "min"]), ("amplitude", ["amp_V", "nan"]),
    ("startup", ["t90_ns", "max"]), ("core_current", ["idd_mA"]), ("coarse_monotonic", ["msb_step_MHz", "min"]),
    ("coarse_monotonic", ["msb_step_MHz", "mean"]),
])
def test_monte_carlo_stats_key_missing_fails_its_row_naming_it(tmp_path, monkeypatch, fig, path):
    """A stats key missing fails the row that reads it, naming the file and the key; the other rows
    pass. Fails when mc_field in blocks/dco/block.py drops its `if key not in d` test (a KeyError
    escapes extra_rows). mc_worst's own reads (st.get(side), st.get('nan', 0)) are held by
    test_mc_worst_* below: here mc_same, called beside it, names the same key."""
    def edit(d):
        st = d["stats"]
        for k in path[:-1]:
            st = st[k]
        st.pop(path[-1])
    b, f = _mc_file(tmp_path, monkeypatch, edit=edit)
    rows = _mc_rows(b)
    assert not rows[fig]["pass"] and f"{f}: key stats.{'.'.join(path)} missing" in rows[fig]["note"], rows[fig]
    assert all(r["pass"] for k, r in rows.items() if k != fig)


@pytest.mark.parametrize("bad", [("amp_V", "nan", 31), ("amp_V", "nan", -1), ("amp_V", "nan", 0.0),
                                 ("amp_V", "min", "0.45"), ("amp_V", "min", float("nan")), ("amp_V", "min", None)])
def test_monte_carlo_stats_value_garbled_fails_its_row(tmp_path, monkeypatch, bad):
    """A NaN count past n, negative or not an integer; a worst value that is a string, NaN or null
    while every run settled: the row fails naming the key. Fails when mc_field in
    blocks/dco/block.py accepts any type (its `if bad` test removed: a nan count of 0.0 passed). The
    range test of the nan count is held by test_mc_worst_nan_count_range (mc_same, beside it here,
    fails 31 as not the runs' 0)."""
    key, field, v = bad
    b, f = _mc_file(tmp_path, monkeypatch, edit=lambda d: d["stats"][key].update({field: v}))
    r = _mc_rows(b)["amplitude"]
    assert not r["pass"] and f"{f}: key stats.{key}.{field}" in r["note"], r


@pytest.mark.parametrize("how", ["truncated", "not JSON", "empty", "a list", "binary"])
def test_monte_carlo_file_unreadable_fails_every_row_naming_it(tmp_path, monkeypatch, how):
    """A file cut in half, not JSON, empty, a JSON list or binary fails all four rows naming the file.
    Fails when blocks/dco/block.py:mc_load lets json.loads raise (the check would crash, not fail a
    row)."""
    text = {"truncated": lambda s: s[:len(s) // 2], "not JSON": lambda s: "vdd = 1.62\n", "empty": lambda s: "",
            "a list": lambda s: "[1, 2]", "binary": lambda s: s}[how]
    b, f = _mc_file(tmp_path, monkeypatch, text=text)
    if how == "binary":
        f.write_bytes(b"\xff\xfe\x00garbage")
    rows = _mc_rows(b)
    assert len(rows) == 4
    for r in rows.values():
        assert not r["pass"] and str(f) in r["note"], r


@pytest.mark.parametrize("w, h", [(290.0, float("nan")), (float("nan"), 290.0)])
def test_tile_side_nan_in_either_place_fails(w, h):
    """A bounding box with one side unread (NaN) is no tile, whichever side it is: the row is NaN
    and fails. Fails when layout_rows in blocks/dco/block.py goes back to Python's max, which keeps
    290 when the NaN comes second."""
    b = block.load("dco")
    v, _ = b.hook("layout_rows")(b, {"width_um": w, "height_um": h})["tile_area"]
    assert math.isnan(v)
    assert not check.row(b.spec, "tile_area", v, view="layout")["pass"]


# ---------------------------------------------------------------- the Monte Carlo file against itself (issue 32)
def _runs(d, runs):
    """Replace the file's runs by `runs`, with n, stats and the unsettled list as mc.py writes them."""
    from blocks.dco import mc
    d.update(runs=runs, n=len(runs), stats=mc.stats(runs), unsettled=[r["unsettled"] for r in runs if r["unsettled"]])


def _all_fail(rows, f, key):
    assert len(rows) == 4
    for r in rows.values():
        assert not r["pass"] and f"{f}: key {key}" in r["note"], r


@pytest.mark.parametrize("count, ok", [(1, False), (29, False), (30, True), (31, False)])
def test_monte_carlo_run_count_is_cis(tmp_path, monkeypatch, count, ok):
    """A file of `count` runs, consistent in itself (n = len(runs), stats of those runs): only CI's
    count (mc.CI_RUNS, 30, the mc30 stage) passes; one run fewer or more, or one run, fails every
    row naming n. Fails when blocks/dco/block.py:mc_point drops its `mc["n"] != montecarlo.CI_RUNS`
    test (a one-run file passed all four rows)."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=lambda d: _runs(d, (d["runs"] * 2)[:count]))
    rows = _mc_rows(b)
    if ok:
        assert all(r["pass"] for r in rows.values()), rows
    else:
        _all_fail(rows, f, "n: expected the run count CI asks for, 30")


@pytest.mark.parametrize("held", [0, 29, 31])
def test_monte_carlo_runs_not_n_fail_every_row(tmp_path, monkeypatch, held):
    """n = 30 beside 0, 29 or 31 runs (stats as the file stored them for 30): every row fails naming
    runs. Fails when blocks/dco/block.py:mc_point drops its `len(mc["runs"]) != mc["n"]` test (no
    run: mc.stats raised, a crash; 29 runs: the rows failed on a statistic, never naming runs)."""
    def edit(d):
        d["runs"] = (d["runs"] * 2)[:held]
    b, f = _mc_file(tmp_path, monkeypatch, edit=edit)
    _all_fail(_mc_rows(b), f, f"runs: n = 30, but it holds {held} runs")


@pytest.mark.parametrize("point", [dict(corner="tt", temp_c=27.0, vdd=1.8), dict(corner="tt"), dict(temp_c=27.0),
                                   dict(vdd=1.8), dict(vdd=math.nextafter(1.62, 2.0)), dict(view="extracted")],
                         ids=["tt 27 C 1.8 V", "corner", "temp", "vdd", "vdd one digit off", "view"])
def test_monte_carlo_at_another_point_fails_every_row(tmp_path, monkeypatch, point):
    """A file simulated at another point than the Monte Carlo's (mc.POINT ss 125 C 1.62 V, mc.VIEW
    schematic): tt 27 C 1.8 V, or one of its keys changed (the supply by its last digit): every row
    fails naming the key. Fails when blocks/dco/block.py:mc_point drops its MC_POINT test (the rows
    were held at whatever point the file said)."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=lambda d: d.update(point))
    _all_fail(_mc_rows(b), f, f"{next(iter(point))}: expected the Monte Carlo's point")


@pytest.mark.parametrize("commit, ok", [("", False), ("abcd66", False), ("abcd66e", True), ("a" * 40, True),
                                        ("a" * 41, False), ("abcd66e (with uncommitted changes)", False),
                                        ("ABCD66E", False), ("abcd66g", False)])
def test_monte_carlo_commit_must_be_a_clean_commit(tmp_path, monkeypatch, commit, ok):
    """The commit the runs were simulated at: 7 to 40 lower-case hex digits (6 and 41 fail), never
    empty, never a tree with uncommitted changes. Fails when blocks/dco/block.py:mc_point drops its
    SHA test (commit "" passed all four rows)."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=lambda d: d.update(commit=commit))
    rows = _mc_rows(b)
    if ok:
        assert all(r["pass"] and r["commit"] == commit for r in rows.values()), rows
    else:
        _all_fail(rows, f, "commit: expected a clean commit")


@pytest.mark.parametrize("fig, key, field", [("amplitude", "amp_V", "min"), ("amplitude", "amp_V", "max"),
                                             ("startup", "t90_ns", "mean"), ("core_current", "idd_mA", "sigma"),
                                             ("coarse_monotonic", "msb_step_MHz", "max")])
@pytest.mark.parametrize("toward", [math.inf, -math.inf])
def test_monte_carlo_stat_one_digit_off_fails_its_row(tmp_path, monkeypatch, fig, key, field, toward):
    """A statistic a row reads one float step above or below the one its runs give: that row fails
    naming stats.<key>.<field> and both values; the other rows pass. Fails when
    blocks/dco/block.py:mc_same drops its comparison (`if not same_number(...)`)."""
    def edit(d):
        d["stats"][key][field] = math.nextafter(d["stats"][key][field], toward)
    b, f = _mc_file(tmp_path, monkeypatch, edit=edit)
    rows = _mc_rows(b)
    assert not rows[fig]["pass"] and f"{f}: key stats.{key}.{field}: " in rows[fig]["note"], rows[fig]
    assert "recomputed from the runs" in rows[fig]["note"]
    assert all(r["pass"] for k, r in rows.items() if k != fig)


@pytest.mark.parametrize("order", ["min above max", "max below min"])
def test_monte_carlo_stats_min_above_max_fails(tmp_path, monkeypatch, order):
    """The amplitude's stored min and max exchanged (min > max), or both set to the other's value:
    the amplitude row fails naming the key, whichever is wrong. Fails when blocks/dco/block.py:mc_same
    is not called from mc_row (the row read stats.amp_V.min as stored: the file's max, 0.479 V)."""
    def edit(d):
        st = d["stats"]["amp_V"]
        if order == "min above max":
            st["min"], st["max"] = st["max"], st["min"]
        else:
            st["max"] = st["min"] - 0.01
    b, f = _mc_file(tmp_path, monkeypatch, edit=edit)
    r = _mc_rows(b)["amplitude"]
    assert not r["pass"] and f"{f}: key stats.amp_V." in r["note"], r


@pytest.mark.parametrize("edit, key", [
    (lambda d: d["stats"]["f_0,0_GHz"].update(mean=math.nextafter(d["stats"]["f_0,0_GHz"]["mean"], 0)),
     "stats.f_0,0_GHz.mean"),
    (lambda d: d["stats"]["fine_dnl_7_8_lsb"].update(max=-1.0), "stats.fine_dnl_7_8_lsb.max"),
    (lambda d: d["stats"].pop("f_16,8_GHz"), "stats.f_16,8_GHz missing"),
    (lambda d: d["stats"].update(extra_V=d["stats"]["amp_V"]), "stats.extra_V: not a column of the runs"),
    (lambda d: d["stats"]["amp_V"].update(median=0.45), "stats.amp_V.median: not a statistic"),
], ids=["unread mean one digit off", "unread max", "unread key missing", "a column no run has", "a statistic too many"])
def test_monte_carlo_stats_not_the_runs_fail(tmp_path, monkeypatch, edit, key):
    """A statistic no row reads that its runs do not give (one digit off, a wrong max, missing, a
    column or statistic too many): every row fails naming it (the stats section is not the runs').
    Fails when blocks/dco/block.py:mc_load skips its comparison of the unread keys (the `for key in
    sorted(set(again) - read)` loop removed; the column and statistic too many: their tests)."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=edit)
    rows = _mc_rows(b)
    if key.startswith("stats.amp_V"):
        assert not rows["amplitude"]["pass"] and f"{f}: key {key}" in rows["amplitude"]["note"], rows["amplitude"]
    else:
        _all_fail(rows, f, key)


def _run_edit(k, change):
    def edit(d):
        change(d["runs"][k])
    return edit


@pytest.mark.parametrize("k", [0, 29])
@pytest.mark.parametrize("change, key", [
    (lambda r: r.pop("amp"), "amp missing"), (lambda r: r.update(t90="8e-9"), "t90: expected a number"),
    (lambda r: r.update(idd=float("inf")), "idd: expected a number"), (lambda r: r.update(msb_step=None), "msb_step"),
    (lambda r: r["freq"].pop("16,8"), "freq.16,8 missing"), (lambda r: r.update(unsettled=3), "unsettled"),
], ids=["amp missing", "t90 a string", "idd infinite", "msb null", "a word missing", "reason not text"])
def test_monte_carlo_run_garbled_fails_every_row(tmp_path, monkeypatch, k, change, key):
    """The first or last run without a figure, with one that is a string, infinite or null, without
    a word's frequency or with a reason that is no text: every row fails naming runs[k] and the key
    (never a crash in mc.stats, never stats of another run set). Fails when blocks/dco/block.py:mc_runs
    checks no run (its loop over the runs removed: a KeyError or TypeError escaped from mc.stats, or
    an infinite current was counted), or when mc_field lets an infinite number pass (finite=False
    allowing inf: the other three rows passed)."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=_run_edit(k, change))
    _all_fail(_mc_rows(b), f, f"runs[{k}].{key}")


def test_monte_carlo_unsettled_list_is_the_runs(tmp_path, monkeypatch):
    """A run that did not settle (its reason given, its figures planted as numbers) beside an empty
    unsettled list: every row fails naming unsettled. Fails when blocks/dco/block.py:mc_runs drops
    its unsettled test."""
    def edit(d):
        d["runs"][7]["unsettled"] = "word 31,15: amp moved 3 %"
        d["stats"] = __import__("blocks.dco.mc", fromlist=["stats"]).stats(d["runs"])
    b, f = _mc_file(tmp_path, monkeypatch, edit=edit)
    _all_fail(_mc_rows(b), f, "unsettled: [] is not the runs' reasons")


# ---------------------------------------------------------------- a run with a reason has no figures (issue 32)
MC_FIGURES = ["amp", "t90", "idd", "msb_step", "fine_dnl_7_8", "freq.16,8", "freq.31,15"]


def _reason_beside(k, keep):
    """Run k did not settle (its reason given and listed): every figure NaN but those of `keep`
    ('freq.<word>' for a word's frequency), which keep their numbers; stats as mc.stats gives them."""
    def edit(d):
        r = d["runs"][k]
        for key in ("amp", "t90", "idd", "msb_step", "fine_dnl_7_8"):
            r[key] = r[key] if key in keep else float("nan")
        r["freq"] = {w: (x if f"freq.{w}" in keep else float("nan")) for w, x in r["freq"].items()}
        r["unsettled"] = "word 31,15: amp moved 3 %"
        _runs(d, d["runs"])
    return edit


@pytest.mark.parametrize("k", [0, 29])
@pytest.mark.parametrize("keep", [[f] for f in MC_FIGURES] + [MC_FIGURES], ids=MC_FIGURES + ["every figure"])
def test_monte_carlo_run_with_a_reason_and_a_number_fails_every_row(tmp_path, monkeypatch, k, keep):
    """The first or last run with a reason (in the file's unsettled list too) and one figure a
    number (each in turn, a word's frequency among them), or every figure a number (the review's
    case: the four rows passed): every row fails naming runs[k] and the figure. Fails when
    blocks/dco/block.py:mc_runs does not call unsettled_run."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=_reason_beside(k, keep))
    _all_fail(_mc_rows(b), f, f"runs[{k}].{keep[0]}: ")


@pytest.mark.parametrize("k", [0, 29])
def test_monte_carlo_run_with_a_reason_and_no_figure_is_counted(tmp_path, monkeypatch, k):
    """The control: a run with a reason and every figure NaN (as mc.analyse_run writes it) is a run
    that did not settle, counted in each stats key's nan: every row fails as '1 of 30 runs did not
    settle', none names the run as garbled. Fails when blocks/dco/block.py:unsettled_run refuses a
    NaN figure (its `not math.isnan(x)` test dropped)."""
    b, f = _mc_file(tmp_path, monkeypatch, edit=_reason_beside(k, []))
    for r in _mc_rows(b).values():
        assert not r["pass"] and r["note"] == "1 of 30 runs did not settle (no figures)", r


# ---------------------------------------------------------------- mc_worst alone (its own reads)
def _stats(**change):
    """A file's header and stats for mc_worst: n 30, amp_V's statistics with `change`."""
    st = dict(dict(mean=0.45, sigma=0.01, min=0.404, max=0.47, nan=0), **change)
    return {"n": 30, "stats": {"amp_V": {k: v for k, v in st.items() if v != "missing"}}}


@pytest.mark.parametrize("nan, ok", [(-1, False), (0, True), (30, True), (31, False)])
def test_mc_worst_nan_count_range(nan, ok):
    """mc_worst alone (no mc_same beside it): a nan count of 0 .. n is read (0: the min; 30: NaN,
    '30 of 30 runs did not settle'), -1 and 31 are McError naming stats.amp_V.nan and the range.
    Fails when blocks/dco/block.py:mc_worst drops its range test of the nan count."""
    from blocks.dco import block as dco
    mc = _stats(nan=nan, min=float("nan") if nan else 0.404)
    if ok and not nan:
        assert dco.mc_worst("f.json", mc, "amp_V", "min") == (0.404, "")
    elif ok:
        v, note = dco.mc_worst("f.json", mc, "amp_V", "min")
        assert math.isnan(v) and note == "30 of 30 runs did not settle (no figures)", (v, note)
    else:
        with pytest.raises(dco.McError, match=rf"^f\.json: key stats\.amp_V\.nan: expected 0 \.\. n = 30, got {nan}$"):
            dco.mc_worst("f.json", mc, "amp_V", "min")


@pytest.mark.parametrize("side", ["min", "max"])
@pytest.mark.parametrize("key", ["side", "nan"])
def test_mc_worst_key_missing_is_named(side, key):
    """mc_worst alone: the worst side's statistic (min or max) or the nan count missing is McError
    naming stats.amp_V.<key>, never a default. Fails when blocks/dco/block.py:mc_worst reads
    st.get(side) (a TypeError from float(None), not McError) or st.get('nan', 0) (the min read)."""
    from blocks.dco import block as dco
    name = side if key == "side" else "nan"
    with pytest.raises(dco.McError, match=rf"^f\.json: key stats\.amp_V\.{name} missing$"):
        dco.mc_worst("f.json", _stats(**{name: "missing"}), "amp_V", side)


@pytest.mark.parametrize("side, worst", [("min", 0.404), ("max", 0.47)])
def test_mc_worst_reads_its_side(side, worst):
    """mc_worst alone reads the side it is given, min or max of unequal statistics. Fails when
    blocks/dco/block.py:mc_worst reads st['min'] whatever the side."""
    from blocks.dco import block as dco
    assert dco.mc_worst("f.json", _stats(), "amp_V", side) == (worst, "")
