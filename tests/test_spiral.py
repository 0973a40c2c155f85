"""Spiral inductor: formulas vs published data, drawing, read-back, planted faults, SPICE."""
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import gdstk
import numpy as np
import pytest
import yaml

from finetank import sim
from finetank.devices import spiral
from finetank.kit import kit

FIXTURE = Path(__file__).parent / "fixtures" / "spiral_published.yaml"
F0 = 2.4e9
GEOMS = [spiral.default_geom()] + spiral.candidates()[1:]


def published_rows():
    return yaml.safe_load(FIXTURE.read_text())["rows"]


def rel_err(formula):
    rows = published_rows()
    calc = np.array([formula(r["n"], r["d_out_um"], r["d_in_um"]) * 1e9 for r in rows])
    meas = np.array([r["L_nH"] for r in rows])
    return np.abs(calc - meas) / meas


# ----------------------------------------------------------------- kit
def test_kit_constants_parsed_from_kit():
    k = kit()
    assert k.gds["met5"] == (72, 20) and k.gds["via4"] == (71, 44) and k.gds["met4"] == (71, 20)
    assert k.gds["rm5"] == (72, 13)
    assert k.rules_um["via4_size"] == 0.8 and k.rules_um["via4_space"] == 0.8
    assert k.rules_um["via4_enc_met5"] == 0.31 and k.rules_um["via4_enc_met4"] == 0.19
    assert k.rules_um["met5_width"] == 1.6 and k.rules_um["met5_space"] == 1.6
    assert 0.01 < k.rsh["met5"] < 0.05 and k.height_um["met5"][1] > 1.0
    assert 3.5 < k.eps_r("met5", "met4") < 4.3 and 3.5 < k.eps_r("met5", "met1") < 4.3
    for key in ("ngspice.rm5", "ngspice.rcvia4", "height.met5", "cap.met5-met1", "drc.v4w"):
        assert re.match(r"libs\.tech/.+:\d+$", k.sources[key])


# ----------------------------------------------------------------- formulas vs published
def test_modified_wheeler_matches_published_measurements():
    err = rel_err(spiral.l_modified_wheeler)
    assert len(err) == 50
    assert np.median(err) < 0.03, np.median(err)     # paper: typical 2-3 %
    assert err.max() < 0.10, err.max()


def test_current_sheet_matches_published_measurements():
    err = rel_err(spiral.l_current_sheet)
    assert np.median(err) < 0.03, np.median(err)
    assert err.max() < 0.10, err.max()


@pytest.mark.parametrize("g", GEOMS, ids=lambda g: f"N{g.turns}w{g.width}D{g.outer}")
def test_wheeler_and_current_sheet_agree(g):
    a = spiral.l_modified_wheeler(g.turns, g.outer, g.inner)
    b = spiral.l_current_sheet(g.turns, g.outer, g.inner)
    assert abs(a - b) / a < 0.06


def test_greenhouse_reproduces_a_single_bar_and_parallel_pair():
    # two equal aligned filaments: Neumann formula reduces to Greenhouse's Q form
    s1 = spiral.Seg("h", 0.0, 0.0, 100.0, 1, 1.0)
    s2 = spiral.Seg("h", 20.0, 0.0, 100.0, 1, 1.0)
    l, d = 100e-6, spiral.gmd(20.0, 1.0) * 1e-6
    q = math.log(l / d + math.sqrt(1 + (l / d) ** 2)) - math.sqrt(1 + (d / l) ** 2) + d / l
    assert spiral.mutual_parallel(s1, s2, 1.0) == pytest.approx(2e-7 * l * q, rel=1e-9)


# ----------------------------------------------------------------- model
@pytest.mark.parametrize("g", GEOMS, ids=lambda g: f"N{g.turns}w{g.width}D{g.outer}")
def test_half_split_is_consistent(g):
    m = spiral.model(g, F0)
    assert 2 * m.L_half * (1 + m.k) == pytest.approx(m.L_diff, rel=1e-9)
    assert 0.2 < m.k < 0.9


def test_skin_effect_raises_r_at_2g4():
    m = spiral.model(spiral.default_geom(), F0)
    m_lo = spiral.model(spiral.default_geom(), 1e6)
    assert m.Rs > 1.15 * m.Rdc
    assert m_lo.Rs == pytest.approx(m_lo.Rdc, rel=0.01)
    assert m.skin_depth_um < 3.0


def test_model_figures_are_sane():
    m = spiral.model(spiral.default_geom(), F0)
    assert 2.0e-9 < m.L_diff < 2.6e-9 + 0.05e-9
    assert 0 < m.Cs < m.Cox and m.srf > 3e9
    assert 2 < m.Q < 20 and m.Rp > 50
    assert m.L_eff == pytest.approx(m.L_diff, rel=0.10)


# ----------------------------------------------------------------- drawing
def on_grid(v):
    return abs(v / spiral.GRID - round(v / spiral.GRID)) < 1e-6


def inside(a, b):
    return a[0] >= b[0] - 1e-9 and a[1] >= b[1] - 1e-9 and a[2] <= b[2] + 1e-9 and a[3] <= b[3] + 1e-9


