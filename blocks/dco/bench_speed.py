"""Simulation speed: transistor-level words per minute for the coarse sweep (32 codes, tt 27 C),
run as one ngspice process (alterparam + reset per word) and as N parallel processes."""
from __future__ import annotations

import sys
import time

from finetank import sim
from .benches import common as c, tran


def main() -> int:
    s = c.load_sizing()
    words = [(k, 8) for k in range(32)]
    t0 = time.time()
    tran.run(c.Point(), words, s, tag="_speed1", tstop=15e-9, window=6e-9)
    t1 = time.time() - t0
    n = sim.jobs_default()
    chunks = [words[k::n] for k in range(n)]
    t0 = time.time()
    sim.run_many(list(range(n)), lambda k: tran.run(c.Point(), chunks[k], s, tag=f"_speedp{k}",
                                                    tstop=15e-9, window=6e-9), "speed")
    tn = time.time() - t0
    print(f"coarse sweep, 32 words x 15 ns, schematic tt: one process {t1:.1f} s = {60 * 32 / t1:.0f} words/min; "
          f"{n} processes {tn:.1f} s = {60 * 32 / tn:.0f} words/min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
