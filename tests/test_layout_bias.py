"""The DCO bias cell's layout function (blocks/dco/layout_bias.py): its gencell variants (no tools),
and, with Magic probing the gencells, that the cell fits its box in the tile's right column and
offers its four ports where the integrator expects them."""
import copy

import pytest

from blocks.dco import layout_bias as LB
from blocks.dco import netlist

BOX_W, BOX_H = 62.0, 24.0       # the free box between the tail row and the outp bus (um)


def test_variants_from_sizing():
    S = netlist.load_params()
    v = LB.variants(S)
    b, f = S["bias"], S["filter"]
    assert v["bias_p"][1]["nf"] * 2 == b["p_m"] and v["bias_p"][1]["w"] == b["p_w"]
    assert v["bias_n2"][1]["nf"] == b["k"] and v["bias_n2"][1]["l"] == b["n2_l"]
    assert v["bias_rs"][0] == netlist.xhigh_device(b["rs_w"]) and v["bias_rs"][1]["l"] == b["rs_l"]
    assert v["bias_rf"][0] == netlist.xhigh_device(f["r_w"]) and v["bias_rf"][1]["l"] == f["r_l"]
    assert v["bias_cf"][1] == {"w": f["c_w"], "l": f["c_l"], "nf": f["c_m"], "guard": 0, "topc": 1, "botc": 0}
    assert v["bias_su1"][1]["guard"] == 1 and v["bias_p"][1]["guard"] == 1     # pfets: own nwell + n-tap
    # the tail's own branch (MBP3, same unit as MBP1/2) and the core's diode MBN1 (gate pads on top)
    assert v["bias_p3"][1] == dict(v["bias_p"][1], nf=b["p3_m"] // 2)
    assert v["bias_n1"][1] == {"w": b["n1_w"], "l": b["n1_l"], "nf": b["n1_m"], "guard": 0, "topc": 1, "botc": 0}


def test_variants_odd_mirror_refused():
    for key in ("p_m", "p3_m"):
        S = copy.deepcopy(netlist.load_params())
        S["bias"][key] = 15
        with pytest.raises(ValueError, match=key):
            LB.variants(S)


@pytest.mark.magic
def test_bias_cell_fits_and_has_ports(tmp_path):
    from finetank.layout.canvas import Canvas
    from finetank.layout.probe import key, probe
    S = netlist.load_params()
    var = LB.variants(S)
    geo = probe(list(var.values()), tmp_path)        # probe geometry generated here, not saved
    G = {n: geo[key(*v)] for n, v in var.items()}
    cv = Canvas()
    x0, y0 = 10.0, 20.0
    res = LB.draw_bias(cv, G, var, S, x0, y0)
    bx0, by0, bx1, by1 = res["bbox"]
    assert (bx0, by0) == (x0, y0)
    assert bx1 - bx0 <= BOX_W and by1 - by0 <= BOX_H
    g = cv.bbox()           # everything drawn lies inside the reported bbox
    assert g[0] >= bx0 - 1e-6 and g[1] >= by0 - 1e-6 and g[2] <= bx1 + 1e-6 and g[3] <= by1 + 1e-6
    P = res["ports"]
    assert set(P) == {"VDD", "VSS", "nbias", "ngate"}
    assert P["VDD"][0] == "m3"
    mid = (bx0 + bx1) / 2
    for net in ("VSS", "nbias", "ngate"):
        lay, r = P[net]
        assert lay in ("m1", "m2") and abs(r[1] - by0) < 1e-6, net     # on the bottom edge
    for net in ("nbias", "ngate"):
        assert P[net][1][2] <= mid, net                                 # left half
    # no met4 / met5 anywhere; met3 >= 1 um inside the bbox edges
    assert not [r for lay, r in cv.rects if lay in ("m4", "m5", "v3", "v4")]
    for lay, r in cv.rects:
        if lay == "m3":
            assert r[0] >= bx0 + 1 - 1e-6 and r[2] <= bx1 - 1 + 1e-6 and r[1] >= by0 + 1 - 1e-6 \
                and r[3] <= by1 - 1 + 1e-6, r
    # VDD on the right edge: the rightmost met3, within a few um of the bbox edge
    assert P["VDD"][1][2] >= bx1 - 1.5
