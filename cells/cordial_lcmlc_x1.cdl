* cordial_lcmlc_x1: low-voltage current-mirror level converter, A on VDDL, Z = A on VDD
* topology of "A 16 ns, 28 fJ Wide-Range Subthreshold Level Converter Using Low-Voltage Current Mirror", Section 3.1 (Structure of LCM LC)
* written by layout/converter.py from the sizes that draw its layout; w is per finger
.SUBCKT cordial_lcmlc_x1 A Z VDD VDDL VSS
*.PININFO A:I Z:O VDD:B VDDL:B VSS:B

* input inverter on VDDL, MP0 in the VDDL island
MP0 AN A VDDL VDDL sg13_lv_pmos w=0.50u l=0.13u m=3
MN0 AN A VSS VSS sg13_lv_nmos w=0.30u l=0.39u m=1

* pull-down pair, units of one size
MN1 B AN VSS VSS sg13_lv_nmos w=0.45u l=0.90u m=1
MN2 BN A VSS VSS sg13_lv_nmos w=0.45u l=0.90u m=1

* low-voltage cascode current mirror: MP1 is 3 units of MP2's size in series, so the mirror gain is 3
MP1_1 N1_1 B VDD VDD sg13_lv_pmos w=0.60u l=0.30u m=1
MP1_2 N1_2 B N1_1 VDD sg13_lv_pmos w=0.60u l=0.30u m=1
MP1_3 N1 B N1_2 VDD sg13_lv_pmos w=0.60u l=0.30u m=1
MP1C B A N1 VDD sg13_lv_pmos w=0.60u l=0.13u m=1
MP2 N2 B VDD VDD sg13_lv_pmos w=0.60u l=0.30u m=1
MP2C BN A N2 VDD sg13_lv_pmos w=0.60u l=0.13u m=1

* stacked output inverter
MP3 N3 BN VDD VDD sg13_lv_pmos w=0.30u l=0.13u m=1
MP3C Z BN N3 VDD sg13_lv_pmos w=0.30u l=0.13u m=1
MN3C Z BN N4 VSS sg13_lv_nmos w=0.30u l=0.13u m=1
MN3 N4 BN VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=1
.ENDS
