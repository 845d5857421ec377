Start-up of logsense_bias from enable and from a supply ramp

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice

* One bias generator with the blocks it feeds, connected as in logsense_blocks of the analog top and
* with its wire loads. Each bias output passes a 0 V sense source, which logsense_blocks has no room
* for, so the connections are repeated here and must follow any change there.
.subckt start_up_case vdda en_source mode_source ready vmid
Xen_driver en_source en vdda 0 pin_driver
Xmode_driver mode_source mode vdda 0 pin_driver
Vsupply_sense vdda block_supply dc 0
Xbias block_supply 0 en mode ready bias_ib_pr bias_ib_buf bias_iref vmid ib_tc logsense_bias
Vpr_sense ib_pr bias_ib_pr dc 0
Vbuf_sense bias_ib_buf ib_buf dc 0
Vref_sense vref bias_iref dc 0

* channel on a 10 nA photocurrent, feedback ports closed as in logsense_afe
Xphotoreceptor vdda 0 pd vlog vlog vmid vref ib_pr en ready mode logsense_pr
Xbuffer vdda 0 vlog vout vout ib_buf en logsense_buf
Xphotodiode pd 0 photodiode
Iphoto pd 0 10n
Cadc vout 0 2p

* wire loads of logsense_blocks
Cwire_pd pd 0 5f
Cwire_vlog vlog 0 10f
Cwire_vmid vmid 0 8f
Cwire_vref vref 0 5f
Cwire_ib_pr ib_pr 0 6f
Cwire_ib_buf ib_buf 0 6f
Cwire_ib_tc ib_tc 0 6f
Cwire_ready ready 0 5f
Cwire_vout vout 0 10f
Cwire_en en 0 12f
Cwire_mode mode 0 12f
.ends start_up_case

* supplies
Vsteady steady 0 {vdd}
Vramp ramp 0 pwl(0 0 1u 0 11u {vdd})

* controls
Ven enable 0 pulse(0 {vdd} 2u 10n 10n 1 2)
Vmode mode_fast 0 pulse(0 {vdd} 0.5u 10n 10n 1 2)
Vmode_low mode_low 0 dc 0

* cases
Xfast steady enable mode_fast ready_fast vmid_fast start_up_case
Xlow steady enable mode_low ready_low vmid_low start_up_case
Xramp_fast ramp ramp ramp ready_ramp_fast vmid_ramp_fast start_up_case
Xramp_low ramp ramp mode_low ready_ramp_low vmid_ramp_low start_up_case

.control
set wr_singlescale
set wr_vecnames
save steady ramp ready_fast ready_low ready_ramp_fast ready_ramp_low vmid_fast vmid_low
save v.xfast.vpr_sense#branch v.xlow.vpr_sense#branch v.xramp_fast.vpr_sense#branch v.xramp_low.vpr_sense#branch
save v.xfast.vbuf_sense#branch v.xlow.vbuf_sense#branch v.xfast.vref_sense#branch v.xlow.vref_sense#branch
save v.xfast.vsupply_sense#branch v.xlow.vsupply_sense#branch
tran 5n 26u 0 10n

* The event is the enable edge at 2 us, or the end of the supply ramp at 11 us. In the ramp cases ready
* rises while the supply is still ramping, so their ready time is negative.
meas tran final_supply find v(steady) at=1u
let half_supply = final_supply / 2
meas tran ready_fast_time when v(ready_fast)=$&half_supply rise=1
meas tran ready_low_time when v(ready_low)=$&half_supply rise=1
meas tran ready_ramp_fast_time when v(ready_ramp_fast)=$&half_supply rise=1
meas tran ready_ramp_low_time when v(ready_ramp_low)=$&half_supply rise=1
let ready_us = (ready_fast_time - 2u) / 1u
print ready_us
let ready_us = (ready_low_time - 2u) / 1u
print ready_us
let ready_us = (ready_ramp_fast_time - 11u) / 1u
print ready_us
let ready_us = (ready_ramp_low_time - 11u) / 1u
print ready_us

* settled figures at the end of the record
let last = length(time) - 1
let ib_pr_fast_na = i(v.xfast.vpr_sense)[last] / 1n
let ib_pr_low_power_na = i(v.xlow.vpr_sense)[last] / 1n
let ib_buf_fast_na = i(v.xfast.vbuf_sense)[last] / 1n
let ib_buf_low_power_na = i(v.xlow.vbuf_sense)[last] / 1n
let iref_na = i(v.xfast.vref_sense)[last] / 1n
let vmid_ratio = v(vmid_fast)[last] / v(steady)[last]
let idd_fast_na = (i(v.xfast.vsupply_sense)[last] - i(v.xfast.vbuf_sense)[last]) / 1n
let idd_low_power_na = (i(v.xlow.vsupply_sense)[last] - i(v.xlow.vbuf_sense)[last]) / 1n
print ib_pr_fast_na ib_pr_low_power_na ib_buf_fast_na ib_buf_low_power_na iref_na vmid_ratio
print idd_fast_na idd_low_power_na

* core currents for the settling times
linearize
let current = i(v.xfast.vpr_sense)
wrdata start_up_fast.dat current
let current = i(v.xlow.vpr_sense)
wrdata start_up_low_power.dat current
let current = i(v.xramp_fast.vpr_sense)
wrdata start_up_ramp_fast.dat current
let current = i(v.xramp_low.vpr_sense)
wrdata start_up_ramp_low_power.dat current
.endc

.end
