* capnet: the (7,3) counter's shared input network, seven unit capacitors on one node.
* Plate Pk (Metal5, bottom plate) couples input k to the summing node T (TopMetal1 through
* Vmim, top plate) with one unit: a cap_cmim of 1.65 um x 1.65 um.
* Written from the circuit; the top plate comes first, as Magic's cap_cmim.
.subckt capnet P0 P1 P2 P3 P4 P5 P6 T
XC0 T P0 cap_cmim w=1.65u l=1.65u
XC1 T P1 cap_cmim w=1.65u l=1.65u
XC2 T P2 cap_cmim w=1.65u l=1.65u
XC3 T P3 cap_cmim w=1.65u l=1.65u
XC4 T P4 cap_cmim w=1.65u l=1.65u
XC5 T P5 cap_cmim w=1.65u l=1.65u
XC6 T P6 cap_cmim w=1.65u l=1.65u
.ends capnet
