logsense whole channel at 10 nA, two wake-ups in each mode run by the sequencer at its minimum waits

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice
.include benches/sequencer.spice

* sequencer RTL built for the 1 MHz bench clock
* d_cosim only warns when the .vvp is missing and then holds every output low, so make rtl must run
* first. The 200 ps delay stands for a kit flip-flop's clock-to-output time.
.model sequencer_rtl d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/logsense_seq_cosim_1000ns.vvp"]

.param vdd=1.2

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* 1 MHz bench clock with 5 ns edges, rising at 0.5 us and every 1 us after it
Vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclock clock_source clk 1k
Vreset reset_source 0 pwl(0 0 1.2u 0 1.205u {vdd})
Rreset reset_source rst_n 1k

* Four starts, sampled at the edges at 3.5, 35.5, 59.5 and 84.5 us, the first two in fast mode and
* the last two in low-power mode. The second wake-up follows the first after 18 us unbiased. The last
* start comes on the first idle edge after the third sample, so its wake-up follows the earlier one by
* the shortest gap the sequencer allows.
Vstart start_source 0 pwl(0 0 3.2u 0 3.205u {vdd} 3.8u {vdd} 3.805u 0
+ 35.2u 0 35.205u {vdd} 35.8u {vdd} 35.805u 0 59.2u 0 59.205u {vdd} 59.8u {vdd} 59.805u 0
+ 84.2u 0 84.205u {vdd} 84.8u {vdd} 84.805u 0)
Rstart start_source start 1k
Vmode_request mode_request_source 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
Rmode_request mode_request_source mode_req 1k

* sequencer and the channel it powers
* A wait of zero gives the minimum wait of each mode.
Xsequencer clk rst_n start mode_req bias_en mode valid
+ slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0 vddd 0 logsense_sequencer wait_cycles=0
Xafe vdda 0 pd vout bias_en mode logsense_afe
Cadc vout 0 2p
Xphotodiode pd 0 photodiode
Iphoto pd 0 10n

* Trim codes at their mid-code, each with its wire load. The analog top does not take them yet.
Cslope_trim5 slope_trim5 0 5f
Cslope_trim4 slope_trim4 0 5f
Cslope_trim3 slope_trim3 0 5f
Cslope_trim2 slope_trim2 0 5f
Cslope_trim1 slope_trim1 0 5f
Cslope_trim0 slope_trim0 0 5f
Clevel_trim4 level_trim4 0 5f
Clevel_trim3 level_trim3 0 5f
Clevel_trim2 level_trim2 0 5f
Clevel_trim1 level_trim1 0 5f
Clevel_trim0 level_trim0 0 5f

* A second channel, enabled throughout, gives the settled output at the same light. Its mode follows
* the request, after the second fast sample and 9 us ahead of the first low-power start.
Vdda_settled vdda_settled 0 {vdd}
Ven_settled en_settled_source 0 {vdd}
Xen_settled en_settled_source en_settled vddd 0 pin_driver
Xmode_settled mode_request_source mode_settled vddd 0 pin_driver
Xsettled vdda_settled 0 pd_settled vout_settled en_settled mode_settled logsense_afe
Cadc_settled vout_settled 0 2p
Xphotodiode_settled pd_settled 0 photodiode
Iphoto_settled pd_settled 0 10n

.control
save vout vout_settled valid bias_en vddd
tran 10n 109u 0 20n

* The ADC registers valid one clock after it rises and samples in the clock after that, so the sample
* is taken at the end of that window, 1.9 us after valid rises.
meas tran logic_supply find v(vddd) at=1u
let half_supply = logic_supply / 2
meas tran valid_first when v(valid)=$&half_supply rise=1
meas tran valid_second when v(valid)=$&half_supply rise=2
meas tran valid_third when v(valid)=$&half_supply rise=3
meas tran valid_fourth when v(valid)=$&half_supply rise=4
let sample_time = valid_first + 1.9u
meas tran sample_first find v(vout) at=$&sample_time
meas tran settled_first find v(vout_settled) at=$&sample_time
let sample_time = valid_second + 1.9u
meas tran sample_second find v(vout) at=$&sample_time
meas tran settled_second find v(vout_settled) at=$&sample_time
let sample_time = valid_third + 1.9u
meas tran sample_third find v(vout) at=$&sample_time
meas tran settled_third find v(vout_settled) at=$&sample_time
let sample_time = valid_fourth + 1.9u
meas tran sample_fourth find v(vout) at=$&sample_time
meas tran settled_fourth find v(vout_settled) at=$&sample_time
meas tran bias_on_first when v(bias_en)=$&half_supply rise=1
meas tran bias_off_first when v(bias_en)=$&half_supply fall=1

* fast mode
let sample_error_mv = abs(sample_first - settled_first) * 1000
print sample_error_mv
let sample_error_mv = abs(sample_second - settled_second) * 1000
print sample_error_mv

* low-power mode
let low_power_sample_error_mv = abs(sample_third - settled_third) * 1000
print low_power_sample_error_mv
let low_power_sample_error_mv = abs(sample_fourth - settled_fourth) * 1000
print low_power_sample_error_mv

let wait_us = (valid_first - bias_on_first) / 1u
let hold_after_sample_us = (bias_off_first - valid_first - 1.9u) / 1u
print wait_us hold_after_sample_us
.endc
