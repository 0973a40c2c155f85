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
