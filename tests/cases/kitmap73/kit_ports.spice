* The kit's six cells of the chosen mapping, ports only, in the order that signoff extract
* writes them: for the deck writer's tests, which run no simulation.
.subckt sg13g2_xor2_1 X A B VDD VSS
.ends
.subckt sg13g2_a22oi_1 Y A1 A2 B1 B2 VDD VSS
.ends
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
.ends
