# Hand analysis (milestone 1): every row of the brief's table, confirmed or shown out of reach

Numbers below are hand calculations; where a number comes from the kit or from a bench it says so,
and a bench figure names its run ("run <commit>", a clean commit). This analysis was written at
milestone 1, on the circuit of the sizes table's first column; the benches of that circuit ran on
work trees that no clean run repeated, so their figures are not restated here (they are in this
file's git history) and the reasoning they supported is kept in words. Where CI measures the same
quantity on the circuit now, the figure is run ba1e662's (the 2-CPU CI rehearsal of a clean clone of
commit ba1e662; schematic view unless the text says extracted), and a hand calculation that uses it
says so. Symbols: f = oscillation
frequency, L = differential tank inductance (P1-P2), C = differential tank capacitance, R_p =
differential parallel loss resistance, A = differential peak amplitude. The committed sizes are in
`blocks/dco/params.yaml` (the converged result of `make sizing BLOCK=dco`; CI's sizing-check
confirms them). This analysis was written at milestone 1, when some sizes differed; where a size has
changed since, the text gives both. The sizes now:

| device | milestone 1 | now (`blocks/dco/params.yaml`) | why it changed |
|---|---|---|---|
| pair, per side | 8 fingers x 5 um / 0.15 um (40 um) | 22 fingers x 2.5 um / 0.15 um (55 um) | gate resistance in the R + C extraction (`docs/dco/rc-extraction.md`) |
| fixed MiM per side | 12 x 12 um | 7.86 x 7.86 um | the sizing loop with the extracted tile in it (more routing C); section 13 |
| coarse MiM unit | 3.66 x 3.66 um | 3.76 x 3.76 um | the sizing loop; section 13 |
| coarse switch unit | 7 um / 0.15 um | 7.4 um / 0.15 um | scaled with the unit |
| fine MOS cap | 0.68 um / 0.5 um | 0.73 um / 0.5 um | the fine-bank rule held in both views; section 13 |
| spiral | 5 turns, 8 um, 2 um spacing, 220 um | unchanged | |
| bias | res_xhigh_po reference, 1:15 mirror | constant-gm cell, 1:30 mirror (tail 15 x 8/0.5 um) | current independent of VDD (section 13) |
| switch-node bias | 150 kOhm to VSS | per-bit res_xhigh_po (4 um long) to the bit's complement | settles in ~1 ns by hand, off junctions reverse-biased (section 13) |

## 1. L from the band (and why this spiral)
The band is the brief's 2.1-2.6 GHz; with a 2 % margin beyond the worst corner
(`blocks/dco/params.yaml: sizing.margin`) the coarse range must cover, by hand, f_lo = 2.058 GHz to
f_hi = 2.652 GHz at every corner. L is set by amplitude and area, not by the band alone: the
amplitude row (the spec's limit, >= 0.4 V at ss, 125 C) with <= 3 mA needs, by hand with an assumed
2.3 mA tail, R_p >= A / ((2/pi) I_tail) = 0.4 / (0.637 * 2.3 mA) = 273 ohm at the bottom of the band,
at 125 C, after the bank losses. R_p = Q w L, and a met5 spiral in SKY130 has Q ~ 5 (the kit's met5:
0.0285 ohm/sq in `libs.tech/ngspice/r+c/res_typical__cap_typical.spice`, 1.26 um thick in
`libs.tech/magic/sky130A.tech`, both read by `finetank/kit.py`; a skin depth of 1.95 um at 2.4 GHz by
hand), and the met5 TCR (tc1rm5 = 3.5e-3/K above tnom 30 C, the kit's
`libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice`) lowers Q by 1/(1 + 3.5e-3*95) = 0.75 at
125 C. So L must be large: R_p(2.0 GHz, 125 C) = 0.75 * (w L)^2 / R_s.
Candidates (f0 = 2.4 GHz; by hand, with the closed-form spiral model `model()` of
`finetank/devices/spiral.py` on the drawn geometry; its `candidates` command now lists other
geometries):

| turns | outer (um) | w (um) | L (nH) | Q | R_p (ohm) |
|---|---|---|---|---|---|
| 3 | 190 | 10 | 2.58 | 4.7 | 199 |
| 4 | 220 | 8 | 5.44 | 5.0 | 460 |
| 5 | 200 | 8 | 5.98 | 5.1 | 523 |
| **5** | **220** | **8** | **7.15** | **5.3** | **665** |

The 5-turn, 200 um spiral was tried first: at ss, 125 C the all-on word's amplitude fell well short
of the spec's 0.4 V limit (a bench of the milestone-1 circuit that no clean run repeated), so the outer
size went to 220 um (+27 % R_p by hand from the table above).
Chosen: 5 turns, 8 um wide, 2 um spacing, 220 um outer. By hand with the same spiral model (its
`model()`, and `blocks/dco/behav.py` `l_eff` for L_eff): L_diff = 7.15 nH (the modified Wheeler
expression of "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of
Solid-State Circuits, October 1999: a paper that is not among the project's references, so its
section is not given here; `finetank/devices/spiral.py` names the equation it codes), 7.08 nH
(current sheet), 6.94 nH (Greenhouse sum over the drawn segments); R_dc = 13.5 ohm, R_s(2.4 GHz) =
18.0 ohm, Q = 5.3, R_p = 665 ohm, shunt C_s = 39 fF, self-resonance 7.1 GHz, so the effective
inductance at 2.4 GHz is L_eff = 8.37 nH (8.26 at -40 C, 8.57 at 125 C).

C needed, by hand: C(f) = 1/((2 pi f)^2 L_eff) with L_eff held at its 2.4 GHz value: C_top =
C(2.652 GHz) = 430 fF, C_bot = C(2.058 GHz) = 715 fF, so the banks must switch 284 fF, a ratio
C_bot/C_top = 1.66.

## 2. C_min from parasitics (measured)
The drive bench (`blocks/dco/benches/drive.py`) drives the tank nodes with a sine and takes C from
the fundamental of the current, with the kit's models: pair (2 x 8 x 5 um then; 2 x 22 x 2.5 um
now), tail, switches off, fine bank, bias resistors (S/D areas as drawn); the spiral model adds its
own C through L_eff. At milestone 1, with every switch off, the circuit without the fixed cap held
well under C_top, and the first layout added routing C of the same order (the tank buses over the
coarse bank to VSS, between outp and outn, and to the switch and bias nodes); both were measured on
work trees that no clean run repeated, so the loop's second pass measures the **extracted** tile
(`make sizing` draws and extracts the tile in every pass) rather than trusting either number.
C_min stays below C_top = 430 fF, so f_max is not parasitic-limited: a fixed MiM of 12 x 12 um per
side at milestone 1 (~150 fF differential by hand; now 7.86 x 7.86 um, ~65 fF, since the 22-finger
pair and the wider buses add C) tops it up to C_top, sized from the slowest corner's measured
all-off C. With it, the all-off word (0,0) runs at 2.682-2.772 GHz over the check points in the
schematic view (lowest at ss 125 C 1.62 V; run ba1e662), above f_hi = 2.652 GHz.

