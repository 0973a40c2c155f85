"""No silent pass in the layout flow (issue 32): the report parsers (Magic DRC, KLayout lyrdb, netgen
LVS) turn a missing section, an unread line, a truncated or contradicting report into an error, never
a count or a pass; the flow judges no output of an earlier run and no output of a tool that exited
non-zero; the geometric checks, the port check and the tile side each fail on one item just past
their limit among items that pass.

Real reports of a CI run are in tests/fixtures/layout (see its README). Each test's docstring names
the mutation of the source it catches."""
from __future__ import annotations

import shutil
import subprocess
import types
from pathlib import Path

import gdstk
import pytest

from finetank import block, check, tech
from finetank.layout import checks, flow
from finetank.layout.canvas import Canvas

FIX = Path(__file__).parent / "fixtures" / "layout"
CASES = Path(__file__).parent / "cases" / "layout"
STEP = 1e-3          # just past / just inside: 0.1 % of the limit


def _write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


# ----------------------------------------------------------------- Magic DRC report
def test_magic_real_reports_count_total():
    """The design's clean report is 0; the mim_spacing_edge fault's is TOTAL 1 (its one rule line
    counts 3 boxes). Fails when parse_magic_drc returns the rule lines' sum instead of TOTAL."""
    assert checks.parse_magic_drc(FIX / "drc_magic_clean.txt") == {"total": 0, "rules": {}}
    r = checks.parse_magic_drc(FIX / "drc_magic_mim_spacing.txt")
    assert r == {"total": 1, "rules": {"MiM cap spacing < 168 (capm.2a)": 3}}


STRAY = [   # (report text, line number named in the error)
    ("TOTAL 0\nDRC done\n", 2),                          # a stray line beside TOTAL 0
    ("TOTAL 0\n\n", 2),                                  # an empty line
    ("TOTAL 0\n3 MiM cap spacing 0 0 1 1\n", 2),         # spaces, not tabs
    ("TOTAL 1\n3\tMiM cap spacing\n", 2),                # no box field (a line cut short)
    ("TOTAL 1\nx\tMiM cap spacing\t0 0 1 1\n", 2),       # a count that is not a number
    ("TOTAL 1\n1.5\tMiM cap spacing\t0 0 1 1\n", 2),     # nor a whole number
    ("TOTAL 1\n-1\tMiM cap spacing\t0 0 1 1\n", 2),      # a negative count
    ("TOTAL x\n", 1), ("TOTAL 1.0\n", 1), ("TOTAL -1\n", 1), ("TOTAL 0 0\n", 1), ("total 0\n", 1),
    ("TOTAL 0\nTOTAL 0\n", 2),                           # TOTAL twice
]


@pytest.mark.parametrize("text, line", STRAY, ids=[repr(t) for t, _ in STRAY])
def test_magic_unread_line_is_an_error(tmp_path, text, line):
    """Every line is 'TOTAL n' (once) or 'count<TAB>message<TAB>box': anything else is no count and an
    error naming the file and the line. Fails when parse_magic_drc skips a line it cannot read
    (`continue` in place of the error's return)."""
    p = _write(tmp_path / "drc_magic.txt", text)
    r = checks.parse_magic_drc(p)
    assert r["total"] is None and r["error"].startswith(f"{p}:{line}: "), r


@pytest.mark.parametrize("text, ok", [
    ("TOTAL 0\n1\tMiM cap spacing\t0 0 1 1\n", False),    # TOTAL 0, one rule line flagged
    ("TOTAL 1\n", False),                                # TOTAL 1, no rule line (cut after TOTAL)
    ("TOTAL 1\n0\tMiM cap spacing\t\n", False),          # TOTAL 1, the rule line flags nothing
    ("TOTAL 1\n4\tMiM cap spacing\t0 0 1 1\n", True),    # as Magic writes it: areas vs boxes
    ("TOTAL 0\n", True),
])
def test_magic_total_and_rule_lines_disagree(tmp_path, text, ok):
    """TOTAL 0 with a rule line of count > 0, or TOTAL > 0 without one, contradicts itself: no count.
    Fails when the consistency check in parse_magic_drc is removed."""
    p = _write(tmp_path / "drc_magic.txt", text)
    r = checks.parse_magic_drc(p)
    if ok:
        assert r["total"] == int(text.split()[1]) and "error" not in r, r
    else:
        assert r["total"] is None and str(p) in r["error"] and "rule lines count" in r["error"], r


