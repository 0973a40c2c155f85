"""Fixed-seed transient noise for the benches: white Gaussian samples that numpy draws, played by
ngspice's XSPICE `filesource` (piecewise linear between the samples, like trnoise).

Why not ngspice's own trnoise: in ngspice 45 its sample sequence does not follow `setseed`, `set
rndseed` or `.options seed`; the same deck gives another sequence on every run (a lone trnoise
source into a resistor, tests/test_noise.py), so a start-up time read from it does not repeat. Here the samples come from numpy's PCG64 seeded by (seed, stream): the same seed
gives the same file, byte for byte, and each source of a deck has its own stream.

A source of rms `a` sampled every `nt` and interpolated linearly has the one-sided PSD 2 a^2 nt at
low frequency, falling as sinc^4(f nt) (the same as trnoise(a nt 0 0))."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


def samples(rms: float, nt: float, tstop: float, seed: int, stream: int) -> np.ndarray:
    """(n, 2) array of (time, value): one Gaussian sample of the given rms every nt from 0 past tstop."""
    if not (rms >= 0 and nt > 0 and tstop > 0):
        raise ValueError(f"noise source needs rms >= 0, nt > 0, tstop > 0 (got {rms}, {nt}, {tstop})")
    n = int(math.ceil(tstop / nt)) + 2
    rng = np.random.default_rng([int(seed), int(stream)])
    return np.column_stack([np.arange(n) * nt, rms * rng.standard_normal(n)])


def write(path: Path, rms: float, nt: float, tstop: float, seed: int, stream: int) -> Path:
    """The samples as the two-column text file filesource reads (17 significant digits)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, samples(rms, nt, tstop, seed, stream), fmt="%.17g")
    return path


def rms_for(psd_one_sided: float, nt: float) -> float:
    """The rms of samples every nt whose one-sided PSD is psd_one_sided (unit^2/Hz): sqrt(S / (2 nt))."""
    return math.sqrt(psd_one_sided / (2 * nt))
