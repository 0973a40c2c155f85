"""finetank.pex: extracted netlist -> simulation netlists."""
from pathlib import Path

import pytest

from blocks.dco import pex as dpex
from finetank import ideal, pex, sim

CASES = Path(__file__).parent / "cases" / "pex"
ROOT = Path(__file__).resolve().parents[1]
SPIRAL = ".subckt spiral_lumped P1 P2 CT SUB\nL1 P1 P2 1n\n.ends spiral_lumped"


def _flat():
    return pex.flatten((CASES / "mini_pex.spice").read_text(), "dco")


def test_flatten_maps_wrapper_ports():
    f = _flat()
    d = {n: nodes for n, nodes, *_ in f["devices"]}
    # wrapper ports (g, s, d, b) -> model order d g s b
    assert d["XMP_1"] == ["outp", "outn", "a_tail#", "VSS"]
    assert d["XMP_2"] == ["outn", "outp", "a_tail#", "VSS"]
    assert len(f["caps"]) == 4 + 4          # 4 top level (one **FLOATING) + 1 per wrapper
    assert ("C3", "a_fl#", "VSS", "0.1f") in f["caps"]


def test_render_pins_spiral_and_pair():
    f = _flat()
    full = dpex.render(f, SPIRAL, spiral_halves=2)
    sub = [l for l in full.splitlines() if l.startswith(".subckt dco")][0]
    assert sub.split()[2:] == dpex.PINS
    assert "res_generic_m5" not in full and "XL outp outn VDD VSS spiral_lumped" in full
    assert "XMP_1 " in full and "XMF_0 " in full
    nopair = dpex.render(f, SPIRAL, drop_pair=True, spiral_halves=2)
    assert "XMP_1 " not in nopair and "XMP_2 " not in nopair
    assert "XMF_0 " in nopair and "XMD " in nopair
    nosp = dpex.render(f, None, spiral_halves=2)
    assert "spiral_lumped" not in nosp and "res_generic_m5" not in nosp


def test_render_checks_spiral_halves():
    with pytest.raises(ValueError, match="res_generic_m5"):
        dpex.render(_flat(), SPIRAL)            # the resistance view must hold no spiral halves


def _rc():
    return pex.flatten((CASES / "mini_rc.spice").read_text(), top="dco_rc")


def test_rc_pair_on_network_nodes():
    f = _rc()
    assert [dpex.is_pair(d) for d in f["devices"]] == [True, True, False]
    assert "X0 " not in dpex.render(f, SPIRAL, drop_pair=True)
    assert "R0 outp outp.n0 1" in dpex.render(f, SPIRAL)


def test_rc_terminal_resistance():
    r = dpex.r_to_terminals(_rc(), "outp")
    par = 1 / (1 / 1 + 1 / 8)                  # pin -> n0: 1 ohm parallel with 4 + 4 ohm
    assert r["pair_drain"][0] == pytest.approx(par + 2, abs=1e-3)
    assert r["mim"][0] == pytest.approx(par + 3, abs=1e-3)
    assert dpex.r_to_terminals(_rc(), "outn")["pair_gate"][0] == pytest.approx(10)


def test_rc_must_match_tile_devices():
    f = _rc()
    pex.same_devices(f, _rc())
    g = _rc()
    g["devices"] = g["devices"][:-1]
    with pytest.raises(ValueError, match="devices differ"):
        pex.same_devices(g, f)


def test_summary():
    s = dpex.summary(_flat())
    assert s["C_outp_F"] == pytest.approx(3.5e-15) and s["C_outn_F"] == pytest.approx(4.5e-15)
    assert s["C_diff_F"] == pytest.approx(-1e-15)


PEX = ROOT / "build" / "dco" / "pex"


@pytest.mark.magic
@pytest.mark.ngspice
def test_pex_sim_op(tmp_path):
    """The pex stage's netlists (tool tier: read, not rebuilt): R networks in the R+C set only, and
    each simulates to an operating point drawing the core current."""
    if not (PEX / "dco_pexrc_sim.spice").exists():
        pytest.fail(f"{PEX} missing: run `make pex BLOCK=dco`")
    assert "outp.t" in (PEX / "dco_pexrc_sim.spice").read_text()       # R networks are in
    assert "outp.t" not in (PEX / "dco_pex_sim.spice").read_text()
    from finetank import tech
    import re
    lib = tech.pdk_dir() / "libs.tech/combined/sky130.lib.spice"
    for net in ("dco_pex_sim.spice", "dco_pexrc_sim.spice"):
        deck = f"""* op
.lib {lib} tt
.include {PEX / net}
VDD vdd 0 1.8
XD vdd 0 outp outn 0 0 0 0 0 0 0 0 0 dco
.control
op
print -i(VDD)
.endc
.end
"""
        out = sim.run_deck(deck, tmp_path, "op", timeout=600)
        m = re.search(r"-i\(vdd\)\s*=\s*([-+0-9.eE]+)", out, re.I)
        assert m, out[-2000:]
        assert 2e-3 <= float(m.group(1)) <= 3e-3, net


@pytest.mark.magic
def test_no_ideal_element_in_the_extracted_netlists():
    """Every signed-off netlist, extracted too: sources nowhere; R/C only as the extraction's
    parasitics or inside the spiral's model cell; every X a kit device or a subckt of the file."""
    files = sorted(PEX.glob("*.spice"))
    if not files:
        pytest.fail(f"{PEX} has no netlists: run `make pex BLOCK=dco`")
    for f in files:
        assert ideal.scan(f.read_text(), extracted=True) == [], f
