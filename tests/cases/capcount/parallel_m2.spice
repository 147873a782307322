* Parallel units of one weight: X1 carries m=2, so T-P0 is one device of four units.
.subckt capnet P0 T
X0 T P0 cap_cmim l=1.65u w=1.65u
X1 T P0 CAP_CMIM L=1.65e-6 W=1650n m=2
X2 P0 T cap_cmim l=1.65u
+ w=1.65u
.ends capnet
