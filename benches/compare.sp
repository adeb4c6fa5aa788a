* the converters beside sg13g2_buf_1 at 1 MHz: delay, supply charge per period and static currents
.param period=1u edge=1n periods=4 cload=0
.csparam period_s={period}
.csparam third_start={(periods-2)*period}
.csparam last_start={(periods-1)*period}
.csparam stop={periods*period}
.csparam vdd_level={vdd}
.csparam vdd_half={vdd/2}
.csparam vddl_level={vddl}
.csparam vddl_half={vddl/2}

* each cell on its own supplies, A from its own source
Vdd_lcmlc_x1 vdd_lcmlc_x1 0 {vdd}
Vddl_lcmlc_x1 vddl_lcmlc_x1 0 {vddl}
Va_lcmlc_x1 a_lcmlc_x1 0 dc 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
Vss_lcmlc_x1 vss_lcmlc_x1 0 0
Xlcmlc_x1 a_lcmlc_x1 z_lcmlc_x1 vdd_lcmlc_x1 vddl_lcmlc_x1 vss_lcmlc_x1 cordial_lcmlc_x1
Cload_lcmlc_x1 z_lcmlc_x1 0 {cload}

Vdd_lcmlc_x4 vdd_lcmlc_x4 0 {vdd}
Vddl_lcmlc_x4 vddl_lcmlc_x4 0 {vddl}
Va_lcmlc_x4 a_lcmlc_x4 0 dc 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
Vss_lcmlc_x4 vss_lcmlc_x4 0 0
Xlcmlc_x4 a_lcmlc_x4 z_lcmlc_x4 vdd_lcmlc_x4 vddl_lcmlc_x4 vss_lcmlc_x4 cordial_lcmlc_x4
Cload_lcmlc_x4 z_lcmlc_x4 0 {cload}

Vdd_cmlc_x1 vdd_cmlc_x1 0 {vdd}
Vddl_cmlc_x1 vddl_cmlc_x1 0 {vddl}
Va_cmlc_x1 a_cmlc_x1 0 dc 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
Vss_cmlc_x1 vss_cmlc_x1 0 0
Xcmlc_x1 a_cmlc_x1 z_cmlc_x1 vdd_cmlc_x1 vddl_cmlc_x1 vss_cmlc_x1 cordial_cmlc_x1
Cload_cmlc_x1 z_cmlc_x1 0 {cload}

Vdd_buf_1 vdd_buf_1 0 {vdd}
Va_buf_1 a_buf_1 0 dc 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vss_buf_1 vss_buf_1 0 0
Xbuf_1 z_buf_1 a_buf_1 vdd_buf_1 vss_buf_1 sg13g2_buf_1
Cload_buf_1 z_buf_1 0 {cload}

* currents in pA into each cell and charges in C, positive out of each source; benches/compare.py
* makes the figures
.control
* static currents at the operating point, A held low, then high
op
let period_us = period_s * 1e6
let lcmlc_x1_vdd_v = v(vdd_lcmlc_x1)
let lcmlc_x1_vddl_v = v(vddl_lcmlc_x1)
let lcmlc_x4_vdd_v = v(vdd_lcmlc_x4)
let lcmlc_x4_vddl_v = v(vddl_lcmlc_x4)
let cmlc_x1_vdd_v = v(vdd_cmlc_x1)
let cmlc_x1_vddl_v = v(vddl_cmlc_x1)
let buf_1_vdd_v = v(vdd_buf_1)
print period_us lcmlc_x1_vdd_v lcmlc_x1_vddl_v lcmlc_x4_vdd_v lcmlc_x4_vddl_v cmlc_x1_vdd_v cmlc_x1_vddl_v buf_1_vdd_v
let lcmlc_x1_ivdd_alow_pa = -i(vdd_lcmlc_x1) * 1e12
let lcmlc_x1_ivddl_alow_pa = -i(vddl_lcmlc_x1) * 1e12
let lcmlc_x1_ia_alow_pa = -i(va_lcmlc_x1) * 1e12
let lcmlc_x1_ivss_alow_pa = -i(vss_lcmlc_x1) * 1e12
let lcmlc_x4_ivdd_alow_pa = -i(vdd_lcmlc_x4) * 1e12
let lcmlc_x4_ivddl_alow_pa = -i(vddl_lcmlc_x4) * 1e12
let lcmlc_x4_ia_alow_pa = -i(va_lcmlc_x4) * 1e12
let lcmlc_x4_ivss_alow_pa = -i(vss_lcmlc_x4) * 1e12
let cmlc_x1_ivdd_alow_pa = -i(vdd_cmlc_x1) * 1e12
let cmlc_x1_ivddl_alow_pa = -i(vddl_cmlc_x1) * 1e12
let cmlc_x1_ia_alow_pa = -i(va_cmlc_x1) * 1e12
let cmlc_x1_ivss_alow_pa = -i(vss_cmlc_x1) * 1e12
let buf_1_ivdd_alow_pa = -i(vdd_buf_1) * 1e12
let buf_1_ia_alow_pa = -i(va_buf_1) * 1e12
let buf_1_ivss_alow_pa = -i(vss_buf_1) * 1e12
print lcmlc_x1_ivdd_alow_pa lcmlc_x1_ivddl_alow_pa lcmlc_x1_ia_alow_pa lcmlc_x1_ivss_alow_pa
print lcmlc_x4_ivdd_alow_pa lcmlc_x4_ivddl_alow_pa lcmlc_x4_ia_alow_pa lcmlc_x4_ivss_alow_pa
print cmlc_x1_ivdd_alow_pa cmlc_x1_ivddl_alow_pa cmlc_x1_ia_alow_pa cmlc_x1_ivss_alow_pa
print buf_1_ivdd_alow_pa buf_1_ia_alow_pa buf_1_ivss_alow_pa

