* bench va_steps: behavioural Verilog-A DCO ({{ osdi }}), code words stepped mid-run by PWL sources
* each word held {{ hold }} s; fine pins are active-low (bit 1 = 0 V = MOS cap on)
.model dcomod dco_va
Ndco {% for i in range(nc) %}cb{{ i }} {% endfor %}{% for j in range(nf) %}fb{{ j }} {% endfor %}vdd fn outp outn dcomod
Vdd vdd 0 {{ vdd }}
{%- for name, pwl in pwls %}
V{{ name }} {{ name }} 0 PWL({{ pwl }})
{%- endfor %}
{%- if noise_rms %}
{% import "benches/_macros.spice.j2" as mac %}
* fixed-seed white frequency noise on pin fn (rms {{ noise_rms|fmt("%.6g") }} V every {{ noise_nt|fmt("%.6g") }} s)
{{ mac.noise_source("fn", "v", "fn", noise_file) }}
{%- else %}
Vfn fn 0 0
{%- endif %}
Rfn fn 0 1meg
.control
pre_osdi {{ osdi }}
set filetype=binary
tran {{ tstep|fmt }} {{ tstop|fmt }} 0 {{ tstep|fmt }}
write {{ tag }}.raw v(outp,outn)
echo "DONE"
quit
.endc
.end
