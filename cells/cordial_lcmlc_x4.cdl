* cordial_lcmlc_x4: low-voltage current-mirror level converter, four times the output drive, A on VDDL, Z = A on VDD
* topology of "A 16 ns, 28 fJ Wide-Range Subthreshold Level Converter Using Low-Voltage Current Mirror", Section 3.1 (Structure of LCM LC)
* written by layout/converter.py from the sizes that draw its layout; w is per finger
.SUBCKT cordial_lcmlc_x4 A Z VDD VDDL VSS
*.PININFO A:I Z:O VDD:B VDDL:B VSS:B

* input inverter on VDDL, MP0 in the VDDL island
MP0 AN A VDDL VDDL sg13_lv_pmos w=0.50u l=0.13u m=3
MN0 AN A VSS VSS sg13_lv_nmos w=0.30u l=0.39u m=1

* pull-down pair, units of one size
MN1 B AN VSS VSS sg13_lv_nmos w=0.45u l=0.90u m=1
MN2 BN A VSS VSS sg13_lv_nmos w=0.45u l=0.90u m=4

* low-voltage cascode current mirror: MP1 is 3 units of MP2's size in series, so the mirror gain is 12
MP1_1 N1_1 B VDD VDD sg13_lv_pmos w=0.60u l=0.30u m=1
MP1_2 N1_2 B N1_1 VDD sg13_lv_pmos w=0.60u l=0.30u m=1
MP1_3 N1 B N1_2 VDD sg13_lv_pmos w=0.60u l=0.30u m=1
MP1C B A N1 VDD sg13_lv_pmos w=0.60u l=0.13u m=1
MP2 N2 B VDD VDD sg13_lv_pmos w=0.60u l=0.30u m=4
MP2C BN A N2 VDD sg13_lv_pmos w=0.60u l=0.13u m=4

* stacked output inverter, 2 stacks in parallel
MP3_1 N3_1 BN VDD VDD sg13_lv_pmos w=0.60u l=0.13u m=1
MP3C_1 Z BN N3_1 VDD sg13_lv_pmos w=0.60u l=0.13u m=1
MN3C_1 Z BN N4_1 VSS sg13_lv_nmos w=0.60u l=0.13u m=1
MN3_1 N4_1 BN VSS VSS sg13_lv_nmos w=0.60u l=0.13u m=1
MP3_2 N3_2 BN VDD VDD sg13_lv_pmos w=0.60u l=0.13u m=1
MP3C_2 Z BN N3_2 VDD sg13_lv_pmos w=0.60u l=0.13u m=1
MN3C_2 Z BN N4_2 VSS sg13_lv_nmos w=0.60u l=0.13u m=1
MN3_2 N4_2 BN VSS VSS sg13_lv_nmos w=0.60u l=0.13u m=1
.ENDS
