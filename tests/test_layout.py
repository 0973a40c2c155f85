"""Layout flow tests: report parsers (fast) and the full Magic/KLayout/netgen flow (markers)."""
import json
import shutil
from pathlib import Path

import pytest

from finetank.layout import checks

CASES = Path(__file__).parent / "cases" / "layout"
ROOT = Path(__file__).resolve().parents[1]


def test_netgen_parser_fail():
    r = checks.parse_netgen((CASES / "lvs_fail.out").read_text())
    assert not r["pass"] and "do not match" in r["detail"]


def test_netgen_parser_property_errors():
    r = checks.parse_netgen((CASES / "lvs_prop.out").read_text())
    assert not r["pass"] and "property" in r["detail"]


def test_netgen_parser_pass():
    assert checks.parse_netgen((CASES / "lvs_pass.out").read_text())["pass"]


def write_lyrdb(path: Path, items: list) -> Path:
    """A KLayout report database with one <item> per (category) in `items` (built, not committed)."""
    cats = "".join(f"<category><name>{c}</name></category>" for c in dict.fromkeys(items))
    body = "".join(f"<item><tags/><category>'{c}'</category><cell>dco</cell><visited>false</visited>"
                   f"<multiplicity>1</multiplicity><values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value>"
                   f"</values></item>" for c in items)
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database><categories>' + cats
                    + "</categories><cells><cell><name>dco</name></cell></cells><items>" + body
                    + "</items></report-database>\n")
    return path


def test_lyrdb_counts(tmp_path):
    r = checks.count_lyrdb(write_lyrdb(tmp_path / "drc_items.lyrdb", ["m1.2", "capm.2a", "capm.2a"]))
    assert r["total"] == 3 and r["categories"] == {"m1.2": 1, "capm.2a": 2}


def test_magic_drc_parser():
    r = checks.parse_magic_drc(CASES / "drc_magic.txt")
    assert r["total"] == 3 and sum(r["rules"].values()) == 3


def test_netgen_parser_kinds():
    """A planted fault names the kind of LVS failure it must produce: the parser tells them apart,
    and a run without a final result (a crash) is not an LVS verdict."""
    assert checks.parse_netgen((CASES / "lvs_pass.out").read_text())["kind"] == "match"
    assert checks.parse_netgen((CASES / "lvs_prop.out").read_text())["kind"] == "property"
    assert checks.parse_netgen((CASES / "lvs_fail.out").read_text())["kind"] == "net"
    assert checks.parse_netgen("netgen: segmentation fault")["kind"] == "no result"


BUILD = ROOT / "build" / "dco" / "layout"


@pytest.fixture(scope="module")
def summary():
    """The layout stage's output (tool tier: the flow ran before the tests; they read it)."""
    p = BUILD / "summary.json"
    if not p.exists():
        pytest.fail(f"{p} missing: run `make layout BLOCK=dco` (CI runs the flow before the tool tests)")
    return json.loads(p.read_text())


@pytest.mark.magic
def test_magic_drc_clean(summary):
    assert summary["drc_magic"] == 0


@pytest.mark.klayout
def test_klayout_drc_clean(summary):
    assert summary["drc_klayout"] == 0


@pytest.mark.netgen
def test_lvs_pass(summary):
    assert summary["lvs_pass"] and summary["lvs_kind"] == "match", summary["lvs_detail"]


@pytest.mark.magic
def test_layout_check_and_area(summary):
    assert summary["checks"] == {"guard_ring": True, "shield": True}
    assert summary["width_um"] <= 300 and summary["height_um"] <= 300
    for f in ("dco.gds", "dco.lef", "dco_pex.spice", "rc/dco_rc.spice", "summary.json"):
        assert (BUILD / f).exists(), f


@pytest.mark.magic
def test_layout_checks_fail_without_ring_and_shield():
    """The planted faults no_guard_ring / no_shield: the faults stage ran them beside the control."""
    p = ROOT / "build" / "dco" / "faults.json"
    if not p.exists():
        pytest.fail(f"{p} missing: run `make faults BLOCK=dco`")
    rows = {r["fault"]: r for r in json.loads(p.read_text())["rows"]}
    for name, reason in (("no_guard_ring", "guard_ring:missing"), ("no_shield", "shield:missing")):
        r = rows[name]
        assert r["control"]["passed"] and not r["faulted"]["passed"] and reason in r["faulted"]["reasons"]


