# R + C extraction of the tile (issue 5): method, what it showed, what the layout changed

The signed-off extracted view (`extracted`) is the **R + C** extraction. The C-only extraction is kept as
`extracted_c` for comparison and for the planted-fault check that runs on an extracted fault layout.
Run on 2026-12-16. The points are tt 27 °C, ss 125 °C and ff −40 °C, all at VDD 1.8 V. The
figures of "Results" and "Cost" are of run e1f15e9 (the 2-CPU CI rehearsal below). The diagnostics
before and after it were one-off runs on work trees that no clean run repeated: what they showed is
kept in words, and their numbers are in this file's git history only.

## How the resistance is extracted
- **Why a second layout view.** Magic's `extresist` segfaults on the tile as drawn. It crashes in
  `ResReadDevice` on the spiral's two `res_generic_m5` devices (the substrate node of that resistor is
  missing from its node table).
- **The resistance view** (`top.draw(..., spiral_ports_only=True)`) is the same tile with the spiral
  reduced to its three met5 port pads. The pads carry the `outp`, `outn` and `VDD` pins, so the spiral's
  lumped model lands where the drawn spiral meets the routing. The tile-edge pins of those three nets
  are left unlabelled (two same-named labels on one net are shorted together by ext2spice).
  The view is flattened before extraction: `extresist` only ties its networks to devices in the same
  cell. Script: `flow.rc_script`.
- **The spiral's own R** (met5 track, met4 underpasses, via4) stays in its lumped model, which the
  read-back checks against the GDS.
- **Device check.** `pex.same_devices` fails the build if the resistance view's devices (model, W, L,
  pair fingers) differ from the LVS-checked extraction.
- **What is extracted** (1494 resistors in run e1f15e9): tank buses and trunks; the pair's drain, source and gate
  connections including poly and licon (185 Ω per diffusion cut, 152 Ω per poly cut in the kit's Magic
  tech); the switch nodes; the fine-bank lines; the VDD centre-tap lead; VSS, the tail and the ring.
  Wiring C is lumped on each net's pin node; device C is on its own terminal.
- **Solver.** All benches use `.options klu`: on the R + C netlist it ran the drive bench several
  times faster than the default solver, with the same results to the printed digit (a one-off
  comparison on a work tree; its timings are not restated here).

## What the first R + C extraction showed (layout of commit be2c026)
With the old layout the R + C view failed at ss 125 °C on both the amplitude (the spec's limit,
≥ 0.4 V) and f_max at the corner word (its limit ≥ 2.6 GHz), while the C-only view passed both: the
extracted resistance, not the capacitance, cost the margin. (No clean run measured that layout; its figures, and the
resistances of the table below, are in this file's git history only.)

To find where the loss was, two diagnostics were run on the extracted netlist (scripts kept out of
the repository; method below):
1. **Short one class of extracted resistor** (set it to 1 mΩ) and re-run a short transient at
   ss 125 °C, words (31,15) and (0,0).
2. **Per-resistor RF power**: one AC point at resonance, a differential drive of unit current,
   |ΔV|²/2R for every extracted resistor, located on the layout from the `rnode` coordinates of
   `extresist`.

They pointed at single resistors carrying a whole bit's or the whole pair's current:

| found (drawn geometry of the old layout) | fix (this change) |
|---|---|
| MSB switch node: 0.6 µm met3 riser + one via1/via2 stack between the bottom plates and the switch track | met3 sheet as wide as the cap group on each side, via2 between every pair of stripes (`v2_fill`), 1.2 µm tracks |
| pair drains: m2-only run from the first finger to one via stack at the trunk | drain tracks doubled in met3 over the row and up to the trunks (`m3_nets`, `m3_ext`), fed from both ends by a second met4 trunk |
| met4 trunks 1.5 µm, 42 µm long | 3 µm trunks |
| N fixed cap: 1.6 µm met5 riser, single via4s | 4 µm riser, via4 arrays |
| pair gate poly, 5 µm fingers contacted at one end | 2.5 µm fingers (22 per side): half the poly length per contact at half the C per finger (pair gates 661 / 650 Ω max / mean from the spiral port in run e1f15e9, below) |
| tail DC return: shared m2 run and one via1 to the VSS pin, which raised every source | VSS track doubled in met3 to the pin, via array |
| tank buses 2 µm met4 | 4 µm |
| tail track: m2 to one end of the row | met4 taps in three empty slots of the pair row (mirror-symmetric, so the common centroid is kept) |

The pair grew from 8 × 5 µm to 22 × 2.5 µm per side (40 → 55 µm): the oscillator was gm-limited at
ss 125 °C, code 31, so the amplitude was very sensitive to every loss. The fixed caps and the coarse
units were then re-sized by the sizing loop on the R + C view (below).

## Sizing with the extraction in the loop
`make sizing BLOCK=dco` (`blocks/dco/sizing.py --with-layout`): the schematic loop first, then rounds of
draw → extract (R + C) → drive bench at the two binding corners (slowest all-off, fastest all-on) →
back-annotate the schematic benches with the per-corner difference (base C, coarse and fine ranges) →
re-run the schematic loop. A round ends when the extracted tile itself covers the band within the
loop's limit of 0.3 % of the targets (`EXTRACTED_TOL` in `blocks/dco/sizing.py`; the targets lie 2 %
beyond the band, `params.yaml` `sizing.margin`), then every sizing corner is checked on the extracted
view.
The coarse step now scales the measured sum of the bits (the extracted MSB is below 16 units once its
routing R is in), not 31 × bit 0.

