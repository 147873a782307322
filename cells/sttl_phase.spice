* sttl_phase: the STTL gate's evaluation events in order from its enable E (E high: precharge)
* RB = !E opens the reset switches first; R = E through r0 = !E and a two-finger inverter
* drives the threshold plates next; ES = R through two long-channel inverters (d0 = !R) is
* the sense enable, last. Written from the circuit; widths per finger.
.subckt sttl_phase E RB R ES VDD VSS
* reset: RB = !E
XP0 RB E VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN0 RB E VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* r0 = !E
XP1 r0 E VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XN1 r0 E VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* plates: R = !r0, two fingers
XP2 R r0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP3 R r0 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XN2 R r0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN3 R r0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* sense enable delay: d0 = !R, ES = !d0, long channel
XP4 d0 R VDD VDD sg13_lv_pmos w=0.50u l=0.50u ng=1
XN4 d0 R VSS VSS sg13_lv_nmos w=0.30u l=0.50u ng=1
XP5 ES d0 VDD VDD sg13_lv_pmos w=0.50u l=0.50u ng=1
XN5 ES d0 VSS VSS sg13_lv_nmos w=0.30u l=0.50u ng=1
.ends sttl_phase
