# CI budget by count (issue 21)

The brief, section CI: CI "ends within 60 minutes". The release plan (`ci-budget.yaml`) gives each
block a share on 2 CPUs: DCO 20 min, divider 8, output path 6, frequency detector 6, second DCO 12,
system bench 6 (58 min; the unit tests, the list and the tool-marked tests take the rest). A built
block keeps its share in its spec as budgets that are counted, never timed: simulated transient ns
per view and ngspice runs (the figures whose bench is `ci_plan`). The whole CI's time is held too:
`ci-budget.yaml`'s `measured` entry (the latest timed run, the README's "Latest timed run") is the
row project / ci_minutes of `finetank/budget.py`, which fails over 60 minutes and must then be on the
not-yet-met list.

## How the plan is counted and held
- Each bench declares what it runs at a point (`COST` in `blocks/dco/jobs.py`: decks of (view,
  ns, runs), from the same word lists and hold times the bench runs). Each own stage declares its
  decks (`STAGE_COST`, `blocks/dco/stages.py`); the planted faults' checks declare theirs beside
  them (`COST` and `PREPARE_COST` in `tests/cases/faults/dco/checks.py`), counted by
  `finetank.faults.stage_cost` (each faulted copy, each control copy once, each prepared input once;
  issue 31). A copy's decks are run in its own process and reach the stage's ledger from its probe.
- `finetank/budget.py` counts CI's plan: the check set's tasks (the same `characterise.plan` that
  runs them) and the own stages. The spec check holds the plan figures against their limits; a
  failing one is a row of the not-yet-met list like any figure.
- `flow.ci` holds every stage against its plan: `sim.run_deck` parses each deck for the transient
  time it asks ngspice for (`budget.deck_cost`: every `tran` line times its `dowhile` loops; a line
  or loop it cannot read is an error), and a stage that runs more decks or more ns than its plan
  fails, naming both. In `make dco` on the work tree of commit f6c5a31 (run not recorded) every
  stage ran exactly its plan: sim 48 decks, 5960.08 ns; postsim 30 decks, 3852.08 ns; faults 9
  decks, 1174 ns; the rest likewise. Run a8f06b5 ran the same counts (the README's table).
- `tests/test_budget.py`: the plan one ns (one run) past each limit fails, at the limit passes; one
  view past its limit while the others pass fails that row alone; a stage one deck or 10 ps over its
  plan fails, 1 ps (inside the decks' 6-digit print) does not; unreadable decks and a bench without
  a cost are errors; the shares sum to at most 60 and name every block built or listed.

## The DCO's budget (20 min on 2 CPUs = 2400 CPU-s)
CPU-s per simulated ns, measured from the per-bench seconds of `make dco` in run 64b5593 (a clean
clone, as `tests/cases/dco_sweeps_full_64b5593.yaml` records; six decks at once on this 8-CPU
machine, 2026-12-17; `build/dco/results/check/*.json`, key `seconds`):

| view, bench | step | CPU-s / ns |
|---|---|---|
| schematic, sweeps (724 ns) | 5 ps | 0.20 |
| schematic, code steps (215 ns) | 10 ps | 0.12 |
| extracted R + C, sweeps (724 ns) | 5 ps | 1.27 |
| extracted R + C, code steps (215 ns) | 10 ps | 0.70 |
| extracted R + C, start-up (120 ns) | 10 ps | 0.58 |
| extracted R + C, drive (33 ns, 16 operating points) | 2 ps | 2.8 |

Each deck also spent ~3-5 s loading the kit's models (now 0.16 s: below; run not recorded, came in
with commit 759ae4a). The 2400 CPU-s are split: ~300 for what is not ngspice (layout, DRC, LVS,
extraction, the layout faults, the check, the datasheet), 700 for the schematic view (4100 ns at a
blended 0.17), 1300 for the extracted views (1300 ns at a blended 1.0), ~110 for the decks without
the transistor circuit (Verilog-A view, noise-source checks: 9000 ns), and the runs' start-up (at
most 120 runs).

## Where the plan stands
Counted by `finetank/budget.py` (the same at 6e22eeb and after it; run abcd66e's datasheet shows
these counts) and held by the spec check:

