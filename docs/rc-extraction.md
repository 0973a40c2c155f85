# R + C extraction of the tile (issue 5): method, what it showed, what the layout changed

The signed-off extracted view (`extracted`) is the **R + C** extraction. The C-only extraction is kept as
`extracted_c` for comparison and for the planted-fault check that runs on an extracted fault layout.
Run on 2026-12-16. The points are tt 27 °C, ss 125 °C and ff −40 °C, all at VDD 1.8 V.

## How the resistance is extracted
- **Why a second layout view.** Magic's `extresist` segfaults on the tile as drawn. It crashes in
  `ResReadDevice` on the spiral's two `res_generic_m5` devices (the substrate node of that resistor is
  missing from its node table).
- **The resistance view** (`top.draw(..., spiral_ports_only=True)`) is the same tile with the spiral
  reduced to its three met5 port pads. The pads carry the `outp`, `outn` and `VDD` pins, so the spiral's
  lumped model lands where the drawn spiral meets the routing. The tile-edge pins of those three nets
  are left unlabelled (two same-named labels on one net are shorted together by ext2spice).
  The view is flattened before extraction: `extresist` only ties its networks to devices in the same
  cell. Script: `flow.rc_script`, about 4 s.
- **The spiral's own R** (met5 track, met4 underpasses, via4) stays in its lumped model, which the
  read-back checks against the GDS.
- **Device check.** `pex.same_devices` fails the build if the resistance view's devices (model, W, L,
  pair fingers) differ from the LVS-checked extraction.
- **What is extracted** (1491 resistors): tank buses and trunks; the pair's drain, source and gate
  connections including poly and licon (185 Ω per diffusion cut, 152 Ω per poly cut in the kit's Magic
  tech); the switch nodes; the fine-bank lines; the VDD centre-tap lead; VSS, the tail and the ring.
  Wiring C is lumped on each net's pin node; device C is on its own terminal.
- **Solver.** All benches use `.options klu`: the R + C netlist runs ~3× faster (drive bench
  90 s → 33 s), with the same results to the printed digit.

## What the first R + C extraction showed (layout of commit be2c026)
With the old layout the R + C view failed at ss 125 °C: amplitude 0.273 V (≥ 0.4 V) and f_max
2.553 GHz at the corner word (≥ 2.6 GHz); the C-only view passed (0.470 V, 2.663 GHz).

To find where the loss was, two diagnostics were run on the extracted netlist (scripts kept out of
the repository; method below):
1. **Short one class of extracted resistor** (set it to 1 mΩ) and re-run a 15 ns transient at
   ss 125 °C, words (31,15) and (0,0).
2. **Per-resistor RF power**: one AC point at resonance, 1 A differential drive, |ΔV|²/2R for every
   extracted resistor, located on the layout from the `rnode` coordinates of `extresist`.

They pointed at single resistors carrying a whole bit's or the whole pair's current:

| found | R | fix (this change) |
|---|---|---|
| MSB switch node: 0.6 µm met3 riser + one via1/via2 stack between the bottom plates and the switch track | 8.3 Ω (each side) | met3 sheet as wide as the cap group on each side, via2 between every pair of stripes (`v2_fill`), 1.2 µm tracks |
| pair drains: m2-only run from the first finger to one via stack at the trunk | 9–10 Ω | drain tracks doubled in met3 over the row and up to the trunks (`m3_nets`, `m3_ext`), fed from both ends by a second met4 trunk |
| met4 trunks 1.5 µm, 42 µm long | 2–3 Ω | 3 µm trunks |
| N fixed cap: 1.6 µm met5 riser, single via4s | 3.9 Ω | 4 µm riser, via4 arrays |
| pair gate poly, 5 µm fingers contacted at one end | 1050 Ω per finger | 2.5 µm fingers (22 per side): 650 Ω per finger at half the C |
| tail DC return: shared m2 run and one via1 to the VSS pin | raised every source ~30 mV | VSS track doubled in met3 to the pin, via array |
| tank buses 2 µm met4 | 6.5 Ω end to end | 4 µm |
| tail track: m2 to one end of the row | | met4 taps in three empty slots of the pair row (mirror-symmetric, so the common centroid is kept) |

The pair grew from 8 × 5 µm to 22 × 2.5 µm per side (40 → 55 µm): the oscillator was gm-limited at
ss 125 °C, code 31, so the amplitude was very sensitive to every loss. The fixed caps and the coarse
units were then re-sized by the sizing loop on the R + C view (below).

## Sizing with the extraction in the loop
`python -m finetank.sizing --with-layout`: the schematic loop first, then rounds of
draw → extract (R + C) → drive bench at the two binding corners (slowest all-off, fastest all-on) →
back-annotate the schematic benches with the per-corner difference (base C, coarse and fine ranges) →
re-run the schematic loop. A round ends when the extracted tile itself covers the band within 0.3 % of
the targets (2 % margin beyond the band), then every sizing corner is checked on the extracted view.
The coarse step now scales the measured sum of the bits (the extracted MSB is below 16 units once its
routing R is in), not 31 × bit 0.

## Results
See the CI rehearsal figures below and `docs/datasheet.md`.
