"""Monte Carlo: a fixed seed gives identical numbers run after run; another seed gives others."""
import pytest

from blocks.dco import mc
from blocks.dco.benches import common as c

pytestmark = [pytest.mark.ngspice, pytest.mark.slow]


def test_pwl_words_apply_fine_pins_active_low():
    words = [(31, 15), (0, 0)]
    p = c.pwl(words, mc.timing(words)[0], 1.8)
    assert p["cb4"].startswith("0 1.8") and p["fb0"].startswith("0 0.0")
    assert p["fb0"].endswith("1.8")


def test_same_seed_same_numbers():
    from finetank import block
    s = c.load_sizing()
    pt = c.Point(*mc.POINT)
    tol = block.load("dco").spec.settle_tolerances(["freq", "amp", "idd", "node"])
    rails = (-0.3, pt.vdd + 0.3)
    a = mc.run_chunk((0, 1, 11, s, pt, tol, rails))
    b = mc.run_chunk((0, 1, 11, s, pt, tol, rails))
    assert a == b and not a[0]["unsettled"], a[0]["unsettled"]
    # another seed draws another mismatch
    other = mc.run_chunk((0, 1, 12, s, pt, tol, rails))
    assert other[0]["freq"] != a[0]["freq"]


def test_mc_segments_follow_the_sweeps_holds():
    """The first word FIRST long, then 18 ns for a coarse step and 6 ns for a fine-only one."""
    edges, ends = mc.timing([(31, 15), (0, 0), (16, 8), (16, 7)])
    assert edges[0] == 0.0 and ends[0] == pytest.approx(mc.FIRST)
    holds = [b - a for a, b in zip(ends, ends[1:])]
    assert holds == pytest.approx([18e-9, 18e-9, 6e-9])
