# R + C extraction of the tile (issue 5): method and what it shows

Run on 2026-12-16, 8 CPUs, commit c440251 plus this report, `build/sizing.yaml` from `make sizing`. Every figure
below comes from these runs. The points are tt 27 °C, ss 125 °C and ff −40 °C, all at VDD 1.8 V.

## How the resistance is extracted
- **Why a second view.** Magic's `extresist` segfaults on the signed-off tile. It crashes in
  `ResReadDevice` on the spiral's two `res_generic_m5` devices: the substrate node of that resistor is
  missing from its node table. `extract do resistance` then stops at the top cell.
- **The resistance view** (`top.draw(..., spiral_ports_only=True)`).
  - It is the same tile, except that the spiral is reduced to its three met5 port pads.
  - Those pads carry the `outp`, `outn` and `VDD` pins, so the spiral's lumped model lands where the
    drawn spiral meets the routing.
  - The tile-edge pins of those three nets are left unlabelled. Two labels with the same name on one
    net are shorted together by ext2spice; that was seen on the first try.
  - The view is flattened before extraction, because `extresist` only ties its networks to devices in
    the same cell. Run hierarchically, every R network was left dangling.
  - Script: `flow.rc_script`. It takes about 4 s.
- **What goes into the spiral model instead.** The spiral's own R (met5 track, met4 underpasses and
  via4) stays in its lumped model. The read-back checks that model against the GDS.
- **Device check.** `pex.same_devices` fails the build if the resistance view's devices (model, W, L,
  pair fingers) differ from the LVS-checked extraction.
- **What is extracted.** 929 resistors in all:
  - the tank buses and trunks;
  - the pair's drain, source and gate connections, including the poly gate and the licon (185 Ω per
    cut in the kit's Magic tech);
  - the switch routing (MiM bottom plates to switch S/D);
  - the fine-bank fb lines;
  - the VDD centre-tap lead (met4 under the spiral);
  - VSS, the tail and the ring.
- **Where the wiring C goes.** Wiring C is lumped on each net's pin node. Device C is on its own terminal.

### R from the spiral port to the device terminals
Source: `build/pex/pex_summary.json`, network Laplacian solve.

| net | terminals | max (Ω) | mean (Ω) |
|---|---|---|---|
| outp | pair drains | 48.5 | 44.3 |
| outp | pair gates (poly, one-sided contact, 5 µm fingers) | 1053 | 1050 |
| outp | fine MOS-cap gates (poly) | 256 | 248 |
| outp | MiM top plates | 2.25 | 0.87 |
| outn | pair drains / gates / fine / MiM | 46.8 / 1052 / 253 / 5.5 | |
| VDD | centre tap to the reference resistor | 40.9 | |

Switch S/D terminals sit about 18 Ω from the bottom-plate nets. That is the licon cuts plus the
diffusion of one 7 µm finger.

**Hand check on the gate.** Poly is 48.2 Ω/sq. For a 5 × 0.15 µm gate lumped at mid-finger,
48.2 × 2.5 / 0.15 = 803 Ω. The poly contact adds 152 Ω per cut. Together that is about 1 kΩ, as
extracted. A distributed gate would be about R/3 of the end-to-end 1.6 kΩ, roughly 540 Ω, so the
lumped value over-states the loss by about 2×.

## What the R + C view measures
Source: `PEX_VIEW=extracted_rc make postsim`, then `python -m finetank.check --views schematic,extracted,extracted_rc`.
Result: **101 passed, 2 failed**. Both failures are in the R + C view at ss 125 °C.

