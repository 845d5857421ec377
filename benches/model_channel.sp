logsense model check: whole channel against the model

* Not a run that the parameters come from. The transfer runs from 10 pA to 1 uA in both modes. The
* wake-ups at 1 nA start from the bias-off steady state with en rising at 0.5 us, and their output
* 20 us later is compared with the settled point of the transfer. en is high for the DC sweeps and
* follows its ramp in the transients.
.param fast=1

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 dc {vdd} pwl(0 0 0.5u 0 0.51u {vdd})
Vmode mode_source 0 {vdd*fast}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p

* photodiode, photocurrent at 10^v(decade) amperes
Xphotodiode pd 0 photodiode
Vdecade decade 0 -6
Bphoto pd 0 I = pow(10, v(decade))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach level 1 0
  alterparam fast = $level
  if $level = 1
    set mode = fast
  else
    set mode = low_power
  end
  reset

  * from the top, five points a decade
  save vout xafe.vlog xafe.xblocks.vmid decade
  dc Vdecade -6 -11 -0.2
  let current = exp(2.302585093 * v(decade))
  let vout = v(vout)
  let vlog = v(xafe.vlog)
  let vmid = v(xafe.xblocks.vmid)
  wrdata model_channel_{$mode}.dat current vout vlog vmid
  destroy all

  * wake-up at 1 nA
  alter Vdecade dc = -9
  save en vout
  tran 10n 21u 0 50n
  let en = v(en)
  let vout = v(vout)
  wrdata model_channel_wake_up_{$mode}.dat en vout
  alter Vdecade dc = -6
  destroy all
end
.endc
