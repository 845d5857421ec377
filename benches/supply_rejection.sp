logsense gain from vdda to vout at 10 nA in both modes

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice

.param vdd=1.2

* supplies and digital pins, the ripple on vdda alone
Vdda vdda 0 dc {vdd} ac 1
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Vmode mode_source 0 {vdd}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

* channel and ADC input
Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p

Xphotodiode pd 0 photodiode
Iphoto pd 0 10n

.control
save vout

* fast mode
ac dec 20 10 1meg
meas ac supply_gain_100hz_fast find vm(vout) at=100
meas ac supply_gain_10khz_fast find vm(vout) at=10k
meas ac supply_gain_100khz_fast find vm(vout) at=100k
* largest gain from 10 Hz to 1 MHz
meas ac supply_peak_fast max vm(vout)

* low-power mode
alter Vmode dc = 0
ac dec 20 10 1meg
meas ac supply_gain_100hz_low_power find vm(vout) at=100
meas ac supply_gain_10khz_low_power find vm(vout) at=10k
meas ac supply_gain_100khz_low_power find vm(vout) at=100k
meas ac supply_peak_low_power max vm(vout)
.endc
