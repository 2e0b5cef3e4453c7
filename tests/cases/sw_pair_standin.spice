* Two sw_tg as Q1 and Q2 in place of sw_pair, sw_tg from the file given beside it
* A on the far net and B on the near one, as in the sizing core of drosh/analysis/sizing.py
.subckt sw_pair IN M RC G1N G1P G2N G2P PW NW VSS
X1 M  IN G1N G1P PW NW VSS sw_tg
X2 RC M  G2N G2P PW NW VSS sw_tg
.ends sw_pair
