* logsense_pr replica-referenced feedback photoreceptor

* feedback is the gate of Mfb and the top of CF. The analog top ties it to vlog, and the stability bench opens
* the loop there.
.subckt logsense_pr vdda vss pd vlog feedback vmid vref ib_pr en ready mode

* feedback device and its replica, drawn interdigitated
* W/L 258 keeps Mfb far below an inversion coefficient of 0.1 at 1 uA and 85 C. The short 0.18 um length
* raises Vgs at iref, which lowers vref and leaves headroom for the amplifier's tail at 1.08 V with
* fast NMOS and slow PMOS. Sources sit on the inner diffusions to keep leakage and capacitance off pd.
* 8.4 um2 each for about 2 mV of offset at vlog. Widening at the same length raises vref by only
* n UT ln 4. Sixteen 2.9 um fingers each, in two-finger units.
Xfeedback vdda feedback pd vss sg13_lv_nmos w=46.4u l=0.18u ng=16 as=8.816p ad=12.296p ps=52.48u pd=78.08u
Xreplica vdda vmid vref vss sg13_lv_nmos w=46.4u l=0.18u ng=16 as=8.816p ad=12.296p ps=52.48u pd=78.08u

* feedback capacitor
* 0.25 pF sets the 10 nA signal pole near 200 kHz and bounds the feedback-factor pole-zero ratio near 4.5
Xcf feedback pd cap_cmim w=13u l=13u

* amplifier bias, ib_pr sunk by the bias generator
* Bias, tail and load share one row of 4 um fingers in common centroid, so each has two or four.
* wide for a saturation voltage near 0.1 V, the tail's limit at 1.08 V
Xbias ib_pr ib_pr vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* tail equal to ib_pr, 1 uA in fast mode, which keeps the pair's source-gate drop low enough
Xtail tail ib_pr vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* end dummies of the mirror row, off, with their inner diffusions shared with Xbias
Xmirror_dummy_1 ib_pr vdda vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmirror_dummy_2 ib_pr vdda vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, pd on the inverting side, in its own well tied to the tail
* 8 um2 each, about 1.3 mV at vlog. A 20 um2 pair coupled 70 mV into the 10 nA vref node while pd
* charged at wake-up, so the pair grows no further than the offset needs.
* W/L 32 keeps it in weak inversion for the lowest source-gate drop. Four 4 um fingers each, in common centroid.
Xinverting first pd tail tail sg13_lv_pmos w=16u l=0.5u ng=4 as=3.04p ad=4.56p ps=17.52u pd=26.28u
Xnoninverting stage1 vref tail tail sg13_lv_pmos w=16u l=0.5u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u

* mirror load
* Long and narrow, so that the fast mode's 0.5 uA a side puts it in strong inversion, where its gm and
* with it the load's share of the offset fall to about 1.1 mV at vlog. The lower gm also lowers the
* mirror pole, to about 9 MHz fast and 2 MHz low power at typ as drawn, which costs the loop 1 to 8
* degrees of phase margin.
* Two 0.3 um fingers each, interdigitated
Xmirror_diode first first vss vss sg13_lv_nmos w=0.6u l=6u ng=2 as=0.114p ad=0.228p ps=1.36u pd=2.72u
Xmirror_out stage1 first vss vss sg13_lv_nmos w=0.6u l=6u ng=2 as=0.114p ad=0.114p ps=1.36u pd=1.36u

* output stage
* Sized for its own gm and second pole, not to match the mirror. stage1 rests about 110 mV below the
* mirror's gate at typ in fast mode, which the load's length and the first stage's gain make
* negligible at the input.
Xdriver vlog stage1 vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* current load, also the pull-up that charges pd at wake-up
Xload vlog ib_pr vdda vdda sg13_lv_pmos w=16u l=2u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u

* Miller compensation with mode-switched nulling resistor
* 0.94 pF puts the unity-gain frequency near 2.5 MHz in fast mode and 0.25 MHz in low-power mode
Xmiller vlog zero cap_cmim w=25u l=25u
* 544 kohm alone in low-power mode puts the left-half-plane zero near the loop crossover
* drawn as ten 20 um segments in series
Xnulling_1 zero nulling_1 vss rhigh w=0.5u l=20u
Xnulling_2 nulling_1 nulling_2 vss rhigh w=0.5u l=20u
Xnulling_3 nulling_2 nulling_3 vss rhigh w=0.5u l=20u
Xnulling_4 nulling_3 nulling_4 vss rhigh w=0.5u l=20u
Xnulling_5 nulling_4 nulling_5 vss rhigh w=0.5u l=20u
Xnulling_6 nulling_5 nulling_6 vss rhigh w=0.5u l=20u
Xnulling_7 nulling_6 nulling_7 vss rhigh w=0.5u l=20u
Xnulling_8 nulling_7 nulling_8 vss rhigh w=0.5u l=20u
Xnulling_9 nulling_8 nulling_9 vss rhigh w=0.5u l=20u
Xnulling_10 nulling_9 stage1 vss rhigh w=0.5u l=20u
* 163 kohm added in parallel in fast mode, 125 kohm in all, for the tenfold higher stage currents
* drawn as three 20 um segments in series
Xnulling_fast_1 zero nulling_fast_1 vss rhigh w=0.5u l=20u
Xnulling_fast_2 nulling_fast_1 nulling_fast_2 vss rhigh w=0.5u l=20u
Xnulling_fast_3 nulling_fast_2 fast vss rhigh w=0.5u l=20u
Xmode_switch fast mode stage1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short switch, far below 163 kohm when on

* enable and ready inverters, minimum size, as they drive only switch gates
Xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xen_p en_b en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xready_n ready_b ready vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xready_p ready_b ready vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* holds while disabled
* vlog stays at vss until ready, so pd always charges towards vref from below. The switch sinks the 2 uA
* output-stage current with a few millivolts.
Xhold_vlog vlog ready_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Thick oxide for the vref hold. No thin-oxide switch came below 60 pA at ff_hot. Longer ones have
* the lower threshold and leak more, and four minimum devices in series still leak 63 to 71 pA.
Xhold_vref vref en_b vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 0.4 pA at ff_hot
Xbias_off ib_pr en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, carries no current
.ends logsense_pr
