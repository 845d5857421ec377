logsense small-signal bandwidth from 100 pA to 1 uA in both modes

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

* photodiode, photocurrent at 10^v(decade) amperes, and its small modulation
Xphotodiode pd 0 photodiode
Vdecade decade 0 -8
Bphoto pd 0 I = pow(10, v(decade))
Imodulation pd 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save vout

* Each mode starts from a fresh operating point, as in the stability bench. ngspice also solves a
* fresh operating point for every ac run, so stepping the current does not carry the last solution.
foreach level 1 0
  alterparam fast = $level
  if $level = 1
    set mode = fast
  else
    set mode = low_power
  end
  reset

  * five points a decade, -3 dB against the gain at 1 Hz
  set currents = ( )
  set edges = ( )
  foreach decade -10 -9.8 -9.6 -9.4 -9.2 -9 -8.8 -8.6 -8.4 -8.2 -8 -7.8 -7.6 -7.4 -7.2 -7 -6.8 -6.6 -6.4 -6.2 -6
    alter Vdecade dc = $decade
    ac dec 40 1 1g
    let gain = db(v(vout))
    meas ac reference find gain at=1
    let corner = reference - 3
    meas ac edge when gain=corner fall=1
    let current = exp(2.302585093 * $decade)
    set currents = ( $currents $&current )
    set edges = ( $edges $&edge )
    destroy all
  end

  * one table a mode, the current as its scale
  setplot new
  compose current values $currents
  compose bandwidth values $edges
  wrdata bandwidth_{$mode}.dat bandwidth
  destroy all
end
.endc
