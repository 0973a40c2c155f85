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
from tests.test_check import _results

LAYOUT_FIGS = {"drc_magic", "drc_klayout", "lvs_errors", "guard_ring", "shield", "tile_area"}


@pytest.fixture(scope="module")
def blk():
    return block.load("dco")


# a summary as the layout flow writes it (the keys of a real build/dco/layout/summary.json), clean
SUMMARY = {"block": "dco", "cell": "dco", "drc_magic": 0, "drc_magic_rules": {}, "drc_klayout": 0,
           "drc_klayout_rules": {}, "drc_errors": {}, "lvs_report": "/x/build/dco/layout/lvs.out",
           "lvs_pass": True, "lvs_detail": "Circuits match uniquely.", "lvs_kind": "match",
           "checks": {"guard_ring": True, "shield": True}, "check_counts": {"guard_ring": 0, "shield": 0},
           "width_um": 296.81, "height_um": 274.84, "area_um2": 81575.3}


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
    rows = _layout(blk, tmp_path, monkeypatch, SUMMARY)
    assert _failed(rows) == set(), rows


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
         "checks.shield": {"shield"}, "check_counts.shield": {"shield"}}


@pytest.mark.parametrize("key", sorted(READS))
def test_summary_without_a_key_fails_naming_file_and_key(blk, tmp_path, monkeypatch, key):
    """A summary that lacks a key a row reads fails exactly the rows that read it, each naming
    summary.json and the key; the others pass. Fails when finetank/check.py:_measured's
    `return float("nan"), f"not measured: {e}"` becomes `return 0, ""` (a missing key read as a zero
    count), and (for width_um / height_um) when layout_measures' `except (KeyError, TypeError,
    ValueError)` around the block's hook is removed (a crash)."""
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
    "drc_klayout NaN": (dict(drc_klayout=math.nan), {"drc_klayout"}, ""),
    "drc_klayout null": (dict(drc_klayout=None), {"drc_klayout"}, "drc_klayout is null"),
    "drc_errors a list": (dict(drc_errors=[]), {"drc_magic", "drc_klayout"}, "drc_errors: expected dict"),
    "checks a list": (dict(checks=["guard_ring", "shield"]), {"guard_ring", "shield"}, "checks: expected a mapping"),
    "checks flag a string": (dict(checks={"guard_ring": "true", "shield": True}), {"guard_ring"},
                             "checks.guard_ring: expected bool"),
    "check count a string": (dict(check_counts={"guard_ring": "0", "shield": 0}), {"guard_ring"},
                             "check_counts.guard_ring: expected a count"),
    "check count NaN": (dict(check_counts={"guard_ring": 0, "shield": math.nan}), {"shield"}, ""),
    "lvs no result, no report key": (dict(lvs_kind="no result"), {"lvs_errors"}, "key lvs_report missing"),
    "width_um a string": (dict(width_um="296.81"), {"tile_area"}, "layout_rows could not read it"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_summary_value_fails_its_rows(blk, tmp_path, monkeypatch, case):
    """A value of the wrong kind fails the rows that read it, naming summary.json and the key (never a
    pass: "false" is truthy, a bool is 0 or 1, a string count is no count). Fails when
    finetank/check.py:_read's kind test is replaced by `if False:` (lvs_pass "false" passes), and when
    _count's `if not isinstance(x, (int, float)) or isinstance(x, bool):` is replaced by `if False:`
    (drc_magic False fails only as a NaN that names no key)."""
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


def test_drc_error_recorded_fails_that_tool_only(blk, tmp_path, monkeypatch):
    """A DRC tool the flow recorded an error for is no count, whatever its count says: its row fails
    with the error; the other tool's passes. Fails when finetank/check.py:_drc's `if tool in errs:`
    becomes `if False:`."""
    s = dict(copy.deepcopy(SUMMARY), drc_errors={"magic": "/x/drc_magic.txt: no TOTAL line"})
    rows = _layout(blk, tmp_path, monkeypatch, s)
    assert _failed(rows) == {"drc_magic"} and "/x/drc_magic.txt: no TOTAL line" in rows["drc_magic"]["note"]


@pytest.mark.parametrize("text", ["", "{", "not json", "[]", "null", json.dumps(SUMMARY)[:200]],
                         ids=["empty", "open brace", "text", "a list", "null", "truncated"])
def test_summary_not_json_fails_every_layout_row(blk, tmp_path, monkeypatch, text):
    """A summary that is not a JSON object (empty, truncated, text, a list) fails every layout row,
    each naming the file. Fails when finetank/check.py:layout_measures's `except ValueError as e:`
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
    mapping fails every row of its view naming the file; the other view's rows pass. Fails when
    finetank/check.py:read_results's `except ValueError as e:` becomes `except KeyError as e:` (a
    crash), or its `"points" not in d` / `isinstance(d["points"], dict)` tests are removed."""
    _results(blk, tmp_path, monkeypatch)
    f = _file(blk, tmp_path)
    text = f.read_text()
    f.write_text({"not JSON": "points: {}", "truncated": text[: len(text) // 2], "empty": "",
                  "no points": json.dumps({"block": "dco"}), "points a list": json.dumps({"points": []}),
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


def test_result_file_without_commit_fails_a_signoff_row_with_one(blk, tmp_path, monkeypatch):
    """A result file that names no commit gives its rows commit '' (never a defaulted match): the
    sign-off judgement of a listed row that names its commit fails. Fails when
    finetank/notmet.py:judge's `held[k].get("commit") != x["commit"]` becomes
    `held[k].get("commit") not in ("", x["commit"])` (an unrecorded commit taken as the listed one)."""
    from finetank import notmet
    _results(blk, tmp_path, monkeypatch)
    rows = [r for r in check.collect(blk, "check") if r["figure"] == "fine_lsb"]
    assert rows and all(r["commit"] == "" for r in rows)
    r = dict(rows[0], measured=3.2, **{"pass": False})
    f = blk.spec.figures["fine_lsb"]
    listed = dict(block="dco", figure="fine_lsb", corner=r["corner"], temp_c=r["temp_c"], vdd=r["vdd"], view=r["view"],
                  measured=3.2, limit=f.limit_text, brief=f.brief_text, issue=None, reason="x", commit="abc1234")
    v = notmet.judge([r], [listed], "dco", blk.spec, signoff=True)
    assert not v["ok"] and v["commit"] and v["commit"][0]["now_commit"] == ""