@pytest.mark.parametrize("g", GEOMS, ids=lambda g: f"N{g.turns}w{g.width}D{g.outer}")
def test_polygons_rules(g):
    assert spiral.validate(g) == []
    p, r = spiral.polygons(g), kit().rules_um
    for lay in ("met5", "met4", "via4", "rm5"):
        for rc in p[lay]:
            assert all(on_grid(v) for v in rc)
            assert inside(rc, spiral.footprint(g))
    for rc in p["met5"]:
        assert min(rc[2] - rc[0], rc[3] - rc[1]) >= r["met5_width"]
    e5, e4 = r["via4_enc_met5"], r["via4_enc_met4"]
    for v in p["via4"]:
        assert v[2] - v[0] == pytest.approx(r["via4_size"]) and v[3] - v[1] == pytest.approx(r["via4_size"])
        grown5 = (v[0] - e5, v[1] - e5, v[2] + e5, v[3] + e5)
        grown4 = (v[0] - e4, v[1] - e4, v[2] + e4, v[3] + e4)
        assert any(inside(grown5, m) for m in p["met5"])
        assert any(inside(grown4, m) for m in p["met4"])
    assert len(p["rm5"]) == 2 and all(any(inside(x, m) for m in p["met5"]) for x in p["rm5"])
    assert set(p["ports"]) == {"P1", "P2", "CT"}


def components(g, cut_rm5):
    """Connected components (met5 minus rm5 if cut, met4, via4) -> label of each port."""
    p = spiral.polygons(g)
    m5 = [gdstk.rectangle(r[:2], r[2:]) for r in p["met5"]]
    m5 = gdstk.boolean(m5, [], "or")
    if cut_rm5:
        m5 = gdstk.boolean(m5, [gdstk.rectangle(r[:2], r[2:]) for r in p["rm5"]], "not")
    m4 = gdstk.boolean([gdstk.rectangle(r[:2], r[2:]) for r in p["met4"]], [], "or")
    nodes = [("5", q) for q in m5] + [("4", q) for q in m4]
    parent = list(range(len(nodes)))

    def find(i):
        while parent[i] != i:
            i = parent[i]
        return i
    for v in p["via4"]:
        c = ((v[0] + v[2]) / 2, (v[1] + v[3]) / 2)
        hits = [i for i, (_, q) in enumerate(nodes) if q.contain(c)]
        for h in hits[1:]:
            parent[find(h)] = find(hits[0])
    label = {}
    for name, (_, r) in p["ports"].items():
        c = ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2)
        label[name] = find(next(i for i, (l, q) in enumerate(nodes) if l == "5" and q.contain(c)))
    return label


@pytest.mark.parametrize("g", GEOMS, ids=lambda g: f"N{g.turns}w{g.width}D{g.outer}")
def test_spiral_is_one_conductor_and_rm5_splits_it_into_three_nets(g):
    whole = components(g, cut_rm5=False)
    assert len(set(whole.values())) == 1            # P1 -> CT -> P2 is one metal path
    cut = components(g, cut_rm5=True)
    assert len(set(cut.values())) == 3              # rm5 separates P1 | CT | P2


# ----------------------------------------------------------------- read-back
@pytest.mark.parametrize("g", GEOMS, ids=lambda g: f"N{g.turns}w{g.width}D{g.outer}")
def test_readback_recovers_geometry_and_agrees_with_model(g, tmp_path):
    gds = spiral.write_gds(g, tmp_path / "s.gds")
    rb = spiral.readback(gds)
    assert (rb["turns"], rb["width"], rb["spacing"], rb["outer"]) == (g.turns, g.width, g.spacing, g.outer)
    m = spiral.model(g, F0)
    res = spiral.compare(rb, m, geom=g)
    assert res["pass"], spiral.format_table(res)
    # Greenhouse on the drawn rings vs the modified-Wheeler formula: within 10 %
    assert abs(rb["L"] - m.L_wheeler) / m.L_wheeler < 0.10


def test_planted_fault_one_more_turn_fails(tmp_path):
    g = spiral.default_geom()
    bad = replace(g, turns=g.turns + 1)
    rb = spiral.readback(spiral.write_gds(bad, tmp_path / "bad.gds"))
    m = spiral.model(g, F0)
    assert not spiral.compare(rb, m)["pass"]              # L alone catches it
    assert not spiral.compare(rb, m, geom=g)["pass"]


def test_planted_fault_width_change_fails(tmp_path):
    g = spiral.default_geom()
    bad = replace(g, width=g.width - 2.0)
    rb = spiral.readback(spiral.write_gds(bad, tmp_path / "bad.gds"))
    res = spiral.compare(rb, spiral.model(g, F0))
    assert not res["pass"]
    assert not next(r for r in res["rows"] if r["name"] == "Rdc_ohm")["ok"]