## 3. Unit capacitors from the required ratio
Coarse: 31 units must give 284 fF at the corner with the smallest unit step: dC_c = 284/31 = 9.2 fF
differential per unit; the extracted pass grows it because the routing adds to the units'
off-state C. A unit is MiM - switch - MiM: two MiM of 3.66 x 3.66 um (3.76 um now) (C = 2 fF/um^2 *
(3.66+0.15)^2 = 29 fF each, 14.5 fF in series) minus the off-state residue (switch junction, bottom
plate and routing in series). The drive bench now reads the LSB unit's step as 13.2 fF differential
at tt 27 C 1.8 V (`cap_table` d_coarse bit 0 at 0.9 V drive; run ba1e662).
Switch: 7 um/0.15 um per unit (7.4 um now), R_on ~ 150 ohm, Q_sw = 1/(w R_on C_s) ~ 30 at 2.4 GHz.
Fine: dC_f = 1.3 * 1.08 * dC_c / 15 ~ 0.86 fF differential per LSB (1.7 fF single-ended; by hand, with
`sizing.fine_margin` 1.08 of `blocks/dco/params.yaml`): an nfet MOS
cap W = 0.68 um (0.73 um now), L = 0.5 um, inversion (S/D at 0) vs depletion (S/D at VDD), Cox = 8.4
fF/um^2 * 0.34 um^2 = 2.7 fF, of which ~65 % switches. The drive bench now reads the fine LSB
unit's step as 1.17 fF differential at tt 27 C 1.8 V (`cap_table` d_fine bit 0; run ba1e662).

## 4. Why one 5 + 4-bit binary DCO covering the brief's 2.1-2.6 GHz cannot meet its fine LSB (<= 1.5 MHz)
The brief's table is the floor: the fine LSB is held at the brief's 1.5 MHz (issue 19; the
milestone-1 revision to 3.5 MHz is withdrawn). This section shows that the brief's own architecture
cannot reach it, so every point where it fails is on the not-yet-met list with its measured value.

Both the coarse and the fine step of a fixed capacitance step grow as f^3 (df = f dC/(2C), C ~ 1/f^2),
so their ratio is set by capacitance alone. The brief fixes three things:
- fine range >= 1.3 coarse steps: 15 dC_f >= 1.3 dC_c (4-bit fine bank, 15 LSBs);
- coverage by a 5-bit coarse bank: 31 dC_c >= C_bot - C_top = C_top((f_hi/f_lo)^2 - 1);
- one DCO spans the band f_lo = 2.1 GHz .. f_hi = 2.6 GHz.

The LSB at frequency f is LSB(f) = f dC_f / (2 C(f)). Chaining the two inequalities:

    LSB(f) >= f * 1.3 * ((f_hi/f_lo)^2 - 1) / (2 * 31 * 15) * C_top / C(f)

