logsense wake-up in the dark against the settled dark level

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice

* Defaults, overridden by signoff's --at. mode is high for fast, and wait is the sequencer's wait in
* clocks of 1 us. The ADC samples wait clocks plus 1.9 us after enable, as in the channel bench.
.param vdd=1.2
.param mode=1 wait=20 stop=2m step=1u

* supplies and pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 pwl(0 0 2u 0 {2u + 10n} {vdd})
Vmode mode_source 0 {vdd*mode}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

* ADC sample strobes after 20 clocks and after wait clocks
Vstrobe_20 strobe_20 0 pwl(0 0 {2u + 21.9u} 0 {2u + 21.9u + 1n} 1)
Vstrobe_wait strobe_wait 0 pwl(0 0 {2u + wait*1u + 1.9u} 0 {2u + wait*1u + 1.9u + 1n} 1)

* The woken channel has no photocurrent, so only the photodiode model's dark current flows.
Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p
Xphotodiode pd 0 photodiode

* A second channel, enabled from the operating point on, holds the settled dark level.
Vdda_settled vdda_settled 0 {vdd}
Ven_settled en_settled_source 0 {vdd}
Xen_settled en_settled_source en_settled vddd 0 pin_driver
Xmode_settled mode_source mode_settled vddd 0 pin_driver
Xsettled vdda_settled 0 pd_settled vout_settled en_settled mode_settled logsense_afe
Cadc_settled vout_settled 0 2p
Xphotodiode_settled pd_settled 0 photodiode

* step caps the time step. The wake-up itself takes far smaller steps on its own.
.tran 10n {stop} 0 {step}

.control
save vout vout_settled en vddd strobe_20 strobe_wait
run

meas tran logic_supply find v(vddd) at=1u
let half_supply = logic_supply / 2
meas tran enable_time when v(en)=$&half_supply rise=1

* The settled channel starts a few millivolts off its operating point and relaxes at the dark
* current's pace, so its last value is the dark level and its drift shows how far it had to go.
meas tran dark_start find v(vout_settled) at=1u
let end_index = length(time) - 1
let run_time = time[end_index] - enable_time
let dark_end = v(vout_settled)[end_index]
let tail_time = time[end_index] - run_time / 5
meas tran dark_tail find v(vout_settled) at=$&tail_time
let dark_level_mv = dark_end * 1000
let dark_drift_mv = (dark_end - dark_start) * 1000
let dark_tail_drift_mv = (dark_end - dark_tail) * 1000
print dark_level_mv dark_drift_mv dark_tail_drift_mv
let dark_error = v(vout) - dark_end

* sample error at 20 clocks and at the given wait
meas tran sample_20 when v(strobe_20)=0.5 rise=1
meas tran sample_wait when v(strobe_wait)=0.5 rise=1
meas tran error_20 find dark_error at=sample_20
meas tran error_wait find dark_error at=sample_wait
let error_20_clocks_mv = error_20 * 1000
let error_wait_mv = error_wait * 1000
print error_20_clocks_mv error_wait_mv

* error at a decade of run time apart, and its rate at the end
let probe_time = enable_time + run_time / 100
meas tran error_hundredth find dark_error at=$&probe_time
let probe_time = enable_time + run_time / 10
meas tran error_tenth find dark_error at=$&probe_time
let error_end = dark_error[end_index]
let probe_time = time[end_index] - run_time / 20
meas tran error_before_end find dark_error at=$&probe_time
let run_ms = run_time * 1000
let error_hundredth_mv = error_hundredth * 1000
let error_tenth_mv = error_tenth * 1000
let error_end_mv = error_end * 1000
let error_rate_mv_per_ms = (error_end - error_before_end) / (run_time / 20)
print run_ms error_hundredth_mv error_tenth_mv error_end_mv error_rate_mv_per_ms

* Last fall through 5 mV after the first 100 us, if the run reaches it.
let settle_search = enable_time + 100u
meas tran dark_settle_s when dark_error=5m fall=last from=$&settle_search
.endc
