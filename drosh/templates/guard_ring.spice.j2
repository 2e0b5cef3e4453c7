{# --------------------------------------------------------------------------- #}
{# guard_ring.spice.j2     Subcircuit of a lone guard ring #}
{# --------------------------------------------------------------------------- #}
* {{ name }}  guard ring on {{ net }}, written by drosh from its parameters
.subckt {{ name }} {{ net }}
.ends {{ name }}