alter va_lcmlc_x1 dc = $&vddl_level
alter va_lcmlc_x4 dc = $&vddl_level
alter va_cmlc_x1 dc = $&vddl_level
alter va_buf_1 dc = $&vdd_level
op
let lcmlc_x1_a_high_v = v(a_lcmlc_x1)
let lcmlc_x4_a_high_v = v(a_lcmlc_x4)
let cmlc_x1_a_high_v = v(a_cmlc_x1)
let buf_1_a_high_v = v(a_buf_1)
let lcmlc_x1_ivdd_ahigh_pa = -i(vdd_lcmlc_x1) * 1e12
let lcmlc_x1_ivddl_ahigh_pa = -i(vddl_lcmlc_x1) * 1e12
let lcmlc_x1_ia_ahigh_pa = -i(va_lcmlc_x1) * 1e12
let lcmlc_x1_ivss_ahigh_pa = -i(vss_lcmlc_x1) * 1e12
let lcmlc_x4_ivdd_ahigh_pa = -i(vdd_lcmlc_x4) * 1e12
let lcmlc_x4_ivddl_ahigh_pa = -i(vddl_lcmlc_x4) * 1e12
let lcmlc_x4_ia_ahigh_pa = -i(va_lcmlc_x4) * 1e12
let lcmlc_x4_ivss_ahigh_pa = -i(vss_lcmlc_x4) * 1e12
let cmlc_x1_ivdd_ahigh_pa = -i(vdd_cmlc_x1) * 1e12
let cmlc_x1_ivddl_ahigh_pa = -i(vddl_cmlc_x1) * 1e12
let cmlc_x1_ia_ahigh_pa = -i(va_cmlc_x1) * 1e12
let cmlc_x1_ivss_ahigh_pa = -i(vss_cmlc_x1) * 1e12
let buf_1_ivdd_ahigh_pa = -i(vdd_buf_1) * 1e12
let buf_1_ia_ahigh_pa = -i(va_buf_1) * 1e12
let buf_1_ivss_ahigh_pa = -i(vss_buf_1) * 1e12
print lcmlc_x1_a_high_v lcmlc_x4_a_high_v cmlc_x1_a_high_v buf_1_a_high_v
print lcmlc_x1_ivdd_ahigh_pa lcmlc_x1_ivddl_ahigh_pa lcmlc_x1_ia_ahigh_pa lcmlc_x1_ivss_ahigh_pa
print lcmlc_x4_ivdd_ahigh_pa lcmlc_x4_ivddl_ahigh_pa lcmlc_x4_ia_ahigh_pa lcmlc_x4_ivss_ahigh_pa
print cmlc_x1_ivdd_ahigh_pa cmlc_x1_ivddl_ahigh_pa cmlc_x1_ia_ahigh_pa cmlc_x1_ivss_ahigh_pa
print buf_1_ivdd_ahigh_pa buf_1_ia_ahigh_pa buf_1_ivss_ahigh_pa
alter va_lcmlc_x1 dc = 0
alter va_lcmlc_x4 dc = 0
alter va_cmlc_x1 dc = 0
alter va_buf_1 dc = 0

