* cordial_tiehi_vddl holding one converter input, from the operating point
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vss vss 0 0
Xtie y vdd vddl vss cordial_tiehi_vddl
Xload y z vdd vddl vss cordial_lcmlc_x1

* the settled level is the operating point, because Y charges from currents of tens of pA, which
* takes over 10 us at power-up
.control
op
let tie_vddl_v = v(vddl)
let tie_y_v = v(y)
let tie_drop_v = v(vddl) - v(y)
let tie_ivdd_pa = -i(vdd) * 1e12
let tie_ivddl_pa = -i(vddl) * 1e12
let tie_ivss_pa = -i(vss) * 1e12
print tie_vddl_v tie_y_v tie_drop_v
print tie_ivdd_pa tie_ivddl_pa tie_ivss_pa
.endc

.end
