# Settled quantities (issue 13, deliverables 1-3)

A frequency, amplitude or current is read only after every node of the circuit has settled, and the
bench proves it. `finetank/settle.py` (shared, names no block) does the proof; the DCO's benches
(`blocks/dco/benches/tran.py`, `jobs.py`) record what it needs and `blocks/dco/block.py` `measure`
turns a run that did not settle into NaN figures with the note `not settled (<run>: <quantity> moved
<x> > <tolerance>; ...)`, so the row fails and reports no number.

## The proof
Every transient ends in two consecutive windows A and B (the halves of the closing span the figures
are read over). Each window is cut to whole cycles of v(outp) - v(outn) (first to last rising zero
crossing inside it), so a node that carries the carrier (the switch nodes swing with the tank) leaves
no residue in its mean: with plain windows of 10 ns the switch-node means of a settled run beat by
+-5 mV; cut to whole cycles they move < 0.1 mV. Per window: frequency (cycles / time between the
first and last crossing), amplitude (mean half peak-to-peak per cycle), mean supply current, mean
voltage of every probed net. From A to B each must move less than its tolerance (spec.yaml
`conditions.settle`, each with its reason, validated by `finetank/spec.py`):

| quantity | tolerance | |
|---|---|---|
| frequency | 0.15 MHz | 0.1 of the brief's 1.5 MHz fine LSB (the strictest LSB) |
| differential amplitude | 1 % | |
| mean supply current | 1 % | |
| every probed net's mean voltage | 2 mV | |

What two windows can prove: a drift with time constant tau moves a quantity by about W/tau of its
remaining excursion between windows W apart. The benches that start from `.op` (words, sweeps) begin
with the bias and switch nodes at their DC values, so little is left to drift there; the benches that
start from a supply ramp (start-up, code steps) displace the switch nodes by ~1.3 V, and there the
check sees the 75 ns drift at once.

The probed nets are data of the block: `blocks/dco/params.yaml` `settle_probes` (today tail, nbias,
dp0..4, dn0..4), named as in the schematic. In the extracted views Magic names unlabelled nets by
position (`a_43181_2700` = tail; the R + C view splits each into sub-nodes `a_43181_2700.t50`), so
`finetank/pex.py` `match_nets` finds each by its device connections (colour refinement from the pins;
device families: `res_xhigh_po` W=1.41 extracts as `res_xhigh_po_1p41`; fingers match m=) and probes
the first device terminal of that net. A probe a view does not have stops the bench with an error
naming the view, its file and the list (it is never skipped).

## Numerical floor of the frequency estimate (measured)
Schematic view, 300 ns runs (kick start) and 200 ns start-up runs (supply ramp + the .noise-sized
trnoise); the floor is the rms of the difference of two consecutive window estimates, from the
second differences of a series of windows (which cancel a smooth drift):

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

## Results on today's circuit (check points)
Measured at the CI check points (commit of this document; `make BLOCK=dco sim postsim`). Rows that
pass are not listed: every other row held at these points passed with its number (words and sweeps
from `.op` + kick settle at tt, ss, ff and fs in both views). Failing rows (22; six of them were on
the not-yet-met list before: core current at 1.98 V, amplitude at ss 125 C 1.62 V):