By hand, at the band top (f = 2.6 GHz, C = C_top), with no corner margin at all:
(2.6/2.1)^2 - 1 = 0.533, so LSB(2.6 GHz) >= 2.6e9 * 1.3 * 0.533 / 930 = **1.94 MHz > 1.5 MHz** (the
brief's limit). This bound holds before any corner, temperature, extraction or sizing margin.

With margin the bound is higher still:
- The corner spread (the band moves by about +-2 % over tt/ss/ff and -40..125 C) and the 2 % margin
  of the sizing loop give f_hi/f_lo = 2.652/2.058 = 1.289 and C_top/C(2.6) = 0.96:
  LSB(2.6 GHz) >= 2.6e9 * 1.3 * 0.661 / 930 * 0.96 = 2.31 MHz.
- With the 8 % sizing margin on the fine unit (`sizing.fine_margin` 1.08, `blocks/dco/params.yaml`;
  by hand): 2.49 MHz.
- The benches measure 2.99-3.35 MHz at the in-band coarse code nearest 2.6 GHz, at all 90 points of
  the space (5 corners x 3 temperatures x 3 supplies, schematic and extracted; run a5ae3f7, the
  sign-off). The numbers per point are in `docs/dco/signoff.md` and on the not-yet-met list. With
  the issue-13 second pass (fine unit 0.73 um, section 13) the check points read 3.09-3.52 MHz (run
  abcd66e, the datasheet).

What would meet it:
- **Two overlapping DCOs** (the brief, section Next release: a second, overlapping DCO with a larger
  inductor; "Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator in 0.18 um
  CMOS", section 2.1 (Core of the DCO), uses two), each covering half the band. Each one's ratio is
  sqrt(2.6/2.1) = 1.113, so (f_hi/f_lo)^2 - 1 = 0.238 and LSB(2.6 GHz) >= 2.6e9 * 1.3 * 0.238 / 930
  = 0.87 MHz with no margin.
  - With the same corner spread and margins as above, each DCO's ratio is 1.113 * 1.289/1.238 = 1.159,
    so LSB >= 2.6e9 * 1.3 * 0.343 / 930 * 0.96 = 1.20 MHz; with the 8 % fine-unit margin 1.30 MHz
    (by hand).
  - That is under 1.5 MHz, with 14 % left.
  - This is the route the not-yet-met list names. The attempts (three, to be recorded in docs/ with
    their numbers and runs) come with the second DCO, which has no issue filed yet.
- Any of these also meets it, but lies outside the brief's architecture:
  - fine range < 1 coarse step (gaps in the tuning curve);
  - a 6-bit coarse bank;
  - a fine bank with more bits (5 bits: the bound halves to 0.94 MHz).

The fine range >= 1.3 coarse steps is kept (the brief, section Invariants). It is the sizing rule of
"Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator in 0.18 um CMOS", section
2.1 (Core of the DCO): fine tuning must cover one coarse step; the brief's 1.3 adds 30 % overlap.

## 5. Tank Q and R_p
R_p = Q w L_eff of the spiral (665 ohm at 2.4 GHz, 27 C) in parallel with the banks' loss. The AC
tank bench (pair removed; CI's `ac` bench) measures R_p = 655 / 528 / 454 ohm at the all-off / mid /
all-on words (0,0) / (16,8) / (31,15) at tt 27 C 1.8 V (Q = 4.97 / 4.95 / 4.88) and 535 / 410 / 343
ohm at ss 125 C 1.62 V (Q = 4.06 / 3.79 / 3.61; run ba1e662). The all-off word lost the most since
milestone 1: the switch-node bias resistors of section 13 load every off branch.

## 6. Amplitude (current- and voltage-limited)
Current-limited: A = (2/pi) I_tail R_p, with I_tail at most the core current (which also feeds the
bias cell). By hand with run ba1e662's core current and R_p: tt, all on: 0.637 * 2.058 mA * 454.5 ohm
= 0.60 V (bench 0.504 V); ss 125 C 1.62 V, all on: 0.637 * 2.558 mA * 342.6 ohm = 0.56 V (bench 0.427
V). The difference is the bias cell's share of the current, the pair's own output conductance and the
tail capacitance at 2f.
Voltage-limited: the drains (DC at VDD) swing to VDD - A/2; the pair leaves saturation when
VDD - A/2 < VDD + A/2 - V_th, i.e. A > V_th ~ 0.7 V, and the tail enters triode when the common
source node falls below V_dsat(tail) ~ 0.25 V. At milestone 1's larger current the all-off words at
tt and ff were held well below the current-limited formula by this. With ~2 mA now they stay near
it: 0.770 V at tt and 0.801 V at ff -40 C 1.98 V (run ba1e662), against 0.637 * 2.068 mA * 655 ohm =
0.86 V and 0.637 * 1.767 mA * 776 ohm = 0.87 V by hand, the pair's triode at the peaks just beginning.
**Confirmed: A >= 0.4 V at ss, 125 C** (0.56 V by hand; bench 0.427 V at 1.62 V schematic and 0.435 V
extracted, run ba1e662; 0.404 V the worst of the Monte Carlo's 30 runs, section 13).

## 7. Start-up
Small-signal: the pair gives -gm/2 differentially. gm = 11.9 mS per device at I_D = 1.04 mA (gm/I_D
= 11.5; W = 55 um, L = 0.15 um, 40 um at milestone 1; the noise bench's .op at tt 27 C 1.8 V, run
ba1e662). By hand: net G = gm/2 - 1/R_p = 5.95 mS - 2.20 mS = 3.75 mS (all on, tt, R_p of section 5).
The envelope grows as exp(t G/(2C)): tau = 2 * 715 fF / 3.75 mS = 0.38 ns. From the thermal noise
floor sqrt(kT/C) = sqrt(4.1e-21/1.4e-12) = 54 uV to 90 % of 0.504 V is ln(8400) = 9.0 tau = 3.4 ns,
plus the 0.5 ns supply ramp: ~4 ns of growth. The bench (the .noise-sized fixed-seed sources, i_n =
1.66e-11 A/rtHz per device, gamma = 1.39; run ba1e662) reads t90 = 4.63 ns at (0,0) and 7.28 ns at
(31,15): the rest is the bias cell's own start-up and the tail's rise, t_0 of section 7a. At ss 125 C
1.62 V: gm = 11.4 mS and R_p = 343 ohm, G = 5.69 - 2.92 = 2.77 mS, tau = 0.51 ns, ~5 ns of growth;
the bench reads 11.63 ns at (31,15). **Confirmed: <= 20 ns**: the worst check point reads 11.96 ns
(ss 125 C 1.62 V extracted), 8.0 ns (40 %) to spare (run ba1e662).

### 7a. How far the pair can be cut before start-up misses its 20 ns limit (issue 20, planted fault)
The binding point is ss 125 C 1.62 V, word (31,15) (largest C, lowest R_p). The start-up time splits
into the bias's own start-up and the tail's rise, t_0, which the pair does not set, and the
exponential growth from the noise floor: t90 = t_0 + N tau(W), tau = 2 C_d / G(W), G = gm(W)/2 - 1/R_p.
- Bench figures of this section are run ba1e662's (schematic, ss 125 C 1.62 V), except where
  another run is named; the rest is by hand.
- R_p = 342.6 ohm and Q = 3.61 at f0 = 2.0475 GHz (the .ac bench, pair removed, on its 2.5 MHz
  grid): C_d = Q/(w0 R_p) = 0.82 pF. The oscillator runs at 1.907 GHz, so with the pair the tank
  holds C_d (f0 / f_osc)^2 = 0.94 pF (by hand, the same L). 1/R_p = 2.92 mS.
- gm of one side (22 fingers of 2.5 um) at the oscillator's static bias point (the noise bench's
  .op): 11.37 mS at I_D = 1.32 mA (gm/I_D 8.6, moderate inversion), V_tail 0.68 V. An .op sweep of
  the finger width on a work tree (a one-off, its table in this file's git history) showed gm
  falling a little faster than sqrt(W): as the pair narrows its V_GS rises, V_tail falls and I_D
  drops slightly.
- Committed pair (2.5 um): G = 5.69 - 2.92 = 2.77 mS, tau = 2 x 0.94 pF / 2.77 mS = 0.68 ns. The
  floor sqrt(kT/C_d) = 76 uV at 125 C and 90 % of the settled amplitude (0.426 V): N = ln(0.9 A / 76
  uV) = 8.5, so the growth is 5.8 ns. The bench gives t90 = 11.63 ns (as in run abcd66e): t_0 =
  5.8 ns. (With the first constant-gm cell it read 13.2 ns, run 7d05005: with the growth unchanged,
  the faster reference of section 13 took about 1.6 ns off t_0.)
- 20 ns then needs N tau = 14.2 ns, tau = 1.66 ns, G = 1.14 mS, gm = 8.11 mS, 0.71 of today's: with
  gm ~ sqrt(W) at a fixed current, **a finger of about 1.3 um** (2.5 um x 0.71^2); gm's faster fall
  in the sweep above moves it wider.

The planted fault `pair_startup_edge` draws the pair at **1.62 um** (a cut of 35 %) and is past the
limit: t90 20.38 ns at word (31,15) against the CI's own 11.63 ns at 2.5 um (schematic, the bench's
own noise sources, seed 1; the faults stage of run ba1e662, and 20.38 ns in run a8f06b5 too). The
edge lies at a wider finger than the hand estimate: the hand model holds t_0 and N fixed, but with
the smaller pair the settled amplitude falls and the final approach to it, where the pair's gm
compresses, is slower, which the linear growth rate does not see. t90 is read once per cycle (0.52
ns at 1.907 GHz), hence its steps: 20.38 ns is less than one cycle past the limit. A sweep of the
finger from 1.60 to 1.66 um (schematic, seed 1) placed the edge between 1.62 and 1.63 um, and earlier
sweeps placed it with the reference of section 13 at the 0.71 um fine unit and with the first
constant-gm cell; all ran on work trees that no clean run repeated (their tables are in this file's
git history), and no planted case holds the passing side just inside the edge yet. Over noise seeds
t90 moves (docs/dco/settle.md, "Noise sources"), so the fault is past the limit for the bench's
seed, not for every realization of the noise.

## 8. Phase noise (Leeson), noise factor
L(df) = 10 log10(2 F k T / P_sig * (1 + (f0/(2 Q df))^2)), P_sig = A^2/(2 R_p). F = 3 (stated in
`blocks/dco/spec.yaml`): 1 + gamma for the pair plus ~0.5 for the tail's noise folded around f0, a
hand estimate; the noise bench reads gamma = 1.27-1.56 for L = 0.15 um over the check points (run
ba1e662, section 7), so 1 + gamma + 0.5 = 2.8-3.1 and F = 3 is a round figure for it. tt 27 C 1.8 V,
mid word (16,8), by hand with run ba1e662's bench figures: A = 0.601 V, R_p = 528 ohm, Q = 4.95, f0 =
2.235 GHz: P_sig = 0.342 mW, 2FkT/P_sig = 7.3e-17 (-161.4 dB), (f0/(2 Q df))^2 = 226^2 (+47.1 dB):
**-114.3 dBc/Hz** (the bench's Leeson figure -114.3, run ba1e662). Worst of the schematic check
points (ss 125 C 1.62 V, all on): A = 0.427 V, R_p = 343 ohm, Q = 3.61, f0 = 1.907 GHz: -110.6 dBc/Hz
(bench -110.6). **Confirmed: <= -100 dBc/Hz**, 10.2 dB to spare at the worst check point (ss 125
C 1.62 V extracted: -110.2 dBc/Hz, run ba1e662). Across codes L ~ w^4/R_p^3 ("CMOS Digital
Controlled Oscillator with Embedded DiCAD Resonator for 58-64GHz Linear Frequency Tuning and Low
Phase Noise", section IV (Measured DCO Performance), eq. 5) is only
compared in the datasheet (the brief, section Invariants).

## 9. Core current, supply
Milestone 1 used a resistor reference, I_ref = (VDD - V_GS)/R_ref with a 1:15 mirror, under 3 mA at
1.8 V. Held at 1.62 and 1.98 V (issue 12) its current followed the supply as VDD - V_GS does: past 3
mA at ff -40 C 1.98 V, and too little amplitude at ss 125 C 1.62 V (benches of that circuit that no
clean run repeated). Both rows went on the not-yet-met list, and issue 13 replaced the reference with
a constant-gm cell (section 13): 1.79-2.59 mA over the check points with the first cell (run
7d05005), and 1.77-2.57 mA with the cell now (schematic; 1.79-2.60 mA extracted; run ba1e662).
**Confirmed <= 3 mA** at the check points; **supply 1.8 V confirmed**; pushing is measured at
1.62/1.8/1.98 V; the limit stays.

## 10. Monotonic coarse codes
By hand: the binary bank is monotonic when the MSB step error is below one unit:
16 dC_u - 15 dC_u >= 0 -> mismatch of the 16-unit group against the 15 smaller units must be < 1 unit
(6 %). The kit's MiM mismatch is sigma = 2.8 % / sqrt(W L / um^2) per capacitor
(`libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice`): 0.75 % for the 3.76 um unit.
Taken as 1 %, sigma(16 - 15 units) ~ sqrt(31) * 1 % * dC_u = 0.06 dC_u. **Confirmed: monotonic**
with > 10 sigma.

## 11. Tile
Spiral footprint 220 x 230 um; active circuit beside/below it. **Confirmed: <= 300 x 300 um**
(measured on the layout by `make layout`: 296.8 x 274.8 um in run abcd66e).

## 12. Agreement
The model uses C(code) from per-unit on/off capacitances measured at the oscillation amplitude and
the spiral's L_eff(f, T). Residual errors, by hand: Groszkowski's harmonic shift, df/f = -sum
n^2/(n^2-1) (I_n/I_1)^2/(2Q^2) ~ -(0.167)/(2 * 36) = -0.23 % for a hard-switched pair at Q = 6 (the
3rd and 5th harmonics of a square-wave current), and the pair's amplitude-dependent C. Both stay
below the spec's limits, 0.5 % schematic and 1 % extracted. **Confirmed:** over the check points
the worst corner word is 0.29 % off in the schematic view and 0.36 % in the extracted one (run
ba1e662).

## 13. Steady state (issue 13): switch-node bias, a supply-independent reference, the tail-gate filter
The settled benches (`docs/dco/settle.md`) showed what the earlier benches' 12 ns runs from `.op` (the
corner words of run e1f15e9) hid: after a supply ramp the switch nodes started high (the ramp couples
through the MiM units) and relaxed through 150 kOhm to VSS (tau = R (C_mim + C_x) ~ 75 ns on the MSB,
by hand), and the reference current followed VDD. The circuit now in `blocks/dco/`
(netlist `templates/dco.spice.j2`, sizes `params.yaml`, layout `layout.py` + `layout_bias.py`):

**Switch nodes biased to the bit's complement.** Each bit's switch nodes go through res_xhigh_po to
cbb<i>, the output of an inverter inside the block (4/0.15 nfet, 8/0.15 pfet): off, the nodes sit at
VDD (junctions reverse-biased by 1.8 V, V_GS = -1.8 V, no rectification of the tank swing); on, at
VSS. One time constant for every bit from the kit's fixed widths, which double from bit to bit
(0.35, 0.69, 1.41, 2.85, 5.73 um) at one length, L = 4 um: R_MSB = 2000 ohm/sq x 3.94/5.67 + 2 x 27
= 1.44 kOhm, plus the inverter's ~0.35 kOhm, into C = 16 x (30 + 6) fF: tau = 1.0 ns; R_LSB = 27
kOhm into 36 fF: tau = 1.0 ns. A code step therefore settles to +-1 fine LSB within a few ns: at most
3.3-4.1 ns over the check points (the worst code step of the code-stepped deck, schematic; run
ba1e662, docs/dco/settle.md for both views), and its switch nodes to 2 mV in ln(900) ~ 7 tau. The
price is loss in the off state: the off branch is C_mim in series with (R_b || C_x), whose series
loss X_x^2/R_b ~ 0.9^2/1.44 kOhm ~ 0.5 kOhm on the MSB gives Q_off ~ 2 and lowers R_p and the
amplitude at low codes (section 5); at code 31, where the amplitude row binds, every branch is on and
the bias resistors load only the common mode. The off junctions at VDD also have less C than at VSS,
which raised f at the all-off end by the range the inductor corner (L +- 2.88 %, `band_*_lcorner`)
needs (the before-and-after comparison ran on a work tree that no clean run repeated; its numbers
are in this file's git history).

**Constant-gm (beta-multiplier) reference (first pass).** MREF (diode, 4/0.5, the tail mirror's reference) and
MBN2 (8 x 8/1, K = (W/L)_N2/(W/L)_REF = 8) on res_xhigh_po RS (2.85 x 4.0 um), pfet mirror MBP1/MBP2
(16 x 4/1 each, V_ov ~ 0.22 V so MBN2 keeps V_DS > V_dsat at 1.62 V), start-up (weak pfet pull-up of a
sense node, an nfet that pulls it down once the tail gate is up, a kick nfet on the pfet gate).
I = 2 (1 - 1/sqrt(K))^2 / (mu C_ox (W/L)_REF RS^2): set by RS and mu, so it rises with temperature as
~T^1.5, which is what the tank needs (R_p falls with temperature: met5 TCR, switch R_on): simulated
current 1.79 mA (ff -40 C 1.98 V) to 2.59 mA (sf 125 C 1.98 V; 2.58 mA at ss 125 C 1.62 V),
amplitude of (31, 15) 0.448 V at ss 125 C 1.62 V (run 7d05005, schematic; below). Supply: the loop
amplifies a mirror error by 1 + 1/(1 - 1/sqrt(K)) = 2.55 at K = 8 (by hand); with L = 1 um pfets and
MBN2 the current moved far less from 1.62 to 1.98 V at ss 125 C than with 0.5 um devices, or than
(VDD - V_GS)/R did (a bias-only .op on a work tree that no clean run repeated; its numbers are in
this file's git history). The tail mirror ratio is 30 (15 x 8/0.5 against 4/0.5).

**Constant-gm (beta-multiplier) reference, fast enough to settle (second pass of issue 13).** The
first constant-gm cell (MREF 4/0.5 as the core's diode and the tail's reference, MBN2 8 x 8/1, pfet
mirror 16 x 4/1) left the frequency's power-up settling at 20.1-21.9 ns in the extracted view (14
sign-off points over 20 ns, three not settled; run a5ae3f7). A bias-only bench (the cell, the tail
at a fixed 0.85 V, the supply ramp; not in the repository, and its runs were on work trees that no
clean run repeated, so its numbers are in this file's git history only) showed why: the tail current
came within 1 % of its final value only well after 20 ns and overshot its final value several times
over on the way. Two causes, one per node:
- The core's loop is positive feedback with a loop gain LG ~ gm_N2,eff / gm_N1 ~ 0.6 at K = 8
  (gm_N2,eff = gm_N2 / (1 + gm_N2 RS)), so each of its poles is slowed by 1/(1 - LG) ~ 2.5. With
  L = 1 um pfets (pg: 2 x 64 um^2 of gate, ~1.1 pF, against gm_P1 ~ 0.6 mS) and the tail's own
  0.5 pF gate hanging on the core's diode node through RF, the closed-loop time constant was
  several ns by hand (C_pg / gm_P1 ~ 1.8 ns, times 2.5), and the start-up kick, released only once
  the filtered tail gate rose, drove pg far below
  its final value, so the loop then relaxed over several of those time constants.
- The start-up's sense node su rose through a 0.42/4 um pfet (a few uA) and took several ns (longer
  in the extracted view) before the kick began.

The cell now (`blocks/dco/params.yaml` bias, netlist `templates/dco.spice.j2`, layout
`layout_bias.py`):
- the tail's reference has its own branch: MBP3 (8 x 3/0.75, from pg) feeds MREF (4/0.5, beside the
  tail, ratio 30), so the tail's gate capacitance is outside the core's loop;
- the core is MBP1/MBP2 8 x 3/0.75 (pg: 3 x 18 um^2 of gate), MBN1 the core's diode (2 x 2/0.5),
  MBN2 8 x 6/0.75 (K = 8), RS res_xhigh_po 2.85 x 4 um as before;
- the start-up senses the core's own diode node ncore: MSU1 (0.42/0.5, gate on ncore) pulls su up at
  once while ncore is low and nearly turns off after, MSU2 (2/0.5, gate on ncore) pulls su down as soon
  as the core conducts, MSU3 (2/0.15) kicks pg.

The bias-only bench compared, at eight points (tt 27 C 1.8 V, sf 27 C 1.62 V, ss 125 C 1.62/1.98 V,
ff -40 C 1.98 V, fs -40 C 1.62 V, tt 27 C 1.62/1.98 V), the tail current's settling to within 1 % and
5 % of its final value, its peak over its final value, and its change from 1.62 to 1.98 V at ss 125
C (the bench's MBN1 was one 4/0.5 finger and MSU2 4/0.5; the DCO's are 2 x 2/0.5 and 2/0.5, which fit
the n band's height). Each step of the list settled faster than the one before: the first constant-gm
cell; the start-up sensing the core's diode (the overshoot fell most); the tail's reference on its
own branch. Then the pfets' length traded settling against supply sensitivity: 8 x 2/0.5 settled
fastest but let the current follow the supply most, 8 x 4/1 the reverse, and **8 x 3/0.75 was
chosen** between them; a tail and MREF at L = 1 um made the DCO's power-up far slower. The DCO's
power-up settling (schematic, code-stepped deck at ss 125 C 1.62/1.98 V, sf 27 C 1.62 V, sf 125 C
1.98 V) ranked the same way, and the start-up sensing ncore beat sensing the filtered tail gate and
the old start-up. These were one-offs on work trees that no clean run repeated (the bias-only bench
is not in the repository); their tables are in this file's git history, and the chosen cell's
figures in the DCO are run ba1e662's, below.

Shorter pfets settle faster but let the current follow the supply more (their channel-length
modulation: MBP2's V_SD moves with VDD, MBP1's is its V_SG); L = 0.75 um is the compromise, since
the current row binds at the spec's highest supply, 1.98 V, and the amplitude row at its lowest,
1.62 V.

**Tail-gate filter.** RF (res_xhigh_po 1.41 x 0.8 um) from nbias into the tail's own gate
capacitance plus a 2 x 2 um MOS capacitor, which keeps the reference's noise and the 2 f0 ripple off
the tail. By hand: RF is ~1.2 kOhm (the kit's
`libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice`: 2000 ohm/sq x 0.74/1.35 um plus
two 68 ohm heads) and the tail's gate ~0.5 pF (60 um^2 at 8.3 fF/um^2), so RF alone
puts the corner near 250 MHz, far below 2 f0, and MREF's 1/gm in series with RF lowers it further.
It is unchanged.

**Mismatch in the netlist.** The kit draws each device's mismatch as AGAUSS / sqrt(l w mult) and
ngspice's instance multiplier m does not set mult: a device of m fingers drew the mismatch of one
finger. The kit's own xschem symbols write `mult=@mult m=@mult`; the schematic view now writes
mult = m beside m on every fet and MiM (`tests/test_netlist.py`), so m parallel fingers average their
draws as they do on silicon. On the first constant-gm cell this alone took the bias-only tail current's
sigma at ss_mm 125 C and the spec's lowest supply, 1.62 V, by about half (a 60-run Monte Carlo of the
bias-only bench, a one-off on a work tree; its numbers are in this file's git history); the 30-run DCO
Monte Carlo numbers below are with it.

Measured with the first constant-gm cell (run 7d05005, 2-CPU CI rehearsal, check points, schematic /
extracted R + C): core current 1.79-2.59 / 1.89-2.77 mA, amplitude of (31, 15) at ss 125 C 1.62 V
0.448 / 0.488 V, start-up 13.2 / 15.5 ns at ss 125 C, frequency settling after power-up 13.6-20.9
ns; the 30-run Monte Carlo (run bf59944, 2-CPU CI rehearsal) gave a tail-current sigma of 7.5 % (m
fingers drawing one finger's mismatch, see above) and a worst amplitude of 0.356 V.

Measured now (run ba1e662, 2-CPU CI rehearsal of a clean clone, check points, schematic /
extracted, the extracted view the reduced R + C set; `docs/dco/settle.md`; run abcd66e's datasheet
reads the same wherever it prints the row): core current 1.77-2.57 / 1.79-2.60 mA (the extracted view
is now within 1.3 % of the schematic: the tail's reference no longer shares the core's diode, whose
source sat on the tail's VSS drop), amplitude of (31, 15) at ss 125 C 1.62 V 0.426 / 0.435 V,
start-up 11.6 / 12.0 ns at ss 125 C, frequency settling after power-up 8.2-10.4 / 9.5-11.6 ns and
after a code step <= 4.1 / 9.5 ns. Band at fine 8 with the spiral at L -+ 2.88 %, at the check
points: bottom <= 2.0904 GHz (ff -40 C 1.98 V extracted, +0.45 %), top >= 2.6099 GHz (ss 125 C 1.62
V extracted, +0.38 %; run ba1e662). The coarse unit grew 1.5 % (3.73 -> 3.76 um) and the fixed MiM
shrank (7.95 -> 7.86 um) for that: with the old units the bottom was 2.1007-2.1019 GHz at tt / ss
-40 C 1.8-1.98 V (run a5ae3f7). The bottom's sign-off points at -40 C 1.98 V in the other corners
are not in CI's run, and no clean sign-off of this circuit is committed yet. Fine range >= 1.34
coarse steps at the check points (run abcd66e, and run ba1e662; the sign-off's worst, sf 125 C 1.62
V schematic, was 1.2986 with a 0.71 um fine unit in run a5ae3f7; the new reference and a 0.72 um
unit were tried on work trees that no clean run repeated, which led to 0.73 um now). The supply
raises the current from 1.62 to 1.98 V, which is what the shorter pfets cost; at the check points
the highest current is 2.60 mA (ss 125 C 1.62 V and sf 125 C 1.98 V extracted, +13.3 %; run
ba1e662). The sign-off points at 125 C and 1.98 V in the slower corners, which CI does not run, draw
more (a work-tree figure, not restated).

Mismatch (30-run Monte Carlo at ss_mm 125 C 1.62 V, settled, mult = m; run abcd66e, the datasheet,
and the same in the commit message of e95c7f5): amplitude 0.430 +- 0.018 V (4.2 %), worst 0.404 V
(+1.0 %); current 2.590 +- 0.085 mA, worst 2.785 mA; start-up <= 9.4 ns; MSB step >= 21.7 MHz. The
margins the issue asks for as goals (>= 10 % on current, amplitude and start-up) are met for
start-up only: the amplitude (+6.5 % nominal, +1.0 % worst of 30) and the current (+7.2 % for the
worst of 30, 2.785 mA; less at the sign-off points above, which CI does not run) share one
budget, set by the tank's R_p at (31, 15) (Q ~ 3.6 at ss 125 C) and by the supply sensitivity above.
Run ba1e662's Monte Carlo reads the same to the digits shown.

What it costs and what is left: the bias cell is 43.0 x 19.6 um (its drawn box in run ba1e662's
`build/dco/layout/notes.json`; the first cell's was wider: the shorter pfets more than pay for MBP3
and MBN1); the tile is 296.8 x 274.8 um (run abcd66e, and run ba1e662; the larger coarse units
widened it slightly). Caveat for silicon: ngspice
applies no TC to xhigh_po (its body resistor is a behavioural expression; the model card's tc1 =
-2.47e-3/K is not used): with it, RS would fall 22 % at 125 C and the current would rise a further x
1.6 there, past 3 mA: a resistor with the opposite TC in series with RS (or a PTAT/CTAT blend) is
the fix if silicon shows it.

## Summary
| row | the brief | decision |
|---|---|---|
| supply | 1.8 V | confirmed |
| core current | <= 3 mA | confirmed |
| band | 2.1-2.6 GHz at tt/ss/ff, -40/125 C | confirmed |
| coarse monotonic | monotonic | confirmed |
| fine LSB | <= 1.5 MHz | held at 1.5 MHz; out of reach for one 5 + 4-bit DCO over 2.1-2.6 GHz (>= 1.94 MHz by hand, section 4): on the not-yet-met list |
| fine range | >= 1.3 coarse steps | confirmed |
| start-up | <= 20 ns | confirmed |
| amplitude | >= 0.4 V at ss, 125 C | confirmed |
| phase noise | <= -100 dBc/Hz at 1 MHz | confirmed, F = 3 |
| tile | <= 300 x 300 um | confirmed |
| agreement | 0.5 % / 1 % | confirmed |
