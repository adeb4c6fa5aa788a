* the same, with G on the gate of a pull-down of Z, so that gate tunnelling is its only DC path
.subckt cordial_lcmlc_x1 A Z VDD VDDL VSS
XMP Z A VDD VDD sg13_lv_pmos w=0.30u l=0.13u m=1
XMN Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
XMF Z G VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
C1 G VDD 1f
C2 G VSS 1f
.ends
