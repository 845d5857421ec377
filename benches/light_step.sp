logsense light steps from 1 uA to 1 nA and back in both modes

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice

.param vdd=1.2 fast=1

* supplies and digital pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Vmode mode_source 0 {vdd*fast}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

* channel and ADC input
Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p

* photocurrent, dimmed at 5 us and brightened at 155 us, each over a 100 ns edge
* The dimmed level lasts 150 us, since the low-power dimming step takes tens of microseconds.
Xphotodiode pd 0 photodiode
Iphoto pd 0 pwl(0 1u 5u 1u 5.1u 1n 155u 1n 155.1u 1u)

.control
set wr_singlescale
set wr_vecnames

* step times for the measurements
echo "dim_start_s = 5e-6"
echo "brighten_start_s = 155e-6"
echo "end_s = 205e-6"

foreach level 1 0
  alterparam fast = $level
  if $level = 1
    set mode = fast
  else
    set mode = low_power
  end
  reset
  save vout
  tran 10n 205u 0 50n
  linearize
  wrdata light_step_{$mode}.dat vout
  destroy all
end
.endc
