* Bias generator of the logsense front end

.subckt logsense_bias vdda vss en mode ready ib_pr ib_buf iref vmid ib_tc

* enable and mode inverters, minimum size, as they drive only switch gates
Xenable_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xenable_p en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmode_n mode_b mode vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmode_p mode_b mode vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* beta-multiplier core, 24 units in one common-centroid array
* m2 is 16 units for K = 8, in deep weak inversion. m1 is four strings of two units in series, the
* same W/L 2 and current density as two single units with four times their area. Its threshold
* mismatch reaches iref twice, through the core current (divided by ln K) and through the copy, and
* at 8 um2 it gave 1.84 mV at vout; at 32 um2 it gives 0.87 mV.
Xm1_1_drain gate_n gate_n m1_1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm1_1_source m1_1 gate_n vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm1_2_drain gate_n gate_n m1_2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm1_2_source m1_2 gate_n vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm1_3_drain gate_n gate_n m1_3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm1_3_source m1_3 gate_n vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm1_4_drain gate_n gate_n m1_4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm1_4_source m1_4 gate_n vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_01 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_02 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_03 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_04 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_05 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_06 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_07 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_08 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_09 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_10 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_11 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_12 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_13 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_14 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_15 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_16 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Three bars of the divider's unit in series, 0.71 Mohm for 100 nA at typ. Sharing the divider's bar
* puts the core resistor in the same matched array.
Xrcore1 core_source core_res_1 vss rhigh w=0.5u l=73.33u b=0
Xrcore2 core_res_1 core_res_2 vss rhigh w=0.5u l=73.33u b=0
Xrcore3 core_res_2 vss vss rhigh w=0.5u l=73.33u b=0
* m3 and m4, four strings of two units each
* Their ratio error enters iref with the same weight as m1's, 1.72 mV at vout with two units a side.
* Strings of the copies' unit keep the ratio to ib_buf, ib_tc and the comparator's copy, and add
* less gate capacitance than one large device of the same area.
Xm3_1_drain gate_p gate_p m3_1 vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3_1_source m3_1 gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3_2_drain gate_p gate_p m3_2 vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3_2_source m3_2 gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3_3_drain gate_p gate_p m3_3 vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3_3_source m3_3 gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3_4_drain gate_p gate_p m3_4 vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm3_4_source m3_4 gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm4_1_drain gate_n gate_p m4_1 vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm4_1_source m4_1 gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm4_2_drain gate_n gate_p m4_2 vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm4_2_source m4_2 gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm4_3_drain gate_n gate_p m4_3 vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm4_3_source m4_3 gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm4_4_drain gate_n gate_p m4_4 vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm4_4_source m4_4 gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcore_enable gate_p en core_drain vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short device, cuts m2 leakage while disabled

* rails while disabled
* Small 0.5 um clamps, off in operation, so they add little load to the core gates.
Xgate_n_off gate_n en_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xgate_p_off gate_p en vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* Current is injected into gate_n. m3 then still carries only what m2 draws at that gate_n, so the
* comparator trips at the same gate_n with or without injection, and above it the core rises on its own.
Xstart_enable start_supply en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch, far wider than Xstart
Xstart gate_n ready start_supply vdda sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long and narrow, about 0.6 uA of injection

