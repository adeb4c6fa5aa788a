* cordial_lcmlc_x1 beside sg13g2_buf_1 at 1 MHz: delay, supply charge per period and static currents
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
Vdd_lc vdd_lc 0 {vdd}
Vddl_lc vddl_lc 0 {vddl}
Va_lc a_lc 0 dc 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
Vss_lc vss_lc 0 0
Xlc a_lc z_lc vdd_lc vddl_lc vss_lc cordial_lcmlc_x1
Cload_lc z_lc 0 {cload}

Vdd_buf vdd_buf 0 {vdd}
Va_buf a_buf 0 dc 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vss_buf vss_buf 0 0
Xbuf z_buf a_buf vdd_buf vss_buf sg13g2_buf_1
Cload_buf z_buf 0 {cload}

* currents in pA into each cell and charges in C, positive out of each source; benches/compare.py
* makes the figures
.control
* static currents at the operating point, A held low, then high
op
let period_us = period_s * 1e6
let lcmlc_x1_vdd_v = v(vdd_lc)
let lcmlc_x1_vddl_v = v(vddl_lc)
let buf_1_vdd_v = v(vdd_buf)
let lcmlc_x1_ivdd_alow_pa = -i(vdd_lc) * 1e12
let lcmlc_x1_ivddl_alow_pa = -i(vddl_lc) * 1e12
let buf_1_ivdd_alow_pa = -i(vdd_buf) * 1e12
let lcmlc_x1_ia_alow_pa = -i(va_lc) * 1e12
let lcmlc_x1_ivss_alow_pa = -i(vss_lc) * 1e12
let buf_1_ia_alow_pa = -i(va_buf) * 1e12
let buf_1_ivss_alow_pa = -i(vss_buf) * 1e12
print period_us lcmlc_x1_vdd_v lcmlc_x1_vddl_v buf_1_vdd_v
print lcmlc_x1_ivdd_alow_pa lcmlc_x1_ivddl_alow_pa lcmlc_x1_ia_alow_pa lcmlc_x1_ivss_alow_pa
print buf_1_ivdd_alow_pa buf_1_ia_alow_pa buf_1_ivss_alow_pa

alter va_lc dc = $&vddl_level
alter va_buf dc = $&vdd_level
op
let lcmlc_x1_a_high_v = v(a_lc)
let buf_1_a_high_v = v(a_buf)
let lcmlc_x1_ivdd_ahigh_pa = -i(vdd_lc) * 1e12
let lcmlc_x1_ivddl_ahigh_pa = -i(vddl_lc) * 1e12
let buf_1_ivdd_ahigh_pa = -i(vdd_buf) * 1e12
let lcmlc_x1_ia_ahigh_pa = -i(va_lc) * 1e12
let lcmlc_x1_ivss_ahigh_pa = -i(vss_lc) * 1e12
let buf_1_ia_ahigh_pa = -i(va_buf) * 1e12
let buf_1_ivss_ahigh_pa = -i(vss_buf) * 1e12
print lcmlc_x1_a_high_v buf_1_a_high_v
print lcmlc_x1_ivdd_ahigh_pa lcmlc_x1_ivddl_ahigh_pa lcmlc_x1_ia_ahigh_pa lcmlc_x1_ivss_ahigh_pa
print buf_1_ivdd_ahigh_pa buf_1_ia_ahigh_pa buf_1_ivss_ahigh_pa
alter va_lc dc = 0
alter va_buf dc = 0

* switching
* The buffer switches within the 1 ns edge. At the default tolerances its delay with no load comes
* out a third short and its charge 40% high, and reltol=1e-5 with trtol=1 brings both within 1% of
* a run at a 10 ps step. The 0.2 ns step keeps Z from ringing with no load at ss and -40 C.
option reltol=1e-5 trtol=1
tran 0.1n $&stop 0 0.2n
let ivdd_lc = -i(vdd_lc)
let ivddl_lc = -i(vddl_lc)
let ivdd_buf = -i(vdd_buf)

* the first two periods let the power-up state settle; the charge of the third is printed only so
* that benches/compare.py can see that the fourth has settled
meas tran lcmlc_x1_rise trig v(a_lc) val=$&vddl_half rise=1 td=$&last_start targ v(z_lc) val=$&vdd_half rise=1 td=$&last_start
meas tran lcmlc_x1_fall trig v(a_lc) val=$&vddl_half fall=1 td=$&last_start targ v(z_lc) val=$&vdd_half fall=1 td=$&last_start
meas tran lcmlc_x1_qvdd_third integ ivdd_lc from=$&third_start to=$&last_start
meas tran lcmlc_x1_qvddl_third integ ivddl_lc from=$&third_start to=$&last_start
meas tran lcmlc_x1_qvdd_last integ ivdd_lc from=$&last_start to=$&stop
meas tran lcmlc_x1_qvddl_last integ ivddl_lc from=$&last_start to=$&stop

meas tran buf_1_rise trig v(a_buf) val=$&vdd_half rise=1 td=$&last_start targ v(z_buf) val=$&vdd_half rise=1 td=$&last_start
meas tran buf_1_fall trig v(a_buf) val=$&vdd_half fall=1 td=$&last_start targ v(z_buf) val=$&vdd_half fall=1 td=$&last_start
meas tran buf_1_qvdd_third integ ivdd_buf from=$&third_start to=$&last_start
meas tran buf_1_qvdd_last integ ivdd_buf from=$&last_start to=$&stop
.endc

.end