def test_cli_exit_codes(tmp_path, capsys):
    g = spiral.default_geom()
    gy = tmp_path / "g.yaml"
    gy.write_text(yaml.safe_dump({"spiral": {"turns": g.turns, "width": g.width,
                                             "spacing": g.spacing, "outer": g.outer}}))
    good = spiral.write_gds(g, tmp_path / "good.gds")
    bad = spiral.write_gds(replace(g, turns=4), tmp_path / "bad.gds")
    assert spiral.main(["readback", str(good), "--geom-yaml", str(gy), "--f0", "2.4e9"]) == 0
    assert spiral.main(["readback", str(bad), "--geom-yaml", str(gy), "--f0", "2.4e9"]) == 1
    assert "RESULT: FAIL" in capsys.readouterr().out


# ----------------------------------------------------------------- SPICE
def test_render_subckt():
    text = spiral.render_subckt(spiral.default_geom(), F0)
    assert re.search(r"^\.subckt spiral_lumped P1 P2 CT SUB$", text, re.M)
    assert re.search(r"^K12 L1 L2 0\.\d+$", text, re.M)
    assert re.search(r"^\.ends spiral_lumped$", text, re.M)
    cards = "\n".join(ln for ln in text.splitlines() if not ln.startswith("*"))   # comments may cite papers
    assert ".param" not in cards and "pi" not in cards.replace("spiral", "")
    body = [ln for ln in text.splitlines() if ln and ln[0] in "LRC"]
    for ln in body:
        name, n1, n2, val, *tc = ln.split()
        assert all(t.startswith("tc") for t in tc) and (bool(tc) == (name in ("R1", "R2"))), ln
        assert re.fullmatch(r"-?\d+(\.\d+)?(f|p|n|u|m|k|meg|g)?", val), ln
    assert {ln.split()[0] for ln in body} >= {"L1", "L2", "R1", "R2", "Cs", "Cox_P1", "Rsi_CT"}


def ngspice_z(tmp_path, g, ct_ac_ground):
    (tmp_path / "sp.sub").write_text(spiral.render_subckt(g, F0))
    ct = "Vct ct 0 dc 0\n" if ct_ac_ground else "R3 ct 0 1g\n"
    deck = ("* spiral Z\n.include sp.sub\nX1 p1 p2 ct 0 spiral_lumped\nI1 p2 p1 dc 0 ac 1\n"
            "R1 p1 0 1g\nR2 p2 0 1g\n" + ct +
            ".control\nset filetype=binary\nac dec 200 1e8 1e11\nlet z = v(p1)-v(p2)\n"
            "write z.raw z\n.endc\n.end\n")
    sim.run_deck(deck, tmp_path, "t", timeout=120)
    d = sim.read_raw(tmp_path / "z.raw", ["z"])
    return d[:, 0].real, d[:, 1]


@pytest.mark.ngspice
@pytest.mark.parametrize("ct_ac_ground", [False, True])
def test_ngspice_impedance(tmp_path, ct_ac_ground):
    g = spiral.default_geom()
    m = spiral.model(g, F0)
    f, z = ngspice_z(tmp_path, g, ct_ac_ground)
    cross = f[1:][(z.imag[:-1] > 0) & (z.imag[1:] <= 0)]
    assert len(cross) and cross[0] > 3e9 * 2, cross           # SRF well above 3 GHz
    i = np.argmin(abs(f - F0))
    l_eff = z.imag[i] / (2 * np.pi * f[i])
    assert l_eff == pytest.approx(m.L_diff, rel=0.10)
    if not ct_ac_ground:                                      # same network as the python model
        assert z[i] == pytest.approx(spiral.z_diff(m, f[i]), rel=1e-3)


# ----------------------------------------------------------------- inductor corner (issue 13)
def test_l_uncertainty_from_measured_spirals(tmp_path):
    u90 = spiral.l_uncertainty(90)
    errs = np.abs(spiral.l_errors())
    assert len(errs) == 50
    # the 90th percentile of |error|: 45 of the 50 spirals lie within it
    assert np.sum(errs <= u90 + 1e-12) >= 45 and 0.02 < u90 < 0.04, u90
    assert spiral.l_uncertainty(50) < u90 < spiral.l_uncertainty(99)
    # a data set the estimator misses by 10 % everywhere gives u = 10 %
    rows = published_rows()
    for r in rows:
        r["L_nH"] = spiral.l_modified_wheeler(r["n"], r["d_out_um"], r["d_in_um"]) * 1e9 / 1.1
    f = tmp_path / "off.yaml"
    f.write_text(yaml.safe_dump({"rows": rows}))
    assert spiral.l_uncertainty(90, path=f) == pytest.approx(0.1)
    with pytest.raises(FileNotFoundError):
        spiral.l_uncertainty(90, path=tmp_path / "missing.yaml")


# ----------------------------------------------------------------- read-back gates (issue 32)
from finetank.devices import readback as rbmod   # noqa: E402

INSIDE, PAST = 0.98, 1.02        # fractions of a tolerance: just inside, just past
GEOM_Q = ("turns", "width", "spacing", "outer")


def exact_rb(g, m) -> dict:
    """A read-back dict that matches the model and the geometry exactly."""
    return dict(L=m.L_diff, Rdc=m.Rdc, turns=g.turns, width=g.width, spacing=g.spacing, outer=g.outer,
                turns_consistent=True)


