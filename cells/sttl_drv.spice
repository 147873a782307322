* sttl_drv: P = X | R, the STTL gate's capacitor plate driver
* NOR2(X, R) drives n1 = !(X | R) (NMOS in parallel, PMOS in series); the output
* inverter gives P. Written from the circuit; widths per finger.
.subckt sttl_drv X R P VDD VSS
* NOR2
XP1 m X VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP2 n1 R m VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN1 n1 X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN2 n1 R VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* output inverter
XP0 P n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN0 P n1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends sttl_drv
