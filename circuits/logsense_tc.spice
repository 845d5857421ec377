* logsense_tc trimmed temperature correction of the log output

* in_copy and ref_copy are the ends of R1, held at in and ref by their loops, and in_feedback and
* ref_feedback are the sensing gates of those loops. out_feedback is the top of R2. The analog top
* ties each feedback port to its node, and the stability bench opens the three loops there.
.subckt logsense_tc vdda vss en mode in ref out ib_tc
+ slope_trim5 slope_trim4 slope_trim3 slope_trim2 slope_trim1 slope_trim0
+ level_trim4 level_trim3 level_trim2 level_trim1 level_trim0
+ in_copy in_feedback ref_copy ref_feedback out_feedback

* enable inverter, minimum size, as it drives only switch gates
Xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xen_p en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias, ib_tc sourced by the bias generator
* Every NMOS current source is made of 0.5 um by 2 um fingers, 25 nA each at typ, because the
* narrow-width shift of the threshold upset ratios between unequal fingers by 30 %. The gates are
* kept small, as ib_tc alone charges them at wake-up.
Xbias ib_tc ib_tc vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* common sink at the middle of R1, 2 I0 = 200 nA in both modes
* I0 must exceed the largest R1 current, 44 nA at ss_cold, where ib_tc is 0.58 of its typ value.
* One device sets the sum of the two loop currents, so no sink mismatch reaches the output.
Xsink middle ib_tc vss vss sg13_lv_nmos w=4u l=2u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input loop, in_copy held at in
* tail 25 nA in low-power mode and 200 nA in fast mode
Xin_tail_low in_tail ib_tc vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xin_tail_fast in_tail_leg ib_tc vss vss sg13_lv_nmos w=3.5u l=2u ng=7 as=1.19p ad=1.19p ps=7.68u pd=7.68u
Xin_tail_switch in_tail mode in_tail_leg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pair, 4 um long like the buffer's for the input window at 1.08 V
* W/L 2.5 raises its Vgs, which keeps the output device out of triode at the top of the range.
Xin_sense in_mirror in_feedback in_sense_source vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xin_input in_drive in in_input_source vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 0.95 Mohm in each source holds the fast tail's unity-gain frequency near that of 50 nA, with four
* times its slew rate for the compensation capacitor's swing at wake-up
Xin_sense_degeneration in_sense_source in_tail vss rhigh w=0.5u l=73.33u b=3
Xin_input_degeneration in_input_source in_tail vss rhigh w=0.5u l=73.33u b=3
* load in weak inversion, so in_mirror stays above the tail at the top of the input range, and
* small, so its mirror pole stays above 1 MHz at 12 nA
Xin_load_diode in_mirror in_mirror vdda vdda sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xin_load_out in_drive in_mirror vdda vdda sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* source of I0 + i into in_copy, two units of the copy
* W/L 2.5 each keeps the source in weak inversion, so in_drive stays above the tail at the top of
* the input range.
Xin_source1 in_copy in_drive vdda vdda sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xin_source2 in_copy in_drive vdda vdda sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Miller compensation across the source
* 0.29 pF and 0.48 Mohm leave the loop 55 degrees or more at typ over -0.2 to 0.15 V of in - ref,
* with the buffer as the load. Without the resistor it kept 46 degrees.
Xin_miller in_drive in_zero cap_cmim w=14u l=14u
Xin_nulling in_zero in_copy vss rhigh w=0.5u l=73.33u b=1

* reference loop, ref_copy held at ref, as the input loop
Xref_tail_low ref_tail ib_tc vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xref_tail_fast ref_tail_leg ib_tc vss vss sg13_lv_nmos w=3.5u l=2u ng=7 as=1.19p ad=1.19p ps=7.68u pd=7.68u
Xref_tail_switch ref_tail mode ref_tail_leg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xref_sense ref_mirror ref_feedback ref_sense_source vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xref_input ref_drive ref ref_input_source vss sg13_lv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xref_sense_degeneration ref_sense_source ref_tail vss rhigh w=0.5u l=73.33u b=3
Xref_input_degeneration ref_input_source ref_tail vss rhigh w=0.5u l=73.33u b=3
Xref_load_diode ref_mirror ref_mirror vdda vdda sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xref_load_out ref_drive ref_mirror vdda vdda sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xref_source1 ref_copy ref_drive vdda vdda sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xref_source2 ref_copy ref_drive vdda vdda sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xref_miller ref_drive ref_zero cap_cmim w=14u l=14u
Xref_nulling ref_zero ref_copy vss rhigh w=0.5u l=73.33u b=1

