* static currents of every converter from a DC sweep of VDDL with A tied, read at both ends of the span
.param sweep_span=0.2 sweep_step=0.01

Vsweep vddl_sweep 0 {vddl}

* A high is tied ahead of the VDDL meter, through a meter of its own
Vdd_lcmlc_x1_sweep_alow vdd_lcmlc_x1_sweep_alow 0 {vdd}
Vmeter_lcmlc_x1_alow vddl_sweep vddl_meter_lcmlc_x1_alow 0
Va_lcmlc_x1_sweep_alow a_lcmlc_x1_sweep_alow 0 0
Vss_lcmlc_x1_sweep_alow vss_lcmlc_x1_sweep_alow 0 0
Xlcmlc_x1_sweep_alow a_lcmlc_x1_sweep_alow z_lcmlc_x1_sweep_alow vdd_lcmlc_x1_sweep_alow vddl_meter_lcmlc_x1_alow vss_lcmlc_x1_sweep_alow cordial_lcmlc_x1
Vdd_lcmlc_x1_sweep_ahigh vdd_lcmlc_x1_sweep_ahigh 0 {vdd}
Vmeter_lcmlc_x1_ahigh vddl_sweep vddl_meter_lcmlc_x1_ahigh 0
Vmeter_a_lcmlc_x1_ahigh vddl_sweep a_lcmlc_x1_sweep_ahigh 0
Vss_lcmlc_x1_sweep_ahigh vss_lcmlc_x1_sweep_ahigh 0 0
Xlcmlc_x1_sweep_ahigh a_lcmlc_x1_sweep_ahigh z_lcmlc_x1_sweep_ahigh vdd_lcmlc_x1_sweep_ahigh vddl_meter_lcmlc_x1_ahigh vss_lcmlc_x1_sweep_ahigh cordial_lcmlc_x1

Vdd_lcmlc_x4_sweep_alow vdd_lcmlc_x4_sweep_alow 0 {vdd}
Vmeter_lcmlc_x4_alow vddl_sweep vddl_meter_lcmlc_x4_alow 0
Va_lcmlc_x4_sweep_alow a_lcmlc_x4_sweep_alow 0 0
Vss_lcmlc_x4_sweep_alow vss_lcmlc_x4_sweep_alow 0 0
Xlcmlc_x4_sweep_alow a_lcmlc_x4_sweep_alow z_lcmlc_x4_sweep_alow vdd_lcmlc_x4_sweep_alow vddl_meter_lcmlc_x4_alow vss_lcmlc_x4_sweep_alow cordial_lcmlc_x4
Vdd_lcmlc_x4_sweep_ahigh vdd_lcmlc_x4_sweep_ahigh 0 {vdd}
Vmeter_lcmlc_x4_ahigh vddl_sweep vddl_meter_lcmlc_x4_ahigh 0
Vmeter_a_lcmlc_x4_ahigh vddl_sweep a_lcmlc_x4_sweep_ahigh 0
Vss_lcmlc_x4_sweep_ahigh vss_lcmlc_x4_sweep_ahigh 0 0
Xlcmlc_x4_sweep_ahigh a_lcmlc_x4_sweep_ahigh z_lcmlc_x4_sweep_ahigh vdd_lcmlc_x4_sweep_ahigh vddl_meter_lcmlc_x4_ahigh vss_lcmlc_x4_sweep_ahigh cordial_lcmlc_x4

