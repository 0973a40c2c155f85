* fine-tank DCO core -- rendered by blocks/dco/netlist.py from blocks/dco/params.yaml; view={{ view }}
* pins: VDD VSS outp outn cb0..cb{{ coarse.bits - 1 }} (coarse, 1 = capacitor on, f down)
*       fb0..fb{{ fine.bits - 1 }} (fine, 1 = MOS cap S/D at VDD = low C, f up)
* device W/L in um (the kit models set .option scale=1e-6); sim view: S/D area and perimeter of a
* contacted single finger (ad = W * {{ sd }}, pd = 2 (W + {{ sd }}), as Magic's device generator draws it),
* and mult = m beside m, as the kit's own xschem symbols write it ('mult=@mult m=@mult'): the kit's
* mismatch draw of a device scales as 1/sqrt(l w mult), so m parallel fingers average their draws
{%- macro nfet(name, d, g, s, w, l, m=1) %}
{%- if view == 'sim' %}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 mult={{ m }} m={{ m }} ad={{ '%.4g' % (w * sd) }} as={{ '%.4g' % (w * sd) }} pd={{ '%.4g' % (2 * (w + sd)) }} ps={{ '%.4g' % (2 * (w + sd)) }}
{%- else %}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 m={{ m }}
{%- endif %}
{%- endmacro %}
{%- macro pfet(name, d, g, s, w, l, m=1) %}
{%- if view == 'sim' %}
X{{ name }} {{ d }} {{ g }} {{ s }} VDD sky130_fd_pr__pfet_01v8 W={{ w }} L={{ l }} nf=1 mult={{ m }} m={{ m }} ad={{ '%.4g' % (w * sd) }} as={{ '%.4g' % (w * sd) }} pd={{ '%.4g' % (2 * (w + sd)) }} ps={{ '%.4g' % (2 * (w + sd)) }}
{%- else %}
X{{ name }} {{ d }} {{ g }} {{ s }} VDD sky130_fd_pr__pfet_01v8 W={{ w }} L={{ l }} nf=1 m={{ m }}
{%- endif %}
{%- endmacro %}
{%- if view == 'sim' and with_spiral %}
{{ spiral_subckt }}
{%- endif %}

.subckt dco VDD VSS outp outn{% for i in range(coarse.bits) %} cb{{ i }}{% endfor %}{% for j in range(fine.bits) %} fb{{ j }}{% endfor %}
* ---- tank inductor: centre tap to VDD
{%- if view == 'sim' and with_spiral %}
XL outp outn VDD VSS {{ spiral_name }}
{%- elif view == 'sim' %}
* spiral left out: the bench drives the tank nodes (capacitance measurement)
{%- else %}
* LVS view of the spiral cell: each half extracts as met5 resistor (rm5 marker on the track)
RL1 outp VDD sky130_fd_pr__res_generic_m5 w={{ spiral_lvs.w }} l={{ spiral_lvs.l }}
RL2 VDD outn sky130_fd_pr__res_generic_m5 w={{ spiral_lvs.w }} l={{ spiral_lvs.l }}
{%- endif %}
* ---- cross-coupled pair ({{ pair.fingers }} fingers each) and dummies
{%- if with_pair %}
{{- nfet('M1', 'outp', 'outn', 'tail', pair.w_finger, pair.l, pair.fingers) }}
{{- nfet('M2', 'outn', 'outp', 'tail', pair.w_finger, pair.l, pair.fingers) }}
{%- else %}
* pair left out: the bench measures the passive tank
{%- endif %}
{%- if pair.dummies %}
{{- nfet('MDP', 'VSS', 'VSS', 'VSS', pair.w_finger, pair.l, pair.dummies) }}
{%- endif %}
* ---- bias: constant-gm (beta-multiplier) core defined by the res_xhigh_po RS, with start-up
*      I_core = 2 / (mu Cox (W/L)_N1 RS^2) (1 - 1/sqrt(K))^2: independent of VDD (docs/dco/hand-analysis.md)
{{- pfet('MBP1', 'pg', 'pg', 'VDD', bias.p_w, bias.p_l, bias.p_m) }}
{{- pfet('MBP2', 'ncore', 'pg', 'VDD', bias.p_w, bias.p_l, bias.p_m) }}
{{- nfet('MBN1', 'ncore', 'ncore', 'VSS', bias.n1_w, bias.n1_l, bias.n1_m) }}
{{- nfet('MBN2', 'pg', 'ncore', 'ns', bias.n2_w, bias.n2_l, bias.k) }}
XRS ns VSS VSS {{ rs_dev }} L={{ bias.rs_l }}
* start-up: su is high while the core is off (MSU1 on, MSU2 off) and pulls pg down; once ncore is up
* MSU2 pulls su low and MSU1 is nearly off
{{- pfet('MSU1', 'su', 'ncore', 'VDD', bias.su_p_w, bias.su_p_l) }}
{{- nfet('MSU2', 'su', 'ncore', 'VSS', bias.su_n_w, bias.su_n_l) }}
{{- nfet('MSU3', 'pg', 'su', 'VSS', bias.su_k_w, bias.su_k_l) }}
* ---- the tail mirror's own branch (MBP3 -> MREF), so the tail's gate capacitance is outside the core's loop
{{- pfet('MBP3', 'nbias', 'pg', 'VDD', bias.p_w, bias.p_l, bias.p3_m) }}
{{- nfet('MREF', 'nbias', 'nbias', 'VSS', tail.w_ref, tail.l) }}
* ---- tail mirror, its gate filtered (res_xhigh_po + nfet MOS capacitor)
XRF nbias ngate VSS {{ rf_dev }} L={{ filter.r_l }}
{{- nfet('MCF', 'VSS', 'ngate', 'VSS', filter.c_w, filter.c_l, filter.c_m) }}
{{- nfet('MTAIL', 'tail', 'ngate', 'VSS', tail.w_finger, tail.l, tail.fingers_tail) }}
{%- if tail.dummies %}
{{- nfet('MDT', 'VSS', 'VSS', 'VSS', tail.w_finger, tail.l, tail.dummies) }}
{%- endif %}
* ---- coarse bank: bit i = 2^i units of (MiM - switch - MiM); the switch nodes are biased through
*      res_xhigh_po to the bit's complement (off: VDD, junctions reverse-biased; on: VSS). The resistor
*      width doubles with the bit (0.35 .. 5.73 um at one length): the same time constant in every bit
{%- for i in range(coarse.bits) %}
{%- set u = coarse_units[i] %}
{{- pfet('MIP' ~ i, 'cbb' ~ i, 'cb' ~ i, 'VDD', coarse.inv_p_w, coarse.inv_l) }}
{{- nfet('MIN' ~ i, 'cbb' ~ i, 'cb' ~ i, 'VSS', coarse.inv_n_w, coarse.inv_l) }}
XCP{{ i }} outp dp{{ i }} sky130_fd_pr__cap_mim_m3_1 W={{ coarse.mim_w }} L={{ coarse.mim_w }}{% if view == 'sim' %} mult={{ u.mim_m }}{% endif %} m={{ u.mim_m }}
XCN{{ i }} outn dn{{ i }} sky130_fd_pr__cap_mim_m3_1 W={{ coarse.mim_w }} L={{ coarse.mim_w }}{% if view == 'sim' %} mult={{ u.mim_m }}{% endif %} m={{ u.mim_m }}
{{- nfet('MS' ~ i, 'dp' ~ i, 'cb' ~ i, 'dn' ~ i, coarse.sw_w, coarse.sw_l, u.sw_m) }}
XRBP{{ i }} dp{{ i }} cbb{{ i }} VSS {{ u.rb_dev }} L={{ coarse.rbias_l }}
XRBN{{ i }} dn{{ i }} cbb{{ i }} VSS {{ u.rb_dev }} L={{ coarse.rbias_l }}
{%- endfor %}
* ---- fine bank: bit j = 2^j nfet MOS caps per side, gate on the tank, S/D on fb<j>
{%- for j in range(fine.bits) %}
{%- set u = fine_units[j] %}
{{- nfet('MFP' ~ j, 'fb' ~ j, 'outp', 'fb' ~ j, fine.w, fine.l, u.m) }}
{{- nfet('MFN' ~ j, 'fb' ~ j, 'outn', 'fb' ~ j, fine.w, fine.l, u.m) }}
{%- endfor %}
* ---- fixed MiM per side
XCFP outp VSS sky130_fd_pr__cap_mim_m3_1 W={{ fixed.mim_w }} L={{ fixed.mim_w }}{% if view == 'sim' %} mult={{ fixed.m }}{% endif %} m={{ fixed.m }}
XCFN outn VSS sky130_fd_pr__cap_mim_m3_1 W={{ fixed.mim_w }} L={{ fixed.mim_w }}{% if view == 'sim' %} mult={{ fixed.m }}{% endif %} m={{ fixed.m }}
.ends dco
