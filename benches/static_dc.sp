* static currents of cordial_lcmlc_x1 from a DC sweep of VDDL with A tied, read at both ends of the span
.param sweep_span=0.2 sweep_step=0.01

Vsweep vddl_sweep 0 {vddl}

Vdd_sweep_alow vdd_sweep_alow 0 {vdd}
Vmeter_alow vddl_sweep vddl_meter_alow 0
Va_sweep_alow a_sweep_alow 0 0
Vss_sweep_alow vss_sweep_alow 0 0
Xsweep_alow a_sweep_alow z_sweep_alow vdd_sweep_alow vddl_meter_alow vss_sweep_alow cordial_lcmlc_x1

* A is tied ahead of the VDDL meter, through a meter of its own
Vdd_sweep_ahigh vdd_sweep_ahigh 0 {vdd}
Vmeter_ahigh vddl_sweep vddl_meter_ahigh 0
Vmeter_a_ahigh vddl_sweep a_sweep_ahigh 0
Vss_sweep_ahigh vss_sweep_ahigh 0 0
Xsweep_ahigh a_sweep_ahigh z_sweep_ahigh vdd_sweep_ahigh vddl_meter_ahigh vss_sweep_ahigh cordial_lcmlc_x1

.dc Vsweep {vddl} {vddl+sweep_span} {sweep_step}

* a meter's current flows into the cell, a source's current into its own positive terminal
.control
run
let top = length(v(vddl_sweep)) - 1
let lcmlc_x1_vddl_sweep_v = v(vddl_sweep)[0]
let lcmlc_x1_vddl_top_sweep_v = v(vddl_sweep)[top]
let lcmlc_x1_ivdd_alow_sweep_pa = -i(vdd_sweep_alow)[0] * 1e12
let lcmlc_x1_ivddl_alow_sweep_pa = i(vmeter_alow)[0] * 1e12
let lcmlc_x1_ia_alow_sweep_pa = -i(va_sweep_alow)[0] * 1e12
let lcmlc_x1_ivss_alow_sweep_pa = -i(vss_sweep_alow)[0] * 1e12
let lcmlc_x1_ivdd_ahigh_sweep_pa = -i(vdd_sweep_ahigh)[0] * 1e12
let lcmlc_x1_ivddl_ahigh_sweep_pa = i(vmeter_ahigh)[0] * 1e12
let lcmlc_x1_ia_ahigh_sweep_pa = i(vmeter_a_ahigh)[0] * 1e12
let lcmlc_x1_ivss_ahigh_sweep_pa = -i(vss_sweep_ahigh)[0] * 1e12
let lcmlc_x1_ivdd_alow_top_sweep_pa = -i(vdd_sweep_alow)[top] * 1e12
let lcmlc_x1_ivddl_alow_top_sweep_pa = i(vmeter_alow)[top] * 1e12
let lcmlc_x1_ia_alow_top_sweep_pa = -i(va_sweep_alow)[top] * 1e12
let lcmlc_x1_ivss_alow_top_sweep_pa = -i(vss_sweep_alow)[top] * 1e12
let lcmlc_x1_ivdd_ahigh_top_sweep_pa = -i(vdd_sweep_ahigh)[top] * 1e12
let lcmlc_x1_ivddl_ahigh_top_sweep_pa = i(vmeter_ahigh)[top] * 1e12
let lcmlc_x1_ia_ahigh_top_sweep_pa = i(vmeter_a_ahigh)[top] * 1e12
let lcmlc_x1_ivss_ahigh_top_sweep_pa = -i(vss_sweep_ahigh)[top] * 1e12
print lcmlc_x1_vddl_sweep_v lcmlc_x1_vddl_top_sweep_v
print lcmlc_x1_ivdd_alow_sweep_pa lcmlc_x1_ivddl_alow_sweep_pa lcmlc_x1_ia_alow_sweep_pa lcmlc_x1_ivss_alow_sweep_pa
print lcmlc_x1_ivdd_ahigh_sweep_pa lcmlc_x1_ivddl_ahigh_sweep_pa lcmlc_x1_ia_ahigh_sweep_pa lcmlc_x1_ivss_ahigh_sweep_pa
print lcmlc_x1_ivdd_alow_top_sweep_pa lcmlc_x1_ivddl_alow_top_sweep_pa lcmlc_x1_ia_alow_top_sweep_pa lcmlc_x1_ivss_alow_top_sweep_pa
print lcmlc_x1_ivdd_ahigh_top_sweep_pa lcmlc_x1_ivddl_ahigh_top_sweep_pa lcmlc_x1_ia_ahigh_top_sweep_pa lcmlc_x1_ivss_ahigh_top_sweep_pa
.endc
