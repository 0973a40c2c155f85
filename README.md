# fine-tank

The analog front end of an all-digital PLL on SKY130, designed in the open: a digitally controlled LC
oscillator (DCO, 2.1-2.6 GHz) in the least area we can get, and next the blocks around it (ETSPC
divide-by-2 chain, output path with tri-state buffer, frequency detector, a second DCO). Each block is
kept honest by views that must agree: a behavioural model and the transistor circuit, before and after
extraction. The product brief is `../shared/brief.md`, cited as "the brief, section <the words its
paragraph opens with>". Two papers are cited by title and section where their results are used:
- "Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator in 0.18 um CMOS",
  section 2.1 (Core of the DCO): the sizing loop and the second, overlapping DCO; its section 2.4
  (Tri-state buffer) and section 2.5 (Frequency divider) for blocks not built yet;
- "CMOS Digital Controlled Oscillator with Embedded DiCAD Resonator for 58-64GHz Linear Frequency
  Tuning and Low Phase Noise", section IV (Measured DCO Performance), eq. 5: the w^4/R_p^3 trend of
  the phase noise across codes.

A measured figure names the run that made it as "run <commit>" (a clean commit of this repository).
A one-off measurement that no clean run made is not stated as a figure: the reasoning it led to is
kept in words, its numbers stay in git history. `tests/test_docs.py` holds every commit a document
names to this repository's history. It fails on a hand-written document under docs/ or this README
that says, in one of the phrases the test lists, that a figure has no run; and on a paragraph of this
README or of a hand-written document under docs/ (docs/ci-budget.md, docs/dco/hand-analysis.md,
rc-extraction.md, settle.md; not the generated datasheet and sign-off report) that states a number
with a unit of time, frequency, current, voltage, resistance, capacitance or percent (outside
quotes) and names neither a run ("run <commit>"), a hand calculation ("by hand", "hand analysis"), a
limit, the brief nor the spec. It reads no more than that: the run a paragraph names is not matched
against its figures.

## The two commands
On a fresh `chip` machine (needs `$PDK_ROOT` and `$PDK`, e.g. /opt/pdk and sky130A):

```
make all      # installs .venv (jinja2 numpy scipy spicelib matplotlib pytest PyYAML gdstk), then runs
              # every block's short flow: netlist -> layout, DRC, LVS -> extraction -> benches at the
              # check points in every view -> spec check -> faults -> datasheet
make test     # the test command (scripts/test.sh): unit tests, the not-yet-met list, every block's
              # short flow (as `make all`), the tool-marked tests; prints each stage's time
```

`.ci/run` runs `python3 -m finetank.tools --install`, `make venv` and `make test`, with HOME set to an
empty folder it makes (nothing in the flow reads the user's files: Magic gets the kit's rc file,
netgen the kit's setup file, KLayout runs with `-b` or `-nc -rx`, ngspice each run folder's
`.spiceinit`). `finetank/tools.py` (standard library only, it runs before the venv exists) holds the
table of the tools the flow calls and checks each one's version:

