* {{ name }}: symmetric centre-tapped met5 spiral, lumped model rendered by finetank.spiral
* geometry: turns={{ g.turns }} width={{ g.width }}um spacing={{ g.spacing }}um outer={{ g.outer }}um
* L_diff={{ m.L_diff | eng }}H ({{ m.formula }}, "Simple Accurate Expressions for Planar Spiral Inductances", JSSC 1999)  L_half={{ m.L_half | eng }}H  k={{ '%.4f' | format(m.k) }}
* Rdc={{ m.Rdc | eng }}ohm  Rs(f0={{ m.f0 | eng }}Hz)={{ m.Rs | eng }}ohm  Q(f0)={{ '%.2f' | format(m.Q) }}  Rp(f0)={{ m.Rp | eng }}ohm
* shield={{ m.shield_layer }}  Cs={{ m.Cs | eng }}F  Cox={{ m.Cox | eng }}F  Rsi={{ m.Rsi | eng }}ohm  Csi={{ m.Csi | eng }}F
.subckt {{ name }} P1 P2 CT SUB
{%- for e in elements %}
{{ e.name }} {{ e.n[0] }} {{ e.n[1] }} {{ e.v | eng }}{% if e.name in ('R1', 'R2') %} tc1={{ tc[0] }} tc2={{ tc[1] }}{% endif %}
{%- endfor %}
K12 L1 L2 {{ '%.5f' | format(m.k) }}
.ends {{ name }}
