* Pair B (T-P1) with two units listed before pair A (T-P0) with three.
.subckt capnet P0 P1 T
XB1 P1 T cap_cmim l=1.65u w=1.65u
XB0 T P1 cap_cmim l=1.65u w=1.65u
XA2 P0 T cap_cmim l=1.65u w=1.65u
XA1 T P0 cap_cmim l=1.65u w=1.65u
XA0 T P0 cap_cmim l=1.65u w=1.65u
.ends capnet