def test_v2_sites_clear_of_via1_and_each_other():
    """Via2 beside each stripe's via1 on a met3-doubled track: never on a via1, never crowded."""
    from finetank.layout.shapes import _v2_sites, V2_OFF
    xs = [0.0, 1.33, 2.66, 2.99, 6.0]
    sites = _v2_sites(xs, 0.30, 0.32)
    assert sites and all(abs(a - b) >= 0.31 + 0.1 - 1e-9 for a in sites for b in xs)
    assert all(abs(a - b) >= 0.32 + 0.3 - 1e-9 for i, a in enumerate(sites) for b in sites[i + 1:])
    assert all(xs[0] - V2_OFF <= a <= xs[-1] + V2_OFF for a in sites)


def test_pair_row_slots_and_met3_breaks():
    """Empty slots land in info['slots']; every met3 segment between breaks carries a via2, and no
    met3 of a doubled track overlaps a break's keep-out."""
    from finetank.layout import shapes as B
    from finetank.layout.canvas import Canvas
    geo = {"bbox": [-0.49, -1.4, 0.49, 1.4], "offset": [0, 0],
           "layers": {"m1": [[-0.2, -1.5, 0.2, -1.17], [-0.45, -1.2, -0.28, 1.2], [0.28, -1.2, 0.45, 1.2]],
                      "diff": [[-0.45, -1.25, 0.45, 1.25]]}}
    devs = [("outp", "outn", "tail", "t"), ("outn", "outp", "tail", "b"), None,
            ("outp", "outn", "tail", "t"), ("outn", "outp", "tail", "b")]
    cv = Canvas()
    info = B.mos_row(cv, "T", 0.0, 0.0, devs, 2.5, 0.15, {"t": geo, "b": geo}, 1.33,
                     ["outn", "tail", "outp"], m3_nets=("outn", "outp"), m3_breaks=[2.66])
    assert info["slots"] == [2.66]
    m3 = [r for l, r in cv.rects if l == "m3"]
    assert len(m3) == 4 and all(r[2] <= 2.66 - B.M3_BREAK + 1e-9 or r[0] >= 2.66 + B.M3_BREAK - 1e-9 for r in m3)
    for net in ("outn", "outp"):
        v = info["m3_vias"][net]
        assert any(x < 2.66 for x in v) and any(x > 2.66 for x in v)
    with pytest.raises(ValueError, match="adjacent met3"):
        B.mos_row(Canvas(), "T", 0.0, 0.0, devs, 2.5, 0.15, {"t": geo, "b": geo}, 1.33,
                  ["outn", "outp", "tail"], m3_nets=("outn", "outp"))


# ----------------------------------------------------------------- guard ring: every diffusion enclosed
def _ring(x0, y0, x1, y1, w=0.3, gap=None):
    """Four tap rectangles round a box (gap: leave a gap of that width in the top side)."""
    import gdstk
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    if gap:
        xm = (x0 + x1) / 2
        sides += [(x0 - w, y1, xm - gap / 2, y1 + w), (xm + gap / 2, y1, x1 + w, y1 + w)]
    else:
        sides.append((x0 - w, y1, x1 + w, y1 + w))
    return [gdstk.rectangle((a, b), (c, d)) for a, b, c, d in sides]


