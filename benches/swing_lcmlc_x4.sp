* levels of Z of cordial_lcmlc_x4 400 ns after each edge of A
* written by benches/swing_decks.py
.param period=1u edge=1n

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Va a 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
Xlcmlc_x4 a z_lcmlc_x4 vdd vddl 0 cordial_lcmlc_x4
Cload_lcmlc_x4 z_lcmlc_x4 0 {cload}

* with no load, Z rings by up to 1 mV at ss and -40 C under the trapezoidal rule at a 1 ns step.
* The step is held to 0.2 ns to avoid it.
.tran 1n 3u 0 0.2n

* the first period lets the power-up state settle. Z is read in the second and third, because near
* the limit the extracted cell can miss every other edge, and benches/swing.py keeps the worse reading.
.meas tran lcmlc_x4_z_high_second find v(z_lcmlc_x4) at=1.4u
.meas tran lcmlc_x4_z_low_second find v(z_lcmlc_x4) at=1.9u
.meas tran lcmlc_x4_z_high_third find v(z_lcmlc_x4) at=2.4u
.meas tran lcmlc_x4_z_low_third find v(z_lcmlc_x4) at=2.9u

.end
