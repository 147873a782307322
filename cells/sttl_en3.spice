* sttl_en3: the STTL completion detector over three gates
* dk = NAND2(Qk, QBk) rises once gate k is done; EN = NAND3(d0, d1, d2) is high in
* precharge and falls once all three are done; ENB = !EN. Written from the circuit;
* widths per finger.
.subckt sttl_en3 Q0 QB0 Q1 QB1 Q2 QB2 EN ENB VDD VSS
* NAND2 of gate 0
XP1 d0 Q0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP2 d0 QB0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN1 s0 Q0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN2 d0 QB0 s0 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* NAND2 of gate 1
XP3 d1 Q1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP4 d1 QB1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN3 s1 Q1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN4 d1 QB1 s1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* NAND2 of gate 2
XP5 d2 Q2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP6 d2 QB2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN5 s2 Q2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN6 d2 QB2 s2 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* NAND3: d1 next to VSS, then d0, then d2 next to EN
XP7 EN d0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP8 EN d1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP9 EN d2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN7 t1 d1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN8 t2 d0 t1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN9 EN d2 t2 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
* output inverter
XP0 ENB EN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends sttl_en3
