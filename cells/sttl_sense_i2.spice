* sttl_sense_i2: the sense amplifier of the STTL gate, "A Compact (m,n) Parallel Counter Circuit
* Based on Self-Timed Threshold Logic" (Celinski et al.), section 3 and Fig. 2: the pair M10
* (I1) and M11 (I2) with the tail M12 (EB) steers the mirrored load currents (M8, M9 into M1,
* M2) into SA and SB, where the cross-coupled M3 and M4 resolve; E high discharges SA and SB
* (M5, M6) and equalises them (M7); the output inverters give QB = !SA and Q = !SB.
* One reset switch, MR2 on I2, pulls I2 to VDD while RB is low; I1 is reset elsewhere.
* Written from the circuit; each finger is a device (w per finger), as the extraction sees it.
.subckt sttl_sense_i2 I1 I2 E EB RB Q QB VDD VSS
* input pair, 8 fingers of 0.75 um each
XM10_1 n8 I1 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM10_2 n8 I1 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM10_3 n8 I1 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM10_4 n8 I1 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM10_5 n8 I1 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM10_6 n8 I1 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM10_7 n8 I1 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM10_8 n8 I1 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM11_1 n9 I2 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM11_2 n9 I2 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM11_3 n9 I2 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM11_4 n9 I2 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM11_5 n9 I2 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM11_6 n9 I2 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM11_7 n9 I2 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
XM11_8 n9 I2 cs VSS sg13_lv_nmos w=0.75u l=0.5u ng=1
* tail
XM12 cs EB VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1
* diode loads and their mirrors into SA and SB, 8 fingers of 1.0 um each
XM8_1 n8 n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM8_2 n8 n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM8_3 n8 n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM8_4 n8 n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM8_5 n8 n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM8_6 n8 n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM8_7 n8 n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM8_8 n8 n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM9_1 n9 n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM9_2 n9 n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM9_3 n9 n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM9_4 n9 n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM9_5 n9 n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM9_6 n9 n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM9_7 n9 n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM9_8 n9 n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM1_1 SA n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM1_2 SA n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM1_3 SA n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM1_4 SA n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM1_5 SA n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM1_6 SA n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM1_7 SA n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM1_8 SA n8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM2_1 SB n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM2_2 SB n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM2_3 SB n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM2_4 SB n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM2_5 SB n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM2_6 SB n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM2_7 SB n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
XM2_8 SB n9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1
* cross-coupled pair, 2 fingers of 0.5 um each
XM3_1 SA SB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XM3_2 SA SB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XM4_1 SB SA VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XM4_2 SB SA VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* discharge and equaliser while E is high
XM5 SA E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM6 SB E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM7 SA E SB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* output inverters, the balanced loads of SA and SB
XMQBn QB SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQBp QB SA VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMQn Q SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQp Q SB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
* reset switch
XMR2 I2 RB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends sttl_sense_i2
