* fine-tank DCO core -- rendered by blocks/dco/netlist.py from blocks/dco/params.yaml; view={{ view }}
* pins: VDD VSS outp outn cb0..cb{{ coarse.bits - 1 }} (coarse, 1 = capacitor on, f down)
*       fb0..fb{{ fine.bits - 1 }} (fine, 1 = MOS cap S/D at VDD = low C, f up)
* device W/L in um (the kit models set .option scale=1e-6); sim view: S/D area and perimeter of a
* contacted single finger (ad = W * {{ sd }}, pd = 2 (W + {{ sd }}), as Magic's device generator draws it)
{%- macro nfet(name, d, g, s, w, l, m=1) %}
{%- if view == 'sim' %}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 m={{ m }} ad={{ '%.4g' % (w * sd) }} as={{ '%.4g' % (w * sd) }} pd={{ '%.4g' % (2 * (w + sd)) }} ps={{ '%.4g' % (2 * (w + sd)) }}
{%- else %}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 m={{ m }}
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
* ---- tail mirror fed from the res_xhigh_po reference
XRREF VDD nbias VSS sky130_fd_pr__res_xhigh_po W={{ rref.w }} L={{ rref.l }}
{{- nfet('MREF', 'nbias', 'nbias', 'VSS', tail.w_finger, tail.l, tail.fingers_ref) }}
{{- nfet('MTAIL', 'tail', 'nbias', 'VSS', tail.w_finger, tail.l, tail.fingers_tail) }}
{%- if tail.dummies %}
{{- nfet('MDT', 'VSS', 'VSS', 'VSS', tail.w_finger, tail.l, tail.dummies) }}
{%- endif %}
* ---- coarse bank: bit i = 2^i units of (MiM - switch - MiM); switch nodes biased to VSS
{%- for i in range(coarse.bits) %}
{%- set u = coarse_units[i] %}
XCP{{ i }} outp dp{{ i }} sky130_fd_pr__cap_mim_m3_1 W={{ coarse.mim_w }} L={{ coarse.mim_w }} m={{ u.mim_m }}
XCN{{ i }} outn dn{{ i }} sky130_fd_pr__cap_mim_m3_1 W={{ coarse.mim_w }} L={{ coarse.mim_w }} m={{ u.mim_m }}
{{- nfet('MS' ~ i, 'dp' ~ i, 'cb' ~ i, 'dn' ~ i, coarse.sw_w, coarse.sw_l, u.sw_m) }}
XRBP{{ i }} dp{{ i }} VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L={{ coarse.rbias_l }}
XRBN{{ i }} dn{{ i }} VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L={{ coarse.rbias_l }}
{%- endfor %}
* ---- fine bank: bit j = 2^j nfet MOS caps per side, gate on the tank, S/D on fb<j>
{%- for j in range(fine.bits) %}
{%- set u = fine_units[j] %}
{{- nfet('MFP' ~ j, 'fb' ~ j, 'outp', 'fb' ~ j, fine.w, fine.l, u.m) }}
{{- nfet('MFN' ~ j, 'fb' ~ j, 'outn', 'fb' ~ j, fine.w, fine.l, u.m) }}
{%- endfor %}
* ---- fixed MiM per side
XCFP outp VSS sky130_fd_pr__cap_mim_m3_1 W={{ fixed.mim_w }} L={{ fixed.mim_w }} m={{ fixed.m }}
XCFN outn VSS sky130_fd_pr__cap_mim_m3_1 W={{ fixed.mim_w }} L={{ fixed.mim_w }} m={{ fixed.m }}
.ends dco
