"""The block loader and the flow's plan: a block is a folder; a folder that lacks a hook or names a
bench it does not implement is refused with the file named; the shared flow names no block."""
import re
import shutil
from pathlib import Path

import pytest

from finetank import block, flow, pvt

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
