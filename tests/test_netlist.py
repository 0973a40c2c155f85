"""Netlist templates: structure of the DCO in both views, no ideal element inside the block (the
schematic views here; the extracted netlists in the tool tier, test_views.py)."""
import re

from blocks.dco import netlist
from finetank import ideal


def dco_body(text):
    return text[text.index(".subckt dco"):text.index(".ends dco")]


def test_sim_view_has_every_block():
    p = netlist.load_params()
    body = dco_body(netlist.render_dut(p, "sim"))
    assert re.search(r"^XL outp outn VDD VSS spiral_lumped$", body, re.M)
    assert re.search(r"^XM1 outp outn tail VSS sky130_fd_pr__nfet_01v8 ", body, re.M)
    # constant-gm core (pfet mirror, MBN1 diode, MBN2 on RS), start-up sensing the core, the tail
    # mirror's own branch (MBP3 -> MREF), tail-gate filter
    for dev in (r"XMBP1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 ", r"XMBP2 ncore pg VDD VDD sky130_fd_pr__pfet_01v8 ",
                r"XMBN1 ncore ncore VSS VSS sky130_fd_pr__nfet_01v8 ", r"XMBN2 pg ncore ns VSS sky130_fd_pr__nfet_01v8 ",
                r"XRS ns VSS VSS sky130_fd_pr__res_xhigh_po_\w+ ", r"XMSU1 su ncore VDD VDD ",
                r"XMSU2 su ncore VSS VSS ", r"XMSU3 pg su VSS VSS ",
                r"XMBP3 nbias pg VDD VDD sky130_fd_pr__pfet_01v8 ", r"XMREF nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 ",
                r"XRF nbias ngate VSS sky130_fd_pr__res_xhigh_po_\w+ ",
                r"XMTAIL tail ngate VSS VSS sky130_fd_pr__nfet_01v8 "):
        assert re.search("^" + dev, body, re.M), dev
    # the switch nodes biased through res_xhigh_po to the bit's complement, made inside the block
    for i in range(5):
        assert re.search(rf"^XMIP{i} cbb{i} cb{i} VDD VDD sky130_fd_pr__pfet_01v8 ", body, re.M)
        assert re.search(rf"^XRBP{i} dp{i} cbb{i} VSS sky130_fd_pr__res_xhigh_po_\w+ ", body, re.M)
    # binary resistor widths: one time constant per bit
    assert [re.search(rf"^XRBN{i} \S+ \S+ VSS sky130_fd_pr__res_xhigh_po_(\w+) ", body, re.M).group(1)
            for i in range(5)] == ["0p35", "0p69", "1p41", "2p85", "5p73"]
    assert len(re.findall(r"^XCP\d ", body, re.M)) == 5 and len(re.findall(r"^XMFP\d ", body, re.M)) == 4
    assert re.search(r"XCP4 outp dp4 sky130_fd_pr__cap_mim_m3_1 .* m=16", body)


def test_sim_view_passes_mult_with_m():
    """The kit's mismatch draw scales as 1/sqrt(l w mult) and ngspice's m does not set mult: the sim
    view writes mult = m on every multi-unit fet and MiM, as the kit's xschem symbols do
    ('mult=@mult m=@mult'); the LVS view does not (netgen's setup deletes mult)."""
    p = netlist.load_params()
    sim = dco_body(netlist.render_dut(p, "sim"))
    lvs = dco_body(netlist.render_dut(p, "lvs"))
    lines = [ln for ln in sim.splitlines() if re.search(r"sky130_fd_pr__(nfet|pfet)_01v8|cap_mim_m3_1", ln)]
    assert lines
    for ln in lines:
        m = re.search(r" m=(\d+)", ln).group(1)
        assert re.search(rf" mult={m} m={m}( |$)", ln), ln
    assert re.search(r"^XMTAIL .* mult=15 m=15 ", sim, re.M)
    assert " mult=" not in lvs


def test_no_ideal_element_in_the_schematic_views():
    p = netlist.load_params()
    for view in ("sim", "lvs"):
        assert ideal.scan(netlist.render_dut(p, view)) == [], view


def test_ideal_scanner_can_fail():
    """Each kind of ideal element is flagged; the spiral cell and kit devices are not."""
    p = netlist.load_params()
    good = netlist.render_dut(p, "sim")
    for bad_line in ("Vx outp 0 1", "Ix VDD tail 1m", "Ex a 0 outp outn 1", "Gx a 0 outp outn 1m",
                     "Bx a 0 v=v(outp)", "Rx outp outn 1k", "Cx outp 0 1p", "Lx outp outn 1n",
                     "Xx outp outn ideal_cap", "K1 L1 L2 0.5", "Sx outp outn cb0 VSS swmod",
                     "Wx outp outn vctl swmod", "Tx outp 0 outn 0 z0=50 td=1n", "Ax %v([outp]) src",
                     "Nx outp outn vamod", "Mx outp outn tail VSS nmos", "Dx outp VSS dmod",
                     "Qx outp outn VSS npn", "Jx outp outn VSS jmod", "Zx outp outn VSS zmod",
                     "Ox outp 0 outn 0 ltra", "Ux outp outn 0 urc", "Yx outp 0 txl", "Px outp 0 cpl"):
        text = good.replace(".ends dco", bad_line + "\n.ends dco")
        assert ideal.scan(text), bad_line
    # an element kind the check does not know is flagged as such, not waved through
    text = good.replace(".ends dco", "@x outp outn 1\n.ends dco")
    assert [b for b in ideal.scan(text) if "does not know" in b], "unknown kind"
    # a card that brings in what the scan cannot see
    for card in (".include other.spice", ".lib other.lib tt", ".model ideal_sw sw"):
        assert ideal.scan(card + "\n" + good), card
    # the K coupling of the spiral's model cell is the spiral's model; the same K in the block is not
    assert re.search(r"^K12 L1 L2 ", good, re.M) and ideal.scan(good) == []
    # parasitics are allowed only in an extracted netlist
    text = good.replace(".ends dco", "C99 outp VSS 1.2f\n.ends dco")
    assert ideal.scan(text) and not ideal.scan(text, extracted=True)
    # the spiral's lumped model holds R/L/C; anywhere else they are ideal stand-ins
    assert re.search(r"^L\w* ", good[:good.index(".subckt dco")], re.M)


def test_lvs_view_spiral_as_met5_resistors():
    p = netlist.load_params()
    body = dco_body(netlist.render_dut(p, "lvs"))
    assert re.search(r"^RL1 outp VDD sky130_fd_pr__res_generic_m5 ", body, re.M)
    assert "spiral_lumped" not in body


def test_spiral_model_is_from_geometry():
    p = netlist.load_params()
    a = netlist.render_dut(p, "sim")
    p2 = dict(p, spiral=dict(p["spiral"], turns=p["spiral"]["turns"] - 1))
    assert a != netlist.render_dut(p2, "sim")


def test_pins_match_the_spec():
    from finetank import block, netlist as shared
    blk = block.load("dco")
    text = netlist.render_dut(netlist.load_params(), "sim")
    assert shared.subckt_pins(text, "dco") == blk.spec.pin_names()
