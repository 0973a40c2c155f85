"""Spiral inductor: formulas vs published data, drawing, read-back, planted faults, SPICE."""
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
    # Greenhouse on the drawn rings vs the Mohan formula: within 10 %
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
    assert ".param" not in text and "pi" not in text.replace("spiral", "")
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
