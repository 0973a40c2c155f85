"""The spec check's inputs, removed or garbled, fail the rows that read them, naming the file and the
key (never a pass, a zero, a skip or a crash that hides the key): the layout summary
(build/<block>/layout/summary.json) and the result files (build/<block>/results/<set>/<view>.json).
Each test's docstring names the mutation of finetank/check.py it catches."""
from __future__ import annotations

import copy
import json
import math

import pytest

from finetank import block, check, pvt
from tests.test_check import COMMIT, PLANT, _at_plant, _pvt_failures, _results, good_point
from tests.test_measure_rows import READ_FROM, SUMMARY, only_failing   # SUMMARY: a clean layout summary

LAYOUT_FIGS = {"drc_magic", "drc_klayout", "lvs_errors", "guard_ring", "shield", "tile_area"}


@pytest.fixture(scope="module")
def blk():
    return block.load("dco")




def _summary_path(blk, tmp_path, monkeypatch):
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    p = tmp_path / blk.name / "layout" / "summary.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    return p


def _layout(blk, tmp_path, monkeypatch, summary=None, text=None) -> dict:
    """figure -> layout row, from a summary (a mapping written as JSON, or the file's text)."""
    p = _summary_path(blk, tmp_path, monkeypatch)
    p.write_text(text if text is not None else json.dumps(summary))
    rows = {r["figure"]: r for r in check.layout_rows(blk)}
    assert set(rows) == LAYOUT_FIGS
    return rows


def _failed(rows: dict) -> set:
    return {n for n, r in rows.items() if not r["pass"]}


def test_clean_summary_passes(blk, tmp_path, monkeypatch):
    """The control: a clean summary passes every layout row, and each row records the summary's
    commit. Fails when finetank/check.py:layout_rows drops `commit=s["commit"]` (rows record none)."""
    rows = _layout(blk, tmp_path, monkeypatch, SUMMARY)
    assert _failed(rows) == set(), rows
    assert {r["commit"] for r in rows.values()} == {"abc1234"}


@pytest.mark.parametrize("name", ["guard_ring", "shield"])
def test_false_flag_fails_whatever_the_count(blk, tmp_path, monkeypatch, name):
    """A check whose pass flag is false fails with a zero count (NaN, naming the flag) and with a
    count of 1; a true flag with a count of 1 fails too; only true with 0 passes. Fails when
    finetank/check.py:_layout_check's `if not ok and not n:` branch is removed (false with 0 passes)."""
    for ok, n, want in ((False, 0, False), (False, 1, False), (True, 1, False), (True, 0, True)):
        s = copy.deepcopy(SUMMARY)
        s["checks"][name], s["check_counts"][name] = ok, n
        rows = _layout(blk, tmp_path, monkeypatch, s)
        assert _failed(rows) == ({name} if not want else set()), (ok, n, rows[name])
        if not ok and not n:
            r = rows[name]
            assert math.isnan(r["measured"]) and "summary.json" in r["note"] and f"checks.{name} is false" in r["note"]


# key removed -> the figures that read it (every other layout row still passes)
READS = {"drc_errors": {"drc_magic", "drc_klayout"}, "drc_magic": {"drc_magic"}, "drc_magic_rules": {"drc_magic"},
         "drc_klayout": {"drc_klayout"}, "drc_klayout_rules": {"drc_klayout"}, "lvs_kind": {"lvs_errors"},
         "lvs_pass": {"lvs_errors"}, "lvs_detail": {"lvs_errors"}, "checks": {"guard_ring", "shield"},
         "check_counts": {"guard_ring", "shield"}, "width_um": {"tile_area"}, "height_um": {"tile_area"},
         "checks.guard_ring": {"guard_ring"}, "check_counts.guard_ring": {"guard_ring"},
         "checks.shield": {"shield"}, "check_counts.shield": {"shield"}, "commit": LAYOUT_FIGS,
         "errors": LAYOUT_FIGS, "rc_error": LAYOUT_FIGS}


@pytest.mark.parametrize("key", sorted(READS))
def test_summary_without_a_key_fails_naming_file_and_key(blk, tmp_path, monkeypatch, key):
    """A summary that lacks a key a row reads fails exactly the rows that read it, each naming
    summary.json and the key; the others pass (a summary without its commit: every row). Fails when
    finetank/check.py:_measured's
    `return float("nan"), f"not measured: {e}"` becomes `return 0, ""` (a missing key read as a zero
    count), and (for width_um / height_um) when layout_measures' `except (KeyError, TypeError,
    ValueError)` around the block's hook is removed (a crash); for commit, when read_summary's commit
    test is removed and layout_rows reads `s.get("commit", "")` (the rows pass recording no run); for
    errors and rc_error, when finetank/check.py:flow_errors reads `s.get("errors", {})` and
    `s.get("rc_error")` (a summary without them passes every row)."""
    s = copy.deepcopy(SUMMARY)
    top, _, sub = key.partition(".")
    del (s[top] if sub else s)[sub or top]
    rows = _layout(blk, tmp_path, monkeypatch, s)
    assert _failed(rows) == READS[key]
    for n in READS[key]:
        note = rows[n]["note"]
        assert str(_summary_path(blk, tmp_path, monkeypatch)) in note and key.rsplit(".", 1)[-1] in note, note
        assert math.isnan(rows[n]["measured"]), rows[n]


