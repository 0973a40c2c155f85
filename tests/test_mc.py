"""Monte Carlo: a fixed seed gives identical numbers run after run; another seed gives others."""
import pytest

from blocks.dco import mc
from blocks.dco.benches import common as c

pytestmark = [pytest.mark.ngspice, pytest.mark.slow]


def test_pwl_words_apply_fine_pins_active_low():
    words = [(31, 15), (0, 0)]
    p = c.pwl(words, mc.edges(words), 1.8)
    assert p["cb4"].startswith("0 1.8") and p["fb0"].startswith("0 0.0")
    assert p["fb0"].endswith("1.8")


def test_same_seed_same_numbers():
    s = c.load_sizing()
    pt = c.Point("tt", 27.0, 1.8)
    a = mc.run_chunk((0, 1, 11, s, pt))
    b = mc.run_chunk((0, 1, 11, s, pt))
    assert a == b
    # another seed draws another mismatch
    other = mc.run_chunk((0, 1, 12, s, pt))
    assert other[0]["freq"] != a[0]["freq"]
