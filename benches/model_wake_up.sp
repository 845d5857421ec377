logsense model parameters: wake-up of the channel at 10 nA in each mode

* As in the wake_up bench, the transient starts from the operating point with en low, which is the
* bias-off steady state, and en rises at 0.5 us. vlog rises past its final level while pd charges,
* and its peak gives the current that charged pd.
.param fast=1

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 pwl(0 0 0.5u 0 0.51u {vdd})
Vmode mode_source 0 {vdd*fast}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p

Xphotodiode pd 0 photodiode
Iphoto pd 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach level 1 0
  alterparam fast = $level
  if $level = 1
    set mode = fast
    set stop = 8.5u
  else
    set mode = low_power
    set stop = 25.5u
  end
  reset

  save en xafe.vlog xafe.xblocks.vref xafe.xblocks.ready
  tran 10n $stop 0 50n
  let en = v(en)
  let vlog = v(xafe.vlog)
  * The reference's settling is read on vref, which pd and with it vlog follow. It trails vmid through
  * the replica, and it still rises when a slip in the top leaves vmid unbiased.
  let reference = v(xafe.xblocks.vref)
  let ready = v(xafe.xblocks.ready)
  wrdata model_wake_up_{$mode}.dat en vlog reference ready
  destroy all
end
.endc
