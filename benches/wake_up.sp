logsense wake-up in fast mode at 10 nA from the bias-off steady state

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice

.param vdd=1.2

* The transient starts from the operating point with en low, which is the bias-off steady state that
* 1 ms of idle reaches (pd discharged, every bias node at its rail). Enable follows after 2 us.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 pwl(0 0 2u 0 2.01u {vdd})
Vmode mode_source 0 {vdd}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

* channel and ADC input
Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p

Xphotodiode pd 0 photodiode
Iphoto pd 0 10n

.control
set wr_singlescale
set wr_vecnames
save vout pd xafe.xblocks.vref xafe.xblocks.vmid en vddd
tran 10n 50u 0 10n

* enable time, the driver's output crossing half the supply
meas tran logic_supply find v(vddd) at=1u
let half_supply = logic_supply / 2
meas tran enable_time when v(en)=$&half_supply rise=1
meas tran vref_enable find v(xafe.xblocks.vref) at=enable_time
let vref_at_enable_mv = vref_enable * 1000
meas tran pd_final find v(pd) at=50u
meas tran pd_peak max v(pd) from=2u to=50u
let pd_overshoot_mv = (pd_peak - pd_final) * 1000
print vref_at_enable_mv pd_overshoot_mv
echo "enable_s = $&enable_time"

* settling times, on an even grid
linearize
let vout_after = v(vout)
let vmid_after = v(xafe.xblocks.vmid)
wrdata wake_up.dat vout_after vmid_after
.endc
