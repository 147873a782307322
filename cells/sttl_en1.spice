* sttl_en1: the STTL completion detector over one gate
* ENB = NAND2(Q0, QB0): low in precharge (Q0 = QB0 = 1), high once one of them falls;
* EN = !ENB. Written from the circuit; widths per finger.
.subckt sttl_en1 Q0 QB0 EN ENB VDD VSS
* NAND2
XP1 ENB Q0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP2 ENB QB0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XN1 s Q0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XN2 ENB QB0 s VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
* output inverter
XP0 EN ENB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN0 EN ENB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends sttl_en1
