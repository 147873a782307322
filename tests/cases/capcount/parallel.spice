* Parallel units of one weight: two cap_cmim T-P0, one drawn the other way round (P0-T),
* with the suffixes written three ways and a continuation line.
.subckt capnet P0 T
X0 T P0 cap_cmim l=1.65u w=1.65u
X1 T P0 CAP_CMIM L=1.65e-6 W=1650n
X2 P0 T cap_cmim l=1.65u
+ w=1.65u
.ends capnet