@pytest.mark.parametrize("cut", ["", "TOT", "TOTAL 1\n3\tMiM cap sp"])
def test_magic_truncated_report_is_no_count(tmp_path, cut):
    """The real failing report cut short (empty, inside TOTAL, inside the rule line): no count.
    Fails when parse_magic_drc skips a line it cannot read (`continue` in place of the error)."""
    assert (FIX / "drc_magic_mim_spacing.txt").read_text().startswith(cut)
    r = checks.parse_magic_drc(_write(tmp_path / "drc_magic.txt", cut))
    assert r["total"] is None and str(tmp_path / "drc_magic.txt") in r["error"], r


def test_magic_count_just_past_and_inside(tmp_path):
    """The DRC count gate at the parser: one rule line with TOTAL 1 is 1 (fails the 0 limit), TOTAL
    0 is 0. Fails when parse_magic_drc reads TOTAL as 0 whatever it says (total = 0)."""
    assert checks.parse_magic_drc(_write(tmp_path / "a.txt", "TOTAL 1\n1\tMetal1 spacing\t0 0 1 1\n"))["total"] == 1
    assert checks.parse_magic_drc(_write(tmp_path / "b.txt", "TOTAL 0\n"))["total"] == 0


# ----------------------------------------------------------------- KLayout report database
def test_lyrdb_one_item_among_empty_categories():
    """A real report of the mim_spacing_edge fault (its 241 categories cut to 8): one item of
    capm.2a, every other category empty, is 1; the design's clean report is 0. Fails when
    count_lyrdb reads the <categories> section in place of <items>."""
    assert checks.count_lyrdb(FIX / "drc_klayout_one_item.lyrdb.xml") == {"total": 1, "categories": {"capm.2a": 1}}
    assert checks.count_lyrdb(FIX / "drc_klayout_clean.lyrdb.xml") == {"total": 0, "categories": {}}


def test_lyrdb_without_items_section_is_an_error(tmp_path):
    """A report without its <items> section (or with two) is no count, not 0. Fails when count_lyrdb
    reads a missing <items> as empty (the code before issue 32)."""
    text = (FIX / "drc_klayout_clean.lyrdb.xml").read_text()
    start, end = text.index(" <items>"), text.index("</items>") + len("</items>")
    for body, n in ((text[:start] + text[end:], 0), (text[:end] + text[start:end] + text[end:], 2)):
        p = _write(tmp_path / "drc_klayout.lyrdb", body)
        r = checks.count_lyrdb(p)
        assert r["total"] is None and r["error"] == f"{p}: {n} <items> sections (one expected)", r


@pytest.mark.parametrize("old, new, why", [
    ("<report-database>", "<other-database>", "root <other-database> is not <report-database>"),
    ("<category>'capm.2a'</category>", "", "<items> entry 1 (<item>) without a <category>"),
    ("<category>'capm.2a'</category>", "<category> </category>", "<items> entry 1 (<item>) without a <category>"),
    ("  <item>", "  <thing/>\n  <item>", "<items> entry 1 (<thing>) without a <category>"),
])
def test_lyrdb_wrong_root_or_item_is_an_error(tmp_path, old, new, why):
    """Another root, an item without its category, a stranger in <items>: no count, the error names
    the file and what is wrong. Fails when count_lyrdb counts an item without a category as '?'
    (the code before issue 32) or does not look at the root."""
    text = (FIX / "drc_klayout_one_item.lyrdb.xml").read_text()
    body = text.replace(old, new).replace("</report-database>", "</other-database>") \
        if old == "<report-database>" else text.replace(old, new, 1)
    p = _write(tmp_path / "drc_klayout.lyrdb", body)
    r = checks.count_lyrdb(p)
    assert r["total"] is None and r["error"] == f"{p}: {why}", r


@pytest.mark.parametrize("frac", [0.5, 0.99])
def test_lyrdb_truncated_is_an_error(tmp_path, frac):
    """The real one-item report cut at half and just before its end: no count. Fails when count_lyrdb
    returns a count (0) for an unreadable file."""
    text = (FIX / "drc_klayout_one_item.lyrdb.xml").read_text()
    p = _write(tmp_path / "drc_klayout.lyrdb", text[:int(len(text) * frac)])
    r = checks.count_lyrdb(p)
    assert r["total"] is None and r["error"].startswith(f"{p}: unreadable"), r


