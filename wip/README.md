# Work in progress (not in the flow)

Folders here are blocks under construction. The flow and CI take only `blocks/<name>/`; a block
moves there when its whole short flow (`python -m finetank.flow ci --block <name>`) passes, its
failing rows are on `not-yet-met.yaml` with numbers, and CI still fits its time budget.

## div_chain (issue 15): ETSPC/TSPC divide-by-2 chain, N = 2..256
Interface `div_chain VDD VSS clk sel0 sel1 sel2 out`. What is here: the transistor netlist (Jinja2),
behavioural Verilog with an Icarus testbench, the spec, benches, a Magic layout generator (44.6 x 69.4
um, Magic and KLayout DRC 0, LVS unique match), a C-only extraction hook, a stage that
compares the Verilog model's output edges with every transistor view, datasheet sections, and
`hand-analysis.md` (the diagnosis of the first layout's extracted-view slowdown, with numbers). Its
three planted faults (the first cell's clocked NMOS cut to a third, tap2 opened, a met2 spacing cut)
were switches in its generator and were taken out with issue 31; they are to be planted again as
patches under tests/cases/faults/div_chain when issues 23 and 24 bring the block into the flow.

To run it, copy the folder to `blocks/div_chain/` (the module imports are relative to its package).

Status when it was parked (2026-12-16), from the last, interrupted runs:
- schematic view, 5 check points: divides at 1.5 / 2.0 / 2.72 / 3.0 GHz, f_in,max >= 5 GHz, current
  0.16-0.21 mA, VOL/VOH met; **duty cycle fails** (54.5-65.0 %, limit 50 +- 5 %) and **the shortest
  pulse after a sel change fails** (0.66-0.89 input periods; the mux is not retimed);
- extracted (C only): divides at tt (f_in,max 4.0 GHz); ss 125 C 1.62 V reaches exactly 3.0 GHz;
  fs / sf not measured;
- faults: nmos_third caught on the extracted netlist at ss 125 C; net_open and spacing not re-run
  after the last layout change;
- CI time: the schematic benches alone took 459 s with two ngspice processes: over the ~8 min budget.
Next: rebalance the tap inverters / mux for duty, retime the mux, cut the long-ratio runs, run the
full flow and list what still fails.
