* cordial_lcmlc_x1 with VDDL absent: state of Z and current from VDD
Vdd vdd 0 {vdd}
Vddl vddl 0 0
Va a 0 0
Vss vss 0 0
Xdut a z vdd vddl vss cordial_lcmlc_x1

* the settled state is the operating point. A transient from power-up settles on leakage currents
* alone, which at ss and -40 C takes longer than any practical run.
.control
op
let lcmlc_x1_z_v = v(z)
let lcmlc_x1_ivdd_pa = -i(vdd) * 1e12
let lcmlc_x1_ivddl_pa = -i(vddl) * 1e12
let lcmlc_x1_ia_pa = -i(va) * 1e12
let lcmlc_x1_ivss_pa = -i(vss) * 1e12
print lcmlc_x1_z_v lcmlc_x1_ivdd_pa lcmlc_x1_ivddl_pa lcmlc_x1_ia_pa lcmlc_x1_ivss_pa
.endc

.end
