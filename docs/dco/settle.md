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
leaves no residue in its mean: with plain windows of 10 ns the switch-node means of a settled run
beat by +-5 mV; cut to whole cycles they move < 0.1 mV (run not recorded; came in with commit
51074a3). Per window: frequency (cycles / time between the first and last crossing), amplitude (mean
half peak-to-peak per cycle), mean supply current, mean voltage of every probed net. From A to B
each must move less than its tolerance (spec.yaml `conditions.settle`, each with its reason,
validated by `finetank/spec.py`):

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
start from a supply ramp (start-up, code steps) displace the switch nodes by ~1.3 V, and there the
check sees the 75 ns drift at once.

**A still run is not always a circuit state.** The first sign-off batch of the issue-13 second pass
(run not recorded; the figures of this paragraph and the next came in with commit c2f43e8) found the
code-stepped deck at sf and ss, -40 C, 1.62 V (extracted) "not settled" in its power-up segment: the
oscillator never started there, and the probed switch node dn0 sat at 2785 V. The deck's operating
point (supply at 0 V at t = 0) was already there: its code pins started at their logic levels (1.62
V) while the supply was 0 V, and ngspice's Newton iteration settled on a spurious solution, one the
kit's res_xhigh_po model makes possible: its body resistance, R (1 - bp2 + bp2 sqrt(1 + (bq2 Efac
|V|)^2)) with bp2 = -0.1228, turns negative beyond ~60 V across a 0.35 x 4 um bias resistor
(computed from the model card). Such a node may sit perfectly still, so the movement checks above
cannot see it. Two changes:
- the decks that ramp the supply (start-up, code steps) ramp the code pins with it (0 V at t = 0, the
  word's levels at the end of the 0.5 ns supply ramp), as logic on the same supply does; the two
  points then settle, power-up 12.6 and 12.2 ns;
- the settle proof holds every probed net's mean in both windows inside 0 V .. VDD widened by
  `conditions.settle.rails` (300 mV): a net outside is "not settled (... outside the rails)", and
  the row fails (`tests/test_gates.py`, `tests/test_settle.py`, just past and just inside each side).

The probed nets are data of the block: `blocks/dco/params.yaml` `settle_probes` (today tail, nbias,
ngate, pg, ncore, dp0..4, dn0..4), named as in the schematic. In the extracted views Magic names unlabelled nets by
position (`a_43181_2700` = tail; the R + C view splits each into sub-nodes `a_43181_2700.t50`), so
`finetank/pex.py` `match_nets` finds each by its device connections (colour refinement from the pins;
device families: `res_xhigh_po` W=1.41 extracts as `res_xhigh_po_1p41`; fingers match m=) and probes
the first device terminal of that net. A probe a view does not have stops the bench with an error
naming the view, its file and the list (it is never skipped).

## Numerical floor of the frequency estimate (measured)
Schematic view, 300 ns runs (kick start) and 200 ns start-up runs (supply ramp + the .noise-sized
trnoise; run not recorded, the figures came in with commit 51074a3); the floor is the rms of the
difference of two consecutive window estimates, from the second differences of a series of windows
(which cancel a smooth drift):

| run | windows | floor (1 sigma of a difference) |
|---|---|---|
| kick start, words (16,8) (0,0) (31,15) tt, (16,8) ss 125 C | 2 x 2.5 ns | 0.002 - 0.014 MHz |
| start-up with trnoise, (0,0) and (31,15), tt / ss 125 C 1.62 and 1.8 V / ff | 2 x 2.5 ns | 0.035 - 0.11 MHz |
| same | 2 x 5 ns | 0.024 - 0.062 MHz |
| per-cycle estimate of the code-stepped deck (2 cycles, kick start) | | rms 0.012 - 0.047 MHz, max 0.08 MHz |

All are below 0.15 MHz, so the tolerance is 0.1 of the brief's 1.5 MHz LSB. The start-up bench's
floor is set by its noise sources (real phase noise, lowest amplitude at ss 125 C 1.62 V), so it
uses 2 x 5 ns windows (0.15 MHz is 2.4 sigma there; the noise seed is fixed, so the verdict repeats).
The +-1 LSB band of the settling time (2-5 MHz) is 30x the per-cycle floor.

## Run lengths (data in blocks/dco/jobs.py)
The measurements that set these lengths (the settling of the switch nodes, the wander of a short
window, the shift of a 10 ps step) came in with commits 55a2218 and 7d05005; their runs were not
recorded.
- sweeps and corner words: code-stepped transients (`SWEEP_T`), one per sweep, from the operating
  point with a kick, the code pins PWL. The coarse deck runs (0,0), every coarse code at fine 8, and
  (31,15); the fine deck the 16 fine codes at the in-band code nearest 2.6 GHz; the corner-word deck
  (points that run no sweep) the corner words in code order. The first word is read after 20 ns (the
  oscillation builds up and the reference relaxes after the tail node's shift, tau ~ 5 ns); every
  later word after a hold of 18 ns when the step flips a coarse bit (its switch nodes swing 1.8 V
  through their bias resistors, the inverter and the wiring: tau ~ 1-2 ns, within 2 mV after ~6.5
  tau; 15 ns sufficed in the schematic view, not in the extracted one) or 6 ns when only fine bits
  change. Each word's closing 5 ns (2 x 2.5 ns) is its reading and its settle proof.
- start-up: 60 ns, closing span 20 ns (2 x 10 ns: the trnoise sources make the frequency of a
  shorter window wander by ~0.1-0.2 MHz); t90 is read against the amplitude of that span, and only
  when the span proves it settled.
- code steps (`steps`, the `freq_settling` row): power-up at (16,8), then (16,7) (16,8) (15,8) (16,8)
  (0,8) (31,8) (0,8); 40 ns power-up, 18 ns per step, closing span 5 ns (2 x 2.5 ns) per segment.
  The +-1 LSB band is |f(16,7) - f(16,8)| settled in the same deck.
- the start-up and code-stepped benches run at a 10 ps maximum step (the others at 5 ps): they read
  only quantities relative to the same run's settled frequency and amplitude, and a 10 ps step
  shifts the whole run's frequency by -0.16 %, which cancels.

## Results (check points, both views)
On the issue-12 circuit (switch nodes 150 kOhm to VSS, a reference following VDD) every start-up and
every code-stepped deck failed "not settled": after the supply ramp the switch nodes started ~1.3 V
high and still moved 30-90 mV per window at 40 ns, and after each coarse step the toggled bits'
nodes moved 5-30 mV per 2.5 ns (22 failing rows, on the not-yet-met list then; run not recorded,
came in with commit 51074a3).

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
the frequency overshot by ~4.5 MHz when the bias came up and crept back into the +-1 LSB band; the
sign-off (run a5ae3f7) found 14 extracted points over 20 ns (20.1-21.9 ns), three of them not
settled.

The circuit now (hand analysis, section 13, second pass: the tail's reference on its own branch, a
faster core, the start-up sensing the core's diode; coarse unit 3.76 um, fine unit 0.73 um; the code
pins ramping with the supply in the ramped decks) read, on 6 CPUs (`make dco` on the work trees of
commits e95c7f5 and, for the power-up row, c2f43e8: run not recorded; schematic / extracted R + C).
Run abcd66e (2-CPU CI rehearsal, extracted view the reduced R + C set; its datasheet) reads the same
core current, start-up, power-up settling and amplitude at ss 125 C to the digits shown; its worst
code step differs by up to 0.4 ns (extracted ss 125 C 1.62 V: 9.27 ns), and it does not print the
amplitude at the other points:

| row | tt 27 C 1.8 V | ss 125 C 1.62 V | ff -40 C 1.98 V | fs -40 C 1.62 V | sf 125 C 1.98 V | limit |
|---|---|---|---|---|---|---|
| core current, mA | 2.07 / 2.10 | 2.57 / 2.60 | 1.77 / 1.79 | 1.78 / 1.80 | 2.57 / 2.60 | <= 3 |
| start-up t90, ns | 7.3 / 7.6 | 11.6 / 12.0 | 5.2 / 5.0 | 8.2 / 8.7 | 8.0 / 8.2 | <= 20 |
| freq_settling power-up, ns | 10.3 / 11.4 | 8.2 / 9.5 | 9.3 / 10.4 | 10.2 / 11.3 | 10.4 / 11.6 | <= 20 |
| freq_settling worst code step, ns | 3.8 / 8.5 | 4.1 / 9.6 | 3.3 / 7.3 | 4.1 / 9.5 | 3.4 / 7.1 | <= 20 |
| amplitude (31,15), V | 0.504 / 0.514 | 0.426 / 0.435 | 0.597 / 0.602 | 0.593 / 0.598 | 0.436 / 0.448 | >= 0.4 (ss 125 C) |

The power-up settling is now set by the oscillation's own build-up and the tail's rise (in the
bias-only bench of hand analysis section 13 the chosen reference brings the tail current within 5 %
of its final value by 10.9 ns at the worst of its eight points, against 21.8 ns before; run not
recorded, came in with commit 64b5593); the worst extracted value is 11.6 ns (11.59 ns in run
abcd66e), against 20.5-20.9 ns in run 7d05005.

## What it costs (CPU seconds, measured on 8 CPUs, `seconds` in the results)
| bench | schematic (5 points) | extracted R + C (5 points) |
|---|---|---|
| sweeps (code-stepped: coarse 34 words, fine 16 words) | 763 | 7365 |
| steps (215 ns per deck at 10 ps) | 143 | 1153 |
| startup (2 words x 60 ns at 10 ps) | 155 | 658 |
| model, ac | 177 | 1075 |
| all benches of the stage | 1274 (with pushing, 34) | 10250 |

Measured on the first `make dco` of the issue-13 second pass (8 ngspice processes on 8 CPUs, nothing
else running; run not recorded, came in with commit e95c7f5). One extracted sign-off point costs
~2050 CPU-s, so the sign-off's 45 extracted points are ~26 CPU-hours and its 45 schematic points ~3
CPU-hours. The stage times on 2 CPUs are in the README.

## Noise sources: repeatable start-up (issue 20)
The start-up bench starts the oscillator from noise alone. Until issue 20 that noise came from
ngspice's `trnoise`, with `setseed` before the run. In ngspice 45 its sequence follows neither
`setseed`, nor `set rndseed` in `.spiceinit`, nor `.options seed`: a lone `trnoise(1m 20p 0 0)` into
1 ohm gives another sequence on every run, with `set num_threads=1` (`tests/test_noise.py` shows
it). So the start-up row did not repeat: word (0,0) at tt 27 C 1.8 V gave t90 6.555 ns, then 6.560
ns on the same deck (run not recorded; the figures of this section came in with commit 727ee02), and
its settled frequency moved by 10 kHz between the two runs.

The noise is now white Gaussian samples that numpy draws (PCG64 seeded by (seed, stream), one stream
per tank node), written to a file in the run folder and played by ngspice's XSPICE `filesource`:
piecewise linear between samples every NT, as trnoise is, so the PSD is 2 a^2 NT (`finetank/noise.py`).
The same deck run twice now gives the same t90, amplitude, frequency and current to the last digit
(`tests/test_noise.py::test_startup_bench_repeats`). The .noise sizing check (`trnoise_sizing`) now
measures the PSD of this source.

Same t90 as before, within the spread over noise realizations. Schematic view, start-up bench,
10 runs each: trnoise (a new sequence every run) against the fixed-seed source (seeds 1-10), t90 in ns:

| point | word | trnoise: mean / sd / range | fixed seed: mean / sd / range | difference of means |
|---|---|---|---|---|
| tt 27 C 1.8 V | (0,0) | 6.657 / 0.075 / 6.515-6.800 | 6.668 / 0.159 / 6.430-6.970 | +0.011 |
| tt 27 C 1.8 V | (31,15) | 7.964 / 0.116 / 7.795-8.147 | 7.963 / 0.166 / 7.736-8.183 | -0.001 |
| ss 125 C 1.62 V | (0,0) | 10.279 / 0.201 / 9.960-10.635 | 10.199 / 0.263 / 9.811-10.710 | -0.080 |
| ss 125 C 1.62 V | (31,15) | 13.525 / 0.399 / 12.887-14.241 | 13.617 / 0.275 / 13.263-13.962 | +0.092 |

The means differ by at most 0.09 ns, against a spread (sd) of 0.08-0.40 ns, and the settled
amplitudes by < 0.5 %. The bench uses seed 1; over seeds, t90 at the binding point (ss 125 C 1.62 V,
word (31,15)) moves by about +-0.3 ns (1 sigma): a figure within ~0.5 ns of the 20 ns limit is
within the noise spread of the limit.