| figure | C only (`extracted`) | R + C (`extracted_rc`) | limit (brief) |
|---|---|---|---|
| f_max, all caps off, ss 125 °C | 2.663 GHz | **2.578 GHz** (band_high row 2.553 GHz at the corner word) | ≥ 2.6 (band 2.1–2.6 GHz) |
| f_max tt / ff | 2.687 / 2.692 GHz | 2.636 / 2.653 GHz | |
| f_min tt / ss / ff | 2.020 / 1.980 / 2.037 GHz | 1.987 / 1.937 / 2.015 GHz | ≤ 2.1 |
| amplitude, worst word, ss 125 °C | 0.470 V | **0.273 V** | ≥ 0.4 V |
| core current tt / ss / ff | 2.70 / 2.56 / 2.83 mA | 2.49 / 2.36 / 2.61 mA | ≤ 3 mA |
| R_p (AC bench), codes 0 / 16 / 31, ss 125 °C | 672 / 455 / 358 Ω | 611 / 355 / 296 Ω | |
| Q, codes 0 / 16 / 31, tt | 7.1 / 5.6 / 5.0 | 6.3 / 3.9 / 3.7 | |
| phase noise, worst word, tt / ss 125 °C / ff −40 °C | −117.3 / −111.1 / −122.7 dBc/Hz | −112.4 / −105.5 / −117.1 dBc/Hz | ≤ −100 |
| agreement after the refit | ≤ 0.34 % | 0.25 / 0.22 / 0.24 % | ≤ 1 % |
| start-up | | 3.9 / 4.8 / 3.5 ns | ≤ 20 ns |
| fine LSB | | 2.96 / 3.11 / 2.81 MHz | ≤ 3.5 (brief 1.5) MHz |
| fine range | | 1.56 / 1.60 / 1.55 coarse steps | ≥ 1.3 |

### Where the loss comes from
Test conditions: ss 125 °C, 15 ns transient, words (31,15) and (0,0). Each row shorts one class of
extracted resistor (sets it to 1 mΩ) and re-simulates. The table lists the amplitude at word (31,15),
the frequency at (0,0), and the supply current.

| variant | A(31,15) | f(0,0) | I |
|---|---|---|---|
| C only | 0.470 V | 2.663 GHz | |
| R + C, as extracted (VSS pin beside the tail) | 0.273 V | 2.578 GHz | 2.34 mA |
| VSS network R > 20 Ω shorted | 0.309 V | 2.583 GHz | 2.50 mA |
| switch-routing nets shorted | 0.362 V | 2.580 GHz | 2.34 mA |
| pair gate R (poly) shorted | 0.303 V | 2.616 GHz | 2.34 mA |
| tail node shorted | 0.289 V | 2.580 GHz | 2.35 mA |
| switch routing + VSS + pair gates shorted | 0.425 V | 2.621 GHz | 2.51 mA |

With the VSS pin at its old place (bottom-left), the as-extracted amplitude was 0.239 V. Moving the
VSS pin to the right edge, at the tail row's VSS track, raised it to 0.273 V. That move is in this
change. The tail sources had sat 70–84 Ω round the 0.8 µm guard-ring met1 from the old pin.

Three losses account for the gap:
1. **Switch routing.** Each 7 µm switch finger's S/D contact and diffusion is about 18 Ω. Both sides
   together add about 36 Ω in series with each MiM unit's switch.
2. **Pair gate poly.** About 1 kΩ per 5 µm finger, contacted on one side only. This also lowers
   f_max by 1.5 %, through the extra loop delay.
3. **VSS and tail return resistance.** It costs about 6 % of the tail current.

## What would close it (not done here)
- **Pair gates:** contact both ends (`topc` and `botc`), or split the 5 µm fingers into 2.5 µm
  fingers. Either cuts the gate R 2–4×.
- **Switches:** use two-finger switches with a shared drain, or multi-cut S/D straps on both sides.
  The switch W, and with it the off-state C, must then be re-sized in the sizing loop.
- **VSS:** put a wide met1/met2 return under the tail and switch rows.
- **Sizing loop:** run it on the R + C view (`pex` writes both sets), so that L and the fixed C
  recover f_max ≥ 2.6 GHz at ss 125 °C. It is now 2.553 GHz at the corner word.

CI still signs off on the C-only extracted view, which passes everywhere: 72 rows at 0 failures in
this run. `make layout` now also fails if the resistance view cannot be extracted from the real tile.
In the planted-fault layouts, a failed resistance extraction is only recorded in the summary
(`pair_missized` segfaults `extresist` too), because those faults are checked on the C-only set.
