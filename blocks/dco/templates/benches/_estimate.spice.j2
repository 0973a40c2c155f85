{#- layout parasitic estimate on the tank nodes (schematic view only) -#}
{%- if view == 'schematic' and layout_estimate %}
* layout parasitic estimate (bench only; from the last extraction, blocks/dco/params.yaml: layout_estimate)
Cest_p outp vss {{ layout_estimate.c_node_vss }}
Cest_n outn vss {{ layout_estimate.c_node_vss }}
Cest_pn outp outn {{ layout_estimate.c_pn }}
{%- endif %}
