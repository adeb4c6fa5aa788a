* inverter and a current from VDD set by a gate G that reaches the rest of the cell through capacitance alone
.subckt cordial_lcmlc_x1 A Z VDD VDDL VSS
XMP Z A VDD VDD sg13_lv_pmos w=0.30u l=0.13u m=1
XMN Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
Bgate VDD VSS I = 1e-9 * V(G,VSS)
C1 G VDD 1f
C2 G VSS 1f
.ends
