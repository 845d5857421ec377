* logsense sequencer, RTL co-simulated in Icarus

* supply sets the bridge levels and thresholds and must equal the vddd rail. wait_cycles runs from 0 to 65535,
* slope_trim_request from 0 to 63 and level_trim_request from 0 to 31.
* The deck defines the d_cosim model sequencer_rtl, whose .vvp is built for the deck's clock period, because
* the minimum waits are counted in clocks of that period.
.subckt logsense_sequencer clk rst_n start mode_req bias_en mode valid
+ slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0 vddd vss
+ params: wait_cycles=20 slope_trim_request=32 level_trim_request=16 supply={vdd}

* input pin loads
* 2 fF is one kit cell input per pin
Cclk clk vss 2f
Crst_n rst_n vss 2f
Cstart start vss 2f
Cmode_req mode_req vss 2f

* wait_cycles and the trim requests as constant inputs
.func code_bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}
Vwait15 wait15 vss {supply*code_bit(wait_cycles, 15)}
Vwait14 wait14 vss {supply*code_bit(wait_cycles, 14)}
Vwait13 wait13 vss {supply*code_bit(wait_cycles, 13)}
Vwait12 wait12 vss {supply*code_bit(wait_cycles, 12)}
Vwait11 wait11 vss {supply*code_bit(wait_cycles, 11)}
Vwait10 wait10 vss {supply*code_bit(wait_cycles, 10)}
Vwait9 wait9 vss {supply*code_bit(wait_cycles, 9)}
Vwait8 wait8 vss {supply*code_bit(wait_cycles, 8)}
Vwait7 wait7 vss {supply*code_bit(wait_cycles, 7)}
Vwait6 wait6 vss {supply*code_bit(wait_cycles, 6)}
Vwait5 wait5 vss {supply*code_bit(wait_cycles, 5)}
Vwait4 wait4 vss {supply*code_bit(wait_cycles, 4)}
Vwait3 wait3 vss {supply*code_bit(wait_cycles, 3)}
Vwait2 wait2 vss {supply*code_bit(wait_cycles, 2)}
Vwait1 wait1 vss {supply*code_bit(wait_cycles, 1)}
Vwait0 wait0 vss {supply*code_bit(wait_cycles, 0)}
Vslope_request5 slope_request5 vss {supply*code_bit(slope_trim_request, 5)}
Vslope_request4 slope_request4 vss {supply*code_bit(slope_trim_request, 4)}
Vslope_request3 slope_request3 vss {supply*code_bit(slope_trim_request, 3)}
Vslope_request2 slope_request2 vss {supply*code_bit(slope_trim_request, 2)}
Vslope_request1 slope_request1 vss {supply*code_bit(slope_trim_request, 1)}
Vslope_request0 slope_request0 vss {supply*code_bit(slope_trim_request, 0)}
Vlevel_request4 level_request4 vss {supply*code_bit(level_trim_request, 4)}
Vlevel_request3 level_request3 vss {supply*code_bit(level_trim_request, 3)}
Vlevel_request2 level_request2 vss {supply*code_bit(level_trim_request, 2)}
Vlevel_request1 level_request1 vss {supply*code_bit(level_trim_request, 1)}
Vlevel_request0 level_request0 vss {supply*code_bit(level_trim_request, 0)}

