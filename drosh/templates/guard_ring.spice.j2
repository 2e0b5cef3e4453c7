* {{ name }}  guard ring on {{ net }}, written by drosh from its parameters
.subckt {{ name }} {{ net }}
.ends {{ name }}
