* bench tran: frequency, amplitude, current{% if startup %}, start-up from a supply ramp with noise{% endif %}{% if pwl %}, code steps (PWL code pins){% if ramp %} from a supply ramp{% else %} from the operating point{% endif %}{% endif %}
* corner={{ corner }} temp={{ temp }} vdd={{ vdd }} view={{ view }}
* word = (coarse, fine) in capacitor-on terms: coarse bit 1 = unit on; fine bit 1 = MOS cap at high C
{% import "benches/_macros.spice.j2" as mac %}
{% include "benches/_dut.spice.j2" %}
{%- if startup or (pwl and ramp) %}
Vdd vdd 0 PWL(0 0 {{ ramp }} {{ vdd }})
{%- else %}
Vdd vdd 0 {{ vdd }}
{%- endif %}
{%- if startup %}
* fixed-seed white current noise into each tank node (rms {{ noise_rms }} A every {{ noise_nt }} s)
{{ mac.noise_source("noisep", "id", "outp 0", noise_files[0]) }}
{{ mac.noise_source("noisen", "id", "outn 0", noise_files[1]) }}
{%- else %}
Ikick outp outn PULSE(0 {{ kick }} {{ kick_at }} 0.02n 0.02n 0.2n 1)
{%- endif %}
.control
* only the vectors written below are kept during the run (docs/ci-budget.md: the same numbers in less time)
set filetype=binary
{%- for w in words %}
* word {{ w }}
{%- if not pwl %}
{{ mac.set_word(w, vdd, nc, nf) }}
{%- endif %}
save v(vd) i(vdd) {{ probes }}
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
write {{ tag }}_{{ loop.index0 }}.raw v(vd) i(vdd) {{ probes }}
echo "DONE k={{ loop.index0 }}"
destroy all
{%- endfor %}
quit
.endc
.end