def test_every_diffusion_enclosed_by_some_tap_ring():
    import gdstk
    from finetank.layout.checks import enclosed_by_tap
    d1, d2 = gdstk.rectangle((1, 1), (2, 2)), gdstk.rectangle((11, 1), (12, 2))
    # each device in its own ring
    assert enclosed_by_tap(_ring(0, 0, 3, 3) + _ring(10, 0, 13, 3), [d1, d2])["pass"]
    # one shared ring round both
    assert enclosed_by_tap(_ring(0, 0, 13, 3), [d1, d2])["pass"]
    # a ring with a 0.5 um gap: the flood reaches its device
    r = enclosed_by_tap(_ring(0, 0, 3, 3, gap=0.5) + _ring(10, 0, 13, 3), [d1, d2])
    assert not r["pass"] and r["not_enclosed"] == [[1.0, 1.0, 2.0, 2.0]]
    # just past: a gap of two raster steps (0.1 um) is one diffusion not enclosed (one count)
    r = enclosed_by_tap(_ring(0, 0, 3, 3, gap=0.1) + _ring(10, 0, 13, 3), [d1, d2])
    assert not r["pass"] and r["not_enclosed_count"] == 1
    # a device outside every ring
    r = enclosed_by_tap(_ring(0, 0, 3, 3), [d1, d2])
    assert not r["pass"] and r["not_enclosed"] == [[11.0, 1.0, 12.0, 2.0]]
    # a ring drawn as one non-rectangular polygon (an L and its mirror) still encloses
    ell = [gdstk.Polygon([(-0.3, -0.3), (3.3, -0.3), (3.3, 0), (0, 0), (0, 3.3), (-0.3, 3.3)]),
           gdstk.Polygon([(3.3, 3.3), (-0.3, 3.3), (-0.3, 3.0), (3.0, 3.0), (3.0, -0.3), (3.3, -0.3)])]
    assert enclosed_by_tap(ell, [d1])["pass"]
    assert not enclosed_by_tap([], [d1])["pass"] and not enclosed_by_tap(ell, [])["pass"]


# ----------------------------------------------------------------- faults just past a limit (issue 20)
def _capm_min_gap(gds: Path) -> float:
    """Smallest edge-to-edge gap between two MiM top plates (capm) that sit side by side (um)."""
    from finetank import tech
    boxes = [p.bounding_box() for p in checks._flat_rects(gds, tech.gds_layers()["CAPM"], "dco")]
    gaps = [max(b[0][0] - a[1][0], a[0][0] - b[1][0]) for i, a in enumerate(boxes) for b in boxes[i + 1:]
            if min(a[1][1], b[1][1]) > max(a[0][1], b[0][1])]
    return round(min(gaps), 4)


def _fault_dir(name: str) -> Path:
    """A planted fault's layout output: the faults stage runs the layout flow in a patched copy of
    the sources (build/dco/faults/NAME/tree), whose own build folder holds it."""
    return ROOT / "build" / "dco" / "faults" / name / "tree" / "build" / "dco" / "layout"


def _fault_summary(name: str) -> dict:
    p = _fault_dir(name) / "summary.json"
    if not p.exists():
        pytest.fail(f"{p} missing: run `make faults BLOCK=dco`")
    return json.loads(p.read_text())


@pytest.mark.magic
@pytest.mark.klayout
def test_mim_spacing_one_grid_step_under_the_rule_and_at_it():
    """mim_spacing_edge draws two MiM plates 5 nm under capm.2a and nothing else wrong: both DRC tools
    flag that rule and only it. The same two plates drawn exactly at the rule (mim_at_rule, the faults
    stage's case just inside the rule) are DRC clean."""
    from finetank import tech
    rule = tech.rules()["capm_s"]
    s = _fault_summary("mim_spacing_edge")
    assert _capm_min_gap(_fault_dir("mim_spacing_edge") / "dco.gds") == \
        pytest.approx(rule - tech.GRID, abs=1e-4)
    assert s["drc_klayout_rules"] == {"capm.2a": 1}
    assert list(s["drc_magic_rules"]) and all("capm.2a" in k for k in s["drc_magic_rules"])
    assert _capm_min_gap(BUILD / "dco.gds") > rule                  # the design itself
    at = _fault_summary("mim_at_rule")
    assert _capm_min_gap(_fault_dir("mim_at_rule") / "dco.gds") == pytest.approx(rule, abs=1e-4)
    assert at["drc_magic"] == 0 and at["drc_klayout"] == 0, (at["drc_magic_rules"], at["drc_klayout_rules"])
    assert at["lvs_pass"], at["lvs_detail"]


def _flow_lvs(d: Path, tmp_path: Path) -> dict:
    """The flow's LVS stage, as it is now, on a fault's extraction and reference (copied); netgen's
    own verdict (the port check aside)."""
    from finetank import block
    from finetank.layout import flow
    tmp_path.mkdir(parents=True, exist_ok=True)
    for f in ("dco_lvs.spice", "dco_ref.spice"):
        shutil.copy(d / f, tmp_path / f)
    return flow.netgen_lvs(tmp_path, "dco", block.load("dco").spec.pin_names())["netgen"]


