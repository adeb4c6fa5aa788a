* extracted netlist of cordial_lcmlc_x1 with tests/faults/cascode_gate_open.patch at MN1 L = 0.52 um and MN2 L = 0.30 um (SIZES and cells/cordial_lcmlc_x1.cdl), written by make cells extract
* cordial_lcmlc_x1, extracted by Magic
.subckt cordial_lcmlc_x1 A Z VDD VDDL VSS
X0 Z bn n3 VDD sg13_lv_pmos ad=0.102p pd=1.28u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=0
X1 VDD b n2 VDD sg13_lv_pmos ad=57f pd=0.68u as=27f ps=0.48u w=0.3u l=0.26u pre_layout=0
X2 n3 bn VDD VDD sg13_lv_pmos ad=27f pd=0.48u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 VSS A an VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.39u pre_layout=0
X4 Z bn n4 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=0
X5 n2 g2c bn VDD sg13_lv_pmos ad=27f pd=0.48u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 n4 bn VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X7 VSS an b VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.52u pre_layout=0
X8 b g1c n1 VDD sg13_lv_pmos ad=0.102p pd=1.28u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=0
X9 b an VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.52u pre_layout=0
X10 VSS A bn VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.3u pre_layout=0
X11 bn A VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
X12 VDDL A an VDDL sg13_lv_pmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X13 n1 b VDD VDD sg13_lv_pmos ad=27f pd=0.48u as=57f ps=0.68u w=0.3u l=0.49u pre_layout=0
X14 an A VDDL VDDL sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X15 VDDL A an VDDL sg13_lv_pmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
Cw0 A VDD 1.0962e-16
Cw1 A VDDL 2.6103e-16
Cw2 A VSS 9.8432e-16
Cw3 A Z 6.67e-18
Cw4 A an 3.5362e-16
Cw5 A b 4.806e-17
Cw6 A bn 1.0074e-16
Cw7 A g1c 1.32e-18
Cw8 A g2c 1.27e-18
Cw9 VDD VDDL 2.868e-17
Cw10 VDD VSS 6.4536e-16
Cw11 VDD Z 8.364e-17
Cw12 VDD an 5.81e-17
Cw13 VDD b 3.4808e-16
Cw14 VDD bn 3.0641e-16
Cw15 VDD g1c 3.121e-17
Cw16 VDD g2c 3.248e-17
Cw17 VDD n1 2.18e-18
Cw18 VDD n2 2.41e-18
Cw19 VDD n3 2.54e-18
Cw20 VDDL VSS 6.8205e-16
Cw21 VDDL Z 3.174e-17
Cw22 VDDL an 2.3001e-16
Cw23 VDDL b 2.368e-17
Cw24 VDDL bn 1.87916e-15
Cw25 VSS Z 1.8903e-16
Cw26 VSS an 7.2862e-16
Cw27 VSS b 1.6522e-16
Cw28 VSS bn 6.8442e-16
Cw29 VSS g1c 9.19e-18
Cw30 VSS g2c 9.11e-18
Cw31 VSS n4 2.67e-18
Cw32 Z an 1.13e-17
Cw33 Z bn 8.229e-17
Cw34 Z n3 1.6e-18
Cw35 Z n4 1.6e-18
Cw36 an b 4.783e-17
Cw37 an bn 8.0327e-16
Cw38 b bn 8.45e-17
Cw39 b g1c 3.295e-17
Cw40 b g2c 2.655e-17
Cw41 b n1 2.83e-18
Cw42 bn g1c 1.37e-18
Cw43 bn g2c 4.1e-18
Cw44 bn n2 1.91e-18
.ends cordial_lcmlc_x1