Vdd_cmlc_x1_sweep_alow vdd_cmlc_x1_sweep_alow 0 {vdd}
Vmeter_cmlc_x1_alow vddl_sweep vddl_meter_cmlc_x1_alow 0
Va_cmlc_x1_sweep_alow a_cmlc_x1_sweep_alow 0 0
Vss_cmlc_x1_sweep_alow vss_cmlc_x1_sweep_alow 0 0
Xcmlc_x1_sweep_alow a_cmlc_x1_sweep_alow z_cmlc_x1_sweep_alow vdd_cmlc_x1_sweep_alow vddl_meter_cmlc_x1_alow vss_cmlc_x1_sweep_alow cordial_cmlc_x1
Vdd_cmlc_x1_sweep_ahigh vdd_cmlc_x1_sweep_ahigh 0 {vdd}
Vmeter_cmlc_x1_ahigh vddl_sweep vddl_meter_cmlc_x1_ahigh 0
Vmeter_a_cmlc_x1_ahigh vddl_sweep a_cmlc_x1_sweep_ahigh 0
Vss_cmlc_x1_sweep_ahigh vss_cmlc_x1_sweep_ahigh 0 0
Xcmlc_x1_sweep_ahigh a_cmlc_x1_sweep_ahigh z_cmlc_x1_sweep_ahigh vdd_cmlc_x1_sweep_ahigh vddl_meter_cmlc_x1_ahigh vss_cmlc_x1_sweep_ahigh cordial_cmlc_x1

.dc Vsweep {vddl} {vddl+sweep_span} {sweep_step}

* a meter's current flows into the cell, a source's current into its own positive terminal
.control
run
let top = length(v(vddl_sweep)) - 1
foreach converter lcmlc_x1 lcmlc_x4 cmlc_x1
  let {$converter}_vddl_sweep_v = v(vddl_meter_{$converter}_alow)[0]
  let {$converter}_vddl_top_sweep_v = v(vddl_meter_{$converter}_alow)[top]
  let {$converter}_ivdd_alow_sweep_pa = -i(vdd_{$converter}_sweep_alow)[0] * 1e12
  let {$converter}_ivddl_alow_sweep_pa = i(vmeter_{$converter}_alow)[0] * 1e12
  let {$converter}_ia_alow_sweep_pa = -i(va_{$converter}_sweep_alow)[0] * 1e12
  let {$converter}_ivss_alow_sweep_pa = -i(vss_{$converter}_sweep_alow)[0] * 1e12
  let {$converter}_ivdd_ahigh_sweep_pa = -i(vdd_{$converter}_sweep_ahigh)[0] * 1e12
  let {$converter}_ivddl_ahigh_sweep_pa = i(vmeter_{$converter}_ahigh)[0] * 1e12
  let {$converter}_ia_ahigh_sweep_pa = i(vmeter_a_{$converter}_ahigh)[0] * 1e12
  let {$converter}_ivss_ahigh_sweep_pa = -i(vss_{$converter}_sweep_ahigh)[0] * 1e12
  let {$converter}_ivdd_alow_top_sweep_pa = -i(vdd_{$converter}_sweep_alow)[top] * 1e12
  let {$converter}_ivddl_alow_top_sweep_pa = i(vmeter_{$converter}_alow)[top] * 1e12
  let {$converter}_ia_alow_top_sweep_pa = -i(va_{$converter}_sweep_alow)[top] * 1e12
  let {$converter}_ivss_alow_top_sweep_pa = -i(vss_{$converter}_sweep_alow)[top] * 1e12
  let {$converter}_ivdd_ahigh_top_sweep_pa = -i(vdd_{$converter}_sweep_ahigh)[top] * 1e12
  let {$converter}_ivddl_ahigh_top_sweep_pa = i(vmeter_{$converter}_ahigh)[top] * 1e12
  let {$converter}_ia_ahigh_top_sweep_pa = i(vmeter_a_{$converter}_ahigh)[top] * 1e12
  let {$converter}_ivss_ahigh_top_sweep_pa = -i(vss_{$converter}_sweep_ahigh)[top] * 1e12
  print {$converter}_vddl_sweep_v {$converter}_vddl_top_sweep_v
  foreach state alow ahigh alow_top ahigh_top
    print {$converter}_ivdd_{$state}_sweep_pa {$converter}_ivddl_{$state}_sweep_pa {$converter}_ia_{$state}_sweep_pa {$converter}_ivss_{$state}_sweep_pa
  end
end
.endc
