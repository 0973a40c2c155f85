"""The sweeps' short forms (CI) against their full forms (sign-off), issue 21.

A binary-weighted bank's step k -> k+1 of carry class j adds the same capacitance for every such k,
and |df/dC| falls as C grows: the smallest step in Hz of each class is its first or its last
instance, the largest |step| its first. The short coarse form reads those codes (and codes 0-8 for
the top code); the short fine form reads the first instances and the last code. Here:
- on banks built from unit capacitances, including non-monotonic ones, the short form's figures are
  the full form's;
- on the committed full sweeps of 64b5593 (tests/cases/dco_sweeps_full_64b5593.yaml: every code,
  ten point-views), the short codes picked out of each full sweep give its figures exactly;
- the short decks' own figures at the same points (tests/cases/dco_sweeps_short.yaml, CI's run)
  agree with the full decks' within the settle tolerance of the quantities they are read from.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest
import yaml

from blocks.dco import jobs

CASES = Path(__file__).resolve().parent / "cases"
FULL = CASES / "dco_sweeps_full_64b5593.yaml"
SHORT = CASES / "dco_sweeps_short.yaml"


def bank(units: list, c0: float = 1.0e-12, l: float = 3.6e-9, fine=False) -> list:
    """Rows of a bank whose code k adds the units of its set bits (superposition)."""
    n = len(units)
    key = "fine" if fine else "coarse"
    out = []
    for k in range(2 ** n):
        c = c0 + sum(u for j, u in enumerate(units) if (k >> j) & 1)
        out.append({key: k, "coarse": k if not fine else 3, "freq": 1 / (2 * math.pi * math.sqrt(l * c))})
    return out


def pick(rows, codes, key):
    return [r for r in rows if r[key] in codes]


def min_step(rows, key):
    return min(x for _, x in jobs.adjacent_steps(rows, key))


def max_abs_step(rows, key):
    return max(abs(x) for _, x in jobs.adjacent_steps(rows, key))


U = 20e-15
COARSE_BANKS = {
    "binary": [U * 2 ** j for j in range(5)],
    "MSB short (class 4 negative)": [U, 2 * U, 4 * U, 8 * U, 14.5 * U],
    "bit 2 short (class 2 negative)": [U, 2 * U, 2.9 * U, 8 * U, 16 * U],
    "bit 0 long (classes 1-4 smaller)": [1.6 * U, 2 * U, 4 * U, 8 * U, 16 * U],
    "MSB long": [U, 2 * U, 4 * U, 8 * U, 17.5 * U],
}


@pytest.mark.parametrize("name", list(COARSE_BANKS))
def test_short_coarse_form_gives_the_full_forms_smallest_step(name):
    rows = bank(COARSE_BANKS[name])
    short = pick(rows, jobs.SHORT_COARSE, "coarse")
    assert min_step(short, "coarse") == min_step(rows, "coarse")


@pytest.mark.parametrize("name", list(COARSE_BANKS))
def test_short_fine_form_gives_the_full_forms_largest_step_and_range(name):
    units = [u / 16 for u in COARSE_BANKS[name][:4]]
    rows = bank(units, fine=True)
    short = pick(rows, jobs.SHORT_FINE, "fine")
    assert max_abs_step(short, "fine") == max_abs_step(rows, "fine")
    assert jobs.fine_stats(short)["range"] == jobs.fine_stats(rows)["range"]


def test_codes_left_out_would_miss_the_smallest_step():
    """Without the last instances the short form misses a positive class's smallest step (the
    check is not vacuous)."""
    rows = bank(COARSE_BANKS["binary"])
    first_only = pick(rows, jobs.carry_codes(5, last=False), "coarse")
    assert min_step(first_only, "coarse") > min_step(rows, "coarse")


def test_top_code_needs_its_neighbours():
    rows = bank(COARSE_BANKS["binary"], c0=0.92e-12)
    top = jobs.top_code(rows)
    assert jobs.top_code(pick(rows, jobs.SHORT_COARSE, "coarse")) == top
    with pytest.raises(ValueError, match="not measured"):
        jobs.top_code([r for r in rows if r["coarse"] != top + 1])


def test_top_code_is_nearest_in_both_orders():
    """The nearest code to 2.6 GHz from above and from below."""
    a = [{"coarse": 0, "freq": 2.70e9}, {"coarse": 1, "freq": 2.61e9}, {"coarse": 2, "freq": 2.55e9}]
    b = [{"coarse": 0, "freq": 2.70e9}, {"coarse": 1, "freq": 2.65e9}, {"coarse": 2, "freq": 2.595e9},
         {"coarse": 3, "freq": 2.5e9}]
    assert jobs.top_code(a) == 1 and jobs.top_code(list(reversed(a))) == 1
    assert jobs.top_code(b) == 2 and jobs.top_code(list(reversed(b))) == 2


def _full():
    return yaml.safe_load(FULL.read_text())["points"]


def test_the_committed_full_sweeps_cover_ten_point_views():
    pts = _full()
    assert len(pts) == 10 and all(len(p["coarse"]) == 32 and len(p["fine"]) == 16 for p in pts.values())


@pytest.mark.parametrize("key", sorted(yaml.safe_load(FULL.read_text())["points"]))
def test_short_codes_of_the_measured_full_sweep_give_its_figures(key):
    p = _full()[key]
    co = [{"coarse": k, "freq": f} for k, f in enumerate(p["coarse"])]
    fi = [{"coarse": p["fine_code_top"], "fine": k, "freq": f} for k, f in enumerate(p["fine"])]
    sco, sfi = pick(co, jobs.SHORT_COARSE, "coarse"), pick(fi, jobs.SHORT_FINE, "fine")
    assert min_step(sco, "coarse") == pytest.approx(p["coarse_min_step"], abs=0.2)
    assert min_step(sco, "coarse") == min_step(co, "coarse")
    assert jobs.top_code(sco) == jobs.top_code(co) == p["fine_code_top"]
    assert max_abs_step(sfi, "fine") == max_abs_step(fi, "fine") == pytest.approx(p["fine_lsb"], abs=0.2)
    assert jobs.fine_stats(sfi)["range"] == jobs.fine_stats(fi)["range"]


def test_short_decks_agree_with_the_full_decks():
    """The short decks (CI's run) against the full decks (64b5593) at the same ten point-views: the
    same top code; the smallest coarse step and the fine LSB within twice the frequency's settle
    tolerance (each is a difference of two settled frequencies); the fine range in coarse steps
    within 1 %."""
    from finetank import block
    tol = 2 * block.load("dco").spec.settle["freq"].si
    full, short = _full(), yaml.safe_load(SHORT.read_text())["points"]
    assert set(short) == set(full)
    for k, s in short.items():
        f = full[k]
        assert s["fine_code_top"] == f["fine_code_top"], k
        assert abs(s["coarse_min_step"] - f["coarse_min_step"]) <= tol, k
        assert abs(s["fine_lsb"] - f["fine_lsb"]) <= tol, k
        assert abs(s["fine_range_steps"] / f["fine_range_steps"] - 1) <= 0.01, k
