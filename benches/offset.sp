logsense output at 1 nA for mismatch samples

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

* photodiode, photocurrent at 10^v(decade) amperes
Xphotodiode pd 0 photodiode
Vdecade decade 0 -9
Bphoto pd 0 I = pow(10, v(decade))

.control
* The output at 1 nA is reached by a sweep down from 10 nA. A fresh operating point at 1 nA fell
* back to ngspice's transient operating point in some samples at ss_cold, which stopped before
* the loop had settled and read about 15 mV high. One at 100 nA found none in 2 of 100 samples at
* ss_cold once the offset shares were cut. All 100 converge from 10 nA, and the 98 that converged
* from both starts read the same within 0.2 mV.
dc Vdecade -8 -9 -0.25
meas dc output_1n find v(vout) at=-9
let vout_mv = output_1n * 1000
print vout_mv
.endc
