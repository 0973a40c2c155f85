"""Spec loader/validator: the real spec loads, each bad input is refused with a clear message that
names the file and the key, loading writes nothing, and no limit is looser than the brief's figure
(the brief itself is read by tests/test_brief.py)."""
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

DEFECTS = yaml.safe_load((CASES / "spec_defects.yaml").read_text())


def _with_defect(tmp_path, name: str) -> Path:
    """The real spec with one defect (tests/cases/spec_defects.yaml), written to tmp_path."""
    d = DEFECTS[name]
    text = SPEC.read_text()
    assert text.count(d["old"]) == 1, f"{name}: its text is not in the spec exactly once"
    p = tmp_path / f"spec_{name}.yaml"
    p.write_text(text.replace(d["old"], d["new"]))
    return p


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


def test_declared_space(spec):
    f = spec.figures["band_low"]
    assert f.space["corners"] == ["tt", "ss", "ff"] and f.space["supplies"] == [1.62, 1.8, 1.98]
    assert spec.figures["agreement_extracted"].space["views"] == ["extracted"]
    assert not spec.figures["drc_klayout"].pvt and spec.figures["startup"].pvt
    assert spec.figures["phase_noise"].benches == ["ac", "words", "sweeps"]


def test_helpers(spec):
    f = spec.figures["fine_lsb"]
    assert (f.limit_max, f.brief_max, f.limit_min, f.unit, f.bench) == (1.5, 1.5, None, "MHz", "sweeps")
    assert spec.limit_text("fine_lsb") == "<= 1.5 MHz"
    assert spec.brief_text("fine_lsb") == "<= 1.5 MHz"
    assert spec.limit_text("fine_range") == ">= 1.3 coarse steps"
    assert spec.check("fine_lsb", 1.5) and not spec.check("fine_lsb", 1.5015)
    assert spec.check("amplitude", 0.4) and not spec.check("amplitude", 0.399)
    assert not spec.check("core_current", float("nan"))
    # coarse_monotonic is strict: a zero step is not monotonic
    assert spec.figures["coarse_monotonic"].strict
    assert spec.limit_text("coarse_monotonic") == "> 0 MHz"
    assert not spec.check("coarse_monotonic", 0.0) and spec.check("coarse_monotonic", 1e-3)
    assert spec.figures["phase_noise"].params["offset_hz"] == 1e6


@pytest.mark.parametrize("case", sorted(DEFECTS))
def test_bad_case_refused(tmp_path, case):
    path = _with_defect(tmp_path, case)
    with pytest.raises(S.SpecError) as ei:
        S.load(path)
    msg = str(ei.value)
    assert str(path) in msg, msg
    assert DEFECTS[case]["key"] in msg, msg
    assert DEFECTS[case]["expect"] in msg, msg


def test_cli(capsys, tmp_path):
    assert S.main([str(SPEC)]) == 0 and S.main(["dco"]) == 0
    out = capsys.readouterr().out
    assert "fine_lsb" in out and "<= 1.5 MHz" in out
    assert S.main([str(_with_defect(tmp_path, "wrong_unit"))]) == 2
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
        S.load(_with_defect(tmp_path, "revision_recorded"))
    assert os.listdir(work) == []
    assert sorted(os.listdir(tmp_path)) == ["cwd", "dco.yaml", "spec_revision_recorded.yaml"]
    assert sorted(os.listdir(ROOT / "blocks" / "dco")) == before_root


def _mutated(tmp_path, old, new):
    text = SPEC.read_text()
    assert text.count(old) == 1
    p = tmp_path / "changed.yaml"
    p.write_text(text.replace(old, new))
    return p


def test_limit_at_or_tighter_than_the_brief_loads(tmp_path):
    """The brief's figure is the floor: a tighter limit is the designer's choice, a looser one is not."""
    S.load(_mutated(tmp_path, "    limit: {max: 1.5}\n", "    limit: {max: 1.4}\n"))
    S.load(_mutated(tmp_path, "    limit: {min: 1.3}\n", "    limit: {min: 1.31}\n"))
    with pytest.raises(S.SpecError, match=r"figures\.startup\.limit\.max: looser than the brief's figure"):
        S.load(_mutated(tmp_path, '    limit: {max: 20.0}\n    brief: {row: "Start-up"',
                        '    limit: {max: 20.02}\n    brief: {row: "Start-up"'))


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


def test_pdk_is_the_kit_of_the_environment(monkeypatch):
    """`pdk` names a kit folder under $PDK_ROOT (the unknown_kit case) and, where $PDK is set, the
    kit $PDK names; $PDK_ROOT unset is an error that says so."""
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(S.SpecError, match=r"spec\.yaml: pdk: \$PDK=nokit names another kit than 'sky130A'"):
        S.load(SPEC)
    monkeypatch.delenv("PDK")
    assert S.load(SPEC).pdk == "sky130A"
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(S.SpecError, match=r"spec\.yaml: pdk: \$PDK_ROOT is not set"):
        S.load(SPEC)
