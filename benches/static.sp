* static currents of every converter with A held, from the operating point
.param span=0.2

* cordial_lcmlc_x1 with A low and A high, at the corner's VDDL and at the top of the span
Vdd_lcmlc_x1_alow vdd_lcmlc_x1_alow 0 {vdd}
Vddl_lcmlc_x1_alow vddl_lcmlc_x1_alow 0 {vddl}
Va_lcmlc_x1_alow a_lcmlc_x1_alow 0 0
Vss_lcmlc_x1_alow vss_lcmlc_x1_alow 0 0
Xlcmlc_x1_alow a_lcmlc_x1_alow z_lcmlc_x1_alow vdd_lcmlc_x1_alow vddl_lcmlc_x1_alow vss_lcmlc_x1_alow cordial_lcmlc_x1
Vdd_lcmlc_x1_ahigh vdd_lcmlc_x1_ahigh 0 {vdd}
Vddl_lcmlc_x1_ahigh vddl_lcmlc_x1_ahigh 0 {vddl}
Va_lcmlc_x1_ahigh a_lcmlc_x1_ahigh 0 {vddl}
Vss_lcmlc_x1_ahigh vss_lcmlc_x1_ahigh 0 0
Xlcmlc_x1_ahigh a_lcmlc_x1_ahigh z_lcmlc_x1_ahigh vdd_lcmlc_x1_ahigh vddl_lcmlc_x1_ahigh vss_lcmlc_x1_ahigh cordial_lcmlc_x1
Vdd_lcmlc_x1_alow_top vdd_lcmlc_x1_alow_top 0 {vdd}
Vddl_lcmlc_x1_alow_top vddl_lcmlc_x1_alow_top 0 {vddl+span}
Va_lcmlc_x1_alow_top a_lcmlc_x1_alow_top 0 0
Vss_lcmlc_x1_alow_top vss_lcmlc_x1_alow_top 0 0
Xlcmlc_x1_alow_top a_lcmlc_x1_alow_top z_lcmlc_x1_alow_top vdd_lcmlc_x1_alow_top vddl_lcmlc_x1_alow_top vss_lcmlc_x1_alow_top cordial_lcmlc_x1
Vdd_lcmlc_x1_ahigh_top vdd_lcmlc_x1_ahigh_top 0 {vdd}
Vddl_lcmlc_x1_ahigh_top vddl_lcmlc_x1_ahigh_top 0 {vddl+span}
Va_lcmlc_x1_ahigh_top a_lcmlc_x1_ahigh_top 0 {vddl+span}
Vss_lcmlc_x1_ahigh_top vss_lcmlc_x1_ahigh_top 0 0
Xlcmlc_x1_ahigh_top a_lcmlc_x1_ahigh_top z_lcmlc_x1_ahigh_top vdd_lcmlc_x1_ahigh_top vddl_lcmlc_x1_ahigh_top vss_lcmlc_x1_ahigh_top cordial_lcmlc_x1

* cordial_lcmlc_x4 with A low and A high, at the corner's VDDL and at the top of the span
Vdd_lcmlc_x4_alow vdd_lcmlc_x4_alow 0 {vdd}
Vddl_lcmlc_x4_alow vddl_lcmlc_x4_alow 0 {vddl}
Va_lcmlc_x4_alow a_lcmlc_x4_alow 0 0
Vss_lcmlc_x4_alow vss_lcmlc_x4_alow 0 0
Xlcmlc_x4_alow a_lcmlc_x4_alow z_lcmlc_x4_alow vdd_lcmlc_x4_alow vddl_lcmlc_x4_alow vss_lcmlc_x4_alow cordial_lcmlc_x4
Vdd_lcmlc_x4_ahigh vdd_lcmlc_x4_ahigh 0 {vdd}
Vddl_lcmlc_x4_ahigh vddl_lcmlc_x4_ahigh 0 {vddl}
Va_lcmlc_x4_ahigh a_lcmlc_x4_ahigh 0 {vddl}
Vss_lcmlc_x4_ahigh vss_lcmlc_x4_ahigh 0 0
Xlcmlc_x4_ahigh a_lcmlc_x4_ahigh z_lcmlc_x4_ahigh vdd_lcmlc_x4_ahigh vddl_lcmlc_x4_ahigh vss_lcmlc_x4_ahigh cordial_lcmlc_x4
Vdd_lcmlc_x4_alow_top vdd_lcmlc_x4_alow_top 0 {vdd}
Vddl_lcmlc_x4_alow_top vddl_lcmlc_x4_alow_top 0 {vddl+span}
Va_lcmlc_x4_alow_top a_lcmlc_x4_alow_top 0 0
Vss_lcmlc_x4_alow_top vss_lcmlc_x4_alow_top 0 0
Xlcmlc_x4_alow_top a_lcmlc_x4_alow_top z_lcmlc_x4_alow_top vdd_lcmlc_x4_alow_top vddl_lcmlc_x4_alow_top vss_lcmlc_x4_alow_top cordial_lcmlc_x4
Vdd_lcmlc_x4_ahigh_top vdd_lcmlc_x4_ahigh_top 0 {vdd}
Vddl_lcmlc_x4_ahigh_top vddl_lcmlc_x4_ahigh_top 0 {vddl+span}
Va_lcmlc_x4_ahigh_top a_lcmlc_x4_ahigh_top 0 {vddl+span}
Vss_lcmlc_x4_ahigh_top vss_lcmlc_x4_ahigh_top 0 0
Xlcmlc_x4_ahigh_top a_lcmlc_x4_ahigh_top z_lcmlc_x4_ahigh_top vdd_lcmlc_x4_ahigh_top vddl_lcmlc_x4_ahigh_top vss_lcmlc_x4_ahigh_top cordial_lcmlc_x4

