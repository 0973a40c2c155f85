* bench mc: mismatch Monte Carlo ({{ corner }}_mm: AGAUSS draws per device, incl. pair and switches)
* one transient per run: start-up from rest (operating point + a small kick) at the first word, then the code
* steps through the words (as an ADPLL does); seed {{ seed }}, {{ runs }} runs
* temp={{ temp }} vdd={{ vdd }} view={{ view }}
.lib {{ lib }} {{ corner }}_mm
.options klu
.include {{ dut }}
.temp {{ temp }}
Vss vss 0 0
* supply on from the operating point (switch bias nodes settled)
Vdd vdd 0 {{ vdd }}
{%- for i in range(nc) %}
Vcb{{ i }} cb{{ i }} 0 PWL({{ pwl['cb%d' % i] }})
{%- endfor %}
{%- for j in range(nf) %}
Vfb{{ j }} fb{{ j }} 0 PWL({{ pwl['fb%d' % j] }})
{%- endfor %}
X1 vdd vss outp outn{% for i in range(nc) %} cb{{ i }}{% endfor %}{% for j in range(nf) %} fb{{ j }}{% endfor %} dco
Ed vd 0 outp outn 1
{% include "benches/_estimate.spice.j2" %}
* start: a 20 uA x 20 ps differential charge kick (~1 mV, ten times the kT/C noise of the tank);
* trnoise is not used here because its draws did not repeat between two runs with the same seed
Ikick outp outn PULSE(0 20u 0.1n 5p 5p 20p 1)
.control
* only the vectors written below are kept during the run (docs/ci-budget.md: the same numbers in less time)
set filetype=binary
* ngspice reads '$&run.raw' as the vector 'run.raw': the suffix is a variable
set rawsuffix = .raw
setseed {{ seed }}
let run = 0
dowhile run < {{ runs }}
  mc_source
  save v(vd) i(vdd) {{ probes }}
  tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
  write {{ tag }}_run$&run$rawsuffix v(vd) i(vdd) {{ probes }}
  destroy all
  let run = run + 1
end
quit
.endc
.end
