# BAD INPUT for tests/test_spec.py: a copy of blocks/dco/spec.yaml with one defect: conditions.corners contains 'tx'
# fine-tank DCO specification: the single source of truth (CACE-style datasheet).
# Every row of the brief's table is here with its limit, the brief's own figure beside it, the
# conditions it is held at (corner x temperature x supply x view; an axis a row does not name is held
# over the whole space below), and the bench that measures it. Loaded and validated by finetank/spec.py.
# CI holds every row at the check points (in every view the row names); `make signoff BLOCK=dco`
# holds the whole space. A point a row declares that was not simulated is a failing row.
# The table was confirmed/revised once at milestone 1 (docs/hand-analysis.md); `revisions` records
# every limit that differs from the brief. The table is frozen after that (tests/test_spec.py).
block: dco
name: fine-tank DCO
pdk: sky130A
pins:
  - {name: VDD, type: power, direction: inout, description: "1.8 V supply (spiral centre tap, bias reference)"}
  - {name: VSS, type: ground, direction: inout, description: "ground, substrate, guard ring, shield"}
  - {name: outp, type: signal, direction: output, description: tank node +}
  - {name: outn, type: signal, direction: output, description: tank node -}
  - {name: "cb[4:0]", type: digital, direction: input, description: "coarse code, 1 = MiM unit switched on (f down)"}
  - {name: "fb[3:0]", type: digital, direction: input, description: "fine code, 1 = MOS cap S/D high (low C, f up)"}
conditions:
  supply: {typ: 1.8, min: 1.62, max: 1.98, unit: V, points: [1.62, 1.8, 1.98], brief: "1.8 V"}
  corners: [tt, ss, ff, sf, tx]
  temperatures: [-40, 27, 125]
  views: [schematic, extracted]
  # the points CI holds every row at (in each view): typical and four extremes of P, T and V
  check_points:
    - {corner: tt, temp_c: 27, vdd: 1.8}
    - {corner: ss, temp_c: 125, vdd: 1.62}
    - {corner: ff, temp_c: -40, vdd: 1.98}
    - {corner: fs, temp_c: -40, vdd: 1.62}
    - {corner: sf, temp_c: 125, vdd: 1.98}
# the benches (blocks/dco/block.py JOBS implements each; `layout` is the shared layout flow)
benches:
  words: "transient (kick start) on the corner words: frequency, amplitude, supply current; drive-bench fit of the behavioural model"
  sweeps: "transient on all 32 coarse codes (fine 8) and the 16 fine codes at the in-band code nearest 2.6 GHz"
  startup: "supply ramp with .noise-sized trnoise on the tank nodes (the sizing checked against a transient-noise PSD)"
  ac: ".ac tank impedance with the pair removed: R_p and Q at every coarse code and the band ends"
  pushing: "supply pushing on three words at 1.62 / 1.8 / 1.98 V (datasheet; informational)"
  layout: "Magic layout, Magic + KLayout DRC, netgen LVS, area, guard-ring and shield checks"
# the rows of the brief's table, with the unit each is stated in ('supply' is conditions.supply)
brief_rows:
  supply: V
  core_current: mA
  band_low: GHz
  band_high: GHz
  coarse_monotonic: MHz
  fine_lsb: MHz
  fine_range: coarse steps
  startup: ns
  amplitude: V
  phase_noise: dBc/Hz
  tile_area: um
  agreement_schematic: "%"
  agreement_extracted: "%"
