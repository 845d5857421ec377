logsense trim bench point, transfer at fixed trim codes

* supplies and digital pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Vmode mode_source 0 {vdd*fast}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver
Xtrim slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0 vddd 0 trim_pins slope={slope} level={level}

* channel and ADC input
Xafe vdda 0 pd vout en mode slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0 logsense_afe_corrected
Cadc vout 0 2p

* photodiode, photocurrent at 10^v(decade) amperes
Xphotodiode pd 0 photodiode
Vdecade decade 0 -8
Bphoto pd 0 I = pow(10, v(decade))

.control
set wr_singlescale
set wr_vecnames
save vout vdda decade
dc Vdecade -6 -10 -0.2
let current = exp(2.302585093 * v(decade))
let output = v(vout)
let supply = v(vdda)
wrdata TRANSFER_FILE current output supply
.endc
