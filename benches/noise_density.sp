logsense output noise density at 10 nA in fast mode

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice

.param vdd=1.2

* supplies and digital pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Vmode mode_source 0 {vdd}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

* channel and ADC input
Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p

* photodiode, photocurrent and its shot noise
Xphotodiode pd 0 photodiode
Iphoto pd 0 dc 10n ac 1
Xshot pd 0 photodiode_shot current=10n

.control
set wr_singlescale
set wr_vecnames
noise v(vout) Iphoto dec 20 1 1meg 1
let vout_rms_mv = onoise_total * 1000
print vout_rms_mv

* spectrum in V/sqrt(Hz)
setplot noise1
wrdata noise_density.dat onoise_spectrum
.endc
