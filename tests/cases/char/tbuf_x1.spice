* tbuf_x1: a three-state buffer written by hand for the characteriser's tests (not a layout's
* extraction). Z = A while TE_B = 0, high impedance while TE_B = 1. Devices: d g s b.
.subckt tbuf_x1 Z A TE_B VDD VSS
* an = !A, ten = !TE_B
Xa_p an A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xa_n an A VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Xt_p ten TE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
Xt_n ten TE_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u
* pull-up VDD - an - TE_B - Z, pull-down Z - ten - an - VSS
Xu1 pu an VDD VDD sg13_lv_pmos w=1u l=0.13u
Xu2 Z TE_B pu VDD sg13_lv_pmos w=1u l=0.13u
Xd1 Z ten pd VSS sg13_lv_nmos w=0.64u l=0.13u
Xd2 pd an VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Cz Z VSS 1f
.ends tbuf_x1