* cordial_cmlc_x1 with A low and A high, at the corner's VDDL and at the top of the span
Vdd_cmlc_x1_alow vdd_cmlc_x1_alow 0 {vdd}
Vddl_cmlc_x1_alow vddl_cmlc_x1_alow 0 {vddl}
Va_cmlc_x1_alow a_cmlc_x1_alow 0 0
Vss_cmlc_x1_alow vss_cmlc_x1_alow 0 0
Xcmlc_x1_alow a_cmlc_x1_alow z_cmlc_x1_alow vdd_cmlc_x1_alow vddl_cmlc_x1_alow vss_cmlc_x1_alow cordial_cmlc_x1
Vdd_cmlc_x1_ahigh vdd_cmlc_x1_ahigh 0 {vdd}
Vddl_cmlc_x1_ahigh vddl_cmlc_x1_ahigh 0 {vddl}
Va_cmlc_x1_ahigh a_cmlc_x1_ahigh 0 {vddl}
Vss_cmlc_x1_ahigh vss_cmlc_x1_ahigh 0 0
Xcmlc_x1_ahigh a_cmlc_x1_ahigh z_cmlc_x1_ahigh vdd_cmlc_x1_ahigh vddl_cmlc_x1_ahigh vss_cmlc_x1_ahigh cordial_cmlc_x1
Vdd_cmlc_x1_alow_top vdd_cmlc_x1_alow_top 0 {vdd}
Vddl_cmlc_x1_alow_top vddl_cmlc_x1_alow_top 0 {vddl+span}
Va_cmlc_x1_alow_top a_cmlc_x1_alow_top 0 0
Vss_cmlc_x1_alow_top vss_cmlc_x1_alow_top 0 0
Xcmlc_x1_alow_top a_cmlc_x1_alow_top z_cmlc_x1_alow_top vdd_cmlc_x1_alow_top vddl_cmlc_x1_alow_top vss_cmlc_x1_alow_top cordial_cmlc_x1
Vdd_cmlc_x1_ahigh_top vdd_cmlc_x1_ahigh_top 0 {vdd}
Vddl_cmlc_x1_ahigh_top vddl_cmlc_x1_ahigh_top 0 {vddl+span}
Va_cmlc_x1_ahigh_top a_cmlc_x1_ahigh_top 0 {vddl+span}
Vss_cmlc_x1_ahigh_top vss_cmlc_x1_ahigh_top 0 0
Xcmlc_x1_ahigh_top a_cmlc_x1_ahigh_top z_cmlc_x1_ahigh_top vdd_cmlc_x1_ahigh_top vddl_cmlc_x1_ahigh_top vss_cmlc_x1_ahigh_top cordial_cmlc_x1

* currents in pA into the cell at each terminal. VDDL is read back from the circuit, so that
* benches/static.py can check that both methods ran at the same voltages.
.control
op
foreach converter lcmlc_x1 lcmlc_x4 cmlc_x1
  foreach state alow ahigh alow_top ahigh_top
    let {$converter}_ivdd_{$state}_pa = -i(vdd_{$converter}_{$state}) * 1e12
    let {$converter}_ivddl_{$state}_pa = -i(vddl_{$converter}_{$state}) * 1e12
    let {$converter}_ia_{$state}_pa = -i(va_{$converter}_{$state}) * 1e12
    let {$converter}_ivss_{$state}_pa = -i(vss_{$converter}_{$state}) * 1e12
    print {$converter}_ivdd_{$state}_pa {$converter}_ivddl_{$state}_pa {$converter}_ia_{$state}_pa {$converter}_ivss_{$state}_pa
  end
  let {$converter}_vddl_v = v(vddl_{$converter}_alow)
  let {$converter}_vddl_top_v = v(vddl_{$converter}_alow_top)
  print {$converter}_vddl_v {$converter}_vddl_top_v
end
.endc

.include static_dc.sp

.end
