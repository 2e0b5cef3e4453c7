* Gate capacitors and a 1 Tohm channel in place of the switch
.subckt sw_tg A B GN GP PW NW VSS
RCH A  B 1T
CGN GN B 20f
CGP GP B 10f
.ends sw_tg
