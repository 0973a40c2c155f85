# Settled quantities (issue 13, deliverables 1-3)

A frequency, amplitude or current is read only after every node of the circuit has settled, and the
bench proves it. `finetank/settle.py` (shared, names no block) does the proof; the DCO's benches
(`blocks/dco/benches/tran.py`, `jobs.py`) record what it needs and `blocks/dco/block.py` `measure`
turns a run that did not settle into NaN figures with the note `not settled (<run>: <quantity> moved
<x> > <tolerance>; ...)`, so the row fails and reports no number.

## The proof
Every transient ends in two consecutive windows A and B (the halves of the closing span the figures
are read over). Each window is cut to whole cycles of v(outp) - v(outn) (first to last rising zero
crossing inside it), so a node that carries the carrier (the switch nodes swing with the tank)
leaves no residue in its mean: with plain windows the switch-node means of a settled run beat by
several mV (a one-off on a work tree, its numbers in this file's git history). Cut to whole cycles,
the switch-node means of run ba1e662's settled corner words and sweep steps (kick-started, 2 x 2.5
ns) moved at most 0.055 mV from A to B in the schematic view and 1.3 mV in the extracted one, against
the 2 mV tolerance. Per window: frequency (cycles / time between the first and last crossing),
amplitude (mean half peak-to-peak per cycle), mean supply current, mean voltage of every probed net.
From A to B each must move less than its tolerance (spec.yaml `conditions.settle`, each with its
reason, validated by `finetank/spec.py`):

| quantity | tolerance | |
|---|---|---|
| frequency | 0.15 MHz | 0.1 of the brief's 1.5 MHz fine LSB (the strictest LSB) |
| differential amplitude | 1 % | |
| mean supply current | 1 % | |
| every probed net's mean voltage | 2 mV | |
| every probed net's mean, in each window | inside 0 V .. VDD, widened by 300 mV (`rails`) | not a movement: a net outside its supply is no state of the circuit |

What two windows can prove: a drift with time constant tau moves a quantity by about W/tau of its
remaining excursion between windows W apart. The benches that start from `.op` (words, sweeps) begin
with the bias and switch nodes at their DC values, so little is left to drift there; the benches that
start from a supply ramp (start-up, code steps) displace the switch nodes (the ramp couples through
the MiM units), and there the check saw at once the issue-12 circuit's drift through 150 kOhm
(tau ~ 75 ns by hand, hand analysis section 13).

