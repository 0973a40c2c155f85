"""The DCO's jobs (blocks/dco/jobs.py) on planted inputs: the top code refuses a frequency it cannot
place by (NaN or no number) naming the code, in every place; it is the nearest code to 2.6 GHz just
past and just inside the midpoint between two codes, in either order of the rows; the .noise sizing
is written with numpy's scalars as Python's and anything else refused naming the file."""
from __future__ import annotations

import json
import re

import numpy as np
import pytest

from blocks.dco import jobs
from blocks.dco.benches import common as c

# coarse codes 0..8 at fine 8, 40 MHz apart, code 3 nearest 2.6 GHz (2.59 GHz): the true top code
F_TOP3 = [2.71e9 - 40e6 * k for k in range(9)]


def _coarse(freqs: list) -> list:
    return [{"coarse": k, "fine": 8, "freq": f} for k, f in enumerate(freqs)]


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
@pytest.mark.parametrize("k", [0, 3, 4, 8])
def test_top_code_refuses_a_nan_frequency_naming_its_code(k, order):
    """A NaN frequency at code 0, at the true top code 3, beside it (4) or at the last code (8), rows
    in either order: a ValueError naming that code, never a top code. Fails when the _placeable
    loop in blocks/dco/jobs.py:top_code is removed (with these rows a NaN at code 0 gave top 0, one
    at code 3 top 2)."""
    assert jobs.top_code(_coarse(F_TOP3)[::order]) == 3
    f = list(F_TOP3)
    f[k] = float("nan")
    with pytest.raises(ValueError, match=rf"^coarse code {k}: frequency is NaN"):
        jobs.top_code(_coarse(f)[::order])


@pytest.mark.parametrize("bad", ["2.59e9", None, True, [2.59e9]], ids=["string", "None", "bool", "list"])
@pytest.mark.parametrize("k", [0, 3, 8])
def test_top_code_refuses_a_frequency_that_is_no_number(k, bad):
    """A frequency that is a string, None, a bool or a list at code 0, 3 or 8: a TypeError naming the
    code and the value (a bool was read as 1 Hz; a string was a bare TypeError of the subtraction,
    naming neither). Fails when the type test in blocks/dco/jobs.py:_placeable is removed."""
    f = list(F_TOP3)
    f[k] = bad
    with pytest.raises(TypeError, match=rf"^coarse code {k}: frequency .* is not a number"):
        jobs.top_code(_coarse(f))


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
@pytest.mark.parametrize("x, top", [(1 + 1e-6, 2), (1 - 1e-6, 3)], ids=["past", "inside"])
def test_top_code_nearest_just_past_and_just_inside_the_midpoint(x, top, order):
    """Code 2 at 2.6 GHz + 20 MHz, code 3 at 2.6 GHz - 20 MHz x (1 +- 1e-6): the top code is the
    nearer of the two (2 when code 3 is just past the midpoint, 3 just inside), rows in either
    order. Fails when top_code's min() in blocks/dco/jobs.py is replaced by max()."""
    f = [2.7e9, 2.66e9, 2.62e9, 2.6e9 - 20e6 * x] + [2.54e9 - 40e6 * k for k in range(5)]
    assert jobs.top_code(_coarse(f)[::order]) == top


def _noise_at(monkeypatch, tmp_path, nz: dict):
    """jobs.noise_at at tt 27 C 1.8 V with noise.run returning nz, its file under tmp_path."""
    monkeypatch.setattr(c, "BUILD", tmp_path)
    monkeypatch.setattr(jobs.noise, "run", lambda pt, s: nz)
    s = {"pair": {"w_finger": 1.0}}
    f = tmp_path / "sim" / f"noise_tt_27C_1.8V_{c.sizing_tag(s)}.json"
    return lambda: jobs.noise_at(c.Point("tt", 27.0, 1.8, "schematic", "short"), s), f


def test_noise_sizing_keeps_numpy_bools_and_numbers(monkeypatch, tmp_path):
    """A .noise result holding numpy's bool, float and int is written as true, a float and an int.
    Fails when blocks/dco/jobs.py:noise_at writes with default=float (it wrote pass_ 1.0 and n
    3.0)."""
    run, f = _noise_at(monkeypatch, tmp_path, dict(pass_=np.bool_(True), err_db=np.float64(-0.36),
                                                   n=np.int64(3), trnoise_rms=2.6e-6))
    run()
    got = json.loads(f.read_text())
    assert got == {"pass_": True, "err_db": -0.36, "n": 3, "trnoise_rms": 2.6e-6}
    assert got["pass_"] is True and isinstance(got["n"], int), got
    assert run() == got                                  # read back from the file the second time


@pytest.mark.parametrize("bad", [np.array([0.5]), {0.5}, object()], ids=["array", "set", "object"])
def test_noise_sizing_refuses_what_json_cannot_hold_naming_the_file(monkeypatch, tmp_path, bad):
    """A value JSON cannot hold (a one-element array, a set, an object): a TypeError naming the file
    and json_default's refusal, and no file written. Fails when blocks/dco/jobs.py:noise_at writes
    with default=float (float()'s own TypeError, not the refusal) or re-raises without the file."""
    run, f = _noise_at(monkeypatch, tmp_path, dict(pass_=True, err_db=bad))
    with pytest.raises(TypeError, match=rf"^{re.escape(str(f))}: .* cannot be written as JSON"):
        run()
    assert not f.exists()