figures:
  core_current:
    description: Supply current of the core incl. bias reference, oscillating
    unit: mA
    limit: {max: 3.0}
    brief: {text: "<= 3 mA", max: 3.0}
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125]}
    bench: words
  band_low:
    description: Lowest frequency reached (all coarse and fine capacitors on), must be <= band bottom
    unit: GHz
    limit: {max: 2.1}
    brief: {text: "band 2.1-2.6 GHz at tt, ss, ff, -40 and 125 C by some code", max: 2.1}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125]}
    bench: sweeps
  band_high:
    description: Highest frequency reached (all capacitors off), must be >= band top
    unit: GHz
    limit: {min: 2.6}
    brief: {text: "band 2.1-2.6 GHz at tt, ss, ff, -40 and 125 C by some code", min: 2.6}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125]}
    bench: sweeps
  band_low_lcorner:
    description: >-
      band_low with the spiral at L (1 - u): u is the l_percentile-th percentile of |error| of the
      model's L estimator (modified Wheeler) against the 50 measured spirals in
      tests/fixtures/spiral_published.yaml (2.88 % at the 90th). f scales as 1/sqrt(L): the tank's C
      is unchanged, and the loss term of the resonance, (R/L)^2 ~ omega^2/Q_L^2, moves f by < 0.1 %
    unit: GHz
    limit: {max: 2.1}
    brief: {text: "band 2.1-2.6 GHz at tt, ss, ff, -40 and 125 C by some code (inductor corner L +- u: issue 13)", max: 2.1}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125], l_percentile: 90}
    bench: sweeps
  band_high_lcorner:
    description: band_high with the spiral at L (1 + u), u as in band_low_lcorner
    unit: GHz
    limit: {min: 2.6}
    brief: {text: "band 2.1-2.6 GHz at tt, ss, ff, -40 and 125 C by some code (inductor corner L +- u: issue 13)", min: 2.6}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125], l_percentile: 90}
    bench: sweeps
  coarse_monotonic:
    description: Coarse codes monotonic (smallest step between adjacent codes, in the direction of the code)
    unit: MHz
    limit: {min: 0.0}
    strict: true   # steps must be strictly > 0 MHz (a flat step is not monotonic)
    brief: {text: "monotonic", min: 0.0}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125]}
    bench: sweeps
  fine_lsb:
    description: Largest fine step at the in-band coarse code nearest the band top (2.6 GHz)
    unit: MHz
    limit: {max: 3.5}
    brief: {text: "<= 1.5 MHz", max: 1.5}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125]}
    bench: sweeps
  fine_range:
    description: Fine range (code 0 to 15) divided by the adjacent coarse step, at the same coarse code
    unit: coarse steps
    limit: {min: 1.3}
    brief: {text: ">= 1.3 coarse steps", min: 1.3}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125]}
    bench: sweeps
  startup:
    description: Time from the supply ramp to 90 % of the final differential amplitude (noise start)
    unit: ns
    limit: {max: 20.0}
    brief: {text: "<= 20 ns to 90 % amplitude", max: 20.0}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125]}
    bench: startup
  amplitude:
    description: Differential peak amplitude, worst corner word
    unit: V
    limit: {min: 0.4}
    brief: {text: ">= 0.4 V peak at ss and 125 C", min: 0.4}
    conditions: {corners: [ss], temps: [125]}
    bench: words
  phase_noise:
    description: Phase noise at 1 MHz offset, Leeson with R_p from the .ac bench, simulated amplitude, F below
    unit: dBc/Hz
    limit: {max: -100.0}
    brief: {text: "<= -100 dBc/Hz at 1 MHz", max: -100.0}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125], offset_hz: 1.0e+6, noise_factor: 3.0}
    bench: [ac, words, sweeps]
  tile_area:
    description: Tile bounding box, larger side
    unit: um
    limit: {max: 300.0}
    brief: {text: "<= 300 x 300 um", max: 300.0}
    conditions: {}
    bench: layout
  drc_magic:
    description: Magic DRC errors, full style drc(full), on the whole tile
    unit: errors
    limit: {max: 0}
    brief: {text: "zero errors on the kit's full DRC deck", max: 0}
    conditions: {}
    bench: layout
  drc_klayout:
    description: KLayout DRC errors, the kit's sky130A_mr.drc (feol, beol, offgrid, floating_met)
    unit: errors
    limit: {max: 0}
    brief: {text: "zero errors on the kit's full DRC deck", max: 0}
    conditions: {}
    bench: layout
  lvs_errors:
    description: netgen LVS of the extracted tile against the netlist its generator returns (0 = unique match, no property or pin errors)
    unit: errors
    limit: {max: 0}
    brief: {text: "matches its schematic in LVS with pins and device sizes", max: 0}
    conditions: {}
    bench: layout
  guard_ring:
    description: Guard ring closed around every active device (gdstk check; extraction cannot see it)
    unit: missing
    limit: {max: 0}
    brief: {text: "layout check: guard ring present", max: 0}
    conditions: {}
    bench: layout
  shield:
    description: Patterned ground shield under the spiral, >= 50 % fill and >= 30 % under each side
    unit: missing
    limit: {max: 0}
    brief: {text: "layout check: ground shield under the spiral present", max: 0}
    conditions: {}
    bench: layout
  trnoise_sizing:
    description: The start-up bench's trnoise sources (sized from .noise) against their own transient-noise PSD, |error|
    unit: dB
    limit: {max: 1.0}
    brief: {text: ".noise at a static bias point sizes trnoise sources, the sizing checked against .noise"}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125]}
    bench: startup
  agreement_schematic:
    description: Behavioural vs transistor frequency, schematic view, every corner word
    unit: "%"
    limit: {max: 0.5}
    brief: {text: "within 0.5 % on every corner word", max: 0.5}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125], views: [schematic]}
    bench: words
  agreement_extracted:
    description: Behavioural (refit to extracted capacitances) vs extracted transistor frequency
    unit: "%"
    limit: {max: 1.0}
    brief: {text: "within 1 % after extraction, model refit", max: 1.0}
    conditions: {corners: [tt, ss, ff], temps: [-40, 27, 125], views: [extracted]}
    bench: words
revisions:
  - figure: fine_lsb
    milestone: 1
    brief: 1.5
    revised: 3.5
    unit: MHz
    reason: >-
      With a 5-bit binary coarse bank and a 4-bit binary fine bank, fine range >= 1.3 coarse steps and
      band coverage at every corner cannot hold together with a 1.5 MHz LSB. Both steps scale as f^3, so
      their ratio is fixed by capacitance: dCf >= 1.3 dCc/15, and dCc >= C_top((f_hi/f_lo)^2-1)/31.
      Hence LSB(f) >= f*1.3*((f_hi/f_lo)^2-1)/(2*31*15)*(C_top/C(f)). With no corner margin at all
      (f_hi/f_lo = 2.6/2.1) this is 1.94 MHz at 2.6 GHz; with the measured corner spread (+-4 %) and
      2 % margin (f_hi/f_lo = 1.40) it is 3.05 MHz, 3.36 MHz with the 10 % sizing margin on the fine
      unit. The limit is set to 3.5 MHz, held at the in-band code nearest 2.6 GHz
      (docs/hand-analysis.md, section 4).