**A still run is not always a circuit state.** The first sign-off batch of the issue-13 second pass
(a batch on a work tree that no clean run repeated; its numbers are in this file's git history) found
the code-stepped deck at sf and ss, -40 C, at the spec's lowest supply (extracted) "not settled" in
its power-up segment: the oscillator never started there, and the probed switch node dn0 sat
kilovolts outside the supply. The deck's operating point (supply at 0 V at t = 0) was already there:
its code pins started at their logic levels (the supply's final value) while the supply was 0 V, and
ngspice's Newton iteration settled on a spurious solution, one the kit's res_xhigh_po model makes
possible: its body resistance, R (1 - bp2 + bp2 sqrt(1 + (bq2 Efac |V|)^2)) with bp2 = -0.1228,
turns negative beyond ~60 V across a 0.35 x 4 um bias resistor (by hand from the model card,
`libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice`). Such a node may sit perfectly
still, so the movement checks above cannot see it. Two changes:
- the decks that ramp the supply (start-up, code steps) ramp the code pins with it (0 V at t = 0, the
  word's levels at the end of the supply ramp), as logic on the same supply does; the two points then
  settled (sign-off points, which CI does not run);
- the settle proof holds every probed net's mean in both windows inside 0 V .. VDD widened by the
  spec's `conditions.settle.rails` (300 mV): a net outside is "not settled (... outside the rails)",
  and the row fails (`tests/test_gates.py`, `tests/test_settle.py`, just past and just inside each
  side).

The probed nets are data of the block: `blocks/dco/params.yaml` `settle_probes` (today tail, nbias,
ngate, pg, ncore, dp0..4, dn0..4), named as in the schematic. In the extracted views Magic names unlabelled nets by
position (`a_43181_2700` = tail; the R + C view splits each into sub-nodes `a_43181_2700.t50`), so
`finetank/pex.py` `match_nets` finds each by its device connections (colour refinement from the pins;
device families: `res_xhigh_po` W=1.41 extracts as `res_xhigh_po_1p41`; fingers match m=) and probes
the first device terminal of that net. A probe a view does not have stops the bench with an error
naming the view, its file and the list (it is never skipped).

## Numerical floor of the frequency estimate
The floor is the rms of the difference of two consecutive window estimates, taken from the second
differences of a series of windows (which cancel a smooth drift). It was measured on long schematic
runs (kick-started words at tt and ss 125 C; start-up runs with the .noise-sized trnoise at tt, ss
125 C and ff; the per-cycle estimate of the code-stepped deck) on a work tree that no clean run
repeated, so its table is in this file's git history only: every floor it found was below 0.15 MHz,
so the tolerance is 0.1 of the brief's 1.5 MHz LSB, and the start-up runs' floor, set by their noise
sources (real phase noise, lowest amplitude at ss 125 C 1.62 V), was the highest and fell with
longer windows, so the start-up bench uses longer windows (below); the noise seed is fixed, so the
verdict repeats.

What the clean run shows is each settled run's whole move from A to B (floor and any drift together),
the largest over the five check points in run ba1e662, schematic / extracted: 0.065 / 0.109 MHz for
the corner words and sweep steps (2 x 2.5 ns), 0.050 / 0.091 MHz for the start-up words (2 x 10 ns),
0.067 / 0.045 MHz for the code-stepped deck's segments (2 x 2.5 ns); all under 0.15 MHz. The +-1 LSB
band of the settling time is 1.97-2.30 MHz at the check points (run ba1e662), more than ten times
any of these.

## Run lengths (data in blocks/dco/jobs.py)
The measurements that set these lengths (the settling of the switch nodes, the wander of a short
window) were one-offs on work trees that no clean run repeated: the lengths and their reasons are
kept here, those measurements' numbers are in this file's git history. Every length is proved
afterwards by the settle proof of every run that uses it (a length too short fails its row).
- sweeps and corner words: code-stepped transients (`SWEEP_T`), one per sweep, from the operating
  point with a kick, the code pins PWL. The coarse deck runs (0,0), every coarse code at fine 8, and
  (31,15); the fine deck the 16 fine codes at the in-band code nearest 2.6 GHz; the corner-word deck
  (points that run no sweep) the corner words in code order. The first word is read after 20 ns (the
  oscillation builds up and the reference relaxes after the tail node's shift); every later word
  after a hold of 18 ns when the step flips a coarse bit (its switch nodes swing 1.8 V through their
  bias resistors, the inverter and the wiring: tau = 1.0 ns by hand, hand analysis section 13, more
  with the extracted wiring; 1.8 V to 2 mV takes ln(900) = 6.8 tau; a shorter hold sufficed in the
  schematic view, not in the extracted one) or 6 ns when only fine bits change. Each word's closing
  5 ns (2 x 2.5 ns) is its reading and its settle proof.
- start-up: 60 ns, closing span 20 ns (2 x 10 ns: the noise sources make the frequency of a shorter
  window wander by a good part of the 0.15 MHz tolerance); t90 is read against the amplitude of that
  span, and only when the span proves it settled.
- code steps (`steps`, the `freq_settling` row): power-up at (16,8), then (16,7) (16,8) (15,8) (16,8)
  (0,8) (31,8) (0,8); 40 ns power-up, 18 ns per step, closing span 5 ns (2 x 2.5 ns) per segment.
  The +-1 LSB band is |f(16,7) - f(16,8)| settled in the same deck.
- the start-up and code-stepped benches run at a 10 ps maximum step (the others at 5 ps): they read
  only quantities relative to the same run's settled frequency and amplitude, and a 10 ps step
  lowers the whole run's frequency, which cancels: by 0.09-0.18 % against 5 ps in run ba1e662 (the
  start-up bench's settled words (0,0) and (31,15) against the same words of the 5 ps corner-word
  deck, at every check point in both views; more at (0,0), the higher frequency).

## Results (check points, both views)
On the issue-12 circuit (switch nodes 150 kOhm to VSS, a reference following VDD) every start-up and
every code-stepped deck failed "not settled": after the supply ramp the switch nodes started high and
still moved by tens of mV per window at the end of the power-up, and after each coarse step the
toggled bits' nodes moved by several times the spec's 2 mV tolerance from one window to the next (the
failing rows were on the not-yet-met list then; those runs were on a work tree that no clean run
repeated, their numbers are in this file's git history).

On the first issue-13 circuit (hand analysis, section 13: switch nodes to the bit's complement, the
first constant-gm cell) every bench settled at every check point in both views; the rows read (run
7d05005, 2-CPU CI rehearsal; schematic / extracted R + C):

| row | tt 27 C 1.8 V | ss 125 C 1.62 V | ff -40 C 1.98 V | fs -40 C 1.62 V | sf 125 C 1.98 V | limit |
|---|---|---|---|---|---|---|
| core current, mA | 2.07 / 2.20 | 2.58 / 2.75 | 1.79 / 1.89 | 1.79 / 1.89 | 2.59 / 2.77 | <= 3 |
| start-up t90, ns | 7.9 / 9.2 | 13.2 / 15.5 | 5.4 / 6.6 |  |  | <= 20 |
| freq_settling power-up, ns | 18.5 / 20.5 | 19.3 / 19.3 | 15.7 / 13.6 | 18.4 / 20.9 | 17.3 / 18.9 | <= 20 |
| freq_settling worst code step, ns | 3.7 / 8.4 | 4.3 / 9.2 | 3.5 / 7.2 | 4.3 / 9.2 | 3.2 / 7.2 | <= 20 |
| amplitude (31,15), V | 0.524 / 0.565 | 0.448 / 0.488 | 0.625 / 0.663 | 0.618 / 0.652 | 0.461 / 0.506 | >= 0.4 (ss 125 C) |

Its power-up settling was the bias reference's relaxation after its start-up overshoot (tau ~ 5 ns):
the frequency overshot when the bias came up and crept back into the +-1 LSB band; the
sign-off (run a5ae3f7) found 14 extracted points over 20 ns (20.1-21.9 ns), three of them not
settled.

The circuit now (hand analysis, section 13, second pass: the tail's reference on its own branch, a
faster core, the start-up sensing the core's diode; coarse unit 3.76 um, fine unit 0.73 um; the code
pins ramping with the supply in the ramped decks) reads, in run ba1e662 (2-CPU CI rehearsal of a
clean clone, schematic / extracted, the extracted view the reduced R + C set; its
`build/dco/results/check/*.json`). Run abcd66e (the same circuit) read the same to the digits shown
wherever its datasheet prints the row: the core current, the start-up, the worst settling (the
power-up's at every point) and the amplitude at ss 125 C:

| row | tt 27 C 1.8 V | ss 125 C 1.62 V | ff -40 C 1.98 V | fs -40 C 1.62 V | sf 125 C 1.98 V | limit |
|---|---|---|---|---|---|---|
| core current, mA | 2.07 / 2.10 | 2.57 / 2.60 | 1.77 / 1.79 | 1.78 / 1.80 | 2.57 / 2.60 | <= 3 |
| start-up t90, ns | 7.3 / 7.6 | 11.6 / 12.0 | 5.2 / 5.0 | 8.2 / 8.7 | 8.0 / 8.2 | <= 20 |
| freq_settling power-up, ns | 10.3 / 11.4 | 8.2 / 9.5 | 9.3 / 10.4 | 10.2 / 11.3 | 10.4 / 11.6 | <= 20 |
| freq_settling worst code step, ns | 3.8 / 8.5 | 4.1 / 9.3 | 3.3 / 7.3 | 4.1 / 9.5 | 3.4 / 7.1 | <= 20 |
| amplitude (31,15), V | 0.504 / 0.514 | 0.426 / 0.435 | 0.597 / 0.602 | 0.593 / 0.598 | 0.436 / 0.448 | >= 0.4 (ss 125 C) |

The power-up settling is now set by the oscillation's own build-up and the tail's rise (in the
bias-only bench of hand analysis section 13 the chosen reference brought the tail current within 5 %
of its final value in about half the time the first cell took, a one-off on a work tree); the worst
extracted value is 11.59 ns (sf 125 C 1.98 V; run ba1e662, and 11.59 ns in run abcd66e), against
20.5-20.9 ns in run 7d05005.

## What it costs
The settled benches' full forms (`make signoff`) at the five check points took 6404 CPU-s in the
extracted R + C view in run 64b5593 (every bench summed, six decks at once on 8 CPUs;
docs/ci-budget.md, which also gives the CPU-s per simulated ns of each bench and view): about 1300
CPU-s a point, so the sign-off's 45 extracted points are ~16 CPU-hours at that rate (by hand), and
the schematic view costs a fraction of that (0.12-0.20 CPU-s per ns against 0.58-2.8 extracted, the
same table). An earlier per-bench table of the first `make dco` of the issue-13 second pass ran on a
work tree that no clean run repeated; it is in this file's git history. The stage times on 2 CPUs
are in the README.

## Noise sources: repeatable start-up (issue 20)
The start-up bench starts the oscillator from noise alone. Until issue 20 that noise came from
ngspice's `trnoise`, with `setseed` before the run. In ngspice 45 its sequence follows neither
`setseed`, nor `set rndseed` in `.spiceinit`, nor `.options seed`: a lone `trnoise(1m 20p 0 0)` into
a resistor gives another sequence on every run, with `set num_threads=1` (`tests/test_noise.py` shows
it). So the start-up row did not repeat: the same start-up deck, run twice, gave another t90 and
another settled frequency (a one-off pair of runs, which a clean run cannot repeat for trnoise; its
numbers are in this file's git history).

The noise is now white Gaussian samples that numpy draws (PCG64 seeded by (seed, stream), one stream
per tank node), written to a file in the run folder and played by ngspice's XSPICE `filesource`:
piecewise linear between samples every NT, as trnoise is, so the PSD is 2 a^2 NT (`finetank/noise.py`).
The same deck run twice now gives the same t90, amplitude, frequency and current to the last digit
(`tests/test_noise.py::test_startup_bench_repeats`). The .noise sizing check (`trnoise_sizing`) now
measures the PSD of this source: -0.36 dB from the .noise bench's at each check point (run ba1e662;
its limit 1 dB).

Same t90 as before, within the spread over noise realizations: on a work tree (one-off, schematic
view, start-up bench, 10 runs each of trnoise and of the fixed-seed source with seeds 1-10, at words
(0,0) and (31,15) at tt 27 C 1.8 V and ss 125 C 1.62 V) the means of the two differed by less than
the spread of either, and the settled amplitudes agreed closely. That comparison cannot be repeated
by a clean run for trnoise, so its table stays in this file's git history. The bench uses seed 1;
over seeds, t90 at the binding point (ss 125 C 1.62 V, word (31,15)) moves by a fraction of a ns:
a figure that close to the 20 ns limit is within the noise spread of the limit.
