* capnet, extracted by Magic
.subckt capnet P0 P1 P2 P3 P4 P5 P6 T
X0 T P4 cap_cmim l=1.65u w=1.65u
X1 T P0 cap_cmim l=1.65u w=1.65u
X2 T P3 cap_cmim l=1.65u w=1.65u
X3 T P1 cap_cmim l=1.65u w=1.65u
X4 T P5 cap_cmim l=1.65u w=1.65u
X5 T P2 cap_cmim l=1.65u w=1.65u
X6 T P6 cap_cmim l=1.65u w=1.65u
Cw0 P0 P1 5.8238e-16
Cw1 P0 T 2.0547e-16
Cw2 P0 untied_substrate 2.9503e-16
Cw4 P1 T 2.1319e-16
Cw20 T untied_substrate 1.67176e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends capnet
