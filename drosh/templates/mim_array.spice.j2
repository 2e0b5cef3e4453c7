{# --------------------------------------------------------------------------- #}
{# mim_array.spice.j2      Subcircuit of a common-centroid MIM array #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  common-centroid array of {{ array.counts | join(" + ") }} MIM units and {{ array.instances() | length - array.counts | sum }} dummies, written by drosh from its parameters
.subckt {{ name }} {{ array.nets | join(" ") }} {{ array.bottom }}
{% for top, bottom, r, c in array.instances() %}
XC{{ r }}_{{ c }} {{ top }} {{ bottom }} {{ model }} W={{ array.w | number }} L={{ array.l | number }}
{% endfor %}
.ends {{ name }}
