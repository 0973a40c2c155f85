* bench ac_tank: differential tank impedance (spiral model, banks, fixed cap; the pair removed so its
* negative conductance does not hide the loss) -> R_p and Q at resonance, per word
* corner={{ corner }} temp={{ temp }} vdd={{ vdd }} view={{ view }}
{% import "benches/_macros.spice.j2" as mac %}
{% include "benches/_dut.spice.j2" %}
Vdd vdd 0 {{ vdd }}
Iac outp outn dc 0 ac 1
.control
set filetype=binary
{%- for w in words %}
* word {{ w }}
{{ mac.set_word(w, vdd, nc, nf) }}
ac lin {{ npts }} {{ fstart }} {{ fstop }}
write {{ tag }}_{{ loop.index0 }}.raw v(vd)
destroy all
{%- endfor %}
quit
.endc
.end
