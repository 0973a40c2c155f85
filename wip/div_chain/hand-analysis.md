# div_chain: hand analysis of the sizes (issue 15)

Sizes are data: `blocks/div_chain/params.yaml`. W, L in um; every device L = 0.15 um (minimum, speed).

## The cell
The divide-by-2 cell is the three-stage single-phase-clock flip-flop of "Design of Gigahertz Tuning Range 5 GHz LC Digitally Controlled Oscillator in 0.18 um CMOS", section 2.5 (Frequency divider)
(TSPC/ETSPC family) with its inverted output fed back to its data input:

- stage 1 (mp1 D, mp2 ck, mn1 D): p-latch, transparent while ck is low: x = not qb;
- stage 2 (mp3 ck, mn2 x, mn3 ck): precharges y while ck is low, evaluates y = not x on the rising edge;
- stage 3 (mp4 y, mn4 ck, mn5 y): qb = not y while ck is high, holds while ck is low;
- a tap inverter (tp, tn) gives q = not qb, which clocks the next cell and feeds the mux (so the
  dynamic node qb never drives a long wire).

Every rising ck edge toggles qb: each cell divides by 2; 8 cells in a ripple chain give taps at
N = 2 .. 256. We use the fully dynamic nine-transistor form in every stage (no ratioed static stage),
so the chain draws only switching current; the fast cells ("h", stages 1 and 2) and the slow cells
("l", stages 3..8) differ only in sizes, like the paper's H / I / L cells.

## Fast cell (h)
(First-pass figures; the sizes were doubled for the extracted view: see "Extracted view" below and params.yaml.)
The critical path at f_in,max is the evaluate path after the rising clk edge: y discharges through
mn2 + mn3 (stack of two), then qb through mn4 + mn5 and the tap inverter must settle within half an
input period (167 ps at 3 GHz). With W = 1.0 um per stacked nfet, the stack's effective W is ~0.5 um;
C(y) ~ gate of mp4 + mn5 (2.0 + 1.0 um x ~1.5 fF/um) + drains ~ 5 fF; I_on(0.5 um, ss 1.62 V) ~ 0.15 mA
-> t ~ C*VDD/2 / I ~ 5 fF * 0.81 V / 0.15 mA ~ 27 ps per stage, three stages + inverter ~ 100 ps: margin
at 3 GHz even at ss 125 C (the sweep measures >= 4.5 GHz there; see datasheet).
mp4 = 2.0 um and tn = 1.0 um balance the tap's rise and fall (the rising tap comes from qb falling
through the two-nfet stack, the falling tap from qb rising through one pfet): measured tap-1 duty
49.8 % (tt), 51.6 % (ss), 48 % (ff) at 3 GHz (it was 56..62 % with mp4 = 1.0, tn = 0.5).

## Slow cells (l)
Clocked at f_in/4 or less (<= 750 MHz at 3 GHz): minimum-width devices (0.42 um), tap inverter
0.84 / 0.42. The limit at low f_in is leakage: qb floats while ck is low for half a period of the
cell's input; for cell 8 at f_in = 1.5 GHz that is 64 input periods = 43 ns. With an off current of
~1 nA (0.42 um, 125 C) on a node of ~3 fF, dV ~ 1 nA * 43 ns / 3 fF ~ 14 mV: far from the inverter's
threshold. The 1.5 GHz long bench counts every tap (ss 125 C and sf 125 C included).

## Mux and sel decoding
A tree of transmission-gate 2:1 muxes (sel0 first level, 7 muxes) with sel inverted by our own
inverters. The pfet of each gate is wider (1.0 um vs nfet 0.42 um) so a rising edge passes about as
fast as a falling one; the output buffer's first inverter (1.0 / 1.0) has a low threshold to
compensate the remaining slower rise, the second (3.5 / 1.5) drives 50 fF:
t ~ 50 fF * 0.9 V / 1 mA ~ 45 ps, well inside half an output period at N = 2 (184 ps at 2.72 GHz).

## Current
Switching current of the chain at f_in = 2.72 GHz: cell 1 ~ 20 fF switched per input cycle,
cell 2 half of that, ... ~ 2 x 20 fF * 1.8 V * 2.72 GHz ~ 0.2 mA; the mux and buffer at N = 256 switch
at 10.6 MHz (negligible). The measured value is ~0.07..0.1 mA (schematic), below the goal of 0.5 mA.

