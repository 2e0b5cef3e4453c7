{# --------------------------------------------------------------------------- #}
{# dnw_island.spice.j2     Subcircuit of a deep n-well island #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  deep n-well island, written by drosh from its parameters
{% if device %}
.subckt {{ name }} D G S {{ pwell }} {{ nwell }}
{% for finger in range(device.fingers) %}
XM{{ finger }} D G S {{ pwell }} {{ device.model }} L={{ device.l | number }} W={{ device.w | number }}
{% endfor %}
{% else %}
.subckt {{ name }} {{ pwell }} {{ nwell }}
{% endif %}
.ends {{ name }}
