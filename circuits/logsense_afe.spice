* logsense_afe analog top

.include logsense_pr.spice
.include logsense_bias.spice
.include logsense_buf.spice

* Blocks, their connections and wire loads, with each loop's feedback port brought out. The analog
* top closes both loops, and the stability bench opens them here, so both judge the same channel.
* Wire loads are estimates for a 120 um by 80 um floorplan with the blocks abutted.
.subckt logsense_blocks vdda vss pd vlog pr_feedback vout buffer_feedback en mode
Xphotoreceptor vdda vss pd vlog pr_feedback vmid vref ib_pr en ready mode logsense_pr
Xbias vdda vss en mode ready ib_pr ib_buf vref vmid ib_tc logsense_bias
Xbuffer vdda vss vlog buffer_feedback vout ib_buf en logsense_buf

* wire loads
Cwire_pd pd vss 5f
Cwire_vlog vlog vss 10f
Cwire_vmid vmid vss 8f
Cwire_vref vref vss 5f
Cwire_ib_pr ib_pr vss 6f
Cwire_ib_buf ib_buf vss 6f
Cwire_ib_tc ib_tc vss 6f
Cwire_ready ready vss 5f
Cwire_vout vout vss 10f
Cwire_en en vss 12f
Cwire_mode mode vss 12f
.ends logsense_blocks

.subckt logsense_afe vdda vss pd vout en mode
Xblocks vdda vss pd vlog vlog vout vout en mode logsense_blocks
.ends logsense_afe