## Known limits
- Ratio change: the mux is combinational, so a sel change while the old and new taps differ can
  cut a pulse short (measured ~0.5 input periods). A glitch-free switch (sel retimed to the output)
  is the fix; until then the `min_pulse` row is on the not-yet-met list.
- Duty cycle at N = 2 depends on the mux/buffer rise-fall balance; it is held at every check point.

## Extracted view: cause of the failure and the fix (issue 15, second pass)
Evidence (tt 27 C 1.8 V, 1.5 GHz, 120 cycles, first layout): the extracted view did not lose edges, it
divided with the right period, but every cell was 3..8 x slower than in the schematic and the rise/fall
delays of the slow cells differed by up to 0.55 ns, so the half-periods of taps 3..5 missed N/2 x T by
more than T/2 (tap 4: 9.09 T high, 7.14 T low instead of 8/8). Clock-to-tap delays, rise/fall:

| cell | schematic | schematic + S/D junctions | extracted (old layout) | extracted, final |
|---|---|---|---|---|
| 1 (h) | 78 / 88 ps | 89 / 104 ps | 320 / 280 ps | ~190 / 200 ps (see below) |
| 3 (l) | 91 / 140 ps | 94 / 157 ps | 669 / 877 ps | 409 / 364 ps (tt, l resized) |
| 4 (l) | 90 / 139 ps | 116 / 184 ps | 948 / 1485 ps | 365 / 397 ps |

Diagnosis: the same extracted devices without the parasitic caps give exactly the schematic + junction
delays (devices are right); with only the caps to the rails the cell-1 delay is 148 / 162 ps, with only
the coupling caps 255 / 229 ps: the cause is wiring capacitance, mostly coupling. The old placement put 22
devices per row in netlist order, so a cell's internal nets and every tap ran on long met2 tracks and met3
trunks across the other cells: each tap carried 20..36 fF (tap 1: 27.6 fF, of it 3.25 fF to selb0, 2.0 fF
to cell 6's y, 1.6 fF to cell 5's qb), the dynamic nodes 10..29 fF (cell 4 y 14.1 fF with 3.1 fF to cell
5's x; cell 8 qb 28.7 fF). The minimum-width slow cells (0.42 um, ~60 uA) cannot move that in time, and
their falling tap (three stages: y, qb through the 0.42 um pfet, tap) is slower than the rising one (two).
A finer time step (T/64) gives the same delays within 7 ps: not a numerical effect.

Fix (circuit and layout):
1. Layout by cell groups: a row pair (n row, p row) per group of cells (1-3, 4-6, 7-8, then mux/sel/buffer),
   a cell's n and p devices in the same columns: internal nets stay local (dynamic nodes now 4.5..11.9 fF).
2. A mux-tap inverter per cell (m = not qb) drives the long route to the mux; the tap q clocks only the
   next cell: tap 1 12.3 fF (was 27.6), taps 2, 4, 5, 7 11..13 fF.
3. Slow cells balanced: mn2, mn3, mn4, mn5 0.84 um, mp4 1.26 um, tn 0.84 um (the falling-tap path); rise/
   fall now within ~50 ps at tt.
4. Fast cells x 2 (mp1..3 2.0, mn2..5 2.0, mp4 4.0, tp/tn 2.0, mux tap 2.0/1.5): with 1x sizes the first
   cell did not follow 2.72 GHz at ss 125 C 1.62 V in the extracted view. Going further (mp4 5.0,
   mn2/mn3 2.5) loads qb and the clock more than it helps: the first cell then divides by 3 at 3 GHz at
   ss (tried, reverted).

## nmos_third fault
The first cell's clocked nfets mn3 and mn4 are 2.0 um now; a third (0.67 um) is a legal device. The fault
is planted in the extracted netlist (W, AD/AS and PD/PS of the two devices rewritten), the view in which
f_in,max is signed off. ss 125 C 1.62 V: unfaulted f_in,max 3.0 GHz (3.5 GHz fails), faulted: fails at
3.0 GHz already -> spec f_in_max fails. The margin at ss is thin (3.0 GHz passes, 3.5 GHz does not).

## Views agree (Verilog model vs transistor)
Stage `views-agree` (blocks/div_chain/stages.py): the quick bench's 2.72 GHz ratio run (sel 7, 0, 1, 2,
3, 0) and the Verilog model under the same clock and sel times; rising out edges counted per window
(from 2 output periods after each change, whole output periods, boundaries half an input period off
the clock edges) must be equal, at every check point, in every transistor view.
