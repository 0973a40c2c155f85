{#- macros shared by the bench templates -#}
{%- macro set_word(word, vdd, nc, nf) -%}
{%- for i in range(nc) %}
alterparam cbv{{ i }}={{ vdd if (word[0] // 2 ** i) % 2 else 0 }}
{%- endfor %}
{%- for j in range(nf) %}
alterparam fbv{{ j }}={{ vdd if (word[1] // 2 ** j) % 2 == 0 else 0 }}
{%- endfor %}

reset
{%- endmacro %}

{#- a fixed-seed noise source (finetank.noise): the samples numpy wrote to `file`, played piecewise
    linear by XSPICE filesource; port 'id': a current from the first node to the second through the
    source (as `I a b`), 'v': a voltage on the node -#}
{%- macro noise_source(name, port, nodes, file) -%}
.model {{ name }}_src filesource (file="{{ file }}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
A{{ name }} %{{ port }}([{{ nodes }}]) {{ name }}_src
{%- endmacro %}
