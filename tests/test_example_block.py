"""'A block is a folder': a tiny example block (a CMOS inverter, tests/cases/blocks/inv/) taken by the
shared flow through spec, bench, layout, DRC, LVS and the spec check, with a negative control."""
import shutil
from pathlib import Path

import pytest

from finetank import block, characterise, check, pvt, spec as spec_mod
from finetank.layout import flow

pytestmark = [pytest.mark.ngspice, pytest.mark.magic, pytest.mark.klayout, pytest.mark.netgen]

INV = Path(__file__).parent / "cases" / "blocks" / "inv"


def _simulate(blk):
    pts = characterise.points_for(blk, "schematic", "check")
    res = characterise.run(blk, pts, "check")
    out = characterise.result_path(blk, "check", "schematic")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(characterise.to_json(res, out, indent=1))
    return res


@pytest.fixture(scope="module")
def flowed():
    blk = block.load(str(INV))
    sp = spec_mod.load(INV / "spec.yaml")          # validates (raises SpecError on a defect)
    assert spec_mod.main([str(INV / "spec.yaml")]) == 0
    res = _simulate(blk)
    summary = flow.main_flow(blk, blk.sizing_path(), blk.build / "layout")
    rows = check.collect(blk, "check")
    return blk, sp, res, summary, rows


def test_block_is_a_folder(flowed):
    blk, sp, *_ = flowed
    assert blk.name == "inv" and blk.root == INV.resolve() and blk.build.name == "inv"
    assert sp.block == "inv" and sp.pin_names() == ["VDD", "VSS", "in", "out"]
    assert not sp.brief_rows
    for h in block.REQUIRED_HOOKS:
        assert blk.has(h)
    assert blk.has("layout_checks")


def test_every_row_passes(flowed):
    *_, rows = flowed
    bad = [(r["figure"], r["corner"], r["temp_c"], r["vdd"], r["measured"], r["note"]) for r in rows
           if not r["pass"]]
    assert rows and not bad, bad


def test_rows_cover_every_check_point(flowed):
    blk, sp, res, _, rows = flowed
    want = {p.pvt for p in pvt.check_set(sp)}
    assert want == {("tt", 27.0, 1.8), ("ss", 125.0, 1.62), ("ff", -40.0, 1.98)}
    for name, f in sp.figures.items():
        if f.pvt:
            got = {(r["corner"], float(r["temp_c"]), float(r["vdd"])) for r in rows if r["figure"] == name}
            assert got == want, (name, got)
        else:
            assert sum(r["figure"] == name for r in rows) == 1, name   # layout: held once
    assert set(res["points"]) == {p.key for p in pvt.check_set(sp)}


def test_layout_clean(flowed):
    *_, summary, _ = flowed
    assert summary["drc_magic"] == 0, summary["drc_magic_rules"]
    assert summary["drc_klayout"] == 0, summary["drc_klayout_rules"]
    assert summary["lvs_pass"], summary["lvs_detail"]
    assert summary["checks"] == {"guard_rings": True}
    assert flow.clean(summary)


def test_negative_control_missing_point(flowed, tmp_path):
    """A copy of the block whose results lack one check point: its rows fail as 'not simulated'."""
    blk, sp, res, *_ = flowed
    # a copy under another name (its own build folder), so the real results are untouched
    copy = tmp_path / "inv_broken"
    shutil.copytree(INV, copy, ignore=shutil.ignore_patterns("__pycache__"))
    sy = copy / "spec.yaml"
    sy.write_text(sy.read_text().replace("block: inv\n", "block: inv_broken\n", 1))
    bad = block.load(str(copy))
    assert bad.name == "inv_broken"
    try:
        dropped = pvt.check_set(sp)[1]               # ss 125 C 1.62 V
        broken = dict(res, points={k: v for k, v in res["points"].items() if k != dropped.key})
        out = characterise.result_path(bad, "check", "schematic")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(characterise.to_json(broken, out))
        lay = bad.build / "layout"
        lay.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(blk.build / "layout" / "summary.json", lay / "summary.json")
        rows = check.collect(bad, "check")
        failed = [r for r in rows if not r["pass"]]
        pvt_figs = [n for n, f in sp.figures.items() if f.pvt]
        assert failed and {r["figure"] for r in failed} == set(pvt_figs)
        for r in failed:
            assert (r["corner"], float(r["temp_c"]), float(r["vdd"])) == dropped.pvt
            assert r["note"].startswith("not simulated"), r["note"]
        # the other points and the layout rows still pass
        assert all(r["pass"] for r in rows if r not in failed)
    finally:
        shutil.rmtree(bad.build, ignore_errors=True)


def test_negative_control_unmet_limit(flowed, tmp_path):
    """The same results held against a limit the circuit cannot meet fail, on that figure only."""
    blk, *_ = flowed
    copy = tmp_path / "inv"
    shutil.copytree(INV, copy, ignore=shutil.ignore_patterns("__pycache__"))
    sy = copy / "spec.yaml"
    txt = sy.read_text()
    assert "limit: {min: 5}" in txt
    sy.write_text(txt.replace("limit: {min: 5}", "limit: {min: 500}"))
    # same name -> same build folder: the results and layout summary just written are read
    bad = block.load(str(copy))
    rows = check.collect(bad, "check")
    failed = [r for r in rows if not r["pass"]]
    assert len(failed) == 3 and {r["figure"] for r in failed} == {"gain"}
    assert all(5 < r["measured"] < 500 for r in failed)
