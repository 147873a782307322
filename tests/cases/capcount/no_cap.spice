* capnet with a cap_rfcmim, a parasitic C and a MOS, but no cap_cmim.
.subckt capnet P0 T VSS
X0 T P0 VSS cap_rfcmim l=1.65u w=1.65u
X1 T P0 VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u w=0.96u l=0.13u
Cw0 T P0 1.2e-15
.ends capnet
