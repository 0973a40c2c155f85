* div_chain transient bench: corner={{ corner }} temp={{ temp }} vdd={{ vdd }} view={{ view }}
* clk: an ideal pulse through the project's own two inverters (a real driver, its own supply), so
* the input edge is what such a driver gives; out drives {{ cload }} F. Runs: {{ runs | length }}
* transients in one deck (the pulse and the sel sources are altered between them).
.lib {{ lib }} {{ corner }}
.include {{ dut }}
.temp {{ temp }}
.option noinit klu
.subckt ft_drv_inv vd vs a y wp=1 wn=0.5
Xp y a vd vd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1
Xn y a vs vs sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
.ends ft_drv_inv
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vdrv vdrv 0 {{ vdd }}
{% set r0 = runs[0] -%}
Vpulse ck0 0 pulse({{ r0.pulse | join(' ') }})
Xd1 vdrv 0 ck0 ck1 ft_drv_inv wp={{ drv.p1 }} wn={{ drv.n1 }}
Xd2 vdrv 0 ck1 clk ft_drv_inv wp={{ drv.p2 }} wn={{ drv.n2 }}
{% for i in range(3) -%}
Vsel{{ i }} sel{{ i }} 0 pwl({{ r0.sel[i] }})
{% endfor -%}
XDUT vdd vss clk sel0 sel1 sel2 out div_chain
Cload out 0 {{ cload }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{% for r in runs -%}
{% if not loop.first -%}
alter @vpulse[pulse] = [ {{ r.pulse | join(' ') }} ]
{% for i in range(3) -%}
alter @vsel{{ i }}[pwl] = [ {{ r.sel[i] }} ]
{% endfor -%}
{% endif -%}
tran {{ r.tstep }} {{ r.tstop }} {{ r.tsave }}
wrdata {{ r.outfile }} {{ vectors | join(' ') }}
echo DIVCHAIN run={{ loop.index0 }} done=1
{% endfor -%}
quit
.endc
.end
