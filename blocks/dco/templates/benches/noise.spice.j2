* bench noise ({{ step }}): drain-current noise of one pair device at the oscillator's static bias point
* corner={{ corner }} temp={{ temp }} vdd={{ vdd }} view={{ view }}
{%- if step == 'op' %}
{% import "benches/_macros.spice.j2" as mac %}
{% include "benches/_dut.spice.j2" %}
Vdd vdd 0 {{ vdd }}
.control
{{ mac.set_word(word, vdd, nc, nf) }}
op
echo "OP vtail=$&v(x1.tail) idd=$&i(vdd)"
quit
.endc
{%- elif step == 'noise' %}
.lib {{ lib }} {{ corner }}
.temp {{ temp }}
* drain held at VDD through a noiseless 1 ohm: v(d) = i_n * 1 ohm
Vd vdd 0 {{ vdd }}
Rsense vdd d 1 noisy=0
Vg g 0 dc {{ vdd }} ac 1
Vs s 0 {{ vtail }}
XM d g s 0 sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 m={{ m }}
.control
op
let idv = @m.xm.msky130_fd_pr__nfet_01v8[id]
let gmv = @m.xm.msky130_fd_pr__nfet_01v8[gm]
echo "DEV id=$&idv gm=$&gmv"
noise v(d) vg lin 3 {{ f0 / 2 }} {{ f0 * 1.5 }}
setplot noise1
let inz = onoise_spectrum[1]
echo "NOISE in=$&inz"
quit
.endc
{%- else %}
* transient-noise check: the start-up benches' noise source, sized from .noise, into a noiseless 1 ohm
{% import "benches/_macros.spice.j2" as mac %}
.temp {{ temp }}
{{ mac.noise_source("noise", "id", "0 d", noise_file) }}
Rsense d 0 1 noisy=0
.control
set filetype=binary
tran {{ nt }} {{ tstop }} 0 {{ nt }}
write {{ tag }}.raw v(d)
quit
.endc
{%- endif %}
.end