* R1 in rppd, 3 Mohm in two halves around the common sink
* The halves carry I0 + i and I0 - i, whose difference is 2 (in - ref) / R1.
Xr1_in1 in_copy r1_in_1 vss rppd w=0.5u l=73u b=9
Xr1_in2 r1_in_1 r1_in_2 vss rppd w=0.5u l=73u b=9
Xr1_in3 r1_in_2 r1_in_3 vss rppd w=0.5u l=73u b=9
Xr1_in4 r1_in_3 middle vss rppd w=0.5u l=73u b=9
Xr1_ref1 ref_copy r1_ref_1 vss rppd w=0.5u l=73u b=9
Xr1_ref2 r1_ref_1 r1_ref_2 vss rppd w=0.5u l=73u b=9
Xr1_ref3 r1_ref_2 r1_ref_3 vss rppd w=0.5u l=73u b=9
Xr1_ref4 r1_ref_3 middle vss rppd w=0.5u l=73u b=9

* output copies at half of each source, k = 0.5, one unit of the sources' 10 um by 4 um
* The difference k (Iin - Iref) = (in - ref) / R1 is drawn from the summing node.
Xin_copy copy_top in_drive vdda vdda sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xref_copy summing ref_drive vdda vdda sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* NMOS cascode mirror
* 20 um long for matching. 80 um put a pole near 30 kHz in half of the signal. The 4 um cascodes
* only hold the two drains together: without them the output device sat 0.48 V higher than the
* diode and carried 9 % more, 16 mV at out.
Xcopy_cascode_diode copy_top copy_top copy_mirror vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcopy_diode copy_mirror copy_mirror vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcopy_cascode summing copy_top copy_drain vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcopy_out copy_drain copy_mirror vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output amplifier, summing node held at vr, R2 from out
* Two stages, because a single NMOS-input stage cannot pull out below its own tail, about 0.55 V.
* first stage, tail 25 nA in low-power mode and 200 nA in fast mode, 0.48 Mohm in each source
* The pair is 1 um long, as the summing node carries its gate and a 4 um pair took the loop's phase.
Xout_tail_low out_tail ib_tc vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xout_tail_fast out_tail_leg ib_tc vss vss sg13_lv_nmos w=3.5u l=2u ng=7 as=1.19p ad=1.19p ps=7.68u pd=7.68u
Xout_tail_switch out_tail mode out_tail_leg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xout_sense out_mirror summing out_sense_source vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xout_reference out_first vr out_reference_source vss sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xout_sense_degeneration out_sense_source out_tail vss rhigh w=0.5u l=73.33u b=1
Xout_reference_degeneration out_reference_source out_tail vss rhigh w=0.5u l=73.33u b=1
* small load for a mirror pole far above the loop's crossover, as the input common mode leaves room
Xout_load_diode out_mirror out_mirror vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xout_load_out out_first out_mirror vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* second stage, 100 nA sink in low-power mode and 150 nA in fast mode, above the largest R2 current
* at every corner
* driver wide for weak inversion at 100 to 150 nA, so out_first sits high above the first stage's tail
Xout_driver out out_first vdda vdda sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xout_sink out ib_tc vss vss sg13_lv_nmos w=2u l=2u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xout_sink_fast out_sink_leg ib_tc vss vss sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xout_sink_switch out mode out_sink_leg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.49 pF. At 0.15 pF an earlier cut kept only 4 degrees at the low end of the input range.
Xout_miller out out_first cap_cmim w=18u l=18u

