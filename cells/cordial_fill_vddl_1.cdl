* cordial_fill_vddl_1: filler that carries the VDDL track, no devices
.SUBCKT cordial_fill_vddl_1 VDD VDDL VSS
.ENDS
