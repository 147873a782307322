* Stand-in STTL gates gate2p, gate4p and gate6p for benches/gate_vectors.py's tests: B-sources
* (inner nets named as sign-off's extraction of the drawn gates names them: i1, i2, es,
* xsense_sa, xsense_sb)
* and capacitors, no transistors. One unit U = 70 mV: I1 = VDD - (7 - v) U for v inputs at 1,
* I2 = VDD - (7 - T + 1/2) U once E has fallen (both at VDD while E is high, as the reset holds
* them), so I1 - I2 = (v - T + 1/2) U and every decision has 35 mV.
* ES falls about 60 ps after E; then SA rises when I1 > I2, SB otherwise; QB falls on SA, Q on
* SB; EN = Q AND QB falls after the output. E high holds SA = SB = 0 and Q = QB = EN = VDD.
* A B-source current (target - V) x 1 mS into a capacitor is a first-order lag.

.subckt sttl_standin X0 X1 X2 X3 X4 X5 X6 E Q QB EN VDD VSS I1 I2 SA SB ES t=4
.param unit=0.07 slope=50
.func hi(x) {(1 + tanh((x - V(VDD,VSS) / 2) * slope)) / 2}
BI1 I1 VSS V = V(VDD,VSS) - (1 - hi(V(E,VSS))) * (7 - (V(X0,VSS) + V(X1,VSS) + V(X2,VSS)
+ + V(X3,VSS) + V(X4,VSS) + V(X5,VSS) + V(X6,VSS)) / max(V(VDD,VSS), 0.1)) * unit
BI2 I2 VSS V = V(VDD,VSS) - (1 - hi(V(E,VSS))) * (7 - t + 0.5) * unit
* the sense enable: E through two 20 ps lags, squared up
BE1 VSS e1 I = (V(E,VSS) - V(e1,VSS)) * 1m
CE1 e1 VSS 20f
BE2 VSS e2 I = (V(e1,VSS) - V(e2,VSS)) * 1m
CE2 e2 VSS 20f
BES ES VSS V = V(VDD,VSS) * hi(V(e2,VSS))
* the sense amplifier's outputs, from 0 V while ES is high
BSA VSS SA I = (V(VDD,VSS) * (1 - hi(V(ES,VSS))) * (1 + tanh((V(I1,VSS) - V(I2,VSS)) * 400)) / 2 - V(SA,VSS)) * 1m
CSA SA VSS 20f
BSB VSS SB I = (V(VDD,VSS) * (1 - hi(V(ES,VSS))) * (1 - tanh((V(I1,VSS) - V(I2,VSS)) * 400)) / 2 - V(SB,VSS)) * 1m
CSB SB VSS 20f
* the outputs: QB falls when SA rises (true), Q when SB rises (false); EN falls after either
BQ VSS Q I = (V(VDD,VSS) * (1 - hi(V(SB,VSS))) - V(Q,VSS)) * 1m
CQ Q VSS 20f
BQB VSS QB I = (V(VDD,VSS) * (1 - hi(V(SA,VSS))) - V(QB,VSS)) * 1m
CQB QB VSS 20f
BEN VSS EN I = (V(VDD,VSS) * hi(V(Q,VSS)) * hi(V(QB,VSS)) - V(EN,VSS)) * 1m
CEN EN VSS 20f
.ends sttl_standin

.subckt gate2p X0 X1 X2 X3 X4 X5 X6 E Q QB EN VDD VSS
xcore X0 X1 X2 X3 X4 X5 X6 E Q QB EN VDD VSS I1 I2 xsense_sa xsense_sb ES sttl_standin t=2
.ends gate2p

.subckt gate4p X0 X1 X2 X3 X4 X5 X6 E Q QB EN VDD VSS
xcore X0 X1 X2 X3 X4 X5 X6 E Q QB EN VDD VSS I1 I2 xsense_sa xsense_sb ES sttl_standin t=4
.ends gate4p

.subckt gate6p X0 X1 X2 X3 X4 X5 X6 E Q QB EN VDD VSS
xcore X0 X1 X2 X3 X4 X5 X6 E Q QB EN VDD VSS I1 I2 xsense_sa xsense_sb ES sttl_standin t=6
.ends gate6p
