{# --------------------------------------------------------------------------- #}
{# switch.spice.j2         Subcircuit of the transmission-gate switch #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  transmission-gate switch with driven wells, written by drosh from its parameters
.subckt {{ name }} A B GN GP PW NW VSS
{% for finger in nfet.junctions() %}
XMN{{ loop.index0 }} B GN A PW {{ nfet.model }} L={{ nfet.l | number }} W={{ nfet.w | number }} {{ finger | junction }}
{% endfor %}
{% for finger in pfet.junctions() %}
XMP{{ loop.index0 }} B GP A NW {{ pfet.model }} L={{ pfet.l | number }} W={{ pfet.w | number }} {{ finger | junction }}
{% endfor %}
.ends {{ name }}
