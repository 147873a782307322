* gate6p: one self-timed threshold gate, Q = 1 when at least 6 of X0..X6 are 1, QB its
* complement; E high precharges, E low evaluates, and EN falls once Q or QB has fallen
* ("A Compact (m,n) Parallel Counter Circuit Based on Self-Timed Threshold Logic",
* section 3 and Fig. 2). sttl_phase makes RB = !E, R and ES from E; the seven plate drivers
* drive P0..P6 = Xk | R; the sense amplifier compares I1 and I2 once ES falls.
* I1: one unit on each input plate and 4.5 units of ballast on VSS; I2: t = 7 - 6 + 1/2 =
* 1.5 units on R and 7 - t + 4.5 = 10 on VSS, so both carry 11.5 units. A unit is a
* cap_cmim of 1.65 um x 1.65 um, a half one of 1.15 um x 1.15 um; the top plate comes first.
* The leaves are the library cells sttl_phase, sttl_sense, sttl_drv and sttl_en1, whose
* subcircuits sign-off reads from their own schematics (cells/CELL.spice).
.subckt gate6p X0 X1 X2 X3 X4 X5 X6 E Q QB EN VDD VSS
xphase E RB R ES VDD VSS sttl_phase
xsense I1 I2 ES RB RB Q QB VDD VSS sttl_sense
xdrv0 X0 R P0 VDD VSS sttl_drv
xdrv1 X1 R P1 VDD VSS sttl_drv
xdrv2 X2 R P2 VDD VSS sttl_drv
xdrv3 X3 R P3 VDD VSS sttl_drv
xdrv4 X4 R P4 VDD VSS sttl_drv
xdrv5 X5 R P5 VDD VSS sttl_drv
xdrv6 X6 R P6 VDD VSS sttl_drv
xen Q QB EN ENB VDD VSS sttl_en1
* I1: inputs, then ballast
XC1_0 I1 P0 cap_cmim w=1.65u l=1.65u
XC1_1 I1 P1 cap_cmim w=1.65u l=1.65u
XC1_2 I1 P2 cap_cmim w=1.65u l=1.65u
XC1_3 I1 P3 cap_cmim w=1.65u l=1.65u
XC1_4 I1 P4 cap_cmim w=1.65u l=1.65u
XC1_5 I1 P5 cap_cmim w=1.65u l=1.65u
XC1_6 I1 P6 cap_cmim w=1.65u l=1.65u
XC1_7 I1 VSS cap_cmim w=1.65u l=1.65u
XC1_8 I1 VSS cap_cmim w=1.65u l=1.65u
XC1_9 I1 VSS cap_cmim w=1.65u l=1.65u
XC1_10 I1 VSS cap_cmim w=1.65u l=1.65u
XC1_11 I1 VSS cap_cmim w=1.15u l=1.15u
* I2: threshold on R, then VSS
XC2_0 I2 R cap_cmim w=1.65u l=1.65u
XC2_1 I2 R cap_cmim w=1.15u l=1.15u
XC2_2 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_3 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_4 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_5 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_6 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_7 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_8 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_9 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_10 I2 VSS cap_cmim w=1.65u l=1.65u
XC2_11 I2 VSS cap_cmim w=1.65u l=1.65u
.ends gate6p
