{# --------------------------------------------------------------------------- #}
{# transistor.spice.j2     Subcircuit of a multi-finger transistor #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  thick-oxide transistor, written by drosh from its parameters
.subckt {{ name }} D G S B
{% for finger in device.junctions() %}
XM{{ loop.index0 }} D G S B {{ device.model }} L={{ device.l | number }} W={{ device.w | number }} {{ finger | junction }}
{% endfor %}
.ends {{ name }}
