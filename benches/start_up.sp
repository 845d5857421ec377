Start-up of logsense_bias from enable and from a supply ramp

.include benches/driver.spice

* One bias generator with stand-ins for its loads. Every output current passes a 0 V sense source.
.subckt start_up_case vdda en_source mode_source ready vmid
Xen_driver en_source en vdda 0 pin_driver
Xmode_driver mode_source mode vdda 0 pin_driver
Vsupply_sense vdda block_supply dc 0
Xbias block_supply 0 en mode ready ib_pr ib_buf iref vmid logsense_bias

* photoreceptor amplifier reference diode
Xpr_load pr_load pr_load vdda vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vpr_sense pr_load ib_pr dc 0

* buffer tail reference diode
Vbuf_sense ib_buf buf_load dc 0
Xbuf_load buf_load buf_load 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica device and vmid load
Vref_sense vref iref dc 0
Xref_load vdda vmid vref 0 sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
Xvmid_load vmid 0 cap_cmim w=3.65u l=3.65u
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
