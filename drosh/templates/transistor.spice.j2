{# --------------------------------------------------------------------------- #}
{# transistor.spice.j2     Subcircuit of a multi-finger transistor #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  thick-oxide transistor, written by drosh from its parameters
.subckt {{ name }} D G S B
{% for finger in fingers %}
XM{{ finger }} D G S B {{ model }} L={{ l | number }} W={{ w | number }}
{% endfor %}
.ends {{ name }}
