* A cap_cmim between P1 and P2 is a connection of its own; a parasitic C, a MOS, a resistor
* and a cap_rfcmim between T and P0 are not counted; a cap_cmim with both plates on T is named
* in a note and counted in neither figure.
.subckt capnet P0 P1 P2 T VDD VSS
X0 T P0 cap_cmim l=1.65u w=1.65u
X1 P1 P2 cap_cmim l=1.14u w=1.14u
X2 T P0 sg13_lv_nmos ad=0.1824p pd=1.34u w=0.96u l=0.13u
X3 T P0 VDD sg13_lv_pmos ad=0.1824p pd=1.34u w=0.96u l=0.13u
X4 T P0 VSS cap_rfcmim l=1.65u w=1.65u
X5 T T cap_cmim l=1.65u w=1.65u
Cw0 T P0 1.2e-15
R0 T P0 1k
.ends capnet
