{# --------------------------------------------------------------------------- #}
{# switch_pair.spice.j2    Subcircuit of the interleaved switch pair #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  Q1 (IN to M) and Q2 (M to RC) interleaved with end dummies, written by drosh from its parameters
.subckt {{ name }} {{ ports }}
{% for row in rows %}
{% set prefix = "XMN" if row.kind == "nfet" else "XMP" %}
{% for finger in row.fingers() %}
{{ prefix }}{{ loop.index0 }} {{ finger.d }} {{ finger.g }} {{ finger.s }} {{ row.nets.body }} {{ row.model }} L={{ row.l | number }} W={{ row.w | number }} {{ finger | junction }}
{% endfor %}
{% endfor %}
.ends {{ name }}
