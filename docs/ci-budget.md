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
  fails, naming both. In run ba1e662 (2-CPU CI rehearsal of a clean clone; its log) every stage
  ran exactly its plan: sim 48 decks, 5960.08 ns; postsim 30 decks, 3852.08 ns; sizing-check 2
  decks, 45.8333 ns; mc30 6 decks, 3420 ns; veriloga 22 decks, 6387.83 ns; faults 9 decks, 1174
  ns; 117 decks in all, the plan's `ci_runs`. Run a8f06b5 ran the same counts (the README's table).
- `tests/test_budget.py`: the plan one ns (one run) past each limit fails, at the limit passes; one
  view past its limit while the others pass fails that row alone; a stage one deck or 10 ps over its
  plan fails, 1 ps (inside the decks' 6-digit print) does not; unreadable decks and a bench without
  a cost are errors; the shares sum to at most 60 and name every block built or listed.

## The DCO's budget (its limit: 20 min on 2 CPUs = 2400 CPU-s)
CPU-s per simulated ns in run ba1e662 (the 2-CPU CI rehearsal of a clean clone: short forms, the
extracted view the reduced R + C set, two decks at once on the 2 CPUs, each at one thread). Each
row is a bench's `seconds` (its wall time, its own reading of the raw files included, read as CPU-s)
in that run's `build/dco/results/check/schematic.json` and `extracted.json`, summed over the five
check points, over the transient ns its decks there ask for (`finetank.budget.deck_cost` of each
deck that run wrote). These are that run's numbers: the results files are build outputs that every
run overwrites, so the table is not read from a tree.

| view, bench (ns of its decks per point) | step | s over 5 points, run ba1e662 | CPU-s / ns |
|---|---|---|---|
| schematic, sweeps (400: coarse 338, fine 62) | 5 ps | 230.2 | 0.12 |
| schematic, code steps (215) | 10 ps | 62.4 | 0.058 |
| schematic, drive (35.4: 17 operating points) | 2 ps | 52.4 | 0.30 |
| extracted (reduced R + C), sweeps (400) | 5 ps | 1191.7 | 0.60 |
| extracted (reduced R + C), code steps (215) | 10 ps | 351.8 | 0.33 |
| extracted (reduced R + C), start-up (120) | 10 ps | 174.8 | 0.29 |
| extracted (reduced R + C), drive (35.4: 17 operating points) | 2 ps | 235.4 | 1.33 |

The 2400 CPU-s were split when the budgets were set (commit f6c5a31, issue 21), from the rates run
64b5593 measured for the full forms on the full R + C set (six decks at once on an 8-CPU machine;
this file's git history has that table): ~300 for what is not ngspice (layout, DRC, LVS, extraction,
the layout faults, the check, the datasheet), 700 for the schematic view (its limit of 4100 ns at
0.17 CPU-s per ns), 1300 for the extracted views (the limit of 1300 ns at 1.0), ~110 for the decks
without the transistor circuit (Verilog-A view, noise-source checks: the limit of 9000 ns), and the
runs' start-up (at most 120 runs). Run ba1e662's rates in the table are below the split's but for
the drive bench's (0.30 schematic, 1.33 extracted).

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
alone counted more per view (the count is in this file's git history).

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
  short decks of run ba1e662 (the extracted view the reduced R + C set) give the same top code at
  all ten, the smallest coarse step within 0.0067 MHz (schematic) and 0.0047 MHz (extracted), the
  fine LSB within 0.0001 / 0.018 MHz and the fine range within 0.02 % / 0.09 % of the full decks of
  run 64b5593 (the test's bounds: 0.3 MHz, twice the settle tolerance of a frequency, and 1 %). The
  test holds the committed short decks of `tests/cases/dco_sweeps_short.yaml` to those bounds; they
  were made on a work tree of f6c5a31, before the reduced set, and their schematic sweeps are run
  ba1e662's to the digits the file keeps.
- Cost at the same check points (CPU-s summed over the benches): run ba1e662's short forms took
  2015 s in the extracted view (the reduced R + C set, two decks at once on 2 CPUs) and 45-48 s per
  schematic sweep deck, against 6404 s and 145-150 s for run 64b5593's full forms (the full R + C
  set, six decks at once on 8 CPUs). The two runs differ in the extracted set and in the machine's
  load as well as in the form, so the ratio is not the short forms' alone; by count the short
  sweeps simulate 338 + 62 ns per point and view against 590 + 110.
- The code-stepped settling deck, the start-up bench, the drive bench and the Monte Carlo keep
  their one form.

## Solver options, each measured
Extracted R + C tile, at the spec's check point tt 27 C 1.8 V, word (16, 8), from the operating
point with a kick, 5 ps step, one deck beside six others (so the times carried a few % of noise).
These were one-off decks on a work tree that no clean run repeated: the choices and their reasons
are kept here, their timings and read-outs are in this file's git history only.
- `save` of the written vectors only, against every vector kept (KLU both), on a 10 ns deck: a few
  % less transient time, the same amplitude to the printed digits. Taken.
- Tolerances and method, on a 30 ns deck with `save` (amplitude, frequency over the closing cycles,
  mean current): reltol 2e-3 gave no gain; method gear was slower and moved f by more than the
  reduced set's limit (0.05 %); abstol 1e-10 with vntol 1e-5 stayed inside the timing noise. None
  taken.

The benches now `save` only the vectors they write (tran, Monte Carlo, drive). Earlier, and kept:
KLU (several times faster on R + C, docs/dco/rc-extraction.md), one thread per run and one run per CPU
(`finetank/sim.py`), binary raw files read by name. The 10 ps step of the relative benches stays as
measured in issue 20; the sweeps keep 5 ps (10 ps lowers f by 0.09-0.18 %: run ba1e662's start-up
words against the same words at 5 ps, docs/dco/settle.md).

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
elements, counted (the check's wall seconds, six decks at once, move by several % between runs of
the same decks: 694 against 606 s in run 9691d9d, full against reduced). Otherwise CI
simulates the full set and says so, and a tool-tier test fails. `make signoff` always simulates the
full set.

The committed record (run 9691d9d: `make reduced-check` on a clean tree; tt 27 C 1.8 V, ss 125 C
1.62 V, ff -40 C 1.98 V, extracted, ten corner words and two start-up words each), largest
differences: frequency 2.4e-4 % (limit 0.05 %), amplitude 1.9e-2 % (1 %, at ff -40 C), current
2.7e-4 % (1 %), t90 1.2e-5 ns (0.5 ns). Reduced set: 1278 nodes against 1932, 2309 resistors and
1048 capacitors against 2198 and 1602, 249 devices in both.

Choice of `max_degree`: a node with n resistor neighbours leaves n(n-1)/2 resistors among them, so
a larger degree removes more nodes but adds fill-in. On the 30 ns deck above (one-off timings on a
work tree, in this file's git history only) 4 was the fastest of 3, 4 and 6, with the same amplitude
and frequency as the full set to five digits; at 6 the fill-in cost more than the nodes
saved. The committed record is max_degree 4 (above, run 9691d9d).

Tried and left out: parallel fingers merged into one device (m = N) with their drain, gate and
source contact resistors kept (249 -> 54 devices by count, MiM units kept). Each finger's body
terminal sits on the VSS wiring that carries the tail current, and no single node stands for 22 of
them: tying the body terminals to one node, to the first finger's body node, or through a star of
equal resistors each moved the frequency by more than the reduced set's limit of 0.05 % (one-off
decks on a work tree; their numbers are in this file's git history only).

## What is left
The DCO's part was 35-42 min against 20 (runs 6e22eeb, 243af58, 170d641; 28 min in run abcd66e),
its plan about twice its share in two views. Where it can come
from (each is work of its own, not done here):
- the coarse hold (18 ns per coarse step: 306 of the short coarse deck's 338 ns) is
  set by the switch nodes' settling through the bias resistors (tau = 1.0 ns by hand, hand analysis
  section 13, more with the extracted wiring). By hand analysis an off bit loads the tank with Re(Y)
  ~ (C_mim / (C_mim + C_x))^2 / R_bias (omega R_bias (C_mim + C_x) ~ 15 >> 1), so a smaller R_bias
  costs Q, and the amplitude has 1.0 % margin in the Monte Carlo's worst run (run ba1e662): a
  faster bias needs another circuit (e.g. a switched low-ohm path while the code changes);
  - tried on commit c36a12f (schematic, tt 27 C 1.8 V, with a one-off script that was not kept, so
    no clean run holds its numbers; they are in this file's git history only): the short coarse
    deck's 20 words in another order, in five chains in which each step only switches units on
    ([2, 6, 30], [4, 5, 7, 23], [8, 28, 29], [16, 24, 27], then (0, 0), (0, 8), 1, 3, 15, 31,
    (31, 15)), 18 ns after a step that switches a unit off and a shorter hold after one that only
    switches units on. A unit switched on does not settle much faster: both its switch nodes go to
    0 V through the same bias resistors (the switch joins dp to dn, and nothing else pulls them
    down), so the shorter hold could only be cut to most of the 18 ns before the switch nodes failed
    the 2 mV proof, and the deck shrank by less than a fifth. Not taken: that gain is a fraction of
    one deck in the schematic view, and the extracted wiring's time constants were not measured. A
    pull-down device from each switch node to VSS, on with the unit, would make
    the on-step fast (then 4 holds of 18 ns and 13 short ones); that is a change to the circuit and
    the tiles, left for the two new cores (issues 34 and 35);
- the drive bench: 2.1 CPU-s per simulated ns (a 2 ps step and an operating point for each of 16
  runs): 344 CPU-s of the extracted 2560 for 33 ns (run 6e22eeb); a coarser step moves the fitted
  capacitances, so the agreement figures move (not tried);
- the Monte Carlo's 3420 ns at 5 ps: its figures are relative (start-up, MSB step) or the amplitude;
  the 10 ps step would move the amplitude (not measured);
- done in commit 243af58: each deck read the kit's whole library (every corner's section and
  includes); a library of the deck's own corner (its section and the _mm variant,
  `sim.model_lib(corner)`) loads in a fraction of that time with the same numbers. Timed on a clean
  checkout of commit ba1e662 (2026-12-18, one CPU, `ngspice -b` three times each way, wall time, a
  deck of one nfet 1/0.15 um at V_GS = V_DS = 0.9 V and `op`): 2.37-2.42 s with the whole library
  (`.lib ... tt` pointed at `sim.model_lib()`), 0.16-0.17 s with the tt corner's, drain current
  -3.28893e-05 A both ways. (The earlier timings of commit 243af58, and the FET-bin cut's, were
  one-offs on a work tree; they are in this file's git history only.)
