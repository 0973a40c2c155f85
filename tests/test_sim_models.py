"""The cut-down model library (finetank.sim.model_lib) gives the kit library's numbers: the same
operating point of every transistor family the project uses, at a corner and its mismatch variant."""
import re

import pytest

from finetank import sim

pytestmark = pytest.mark.ngspice


def op_current(lib, corner, tmp_path, name):
    d = tmp_path / name
    fets = sorted(sim.used_fets())
    lines = [f"* op {name}", f".lib {lib} {corner}", "V1 d 0 1.8", "V2 g 0 0.9"]
    for k, f in enumerate(fets):
        pol = "n" if "nfet" in f else "p"
        lines.append(f"X{k} d g 0 0 {f} W=1 L=0.15" if pol == "n" else f"X{k} 0 g d d {f} W=1 L=0.15")
    # mismatch draws: the netlist is parsed (first draw) before .control runs, so seed, then redraw
    lines += [".control", "setseed 7", "reset", "op", "print i(V1)", "quit", ".endc", ".end"]
    out = sim.run_deck("\n".join(lines) + "\n", d, "op", timeout=300)
    m = re.search(r"i\(v1\)\s*=\s*([-+0-9.eE]+)", out)
    assert m, out[-2000:]
    return float(m.group(1))


def test_every_run_is_one_thread(tmp_path):
    """The run folder's .spiceinit sets num_threads=1, and ngspice takes it."""
    out = sim.run_deck("* threads\nR1 a 0 1\nV1 a 0 1\n.control\necho NT $num_threads\nquit\n.endc\n.end\n",
                       tmp_path, "nt", timeout=60)
    assert re.search(r"^NT 1$", out, re.M), out[-500:]


@pytest.mark.parametrize("corner", ["ss", "tt_mm"])
def test_subset_library_matches_the_kit(corner, tmp_path):
    a = op_current(sim.kit_lib(), corner, tmp_path, "kit")
    b = op_current(sim.model_lib(), corner, tmp_path, "subset")
    c = op_current(sim.model_lib(corner.removesuffix("_mm")), corner, tmp_path, "one_corner")
    assert a != 0 and a == b == c, (a, b, c)


def test_one_corner_library_holds_that_corner_and_its_mismatch_only():
    lib = sim.model_lib("ff")
    secs = [ln.split()[1] for ln in lib.read_text().splitlines() if ln.split()[:1] == [".lib"]]
    assert secs == ["ff", "ff_mm"]
    with pytest.raises(sim.SimError, match="no section"):
        sim.model_lib("nokit_corner")
