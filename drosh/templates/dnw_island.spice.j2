{# --------------------------------------------------------------------------- #}
{# dnw_island.spice.j2     Subcircuit of a deep n-well island #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  deep n-well island, written by drosh from its parameters
{% if device %}
.subckt {{ name }} D G S {{ pwell }} {{ nwell }}
{% for finger in device.junctions() %}
XM{{ loop.index0 }} D G S {{ pwell }} {{ device.model }} L={{ device.l | number }} W={{ device.w | number }} {{ finger | junction }}
{% endfor %}
{% else %}
.subckt {{ name }} {{ pwell }} {{ nwell }}
{% endif %}
.ends {{ name }}
