{#- shared bench header: kit models at a corner, temperature, the DUT (schematic or extracted) and its sources;
    in a deck that ramps the supply from 0 V (pin_ramp, or a pwl that starts at 0) the code pins ramp with
    it: a logic input above a 0 V supply let ngspice's operating point settle on a spurious solution
    (a switch node kilovolts outside the supply, docs/dco/settle.md) -#}
.lib {{ lib }} {{ corner }}
* KLU sparse solver: the R + C extraction runs several times faster, same results (docs/dco/rc-extraction.md)
.options klu
.include {{ dut }}
.temp {{ temp }}
Vss vss 0 0
.param{% for i in range(nc) %} cbv{{ i }}=0{% endfor %}{% for j in range(nf) %} fbv{{ j }}=0{% endfor %}
{%- for i in range(nc) %}
Vcb{{ i }} cb{{ i }} 0 {% if pwl %}PWL({{ pwl['cb%d' % i] }}){% elif pin_ramp %}PWL(0 0 {{ pin_ramp }} {cbv{{ i }}}){% else %}{cbv{{ i }}}{% endif %}
{%- endfor %}
{%- for j in range(nf) %}
Vfb{{ j }} fb{{ j }} 0 {% if pwl %}PWL({{ pwl['fb%d' % j] }}){% elif pin_ramp %}PWL(0 0 {{ pin_ramp }} {fbv{{ j }}}){% else %}{fbv{{ j }}}{% endif %}
{%- endfor %}
X1 vdd vss outp outn{% for i in range(nc) %} cb{{ i }}{% endfor %}{% for j in range(nf) %} fb{{ j }}{% endfor %} dco
Ed vd 0 outp outn 1
{% include "benches/_estimate.spice.j2" %}