| figure | plan | limit | |
|---|---|---|---|
| ci_ns_schematic | 8078 ns | 4100 ns | over: check points 3960 (5 x 792), Monte Carlo 3420, faults 698 |
| ci_ns_extracted | 3974 ns | 1300 ns | over: check points 3852 (5 x 770), sizing check 46, C-only fault decks 76 |
| ci_ns_behavioural | 8788 ns | 9000 ns | met |
| ci_runs | 117 | 120 | met |

Both failing rows are on the not-yet-met list (issue 21). Before the short forms the check points
alone counted 5 x 1059 ns per view.

Measured: `taskset -c 0,1 bash .ci/run` on a clean clone, nothing else running (2026-12-17):
- run 243af58 (with the per-corner model library): green in 39 min. The DCO's part took 2150 s (35.8
  min; 4983 s in run e95c7f5): layout 20, schematic benches 262, reduced R + C benches 1385, sizing
  check 57, Monte Carlo 251, Verilog-A 37, check, faults and datasheet 137. Every stage ran exactly
  its plan (e.g. postsim 30 decks, 3852.08 ns). Check: 119 rows pass, 12 fail, all 12 on the list (0
  unlisted, 0 that now pass, 0 worse); faults 14 of 14 caught; unit tier 387 passed, tool tier 36.
- run 6e22eeb (before the per-corner library): green in 38.5 min, the DCO's part 2123 s (postsim
  1375). The two runs differ by the machine's spread more than by the library: the same extracted
  sweeps took 1478 CPU-s in run 6e22eeb and 1697 in run 243af58, while the short decks that are
  mostly loading fell (schematic start-up 101 -> 58 CPU-s, .ac 35 -> 16).