* ready comparator
* The copy of m3 sees the K branch and sense sees the diode branch. Their ratio falls from more than 8
* at small currents to 1 once settled, so a fixed ratio between the two devices trips at a fixed point
* of the core's own characteristic. Sense is sized to put that point near half of the final current.
Xcopy compare gate_p vdda vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a quarter of m3
Xsense compare gate_n vss vss sg13_lv_nmos w=1.65u l=2u as=0.561p ad=0.561p ps=3.98u pd=3.98u ; trips at 0.51 to 0.71 of the final current
Xhold compare gate_n hold_source vss sg13_lv_nmos w=1.65u l=2u as=0.561p ad=0.561p ps=3.98u pd=3.98u ; doubles sense once ready, for hysteresis
Xhold_switch hold_source ready vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum switch under Xhold
Xcompare_on compare en vdda vdda sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds not ready while disabled
Xdetect detect compare vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; threshold tracks gate_n
Xdetect_load detect gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of m3, no current once ready
* ready buffer, minimum logic
Xready_b_n ready_b detect vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xready_b_p ready_b detect vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xready_n ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xready_p ready ready_b vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ib_pr sink
* The legs are narrower than m1 because their drains sit near 0.8 V, where drain-induced barrier
* lowering gives these long devices about 1.6 times the current of m1 at 0.17 V. The lower unit of
* each m1 string works at a few millivolts of drain voltage, so a string needs slightly more gate
* voltage than a single unit, and the legs went from 2.4 um to 2.3 um to hold ib_pr.
Xpr_enable ib_pr en pr_common vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short device, cuts leg leakage while disabled
Xpr_low pr_common gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u ; 100 nA
* ten fast legs, as the pin sits lower at 1 uA
Xpr_fast01 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast02 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast03 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast04 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast05 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast06 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast07 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast08 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast09 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_fast10 pr_fast_drain gate_n vss vss sg13_lv_nmos w=2.3u l=2u as=0.782p ad=0.782p ps=5.28u pd=5.28u
Xpr_switch pr_common mode pr_fast_drain vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short switch in the legs' drain

* ib_buf source
Xbuf_low ib_buf gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of m3, 50 nA
* nine fast legs add 0.45 uA in fast mode
Xbuf_fast1 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_fast2 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_fast3 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_fast4 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_fast5 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_fast6 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_fast7 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_fast8 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_fast9 buf_fast_drain gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_switch ib_buf mode_b buf_fast_drain vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short switch in the legs' drain

* ib_tc source
* One mode-independent unit. The temperature-correction stage scales its own copy with the mode.
Xtc ib_tc gate_p vdda vdda sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of m3, 50 nA

* iref sink
* Two strings of ten units in series, W/L 0.2 against m1's 2, carry a tenth of m1's current and
* shield the lower units from the pin voltage, so iref moves by only a few percent over the 0.4 to
* 0.8 V that vref spans. 80 um2 give about 0.5 mV at vout against about 1 mV for the five units. The
* units are 1.95 um wide, not 2 um, to take back the higher gate voltage of the m1 strings.
Xiref_1_01 iref gate_n iref_1_01 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_02 iref_1_01 gate_n iref_1_02 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_03 iref_1_02 gate_n iref_1_03 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_04 iref_1_03 gate_n iref_1_04 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_05 iref_1_04 gate_n iref_1_05 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_06 iref_1_05 gate_n iref_1_06 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_07 iref_1_06 gate_n iref_1_07 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_08 iref_1_07 gate_n iref_1_08 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_09 iref_1_08 gate_n iref_1_09 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_1_10 iref_1_09 gate_n vss vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_01 iref gate_n iref_2_01 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_02 iref_2_01 gate_n iref_2_02 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_03 iref_2_02 gate_n iref_2_03 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_04 iref_2_03 gate_n iref_2_04 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_05 iref_2_04 gate_n iref_2_05 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_06 iref_2_05 gate_n iref_2_06 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_07 iref_2_06 gate_n iref_2_07 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_08 iref_2_07 gate_n iref_2_08 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_09 iref_2_08 gate_n iref_2_09 vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u
Xiref_2_10 iref_2_09 gate_n vss vss sg13_lv_nmos w=1.95u l=2u as=0.663p ad=0.663p ps=4.58u pd=4.58u