def _kit_lvs_passes(d: Path, tmp_path: Path) -> bool:
    """The kit's netgen setup alone (1 % slop on W and L) on a fault's extraction and reference."""
    import shutil
    from finetank import tech, tools
    from finetank.layout import flow
    for f in ("dco_lvs.spice", "dco_ref.spice"):
        shutil.copy(d / f, tmp_path / f)
    kit = tech.pdk_dir() / "libs.tech/netgen/sky130A_setup.tcl"
    flow.run([tools.exe("netgen"), "-batch", "lvs", "dco_lvs.spice dco", "dco_ref.spice dco", str(kit), "kit.out"], tmp_path)
    return checks.parse_netgen((tmp_path / "kit.out").read_text())["pass"]


@pytest.mark.magic
@pytest.mark.netgen
def test_fine_unit_one_step_wide_is_an_lvs_property_error(tmp_path):
    """fine_w_grid: the extraction holds exactly one fine device one W step (Magic's generator draws W
    in 10 nm steps) wider than the rest, in the MSB whose 8 units the kit's setup merges: 0.18 % on the
    merged W. The kit's netgen setup (1 % slop, W added in parallel) passes it; the flow's setup (exact
    sizes, fingers merged only at one W) reports a property error: 7 fingers of the MSB's W against 8."""
    import re
    from finetank import block, tech
    d = _fault_dir("fine_w_grid")
    s = _fault_summary("fine_w_grid")
    assert not s["lvs_pass"] and s["lvs_kind"] == "property", s["lvs_detail"]
    fi = block.load("dco").sizing()["fine"]
    ext = (d / "dco_lvs.spice").read_text()
    cells = [(c, w) for c, w in re.findall(rf"\.subckt (\S+) .*\n\S+ .* w=([0-9.]+) l={fi['l']:g}\n", ext)
             if abs(float(w) - fi["w"]) < 0.1]          # the fine bank's cells (both gate sides, and the wide one)
    wide = [c for c, w in cells if float(w) != fi["w"]]
    assert len(cells) == 3 and [float(w) for c, w in cells if c in wide] == \
        [round(fi["w"] + tech.DEVICE_W_STEP, 3)], cells
    assert len(re.findall(rf"^X\S+ .* {re.escape(wide[0])}$", ext, re.M)) == 1
    n = 2 ** (fi["bits"] - 1)
    ng = _flow_lvs(d, tmp_path / "flow")
    assert not ng["pass"] and ng["kind"] == "property", ng["detail"]
    assert re.search(rf"\bM circuit1: {n - 1} +circuit2: {n}\b", (tmp_path / "flow" / "lvs.out").read_text())
    assert _kit_lvs_passes(d, tmp_path)                 # that is why the flow holds sizes exactly
    assert tech.LVS_SIZE_TOL < tech.DEVICE_W_STEP / (fi["w"] * n) / 10


@pytest.mark.magic
@pytest.mark.netgen
def test_fine_unit_one_grid_step_off_in_the_reference_is_an_lvs_property_error(tmp_path):
    """fine_w_ref: the layout as designed, the LVS reference with one fine MSB unit 5 nm (one grid
    step) wider: merged W 5.845 against 5.84 um drawn, 0.09 %. The kit's setup passes it; the flow's
    flags it as a property error (8 fingers of the MSB's W drawn, 7 in the reference)."""
    import re
    from finetank import block, tech
    d = _fault_dir("fine_w_ref")
    s = _fault_summary("fine_w_ref")
    assert not s["lvs_pass"] and s["lvs_kind"] == "property", s["lvs_detail"]
    fi = block.load("dco").sizing()["fine"]
    n = 2 ** (fi["bits"] - 1)
    ref = (d / "dco_ref.spice").read_text()
    assert len(re.findall(rf" W={fi['w'] + tech.GRID:g} L={fi['l']:g} nf=1 m=1$", ref, re.M)) == 1
    ng = _flow_lvs(d, tmp_path / "flow")
    assert not ng["pass"] and ng["kind"] == "property", ng["detail"]
    assert re.search(rf"\bM circuit1: {n} +circuit2: {n - 1}\b", (tmp_path / "flow" / "lvs.out").read_text())
    assert _kit_lvs_passes(d, tmp_path)