- run 170d641 (243af58's decks; two errors added to the budget check): green in 45 min, the DCO's
  part 2509 s (postsim 1666, Monte Carlo 289, faults 136), the same extracted sweeps 1873 CPU-s.
  Three runs of the same decks: 2123, 2150, 2509 s; the machine's spread is ~20 %, the more so late
  in the day.
- CPU seconds per bench in run 243af58 (2 CPUs, `seconds` in build/dco/results/check): extracted
  sweeps 1697 (0.85 CPU-s per ns), code steps 433 (0.40), start-up 191, drive 348 (2 ps step, 16
  operating points: 2.1 CPU-s per ns), .ac 88; schematic 521 in all.

The DCO's part was 35-42 min against its 20 in runs 6e22eeb, 243af58 and 170d641: short by 15-22
min (the two failing rows above). It took 46 min in run a8f06b5 (the faults as patches, issue 31),
30 min in run 65abf64 and 28 min in run abcd66e (1686 s; the README).

## Short forms in CI, full forms in sign-off
A point's `form` (`finetank/pvt.py`) is `short` in CI's check set and `full` in `make signoff`.
- Coarse sweep: the carry codes of the 5-bit bank and codes 0-8: 0-8, 15, 16, 23, 24, 27-31 at
  fine 8, between (0, 0) and (31, 15): 338 ns per deck instead of 590. The step k -> k+1 of carry
  class j adds the same capacitance for every such k, and |df/dC| falls as C grows, so the class's
  smallest step in Hz is its first instance (2^j - 1 -> 2^j; a class whose capacitance step is
  negative) or its last (31 - 2^j -> 32 - 2^j; positive). Codes 0-8 hold the top code (the in-band
  code nearest 2.6 GHz, 1 to 5 at the check points) and its neighbours; a short sweep that cannot
  place it is an error (`jobs.top_code`).
- Fine sweep: its first carry codes and the last, 0, 1, 2, 3, 4, 7, 8, 15: 62 ns instead of 110.
  The largest |step| of a class is its first instance whatever its sign.
- .ac (R_p for the phase noise): the short coarse codes and the band ends.
- Shown in `tests/test_short_forms.py`: on unit-capacitance banks (binary, and four with a class
  negative or short) the short codes give the full form's smallest coarse step, largest fine step
  and fine range exactly; on the full sweeps of run 64b5593 at the ten CI point-views (committed,
  `tests/cases/dco_sweeps_full_64b5593.yaml`) the short codes picked out of each give its figures
  exactly (the smallest step is 29 -> 30 or 30 -> 31, the largest fine step 0 -> 1 or 3 -> 4); the
  short decks of `make dco` on the work tree of commit f6c5a31 (`tests/cases/dco_sweeps_short.yaml`;
  run not recorded) give the same top code at all ten, the smallest coarse step within 0.007 MHz
  (schematic) and 0.0025 MHz (extracted), the fine LSB within 0.0001 / 0.018 MHz and the fine range
  within 0.1 % of the full decks (the test's bounds: 0.3 MHz, twice the settle tolerance of a
  frequency, and 1 %).
- Cost at the same check points (CPU-s summed over the benches, six decks at once): extracted
  3878 s (the work tree of commit f6c5a31, run not recorded) against 6404 s (run 64b5593); the
  schematic sweeps 67-82 s against 145-150 s.
- The code-stepped settling deck, the start-up bench, the drive bench and the Monte Carlo keep
  their one form.

## Solver options, each measured
Extracted R + C tile, tt 27 C 1.8 V, word (16, 8), from the operating point with a kick, 5 ps step,
one deck beside six others (so the times carry a few % of noise). Run not recorded: the figures of
this section came in with commit f6c5a31.
- `save` of the written vectors only, against every vector kept (KLU both): 10 ns deck, transient
  10.01 s against 10.72 s (-7 %); amplitude over 8-10 ns 0.6288464 V in both. Taken.
- Tolerances and method, 30 ns deck with `save` (amplitude over 25-30 ns, f over 35 cycles, mean
  current):

| option | transient s | amplitude V | f GHz | I mA | verdict |
|---|---|---|---|---|---|
| KLU, `save` (the benches now) | 25.4 | 0.628381 | 2.292008 | 2.086866 | |
| + reltol 2e-3 | 25.6 | 0.628380 | 2.292007 | 2.086874 | not taken: no gain |
| + method gear | 30.3 | 0.627973 | 2.289088 | 2.090225 | not taken: slower, f -0.13 % |
| + abstol 1e-10, vntol 1e-5 | 24.3 | 0.628382 | 2.292008 | 2.086866 | not taken: inside the timing noise |

The benches now `save` only the vectors they write (tran, Monte Carlo, drive). Earlier, and kept:
KLU (~3x on R + C, docs/dco/rc-extraction.md), one thread per run and one run per CPU
(`finetank/sim.py`), binary raw files read by name. The 10 ps step of the relative benches stays as
measured in issue 20; the sweeps keep 5 ps (10 ps moves f by -0.16 %).

## A faster extracted view: the reduced R + C set
`finetank/reduce.py` eliminates every extraction node that is no pin and no terminal of a device,
has at most `max_degree` resistor neighbours and a time constant C/G of at most `tau_max`, by the
star-mesh transform (exact for the resistors at every frequency); the node's capacitors go to its
neighbours in proportion to their conductances (first order in omega C/G; 0.1 ps is 0.00016 of a
2.6 GHz period). `blocks/dco/pex.py` writes it beside the full set; the short form's `extracted`
view simulates it while `blocks/dco/reduced_view.yaml` holds (`blocks/dco/reduced.py`): made by
`make reduced-check` at the first three check points (corner-word deck: frequency, amplitude,
current of all ten words; start-up bench: t90 of both words), full against reduced, it must hold
today's reduction parameters and the fingerprint of today's full extraction (element counts, sum of
R, sum of C), every word inside the issue's numbers (frequency 0.05 %, amplitude 1 %, current 1 %,
start-up 0.5 ns), and the reduced set smaller: the same devices on fewer nodes and fewer R and C
elements, counted (the check's wall seconds, six decks at once, moved by several % between runs:
779 against 763 s in a check of commit 5d2717c whose run was not recorded, 694 against 606 s in run
9691d9d, same numbers otherwise). Otherwise CI
simulates the full set and says so, and a tool-tier test fails. `make signoff` always simulates the
full set.

The committed record (run 9691d9d: `make reduced-check` on a clean tree; tt 27 C 1.8 V, ss 125 C
1.62 V, ff -40 C 1.98 V, extracted, ten corner words and two start-up words each), largest
differences: frequency 2.4e-4 % (limit 0.05 %), amplitude 1.9e-2 % (1 %, at ff -40 C), current
2.7e-4 % (1 %), t90 1.2e-5 ns (0.5 ns). Reduced set: 1278 nodes against 1932, 2309 resistors and
1048 capacitors against 2198 and 1602, 249 devices in both.

