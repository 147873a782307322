* Garbled: X1 has one net.
.subckt capnet P0 P1 T
X0 T P0 cap_cmim l=1.65u w=1.65u
X1 T cap_cmim l=1.65u w=1.65u
.ends capnet
