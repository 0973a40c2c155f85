"""Spec loader/validator: the real spec loads, each bad input is refused with a clear message,
loading writes nothing, and the limits are frozen (tests/cases/spec_frozen_limits.yaml)."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

from finetank import spec as S

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "blocks" / "dco" / "spec.yaml"
CASES = ROOT / "tests" / "cases"

# bad case -> (key path the message must name, fragment of what was expected)
BAD = {
    "spec_missing_row.yaml": ("figures.fine_lsb", "missing"),
    "spec_wrong_unit.yaml": ("figures.core_current.unit", "expected 'mA', got 'A'"),
    "spec_unknown_corner.yaml": ("conditions.corners[4]", "unknown corner 'tx'"),
    "spec_condition_outside_space.yaml": ("figures.band_low.conditions.temps[2]", "could never be simulated"),
    "spec_check_point_no_vdd.yaml": ("conditions.check_points[0].vdd", "missing"),
    "spec_unknown_bench.yaml": ("figures.amplitude.bench", "unknown bench 'tran'"),
    "spec_non_number.yaml": ("figures.core_current.limit.max", "expected a number"),
    "spec_unknown_key.yaml": ("figures.tile_area.maximum", "unknown key 'maximum'"),
    "spec_unrecorded_revision.yaml": ("figures.fine_range.limit.min",
                                      "differs from the brief's figure without a revision entry"),
    "spec_bad_revision.yaml": ("revisions[0].milestone", "first milestone"),
}


@pytest.fixture(scope="module")
def spec():
    return S.load(SPEC)


BRIEF_ROWS = {"supply": "V", "core_current": "mA", "band_low": "GHz", "band_high": "GHz",
              "coarse_monotonic": "MHz", "fine_lsb": "MHz", "fine_range": "coarse steps", "startup": "ns",
              "amplitude": "V", "phase_noise": "dBc/Hz", "tile_area": "um", "agreement_schematic": "%",
              "agreement_extracted": "%"}


def test_real_spec_loads(spec):
    # every row of the brief's table stays, in its unit
    assert spec.brief_rows == BRIEF_ROWS
    for name, unit in BRIEF_ROWS.items():
        if name != "supply":
            assert spec.figures[name].unit == unit
    assert spec.corners == ["tt", "ss", "ff", "sf", "fs"] and spec.supplies == [1.62, 1.8, 1.98]
    # the check points issue 12 names, at least
    for cp in [("tt", 27, 1.8), ("ss", 125, 1.62), ("ff", -40, 1.98), ("fs", -40, 1.62), ("sf", 125, 1.98)]:
        assert cp in spec.check_points
    assert spec.views == ["schematic", "extracted"]
    assert [r.figure for r in spec.revisions] == ["fine_lsb"]


def test_declared_space(spec):
    f = spec.figures["band_low"]
    assert f.space["corners"] == ["tt", "ss", "ff"] and f.space["supplies"] == [1.62, 1.8, 1.98]
    assert spec.figures["agreement_extracted"].space["views"] == ["extracted"]
    assert not spec.figures["drc_klayout"].pvt and spec.figures["startup"].pvt
    assert spec.figures["phase_noise"].benches == ["ac", "words", "sweeps"]


def test_helpers(spec):
    f = spec.figures["fine_lsb"]
    assert (f.limit_max, f.brief_max, f.limit_min, f.unit, f.bench) == (3.5, 1.5, None, "MHz", "sweeps")
    assert spec.limit_text("fine_lsb") == "<= 3.5 MHz"
    assert spec.brief_text("fine_lsb") == "<= 1.5 MHz"
    assert spec.limit_text("fine_range") == ">= 1.3 coarse steps"
    assert spec.check("fine_lsb", 3.5) and not spec.check("fine_lsb", 3.5001)
    assert spec.check("amplitude", 0.4) and not spec.check("amplitude", 0.399)
    assert not spec.check("core_current", float("nan"))
    # coarse_monotonic is strict: a zero step is not monotonic
    assert spec.figures["coarse_monotonic"].strict
    assert spec.limit_text("coarse_monotonic") == "> 0 MHz"
    assert not spec.check("coarse_monotonic", 0.0) and spec.check("coarse_monotonic", 1e-3)
    assert spec.figures["phase_noise"].params["offset_hz"] == 1e6


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_case_refused(case):
    key, what = BAD[case]
    path = CASES / case
    with pytest.raises(S.SpecError) as ei:
        S.load(path)
    msg = str(ei.value)
    assert str(path) in msg, msg
    assert key in msg, msg
    assert what in msg, msg


def test_bad_cases_each_have_one_defect():
    """Each case differs from the real spec only locally (so it tests what its name says)."""
    real = SPEC.read_text().splitlines()
    for case in BAD:
        lines = [l for l in (CASES / case).read_text().splitlines() if not l.startswith("# BAD")]
        assert len(set(lines) ^ set(real)) < 40, case


def test_cli(capsys):
    assert S.main([str(SPEC)]) == 0 and S.main(["dco"]) == 0
    out = capsys.readouterr().out
    assert "fine_lsb" in out and "<= 3.5 MHz" in out and "<= 1.5 MHz" in out
    assert S.main([str(CASES / "spec_wrong_unit.yaml")]) == 2
    assert "figures.core_current.unit" in capsys.readouterr().err


def test_load_writes_nothing(tmp_path, monkeypatch):
    copy = tmp_path / "dco.yaml"
    shutil.copy(SPEC, copy)
    work = tmp_path / "cwd"
    work.mkdir()
    monkeypatch.chdir(work)
    before_root = sorted(os.listdir(ROOT / "blocks" / "dco"))
    S.load(copy)
    with pytest.raises(S.SpecError):
        S.load(CASES / "spec_bad_revision.yaml")
    assert os.listdir(work) == []
    assert sorted(os.listdir(tmp_path)) == ["cwd", "dco.yaml"]
    assert sorted(os.listdir(ROOT / "blocks" / "dco")) == before_root


def test_limits_frozen(spec):
    frozen = yaml.safe_load((CASES / "spec_frozen_limits.yaml").read_text())
    sup = frozen.pop("supply")
    s = spec.conditions["supply"]
    assert (s["min"], s["typ"], s["max"]) == (sup["min"], sup["typ"], sup["max"])
    assert set(frozen) == set(spec.figures)
    for name, lim in frozen.items():
        f = spec.figures[name]
        assert (f.limit_min, f.typ, f.limit_max) == (lim["min"], lim["typ"], lim["max"]), name


def _mutated(tmp_path, old, new, drop_revisions=False):
    text = SPEC.read_text()
    assert text.count(old) == 1
    text = text.replace(old, new)
    if drop_revisions:
        text = re.sub(r"revisions:\n(.|\n)*", "revisions: []\n", text)
    p = tmp_path / "changed.yaml"
    p.write_text(text)
    return p


def test_changed_limit_without_revision_fails(tmp_path):
    p = _mutated(tmp_path, '    limit: {max: 20.0}\n    brief: {text: "<= 20 ns',
                 '    limit: {max: 25.0}\n    brief: {text: "<= 20 ns')
    with pytest.raises(S.SpecError, match=r"figures\.startup\.limit\.max: limit of startup "
                                          r"differs from the brief's figure without a revision"):
        S.load(p)


def test_revised_limit_must_match_revision(tmp_path):
    p = _mutated(tmp_path, "    limit: {max: 3.5}", "    limit: {max: 4.0}")
    with pytest.raises(S.SpecError, match=r"revisions\[0\]\.revised"):
        S.load(p)


def test_dropped_revision_fails(tmp_path):
    p = _mutated(tmp_path, "name: fine-tank DCO", "name: fine-tank DCO", drop_revisions=True)
    with pytest.raises(S.SpecError, match="limit of fine_lsb differs"):
        S.load(p)


def test_short_reason_fails(tmp_path):
    text = re.sub(r"reason: >-\n(      .*\n)+", "reason: because\n", SPEC.read_text())
    p = tmp_path / "r.yaml"
    p.write_text(text)
    with pytest.raises(S.SpecError, match=r"revisions\[0\]\.reason"):
        S.load(p)


def test_bool_and_order_refused(tmp_path):
    p = _mutated(tmp_path, "    limit: {max: 0.5}", "    limit: {max: true}")
    with pytest.raises(S.SpecError, match=r"figures\.agreement_schematic\.limit\.max"):
        S.load(p)
    p = _mutated(tmp_path, "{typ: 1.8, min: 1.62, max: 1.98,", "{typ: 2.0, min: 1.62, max: 1.98,")
    with pytest.raises(S.SpecError, match=r"conditions\.supply: expected typ <= max"):
        S.load(p)


def test_unknown_bench_and_temp(tmp_path):
    p = _mutated(tmp_path, "    conditions: {}\n    bench: layout\n  drc_magic:", "    conditions: {}\n    bench: magic\n  drc_magic:")
    with pytest.raises(S.SpecError, match=r"figures\.tile_area\.bench: unknown bench 'magic'"):
        S.load(p)
    p = _mutated(tmp_path, "    - {corner: ss, temp_c: 125, vdd: 1.62}", "    - {corner: ss, temp_c: 175, vdd: 1.62}")
    with pytest.raises(S.SpecError, match=r"conditions\.check_points\[1\]\.temp_c"):
        S.load(p)
