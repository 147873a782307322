* Garbled: X1 has m=0, one under the least multiplier.
.subckt capnet P0 P1 T
X0 T P0 cap_cmim l=1.65u w=1.65u m=1
X1 T P1 cap_cmim l=1.65u w=1.65u m=0
.ends capnet
