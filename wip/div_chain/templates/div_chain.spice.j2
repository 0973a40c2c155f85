* div_chain: ETSPC divide-by-2 chain, N = 2^(sel+1) = 2 .. 256 -- rendered by blocks/div_chain/netlist.py
* view={{ view }}; pins: {{ pins | join(' ') }} (sel0 is the LSB); device W/L in um (scale=1e-6)
{% for k in kinds %}
* divide-by-2 cell, kind {{ k }}: qb fed back to the data input; q = not qb is the tap (next cell's
* clock), m = not qb the mux tap
.subckt div_chain_cell_{{ k }} {{ cell_ports | join(' ') }}
{% for dev, d, g, src, typ in cell -%}
X{{ dev }} {{ d }} {{ g }} {{ src }} {{ 'VDD' if typ == 'p' else 'VSS' }} {{ PFET if typ == 'p' else NFET }} W={{ s.cells[k][dev] }} L={{ s.l }} nf=1
{% endfor -%}
.ends div_chain_cell_{{ k }}
{% endfor %}
* transmission-gate 2:1 mux: in0 passes while sel = 0
.subckt div_chain_tgmux VDD VSS in0 in1 sel selb y
Xn0 y selb in0 VSS {{ NFET }} W={{ s.mux.tgn }} L={{ s.l }} nf=1
Xp0 y sel in0 VDD {{ PFET }} W={{ s.mux.tgp }} L={{ s.l }} nf=1
Xn1 y sel in1 VSS {{ NFET }} W={{ s.mux.tgn }} L={{ s.l }} nf=1
Xp1 y selb in1 VDD {{ PFET }} W={{ s.mux.tgp }} L={{ s.l }} nf=1
.ends div_chain_tgmux

.subckt div_chain {{ pins | join(' ') }}
* the chain: stage 1 is clocked by clk, stage k+1 by tap k
{% for kind in s.stages -%}
Xs{{ loop.index }} VDD VSS {{ 'clk' if loop.first else taps[loop.index0 - 1] }} {{ taps[loop.index0] }} m{{ taps[loop.index0] }} div_chain_cell_{{ kind }}
{% endfor -%}
* sel decoding: our own inverters give selb
{% for i in range(3) -%}
Xsi{{ i }}_p selb{{ i }} sel{{ i }} VDD VDD {{ PFET }} W={{ s.mux.sinvp }} L={{ s.l }} nf=1
Xsi{{ i }}_n selb{{ i }} sel{{ i }} VSS VSS {{ NFET }} W={{ s.mux.sinvn }} L={{ s.l }} nf=1
{% endfor -%}
* output mux tree (sel0, then sel1, then sel2)
{% for name, a, b, sel, selb, y in mux -%}
X{{ name }} VDD VSS {{ a }} {{ b }} {{ sel }} {{ selb }} {{ y }} div_chain_tgmux
{% endfor -%}
* output buffer: two inverters, the second drives the load
Xb1_p ob mux VDD VDD {{ PFET }} W={{ s.buf.p1 }} L={{ s.l }} nf=1
Xb1_n ob mux VSS VSS {{ NFET }} W={{ s.buf.n1 }} L={{ s.l }} nf=1
Xb2_p out ob VDD VDD {{ PFET }} W={{ s.buf.p2 }} L={{ s.l }} nf=1
Xb2_n out ob VSS VSS {{ NFET }} W={{ s.buf.n2 }} L={{ s.l }} nf=1
.ends div_chain
