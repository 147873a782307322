* ebufn_x2: Z = A while TE_B = 0, high impedance while TE_B = 1
* ten = !TE_B and an = !A; a clocked inverter of an drives Z through two fingers, each
* a series stack with the enable device next to Z. Written from the circuit; widths per finger.
.subckt ebufn_x2 A TE_B Z VDD VSS
* enable inverter
XP0 ten TE_B VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XN0 ten TE_B VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
* data inverter
XP5 an A VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XN5 an A VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
* output finger a: data device at the supply, enable device at Z
XP1 pa an VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP2 Z TE_B pa VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XN1 na an VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
XN2 Z ten na VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
* output finger b
XP4 pb an VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XP3 Z TE_B pb VDD sg13_lv_pmos w=0.98u l=0.13u ng=1
XN4 nb an VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
XN3 Z ten nb VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
.ends ebufn_x2