def off(rb, g, m, name, frac, sign) -> dict:
    """rb with quantity `name` moved by sign x frac of its tolerance (L, Rdc relative; geometry in um)."""
    rb = dict(rb)
    if name == "L":
        rb["L"] = m.L_diff * (1 + sign * frac * rbmod.TOL_L)
    elif name == "Rdc":
        rb["Rdc"] = m.Rdc * (1 + sign * frac * rbmod.TOL_R)
    else:
        rb[name] = getattr(g, name) + sign * frac * spiral.GEOM_TOL
    return rb


def judged(rb, g, m):
    """(pass, names of the rows that failed) with the flow's tolerances (readback.TOL_L / TOL_R)."""
    res = spiral.compare(rb, m, tol_L=rbmod.TOL_L, tol_R=rbmod.TOL_R, geom=g)
    return res["pass"], [r["name"] for r in res["rows"] if not r["ok"]]


ROW = {"L": "L_nH", "Rdc": "Rdc_ohm", "turns": "turns", "width": "width", "spacing": "spacing", "outer": "outer"}


@pytest.mark.parametrize("name", list(ROW))
@pytest.mark.parametrize("sign", [1, -1])
def test_readback_gate_just_past_fails_just_inside_passes(name, sign):
    """L and Rdc at 0.98 of TOL_L / TOL_R (10 %) pass and at 1.02 fail; turns, width, spacing and
    outer at 0.98 GEOM_TOL (0.01 um) pass and at 1.02 fail; each sign. Fails when compare's tol_L or
    tol_R is taken 1.03 x (or 0.97 x), when GEOM_TOL in geom_ok is 1.03 x (or 0.97 x), or when
    rel_ok / geom_ok drop abs() (the negative side passes)."""
    g = spiral.default_geom()
    m = spiral.model(g, F0)
    rb = exact_rb(g, m)
    assert judged(off(rb, g, m, name, INSIDE, sign), g, m) == (True, [])
    assert judged(off(rb, g, m, name, PAST, sign), g, m) == (False, [ROW[name]])


@pytest.mark.parametrize("name", list(ROW) + ["turns_consistent"])
@pytest.mark.parametrize("sign", [1, -1])
def test_readback_one_quantity_past_among_passing_fails(name, sign):
    """Every quantity just inside its tolerance on alternating sides, one just past (or the rings'
    turn counts inconsistent): the read-back fails on that row alone. Fails when compare's
    all(r["ok"]) is replaced by any(), or reads only its first rows."""
    g = spiral.default_geom()
    m = spiral.model(g, F0)
    rb = exact_rb(g, m)
    for i, q in enumerate(ROW):
        rb = off(rb, g, m, q, INSIDE, (-1) ** i)
    assert judged(rb, g, m) == (True, [])
    if name == "turns_consistent":
        rb["turns_consistent"] = False
    else:
        rb = off(rb, g, m, name, PAST, sign)
    assert judged(rb, g, m) == (False, [ROW.get(name, name)])


@pytest.mark.parametrize("key, value, row", [
    ("L", float("nan"), "L_nH"), ("L", None, "L_nH"), ("L", float("inf"), "L_nH"), ("Rdc", float("nan"), "Rdc_ohm"),
    ("spacing", None, "spacing"), ("width", float("nan"), "width"), ("turns", "3", "turns"),
    ("turns_consistent", "True", "turns_consistent"), ("turns_consistent", 1, "turns_consistent"),
    ("turns_consistent", None, "turns_consistent")])
def test_garbled_readback_value_fails_its_row(key, value, row):
    """A NaN, infinite, None or string value in the read-back dict, the rest exact: that row
    fails, never passes by default. Fails when rel_ok / geom_ok lose their _num() guard (None or a
    string: a TypeError; NaN with `not abs(a - b) > tol`: a pass) or turns_consistent is read as
    bool(x) or `is not False`."""
    g = spiral.default_geom()
    m = spiral.model(g, F0)
    rb = dict(exact_rb(g, m), **{key: value})
    assert judged(rb, g, m) == (False, [row])


def test_model_nan_fails_its_row():
    """A NaN in the model side (L_diff) fails the L row. Fails when rel_ok's _num(b) guard is removed
    and the comparison written `not abs(a - b) > tol * abs(b)`."""
    g = spiral.default_geom()
    m = spiral.model(g, F0)
    rb = exact_rb(g, m)
    assert judged(rb, g, replace(m, L_diff=float("nan"))) == (False, ["L_nH"])


@pytest.mark.parametrize("key", spiral.RB_KEYS)
def test_truncated_readback_dict_is_an_error(key):
    """A read-back dict without one of its keys: a KeyError naming it. Fails when compare's RB_KEYS
    check is removed (a bare KeyError without the read-back's keys, or, for the geometry and
    turns_consistent, a pass through a default)."""
    g = spiral.default_geom()
    m = spiral.model(g, F0)
    rb = exact_rb(g, m)
    del rb[key]
    with pytest.raises(KeyError, match=rf"spiral read-back: no {key} \(it holds"):
        spiral.compare(rb, m, geom=g)


