* cnt73: the shared-capacitor (7,3) counter of self-timed threshold gates, Y2 Y1 Y0 = the
* number of ones on X0..X6 ("A Compact (m,n) Parallel Counter Circuit Based on Self-Timed
* Threshold Logic" (Celinski et al.), sections 3 and 4, its (7,3) counter).
* E high precharges: every reset switch holds I1 and the I2 nodes at VDD (RB low), the plates
* are high (R high) and Y0..Y2 are 1. As E falls, RB rises, then R falls (the plates of the
* inputs at 0 and the threshold plates fall), then ES and ESE fall and the layer-1 gates 2+, 4+ and
* 6+ decide on the shared I1, each against its own I2; once all three are done, sttl_en3's EN
* falls and layer 2 (y1, y0) decides, its I2 nodes stepped by the layer-1 gates' Q.
* Layer 1's sense enable is ESE = ES | E (xes, a plate driver: it falls after ES and rises
* with E, so that layer 1, and with it the completion EN, returns to precharge as E rises).
* The sense amplifiers' tails switch with their sense enable: EB = ESB = !ESE for layer 1
* (xesb, a completion detector sttl_en1 with both inputs on ESE: ENB = NAND(ESE, ESE)),
* EB = ENB for layer 2. Y2 = 4+, Y1 = y1, Y0 = y0, each through a buffer from the gate's Q, so that
* the output load never slows the layer-2 enable (case C1): a plate driver sttl_drv with its
* R input on VSS (P = X | 0, a NOR and an inverter).
* Capacitors: cap_cmim of one unit (1.65 um x 1.65 um) or a half (1.15 um x 1.15 um), top
* plate first, as ratioweight/counter73.py lists them (minnick.capacitor_table with the I2
* ballast on VSS). The leaves are library cells whose subcircuits sign-off reads from their
* own schematics (cells/CELL.spice). Written from the circuit.
.subckt cnt73 X0 X1 X2 X3 X4 X5 X6 E Y0 Y1 Y2 VDD VSS
* events: RB = !E, R = E delayed, ES = R delayed; ESE = ES | E; ESB = !ESE (xesb's EN output,
* ESE again, unused)
xphase E RB R ES VDD VSS sttl_phase
xes ES E ESE VDD VSS sttl_drv
xesb ESE ESE ES_EN ESB VDD VSS sttl_en1
* plate drivers: Pk = Xk | R
xdrv0 X0 R P0 VDD VSS sttl_drv
xdrv1 X1 R P1 VDD VSS sttl_drv
xdrv2 X2 R P2 VDD VSS sttl_drv
xdrv3 X3 R P3 VDD VSS sttl_drv
xdrv4 X4 R P4 VDD VSS sttl_drv
xdrv5 X5 R P5 VDD VSS sttl_drv
xdrv6 X6 R P6 VDD VSS sttl_drv
* layer 1: 2+ resets I1 and its I2; 4+ and 6+ their I2 alone
xg2 I1 I2_G2 ESE ESB RB Q_G2 QB_G2 VDD VSS sttl_sense
xg4 I1 I2_G4 ESE ESB RB Q_G4 QB_G4 VDD VSS sttl_sense_i2
xg6 I1 I2_G6 ESE ESB RB Q_G6 QB_G6 VDD VSS sttl_sense_i2
* completion of layer 1: EN falls once 2+, 4+ and 6+ have decided; ENB = !EN
xen Q_G2 QB_G2 Q_G4 QB_G4 Q_G6 QB_G6 EN ENB VDD VSS sttl_en3
* layer 2
xy1 I1 I2_Y1 EN ENB RB Q_Y1 QB_Y1 VDD VSS sttl_sense_i2
xy0 I1 I2_Y0 EN ENB RB Q_Y0 QB_Y0 VDD VSS sttl_sense_i2
* output buffers
xbuf0 Q_Y0 VSS Y0 VDD VSS sttl_drv
xbuf1 Q_Y1 VSS Y1 VDD VSS sttl_drv
xbuf2 Q_G4 VSS Y2 VDD VSS sttl_drv
* I1
XC_I1_P0_0 I1 P0 cap_cmim w=1.65u l=1.65u
XC_I1_P1_0 I1 P1 cap_cmim w=1.65u l=1.65u
XC_I1_P2_0 I1 P2 cap_cmim w=1.65u l=1.65u
XC_I1_P3_0 I1 P3 cap_cmim w=1.65u l=1.65u
XC_I1_P4_0 I1 P4 cap_cmim w=1.65u l=1.65u
XC_I1_P5_0 I1 P5 cap_cmim w=1.65u l=1.65u
XC_I1_P6_0 I1 P6 cap_cmim w=1.65u l=1.65u
* I2_G2
XC_I2_G2_R_0 I2_G2 R cap_cmim w=1.65u l=1.65u
XC_I2_G2_R_1 I2_G2 R cap_cmim w=1.65u l=1.65u
XC_I2_G2_R_2 I2_G2 R cap_cmim w=1.65u l=1.65u
XC_I2_G2_R_3 I2_G2 R cap_cmim w=1.65u l=1.65u
XC_I2_G2_R_4 I2_G2 R cap_cmim w=1.65u l=1.65u
XC_I2_G2_R_h I2_G2 R cap_cmim w=1.15u l=1.15u
XC_I2_G2_VSS_0 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_1 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_2 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_3 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_4 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_5 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_6 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_7 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_8 I2_G2 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G2_VSS_9 I2_G2 VSS cap_cmim w=1.65u l=1.65u
* I2_G4
XC_I2_G4_R_0 I2_G4 R cap_cmim w=1.65u l=1.65u
XC_I2_G4_R_1 I2_G4 R cap_cmim w=1.65u l=1.65u
XC_I2_G4_R_2 I2_G4 R cap_cmim w=1.65u l=1.65u
XC_I2_G4_R_h I2_G4 R cap_cmim w=1.15u l=1.15u
XC_I2_G4_VSS_0 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_1 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_2 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_3 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_4 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_5 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_6 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_7 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_8 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_9 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_10 I2_G4 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G4_VSS_11 I2_G4 VSS cap_cmim w=1.65u l=1.65u
* I2_G6
XC_I2_G6_R_0 I2_G6 R cap_cmim w=1.65u l=1.65u
XC_I2_G6_R_h I2_G6 R cap_cmim w=1.15u l=1.15u
XC_I2_G6_VSS_0 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_1 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_2 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_3 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_4 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_5 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_6 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_7 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_8 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_9 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_10 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_11 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_12 I2_G6 VSS cap_cmim w=1.65u l=1.65u
XC_I2_G6_VSS_13 I2_G6 VSS cap_cmim w=1.65u l=1.65u
* I2_Y1
XC_I2_Y1_R_0 I2_Y1 R cap_cmim w=1.65u l=1.65u
XC_I2_Y1_R_h I2_Y1 R cap_cmim w=1.15u l=1.15u
XC_I2_Y1_Q_G4_0 I2_Y1 Q_G4 cap_cmim w=1.65u l=1.65u
XC_I2_Y1_Q_G4_1 I2_Y1 Q_G4 cap_cmim w=1.65u l=1.65u
XC_I2_Y1_Q_G4_2 I2_Y1 Q_G4 cap_cmim w=1.65u l=1.65u
XC_I2_Y1_Q_G4_3 I2_Y1 Q_G4 cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_0 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_1 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_2 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_3 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_4 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_5 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_6 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_7 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_8 I2_Y1 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y1_VSS_h I2_Y1 VSS cap_cmim w=1.15u l=1.15u
* I2_Y0
XC_I2_Y0_R_h I2_Y0 R cap_cmim w=1.15u l=1.15u
XC_I2_Y0_Q_G2_0 I2_Y0 Q_G2 cap_cmim w=1.65u l=1.65u
XC_I2_Y0_Q_G2_1 I2_Y0 Q_G2 cap_cmim w=1.65u l=1.65u
XC_I2_Y0_Q_G4_0 I2_Y0 Q_G4 cap_cmim w=1.65u l=1.65u
XC_I2_Y0_Q_G4_1 I2_Y0 Q_G4 cap_cmim w=1.65u l=1.65u
XC_I2_Y0_Q_G6_0 I2_Y0 Q_G6 cap_cmim w=1.65u l=1.65u
XC_I2_Y0_Q_G6_1 I2_Y0 Q_G6 cap_cmim w=1.65u l=1.65u
XC_I2_Y0_VSS_0 I2_Y0 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y0_VSS_1 I2_Y0 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y0_VSS_2 I2_Y0 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y0_VSS_3 I2_Y0 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y0_VSS_4 I2_Y0 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y0_VSS_5 I2_Y0 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y0_VSS_6 I2_Y0 VSS cap_cmim w=1.65u l=1.65u
XC_I2_Y0_VSS_h I2_Y0 VSS cap_cmim w=1.15u l=1.15u
.ends cnt73
