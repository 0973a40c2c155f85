"""finetank.sim.read_raw: ngspice binary raw files read by vector name (spicelib). ngspice writes the
files each run from tests/cases/sim/rc.spice (an RC low-pass, 1 kohm and 1 pF, driven by a 1 ns ramp
and by 1 V ac) into the test's run folder; nothing generated is committed."""
from pathlib import Path

import numpy as np
import pytest

from finetank import sim

CASES = Path(__file__).parent / "cases" / "sim"
R, C = 1e3, 1e-12
pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    """The run folder where ngspice wrote rc_tran.raw and rc_ac.raw from rc.spice."""
    d = tmp_path_factory.mktemp("rc")
    sim.run_deck((CASES / "rc.spice").read_text(), d, "rc", timeout=60)
    return d


def check_tran(d):
    """Columns time, v(in), i(v1), v(out): each is the vector it is named for."""
    t, vin, i1, vout = d.T
    assert d.dtype == np.float64 and len(t) > 10
    np.testing.assert_allclose(vin, np.minimum(t / 1e-9, 1.0), rtol=1e-12, atol=1e-15)   # the ramp
    np.testing.assert_allclose(i1, -(vin - vout) / R, rtol=1e-6, atol=1e-15)   # V1 delivers R1's current
    # the low-pass output after the ramp: 1 - (1 - e^-1) e^-(t - 1 ns)/RC, at 2 ns 0.7675
    assert t[-1] == pytest.approx(2e-9) and vout[-1] == pytest.approx(1 - (1 - np.exp(-1)) * np.exp(-1), rel=1e-3)


def check_ac(d):
    """Columns frequency, v(out), v(in): complex, v(out) = 1 / (1 + j w RC)."""
    f = d[:, 0]
    assert d.dtype == np.complex128 and np.all(f.imag == 0) and len(f) == 16
    np.testing.assert_allclose(d[:, 1], 1 / (1 + 2j * np.pi * f.real * R * C), rtol=1e-9)
    np.testing.assert_allclose(d[:, 2], 1.0, rtol=1e-12)


def test_columns_by_name(rc):
    path = rc / "rc_tran.raw"           # written in the order v(out) i(v1) v(in)
    d = sim.read_raw(path, ["v(in)", "i(v1)", "v(out)"])
    check_tran(d)
    back = sim.read_raw(path, ["v(out)", "i(v1)", "v(in)"])
    assert np.array_equal(back[:, 0], d[:, 0]) and np.array_equal(back[:, 1:], d[:, :0:-1])
    assert np.array_equal(sim.read_raw(path, ["v(out)"]), back[:, :2])


def test_ac_is_complex(rc):
    check_ac(sim.read_raw(rc / "rc_ac.raw", ["v(out)", "v(in)"]))


def test_unknown_name_names_the_file_and_its_vectors(rc):
    path = rc / "rc_tran.raw"
    with pytest.raises(sim.SimError) as e:
        sim.read_raw(path, ["v(out)", "v(nope)"])
    msg = str(e.value)
    assert str(path) in msg and "no vector v(nope)" in msg and "holds time, v(out), i(v1), v(in)" in msg, msg


def test_ngspice_loop_writes_one_raw_file_per_run(tmp_path):
    """The Monte Carlo deck's names (benches/mc.spice.j2): ngspice reads `$&run.raw` as the vector
    'run.raw', so the suffix is a variable."""
    deck = ("* loop\nV1 in 0 1\nR1 in 0 1k\n.control\nset filetype=binary\nset rawsuffix = .raw\n"
            "let run = 0\ndowhile run < 2\n  alter v1 = 1 + run\n  tran 1n 2n\n"
            "  write loop_run$&run$rawsuffix v(in)\n  destroy all\n  let run = run + 1\nend\nquit\n.endc\n.end\n")
    sim.run_deck(deck, tmp_path, "loop", timeout=60)
    for r in range(2):
        d = sim.read_raw(tmp_path / f"loop_run{r}.raw", ["v(in)"])
        np.testing.assert_allclose(d[:, 1], 1 + r)