## Results (R + C view signed off)
Run e1f15e9: `bash .ci/run` on a clean clone of commit e1f15e9, pinned to 2 CPUs (`taskset -c
0,1`); the figures are the same as an 8-CPU run of the flow. Check over schematic and extracted:
**72 passed, 0 failed**; planted faults 10/10 caught.

Sizing result: pair 22 × 2.5 µm / 0.15 µm per side, coarse MiM 3.73 µm with 7.4 µm switches, fine
MOS caps 0.71 / 0.5 µm, fixed MiM 7.42 µm per side. Tile 292.53 × 287.88 µm (was 279.16 × 286.34 µm
with the old layout; brief ≤ 300 × 300 µm).

| figure (limit; brief) | tt 27 °C sch / ext | ss 125 °C sch / ext | ff −40 °C sch / ext |
|---|---|---|---|
| core current, mA (≤ 3; ≤ 3) | 2.711 / 2.619 | 2.566 / 2.485 | 2.832 / 2.738 |
| f_min, GHz (≤ 2.1; band 2.1–2.6) | 1.986 / 2.054 | 1.945 / 2.004 | 2.006 / 2.081 |
| f_max, GHz (≥ 2.6) | 2.667 / 2.688 | 2.631 / 2.652 | 2.683 / 2.694 |
| smallest coarse step, MHz (> 0; monotonic) | 14.99 / 14.79 | 14.71 / 14.52 | 14.81 / 14.57 |
| fine LSB, MHz (≤ 3.5 then, a milestone-1 revision withdrawn since: the spec holds the brief's ≤ 1.5) | 2.873 / 2.858 | 3.127 / 3.227 | 2.810 / 2.818 |
| fine range, coarse steps (≥ 1.3) | 1.432 / 1.631 | 1.437 / 1.660 | 1.374 / 1.584 |
| start-up, ns (≤ 20) | 3.92 / 3.54 | 4.23 / 3.97 | 3.89 / 3.51 |
| phase noise, worst word, dBc/Hz (≤ −100) | −117.2 / −116.2 | −111.0 / −110.1 | −122.5 / −121.4 |
| amplitude, worst corner word, V (≥ 0.4 at ss 125 °C) | | **0.4543 / 0.4340** | |
| agreement with the model, % (≤ 0.5 sch; ≤ 1 ext after refit) | 0.34 / 0.28 | 0.29 / 0.29 | 0.32 / 0.34 |

R_p and Q from the .ac bench on the extracted view (fine 8), coarse codes 0 / 16 / 31 (run e1f15e9):
tt 907 / 599 / 470 Ω, Q 6.89 / 5.37 / 4.74; ss 125 °C 680 / 458 / 362 Ω, Q 5.17 / 4.08 / 3.59;
ff −40 °C 1185 / 776 / 608 Ω, Q 9.03 / 6.99 / 6.18. Phase noise is now computed at every coarse
code (32 .ac words plus the band ends) with the amplitude simulated at that code.

R from the spiral port (`pex_summary.json`, Laplacian solve; run e1f15e9), max / mean: pair drains
45.7 / 44.6 Ω (contact of one 2.5 µm finger, ~36 Ω, is most of it), pair gates 661 / 650 Ω, fine gates
263 / 256 Ω, MiM top plates 1.76 / 0.88 Ω (outn 3.43 / 1.83 Ω), VDD lead 42.1 Ω. Tail sources sit
31.4–35.9 Ω from the VSS pin (more with the old layout, which no clean run measured), the mirror
reference 31.4 Ω.

### What the extracted R still cost (the layout of run e1f15e9, ss 125 °C, word (31,15))
The same short-one-class diagnostic on the final layout (scripts kept out of the repository; a
one-off on a work tree, its table in this file's git history only) shorted, in turn, the tank-net
wiring's low-ohm segments (buses, trunks, tracks, plates), the VSS network, the pair's gate poly,
the switches' S/D contacts, the tail and bias nets, and every extracted R. The tank-net wiring gave
the largest share of the amplitude back, spread over many sub-ohm segments: no single resistor
dominates any more.

The amplitude margin at ss 125 °C was 8.5 % on the extracted view in run e1f15e9 (0.4340 V
against 0.4 V, its results above).

## Cost
The R + C benches run slower than the C-only ones on the same words (more nodes and elements; a
one-off comparison on a work tree, not restated here). On 2 CPUs the whole CI rehearsal (`.ci/run`,
run e1f15e9) took 2893 s (brief: 60 min): sizing 652 s, schematic benches 192 s, R + C benches
1407 s, MC 116 s, Verilog-A 130 s, faults 127 s, tool tests 240 s. KLU, the shortened bench windows
and the back-annotated sizing came before that run.
