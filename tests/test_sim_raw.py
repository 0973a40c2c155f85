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


# ---------------------------------------------------------------- a cut or garbled raw file is an error
def planted(rc, tmp_path, name, edit):
    """rc_tran.raw with `edit(bytes) -> bytes` applied, written as tmp_path/name."""
    p = tmp_path / name
    p.write_bytes(edit((rc / "rc_tran.raw").read_bytes()))
    return p


def data_start(blob: bytes) -> int:
    return blob.index(b"Binary:\n") + len(b"Binary:\n")


@pytest.mark.parametrize("cut", [1000, -32, -3, 0], ids=["mid-data", "one-point", "half-value", "no-data"])
def test_raw_file_cut_in_its_data_is_an_error(rc, tmp_path, cut):
    """A file cut in its binary data (1000 bytes in, one point short, 3 bytes short, right after
    'Binary:'): a SimError naming the file and the byte counts, never a shorter waveform. Fails when
    the data-length check in finetank/sim.py:raw_header (`len(data) != want`) is removed: spicelib
    then raises its own SpiceReadException, which names no file."""
    p = planted(rc, tmp_path, "cut.raw", lambda b: b[:data_start(b) + cut] if cut >= 0 else b[:cut])
    with pytest.raises(sim.SimError, match=r"cut\.raw: binary data of \d+ bytes, the header's 52 points"):
        sim.read_raw(p, ["v(out)"])


def test_raw_file_with_fewer_points_in_its_header_than_data_is_an_error(rc, tmp_path):
    """'No. Points: 40' over 52 points of data: spicelib alone reads 40 points as a whole waveform.
    Fails when the data-length check in finetank/sim.py:raw_header is removed (40 points are read)."""
    p = planted(rc, tmp_path, "pts.raw", lambda b: b.replace(b"No. Points: 52", b"No. Points: 40"))
    with pytest.raises(sim.SimError, match=r"pts\.raw: binary data of 1664 bytes, the header's 40 points"):
        sim.read_raw(p, ["v(out)"])


def test_raw_file_with_more_data_than_one_plot_is_an_error(rc, tmp_path):
    """16 bytes past the last point (a second plot, or garbage): spicelib alone ignores them. Fails
    when the data-length check in finetank/sim.py:raw_header is removed (the file reads whole)."""
    p = planted(rc, tmp_path, "long.raw", lambda b: b + bytes(16))
    with pytest.raises(sim.SimError, match=r"long\.raw: binary data of 1680 bytes"):
        sim.read_raw(p, ["v(out)"])


@pytest.mark.parametrize("back", [40, 120, 300], ids=["in-variables", "at-variables", "at-points"])
def test_raw_file_with_its_header_cut_is_an_error(rc, tmp_path, back):
    """The header cut `back` bytes before its 'Binary:' line (in the variable lines, at 'Variables:',
    at 'No. Points'): a SimError naming the file. Fails when the 'Binary:' check in
    finetank/sim.py:raw_header (`if mark < 0`) is removed."""
    p = planted(rc, tmp_path, "head.raw", lambda b: b[:data_start(b) - len(b"Binary:\n") - back])
    with pytest.raises(sim.SimError, match=r"head\.raw: header cut: no 'Binary:' line"):
        sim.read_raw(p, ["v(out)"])


@pytest.mark.parametrize("nvars, npts", [(2, 104), (8, 26)])
def test_raw_header_variable_count_not_matching_its_lines_is_an_error(rc, tmp_path, nvars, npts):
    """'No. Variables' that does not count the variable lines, with 'No. Points' set so that the
    data's length still matches (2 x 104 or 8 x 26 values = 52 x 4): a SimError naming the file.
    Fails when the variable-line count check in finetank/sim.py:raw_header (`len(var) != nvars`) is
    removed (the file is then read with another shape, or spicelib fails naming no file)."""
    p = planted(rc, tmp_path, "vars.raw", lambda b: b.replace(b"No. Variables: 4", f"No. Variables: {nvars}".encode())
                .replace(b"No. Points: 52", f"No. Points: {npts}".encode()))
    with pytest.raises(sim.SimError, match=rf"vars\.raw: header 'No. Variables: {nvars}' but 4 variable lines"):
        sim.read_raw(p, ["v(out)"])


def test_raw_header_key_missing_or_garbled_is_an_error(rc, tmp_path):
    """A header without 'Flags', or with a 'No. Points' that is no integer: a SimError naming the file
    and the key. Fails when the key check in finetank/sim.py:raw_header (`for key in RAW_KEYS`) is
    removed (a KeyError naming no file)."""
    p = planted(rc, tmp_path, "flags.raw", lambda b: b.replace(b"Flags: real\n", b""))
    with pytest.raises(sim.SimError, match=r"flags\.raw: header key 'Flags' missing"):
        sim.read_raw(p, ["v(out)"])
    p = planted(rc, tmp_path, "npts.raw", lambda b: b.replace(b"No. Points: 52", b"No. Points: 5x"))
    with pytest.raises(sim.SimError, match=r"npts\.raw: header .*not integers"):
        sim.read_raw(p, ["v(out)"])


def test_missing_raw_file_is_an_error(tmp_path):
    """Fails when read_raw's existence check in finetank/sim.py is removed (a FileNotFoundError
    from read_bytes, not a SimError)."""
    with pytest.raises(sim.SimError, match=r"none\.raw: no such raw file"):
        sim.read_raw(tmp_path / "none.raw", ["v(out)"])