GARBLED = {   # (change, the figures it must fail, what their note names besides the file)
    "lvs_pass a string": (dict(lvs_pass="false"), {"lvs_errors"}, "lvs_pass: expected bool"),
    "lvs_pass null": (dict(lvs_pass=None), {"lvs_errors"}, "lvs_pass: expected bool"),
    "lvs_detail a number": (dict(lvs_detail=0), {"lvs_errors"}, "lvs_detail: expected str"),
    "drc_magic a string": (dict(drc_magic="0"), {"drc_magic"}, "drc_magic: expected a count"),
    "drc_magic a bool": (dict(drc_magic=False), {"drc_magic"}, "drc_magic: expected a count"),
    "drc_klayout NaN": (dict(drc_klayout=math.nan), {"drc_klayout"}, "drc_klayout: expected a count"),
    "drc_magic -1": (dict(drc_magic=-1), {"drc_magic"}, "drc_magic: expected a count (a whole number >= 0), got -1"),
    "drc_magic Infinity": (dict(drc_magic=math.inf), {"drc_magic"}, "drc_magic: expected a count"),
    "drc_klayout 0.5": (dict(drc_klayout=0.5), {"drc_klayout"}, "drc_klayout: expected a count"),
    "drc_magic_rules count -1": (dict(drc_magic=1, drc_magic_rules={"MiM cap spacing": -1}), {"drc_magic"},
                                 "drc_magic_rules.MiM cap spacing: expected a count"),
    "drc_klayout null": (dict(drc_klayout=None), {"drc_klayout"}, "drc_klayout is null"),
    "drc_errors a list": (dict(drc_errors=[]), {"drc_magic", "drc_klayout"}, "drc_errors: expected dict"),
    "checks a list": (dict(checks=["guard_ring", "shield"]), {"guard_ring", "shield"}, "checks: expected a mapping"),
    "checks flag a string": (dict(checks={"guard_ring": "true", "shield": True}), {"guard_ring"},
                             "checks.guard_ring: expected bool"),
    "check count a string": (dict(check_counts={"guard_ring": "0", "shield": 0}), {"guard_ring"},
                             "check_counts.guard_ring: expected a count"),
    "check count NaN": (dict(check_counts={"guard_ring": 0, "shield": math.nan}), {"shield"},
                        "check_counts.shield: expected a count"),
    "check count -1": (dict(check_counts={"guard_ring": -1, "shield": 0}), {"guard_ring"},
                       "check_counts.guard_ring: expected a count (a whole number >= 0), got -1"),
    "check count 0.5": (dict(check_counts={"guard_ring": 0.5, "shield": 0}), {"guard_ring"},
                        "check_counts.guard_ring: expected a count"),
    "check count -Infinity": (dict(check_counts={"guard_ring": 0, "shield": -math.inf}), {"shield"},
                              "check_counts.shield: expected a count"),
    "lvs_kind a number": (dict(lvs_kind=0), {"lvs_errors"}, "lvs_kind: expected str"),
    "lvs no result, no report key": (dict(lvs_kind="no result"), {"lvs_errors"}, "key lvs_report missing"),
    "width_um a string": (dict(width_um="296.81"), {"tile_area"}, "layout_rows could not read it"),
    "commit null": (dict(commit=None), LAYOUT_FIGS, "commit None is not a commit"),
    "commit empty": (dict(commit=""), LAYOUT_FIGS, "commit is empty"),
    "commit a number": (dict(commit=1234567), LAYOUT_FIGS, "commit 1234567 is not a commit"),
    "commit of a dirty tree": (dict(commit="abc1234 (with uncommitted changes)"), LAYOUT_FIGS,
                               "simulated on a tree with uncommitted changes"),
    "commit not a commit": (dict(commit="not a commit"), LAYOUT_FIGS, "'not a commit' is not a commit (7-40 hex digits)"),
    "errors a list": (dict(errors=[]), LAYOUT_FIGS, "errors: expected dict"),
    "errors null": (dict(errors=None), LAYOUT_FIGS, "errors: expected dict"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_summary_value_fails_its_rows(blk, tmp_path, monkeypatch, case):
    """A value of the wrong kind fails the rows that read it, naming summary.json and the key (never a
    pass: "false" is truthy, a bool is 0 or 1, a string count is no count; a count of -1 passes a
    maximum of 0; a summary without a commit records no run). Fails when finetank/check.py:_read's
    kind test is replaced by `if False:` (lvs_pass "false" passes), when _count's whole test is
    replaced by `if False:` (drc_magic False, -1, Infinity, 0.5 fail only as a row's value that names
    no key; check_counts.guard_ring -1 passes), when read_summary's `if c == "":` becomes `if False:`
    (an empty commit fails only as no commit, not as empty), when read_summary's `why =
    commit_problem(c)` becomes `why = ""` (null, a number, a dirty tree's commit and 'not a commit'
    pass), and when flow_errors' `_read(s, path, "errors", kind=dict)` drops `kind=dict` (errors
    an empty list or null pass every row)."""
    change, figs, what = GARBLED[case]
    s = dict(copy.deepcopy(SUMMARY), **change)
    if case == "lvs no result, no report key":
        del s["lvs_report"]
    rows = _layout(blk, tmp_path, monkeypatch, s)
    assert _failed(rows) == figs, {n: rows[n]["note"] for n in _failed(rows)}
    p = str(_summary_path(blk, tmp_path, monkeypatch))
    for n in figs:
        assert math.isnan(rows[n]["measured"]), rows[n]
        assert not what or (p in rows[n]["note"] and what in rows[n]["note"]), rows[n]["note"]


DRC_AGREE = [   # (figure, count, rule list, agrees): Magic's TOTAL counts areas, its rules boxes
    ("drc_magic", 0, {"MiM cap spacing": 1}, False), ("drc_magic", 1, {}, False),
    ("drc_magic", 0, {}, True), ("drc_magic", 2, {"MiM cap spacing": 1}, True),
    ("drc_klayout", 0, {"capm.2a": 1}, False), ("drc_klayout", 1, {}, False), ("drc_klayout", 2, {"capm.2a": 1}, False),
    ("drc_klayout", 1, {"capm.2a": 1}, True), ("drc_klayout", 3, {"capm.2a": 1, "m1.2": 2}, True),
]


@pytest.mark.parametrize("fig,n,rules,agrees", DRC_AGREE, ids=[f"{f} {n} {r}" for f, n, r, _ in DRC_AGREE])
def test_drc_count_that_contradicts_its_rule_list_is_no_count(blk, tmp_path, monkeypatch, fig, n, rules, agrees):
    """A DRC count that its own rule list contradicts (0 beside a flagged rule, a count beside no
    rule; KLayout's count is the sum of its categories) is no count: the row fails NaN naming the file
    and both keys; a count that agrees is the row's value. Fails when
    finetank/check.py:drc_agrees returns True (drc_magic 0 beside a flagged rule passes)."""
    s = dict(copy.deepcopy(SUMMARY), **{fig: n, f"{fig}_rules": rules})
    r = _layout(blk, tmp_path, monkeypatch, s)[fig]
    if agrees:
        assert r["measured"] == n and r["pass"] is (n == 0), r
    else:
        assert not r["pass"] and math.isnan(r["measured"]), r
        assert f"{_summary_path(blk, tmp_path, monkeypatch)}: {fig} = {n} contradicts {fig}_rules" in r["note"], r


LVS_FLAGS = [(True, "match", True), (True, "device", False), (True, "net", False), (True, "ports", False),
             (True, "garbage", False), (False, "match", False), (False, "net", False)]


@pytest.mark.parametrize("ok,kind,passes", LVS_FLAGS, ids=[f"{o} {k}" for o, k, _ in LVS_FLAGS])
def test_lvs_pass_whose_kind_is_not_match_is_no_verdict(blk, tmp_path, monkeypatch, ok, kind, passes):
    """lvs_pass true passes only with lvs_kind 'match'; true with any other kind, or false with
    'match', contradicts itself: NaN, the note naming the file and both keys; false with a failure's
    kind is one error. Fails when finetank/check.py:_lvs's `if ok != (kind == "match"):` becomes
    `if False:` (lvs_pass true with kind 'device' passes)."""
    s = dict(copy.deepcopy(SUMMARY), lvs_pass=ok, lvs_kind=kind)
    r = _layout(blk, tmp_path, monkeypatch, s)["lvs_errors"]
    assert r["pass"] is passes, r
    if ok != (kind == "match"):
        assert math.isnan(r["measured"]), r
        assert f"{_summary_path(blk, tmp_path, monkeypatch)}: lvs_pass {ok} contradicts lvs_kind {kind!r}" in r["note"]
    else:
        assert r["measured"] == (0 if ok else 1), r


def test_drc_error_recorded_fails_that_tool_only(blk, tmp_path, monkeypatch):
    """A DRC tool the flow recorded an error for is no count, whatever its count says: its row fails
    with the error; the other tool's passes. Fails when finetank/check.py:_drc's `if tool in errs:`
    becomes `if False:`."""
    s = dict(copy.deepcopy(SUMMARY), drc_errors={"magic": "/x/drc_magic.txt: no TOTAL line"})
    rows = _layout(blk, tmp_path, monkeypatch, s)
    assert _failed(rows) == {"drc_magic"} and "/x/drc_magic.txt: no TOTAL line" in rows["drc_magic"]["note"]


FLOW_ERRORS = {   # what the layout flow recorded: (change, what every row's note names besides the file)
    "Magic exited 1": (dict(errors={"magic": "exit 1"}), "errors {'magic': 'exit 1'}"),
    "no GDS judged": (dict(errors={"gds": "geometric checks and area not judged: no GDS"}),
                      "errors {'gds': 'geometric checks and area not judged: no GDS'}"),
    "resistance view not extracted": (dict(rc_error="ext2spice: exit 1"), "rc_error 'ext2spice: exit 1'"),
    "rc_error empty text": (dict(rc_error=""), "rc_error ''"),
    "both": (dict(errors={"magic": "exit 1"}, rc_error="x"), "errors {'magic': 'exit 1'}; rc_error 'x'"),
}


@pytest.mark.parametrize("case", sorted(FLOW_ERRORS))
def test_flow_error_fails_every_layout_row_whatever_the_counts(blk, tmp_path, monkeypatch, case):
    """A summary whose counts are all clean but whose flow recorded an error (Magic exiting non-zero,
    no GDS judged: finetank/layout/flow.py judges nothing it made) or an rc_error that is not null
    fails every layout row, NaN, each naming summary.json and the error; the clean summary (errors
    {}, rc_error null) passes (test_clean_summary_passes). Fails when finetank/check.py:read_summary's
    `why = flow_errors(s, path)` becomes `why = ""` (every case passes) and when flow_errors'
    `if rc is not None` becomes `if rc` (an empty rc_error passes)."""
    change, what = FLOW_ERRORS[case]
    rows = _layout(blk, tmp_path, monkeypatch, dict(copy.deepcopy(SUMMARY), **change))
    p = _summary_path(blk, tmp_path, monkeypatch)
    assert _failed(rows) == LAYOUT_FIGS, {n: r["note"] for n, r in rows.items() if r["pass"]}
    for r in rows.values():
        assert math.isnan(r["measured"]) and f"{p}: the layout flow did not run through: {what}" in r["note"], r["note"]


SUMMARY_COMMITS = [("abc123", False), ("abc1234", True), ("0123456789abcdef" * 2 + "01234567", True),
                   ("0123456789abcdef" * 2 + "012345678", False), ("ABC1234", False), ("abc123g", False)]


@pytest.mark.parametrize("c,passes", SUMMARY_COMMITS, ids=[f"{len(c)} {c[:7]}" for c, _ in SUMMARY_COMMITS])
def test_summary_commit_just_past_and_inside_its_length(blk, tmp_path, monkeypatch, c, passes):
    """The summary's commit is a clean commit as finetank.datasheet.commit writes it (SHA: 7-40
    lower-case hex digits): 6 and 41 digits, upper case or a letter past f fail every layout row
    naming the file and the commit; 7 and 40 pass and every row records it. Fails when
    finetank/check.py:commit_problem's `SHA.fullmatch(c)` becomes `SHA.search(c)` (41 digits pass)
    and when read_summary's `why = commit_problem(c)` becomes `why = ""` (each failing case passes)."""
    rows = _layout(blk, tmp_path, monkeypatch, dict(copy.deepcopy(SUMMARY), commit=c))
    assert _failed(rows) == (set() if passes else LAYOUT_FIGS), {n: r["note"] for n, r in rows.items()}
    p = _summary_path(blk, tmp_path, monkeypatch)
    assert all(r["commit"] == c if passes else f"{p}: commit {c!r} is not a commit" in r["note"] for r in rows.values())


@pytest.mark.parametrize("text", ["", "{", "not json", "[]", "null", json.dumps(SUMMARY)[:200]],
                         ids=["empty", "open brace", "text", "a list", "null", "truncated"])
def test_summary_not_json_fails_every_layout_row(blk, tmp_path, monkeypatch, text):
    """A summary that is not a JSON object (empty, truncated, text, a list) fails every layout row,
    each naming the file. Fails when finetank/check.py:read_summary's `except ValueError as e:`
    becomes `except KeyError as e:` (a crash) or its `if not isinstance(s, dict):` test is removed."""
    rows = _layout(blk, tmp_path, monkeypatch, text=text)
    p = str(_summary_path(blk, tmp_path, monkeypatch))
    what = "expected a JSON object" if text in ("[]", "null") else "not JSON"
    assert _failed(rows) == LAYOUT_FIGS
    assert all(f"{p}: {what}" in r["note"] and math.isnan(r["measured"]) for r in rows.values()), rows


# ---------------------------------------------------------------- result files
def _file(blk, tmp_path, view="extracted"):
    return tmp_path / blk.name / "results" / "check" / f"{view}.json"


def _pvt(blk, rows, view=None) -> list:
    return [r for r in rows if r["figure"] in blk.spec.figures and blk.spec.figures[r["figure"]].pvt
            and r["view"] == (view or r["view"])]


@pytest.mark.parametrize("garble", ["not JSON", "truncated", "empty", "no points", "points a list", "a list"])
def test_result_file_garbled_fails_its_views_rows(blk, tmp_path, monkeypatch, garble):
    """A result file that is not JSON, truncated, empty, without "points" or whose points are not a
    mapping (its header, sizing_tag and commit, as written) fails every row of its view naming the
    file; the other view's rows pass. Fails when finetank/check.py:read_results's `except ValueError
    as e:` becomes `except KeyError as e:` (a crash), or file_problem's `"points" not in d` /
    `isinstance(d["points"], dict)` tests are removed (a crash)."""
    _results(blk, tmp_path, monkeypatch)
    f = _file(blk, tmp_path)
    text = f.read_text()
    head = {k: v for k, v in json.loads(text).items() if k != "points"}
    f.write_text({"not JSON": "points: {}", "truncated": text[: len(text) // 2], "empty": "",
                  "no points": json.dumps(head), "points a list": json.dumps(dict(head, points=[])),
                  "a list": "[]"}[garble])
    rows = check.collect(blk, "check")
    ext, sch = _pvt(blk, rows, "extracted"), _pvt(blk, rows, "schematic")
    assert ext and all(not r["pass"] and str(f) in r["note"] for r in ext), [r["note"] for r in ext if r["pass"]]
    assert sch and all(r["pass"] for r in sch)


POINT = "extracted_sf_125C_1.98V"
POINT_GARBLES = {   # garble: (change to the point, what the note names)
    "no vdd": (lambda d: d.pop("vdd"), "no 'vdd'"),
    "no corner": (lambda d: d.pop("corner"), "no 'corner'"),
    "vdd NaN": (lambda d: d.update(vdd=math.nan), "vdd nan is not a number"),
    "temp a string": (lambda d: d.update(temp_c="125"), "temp_c '125' is not a number"),
    "temp and vdd swapped": (lambda d: d.update(temp_c=1.98, vdd=125.0), "its fields name the point"),
    "another view": (lambda d: d.update(view="schematic"), "its fields name the point"),
}


@pytest.mark.parametrize("garble", sorted(POINT_GARBLES))
def test_point_without_its_fields_fails_there(blk, tmp_path, monkeypatch, garble):
    """A point whose fields are missing, not numbers, swapped or name another point fails every row
    at that point, naming the file, the point and the field; the supply row fails (which supply it
    was simulated at is unknown); the other points pass. Fails when finetank/check.py:point_problem
    returns '' at once (the point is held on its key alone and passes)."""
    change, what = POINT_GARBLES[garble]
    _results(blk, tmp_path, monkeypatch, plant={POINT: change})
    rows = check.collect(blk, "check")
    bad = [r for r in _pvt(blk, rows) if not r["pass"]]
    assert bad and all((r["corner"], r["view"]) == ("sf", "extracted") for r in bad), [(r["figure"], r["corner"]) for r in bad]
    assert len(bad) == len([f for f in blk.spec.figures.values()
                            if f.pvt and pvt.declares(f, pvt.Point("sf", 125.0, 1.98, "extracted"))])
    for r in bad:
        assert str(_file(blk, tmp_path)) in r["note"] and f"points.{POINT}" in r["note"] and what in r["note"], r["note"]
    sup = [r for r in rows if r["figure"] == "supply"]
    assert len(sup) == 1 and not sup[0]["pass"] and POINT in sup[0]["note"]


def test_garbled_point_outside_the_set_is_a_failing_row(blk, tmp_path, monkeypatch):
    """A point the run's set does not hold, that cannot be read, is a failing row naming the file and
    the point (not a silent skip). Fails when finetank/check.py:unread_rows returns []."""
    _results(blk, tmp_path, monkeypatch)
    f = _file(blk, tmp_path)
    d = json.loads(f.read_text())
    d["points"]["extracted_tt_-40C_1.8V"] = {"corner": "tt", "view": "extracted"}
    f.write_text(json.dumps(d))
    rows = [r for r in check.collect(blk, "check") if r["figure"] == "results"]
    assert len(rows) == 1 and not rows[0]["pass"] and str(f) in rows[0]["note"]
    assert "points.extracted_tt_-40C_1.8V: no 'temp_c'" in rows[0]["note"]


# ---------------------------------------------------------------- the run and sizing a result file records
def _rewrite(f, change):
    """Apply change(d) to the JSON file f in place."""
    d = json.loads(f.read_text())
    change(d)
    f.write_text(json.dumps(d))


def _other_tag(blk) -> str:
    """The sizing_tag of the block's params with one number changed by 1 % (an earlier params.yaml)."""
    from finetank import characterise
    sz = copy.deepcopy(blk.sizing())
    leaf, key = sz, None
    while key is None or isinstance(leaf[key], dict):
        leaf = leaf if key is None else leaf[key]
        key = next(k for k, v in leaf.items() if isinstance(v, dict) or _num(v))
    leaf[key] *= 1.01
    return characterise.sizing_tag(sz)


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and v != 0


def _all_commits(c):
    """A change that sets the file's commit and every point's to c."""
    def change(d):
        d["commit"] = c
        for p in d["points"].values():
            p["commit"] = c
    return change


HEX6, HEX7, HEX40, HEX41 = "abc1234"[:6], "abc1234", "0123456789abcdef" * 2 + "01234567", "0123456789abcdef" * 2 + "012345678"
FILE_GARBLES = {   # garble of the extracted results' header: (change, what each note names)
    "commit missing": (lambda d: d.pop("commit"), "key 'commit' missing"),
    "commit null": (_all_commits(None), "commit None is not a commit"),
    "commit empty": (_all_commits(""), "commit '' is not a commit"),
    "commit of a dirty tree": (_all_commits("abc1234 (with uncommitted changes)"),
                               "commit 'abc1234 (with uncommitted changes)': simulated on a tree with uncommitted changes"),
    "commit not a commit": (_all_commits("not a commit"), "commit 'not a commit' is not a commit (7-40 hex digits)"),
    "commit 6 hex digits": (_all_commits(HEX6), f"commit {HEX6!r} is not a commit"),
    "commit 41 hex digits": (_all_commits(HEX41), f"commit {HEX41!r} is not a commit"),
    "commit upper case": (_all_commits("ABC1234"), "commit 'ABC1234' is not a commit"),
    "sizing_tag missing": (lambda d: d.pop("sizing_tag"), "key 'sizing_tag' missing"),
    "sizing_tag null": (lambda d: d.update(sizing_tag=None), "sizing_tag None is not the block's current sizing"),
    "sizing_tag of an earlier params.yaml": (lambda d: d.update(sizing_tag="EARLIER"), "is not the block's current sizing"),
}


@pytest.mark.parametrize("garble", sorted(FILE_GARBLES))
def test_result_file_of_another_run_or_sizing_fails_its_views_rows(blk, tmp_path, monkeypatch, garble):
    """CI's check set is one run of the block's current sizing: a result file whose commit is
    missing, null, empty, of a tree with uncommitted changes or not a commit (6 or 41 hex digits,
    upper case; 7 and 40 pass: test_result_file_commit_inside_its_length_passes), or whose sizing_tag
    is missing or not characterise.sizing_tag of the block's params.yaml, fails every row of its
    view, each naming the file and the key; the other view's rows pass. Fails when
    finetank/check.py:file_problem's `if which == "check":` becomes `if False:` (every commit case
    passes) and when its `if d["sizing_tag"] != tag:` becomes `if False:` (null and an earlier
    sizing pass; a missing tag is caught by its own test)."""
    change, what = FILE_GARBLES[garble]
    if garble == "sizing_tag of an earlier params.yaml":
        earlier = _other_tag(blk)
        change, what = (lambda d: d.update(sizing_tag=earlier)), f"sizing_tag {earlier!r} {what}"
    _results(blk, tmp_path, monkeypatch)
    f = _file(blk, tmp_path)
    _rewrite(f, change)
    rows = check.collect(blk, "check")
    ext, sch = _pvt(blk, rows, "extracted"), _pvt(blk, rows, "schematic")
    assert ext and all(not r["pass"] and math.isnan(r["measured"]) for r in ext), [r["note"] for r in ext if r["pass"]]
    assert all(f"{f}: {what}" in r["note"] for r in ext), ext[0]["note"]
    assert sch and all(r["pass"] and r["commit"] == COMMIT for r in sch)


@pytest.mark.parametrize("c", [HEX7, HEX40], ids=["7 hex digits", "40 hex digits"])
def test_result_file_commit_inside_its_length_passes(blk, tmp_path, monkeypatch, c):
    """A clean commit of 7 or 40 hex digits (finetank.datasheet.SHA; 6 and 41 fail above) passes, and
    every row of the view records it. Fails when finetank/check.py:commit_problem's
    `if not SHA.fullmatch(c):` becomes `if len(c) != 7 or not SHA.fullmatch(c):` (40 digits refused)."""
    _results(blk, tmp_path, monkeypatch)
    _rewrite(_file(blk, tmp_path), _all_commits(c))
    ext = _pvt(blk, check.collect(blk, "check"), "extracted")
    assert ext and all(r["pass"] and r["commit"] == c for r in ext), [r["note"] for r in ext if not r["pass"]]


POINT_COMMITS = {   # the commit of one point of the check set: (change, what its rows' notes name)
    "no commit": (lambda d: d.pop("commit"), "no 'commit'"),
    "another clean commit": (lambda d: d.update(commit="def5678"), "commit 'def5678' is not the file's 'abc1234'"),
    "a dirty tree's": (lambda d: d.update(commit="abc1234 (with uncommitted changes)"),
                       "commit 'abc1234 (with uncommitted changes)': simulated on a tree with uncommitted changes"),
    "null": (lambda d: d.update(commit=None), "commit None is not a commit"),
}


@pytest.mark.parametrize("garble", sorted(POINT_COMMITS))
def test_point_of_another_run_fails_there_in_the_check_set(blk, tmp_path, monkeypatch, garble):
    """In CI's check set every point records the file's clean commit: one point without a commit,
    with another (clean) commit, a dirty tree's or null fails every row there, naming the file, the
    point and its commit; every other point passes. Fails when finetank/check.py:point_commit
    returns '' at once (another, a dirty and a null commit pass; a point without one crashes
    pvt_rows with KeyError 'commit') and when its `which == "check" and pr["commit"] != d["commit"]`
    test becomes `False` (another clean commit passes)."""
    change, what = POINT_COMMITS[garble]
    _results(blk, tmp_path, monkeypatch, plant={POINT: change})
    rows = _pvt(blk, check.collect(blk, "check"))
    bad = [r for r in rows if not r["pass"]]
    assert bad and all((r["corner"], r["temp_c"], r["vdd"], r["view"]) == ("sf", 125.0, 1.98, "extracted")
                       for r in bad), [(r["figure"], r["corner"], r["view"]) for r in bad]
    assert len(bad) == len([f for f in blk.spec.figures.values()
                            if f.pvt and pvt.declares(f, pvt.Point("sf", 125.0, 1.98, "extracted"))])
    assert all(f"{_file(blk, tmp_path)}: points.{POINT}: {what}" in r["note"] for r in bad), bad[0]["note"]


def _signoff_results(blk, tmp_path, monkeypatch, commits: dict, file_commit="abc1234"):
    """Synthetic sign-off results over the whole space in both views, each point recording COMMIT
    unless commits ({point key: change of the point}) says otherwise; the file records file_commit."""
    from finetank import characterise
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    for view in blk.spec.views:
        pts = {}
        for p in pvt.full_set(blk.spec, [view]):
            d = dict(good_point(p.corner, p.temp, p.vdd, view), commit=COMMIT)
            commits.get(p.key, lambda x: None)(d)
            pts[p.key] = d
        f = tmp_path / blk.name / "results" / "signoff" / f"{view}.json"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(json.dumps({"block": blk.name, "set": "signoff", "sizing_tag": characterise.sizing_tag(blk.sizing()),
                                 "commit": file_commit, "points": pts}))


RESUMED, DIRTY_PT, BARE_PT = "schematic_ff_125C_1.62V", "extracted_ss_-40C_1.8V", "extracted_fs_27C_1.98V"


def test_signoff_points_hold_each_their_own_clean_commit(blk, tmp_path, monkeypatch):
    """The sign-off set (a resumed run spans several commits): a point recording another clean commit
    than the file's passes and its rows record that commit (what the not-yet-met list's sign-off rows
    are judged against: a listed row naming it agrees, one naming the file's commit is stale); a
    point of a dirty tree, or one without a commit (never the file's in its place), fails every row
    there naming the file, the point and the commit; every other point passes. Fails when
    finetank/check.py:point_commit returns '' at once (the point without a commit crashes pvt_rows
    with KeyError 'commit'), when its `which == "check" and` is dropped (every point fails as not
    the file's commit 'fedcba9'), and when read_results keeps `dict(pr, commit=d["commit"])` (the
    resumed point's rows record the file's commit)."""
    from finetank import notmet
    _signoff_results(blk, tmp_path, monkeypatch, {
        RESUMED: lambda d: d.update(commit="def5678"),
        DIRTY_PT: lambda d: d.update(commit="abc1234 (with uncommitted changes)"),
        BARE_PT: lambda d: d.pop("commit")}, file_commit="fedcba9")
    rows = _pvt(blk, check.collect(blk, "signoff"))
    f = tmp_path / blk.name / "results" / "signoff"
    key = lambda r: pvt.Point(r["corner"], r["temp_c"], r["vdd"], r["view"]).key        # noqa: E731
    bad = [r for r in rows if not r["pass"]]
    assert {key(r) for r in bad} == {DIRTY_PT, BARE_PT}, sorted({key(r) for r in bad})
    for r in bad:
        why = "uncommitted changes" if key(r) == DIRTY_PT else "no 'commit'"
        assert f"{f / (r['view'] + '.json')}: points.{key(r)}: " in r["note"] and why in r["note"], r["note"]
    resumed = [r for r in rows if key(r) == RESUMED]
    assert resumed and all(r["pass"] and r["commit"] == "def5678" for r in resumed)
    assert {r["commit"] for r in rows if r["pass"] and key(r) != RESUMED} == {COMMIT}
    r = dict(resumed[0], measured=float("nan"), **{"pass": False})
    fig = blk.spec.figures[r["figure"]]
    for listed_at, stale in (("def5678", False), ("fedcba9", True)):
        listed = dict(block="dco", figure=r["figure"], corner=r["corner"], temp_c=r["temp_c"], vdd=r["vdd"],
                      view=r["view"], measured=float("nan"), limit=fig.limit_text, brief=fig.brief_text, issue=None,
                      reason="x", commit=listed_at)
        v = notmet.judge([r], [listed], "dco", blk.spec, signoff=True)
        assert bool(v["commit"]) is stale and v["ok"] is not stale, (listed_at, v["commit"])


def test_signoff_file_of_another_sizing_fails_its_view(blk, tmp_path, monkeypatch):
    """A sign-off result file of an earlier params.yaml fails its view like a check set's, naming the
    file and sizing_tag; its own commit is not judged (the points hold theirs). Fails when
    finetank/check.py:file_problem's `if d["sizing_tag"] != tag:` becomes `if False:`."""
    from finetank import characterise
    tag = characterise.sizing_tag(blk.sizing())
    f = tmp_path / "extracted.json"
    pt = dict(good_point("tt", 27.0, 1.8, "extracted"), commit=COMMIT)
    for t, why in ((tag, ""), (_other_tag(blk), "is not the block's current sizing")):
        f.write_text(json.dumps({"sizing_tag": t, "points": {"extracted_tt_27C_1.8V": pt}}))
        good, problem, bad = check.read_results(f, "extracted", "signoff", tag)
        assert (set(good), bad) == (({"extracted_tt_27C_1.8V"} if not why else set()), {})
        assert (why in problem and f"{f}: sizing_tag" in problem) if why else problem == "", problem


# ---------------------------------------------------------------- a point's fields garbled for the block's measure
def _set_amp(d):
    d["words"]["words"][0]["amp"] = "x"


def _window_quantity_unknown(d):
    for w in ("a", "b"):
        d["words"]["words"][0]["windows"][w]["bogus:x"] = 1.0


def _null_lsb(d):
    d["sweeps"]["fine_lsb"] = None


def _pn_strings(d):
    d["phase_noise"] = ["-115"]


def _sweeps_list(d):
    d["sweeps"] = []


def _no_words(d):
    del d["words"]


MEASURE_GARBLES = {   # garble: (change at the point, the error the note names)
    "amp a string": (_set_amp, "TypeError: not a number"),
    "a window quantity of no known kind": (_window_quantity_unknown, "SpecError"),
    "phase_noise entries strings": (_pn_strings, "TypeError"),
    "sweeps a list": (_sweeps_list, "TypeError"),
    "words removed, agreement kept": (_no_words, "KeyError: 'words'"),
}


def _held_at_plant(blk) -> set:
    return {n for n, f in blk.spec.figures.items() if f.pvt and pvt.declares(f, pvt.Point("fs", -40.0, 1.62, "extracted"))}


@pytest.mark.parametrize("garble", sorted(MEASURE_GARBLES))
def test_point_garbled_for_measure_fails_every_figure_there(blk, tmp_path, monkeypatch, garble):
    """A point whose fields pass point_problem but that the block's measure cannot read (a string
    amplitude, a closing window with a quantity no tolerance names (a SpecError, a ValueError),
    the phase noise a list of strings, the sweeps a list, the words bench removed while
    the agreement that reads it is kept) fails every figure that point holds, each note naming the result file, the
    point and the error; every other point passes; the check does not crash. Fails when
    finetank/check.py:pvt_rows calls the block's measure without measure_point (the error escapes
    collect), and when measure_point's GARBLED_FIELD drops the error's kind (each case its own)."""
    change, what = MEASURE_GARBLES[garble]
    bad = _pvt_failures(blk, tmp_path, monkeypatch, change)
    assert {r["figure"] for r in bad} == _held_at_plant(blk) and all(_at_plant(r) for r in bad), \
        [(r["figure"], r["corner"], r["view"]) for r in bad]
    for r in bad:
        assert math.isnan(r["measured"]), r
        assert f"{_file(blk, tmp_path)}: points.{PLANT}: {what}" in r["note"], r["note"]


def test_null_fine_lsb_fails_there_without_a_crash(blk, tmp_path, monkeypatch):
    """A null stored fine LSB (blocks/dco/block.py recomputes the LSB from the fine rows: a stored
    value that differs from them) fails the fine LSB at that point, NaN, and nothing elsewhere; the
    check does not crash. Fails when blocks/dco/block.py:recomputed's `if not same_number(sw[key], v):`
    becomes `if False:` (the null passes as the recomputed LSB); before 5a62337 the null raised a
    TypeError in measure, which measure_point turns into failing rows."""
    bad = _pvt_failures(blk, tmp_path, monkeypatch, _null_lsb)
    assert "fine_lsb" in {r["figure"] for r in bad} and all(_at_plant(r) for r in bad), \
        [(r["figure"], r["corner"], r["view"]) for r in bad]
    assert all(math.isnan(r["measured"]) for r in bad)


COARSE_FREQ_GARBLES = {   # coarse code 5's frequency (a code no corner word reads): (change, what the notes name)
    "a string": (lambda r: r.update(freq="2.4e9"), "expected a number, got '2.4e9'"),
    "true": (lambda r: r.update(freq=True), "expected a number, got True"),
    "null": (lambda r: r.update(freq=None), "expected a number, got None"),
    "missing": (lambda r: r.pop("freq"), "sweeps.coarse[5].freq missing"),
}


@pytest.mark.parametrize("garble", sorted(COARSE_FREQ_GARBLES))
def test_coarse_frequency_not_a_number_fails_the_sweeps_figures(blk, garble):
    """A coarse row's frequency that is no number (a string, true, null) or missing fails the figures
    read from the coarse rows (the band ends and their inductor corners, the coarse step, the fine
    LSB and range, whose top code the coarse rows place, and the phase noise), NaN, each naming
    sweeps.coarse[5].freq; every other figure of the point passes (the block's measure raises no
    error, which would fail the whole point). Fails when blocks/dco/block.py:top_code catches only
    ValueError from jobs.top_code (a string, true or null: a TypeError), when it drops its
    `except KeyError` (missing: a KeyError), and when sweeps_figures takes the band ends without
    unread_freq (_min of a string: a TypeError)."""
    change, what = COARSE_FREQ_GARBLES[garble]
    p = good_point()
    change(p["sweeps"]["coarse"][5])
    m = blk.hook("measure")(blk, p)
    only_failing(m, READ_FROM["sweeps.coarse"], what)
    for fig in READ_FROM["sweeps.coarse"]:
        assert "sweeps.coarse[5].freq" in m[fig][1], (fig, m[fig])


def test_index_error_of_a_short_list_fails_the_point(blk, tmp_path, monkeypatch):
    """A list shorter than the block's measure reads (an IndexError) fails every figure of the point,
    naming it (the block's measure replaced by one that reads an eleventh agreement entry, past the
    ten corner words'). Fails when finetank/check.py:GARBLED_FIELD drops IndexError."""
    real = blk.mod.measure
    monkeypatch.setattr(blk.mod, "measure", lambda b, p: real(b, p) if p["agreement"][10:] or p["corner"] != "fs"
                        or p["view"] != "extracted" else p["agreement"][10])
    bad = _pvt_failures(blk, tmp_path, monkeypatch, lambda d: None)
    assert {r["figure"] for r in bad} == _held_at_plant(blk)
    assert all(f"points.{PLANT}: IndexError" in r["note"] for r in bad)


def test_a_fault_of_the_code_is_not_taken_for_a_garbled_point(blk, tmp_path, monkeypatch):
    """An error that no garbled field raises (here a ZeroDivisionError in the block's measure) is a
    fault of the code, not a failing row: it propagates. Fails when finetank/check.py:measure_point's
    `except GARBLED_FIELD` becomes `except Exception`."""
    monkeypatch.setattr(blk.mod, "measure", lambda b, p: 1 / 0)
    _results(blk, tmp_path, monkeypatch)
    with pytest.raises(ZeroDivisionError):
        check.collect(blk, "check")


# ---------------------------------------------------------------- how the result files are written
def test_result_file_keeps_numpy_bools_and_refuses_what_json_cannot_hold(tmp_path):
    """finetank/characterise.py writes numpy's scalars as Python's values: a numpy bool stays a bool
    (False, not 0.0), an integer an int, a float32 a float; an array is refused, naming the file
    (never its float()). Fails when characterise.to_json's `default=sim.json_default` becomes `default=float`
    (the json.dumps of the results before: False read back as 0.0, an array of one as its value)."""
    import numpy as np
    from finetank import characterise
    f = tmp_path / "schematic.json"
    back = json.loads(characterise.to_json({"started": np.bool_(False), "ok": np.bool_(True), "n": np.int64(3),
                                           "amp": np.float32(0.5), "f": np.float64(2.4e9)}, f))
    assert back == {"started": False, "ok": True, "n": 3, "amp": 0.5, "f": 2.4e9}
    assert [type(back[k]) for k in ("started", "ok", "n", "amp")] == [bool, bool, int, float]
    with pytest.raises(TypeError, match=f"{f}: .*ndarray"):
        characterise.to_json({"x": np.array([1.0])}, f)


def test_signoff_writes_results_and_rows_with_numpy_scalars_as_json_values(blk, tmp_path, monkeypatch):
    """finetank/signoff.py writes the sign-off results through characterise.to_json (a numpy bool
    stays a bool, an array is refused naming the file) and its spec_check_signoff.json through
    sim.json_default (a numpy integer a number, never its str()); the simulation, the check and the
    report are replaced by planted ones, the build and docs folders by tmp_path. Fails when
    signoff.main's results are written with `default=float` (False read back as 0.0) and when its
    rows are written with `default=str` (the count read back as the string '3')."""
    import numpy as np
    from finetank import characterise, datasheet, signoff
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    monkeypatch.setattr(datasheet, "DOCS", tmp_path / "docs")
    monkeypatch.setattr(signoff, "report", lambda *a, **k: "planted")
    monkeypatch.setattr(characterise, "points_for", lambda b, v, w: [])
    pt = {"started": np.bool_(False), "n": np.int64(3)}
    monkeypatch.setattr(characterise, "run", lambda b, pts, w, info=False: {"sizing_tag": "x", "points": {"p": pt}})
    r = check.row(blk.spec, "fine_lsb", 1.0e6, "tt", 27.0, 1.8, "schematic", commit=COMMIT)
    monkeypatch.setattr(check, "collect", lambda b, w, v: [dict(r, measured=np.int64(3))])
    signoff.main(["--block", "dco", "--views", "schematic"])
    res = json.loads((tmp_path / "dco" / "results" / "signoff" / "schematic.json").read_text())
    assert res["points"]["p"] == {"started": False, "n": 3} and res["points"]["p"]["started"] is False
    back = json.loads((tmp_path / "dco" / "spec_check_signoff.json").read_text())["rows"][0]
    assert back["measured"] == 3 and type(back["measured"]) is int
    pt["amp"] = np.array([0.5])
    f = tmp_path / "dco" / "results" / "signoff" / "schematic.json"
    with pytest.raises(TypeError, match=f"{f}: .*ndarray"):
        signoff.main(["--block", "dco", "--views", "schematic"])


def test_check_writes_its_rows_with_numpy_scalars_as_json_values(blk, tmp_path, monkeypatch):
    """build/<block>/spec_check_check.json keeps a numpy integer a number (sim.json_default); the
    rows are planted. Fails when finetank/check.py:main writes with `default=str` (read back as the
    string '3')."""
    import numpy as np
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    r = check.row(blk.spec, "fine_lsb", 1.0e6, "tt", 27.0, 1.8, "schematic", commit=COMMIT)
    monkeypatch.setattr(check, "collect", lambda b, w, v: [dict(r, measured=np.int64(3))])
    check.main(["--block", "dco"])
    back = json.loads((tmp_path / "dco" / "spec_check_check.json").read_text())["rows"][0]
    assert back["measured"] == 3 and type(back["measured"]) is int


def test_fault_harness_writes_prepared_inputs_and_faults_json_as_json_values(blk, tmp_path, monkeypatch):
    """finetank/faults.py writes a check's prepared inputs through characterise.to_json (a numpy bool
    a bool, numpy numbers as numbers) and faults.json through sim.json_default (a numpy bool a bool,
    not the string 'True'); copies, probes and the judgement are planted. Fails when faults.run
    writes the prepared inputs with `default=float` (True read back as 1.0) and when faults.main
    writes faults.json with `default=str` ('True')."""
    import types
    import numpy as np
    from finetank import datasheet, faults as F
    from finetank.faults import Verdict
    seen = {}

    def probe(tree, b, names, table, out, control=False, prepared=None):
        seen[tuple(names)] = json.loads(prepared.read_text())
        return {"parts": {"x": {"passed": control, "reasons": [], "detail": ""}}, "ledger": []}

    table = F.load(blk)
    stub = types.SimpleNamespace(PREPARE={"startup": lambda b, ctx, **kw: {"rms": np.float64(3e-6), "ok": np.bool_(True)}},
                                 **{c.check: (lambda b, ctx, **kw: {"x": Verdict(True, [], "")}) for c in table})
    monkeypatch.setattr(F, "probe_in", probe)
    monkeypatch.setattr(F, "make_copy", lambda dst, files: dst)
    monkeypatch.setattr(F, "plant", lambda c, tree, cases: None)
    monkeypatch.setattr(F, "_checks_module", lambda cases: stub)
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    F.run(blk, ["pair_third"])
    assert seen[("pair_third",)] == {"rms": 3e-6, "ok": True} and seen[("pair_third",)]["ok"] is True
    monkeypatch.setattr(F, "run", lambda b, only: [dict(fault="pair_third", caught=np.bool_(True))])
    monkeypatch.setattr(F, "print_rows", lambda rows: None)
    monkeypatch.setattr(F, "judge_list", lambda rows, listed, name: dict(known=[], unlisted=[], stale=[], unknown=[], ok=True))
    monkeypatch.setattr(F, "list_report", lambda v: [])
    monkeypatch.setattr(datasheet, "commit", lambda: COMMIT)
    assert F.main(["--block", "dco"]) == 0
    back = json.loads((tmp_path / "dco" / "faults.json").read_text())
    assert back["rows"] == [{"fault": "pair_third", "caught": True}] and back["rows"][0]["caught"] is True


def _done(f, **d):
    f.write_text(json.dumps(d))
    return f


def test_resumed_signoff_point_is_kept_only_with_its_sizing_and_commit(tmp_path):
    """A finished sign-off point is kept only when its file is JSON, of this sizing and its point
    records the commit it was simulated at (kept as recorded, never the file's commit in its place);
    anything else is simulated again, naming the file and the key. Fails when
    finetank/characterise.py:resumed's `"commit" not in d["point"]` test is removed (a point without
    its commit is kept) and when its `d["sizing_tag"] != tag` test is removed (another sizing kept)."""
    from finetank import characterise
    f = tmp_path / "schematic_tt_27C_1.8V.json"
    pt = {"corner": "tt", "commit": "def5678"}
    assert characterise.resumed(_done(f, sizing_tag="t", commit="abc1234", point=pt), "t") == (pt, "")
    cases = {"another sizing": (dict(sizing_tag="u", commit="abc1234", point=pt), "sizing_tag 'u' is not this sizing's 't'"),
             "no sizing_tag": (dict(commit="abc1234", point=pt), "key 'sizing_tag' missing"),
             "point without commit": (dict(sizing_tag="t", commit="abc1234", point={"corner": "tt"}),
                                      "point or point.commit missing"),
             "no point": (dict(sizing_tag="t", commit="abc1234"), "point or point.commit missing")}
    for case, (d, what) in cases.items():
        got, why = characterise.resumed(_done(f, **d), "t")
        assert got is None and why == f"{f}: {what}", (case, why)
    f.write_text(json.dumps(dict(sizing_tag="t", point=pt))[:20])
    got, why = characterise.resumed(f, "t")
    assert got is None and why.startswith(f"{f}: not JSON"), why


# ---------------------------------------------------------------- the Monte Carlo file's sizing
def _mc_rows(blk, tmp_path, monkeypatch, edit) -> tuple:
    """({figure: row} of the block's extra_rows, the file) over a 30-run Monte Carlo file as
    blocks/dco/mc.py run writes it (its sizing_tag the block's current one), edited by edit(d)."""
    from blocks.dco import mc
    from finetank import characterise
    monkeypatch.setattr(type(blk), "build", property(lambda self: tmp_path / self.name))
    runs = [dict(freq={f"{w[0]},{w[1]}": 2.2e9 for w in mc.WORDS}, amp=0.45 + 0.001 * k, t90=9e-9, idd=2.6e-3,
                 msb_step=22e6, fine_dnl_7_8=0.003, unsettled="") for k in range(mc.CI_RUNS)]
    d = dict(n=mc.CI_RUNS, seed=1, commit=COMMIT, sizing_tag=characterise.sizing_tag(blk.sizing()),
             corner=mc.POINT[0], temp_c=mc.POINT[1], vdd=mc.POINT[2], view=mc.VIEW, runs=runs, stats=mc.stats(runs),
             unsettled=[])
    edit(d)
    f = tmp_path / blk.name / "results" / f"mc{mc.CI_RUNS}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(d))
    return {r["figure"]: r for r in blk.hook("extra_rows")(blk, check._CheckApi)}, f


MC_TAGS = {   # the file's sizing_tag: (change, what every row's note names after the file; '' passes)
    "the current sizing's": (lambda d: None, ""),
    "missing": (lambda d: d.pop("sizing_tag"), "key sizing_tag missing"),
    "null": (lambda d: d.update(sizing_tag=None), "key sizing_tag: expected the sizing_tag"),
    "a number": (lambda d: d.update(sizing_tag=993), "key sizing_tag: expected the sizing_tag"),
    "empty": (lambda d: d.update(sizing_tag=""), "key sizing_tag: '' is not the block's current sizing"),
    "an earlier params.yaml's": (None, "is not the block's current sizing"),
}


@pytest.mark.parametrize("case", list(MC_TAGS))
def test_monte_carlo_of_another_sizing_fails_its_rows(blk, tmp_path, monkeypatch, case):
    """The Monte Carlo file records the sizing it simulated (blocks/dco/mc.py run: sizing_tag); the
    rows hold it to characterise.sizing_tag of the block's params.yaml, as finetank/check.py holds a
    result file's: the current tag passes all four rows; a tag missing, null, a number, empty or of
    an earlier params.yaml (one number 1 % off) fails all four, NaN, naming the file and
    sizing_tag. Fails when blocks/dco/block.py:mc_point's `if mc["sizing_tag"] != tag:` becomes
    `if False:` (empty and an earlier sizing pass) and when MC_HEAD drops sizing_tag (missing: a
    KeyError in mc_point escapes extra_rows; null and a number are named as another sizing, not as
    no tag)."""
    change, what = MC_TAGS[case]
    if change is None:
        earlier = _other_tag(blk)
        change, what = (lambda d: d.update(sizing_tag=earlier)), f"key sizing_tag: {earlier!r} {what}"
    rows, f = _mc_rows(blk, tmp_path, monkeypatch, change)
    assert set(rows) == {"coarse_monotonic", "startup", "core_current", "amplitude"}
    for r in rows.values():
        if not what:
            assert r["pass"] and r["commit"] == COMMIT, r
        else:
            assert not r["pass"] and math.isnan(r["measured"]) and f"{f}: {what}" in r["note"], r
