logsense whole channel over four decades, one sample at each current

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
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

* one start at the edge at 3.5 us, fast mode
Vstart start_source 0 pwl(0 0 3.2u 0 3.205u {vdd} 3.8u {vdd} 3.805u 0)
Rstart start_source start 1k
Vmode_request mode_request_source 0 {vdd}
Rmode_request mode_request_source mode_req 1k

* The wait is set for the darkest case, whose wake-up to 5 mV at 100 pA takes 173 us at typ and
* 202 us at ss_hot in fast mode (runs/wake_up_pair.txt), so one setting serves every light level.
* Five channels share the sequencer's pins, each at one photocurrent, and each takes its one sample.
Xsequencer clk rst_n start mode_req bias_en mode valid
+ slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0 vddd 0 logsense_sequencer wait_cycles=300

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

Xafe1 vdda 0 pd1 vout1 bias_en mode logsense_afe
Cadc1 vout1 0 2p
Xphotodiode1 pd1 0 photodiode
Iphoto1 pd1 0 100p

Xafe2 vdda 0 pd2 vout2 bias_en mode logsense_afe
Cadc2 vout2 0 2p
Xphotodiode2 pd2 0 photodiode
Iphoto2 pd2 0 1n

Xafe3 vdda 0 pd3 vout3 bias_en mode logsense_afe
Cadc3 vout3 0 2p
Xphotodiode3 pd3 0 photodiode
Iphoto3 pd3 0 10n

Xafe4 vdda 0 pd4 vout4 bias_en mode logsense_afe
Cadc4 vout4 0 2p
Xphotodiode4 pd4 0 photodiode
Iphoto4 pd4 0 100n

Xafe5 vdda 0 pd5 vout5 bias_en mode logsense_afe
Cadc5 vout5 0 2p
Xphotodiode5 pd5 0 photodiode
Iphoto5 pd5 0 1u

.control
set wr_singlescale
set wr_vecnames
save vout1 vout2 vout3 vout4 vout5 valid vddd
tran 20n 310u 0 50n

* sample at the end of the ADC's window, 1.9 us after valid rises
meas tran logic_supply find v(vddd) at=1u
let half_supply = logic_supply / 2
meas tran valid_rise when v(valid)=$&half_supply rise=1
let sample_time = valid_rise + 1.9u
meas tran sample1 find v(vout1) at=$&sample_time
meas tran sample2 find v(vout2) at=$&sample_time
meas tran sample3 find v(vout3) at=$&sample_time
meas tran sample4 find v(vout4) at=$&sample_time
meas tran sample5 find v(vout5) at=$&sample_time
let sample_us = sample_time / 1u
print sample_us

* the samples as a table for the straight-line fit
let scale_index = vector(5)
let current = vector(5)
let output = vector(5)
let current[0] = 100p
let current[1] = 1n
let current[2] = 10n
let current[3] = 100n
let current[4] = 1u
let output[0] = sample1
let output[1] = sample2
let output[2] = sample3
let output[3] = sample4
let output[4] = sample5
setscale scale_index
wrdata channel_sweep.dat current output
.endc
