* logsense_pr replica-referenced feedback photoreceptor

* feedback is the gate of Mfb and the top of CF. The analog top ties it to vlog, and the stability bench opens
* the loop there.
.subckt logsense_pr vdda vss pd vlog feedback vmid vref ib_pr en ready mode

* feedback device and its replica, drawn interdigitated
* W/L 64 keeps Mfb below an inversion coefficient of 0.1 at 1 uA and 85 C. The short 0.18 um length
* raises Vgs at iref, which lowers vref and leaves headroom for the amplifier's tail at 1.08 V with
* fast NMOS and slow PMOS. Sources sit on the inner diffusions to keep leakage and capacitance off pd.
Xfeedback vdda feedback pd vss sg13_lv_nmos w=11.6u l=0.18u ng=4 as=2.204p ad=3.074p ps=13.12u pd=19.52u
Xreplica vdda vmid vref vss sg13_lv_nmos w=11.6u l=0.18u ng=4 as=2.204p ad=3.074p ps=13.12u pd=19.52u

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
* Kept at 4 um2 each. A 20 um2 pair coupled 70 mV into the 10 nA vref node while pd charged at wake-up.
* W/L 16 keeps it in weak inversion for the lowest source-gate drop. Two 4 um fingers each, in common centroid.
Xinverting first pd tail tail sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=3.04p ps=8.76u pd=17.52u
Xnoninverting stage1 vref tail tail sg13_lv_pmos w=8u l=0.5u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* mirror load
* 2 um2 gates keep the mirror pole above 50 MHz in fast mode. Two 1 um fingers each, interdigitated.
Xmirror_diode first first vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.38p ad=0.76p ps=2.76u pd=5.52u
Xmirror_out stage1 first vss vss sg13_lv_nmos w=2u l=1u ng=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* output stage
* Twice the mirror's width at four times its current, since the tail went down to ib_pr. stage1 rests
* 6 mV above the mirror's gate at typ, which the first stage's gain brings to 0.24 mV at the input.
* 1 um fingers like the mirror's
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
