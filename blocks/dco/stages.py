"""The DCO's own CI stages beyond the shared ones: the spiral read-back, the 30-run Monte Carlo and
the Verilog-A view. Each returns an exit code."""
from __future__ import annotations

import json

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
    return mc.main(["--runs", "30"])


def va(blk) -> int:
    return veriloga.main([])


STAGES = [("readback", readback, "after_pex"), ("mc30", mc30, "after_sim"), ("veriloga", va, "after_sim")]
