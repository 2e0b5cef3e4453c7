{# --------------------------------------------------------------------------- #}
{# poly_resistor.spice.j2  Subcircuit of a serpentine poly resistor #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  {{ device.segments }} strips of {{ device.model }}, {{ device.length | number }} um each, in series, written by drosh from its parameters
.subckt {{ name }} {{ device.nets | join(" ") }} {{ device.body }}
{% for r0, r1 in device.nodes() %}
XR{{ loop.index0 }} {{ r0 }} {{ r1 }} {{ device.body }} {{ device.model }} L={{ device.length | number }}
{% endfor %}
.ends {{ name }}
