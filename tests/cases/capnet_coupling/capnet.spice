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
Cw3 P1 P2 5.8238e-16
Cw4 P1 T 2.1319e-16
Cw5 P1 untied_substrate 2.1829e-16
Cw6 P2 P3 5.8238e-16
Cw7 P2 T 2.1319e-16
Cw8 P2 untied_substrate 2.1829e-16
Cw9 P3 P4 5.8238e-16
Cw10 P3 T 2.1319e-16
Cw11 P3 untied_substrate 2.1829e-16
Cw12 P4 P5 5.8238e-16
Cw13 P4 T 2.1319e-16
Cw14 P4 untied_substrate 2.1829e-16
Cw15 P5 P6 5.8238e-16
Cw16 P5 T 2.1319e-16
Cw17 P5 untied_substrate 2.1829e-16
Cw18 P6 T 2.0547e-16
Cw19 P6 untied_substrate 2.9503e-16
Cw20 T untied_substrate 1.67176e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends capnet
