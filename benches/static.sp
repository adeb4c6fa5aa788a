* static currents of cordial_lcmlc_x1 with A held, from the operating point
.param span=0.2

* A low and A high at the corner's VDDL
Vdd_alow vdd_alow 0 {vdd}
Vddl_alow vddl_alow 0 {vddl}
Va_alow a_alow 0 0
Vss_alow vss_alow 0 0
Xalow a_alow z_alow vdd_alow vddl_alow vss_alow cordial_lcmlc_x1

Vdd_ahigh vdd_ahigh 0 {vdd}
Vddl_ahigh vddl_ahigh 0 {vddl}
Va_ahigh a_ahigh 0 {vddl}
Vss_ahigh vss_ahigh 0 0
Xahigh a_ahigh z_ahigh vdd_ahigh vddl_ahigh vss_ahigh cordial_lcmlc_x1

* the same at the top of the characterised span
Vdd_alow_top vdd_alow_top 0 {vdd}
Vddl_alow_top vddl_alow_top 0 {vddl+span}
Va_alow_top a_alow_top 0 0
Vss_alow_top vss_alow_top 0 0
Xalow_top a_alow_top z_alow_top vdd_alow_top vddl_alow_top vss_alow_top cordial_lcmlc_x1

Vdd_ahigh_top vdd_ahigh_top 0 {vdd}
Vddl_ahigh_top vddl_ahigh_top 0 {vddl+span}
Va_ahigh_top a_ahigh_top 0 {vddl+span}
Vss_ahigh_top vss_ahigh_top 0 0
Xahigh_top a_ahigh_top z_ahigh_top vdd_ahigh_top vddl_ahigh_top vss_ahigh_top cordial_lcmlc_x1

* currents in pA into the cell at each terminal. VDDL is read back from the circuit, so that
* benches/static.py can check that both methods ran at the same voltages.
.control
op
let lcmlc_x1_vddl_v = v(vddl_alow)
let lcmlc_x1_vddl_top_v = v(vddl_alow_top)
foreach state alow ahigh alow_top ahigh_top
  let lcmlc_x1_ivdd_{$state}_pa = -i(vdd_{$state}) * 1e12
  let lcmlc_x1_ivddl_{$state}_pa = -i(vddl_{$state}) * 1e12
  let lcmlc_x1_ia_{$state}_pa = -i(va_{$state}) * 1e12
  let lcmlc_x1_ivss_{$state}_pa = -i(vss_{$state}) * 1e12
  print lcmlc_x1_ivdd_{$state}_pa lcmlc_x1_ivddl_{$state}_pa lcmlc_x1_ia_{$state}_pa lcmlc_x1_ivss_{$state}_pa
end
print lcmlc_x1_vddl_v lcmlc_x1_vddl_top_v
.endc

.include static_dc.sp

.end