# ----------------------------------------------------------------- netgen report
REAL = (FIX / "lvs_dco.out").read_text()
DEVS = "Number of devices: 63                      |Number of devices: 63                      "
NETS = "Number of nets: 35                         |Number of nets: 35                         "
FINAL = "Final result: Circuits match uniquely."


def test_netgen_real_report_passes():
    """The design's real report (63 devices, 35 nets each side). Fails when parse_netgen requires
    the summary's counts to differ (== in place of !=)."""
    assert REAL.count(DEVS) == 1 and REAL.count(NETS) == 1 and REAL.count(FINAL) == 1
    r = checks.parse_netgen(REAL, "lvs.out")
    assert r["pass"] and r["kind"] == "match" and r["devices"] == ("63", "63") and r["nets"] == ("35", "35"), r


@pytest.mark.parametrize("case", ["half", "before the final line", "final line removed"])
def test_netgen_truncated_or_without_final_result_fails(case):
    """The real report cut half-way, cut just before its final result, or with the final result line
    removed: no verdict (kind 'no result'), the detail names the file. Fails when parse_netgen takes
    a report without a final result as 'Circuits match uniquely' (a defaulted final)."""
    lines = REAL.splitlines(keepends=True)
    i = next(k for k, l in enumerate(lines) if l.startswith("Final result"))
    text = {"half": "".join(lines[:len(lines) // 2]), "before the final line": "".join(lines[:i]),
            "final line removed": "".join(lines[:i] + lines[i + 1:])}[case]
    r = checks.parse_netgen(text, "x/lvs.out")
    assert not r["pass"] and r["kind"] == "no result" and "no final result in x/lvs.out" in r["detail"], r


@pytest.mark.parametrize("what, a, b", [("devices", 63, 64), ("devices", 64, 63), ("devices", 62, 63),
                                        ("nets", 35, 36), ("nets", 36, 35)])
def test_netgen_unequal_counts_fail_even_with_a_match(what, a, b):
    """The real report with one circuit's device (net) count one off, in either column, and the final
    result left as a match: fails, kind device (net). Fails when parse_netgen's pass ignores the
    summary's counts (the code before issue 32: `and not dev_bad` / `and not net_bad` dropped)."""
    line = DEVS if what == "devices" else NETS
    n = 63 if what == "devices" else 35
    new = line.replace(f": {n} ", f": {a} ", 1)
    new = new[:new.index("|")] + new[new.index("|"):].replace(f": {n} ", f": {b} ", 1)
    r = checks.parse_netgen(REAL.replace(line, new), "lvs.out")
    assert not r["pass"] and r["kind"] == ("device" if what == "devices" else "net"), r
    assert r[what] == (str(a), str(b)) and f"{what} {a} vs {b}" in r["detail"], r


@pytest.mark.parametrize("what", ["devices", "nets"])
def test_netgen_summary_removed_is_no_verdict(what):
    """The real report without its 'Number of devices' (nets) line: no verdict. Fails when parse_netgen
    passes a report without the top cell's summary (`and not no_summary` dropped)."""
    r = checks.parse_netgen(REAL.replace((DEVS if what == "devices" else NETS) + "\n", ""), "lvs.out")
    assert not r["pass"] and r["kind"] == "no result" and f"no 'Number of {what}' summary in lvs.out" in r["detail"], r


@pytest.mark.parametrize("garbled", ["Number of devices: 63 |", "Number of devices: 6x |Number of devices: 63",
                                     "Number of nets: 35 |Number of devices: 63"])
def test_netgen_unread_count_line_is_no_verdict(garbled):
    """A count line that cannot be read (a column cut, a digit garbled, the two columns of different
    counts) beside the real summary: no verdict, the detail names the line. Fails when parse_netgen
    passes a report with an unread count line (`and not unread` dropped)."""
    text = REAL.replace(DEVS, garbled + "\n" + DEVS)
    r = checks.parse_netgen(text, "lvs.out")
    no = REAL[:REAL.index(DEVS)].count("\n") + 1
    assert not r["pass"] and r["kind"] == "no result" and f"lvs.out:{no}: unread count line" in r["detail"], r


def test_netgen_report_missing_is_no_verdict(tmp_path, monkeypatch):
    """netgen ran and wrote no report, though it printed a match: no verdict, the detail names the
    report. Fails when run_netgen judges netgen's printed output in place of its missing report."""
    (tmp_path / "a.spice").write_text(".subckt t a\n.ends\n")
    monkeypatch.setattr(flow, "run", lambda cmd, cwd, timeout=300, env=None:
                        subprocess.CompletedProcess(cmd, 0, REAL, ""))
    r = flow.run_netgen(tmp_path, "t", tmp_path / "a.spice", tmp_path / "a.spice")
    assert not r["pass"] and r["kind"] == "no result" and f"{tmp_path / 'lvs.out'} missing" in r["detail"], r


# ----------------------------------------------------------------- the shield: one side, or the fill
def _shield_params():
    p = block.load("dco").spec.figures["shield"].params
    return p["fill_min_pct"] / 100, p["side_min_pct"] / 100, p["side_band_pct"] / 100


BOX = (0.0, 0.0, 100.0, 100.0)


def _band_cover(side: str, frac: float, band: float) -> list:
    """The whole box covered but the band along `side` (band x the box's width deep), which carries
    stripes across it (pitch 10 um) covering exactly `frac` of it."""
    w, r = 100 * band, gdstk.rectangle
    rest = {"bottom": r((0, w), (100, 100)), "top": r((0, 0), (100, 100 - w)),
            "left": r((w, 0), (100, 100)), "right": r((0, 0), (100 - w, 100))}[side]
    lo = {"bottom": 0, "top": 100 - w, "left": 0, "right": 100 - w}[side]
    if side in ("bottom", "top"):
        stripes = [r((x, lo), (x + 10 * frac, lo + w)) for x in range(0, 100, 10)]
    else:
        stripes = [r((lo, y), (lo + w, y + 10 * frac)) for y in range(0, 100, 10)]
    return [rest] + stripes


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
@pytest.mark.parametrize("where, k, ok", [("just past", 1 - STEP, False), ("at the limit", 1.0, True),
                                          ("just inside", 1 + STEP, True)])
def test_shield_one_side_past_its_minimum(side, where, k, ok):
    """Each side alone 0.1 % under side_min (the fill and the three other sides pass): the shield
    fails on that side only; at side_min and 0.1 % over it passes. Fails when shield_cover measures
    the left band at the right side ('left': (x1 - w, y0, x1, y1)), or when shield_verdict takes
    side_min as a strict minimum (> in place of >=)."""
    fill_min, side_min, band = _shield_params()
    v = checks.shield_verdict(checks.shield_cover(_band_cover(side, side_min * k, band), BOX, band),
                              fill_min, side_min)
    assert v["sides"][side] == pytest.approx(side_min * k, abs=1e-9)
    assert v["fill"] >= fill_min and all(x >= side_min for s, x in v["sides"].items() if s != side), v
    assert v["pass"] is ok and v["count"] == (0 if ok else 1), v
    assert ok or v["short"] == [f"{side} {side_min * k:.4f} < {side_min:g}"], v


def test_shield_fill_at_its_minimum_passes():
    """Stripes of exactly fill_min over the whole box, every side passing: passes (the cases 0.1 %
    past and inside are in tests/test_gates.py). Fails when shield_verdict takes fill_min as a
    strict minimum (> in place of >=)."""
    fill_min, side_min, band = _shield_params()
    stripes = [gdstk.rectangle((x, 0), (x + 10 * fill_min, 100)) for x in range(0, 100, 10)]
    v = checks.shield_verdict(checks.shield_cover(stripes, BOX, band), fill_min, side_min)
    assert v["fill"] == pytest.approx(fill_min, abs=1e-9) and v["pass"] and v["count"] == 0, v


# ----------------------------------------------------------------- the guard ring: one diffusion of several
def _ring(x0, y0, x1, y1, w=0.3):
    r = gdstk.rectangle
    return [r((x0 - w, y0 - w), (x1 + w, y0)), r((x0 - w, y1), (x1 + w, y1 + w)),
            r((x0 - w, y0), (x0, y1)), r((x1, y0), (x1 + w, y1))]


@pytest.mark.parametrize("k", range(4))
def test_guard_ring_one_diffusion_of_four_outside(k):
    """Four diffusions, each in its own ring but the k-th, which has none: fails with that one
    diffusion (count 1). Fails when enclosed_by_tap skips the last diffusion (diff[:-1])."""
    diff = [gdstk.rectangle((10 * i + 1, 1), (10 * i + 2, 2)) for i in range(4)]
    tap = [p for i in range(4) if i != k for p in _ring(10 * i, 0, 10 * i + 3, 3)]
    r = checks.enclosed_by_tap(tap, diff)
    assert not r["pass"] and r["not_enclosed_count"] == 1 and r["not_enclosed"] == [[10.0 * k + 1, 1.0, 10.0 * k + 2, 2.0]]
    assert checks.enclosed_by_tap(tap + _ring(10 * k, 0, 10 * k + 3, 3), diff)["pass"]


def test_guard_ring_diffusion_below_the_grid_is_not_enclosed():
    """A diffusion 0.04 um wide inside a closed ring holds no centre of the 0.05 um grid (centres at
    1.025 and 1.075 um): it cannot be judged, so it counts as not enclosed (count 1, below_grid 1)
    beside three diffusions that are; the same sliver 0.1 um wide (holding two centres) passes.
    Fails when finetank/layout/checks.py:enclosed_by_tap skips such a diffusion (`continue`, as before)."""
    diff = [gdstk.rectangle((10 * i + 1, 1), (10 * i + 2, 2)) for i in range(3)]
    ring = [p for i in range(4) for p in _ring(10 * i, 0, 10 * i + 3, 3)]
    r = checks.enclosed_by_tap(ring, diff + [gdstk.rectangle((31.03, 1), (31.07, 2))])
    assert not r["pass"] and r["not_enclosed_count"] == 1 and r["below_grid"] == 1, r
    assert r["not_enclosed"] == [[31.03, 1.0, 31.07, 2.0]]
    r = checks.enclosed_by_tap(ring, diff + [gdstk.rectangle((31.0, 1), (31.1, 2))])
    assert r["pass"] and r["not_enclosed_count"] == 0 and r["below_grid"] == 0, r


def _gds(path: Path, tap: list, diff: list, cell: str = "t") -> Path:
    lib, c = gdstk.Library(), gdstk.Cell(cell)
    for polys, name in ((tap, "tap"), (diff, "diff")):
        layer, dt = tech.gds(name)
        for p in polys:
            p.layer, p.datatype = layer, dt
            c.add(p)
    lib.add(c)
    lib.write_gds(str(path))
    return path


def test_guard_ring_check_counts_without_a_default(tmp_path):
    """guard_ring_check's count on a GDS: no tap is every diffusion open (3), no diffusion is 1,
    all enclosed is 0; a missing GDS or cell is an error naming the file. Fails when the count is
    taken from the list of open diffusions (len(r['not_enclosed'])), which is empty without tap."""
    diff = [gdstk.rectangle((10 * i + 1, 1), (10 * i + 2, 2)) for i in range(3)]
    ring = [p for i in range(3) for p in _ring(10 * i, 0, 10 * i + 3, 3)]
    assert checks.guard_ring_check(_gds(tmp_path / "a.gds", [], diff), "t")["count"] == 3
    assert checks.guard_ring_check(_gds(tmp_path / "b.gds", ring, []), "t")["count"] == 1
    r = checks.guard_ring_check(_gds(tmp_path / "c.gds", ring, diff), "t")
    assert r["pass"] and r["count"] == 0
    with pytest.raises(ValueError, match=f"{tmp_path / 'd.gds'} missing"):
        checks.guard_ring_check(tmp_path / "d.gds", "t")
    with pytest.raises(ValueError, match="0 cells named 'u'"):
        checks.guard_ring_check(tmp_path / "c.gds", "u")


# ----------------------------------------------------------------- the tile side (blocks/dco layout_rows)
@pytest.mark.parametrize("k, ok", [(1 + STEP, False), (1.0, True), (1 - STEP, True)])
@pytest.mark.parametrize("order", ["width larger", "height larger"])
def test_tile_side_is_the_larger_side(k, ok, order):
    """Width and height unequal (the larger side at k x the spec's tile_area limit, the other at half
    of it), in both orders: the row measures the larger side, which fails 0.1 % past the limit and
    passes at it and 0.1 % inside. Fails when blocks/dco/block.py:layout_rows takes min() in place
    of max()."""
    blk = block.load("dco")
    lim = blk.spec.figures["tile_area"].limit_max
    big, small = lim * k, lim / 2
    w, h = (big, small) if order == "width larger" else (small, big)
    value, note = blk.hook("layout_rows")(blk, {"width_um": w, "height_um": h})["tile_area"]
    assert value == big and note == f"{w:.1f} x {h:.1f} um"
    assert blk.spec.check("tile_area", value) is ok and check.row(blk.spec, "tile_area", value)["pass"] is ok


# ----------------------------------------------------------------- the flow: stale outputs, tool exits
TPINS = ["VDD", "VSS", "a", "b"]
NETLIST = ".subckt t " + " ".join(TPINS) + "\nXM1 a b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=1\n.ends\n"
STALE = ["t.gds", "t.lef", "t_lvs.spice", "t_pex.spice", "drc_magic.txt", "drc_klayout.lyrdb", "density.lyrdb",
         "lvs.out", "t.mag", "sub.mag", "ext", "rc", "t.png", "t_lvs_nf.spice"]


class _Block:
    """What main_flow needs of a block: a generator that draws four pins (cell 't') and the guard
    ring check on its GDS; no resistance view."""
    name = "t"
    mod = types.SimpleNamespace()
    spec = types.SimpleNamespace(pin_names=lambda: list(TPINS))

    def has(self, hook):
        return hook == "layout_checks"

    def hook(self, hook):
        return {"layout": self._draw, "layout_checks": self._checks}[hook]

    @staticmethod
    def _draw(blk, sizing, out, **kw):
        cv = Canvas()
        for i, n in enumerate(TPINS):
            cv.pin(n, "m1", (i * 2.0, 0.0, i * 2.0 + 1.0, 1.0))
        return flow.Drawn(cv, NETLIST, "t")

    @staticmethod
    def _checks(blk, gds, notes):
        return {"guard_ring": checks.guard_ring_check(gds, "t")}


def _good_outputs(d: Path) -> None:
    """What a clean run writes: a GDS with its diffusion in a ring, the extraction, Magic's DRC report."""
    _gds(d / "t.gds", _ring(0, 0, 3, 3), [gdstk.rectangle((1, 1), (2, 2))])
    for f in ("t_lvs.spice", "t_pex.spice"):
        (d / f).write_text(NETLIST)
    (d / "t.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    (d / "drc_magic.txt").write_text("TOTAL 0\n")


def _previous_run(d: Path) -> None:
    """A clean earlier run's outputs in the folder (and its summary)."""
    d.mkdir(parents=True, exist_ok=True)
    _good_outputs(d)
    shutil.copy(FIX / "drc_klayout_clean.lyrdb.xml", d / "drc_klayout.lyrdb")
    shutil.copy(FIX / "drc_klayout_clean.lyrdb.xml", d / "density.lyrdb")
    shutil.copy(CASES / "lvs_pass.out", d / "lvs.out")
    for f in ("t.mag", "sub.mag", "t.png", "t_lvs_nf.spice"):
        (d / f).write_text("x\n")
    for sub in ("ext", "rc"):
        (d / sub).mkdir()
        (d / sub / "t.x").write_text("x\n")
    (d / "summary.json").write_text('{"drc_magic": 0, "drc_klayout": 0, "lvs_pass": true, "errors": {}}')


def _fake_run(magic_exit=0, magic_writes=True, klayout_exit=0, klayout_writes=True, netgen_writes=True):
    """flow.run without the tools: each one returns its exit code and writes (or not) what a clean
    run writes. The PNG renderer writes nothing."""
    def run(cmd, cwd, timeout=300, env=None):
        cwd, code = Path(cwd), 0
        if cmd[0] == "magic":
            if magic_writes:
                _good_outputs(cwd)
            code = magic_exit
        elif any("render_png" in str(c) for c in cmd):
            pass
        elif cmd[0] == "klayout":
            rep = Path(next(c for c in cmd if str(c).startswith("report=")).split("=", 1)[1])
            if klayout_writes:
                shutil.copy(FIX / "drc_klayout_clean.lyrdb.xml", rep)
            code = klayout_exit
        elif "netgen" in Path(cmd[0]).name:
            if netgen_writes:
                shutil.copy(CASES / "lvs_pass.out", cwd / cmd[-2])
        else:
            raise AssertionError(f"unexpected command {cmd}")
        return subprocess.CompletedProcess(cmd, code, "", "tool said something\n")
    return run


def _flow(tmp_path, monkeypatch, **kw) -> tuple[dict, Path]:
    out = tmp_path / "layout"
    _previous_run(out)
    monkeypatch.setattr(flow, "run", _fake_run(**kw))
    sizing = _write(tmp_path / "sizing.yaml", "{}\n")
    return flow.main_flow(_Block(), sizing, out, log=lambda m: None), out


def test_flow_clean_run_is_clean(tmp_path, monkeypatch):
    """The control: every tool exits 0 and writes a clean output. Fails when clean() requires a
    stage error (`summary['errors']` in place of `not summary['errors']`)."""
    s, out = _flow(tmp_path, monkeypatch)
    assert s["errors"] == {} and s["drc_magic"] == 0 and s["drc_klayout"] == 0 and s["lvs_pass"], s
    assert s["checks"] == {"guard_ring": True} and flow.clean(s)


def test_flow_records_its_commit(tmp_path, monkeypatch):
    """The summary records the commit the run started at (finetank.datasheet.commit, as the result
    files do), and writes it to summary.json, whose rows the spec check reads with it. Fails when
    main_flow's summary leaves out "commit" (KeyError) or records another value."""
    import json
    from finetank import datasheet
    s, out = _flow(tmp_path, monkeypatch)
    assert s["commit"] == datasheet.commit() and json.loads((out / "summary.json").read_text())["commit"] == s["commit"]


def test_flow_reads_no_output_of_an_earlier_run(tmp_path, monkeypatch):
    """A clean earlier run's outputs in the folder; this run's Magic, KLayout and netgen exit 0 and
    write nothing: every stale output is deleted before its stage, the DRC counts are None (the
    missing report named), LVS has no result, the GDS is not judged, and clean() is False. Fails
    when main_flow does not delete the earlier run's outputs (its remove_outputs loop removed)."""
    s, out = _flow(tmp_path, monkeypatch, magic_writes=False, klayout_writes=False, netgen_writes=False)
    assert [f for f in STALE if (out / f).exists()] == []
    assert s["drc_magic"] is None and f"{out / 'drc_magic.txt'} missing" in s["drc_errors"]["magic"], s
    assert s["drc_klayout"] is None and f"{out / 'drc_klayout.lyrdb'} missing" in s["drc_errors"]["klayout"], s
    assert not s["lvs_pass"] and s["lvs_kind"] == "no result", s
    assert s["checks"] == {} and f"{out / 't.gds'} missing" in s["errors"]["gds"], s
    assert not flow.clean(s)


def test_flow_magic_exit_is_an_error(tmp_path, monkeypatch):
    """Magic writes every output of a clean run and exits 1: the exit is the summary's error, no DRC
    count in either tool, no LVS verdict, the GDS not judged, clean() False. Fails when main_flow
    ignores Magic's exit code (magic_err = None)."""
    s, out = _flow(tmp_path, monkeypatch, magic_exit=1)
    assert s["drc_magic"] is None and "magic exit 1" in s["drc_errors"]["magic"], s
    assert "magic" in s["errors"] and s["errors"]["magic"] == f"magic exit 1; see {out / 'magic.log'}", s
    assert s["drc_klayout"] is None and "magic exit 1" in s["drc_errors"]["klayout"], s
    assert not s["lvs_pass"] and s["lvs_kind"] == "no result" and "magic exit 1" in s["lvs_detail"], s
    assert s["checks"] == {} and "magic exit 1" in s["errors"]["gds"], s
    assert not flow.clean(s)


def test_flow_klayout_exit_is_no_count(tmp_path, monkeypatch):
    """KLayout writes a clean report and exits 1: no KLayout count, the error names the report and
    the exit; clean() False. Fails when klayout_drc ignores KLayout's exit code (err = None)."""
    s, out = _flow(tmp_path, monkeypatch, klayout_exit=1)
    assert s["drc_magic"] == 0 and s["drc_klayout"] is None, s
    assert s["drc_errors"]["klayout"].startswith(f"{out / 'drc_klayout.lyrdb'}: not counted, klayout exit 1"), s
    assert not flow.clean(s)