* vmid divider
* 50 equal segments of 238 kohm, 29 below vmid and 21 above, draw 100 nA at 1.2 V. A segment is a
* third of the core resistor, so core and divider match as one array of equal bars.
Xdivider_enable divider_top en_b vdda vdda sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.7 mV drop at 100 nA
Xlower01 vss lower_01 vss rhigh w=0.5u l=73.33u b=0
Xlower02 lower_01 lower_02 vss rhigh w=0.5u l=73.33u b=0
Xlower03 lower_02 lower_03 vss rhigh w=0.5u l=73.33u b=0
Xlower04 lower_03 lower_04 vss rhigh w=0.5u l=73.33u b=0
Xlower05 lower_04 lower_05 vss rhigh w=0.5u l=73.33u b=0
Xlower06 lower_05 lower_06 vss rhigh w=0.5u l=73.33u b=0
Xlower07 lower_06 lower_07 vss rhigh w=0.5u l=73.33u b=0
Xlower08 lower_07 lower_08 vss rhigh w=0.5u l=73.33u b=0
Xlower09 lower_08 lower_09 vss rhigh w=0.5u l=73.33u b=0
Xlower10 lower_09 lower_10 vss rhigh w=0.5u l=73.33u b=0
Xlower11 lower_10 lower_11 vss rhigh w=0.5u l=73.33u b=0
Xlower12 lower_11 lower_12 vss rhigh w=0.5u l=73.33u b=0
Xlower13 lower_12 lower_13 vss rhigh w=0.5u l=73.33u b=0
Xlower14 lower_13 lower_14 vss rhigh w=0.5u l=73.33u b=0
Xlower15 lower_14 lower_15 vss rhigh w=0.5u l=73.33u b=0
Xlower16 lower_15 lower_16 vss rhigh w=0.5u l=73.33u b=0
Xlower17 lower_16 lower_17 vss rhigh w=0.5u l=73.33u b=0
Xlower18 lower_17 lower_18 vss rhigh w=0.5u l=73.33u b=0
Xlower19 lower_18 lower_19 vss rhigh w=0.5u l=73.33u b=0
Xlower20 lower_19 lower_20 vss rhigh w=0.5u l=73.33u b=0
Xlower21 lower_20 lower_21 vss rhigh w=0.5u l=73.33u b=0
Xlower22 lower_21 lower_22 vss rhigh w=0.5u l=73.33u b=0
Xlower23 lower_22 lower_23 vss rhigh w=0.5u l=73.33u b=0
Xlower24 lower_23 lower_24 vss rhigh w=0.5u l=73.33u b=0
Xlower25 lower_24 lower_25 vss rhigh w=0.5u l=73.33u b=0
Xlower26 lower_25 lower_26 vss rhigh w=0.5u l=73.33u b=0
Xlower27 lower_26 lower_27 vss rhigh w=0.5u l=73.33u b=0
Xlower28 lower_27 lower_28 vss rhigh w=0.5u l=73.33u b=0
Xlower29 lower_28 vmid vss rhigh w=0.5u l=73.33u b=0
Xupper01 vmid upper_01 vss rhigh w=0.5u l=73.33u b=0
Xupper02 upper_01 upper_02 vss rhigh w=0.5u l=73.33u b=0
Xupper03 upper_02 upper_03 vss rhigh w=0.5u l=73.33u b=0
Xupper04 upper_03 upper_04 vss rhigh w=0.5u l=73.33u b=0
Xupper05 upper_04 upper_05 vss rhigh w=0.5u l=73.33u b=0
Xupper06 upper_05 upper_06 vss rhigh w=0.5u l=73.33u b=0
Xupper07 upper_06 upper_07 vss rhigh w=0.5u l=73.33u b=0
Xupper08 upper_07 upper_08 vss rhigh w=0.5u l=73.33u b=0
Xupper09 upper_08 upper_09 vss rhigh w=0.5u l=73.33u b=0
Xupper10 upper_09 upper_10 vss rhigh w=0.5u l=73.33u b=0
Xupper11 upper_10 upper_11 vss rhigh w=0.5u l=73.33u b=0
Xupper12 upper_11 upper_12 vss rhigh w=0.5u l=73.33u b=0
Xupper13 upper_12 upper_13 vss rhigh w=0.5u l=73.33u b=0
Xupper14 upper_13 upper_14 vss rhigh w=0.5u l=73.33u b=0
Xupper15 upper_14 upper_15 vss rhigh w=0.5u l=73.33u b=0
Xupper16 upper_15 upper_16 vss rhigh w=0.5u l=73.33u b=0
Xupper17 upper_16 upper_17 vss rhigh w=0.5u l=73.33u b=0
Xupper18 upper_17 upper_18 vss rhigh w=0.5u l=73.33u b=0
Xupper19 upper_18 upper_19 vss rhigh w=0.5u l=73.33u b=0
Xupper20 upper_19 upper_20 vss rhigh w=0.5u l=73.33u b=0
Xupper21 upper_20 divider_top vss rhigh w=0.5u l=73.33u b=0

.ends logsense_bias
