* A test netlist in the form `signoff extract` writes: a gate-like subckt with two summing
* nodes, one reset switch on each, and plain capacitors of known value (10 fF and 12 fF).
.subckt tiny X0 E Q VDD VSS
X0 I1 RB VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X1 VDD RB I2 VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X2 RB E VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
X3 RB E VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.84u l=0.13u
X4 Q X0 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u
C0 I1 VSS 10f
C1 I2 VSS 12f
.ends
