* A made-up cnt73 beside a kit cell: I1 with three inputs, I2 with a threshold weight of
* three units on R (one line with m=2) and a negative weight of two units from Q4.
* Hand count: I1-X0 I1-X1 I1-X2 I2-R I2-Q4 = 5 devices; 3 + 3 + 2 = 8 units.
.subckt sg13g2_inv_1 VDD VSS A Y
X0 VDD A Y VDD sg13_lv_pmos ad=0.1824p pd=1.34u w=0.96u l=0.13u
X1 VSS A Y VSS sg13_lv_nmos ad=0.1824p pd=1.34u w=0.64u l=0.13u
.ends sg13g2_inv_1
.subckt cnt73 X0 X1 X2 R Q4 Y VDD VSS
XC0 I1 X0 cap_cmim l=1.65u w=1.65u
XC1 I1 X1 cap_cmim l=1.65u w=1.65u
XC2 I1 X2 cap_cmim l=1.65u w=1.65u
XC3 I2 R cap_cmim l=1.65u w=1.65u m=2
XC4 I2 R cap_cmim l=1.65u w=1.65u
XC5 I2 Q4 cap_cmim l=1.65u w=1.65u
XC6 Q4 I2 cap_cmim l=1.65u w=1.65u
XM0 Y I1 VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u w=0.96u l=0.13u
XM1 Y I2 VDD VDD sg13_lv_pmos ad=0.1824p pd=1.34u w=0.96u l=0.13u
Cw0 I1 I2 3.1e-16
.ends cnt73
