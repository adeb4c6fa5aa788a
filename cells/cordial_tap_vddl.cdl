* cordial_tap_vddl: VDDL strap landing with substrate and well ties, no devices
.SUBCKT cordial_tap_vddl VDD VDDL VSS
.ENDS