| tool | version command | needs | Debian 13 package (installed when the tool fails) |
|---|---|---|---|
| python3 (+ venv) | `python3 --version` | 3.11 or newer | python3, python3-venv |
| make, git | `--version` | any | make, git |
| ngspice | `ngspice -v` | 45 | none (Debian's is 44.2, too old) |
| magic | `magic --version` | 8.3 or newer | none |
| netgen | `netgen -batch quit` | 1.5 or newer | netgen-lvs (its command `netgen-lvs` is taken too) |
| klayout | `klayout -v` | 0.28 or newer | klayout |
| openvaf | `openvaf --version` | runs, prints OpenVAF | none |
| `$PYTHON_EXE` (where set) | imports `klayout.lay` | klayout 0.28 or newer | none |

`apt-get update` and `apt-get install -y` run only when a tool fails; then every tool is checked
again, and a tool still missing or at a wrong version fails CI, naming the version found and the one
needed. `python3 -m finetank.tools` checks without installing. The spec's `pdk` must name a kit
folder under `$PDK_ROOT` (`$PDK_ROOT/<pdk>/libs.tech`), and `$PDK`, where set, that same kit.

Everything generated goes to `build/<block>/` (git-ignored), the datasheet too: `make datasheet
BLOCK=<block>` (CI's datasheet stage) writes `build/<block>/datasheet/datasheet.md` and its `img/`,
so no stage edits a tracked file and the tree stays the commit every result records. The committed
`docs/<block>/datasheet.md` and `docs/<block>/img/` are that folder of a clean CI run, copied
(`python -m finetank.datasheet --block <block>` writes them into docs/ from `build/<block>/`). The datasheet's header names its
run as "run <commit>" only when every simulated row records one clean commit; otherwise it says "not
one clean run" and what the rows record, and `tests/test_docs.py` fails on it once committed.

## A block is a folder
```
blocks/<block>/
  spec.yaml      the single source of truth: pins, conditions (corners x temperatures x supplies x
                 views, the CI check points, settle tolerances), the benches, every figure with its
                 limit, the brief's row and figure it quotes, and the bench that measures it
  params.yaml    its sizes (tunable numbers are data)
  block.py       its hooks for the shared flow: render (netlist), layout (the generator returns the
                 netlist it draws), extract, JOBS (its benches), measure (bench results -> figures),
                 datasheet sections, its own CI stages
  templates/     Jinja2: the block's netlist and its benches (pure templates of DUT x condition point)
  ...            its own Python (benches, sizing loop, behavioural models)
finetank/        the shared flow; it names no block
  block.py       loads a block (by name or folder) and checks its hooks against its spec
  spec.py        loads and validates a spec (errors name the file and the key; no limit looser than
                 the brief's figure; its pdk is the kit under $PDK_ROOT)
  tools.py       the external tools the flow calls, their versions and Debian packages (.ci/run)
  tech.py        the kit's folder (pdk_dir(), the one place that reads $PDK_ROOT/$PDK) and layout rules
  brief.py       reads ../shared/brief.md and holds each spec against its table
  pvt.py         condition points; the CI check set and the full sign-off space; which benches a point needs
  characterise.py  runs a block's benches at a set of points (parallel ngspice) -> build/<block>/results/
  check.py       holds every figure at every point it declares; a point not simulated is a failing row
  notmet.py      the not-yet-met list (not-yet-met.yaml)
  faults.py      planted-fault harness: each fault a patch (or mutator) from tests/cases/faults/<block>/
                 planted in a copy of the sources, its named check and expected reason, beside the
                 same check on an unpatched copy
  layout/        Magic Tcl written by Python (canvas, shapes), Magic + KLayout DRC, netgen LVS, checks
  pex.py         extracted netlists -> simulation subckts
  devices/       shared devices: the spiral inductor (model from geometry, read-back from GDS)
  datasheet.py, signoff.py, flow.py (the stages), ideal.py (no ideal element in a signed-off netlist)
```
Adding a block adds a folder. `tests/cases/blocks/inv/` is a tiny example block (an inverter) that the
flow takes through spec, bench, layout, DRC, LVS and the spec check in the tool-marked tier
(`tests/test_example_block.py`).

## Flow (Makefile targets; `BLOCK=dco` is the default)
| target | what |
|---|---|
| `make BLOCK=dco <stage>` | `spec`, `netlist`, `layout` (= `drc`, `lvs`), `pex`, `sim` (schematic view at the check points), `postsim` (the extracted views), `check`, `faults`, `datasheet`, and the block's own: `readback`, `mc30`, `veriloga`, `sizing-check` |
| `make dco` / `make all` | the short flow of one block / every block (`python -m finetank.flow ci --block dco`) |
| `make sizing BLOCK=dco` | the DCO sizing loop ("Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator in 0.18 um CMOS", section 2.1 (Core of the DCO)): L from the band, C_min measured, unit caps from the ratio, f_max with every switch off, then rounds of layout + R + C extraction that back-annotate the loop; writes its proposal to `build/dco/sizing.yaml`; accepted sizes are committed as `blocks/dco/params.yaml`. CI's `sizing-check` confirms the committed sizes still meet the loop's exit criterion on the extracted tile |
| `make reduced-check BLOCK=dco` | the reduced R + C set against the full one at three check points (corner words, start-up): writes `blocks/dco/reduced_view.yaml`, which CI needs to simulate the reduced set (docs/ci-budget.md) |
| `make signoff BLOCK=dco` | the whole space (5 corners x 3 temperatures x 3 supplies, both views), resumable, with progress; writes `docs/dco/signoff.md` (header names the commit) |
| `make mc300` | 300-run Monte Carlo |
| `make notmet` | prints the not-yet-met list |
| `make release` | refuses while the not-yet-met list holds a row |

## The spec check and the not-yet-met list
The brief's table is the floor. The spec loader refuses a limit looser than the brief's figure and
any `revisions` key (no limit is revised, whatever the brief allows). `tests/test_brief.py` reads
`../shared/brief.md` itself (`finetank/brief.py`; `FT_BRIEF` overrides the path, a missing brief fails
the test). It holds every row of the brief's table against every block's spec:
- the limit (at least as strict as the brief's number), the unit and the quoted text;
- the corners and temperatures the row names, or, where it names none, all five corners and all
  three temperatures.

The same test holds the brief's "Next release" items and planted faults: each is built, or it is a
row of the list.

Every figure declares the corners, temperatures, supplies and views it is held at (an axis it does
not name: the whole axis). CI holds every figure at the spec's check points (DCO: tt 27 C 1.8 V, ss
125 C 1.62 V, ff -40 C 1.98 V, fs -40 C 1.62 V, sf 125 C 1.98 V) in every view it names. A point runs
exactly the benches of the figures held there, each in its short form (CI) or its full form
(`make signoff`): the coarse sweep reads the carry codes of the bank and codes 0-8 instead of all 32,
the fine sweep its first carry codes and code 15, the .ac bench the short coarse codes; the smallest
coarse step, the top code, the fine LSB and the fine range are the full form's, shown on banks and on
the committed full sweeps in `tests/test_short_forms.py` (docs/ci-budget.md). These are failing rows:
- a declared point without a result, or a bench that did not run there;
- a missing report (DRC, LVS, layout summary, Monte Carlo), which names the file and has no count.

DRC counts, LVS, the layout checks (guard ring: diffusions not enclosed; shield: criteria not met,
thresholds in the spec) and the tile are figures too. `tests/test_gates.py` takes every gate just
past and just inside its limit, for each kind and side (max, min, strict, two-sided, each count,
NaN, each settle quantity, never started). Beside each case it plants the mutation it must catch.

`not-yet-met.yaml` is the one list. It holds every figure not met yet: block, figure, point, measured
value, limit, the brief's figure, and the issue that will close it (null when none is filed; the
reason says so). It also holds every block of the brief not built yet. CI prints it on every run.
The list cannot hide anything:
- a failing row not on it fails CI;
- a row on it that now passes fails CI;
- a row on it measured worse than its listed value fails CI. The tolerance is the spec's settle
  tolerance of the quantity the figure is read as (its `settle` key), else 0.1 % of its limit.

A row that no CI stage holds (a sign-off point) names the commit of the sign-off that measured it.
- CI holds it against the committed `docs/<block>/signoff.md`: same commit, same value.
- `make signoff` fails on a row whose commit is not the one it simulated that point at.
- `python -m finetank.notmet --propose build/<block>/spec_check_<set>.json --issue N --reason ...`
  prints a check's unlisted failing rows in the list's form, for review.

`make release` refuses while the list holds a row.

## Signed-off netlists, LVS and planted faults
- No ideal element: `finetank/ideal.py` is a whitelist (kit devices, the netlist's own subckts, the
  extraction's numeric parasitic R and C, and R/L/C/K inside the spiral's model cell). The netlist
  stage scans every rendered view and the pex stage every extracted netlist; a source, a K coupling,
  an R/C/L outside the model cell, a line, switch, XSPICE or OSDI instance, any element kind it does
  not know, or an `.include`/`.lib`/`.model` card fails the stage and names the line.
- LVS holds sizes exactly. The kit's netgen setup lets a device's W and L differ by 1 %, which hides
  a unit one W step off once netgen merges it with its parallel twins. The flow's setup
  (`build/<block>/layout/lvs_setup.tcl`, written by `finetank/layout/flow.py`) sources the kit's and
  then holds every kit device the reference netlist names to a slop of 1e-6 (`tech.LVS_SIZE_TOL`):
  tighter than the kit, never looser.
- LVS holds the finger count. The kit's setup adds parallel fingers' W and deletes nf, so two
  fingers of W/2 passed as one of W, and the pair drawn W 5.0 m=11 passed against W 2.5 m=22. The
  flow unfolds nf (W/nf per finger, m times nf) in copies of both netlists before netgen, and holds
  MOS fingers with `parallel {w critical}`: fingers merge only at the same W, and netgen compares
  their count.
- LVS holds the interface. netgen pairs top-level pins by name, so two ports swapped on a `.subckt`
  line passed while every instance by position was wired wrong. Magic now writes the extraction's
  ports in the spec's pin order (`Canvas.tcl(port_order)`), and the LVS stage compares the port
  order of the reference and of the extraction with the spec's pin list (`checks.port_check`; a
  difference fails LVS as kind `ports`, even when netgen matches).
