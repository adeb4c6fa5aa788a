* lowest VDDL of the converters: levels of Z over a 10 mV grid of VDDL
.param vddl_test=0.80 period=1u edge=1n

Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl_test}
Va a 0 pulse(0 {vddl_test} 0 {edge} {edge} {period/2-edge} {period})
Xlcmlc_x1 a z_lcmlc_x1 vdd vddl 0 cordial_lcmlc_x1
Cload_lcmlc_x1 z_lcmlc_x1 0 100f
Xlcmlc_x4 a z_lcmlc_x4 vdd vddl 0 cordial_lcmlc_x4
Cload_lcmlc_x4 z_lcmlc_x4 0 100f
Xcmlc_x1 a z_cmlc_x1 vdd vddl 0 cordial_cmlc_x1
Cload_cmlc_x1 z_cmlc_x1 0 100f

* the scan runs from 0.80 V down to 0.10 V, with three periods at each VDDL. The first lets the
* power-up state settle. Z is read 400 ns after each edge of the second and third, because near the
* limit the extracted cell can miss every other edge, and the worse reading of each level is written.
.control
let top = 800
let bottom = 100
let step = 10
echo "grid_mv $&bottom $&top $&step" > vddl_min.txt
echo "vddl_v lcmlc_x1_z_low_v lcmlc_x1_z_high_v lcmlc_x4_z_low_v lcmlc_x4_z_high_v cmlc_x1_z_low_v cmlc_x1_z_high_v" >> vddl_min.txt

let millivolts = top
while millivolts >= bottom
  let level = millivolts / 1000
  alterparam vddl_test = $&level
  reset
  tran 1n 3u
  * VDDL is read back from the circuit, so an alterparam that did not take shows as a repeated value
  meas tran vddl_applied find v(vddl) at=1.4u
  meas tran lcmlc_x1_high_second find v(z_lcmlc_x1) at=1.4u
  meas tran lcmlc_x1_low_second find v(z_lcmlc_x1) at=1.9u
  meas tran lcmlc_x1_high_third find v(z_lcmlc_x1) at=2.4u
  meas tran lcmlc_x1_low_third find v(z_lcmlc_x1) at=2.9u
  meas tran lcmlc_x4_high_second find v(z_lcmlc_x4) at=1.4u
  meas tran lcmlc_x4_low_second find v(z_lcmlc_x4) at=1.9u
  meas tran lcmlc_x4_high_third find v(z_lcmlc_x4) at=2.4u
  meas tran lcmlc_x4_low_third find v(z_lcmlc_x4) at=2.9u
  meas tran cmlc_x1_high_second find v(z_cmlc_x1) at=1.4u
  meas tran cmlc_x1_low_second find v(z_cmlc_x1) at=1.9u
  meas tran cmlc_x1_high_third find v(z_cmlc_x1) at=2.4u
  meas tran cmlc_x1_low_third find v(z_cmlc_x1) at=2.9u
  * higher low level, lower high level
  let lcmlc_x1_low = (lcmlc_x1_low_second + lcmlc_x1_low_third + abs(lcmlc_x1_low_second - lcmlc_x1_low_third)) / 2
  let lcmlc_x1_high = (lcmlc_x1_high_second + lcmlc_x1_high_third - abs(lcmlc_x1_high_second - lcmlc_x1_high_third)) / 2
  let lcmlc_x4_low = (lcmlc_x4_low_second + lcmlc_x4_low_third + abs(lcmlc_x4_low_second - lcmlc_x4_low_third)) / 2
  let lcmlc_x4_high = (lcmlc_x4_high_second + lcmlc_x4_high_third - abs(lcmlc_x4_high_second - lcmlc_x4_high_third)) / 2
  let cmlc_x1_low = (cmlc_x1_low_second + cmlc_x1_low_third + abs(cmlc_x1_low_second - cmlc_x1_low_third)) / 2
  let cmlc_x1_high = (cmlc_x1_high_second + cmlc_x1_high_third - abs(cmlc_x1_high_second - cmlc_x1_high_third)) / 2
  echo "$&vddl_applied $&lcmlc_x1_low $&lcmlc_x1_high $&lcmlc_x4_low $&lcmlc_x4_high $&cmlc_x1_low $&cmlc_x1_high" >> vddl_min.txt
  destroy all
  let millivolts = millivolts - step
end
.endc

.end
