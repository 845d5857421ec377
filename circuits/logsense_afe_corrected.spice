* logsense_afe_corrected analog top with the temperature-correction stage

.include logsense_pr.spice
.include logsense_bias.spice
.include logsense_tc.spice
.include logsense_buf.spice

* The channel of logsense_afe with logsense_tc between vlog and the buffer, and the same wire loads.
* The stage's three feedback ports are brought out like the other loops' for a stability bench.
.subckt logsense_corrected_blocks vdda vss pd vlog pr_feedback vout buffer_feedback en mode
+ slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0
+ tc_in_copy tc_in_feedback tc_ref_copy tc_ref_feedback vcorr tc_out_feedback
Xphotoreceptor vdda vss pd vlog pr_feedback vmid vref ib_pr en ready mode logsense_pr
Xbias vdda vss en mode ready ib_pr ib_buf vref vmid ib_tc logsense_bias
Xcorrection vdda vss en mode vlog vmid vcorr ib_tc
+ slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0
+ tc_in_copy tc_in_feedback tc_ref_copy tc_ref_feedback tc_out_feedback logsense_tc
Xbuffer vdda vss vcorr buffer_feedback vout ib_buf en logsense_buf

* wire loads
Cwire_pd pd vss 5f
Cwire_vlog vlog vss 10f
Cwire_vmid vmid vss 8f
Cwire_vref vref vss 5f
Cwire_ib_pr ib_pr vss 6f
Cwire_ib_buf ib_buf vss 6f
Cwire_ib_tc ib_tc vss 6f
Cwire_vcorr vcorr vss 10f
Cwire_ready ready vss 5f
Cwire_vout vout vss 10f
Cwire_en en vss 12f
Cwire_mode mode vss 12f
.ends logsense_corrected_blocks

.subckt logsense_afe_corrected vdda vss pd vout en mode
+ slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0
Xblocks vdda vss pd vlog vlog vout vout en mode
+ slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0
+ tc_in tc_in tc_ref tc_ref vcorr vcorr logsense_corrected_blocks
.ends logsense_afe_corrected