| point | view | figure | measured | verdict | why (the two worst movements) |
|---|---|---|---|---|---|
| ff -40 C 1.98 V | schematic | core_current | 3.38 | FAIL | max over corner words |
| sf 125 C 1.98 V | schematic | core_current | nan | FAIL | not settled (word 0,0: node dp4 moved 8.59 mV > 2 mV; node dn4 moved 8.53 mV > 2 mV) |
| ff -40 C 1.98 V | extracted | core_current | 3.263 | FAIL | max over corner words |
| sf 125 C 1.98 V | extracted | core_current | nan | FAIL | not settled (word 0,0: node dn3 moved 2.6 mV > 2 mV; node dn4 moved 2.45 mV > 2 mV) |
| tt 27 C 1.8 V | schematic | startup | nan | FAIL | not settled (word 0,0: node dp3 moved 80.3 mV > 2 mV; node dn3 moved 80.3 mV > 2 mV) |
| ss 125 C 1.62 V | schematic | startup | nan | FAIL | not settled (word 0,0: node dn3 moved 68.4 mV > 2 mV; node dp3 moved 68.3 mV > 2 mV) |
| ff -40 C 1.98 V | schematic | startup | nan | FAIL | not settled (word 0,0: node dp3 moved 88 mV > 2 mV; node dn3 moved 87.9 mV > 2 mV) |
| tt 27 C 1.8 V | extracted | startup | nan | FAIL | not settled (word 0,0: node dn3 moved 67.3 mV > 2 mV; node dn2 moved 65 mV > 2 mV) |
| ss 125 C 1.62 V | extracted | startup | nan | FAIL | not settled (word 0,0: node dn3 moved 57.7 mV > 2 mV; node dn2 moved 56.4 mV > 2 mV) |
| ff -40 C 1.98 V | extracted | startup | nan | FAIL | not settled (word 0,0: node dn3 moved 73.6 mV > 2 mV; node dp3 moved 70.4 mV > 2 mV) |
| ss 125 C 1.62 V | schematic | amplitude | 0.3438 | FAIL | worst corner word |
| ss 125 C 1.62 V | extracted | amplitude | 0.3226 | FAIL | worst corner word |
| tt 27 C 1.8 V | schematic | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: freq moved 7.89 MHz > 0.15 MHz; node dn3 moved 38.8 mV > 2 mV) |
| ss 125 C 1.62 V | schematic | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: freq moved 30.8 MHz > 0.15 MHz; node dp3 moved 31.3 mV > 2 mV) |
| ff -40 C 1.98 V | schematic | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: freq moved 3.67 MHz > 0.15 MHz; node dn3 moved 40.1 mV > 2 mV) |
| fs -40 C 1.62 V | schematic | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: freq moved 47.2 MHz > 0.15 MHz; node dp3 moved 34.1 mV > 2 mV) |
| sf 125 C 1.98 V | schematic | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: node dn3 moved 40.8 mV > 2 mV; node dp3 moved 40.8 mV > 2 mV) |
| tt 27 C 1.8 V | extracted | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: node dn3 moved 29.6 mV > 2 mV; node dp3 moved 28.3 mV > 2 mV) |
| ss 125 C 1.62 V | extracted | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: freq moved 6.03 MHz > 0.15 MHz; node dn3 moved 26.6 mV > 2 mV) |
| ff -40 C 1.98 V | extracted | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: node dn3 moved 33.2 mV > 2 mV; node dp3 moved 31.7 mV > 2 mV) |
| fs -40 C 1.62 V | extracted | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: freq moved 31.6 MHz > 0.15 MHz; node dn3 moved 27.3 mV > 2 mV) |
| sf 125 C 1.98 V | extracted | freq_settling | nan | FAIL | not settled (segment power-up, 40 ns: node dn3 moved 36.9 mV > 2 mV; node dp3 moved 35.4 mV > 2 mV) |

Reading: every start-up and every code-stepped deck fails on the switch nodes (150 kOhm to VSS,
~75 ns): after the supply ramp they start ~1.3 V high and still move 30-90 mV per window at 40 ns;
after each coarse step the toggled bits' nodes move 5-30 mV per 2.5 ns. Indicative only (the
segments are not settled, so the row reports no number): the band |f(16,7) - f(16,8)| came out
3.5-5.5 MHz (inflated by the drift), the frequency entered it 25-36 ns after the supply ramp (never,
within 40 ns, at tt / ss / fs schematic and fs extracted) and 2-15 ns after the worst code step. At sf 125 C 1.98 V even the kick-started corner word (0,0) still moves
2.5-8.6 mV on dn3/dn4 between its windows (schematic and extracted), so the current and amplitude
there are not read. The planted fault pair_third cannot be judged on today's circuit: its control
(the unfaulted design at ss 125 C, start-up bench) fails the start-up row as "not settled" (word
31,15: frequency moved 13.3 MHz, switch nodes > 2 mV), so the harness reports "control FAILED the
check"; msb_half and fine_drain_open are caught as before.

## What it costs (CPU seconds, measured on 8 CPUs, `seconds` in the results)
| bench | schematic (5 points) | extracted R + C (5 points) |
|---|---|---|
| steps (new, 215 ns per deck) | 105 | 974 |
| startup (40 ns, was 20 ns; 3 points) | 54 (about +27) | 332 (about +165) |
| all benches of the stage | 412 | 3084 |

The probes add nothing measurable (twelve more vectors written per run). Estimated on 2 CPUs: about
+70 s for dco/sim and about +570 s for dco/postsim, i.e. the DCO part from ~31 to ~42 min. The cut
that pays for it is the one the README names: once the switch nodes settle fast, the sweeps can
become code-stepped decks (one settle, then a hold per code) that share the steps deck's power-up.