def without(gds, tmp_path, layer, keep=None):
    """A copy of gds with every polygon of `layer` (kit name) removed, or (keep) all but `keep` of them."""
    lib = gdstk.read_gds(str(gds))
    cell = lib.cells[0]
    ld = kit().gds[layer]
    polys = [p for p in cell.polygons if (p.layer, p.datatype) == ld]
    cell.filter([ld], True)
    if keep is not None:
        cell.add(*polys[:keep])
    out = tmp_path / f"no_{layer}.gds"
    lib.write_gds(str(out))
    return out


@pytest.mark.parametrize("layer, msg", [("via4", "holds no via4"), ("met4", "no met4 polygon"),
                                        ("met5", "no met5 polygon")])
def test_readback_of_a_gds_without_a_layer_is_an_error(tmp_path, layer, msg):
    """The spiral's GDS with its via4, met4 or met5 removed: a ReadbackError naming the file and
    the layer. Without the check the via4-less and met4-less spirals read back inside both
    tolerances (Rdc -2.2 % and -9.5 %, L -2.6 %) and passed. Fails when
    finetank/devices/spiral.py:check_layers is not called in readback (via4, met4), or its `if not
    m5` check is removed (met5: a ValueError from numpy naming no file)."""
    g = spiral.default_geom()
    gds = without(spiral.write_gds(g, tmp_path / "s.gds"), tmp_path, layer)
    with pytest.raises(spiral.ReadbackError, match=rf"no_{layer}\.gds cell spiral.*{msg}"):
        spiral.readback(gds)