* R2 in rhigh, 0.80 of the typ value plus the slope trim
* The gain R2 / R1 falls with temperature as the slope rises. Nine 73.33 um bars and an 84 um one
* make 0.80 of the typ value, and the binary trim segments add 0.0087 of it a step.
Xr2_01 out_feedback r2_01 vss rhigh w=0.5u l=73.33u b=4
Xr2_02 r2_01 r2_02 vss rhigh w=0.5u l=73.33u b=3
Xr2_03 r2_02 r2_03 vss rhigh w=0.5u l=84u b=0
Xr2_32 r2_03 r2_32 vss rhigh w=0.5u l=62.7u b=3
Xr2_16 r2_32 r2_16 vss rhigh w=0.5u l=62.7u b=1
Xr2_8 r2_16 r2_8 vss rhigh w=0.5u l=62.7u b=0
Xr2_4 r2_8 r2_4 vss rhigh w=0.5u l=31.4u b=0
Xr2_2 r2_4 r2_2 vss rhigh w=0.5u l=15.7u b=0
Xr2_1 r2_2 summing vss rhigh w=0.5u l=7.84u b=0
* Each PMOS shorts its segment while its bit is low. The segments sit at the summing node, whose
* voltage vr keeps the switches on. They are 3 um wide, as 10 um ones loaded the summing node and
* cost the output loop phase.
Xslope5 r2_03 slope_trim5 r2_32 vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xslope4 r2_32 slope_trim4 r2_16 vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xslope3 r2_16 slope_trim3 r2_8 vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xslope2 r2_8 slope_trim2 r2_4 vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xslope1 r2_4 slope_trim1 r2_2 vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xslope0 r2_2 slope_trim0 summing vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* zero across R2 for the summing node's capacitance
* 0.18 pF. 0.12 pF left the output loop 32 degrees at the low end, and more slows the stage.
Xr2_bypass out_feedback summing cap_cmim w=11u l=11u

* vr divider, 0.58 vdda at mid-code, rising with temperature, 100 nA at 1.2 V
* A fifth of the lower arm is rppd and the rest rhigh, so vr rises by about 0.16 mV/K at 1.2 V,
* as the output falls when iref rises. Both arms scale with vdda, so the level stays ratiometric.
* enable switch, a few kohm against 12 Mohm
Xdivider_enable divider_top en_b vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xupper1 divider_top upper_1 vss rhigh w=0.5u l=73.33u b=6
Xupper2 upper_1 upper_2 vss rhigh w=0.5u l=73.33u b=6
Xupper3 upper_2 vr vss rhigh w=0.5u l=73.33u b=6
Xlower1 vr lower_1 vss rhigh w=0.5u l=73.33u b=6
Xlower2 lower_1 lower_2 vss rhigh w=0.5u l=73.33u b=6
Xlower3 lower_2 lower_3 vss rhigh w=0.5u l=73.33u b=5
Xlower_ppd1 lower_3 lower_ppd_1 vss rppd w=0.5u l=73u b=9
Xlower_ppd2 lower_ppd_1 lower_ppd_2 vss rppd w=0.5u l=73u b=9
Xlower_ppd3 lower_ppd_2 lower_ppd_3 vss rppd w=0.5u l=73u b=9
Xlower_ppd4 lower_ppd_3 level_16 vss rppd w=0.5u l=73u b=9
* level trim, binary rhigh segments at the bottom, 1.65 mV a step at 1.2 V
Xlevel_r4 level_16 level_8 vss rhigh w=0.5u l=38.75u b=4
Xlevel_r3 level_8 level_4 vss rhigh w=0.5u l=32.3u b=2
Xlevel_r2 level_4 level_2 vss rhigh w=0.5u l=24.2u b=1
Xlevel_r1 level_2 level_1 vss rhigh w=0.5u l=24.2u b=0
Xlevel_r0 level_1 vss vss rhigh w=0.5u l=12.1u b=0
* Each NMOS shorts its segment while its bit is low, through an inverter of the bit. They sit near
* vss, where a full gate drive leaves them far below the 39 kohm step.
Xlevel4 level_16 level_b4 level_8 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlevel3 level_8 level_b3 level_4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlevel2 level_4 level_b2 level_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlevel1 level_2 level_b1 level_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlevel0 level_1 level_b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* level bit inverters, minimum size
Xlevel_n4 level_b4 level_trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlevel_p4 level_b4 level_trim4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlevel_n3 level_b3 level_trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlevel_p3 level_b3 level_trim3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlevel_n2 level_b2 level_trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlevel_p2 level_b2 level_trim2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlevel_n1 level_b1 level_trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlevel_p1 level_b1 level_trim1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlevel_n0 level_b0 level_trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlevel_p0 level_b0 level_trim0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* holds while disabled
* The sources are held off and out at vss, so the buffer starts from below as vlog does.
Xin_drive_off in_drive en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xref_drive_off ref_drive en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xout_first_off out_first en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhold_out out en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends logsense_tc
