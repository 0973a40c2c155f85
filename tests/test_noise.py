"""Repeatable transient noise (finetank.noise): the same seed gives the same samples and the same
start-up numbers run after run; another seed gives others. Why not ngspice's trnoise: shown here
too (the same deck, another sequence on every run)."""
import numpy as np
import pytest

from finetank import noise, sim


def test_same_seed_same_samples_other_stream_other_samples(tmp_path):
    a = noise.samples(1e-3, 20e-12, 60e-9, seed=1, stream=0)
    assert np.array_equal(a, noise.samples(1e-3, 20e-12, 60e-9, seed=1, stream=0))
    assert not np.array_equal(a[:, 1], noise.samples(1e-3, 20e-12, 60e-9, seed=1, stream=1)[:, 1])
    assert not np.array_equal(a[:, 1], noise.samples(1e-3, 20e-12, 60e-9, seed=2, stream=0)[:, 1])
    # the file holds the samples exactly (17 digits), on the nt grid, past tstop
    p = noise.write(tmp_path / "n.txt", 1e-3, 20e-12, 60e-9, 1, 0)
    assert np.array_equal(np.loadtxt(p), a)
    assert a[0, 0] == 0 and a[-1, 0] >= 60e-9 and np.allclose(np.diff(a[:, 0]), 20e-12)


def test_rms_and_psd_of_the_samples():
    """rms as asked (2 % on 1e5 samples: the estimate's sigma is 0.2 %); one-sided PSD 2 a^2 nt at
    low frequency, so rms_for inverts it; a factor of 2 in either is caught."""
    nt, a = 20e-12, 3e-6
    x = noise.samples(a, nt, 1e5 * nt, seed=5, stream=0)[:, 1]
    assert np.std(x) == pytest.approx(a, rel=0.02)
    assert noise.rms_for(2 * a ** 2 * nt, nt) == pytest.approx(a, rel=1e-12)
    from scipy import signal
    f, psd = signal.welch(x, fs=1 / nt, nperseg=4096)
    low = psd[(f > 0) & (f < 0.05 / nt)].mean()
    assert low == pytest.approx(2 * a ** 2 * nt, rel=0.05)


def test_bad_source_refused():
    for args in ((-1.0, 1e-12, 1e-9), (1.0, 0.0, 1e-9), (1.0, 1e-12, 0.0)):
        with pytest.raises(ValueError):
            noise.samples(*args, seed=1, stream=0)


def _deck(source: str) -> str:
    return f"* noise source into 1 ohm\n{source}\nR1 a 0 1\n.control\ntran 10p 2n\n" \
           "print v(a)[50] v(a)[100] v(a)[150]\nquit\n.endc\n.end\n"


def _values(out: str) -> list:
    return [ln.split("=")[1].strip() for ln in out.splitlines() if ln.startswith("v(a)[")]


@pytest.mark.ngspice
def test_trnoise_does_not_repeat_the_fixed_seed_source_does(tmp_path):
    """ngspice 45's trnoise, with setseed before the run: two runs of one deck give two sequences
    (the reason for finetank.noise). The filesource deck of one seed gives the same numbers twice,
    and they are the numpy samples, played as a current into 1 ohm (v = -i)."""
    tr = _deck("In 0 a trnoise(1m 20p 0 0)").replace(".control\n", ".control\nsetseed 1\n")
    runs = [_values(sim.run_deck(tr, tmp_path / f"tr{k}", "tr")) for k in range(2)]
    assert len(runs[0]) == 3 and runs[0] != runs[1], runs
    src = noise.write(tmp_path / "fs" / "n.txt", 1e-3, 20e-12, 2e-9, 1, 0)
    fs = _deck('.model nsrc filesource (file="n.txt" amploffset=[0] amplscale=[1] timeoffset=0 '
               'timescale=1 timerelative=false amplstep=false)\nAn %id([a 0]) nsrc')
    runs = [_values(sim.run_deck(fs, tmp_path / "fs", f"fs{k}")) for k in range(2)]
    assert len(runs[0]) == 3 and runs[0] == runs[1], runs
    out = sim.run_deck(fs.replace("print v(a)[50] v(a)[100] v(a)[150]", "print v(a)[10]\nprint time[10]"),
                       tmp_path / "fs", "fs_t")
    t = float([ln for ln in out.splitlines() if ln.startswith("time[")][0].split("=")[1])
    v = float(_values(out)[0])
    smp = np.loadtxt(src)
    assert v == pytest.approx(-np.interp(t, smp[:, 0], smp[:, 1]), rel=1e-4, abs=1e-9)


@pytest.mark.ngspice
@pytest.mark.slow
def test_startup_bench_repeats():
    """One start-up deck (supply ramp, .noise-sized sources, word (0,0) at tt 27 C 1.8 V, schematic)
    run twice in two run folders: identical t90, amplitude, frequency and current; seed 2 differs."""
    from blocks.dco.benches import common as c, tran
    from blocks.dco.jobs import RELATIVE_TSTEP, STARTUP_T, noise_at
    s = c.load_sizing()
    pt = c.Point("tt", 27.0, 1.8)
    nz = noise_at(pt, s)

    def run(tag, seed):
        r = tran.run(pt, [(0, 0)], s, startup=True, noise_rms=nz["trnoise_rms"], noise_nt=nz["trnoise_nt"],
                     tstop=STARTUP_T[0], window=STARTUP_T[1], tag=tag, tstep=RELATIVE_TSTEP, seed=seed)[0]
        return r["t90"], r["amp"], r["freq"], r["idd"]

    a, b = run("_repeat_a", 1), run("_repeat_b", 1)
    assert a == b and a[0] > 0, (a, b)
    assert run("_repeat_c", 2)[0] != a[0]
