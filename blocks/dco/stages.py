"""The DCO's own CI stages beyond the shared ones: the spiral read-back, the 30-run Monte Carlo and
the Verilog-A view. Each returns an exit code."""
from __future__ import annotations

import json

from finetank.budget import Deck
from finetank.devices import readback as rb
from . import mc, netlist, veriloga


def readback(blk) -> int:
    s = blk.sizing()
    lay = blk.build / "layout"
    r = rb.run(lay, "dco", netlist.spiral_geom(s), netlist.f_model(s))
    print(r["table"])
    (lay / "readback.json").write_text(json.dumps(r, indent=1, default=str))
    return 0 if r["pass"] else 1


def mc30(blk) -> int:
    return mc.main(["--runs", str(mc.CI_RUNS)])


def va(blk) -> int:
    return veriloga.main([])


def reduced_check(blk) -> int:
    from . import reduced
    return reduced.main([])


# (name, fn, when): after_pex / after_sim run in CI's short flow; manual only by its make target
STAGES = [("readback", readback, "after_pex"), ("mc30", mc30, "after_sim"), ("veriloga", va, "after_sim"),
          ("reduced-check", reduced_check, "manual")]


# ---------------------------------------------------------------- what the own stages run (CI budget)
def _sizing_check_cost(blk) -> list:
    from . import sizing
    from .benches import drive
    n = len(drive.words_for_fit())
    return [Deck("extracted", n * drive.CYCLES / drive.F_DRIVE * 1e9, 1) for _ in sizing.BINDING]


def _mc30_cost(blk) -> list:
    ns = mc.timing(mc.WORDS)[1][-1] * 1e9
    return [Deck("schematic", ns * k, 1) for k in mc.chunk_sizes(mc.CI_RUNS)]


def _veriloga_cost(blk) -> list:
    """Per agreement point (every check point of every view of the spec, as veriloga.agreement
    runs them): the stepped words and the noise run; the pushing runs at the point that has the
    pushing bench."""
    out = []
    for _view in blk.spec.views:
        for _ in blk.spec.check_points:
            out += [Deck("veriloga", len(veriloga.c.CORNER_WORDS) * veriloga.HOLD * 1e9, 1),
                    Deck("veriloga", veriloga.NCYC_NOISE / veriloga.F_GUESS * 1e9, 1)]
    return out + [Deck("veriloga", veriloga.HOLD * 1e9, 1) for _ in range(2)]


STAGE_COST = {"sizing-check": _sizing_check_cost, "mc30": _mc30_cost, "veriloga": _veriloga_cost}
