* row cells without logic: VDDL track charge and supply currents
.param tr=1n

Vdd1 vdd1 0 {vdd}
Vddl1 vddl1 0 pwl(0 0 10n 0 '10n+tr' {vddl})
Xfill vdd1 vddl1 0 cordial_fill_vddl_1

Vdd2 vdd2 0 {vdd}
Vddl2 vddl2 0 pwl(0 0 10n 0 '10n+tr' {vddl})
Xtap vdd2 vddl2 0 cordial_tap_vddl

.tran 10p 100n

* track capacitance from the charge drawn over the VDDL ramp
.meas tran fill_q integ i(Vddl1) from=5n to=50n
.meas tran tap_q integ i(Vddl2) from=5n to=50n
.meas tran fill_vddl_cap_ff param='-fill_q/vddl*1e15'
.meas tran tap_vddl_cap_ff param='-tap_q/vddl*1e15'

* settled supply currents
.meas tran fill_vddl_leak_pa find par('abs(i(Vddl1))*1e12') at=95n
.meas tran tap_vddl_leak_pa find par('abs(i(Vddl2))*1e12') at=95n
.meas tran fill_vdd_leak_pa find par('abs(i(Vdd1))*1e12') at=95n
.meas tran tap_vdd_leak_pa find par('abs(i(Vdd2))*1e12') at=95n

.end
