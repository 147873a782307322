* mux2_x1: X = S ? A1 : A0
* Two clocked inverters (branch 0 passes A0 while S = 0, branch 1 passes A1 while S = 1)
* drive n6 = !X; the output inverter gives X. Sb is the select's inverse.
* Written from the circuit; widths per finger.
.subckt mux2_x1 A0 A1 S X VDD VSS
* select inverter
XP0 Sb S VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN0 Sb S VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* branch 0: A0, enabled by S = 0
XP1 n4 S VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP2 n6 A0 n4 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN3 n6 A0 n1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN4 n1 Sb VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* branch 1: A1, enabled by S = 1
XP3 n6 A1 n5 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XP4 n5 Sb VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN2 n6 A1 n3 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN1 n3 S VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* output inverter
XP5 X n6 VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
XN5 X n6 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends mux2_x1
