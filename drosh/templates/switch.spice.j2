{# --------------------------------------------------------------------------- #}
{# switch.spice.j2         Subcircuit of the transmission-gate switch #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  transmission-gate switch with driven wells, written by drosh from its parameters
.subckt {{ name }} A B GN GP PW NW VSS
{% for finger in range(nfet.fingers) %}
XMN{{ finger }} B GN A PW {{ nfet.model }} L={{ nfet.l | number }} W={{ nfet.w | number }}
{% endfor %}
{% for finger in range(pfet.fingers) %}
XMP{{ finger }} B GP A NW {{ pfet.model }} L={{ pfet.l | number }} W={{ pfet.w | number }}
{% endfor %}
.ends {{ name }}
