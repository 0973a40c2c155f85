* bench drive: the tank nodes driven differentially by a sine of the oscillation amplitude (spiral
* left out); the fundamental of the current gives the large-signal admittance -> capacitance per word.
* corner={{ corner }} temp={{ temp }} vdd={{ vdd }} view={{ view }} amp={{ amp }} f={{ freq }}
{% import "benches/_macros.spice.j2" as mac %}
{% include "benches/_dut.spice.j2" %}
Vdd vdd 0 {{ vdd }}
.param adrv={{ amp }}
Vp outp 0 SIN({{ vdd }} {adrv/2} {{ freq }})
Vn outn 0 SIN({{ vdd }} {-adrv/2} {{ freq }})
.control
* only the vectors written below are kept during the run (docs/ci-budget.md: the same numbers in less time)
set filetype=binary
{%- for w, a in runs %}
* word {{ w }} amplitude {{ a }}
alterparam adrv={{ a }}
{{ mac.set_word(w, vdd, nc, nf) }}
save v(vd) i(vp) i(vn)
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
write {{ tag }}_{{ loop.index0 }}.raw v(vd) i(vp) i(vn)
destroy all
{%- endfor %}
quit
.endc
.end
