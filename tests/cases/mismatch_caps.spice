* Resistors and capacitors in place of sw_pair: 2.2 and 3.3 kOhm, 5 fF on IN, 7 fF on RC, 1 fF between
.subckt sw_pair IN M RC G1N G1P G2N G2P PW NW VSS
R1 IN M  2.2k
R2 M  RC 3.3k
C1 IN VSS 5f
C2 RC VSS 7f
C3 IN RC  1f
R3 PW VSS 1G
R4 NW VSS 1G
.ends sw_pair