- Planted faults are deliberate test bugs kept with the tests, never in the product: each is a patch
  (or a mutator script that edits a generated view) in `tests/cases/faults/<block>/`, listed in that
  folder's `faults.yaml` with the check that must catch it and the reason. `finetank/faults.py`
  copies the sources (the tracked files of `blocks/`, `finetank/` and the top level), applies the
  patch to the copy (a patch that does not apply, or changes nothing, fails the stage), runs the
  named check inside the copy, and runs the same check on an unpatched copy as the control (or, where
  the CI's benches ran the same bench at the same check point, reads that run). The layout check runs
  DRC in both tools, LVS and the layout checks on every copy; `clean` names the parts that must still
  pass there, so that the named check alone catches it. Cases that must pass sit just inside a limit.
  The product code takes no fault argument and names no fault (`tests/test_faults.py` greps it).
  The brief's five must be caught or CI fails; a missed fault of our own fails CI unless the
  not-yet-met list holds it as a fault row. The DCO's 21 cases:
  - the brief's five: `pair_third` (start-up bench at ss 125 C 1.8 V: no start-up), `msb_half`
    (tt coarse deck: monotonicity and agreement with the design's model fail), `tank_tail_short`
    (LVS net), `fine_drain_open` (LVS net, and the fine step 0 -> 1 gone on the C-only extraction;
    DRC's floating-metal rule flags fb0's stranded pin too), `mim_spacing` (capm.2a in both tools);
  - just past and just inside a limit: `mim_spacing_edge` (5 nm under capm.2a; both tools flag that
    rule alone) beside `mim_at_rule` (exactly at it: clean); `ref_w_past_tol` (MREF's W in the
    reference at 1 + 2e-6: an LVS property error) beside `ref_w_inside_tol` (1 + 0.5e-6: a match);
    `fine_w_grid` (one fine unit drawn one 10 nm W step wider) and `fine_w_ref` (the reference 5 nm
    wider), both now a finger-count error; `pair_startup_edge` (the pair's fingers 2.5 -> 1.62 um:
    start-up at ss 125 C 1.62 V just past 20 ns, `docs/dco/hand-analysis.md` section 7a);
  - the interface and the fingers, each with DRC clean on the same copy: `ports_ref_swapped`,
    `ports_ext_swapped` (outp and outn swapped on the reference's and on the extraction's `.subckt`
    line: kind `ports`), `nf_same_w` (MREF as nf=2 at the same W: a property error);
  - `pair_missized`, `net_open`, `no_shield`, `no_guard_ring` (LVS and DRC flag a missing ring too),
    `guard_ring_gap` (a 2 um gap in the ring's right side: the guard-ring check alone, LVS and DRC
    clean), `spiral_mismatch` (the spiral drawn 2 um narrower than its model cell: the read-back;
    LVS flags the met5 resistor's width too).

  In run a8f06b5 (2-CPU CI rehearsal, green) all 21 were caught or passed as they must. Faulted
  against control, in that run: `pair_third` no start-up at ss 125 C 1.8 V (word 31,15 ends at 0.27
  mV) against 9.50 ns; `msb_half` at tt 27 C 1.8 V: smallest coarse step -215.6 MHz and agreement
  9.63 % against 15.56 MHz and 0.26 %; `pair_startup_edge` 20.38 ns against the CI's run at 11.63 ns
  (limit 20 ns); `fine_drain_open` fine step 0 -> 1 of 0.0085 MHz against 2.33 MHz (the LSB
  2.32-2.33 MHz).

## Repeatable runs
Every ngspice run has one thread (`set num_threads=1` in its run folder's `.spiceinit`). The benches
that start from noise (start-up, the noise-sizing check, the Verilog-A phase-noise check) do not use
ngspice's `trnoise`: in ngspice 45 it gives another sequence on every run whatever the seed. They play
white Gaussian samples that numpy draws with a fixed seed (`finetank/noise.py`, one stream per
source) through ngspice's XSPICE `filesource`, piecewise linear like trnoise. The same deck run twice
gives identical numbers (`tests/test_noise.py`); over 10 seeds its mean t90 matched that of 10
trnoise runs within their spread (`docs/dco/settle.md`, "Noise sources": a one-off comparison,
which a clean run cannot repeat for trnoise, so its numbers are not restated).

## Views of the DCO (files)
- schematic: `build/dco/netlist/dco_sim.spice` (spiral as its lumped model), `dco_lvs.spice`
- extracted R + C (signed off, `extracted`): `build/dco/pex/dco_pexrc_sim.spice`; in CI (short form) the
  reduced set `dco_pexrcred_sim.spice` (`finetank/reduce.py`: nodes with at most 4 resistor neighbours and
  C/G within the limit `tau_max`, 0.1 ps, eliminated exactly), while `blocks/dco/reduced_view.yaml`
  (which sets both) holds for today's extraction
- extracted C only (`extracted_c`): `build/dco/pex/dco_pex_sim.spice`
- behavioural: `blocks/dco/behav.py` (Python) and the Verilog-A view (`blocks/dco/templates/dco.va.j2`,
  compiled by OpenVAF into `build/dco/va/`)

## Conventions (DCO)
- Coarse code: bit i = 1 switches 2^i MiM units on (frequency down).
- Fine code (datasheet, model): bit j = 1 puts 2^j MOS caps at high C (frequency down). The pins `fb<j>`
  are active-low: `fb<j>` at VSS is high C (S/D at VSS, inverted channel).
- Device W/L in the netlists are in um (the kit models set `.option scale=1e-6`).

## Circuit (DCO, `docs/dco/hand-analysis.md` section 13)
NMOS cross-coupled pair on a centre-tapped met5 spiral; tail mirror (15 x 8/0.5 um, ratio 30 to MREF
beside it) fed by its own branch of a constant-gm (beta-multiplier) reference set by res_xhigh_po, so the
tail's gate capacitance stays outside the reference's loop; the start-up senses the reference's own
diode; tail-gate RC filter; 5-bit binary MiM coarse bank whose switch nodes are biased through per-bit
res_xhigh_po to the bit's complement (an inverter per bit inside the block: off at VDD, on at VSS,
one time constant of 1.0 ns by hand); 4-bit nfet MOS-cap fine bank. The pin interface is
`dco VDD VSS outp outn cb0..cb4 fb0..fb3`.

## Packages
Python packages from PyPI into `.venv`: jinja2, numpy, scipy, spicelib, matplotlib, pytest, PyYAML, and
gdstk (GDS reading for the spiral read-back and layout checks). spicelib reads ngspice's binary raw files:
every bench writes its vectors with `write <file>.raw <vectors>` (`set filetype=binary`, full double
precision) and `finetank.sim.read_raw` reads them by name (`RawRead`), so a missing or misnamed vector
is an error naming the file and the vectors it holds, never a column taken by position. Nothing else
is fetched.

## CI budget (issue 21, docs/ci-budget.md)
Each block's share of the brief's 60 minutes is in `ci-budget.yaml` (DCO 20 min on 2 CPUs). The spec
holds it as counted budgets: simulated transient ns per view and ngspice runs, the figures whose bench
is `ci_plan` (DCO: schematic <= 4100 ns, extracted <= 1300 ns, decks without the transistors <= 9000
ns, <= 120 runs). `finetank/budget.py` counts CI's plan from what each bench and stage declares (the
block's `COST` and `STAGE_COST`); `flow.ci` parses every deck it runs and fails a stage that runs
more than its plan; `tests/test_budget.py` holds one ns or one run past each limit as a failure. The
DCO's plan is over its share in the schematic (8078 ns) and extracted (3974 ns) views (counted in run
abcd66e): both rows are on the not-yet-met list. Cuts so far: the short forms of the sweeps (338 +
62 ns of sweeps per point and view instead of 590 + 110, counted), `save` of the written vectors only
(a few % of a deck), and the reduced R + C set in CI (fewer nodes and elements, counted; the
reduced-check's decks took 606 against 694 s of wall time in run 9691d9d, six decks at once, and its
largest difference was a fiftieth of the issue's number or less); docs/ci-budget.md gives each with
the run that measured it.

## How long it takes (CI on 2 CPUs)
Latest timed run: run 77cc6ab (2-CPU CI rehearsal on a clean clone, green): `.ci/run` 2307 s
(38.5 min) from its first line to its exit, the tools check and pip included (`scripts/test.sh` 2287
s of it: unit tests 160 s, the DCO part 2024 s with postsim 1237 s, tool tests 102 s), against the
brief's 60 minutes (the brief, section CI). Run ba6da8a, the same decks before the last review's
fixes, took 2151 s (postsim 1129 s). It is `ci-budget.yaml`'s `measured` entry:
`finetank/budget.py` holds it as the row project / ci_minutes (`python -m finetank.budget` prints it),
which fails over 60 minutes and must then be on the not-yet-met list; `tests/test_docs.py` holds this
line and that entry together. The runs before ba6da8a below were timed by `scripts/test.sh` alone
(run abcd66e: 1783 s).

Every run below is `taskset -c 0,1 bash .ci/run` on a clean clone, with an empty HOME, every ngspice
run at one thread and nothing else running. The first column is run a8f06b5 (2026-12-17, issue 31:
the planted faults as patches, each layout fault's copy through DRC in both tools, LVS and the layout
checks; green, `scripts/test.sh` 2893 s, about 49 min from `.ci/run`'s first line, pip included);
beside it what each stage ran, counted by the flow (`flow.ci` prints each stage's decks and simulated
ns and holds them against the plan, docs/ci-budget.md). Then runs 243af58 and 6e22eeb (issue 21's
decks, the same as a8f06b5's but for the faults) and run e95c7f5 (before issue 21); older runs are in
this file's history. The same decks took 1385, 1375 and 1916 s of postsim in runs 243af58, 6e22eeb
and a8f06b5, 1540 s in run 8343aa8, 1082 s in run 65abf64 (green, `scripts/test.sh` 1918 s, DCO part
1810 s, faults 198 s) and 1011 s in run abcd66e (green, `scripts/test.sh` 1783 s, DCO part 1686 s,
faults 195 s): on this machine the same run takes from 0.5 to 1.0 of the slowest's time. The faults
stage ran 137 s with the check and the datasheet in run 243af58 (before issue 31) and 254 s alone in
run a8f06b5: its ngspice decks are the same (9, 1174 ns), the rest is 19 layout copies at ~24 CPU-s
each (Magic 9 s, KLayout's DRC 12 s).

| stage | s (run a8f06b5) | decks, simulated ns | s (run 243af58) | s (run 6e22eeb) | s (run e95c7f5) | what runs |
|---|---|---|---|---|---|---|
| tools check, venv, unit tests, not-yet-met list, spec, brief | 23 (+ pip) | | 17 (+ pip) | 15 (+ pip) | 18 (+ pip) | |
| dco/layout (+ pex, read-back) | 27 | 0 | 20 | 19 | 34 | Magic draw, extract, DRC; KLayout DRC; netgen LVS (ports, fingers); R + C extraction and its reduced set |
| dco/sim | 274 | 48, 5960 (2000 of them without the DCO) | 262 | 307 | 630 | schematic benches at the 5 check points, short forms; the .noise sizing |
| dco/postsim | 1916 | 30, 3852 | 1385 | 1375 | 3717 | reduced R + C benches at the 5 check points, short forms |
| dco/sizing-check | 35 | 2, 46 | 57 | 54 | 64 | the committed sizes against the loop's exit criterion (2 extracted drive decks) |
| dco/mc30 | 213 | 6, 3420 | 251 | 224 | 315 | 30-run mismatch Monte Carlo at ss_mm 125 C 1.62 V, settled |
| dco/veriloga | 32 | 22, 6388 | 37 | 33 | 41 | Verilog-A view at the 10 agreement points, noise and pushing |
| dco/check, faults, datasheet | 257 | 9, 1174 | 137 | 110 | 178 | spec check against the list; 21 planted fault cases, each in a patched copy beside its control |
| **DCO part** | **2756** (46 min) | **117, 20840** | **2150** | **2123** | **4983** | issue 21 sets the DCO's share at 20 min: not met (issue 21 blocked, see docs/ci-budget.md) |
| tools (pytest tool tier) | 114 | | 133 | 137 | 191 | reads the flow's outputs; the example inverter block through its flow |
| **total** | **2893** (48 min) | | **2303** | **2276** | **5192** (87 min) | brief: 60 min (hard limit 120) |

Since issue 19 the brief's rows that name no corner (start-up, fine LSB, fine range, monotonicity,
phase noise, agreement) are held at all five corners. The fs and sf check points now run the
sweeps, start-up, .ac and drive benches too, which added ~470 s to the extracted stage (postsim 2257 s
in run 0ef37ad against 1786 s in run bf59944).

Where the time goes: the reduced R + C netlist (~1280 nodes, ~2300 resistors, 249 devices: the
record of run 9691d9d) costs ~0.7 s of CPU per simulated ns at a 5 ps step (run 6e22eeb). Every
figure is read from a settled run (`docs/dco/settle.md`): the sweeps are code-stepped transients
(coarse: 20 words in CI, 34 in sign-off, 20 ns then 18 ns per coarse step; fine: 8 words in CI, 16
in sign-off, 6 ns per step), the start-up runs 60 ns and the code-stepped settling deck 215 ns, both
at a 10 ps step (they read only quantities relative to the same run). The hold per coarse step is
set by the switch nodes, which must move < 2 mV between the two closing windows (tau ~ 1-2 ns after
a 1.8 V swing through the bias resistors: 1.0 ns by hand, `docs/dco/hand-analysis.md` section 13; by
hand analysis, docs/ci-budget.md, an off bit's loss conductance on the tank grows as 1/R_bias, so a
faster bias costs Q). Each deck reads a library of its own corner (its section and the _mm variant,
`sim.model_lib(corner)`): pointed at the whole library, ngspice reads every section's includes,
2.4 s for a one-transistor deck; one corner's take 0.16 s, with the same drain current (timed on a
clean checkout of commit ba1e662, docs/ci-budget.md). Earlier cuts (issue 12): the sizing loop
(652 s in run e1f15e9) became a 52 s check of the committed sizes (run ddb071e); the noise bench
runs once per P/T/V; the tool tests read the flow's outputs; LVS-judged faults skip DRC and the
resistance view; each deck reads a model library cut to the transistors we use.

ngspice runs one process per CPU, each with one thread: every run folder's `.spiceinit` is the kit's
spinit plus `set num_threads=1` (`finetank/sim.py`; OMP_NUM_THREADS alone does not set ngspice's
thread count), and `OMP_WAIT_POLICY=PASSIVE`: with its default spinning OpenMP wait, several
concurrent decks starved each other.