def test_readback_with_one_underpass_without_vias_is_an_error(tmp_path):
    """The vias of one of the two underpasses removed (the first half of the via4 cuts kept): the
    other underpass's met4 holds no via4, a ReadbackError. Fails when check_layers only checks
    that some via4 exists (`if not vias`) instead of one in each met4 piece."""
    g = spiral.default_geom()
    n = len(spiral.polygons(g)["via4"])
    gds = without(spiral.write_gds(g, tmp_path / "s.gds"), tmp_path, "via4", keep=n // 2)
    with pytest.raises(spiral.ReadbackError, match="holds no via4"):
        spiral.readback(gds)


def test_readback_of_a_missing_cell_is_an_error(tmp_path):
    """Fails when readback's cell check is removed (a StopIteration / IndexError naming no file)."""
    gds = spiral.write_gds(spiral.default_geom(), tmp_path / "s.gds")
    with pytest.raises(spiral.ReadbackError, match=r"s\.gds: no cell 'dco'"):
        spiral.readback(gds, cell="dco")


# ----------------------------------------------------------------- read-back connectivity (issue 32)
def _box(p) -> tuple:
    (x0, y0), (x1, y1) = p.bounding_box()
    return tuple(round(v, 3) for v in (x0, y0, x1, y1))


def at(rects, dx=0.0, dy=0.0) -> str:
    """The bounding box of `rects` (moved by dx, dy) as the read-back's errors name a piece."""
    x0, y0 = min(r[0] for r in rects) + dx, min(r[1] for r in rects) + dy
    x1, y1 = max(r[2] for r in rects) + dx, max(r[3] for r in rects) + dy
    return f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"


def redrawn(g, path, drop=None, add=None) -> Path:
    """The spiral of `g` as write_gds draws it, without the rectangles of `drop` and with those of
    `add` (each: kit layer name -> rectangles (x0, y0, x1, y1) um)."""
    lib = gdstk.read_gds(str(spiral.write_gds(g, path)))
    cell, k = lib.cells[0], kit()
    for lay, rects in (drop or {}).items():
        gone = {tuple(round(v, 3) for v in r) for r in rects}
        hit = [p for p in cell.polygons if (p.layer, p.datatype) == k.gds[lay] and _box(p) in gone]
        assert len(hit) == len(gone), f"{lay}: {len(gone)} rectangles to drop, {len(hit)} drawn"
        cell.remove(*hit)
    for lay, rects in (add or {}).items():
        ly, dt = k.gds[lay]
        cell.add(*[gdstk.rectangle(r[:2], r[2:], layer=ly, datatype=dt) for r in rects])
    lib.write_gds(str(path))
    return Path(path)


def ends(g, i) -> tuple[list, list]:
    """The via4 cuts of underpass i as the generator draws them: (the landing on ring i, right of
    the centre line; the landing on ring i + 1, left of it)."""
    cuts, cx = spiral._crossover(g, i)["via4"], g.outer / 2
    return [c for c in cuts if c[0] > cx], [c for c in cuts if c[2] < cx]


G4 = spiral.candidates()[-1]          # four turns: three underpasses


@pytest.mark.parametrize("g, i", [(g, i) for g in (spiral.default_geom(), G4) for i in range(g.turns - 1)],
                         ids=lambda v: f"N{v.turns}" if isinstance(v, spiral.SpiralGeom) else f"u{v}")
@pytest.mark.parametrize("end", [0, 1])
def test_underpass_with_vias_at_one_end_only_fails_naming_it(tmp_path, g, i, end):
    """One underpass of the gdstk-drawn spiral (of 2 or 3) with the via4 of one end removed, the
    rest intact: a ReadbackError naming that met4 piece. With the first round's rule it read back
    inside both tolerances and passed (Rdc -1.29 % with 3 turns, -1.83 % with 4). Fails when
    finetank/devices/spiral.py:check_layers takes every met4 piece holding via4 for an underpass
    (the first round's rule, classify_met4 and check_joined not called: no error), or when
    classify_met4 takes a piece landing on one met5 piece for an underpass (`len(land) == 2` ->
    `len(land) in (1, 2)`: a ValueError in check_joined naming no piece)."""
    gds = redrawn(g, tmp_path / "s.gds", drop={"via4": ends(g, i)[end]})
    with pytest.raises(spiral.ReadbackError, match=re.escape(
            f"s.gds cell spiral: the met4 piece at {at(spiral._crossover(g, i)['met4'])} joins one met5 piece only")):
        spiral.readback(gds)


@pytest.mark.parametrize("i", [0, 1])
def test_underpass_missing_whole_is_an_open_spiral(tmp_path, i):
    """One underpass's met4 removed (its via4 left on the met5): no met4 piece is at fault, but the
    met5 pieces are not joined into one path: a ReadbackError (an open spiral). Fails when
    readback's check_layers no longer calls check_joined (the read-back then passes: L -2.6 %,
    Rdc -5.5 %)."""
    g = spiral.default_geom()
    gds = redrawn(g, tmp_path / "s.gds", drop={"met4": spiral._crossover(g, i)["met4"]})
    with pytest.raises(spiral.ReadbackError, match=r"s\.gds cell spiral: the met5 piece at .* is not joined .*open spiral"):
        spiral.readback(gds)


def test_strap_across_the_ports_is_a_loop(tmp_path):
    """A met4 strap with via4 on both port leads (P1's and P2's met5, already joined through the
    turns): a loop of met5 pieces, turns shorted, a ReadbackError. Fails when check_joined's
    `if a == b` test is removed."""
    g = spiral.default_geom()
    cx, gp, w = g.outer / 2, g.lead_gap, g.width
    lo, hi = g.lead_len, g.lead_len + w
    p1, p2 = (cx - gp / 2 - w, lo, cx - gp / 2, hi), (cx + gp / 2, lo, cx + gp / 2 + w, hi)
    gds = redrawn(g, tmp_path / "s.gds", add={"met4": [(p1[0], lo, p2[2], hi)],
                                              "via4": spiral._via_array(p1) + spiral._via_array(p2)})
    with pytest.raises(spiral.ReadbackError, match=r"joins two met5 pieces already joined \(a loop"):
        spiral.readback(gds)


def test_met4_joining_three_met5_pieces_is_an_error(tmp_path):
    """A met4 bar across the spiral with via4 on ring 0's left and right sides and ring 1's left
    side (three met5 pieces): a ReadbackError naming the bar. Fails when classify_met4 takes more
    than two met5 pieces for an underpass (`len(land) == 2` -> `len(land) >= 2`)."""
    g = spiral.default_geom()
    y0, y1, w, p = 100.0, 110.0, g.width, g.pitch
    bar = (0.0, y0, g.outer, y1)
    cuts = [c for x in (0.0, p, g.outer - w) for c in spiral._via_array((x, y0, x + w, y1))]
    gds = redrawn(g, tmp_path / "s.gds", add={"met4": [bar], "via4": cuts})
    with pytest.raises(spiral.ReadbackError, match=re.escape(f"the met4 piece at {at([bar])} joins 3 met5 pieces")):
        spiral.readback(gds)


def test_met4_with_via4_under_no_met5_is_an_error(tmp_path):
    """A met4 square in the hollow with via4 and no met5 above them: joined to nothing, a
    ReadbackError naming it. Fails when classify_met4's `elif not land` branch is removed (the
    piece is then named as joining 0 met5 pieces, not as via4 on no met5)."""
    g = spiral.default_geom()
    sq = (60.0, 100.0, 70.0, 110.0)
    gds = redrawn(g, tmp_path / "s.gds", add={"met4": [sq], "via4": spiral._via_array(sq)})
    with pytest.raises(spiral.ReadbackError, match=re.escape(f"the met4 piece at {at([sq])} has via4 on no met5")):
        spiral.readback(gds)


WINDOW = (-5.0, -5.0, 195.0, 205.0)      # around the default spiral's footprint (0, 0, 190, 200)
STEP = 0.005                             # one drawing grid step


def ct_lead(g, side: str, short: float) -> list:
    """A met4 lead from the centre tap to the window's `side`, ending `short` um inside it (0: it
    reaches the side and is cropped there; the lead is drawn 1 um past it)."""
    _, port = polygons_ct(g)
    x0, y0, x1, y1 = port
    reach = {"left": WINDOW[0] + short - (0 if short else 1), "right": WINDOW[2] - short + (0 if short else 1),
             "bottom": WINDOW[1] + short - (0 if short else 1), "top": WINDOW[3] - short + (0 if short else 1)}[side]
    if side == "left":
        return [(reach, y0, x1, y1)]
    if side == "right":
        return [(x0, y0, reach, y1)]
    xv = x1 + 20.0                        # clear of the crossovers at the centre line
    leg = (xv, y0, xv + g.width, reach) if side == "top" else (xv, reach, xv + g.width, y1)
    return [(x0, y0, xv + g.width, y1), leg]


def polygons_ct(g):
    return spiral.polygons(g)["ports"]["CT"]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_lead_out_of_the_window_is_no_underpass(tmp_path, side):
    """A met4 lead from the centre tap (via4 on the CT stub) that reaches the window's side, on each
    side: a lead, not an underpass; the read-back passes with the same Rdc, underpasses and via4 as
    without it (the lead is no part of the P1-P2 path). Fails when reaches_edge drops the term of
    that side, when readback counts the leads among the underpasses in _readback_numbers (Rdc,
    n_xover and n_via4 grow), or when classify_met4 has no lead rule (`len(land) == 1 and
    reaches_edge(...)` removed: the lead is an open underpass)."""
    g = spiral.default_geom()
    plain = spiral.readback(spiral.write_gds(g, tmp_path / "plain.gds"), window=WINDOW)
    gds = redrawn(g, tmp_path / "s.gds", add={"met4": ct_lead(g, side, 0.0), "via4": spiral._via_array(polygons_ct(g)[1])})
    rb = spiral.readback(gds, window=WINDOW)
    assert (rb["n_lead"], plain["n_lead"]) == (1, 0)
    for key in ("Rdc", "n_xover", "n_via4", "L"):
        assert rb[key] == plain[key], key
    assert spiral.compare(rb, spiral.model(g, F0), geom=g)["pass"]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_lead_one_step_short_of_the_window_is_an_open_underpass(tmp_path, side):
    """The same lead ending one grid step (0.005 um) inside the window's side: its other end is in
    view and joins nothing, a ReadbackError naming it. Fails when reaches_edge's margin EDGE is
    5 x wider (0.005 um), reaches_edge returns True, or check_layers takes every met4 piece
    holding via4 for an underpass (the first round's rule)."""
    g = spiral.default_geom()
    lead = ct_lead(g, side, STEP)
    gds = redrawn(g, tmp_path / "s.gds", add={"met4": lead, "via4": spiral._via_array(polygons_ct(g)[1])})
    with pytest.raises(spiral.ReadbackError, match=re.escape(f"the met4 piece at {at(lead)} joins one met5 piece only")):
        spiral.readback(gds, window=WINDOW)


def test_via_resistance_takes_each_landing_in_parallel(tmp_path):
    """Half the cuts of one landing removed (the underpass still joined): the read-back's Rdc grows
    by r_via4 (1/18 - 1/36), each landing's cuts in parallel and the landings in series. Fails when
    _readback_numbers spreads all cuts evenly over 2 x n_xover landings ((2 n)^2 r_via4 / n_via,
    the first round's formula: 0.0045 ohm less)."""
    g = spiral.default_geom()
    land = ends(g, 0)[0]
    assert len(land) == 36
    full = spiral.readback(spiral.write_gds(g, tmp_path / "full.gds"))
    rb = spiral.readback(redrawn(g, tmp_path / "s.gds", drop={"via4": land[:18]}))
    r = kit().r_via4
    assert rb["n_via4"] == full["n_via4"] - 18
    assert rb["Rdc"] == pytest.approx(full["Rdc"] + r / 18 - r / 36, rel=1e-12)


# ---------------------------------------------------------------- the last CI run's tile (tool tier)
TILE = Path(__file__).resolve().parents[1] / "build" / "dco" / "layout"


@pytest.fixture(scope="module")
def tile():
    """The tile the layout stage wrote (read, never written; the flow ran before the tool tests):
    the spiral's geometry and model frequency from the committed sizing, and the offset of the
    generator's origin in the tile (the notes' spiral box is ring 0, lead_len above the origin)."""
    for f in ("dco.gds", "notes.json"):
        if not (TILE / f).exists():
            pytest.fail(f"{TILE / f} missing: run `make layout BLOCK=dco` (CI runs the flow before the tool tests)")
    from blocks.dco import netlist
    from finetank import block
    s = block.load("dco").sizing()
    g = netlist.spiral_geom(s)
    box = json.loads((TILE / "notes.json").read_text())["spiral"]
    return g, netlist.f_model(s), (box[0], box[1] - g.lead_len)


def tile_without(tmp_path, rects, dx, dy) -> tuple[Path, int]:
    """A copy of the tile (GDS and notes) without the via4 cuts of its top cell whose centres lie
    in the box of the generator's `rects` moved by (dx, dy); (the copy's folder, the cuts removed)."""
    x0, y0 = min(c[0] for c in rects) + dx, min(c[1] for c in rects) + dy
    x1, y1 = max(c[2] for c in rects) + dx, max(c[3] for c in rects) + dy
    lib = gdstk.read_gds(str(TILE / "dco.gds"))
    top = next(c for c in lib.cells if c.name == "dco")
    hit = [p for p in top.polygons if (p.layer, p.datatype) == kit().gds["via4"]
           and x0 <= (_box(p)[0] + _box(p)[2]) / 2 <= x1 and y0 <= (_box(p)[1] + _box(p)[3]) / 2 <= y1]
    top.remove(*hit)
    lib.write_gds(str(tmp_path / "dco.gds"))
    (tmp_path / "notes.json").write_text((TILE / "notes.json").read_text())
    return tmp_path, len(hit)


@pytest.mark.magic
def test_tile_reads_back_four_underpasses_and_one_lead(tile):
    """The tile's spiral (5 turns) passes: 4 underpasses joining its 5 met5 pieces, and one met4
    lead, the centre tap's, from the CT stub to the window's right side (read as a fifth met4
    piece before, counted in Rdc). Fails when classify_met4 has no lead rule (the CT lead is an
    open underpass) or check_layers takes every met4 piece for an underpass (n_xover 5, n_lead 0)."""
    g, f, _ = tile
    r = rbmod.run(TILE, "dco", g, f)
    assert r["pass"], r["table"]
    assert (r["readback"]["n_xover"], r["readback"]["n_lead"]) == (g.turns - 1, 1) == (4, 1)


@pytest.mark.magic
@pytest.mark.parametrize("end", [0, 1])
@pytest.mark.parametrize("i", [0, 1, 2, 3])
def test_tile_with_one_end_of_an_underpass_without_vias_fails_naming_it(tile, tmp_path, i, end):
    """A copy of the tile with the via4 of one end of underpass i removed (each of the 4 in turn,
    each end): a ReadbackError naming that met4 piece (with the first round's rule each copy read
    back PASS, Rdc +0.78 %, L -2.93 %). Fails when check_layers takes every met4 piece holding via4
    for an underpass (the first round's rule), or classify_met4 a piece landing on one met5 piece
    (`len(land) == 2` -> `len(land) in (1, 2)`: a ValueError in check_joined)."""
    g, f, (dx, dy) = tile
    cuts = ends(g, i)[end]
    lay, n = tile_without(tmp_path, cuts, dx, dy)
    assert n == len(cuts) == 25, f"{len(cuts)} cuts drawn by the generator, {n} in the tile"
    with pytest.raises(spiral.ReadbackError, match=re.escape(
            f"the met4 piece at {at(spiral._crossover(g, i)['met4'], dx, dy)} joins one met5 piece only")):
        rbmod.run(lay, "dco", g, f)


@pytest.mark.magic
def test_tile_with_its_ct_lead_without_vias_fails_naming_it(tile, tmp_path):
    """The tile's centre-tap lead with its via4 removed: a ReadbackError naming the piece (from the
    CT stub to the window's side) as holding no via4. Fails when classify_met4's `holds no via4`
    test is removed (the piece is then named as via4 on no met5)."""
    g, f, (dx, dy) = tile
    port = polygons_ct(g)[1]
    lay, n = tile_without(tmp_path, [port], dx, dy)       # the layout's own cuts (16) on the CT stub
    assert n > 0
    with pytest.raises(spiral.ReadbackError, match=re.escape(f"the met4 piece at ({port[0] + dx:.3f}, {port[1] + dy:.3f})-")
                       + r".* holds no via4"):
        rbmod.run(lay, "dco", g, f)


# ----------------------------------------------------------------- kit capacitances (issue 32)
@pytest.mark.parametrize("pair, kw", [(("met1", "sub"), {}), (("met5", "met1"), {}), (("met5", "met4"), {}),
                                      (("met5", "sub"), dict(shield_layer=None, gsub=1e-9, csub=1e-18))])
def test_model_without_a_kit_capacitance_is_an_error(monkeypatch, pair, kw):
    """The kit without one of the area capacitances the model reads: a KeyError naming the layer
    pair (a missing pair is no zero capacitance). Fails when shield_branch reads the shield's
    capacitance with `cap_area.get((layer, 'sub'), 0.0)` (the met1-sub case: Csi 0, no error) or
    model reads the others without kit_cap (a KeyError naming no pair)."""
    k = kit()
    caps = {p: c for p, c in k.cap_area.items() if p != pair}
    monkeypatch.setattr(spiral, "kit", lambda: replace(k, cap_area=caps))
    with pytest.raises(KeyError, match=re.escape(f"no area capacitance for the layer pair ({pair[0]}, {pair[1]})")):
        spiral.model(spiral.default_geom(), F0, **kw)


def test_shield_on_a_layer_without_a_substrate_capacitance_is_an_error():
    """A shield on li (its sheet resistance known, its capacitance to the substrate not read from
    the kit): a KeyError naming (li, sub), never a shield branch of 0 F. Fails when shield_branch
    reads `cap_area.get((layer, 'sub'), 0.0)`."""
    with pytest.raises(KeyError, match=re.escape("(li, sub)")):
        spiral.model(spiral.default_geom(), F0, shield_layer="li")