* switching
* The buffer switches within the 1 ns edge. At the default tolerances its delay with no load comes
* out a third short and its charge 40% high, and reltol=1e-5 with trtol=1 brings both within 1% of
* a run at a 10 ps step. The 0.2 ns step keeps Z from ringing with no load at ss and -40 C.
option reltol=1e-5 trtol=1
tran 0.1n $&stop 0 0.2n
let ivdd_lcmlc_x1 = -i(vdd_lcmlc_x1)
let ivddl_lcmlc_x1 = -i(vddl_lcmlc_x1)
let ivdd_lcmlc_x4 = -i(vdd_lcmlc_x4)
let ivddl_lcmlc_x4 = -i(vddl_lcmlc_x4)
let ivdd_cmlc_x1 = -i(vdd_cmlc_x1)
let ivddl_cmlc_x1 = -i(vddl_cmlc_x1)
let ivdd_buf_1 = -i(vdd_buf_1)

* the first two periods let the power-up state settle; the charge of the third is printed only so
* that benches/compare.py can see that the fourth has settled
meas tran lcmlc_x1_rise trig v(a_lcmlc_x1) val=$&vddl_half rise=1 td=$&last_start targ v(z_lcmlc_x1) val=$&vdd_half rise=1 td=$&last_start
meas tran lcmlc_x1_fall trig v(a_lcmlc_x1) val=$&vddl_half fall=1 td=$&last_start targ v(z_lcmlc_x1) val=$&vdd_half fall=1 td=$&last_start
meas tran lcmlc_x1_qvdd_third integ ivdd_lcmlc_x1 from=$&third_start to=$&last_start
meas tran lcmlc_x1_qvddl_third integ ivddl_lcmlc_x1 from=$&third_start to=$&last_start
meas tran lcmlc_x1_qvdd_last integ ivdd_lcmlc_x1 from=$&last_start to=$&stop
meas tran lcmlc_x1_qvddl_last integ ivddl_lcmlc_x1 from=$&last_start to=$&stop

meas tran lcmlc_x4_rise trig v(a_lcmlc_x4) val=$&vddl_half rise=1 td=$&last_start targ v(z_lcmlc_x4) val=$&vdd_half rise=1 td=$&last_start
meas tran lcmlc_x4_fall trig v(a_lcmlc_x4) val=$&vddl_half fall=1 td=$&last_start targ v(z_lcmlc_x4) val=$&vdd_half fall=1 td=$&last_start
meas tran lcmlc_x4_qvdd_third integ ivdd_lcmlc_x4 from=$&third_start to=$&last_start
meas tran lcmlc_x4_qvddl_third integ ivddl_lcmlc_x4 from=$&third_start to=$&last_start
meas tran lcmlc_x4_qvdd_last integ ivdd_lcmlc_x4 from=$&last_start to=$&stop
meas tran lcmlc_x4_qvddl_last integ ivddl_lcmlc_x4 from=$&last_start to=$&stop

meas tran cmlc_x1_rise trig v(a_cmlc_x1) val=$&vddl_half rise=1 td=$&last_start targ v(z_cmlc_x1) val=$&vdd_half rise=1 td=$&last_start
meas tran cmlc_x1_fall trig v(a_cmlc_x1) val=$&vddl_half fall=1 td=$&last_start targ v(z_cmlc_x1) val=$&vdd_half fall=1 td=$&last_start
meas tran cmlc_x1_qvdd_third integ ivdd_cmlc_x1 from=$&third_start to=$&last_start
meas tran cmlc_x1_qvddl_third integ ivddl_cmlc_x1 from=$&third_start to=$&last_start
meas tran cmlc_x1_qvdd_last integ ivdd_cmlc_x1 from=$&last_start to=$&stop
meas tran cmlc_x1_qvddl_last integ ivddl_cmlc_x1 from=$&last_start to=$&stop

meas tran buf_1_rise trig v(a_buf_1) val=$&vdd_half rise=1 td=$&last_start targ v(z_buf_1) val=$&vdd_half rise=1 td=$&last_start
meas tran buf_1_fall trig v(a_buf_1) val=$&vdd_half fall=1 td=$&last_start targ v(z_buf_1) val=$&vdd_half fall=1 td=$&last_start
meas tran buf_1_qvdd_third integ ivdd_buf_1 from=$&third_start to=$&last_start
meas tran buf_1_qvdd_last integ ivdd_buf_1 from=$&last_start to=$&stop
.endc

.end
