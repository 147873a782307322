* Ideal switch cells for tests/test_vs_kit.py, written by hand. Each output is pulled to VDD
* through r_up or to VSS through r_dn by a switch that turns at 0.6 V (half of 1.2 V); with
* the bench's 10 fF load a delay is ln2 x R x 10 fF, and a data cycle draws 10 fF x 1.2^2
* from VDD. Our cells add a 5 fF node switched through r_kit. The test's header sets
* r_up_ours, r_dn_ours and r_kit.
.subckt mux2_x1 A0 A1 S X VDD VSS
bsel d VSS v = v(A0) + (v(A1) - v(A0)) * v(S) / 1.2
sup VDD X d VSS up_ours
sdn X VSS d VSS dn_ours
sup2 VDD n d VSS up_kit
sdn2 n VSS d VSS dn_kit
cn n VSS 5f
.model up_ours sw vt=0.6 vh=0 ron={r_up_ours} roff=1e12
.model dn_ours sw vt=0.6 vh=0 ron=1e12 roff={r_dn_ours}
.model up_kit sw vt=0.6 vh=0 ron={r_kit} roff=1e12
.model dn_kit sw vt=0.6 vh=0 ron=1e12 roff={r_kit}
.ends
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
bsel d VSS v = v(A0) + (v(A1) - v(A0)) * v(S) / 1.2
sup VDD X d VSS up_kit
sdn X VSS d VSS dn_kit
.model up_kit sw vt=0.6 vh=0 ron={r_kit} roff=1e12
.model dn_kit sw vt=0.6 vh=0 ron=1e12 roff={r_kit}
.ends
.subckt ebufn_x2 A TE_B Z VDD VSS
bsel d VSS v = v(A) * (1 - v(TE_B) / 1.2)
sup VDD Z d VSS up_ours
sdn Z VSS d VSS dn_ours
sup2 VDD n d VSS up_kit
sdn2 n VSS d VSS dn_kit
cn n VSS 5f
.model up_ours sw vt=0.6 vh=0 ron={r_up_ours} roff=1e12
.model dn_ours sw vt=0.6 vh=0 ron=1e12 roff={r_dn_ours}
.model up_kit sw vt=0.6 vh=0 ron={r_kit} roff=1e12
.model dn_kit sw vt=0.6 vh=0 ron=1e12 roff={r_kit}
.ends
.subckt sg13g2_ebufn_2 Z A TE_B VDD VSS
bsel d VSS v = v(A) * (1 - v(TE_B) / 1.2)
sup VDD Z d VSS up_kit
sdn Z VSS d VSS dn_kit
.model up_kit sw vt=0.6 vh=0 ron={r_kit} roff=1e12
.model dn_kit sw vt=0.6 vh=0 ron=1e12 roff={r_kit}
.ends