* input bridges
* A single threshold is used, because an unknown band would show a slow clock edge to Icarus as 0-x-1,
* which is two rising edges. The 50 ps delay stands for the input wiring.
.model sequencer_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=50p fall_delay=50p
Ainputs [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(mode_req vss)
+ %vd(wait15 vss) %vd(wait14 vss) %vd(wait13 vss) %vd(wait12 vss)
+ %vd(wait11 vss) %vd(wait10 vss) %vd(wait9 vss) %vd(wait8 vss)
+ %vd(wait7 vss) %vd(wait6 vss) %vd(wait5 vss) %vd(wait4 vss)
+ %vd(wait3 vss) %vd(wait2 vss) %vd(wait1 vss) %vd(wait0 vss)
+ %vd(slope_request5 vss) %vd(slope_request4 vss) %vd(slope_request3 vss) %vd(slope_request2 vss)
+ %vd(slope_request1 vss) %vd(slope_request0 vss)
+ %vd(level_request4 vss) %vd(level_request3 vss) %vd(level_request2 vss) %vd(level_request1 vss)
+ %vd(level_request0 vss)]
+ [clk_d rst_n_d start_d mode_req_d
+ wait15_d wait14_d wait13_d wait12_d wait11_d wait10_d wait9_d wait8_d
+ wait7_d wait6_d wait5_d wait4_d wait3_d wait2_d wait1_d wait0_d
+ slope_request5_d slope_request4_d slope_request3_d slope_request2_d slope_request1_d slope_request0_d
+ level_request4_d level_request3_d level_request2_d level_request1_d level_request0_d] sequencer_in

* RTL in Icarus
* The first node of each vector is its most significant bit.
Artl [clk_d rst_n_d start_d mode_req_d
+ wait15_d wait14_d wait13_d wait12_d wait11_d wait10_d wait9_d wait8_d
+ wait7_d wait6_d wait5_d wait4_d wait3_d wait2_d wait1_d wait0_d
+ slope_request5_d slope_request4_d slope_request3_d slope_request2_d slope_request1_d slope_request0_d
+ level_request4_d level_request3_d level_request2_d level_request1_d level_request0_d]
+ [bias_en_d mode_d valid_d
+ slope_trim5_d slope_trim4_d slope_trim3_d slope_trim2_d slope_trim1_d slope_trim0_d
+ level_trim4_d level_trim3_d level_trim2_d level_trim1_d level_trim0_d] sequencer_rtl

* flip-flop outputs
* The bridge levels are referred to ground, so vss must be the deck's ground node.
.model sequencer_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=100p t_fall=100p
Aoutputs [bias_en_d mode_d valid_d
+ slope_trim5_d slope_trim4_d slope_trim3_d slope_trim2_d slope_trim1_d slope_trim0_d
+ level_trim4_d level_trim3_d level_trim2_d level_trim1_d level_trim0_d]
+ [bias_en_q mode_q valid_q
+ slope_trim5_q slope_trim4_q slope_trim3_q slope_trim2_q slope_trim1_q slope_trim0_q
+ level_trim4_q level_trim3_q level_trim2_q level_trim1_q level_trim0_q] sequencer_out

* pin drivers, kit cells simulated as transistors
* drive 2 gives edges near 45 ps into 10 fF at typ
Xbias_en bias_en bias_en_q vddd vss sg13g2_buf_2
Xmode mode mode_q vddd vss sg13g2_buf_2
Xvalid valid valid_q vddd vss sg13g2_buf_2
Xslope_trim5 slope_trim5 slope_trim5_q vddd vss sg13g2_buf_2
Xslope_trim4 slope_trim4 slope_trim4_q vddd vss sg13g2_buf_2
Xslope_trim3 slope_trim3 slope_trim3_q vddd vss sg13g2_buf_2
Xslope_trim2 slope_trim2 slope_trim2_q vddd vss sg13g2_buf_2
Xslope_trim1 slope_trim1 slope_trim1_q vddd vss sg13g2_buf_2
Xslope_trim0 slope_trim0 slope_trim0_q vddd vss sg13g2_buf_2
Xlevel_trim4 level_trim4 level_trim4_q vddd vss sg13g2_buf_2
Xlevel_trim3 level_trim3 level_trim3_q vddd vss sg13g2_buf_2
Xlevel_trim2 level_trim2 level_trim2_q vddd vss sg13g2_buf_2
Xlevel_trim1 level_trim1 level_trim1_q vddd vss sg13g2_buf_2
Xlevel_trim0 level_trim0 level_trim0_q vddd vss sg13g2_buf_2

.ends logsense_sequencer
