logsense whole channel at 10 nA, two fast wake-ups run by the sequencer on a 10 MHz clock

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice
.include benches/sequencer.spice

* sequencer RTL built for the 10 MHz bench clock
* d_cosim only warns when the .vvp is missing and then holds every output low, so make rtl must run
* first. The 200 ps delay stands for a kit flip-flop's clock-to-output time.
.model sequencer_rtl d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/logsense_seq_cosim_100ns.vvp"]

.param vdd=1.2

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* 10 MHz bench clock with 5 ns edges, rising at 50 ns and every 100 ns after it
Vclock clock_source 0 pulse(0 {vdd} 50n 5n 5n 45n 100n)
Rclock clock_source clk 1k
Vreset reset_source 0 pwl(0 0 0.22u 0 0.225u {vdd})
Rreset reset_source rst_n 1k

* Two starts, sampled at the edges at 0.55 and 28.95 us, both in fast mode. The second wake-up follows
* the first after 18 us unbiased, as in the 1 MHz channel bench.
Vstart start_source 0 pwl(0 0 0.52u 0 0.525u {vdd} 0.58u {vdd} 0.585u 0
+ 28.92u 0 28.925u {vdd} 28.98u {vdd} 28.985u 0)
Rstart start_source start 1k
Vmode_request mode_request_source 0 {vdd}
Rmode_request mode_request_source mode_req 1k

* sequencer and the channel it powers
* A wait of zero gives the minimum wait of the mode, 101 clocks at 100 ns.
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

* A second channel, enabled throughout in fast mode, gives the settled output at the same light.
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
tran 5n 39.7u 0 10n

* The ADC registers valid one clock after it rises and samples in the clock after that, so the sample
* is taken at the end of that window, 190 ns after valid rises.
meas tran logic_supply find v(vddd) at=0.1u
let half_supply = logic_supply / 2
meas tran valid_first when v(valid)=$&half_supply rise=1
meas tran valid_second when v(valid)=$&half_supply rise=2
let sample_time = valid_first + 190n
meas tran sample_first find v(vout) at=$&sample_time
meas tran settled_first find v(vout_settled) at=$&sample_time
let sample_time = valid_second + 190n
meas tran sample_second find v(vout) at=$&sample_time
meas tran settled_second find v(vout_settled) at=$&sample_time
meas tran bias_on_first when v(bias_en)=$&half_supply rise=1
meas tran bias_on_second when v(bias_en)=$&half_supply rise=2

let fast_clock_sample_error_mv = abs(sample_first - settled_first) * 1000
print fast_clock_sample_error_mv
let fast_clock_sample_error_mv = abs(sample_second - settled_second) * 1000
print fast_clock_sample_error_mv

let fast_clock_wait_us = (valid_first - bias_on_first) / 1u
print fast_clock_wait_us
let fast_clock_wait_us = (valid_second - bias_on_second) / 1u
print fast_clock_wait_us
.endc