Choice of `max_degree` (30 ns deck above, one deck per CPU; run not recorded, the timings came in
with commit b2c59e9): full 31.3 s; 3: 25.6 s (1925 -> 1457 nodes); 4: 23.1 s (1271 nodes, 2304
resistors, 1041 capacitors); 6: 26.7 s (1096 nodes but 2626 resistors: the fill-in costs more than
the nodes save). Amplitude 0.628382-0.628384 V and f 2.292008 GHz in all four. The check of
max_degree 3 on commit 0c43cb0 (three points, ten words each; run not recorded) found the largest
differences f 2.0e-4 %, amplitude 5.9e-3 %, current 2.9e-4 %, t90 1.6e-5 ns, and 669 CPU-s against
755; the committed record is max_degree 4 (above).

Tried and left out (run not recorded; came in with commit f6c5a31): parallel fingers merged into one
device (m = N) with their drain, gate and source contact resistors kept: 249 -> 54 devices (MiM
units kept), 3x faster; but each finger's body terminal sits on the VSS wiring that carries the tail
current, and no single node stands for 22 of them: tying the body terminals moved f +0.125 %
(amplitude +0.37 %), the first finger's body node -0.20 % (-0.8 %), a star of 10 ohm per finger
+0.063 % (+0.38 %); all outside 0.05 %.

## What is left
The DCO's part was 35-42 min against 20 (runs 6e22eeb, 243af58, 170d641; 28 min in run abcd66e),
its plan about twice its share in two views. Where it can come
from (each is work of its own, not done here):
- the coarse hold (18 ns per coarse step: 306 of the short coarse deck's 338 ns) is
  set by the switch nodes' settling through the bias resistors (tau ~1.5-2 ns). By hand analysis an
  off bit loads the tank with Re(Y) ~ (C_mim / (C_mim + C_x))^2 / R_bias (omega R_bias (C_mim + C_x)
  ~ 15 >> 1), so a smaller R_bias costs Q, and the amplitude has 1 % margin in the Monte Carlo: a
  faster bias needs another circuit (e.g. a switched low-ohm path while the code changes);
  - tried on commit c36a12f (schematic, tt 27 C 1.8 V, the short coarse deck's 20 words in another
    order, with a one-off script that was not kept; run not recorded): the words in five chains in
    which each step only switches units on ([2, 6, 30], [4, 5, 7, 23], [8, 28, 29], [16, 24, 27],
    then (0, 0), (0, 8), 1, 3, 15, 31, (31, 15)), 18 ns after a step that switches a unit off and a
    shorter hold after one that only switches units on. A unit switched on does not settle faster:
    both its switch nodes go to 0 V through the same bias resistors (the switch joins dp to dn, and
    nothing else pulls them down). The switch nodes still moved 226-309 mV per window with 6 ns
    holds, 31-62 mV with 8 ns, 2.1-5.1 mV with 11 and 12 ns (not settled), and settled with 13 ns:
    273 ns of transient against 338 ns (-19 %), the same frequencies within 0.01 MHz. Not taken: the
    gain is a fifth of one deck in the schematic view, and the extracted wiring's time constants
    were not measured. A pull-down device from each switch node to VSS, on with the unit, would make
    the on-step fast (then 4 holds of 18 ns and 13 short ones); that is a change to the circuit and
    the tiles, left for the two new cores (issues 34 and 35);
- the drive bench: 2.1 CPU-s per simulated ns (a 2 ps step and an operating point for each of 16
  runs): 344 CPU-s of the extracted 2560 for 33 ns (run 6e22eeb); a coarser step moves the fitted
  capacitances, so the agreement figures move (not tried);
- the Monte Carlo's 3420 ns at 5 ps: its figures are relative (start-up, MSB step) or the amplitude;
  the 10 ps step would move the amplitude (not measured);
- done in commit 243af58 (run not recorded for these timings): each deck read the kit's whole
  library (every corner's section and includes), 3.35 s a deck; a library of the deck's own corner
  (its section and the _mm variant) loads in 0.16 s with the same numbers (an nfet's operating
  current -4.67987e-05 A both ways; the code-stepped deck and the drive bench at tt 27 C 1.8 V
  bit-identical). Cutting the FET bins to the used lengths (36 of 96) had saved 0.2 s only.
