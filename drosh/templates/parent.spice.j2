{# --------------------------------------------------------------------------- #}
{# parent.spice.j2         Subcircuit placing one child cell #}
{# --------------------------------------------------------------------------- #}
{{ content }}
* {{ name }}  {{ about }}, written by drosh from its parameters
.subckt {{ name }} {{ ports | join(" ") }}
X{{ child }} {{ child_ports | join(" ") }} {{ child }}
.ends {{ name }}
