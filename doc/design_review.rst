Design review
=============

The plan was reviewed before any circuit was drawn, a second review of the plan and the
specification followed, and the landed first cut was reviewed as netlists and benches (rows F1 to
F8). The signed-off design was then reviewed (rows D1 to D8, N1, H1 and H2), and so was the plan of
the temperature correction (rows T1 to T5). The review of the correction stage's first cut and of
the revised plan gave rows C1 to C8 and P1 to P5, of which C1, P1, P2 and P5 concern the offset of
the photoreceptor and the bias generator and are answered here. Each row below is a case that held, its severity, the fix or the reason for none, and the run
that covers it with its figure at typ. Rows R1 to S5 give figures from the schematic, simulated by
the named bench under ``signoff sim signoff/logsense.toml BENCH --corner typ`` unless the row says
otherwise. Rows F1 to F8 give figures from ``signoff run signoff/logsense.toml`` or the named
target, with logsense_pr and logsense_bias simulated from their extracted layouts and the buffer
from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure at typ
   * - R1
     - With en low, iref is zero and the unloaded replica lifts vref above its final value, so pd
       charges onto a high vref and drains back at 10 mV/us.
     - Blocked wake_up and channel
     - vmid, vref and vlog are held at vss while en is low. vlog is released by ready, so pd charges
       from below. The input pair was cut to 4 um2 per device after its gate charge kicked vref.
     - wake_up: vref_at_enable_mv -0.52, pd_overshoot_mv 0.24, settle_us 4.64
   * - R2
     - The feedback factor's pole and zero, about 4.5 apart, cost up to 40 degrees where they meet
       the loop crossover.
     - Blocked photoreceptor_stability
     - The nulling resistor places a left-half-plane zero near the crossover, 544 kohm in low-power
       mode and 125 kohm in fast mode.
     - stability: photoreceptor_margin_deg 65.2 at 10 nA in low-power mode, 76.7 in fast mode
   * - R3
     - The buffer's input window and the amplifier pair's range of vref do not close at 1.08 V.
     - Blocked log_deviation at 1.08 V
     - Long buffer pair, a low-drop PMOS mirror, vmid at 0.58 vdda, and a short Mfb and Mref that
       lower vref. Project rows hold every Vds - Vdsat at 50 mV or more.
     - transfer: smallest margins 163 mV (buffer tail), 186 mV (buffer pair), 212 mV (amplifier tail)
   * - R4
     - A diode-stack vmid settles twenty times slower at ss_cold.
     - Blocked wake_up
     - vmid comes from 50 matched rhigh segments at 90 nA. The chain's own capacitance still sets a
       settling time of a few microseconds, above the plan's 1 us line but well inside the wake-up
       limit. A faster divider needs more current and is left open.
     - wake_up: vmid_settle_us 2.86
   * - R5
     - A pending start with the other mode would change the bias legs under a running channel.
     - Broke the sequencer's mode rule
     - A pending start with the other mode drops bias_en for two clocks, and the mode changes in
       the clock between. A wait below the mode's minimum counts as the minimum.
     - logic (``make logic``): failures = 0, with mode checked on every clock
   * - R6
     - The slope factor was taken from a short device, not from Mfb.
     - Cost log_slope margin
     - transfer prints n from Mfb's own gate between 1 nA and 100 nA.
     - transfer: slope_factor 1.286, slope 74.7 mV/decade (1.322 and 70.1 mV/decade at ff_cold, the lowest slope 64.7 mV/decade at ss_cold)
   * - R7
     - A model with its level from vmid and its slope from four decades reads about 2 mV low at 1 nA.
     - Costs model_agreement margin
     - The model takes its level at iref from the photoreceptor's own transfer run and its slope
       from the decades around 1 nA, and the model bench prints each error term.
     - model, extracted: error at 1 nA 0.14 mV at typ, worst 0.49 mV at ff_hot
   * - R8
     - A sourced ib_pr needs a turnaround branch that the current budget does not hold.
     - Cosmetic, costs current
     - The bias generator sinks ib_pr.
     - supply: 8.28 uA fast, 1.27 uA low power
   * - S1
     - The windows were checked only at ss_cold and ss_hot. With fast NMOS and slow PMOS at 1.08 V
       and 85 C, the first cut kept only 1.5 mV on the amplifier's tail and 47 mV on the buffer pair.
     - Blocks log_deviation at a skewed corner
     - Mfb and Mref at 0.18 um, the amplifier tail at ib_pr, a narrower buffer pair and a three-finger
       mirror. ``make skewed-transfer`` runs transfer at sf and fs, 0 and 85 C, 1.08 V, against the
       same rows.
     - skewed-transfer: smallest margin 62.5 mV (buffer tail, ss_hot), 65.4 mV (amplifier tail, fs_hot)
   * - S2
     - The output level follows vdda, because vmid is 0.58 vdda, so a supply change reads as a change
       of light to an ADC with a fixed reference.
     - Misleads the user
     - The port description states that vout is relative to vdda and that the ADC must use vdda as
       its reference, and the datasheet repeats it. transfer prints the output at iref divided by
       vdda.
     - transfer, extracted, the output at iref over vdda in fast mode: level_ratio 0.584 at typ,
       0.582 to 0.587 over the five corners
   * - S3
     - Slope, deviation and both bandwidth rows are specified on extracted transistors, but every row
       is judged on the schematic in the configuration of kind models.
     - Hides a faulty layout
     - logsense_pr and logsense_bias are drawn, and every bench of signoff/logsense.toml simulates
       their extractions. signoff/logsense_pr.toml holds bandwidth_fast and signoff/logsense_bias.toml
       holds bias_start_up on the extracted cell, each with DRC and LVS.
     - ``signoff run signoff/logsense_pr.toml``: bandwidth 210.0 kHz at typ, 170.1 kHz at ss_hot.
       ``signoff run signoff/logsense_bias.toml``: start-up 1.41 us at typ, 1.93 us at ss_cold
   * - S4
     - bias_en fell on the clock edge at which a synchronous ADC first sees valid, so the ADC would
       sample a collapsing output.
     - Blocks the channel in use
     - bias_en and mode hold for two clocks after valid falls. The ADC registers valid one edge after
       it rises and samples in the clock after that. The channel benches sample at the end of that
       window.
     - channel: sample_error_mv 0, bias off 1.10 us after the sample
   * - S5
     - The nulling resistor must switch with the mode, but the photoreceptor had no mode input.
     - Blocks photoreceptor_stability
     - logsense_pr has a mode input, driven by the same kit buffer as the bias generator's.
     - stability, both modes, as R2
   * - F1
     - The offset row ran its 30 samples at typ only, while the specification binds the worst corner.
     - Hid a possible miss
     - The locked row runs its samples at every corner. The bias generator's matched groups became
       separate unit instances, since copies made with m= share one mismatch draw.
     - offset: sigma 4.60 mV at typ, worst 4.75 mV at ss_cold
   * - F2
     - The stability bench rebuilt the channel with its own wire loads and had lost the loads on en
       and mode, and one operating point at ss_cold converged only by the transient fallback.
     - Judged a loop that does not ship
     - logsense_blocks in circuits/logsense_afe.spice holds the block connections and wire loads,
       with both feedback ports brought out. logsense_afe closes the loops and the stability bench
       opens them. Each mode starts from its own operating point.
     - stability: no fallback note at any corner, margins 65.3 and 85.4 degrees at typ, worst 64.3
       and 84.7 degrees at ff_cold
   * - F3
     - Output noise at 10 nA is set by the reference path, not the amplifier, which the plan's
       budget of 0.1 mV for vref and vmid missed.
     - Wrong budget
     - The noise bench writes each device's share and prints the shares by block. The budget in the
       design notes follows those shares. The layouts keep vref and vmid short, and no logic track
       runs beside them except en_b at the vref hold switch, whose own gate it drives.
     - noise: 0.92 mV rms at typ with 65.7 % of the power from the bias generator, 0.98 mV rms at
       ff_hot
   * - F4
     - iref moves 3.7 times over the corners and with it the untrimmed output level, which no row
       shows.
     - Misleads the model and the datasheet
     - transfer prints iref, taken as the photocurrent at which vlog crosses vmid, and the output
       level at 1 nA at every corner.
     - transfer: iref 9.7 nA and level 627 mV at typ, 5.7 nA and 579 mV at ss_cold, 21.5 nA and
       658 mV at ff_hot (fast mode)
   * - F5
     - The feedback device must stay in weak inversion up to 1 uA, and no row showed it.
     - Unguarded requirement
     - A project row holds the inversion coefficient of Mfb at 1 uA below 0.1, from the fall of
       gm n Ut / Id between 10 nA and 1 uA measured on vlog.
     - transfer: feedback_inversion 0.014 at typ, worst 0.020 at ss_cold
   * - F6
     - The sequencer accepted any wait. A wait of zero raised valid one clock after bias_en, about
       26 mV from the settled output at typ, and a low-power wake-up after 20 clocks was still
       6 to 23 mV off at 1 nA.
     - Wrong samples
     - The RTL holds a minimum wait for each mode as a local constant, then 6 clocks in fast mode
       and 16 in low-power mode, now times (D1). They cover the slowest 10 nA wake-up to 5 mV over the five corners,
       4.81 us and 13.35 us at ss_cold, including wake-ups that follow a sample after gaps of 2 to
       100 us. The channel bench runs at the minimum waits, and a project row holds its two
       low-power samples.
     - runs/wake_up_pair.txt: the waits above. channel: fast samples within 0.013 mV at typ,
       low-power samples within 0.18 mV at typ and 1.87 mV at ss_hot (channel_low_power). logic:
       failures 0, the models' samples within 0.06 mV
   * - F7
     - From idle, mode and bias_en changed on one clock edge, so the skew of the output buffers
       decided their order.
     - Breaks the mode rule
     - From idle the start latches the mode, and bias_en rises on the next edge. Reset drops both
       together, which leaves the channel unbiased.
     - logic: every run from idle checks that bias_en is low in the clock that latches the mode,
       failures 0. A test copy that raises bias_en on the latching edge gives failures 96
   * - F8
     - With no photocurrent, the sample after a 20-clock wake-up read 234 to 260 mV above the
       settled dark level. The loop comes down from the charging current only as fast as the
       photocurrent removes the feedback capacitor's charge.
     - Wrong readings in the dark
     - None in the circuit. The datasheet gives the wait against photocurrent in each mode from
       100 pA to 1 uA, and what a dark room reads at the minimum waits and after 20 clocks. The
       model's settling is large-signal, so a dark wake-up in the model also comes down slowly.
     - runs/wake_up_pair.txt, wake_up_dark: at typ 263 mV above the 373 mV dark level at the fast
       minimum wait and 226 mV at 20 clocks, within 5 mV after 39 ms. At ss_hot 179 mV and
       137 mV, within 5 mV after 1.8 ms
   * - D1
     - The minimum waits were counted in clocks, 6 and 16. At a 50 MHz clock the fast wait is
       0.12 us, while at ss_cold vlog is not even released until 0.9 us.
     - Wrong samples at a fast clock
     - The minimum waits are times, FAST_MINIMUM_WAIT_NS 10100 and LOW_POWER_MINIMUM_WAIT_NS 19600 since the offset cut,
       converted to clocks by the parameter CLOCK_PERIOD_NS (default 20) rounding up. Each
       co-simulated bench builds the sequencer for its own clock, and a project row runs the fast
       wake-ups on a 10 MHz clock.
     - logic at 1000 ns and 100 ns: failures 0. channel_fast_clock: 0.0007 mV
   * - D2
     - At ff_hot and 10 pA, Mfb carries 21.5 pA in fast mode against 20 pA of light and dark
       current, and the design notes called the rest untraced.
     - Wrong reading in the dark, documentation
     - Traced to gate tunnelling of the pair's inverting device, 5.6 and 7.2 pA towards first less
       4.1 and 2.1 pA from the tail (fast, low power). No fix: a cascode holding the drain at pd
       leaves the gate-to-source part and reverses the net current. The datasheet gives the floor.
     - runs/pd_leakage.txt at ff_hot: net pair gate current 1.5 pA (fast) and 5.1 pA (low power)
       out of pd, balance of pd within 0.007 pA
   * - D3
     - The bench photodiode's clamp carried ngspice's gmin, 0.63 pA at ff_hot, which the model's
       leakage parameters absorbed.
     - Bench error
     - A linear source beside the clamp returns the diode's gmin current. A behavioural clamp in
       its place left 29 of 100 offset samples at typ unconverged.
     - transfer at ff_hot: 100 pA output 573.18 to 572.94 mV (fast). model at ff_hot: leakage
       3.03 to 2.33 pA (fast)
   * - D4
     - Xhold_vref (0.5 um by 0.13 um) leaked 572 pA out of vref at ff_hot with en high, 2.6 % of
       iref.
     - Costs level accuracy
     - Longer thin-oxide switches leaked more. Xhold_vref is now an sg13_hv_nmos of 0.3 um by
       1 um, redrawn, which leaks 0.40 pA.
     - operating point at ff_hot and 1 nA, schematic: 0.40 pA. logsense_pr: DRC 0, LVS match
   * - D5
     - start_up loaded the bias generator with a diode and a single device standing in for the
       photoreceptor.
     - Bench error
     - start_up loads the bias generator with logsense_pr (photodiode at 10 nA), logsense_buf with
       2 pF and the analog top's wire loads.
     - start_up: worst 1.945 us at ss_cold (logsense_bias configuration)
   * - D6
     - The photoreceptor's PMOS tail mirror was drawn side by side while the README called it
       interdigitated.
     - Documentation and matching
     - The bias, tail and load devices share one common-centroid row (bias, load, load, tail,
       tail, load, load, bias) with end dummies.
     - logsense_pr: DRC 0, LVS match, doc/logsense_pr_layout.png
   * - D7
     - Reset drops bias_en and mode on one edge, the race that F7 removed for a start.
     - None
     - No fix. The channel is being unbiased, so the mode it sees for a moment is harmless, and
       the reset test needs both outputs known at once.
     - logic: unknown_outputs 0, counting every trim bit
   * - D8
     - The offset row's 30 fixed samples read 4.60 mV at typ, while 100 samples read about 6.2 to
       6.8 mV.
     - Margin smaller than it looked
     - The row stays as locked. ``make offset-samples`` records 100 samples at typ and ss_cold,
       and the documents give both figures.
     - runs/offset_samples.txt: 6.82 mV at typ and 6.93 mV at ss_cold
   * - N1
     - ``make channel`` failed on a fresh clone, as it did not build the layouts that its
       configuration simulates.
     - Blocks the first command
     - The target depends on the layouts and the sequencer.
     - a fresh clone: channel_sweep fit error 0.267 mV
   * - H1
     - A dimming step from 1 uA to 1 nA in low-power mode undershoots by about 100 mV before the
       photocurrent drains pd.
     - Slow low-power readings after dimming
     - None in the circuit yet. The datasheet gives light steps in each mode.
     - light_step (runs/datasheet_corners.txt): fast 11.4 us, no undershoot; low power 53 us,
       97 mV undershoot
   * - H2
     - Ripple on vdda reaches vout amplified near 100 kHz.
     - Supply rejection
     - None yet. The datasheet gives the gain from vdda to vout against frequency.
     - supply_rejection (runs/datasheet_corners.txt): 0.587 at 100 Hz, 1.35 at 100 kHz, fast
   * - T1
     - A PTAT level term cancelled by a ratiometric one would read 0.09 decade high at 1.08 V after
       a trim at 1.20 V.
     - Breaks the trimmed reading
     - Both terms of the level correction are ratios of vdda: vr from a divider with rppd in its
       lower arm against vmid's divider of rhigh alone. The trim bench trims at 1.20 V and reads at
       the corner's supply.
     - trim on logsense_afe_corrected: reading 0.014 decade at typ, 0.086 at ff_hot (1.32 V)
   * - T2
     - With the stage in the channel and the model unchanged, the model misses the channel by
       about 52 mV at ff_hot.
     - Breaks model_agreement
     - The stage is kept out of the signed-off channel until the model carries its gain, level and
       trim steps, and until the locked rows hold with it (design notes).
     - model: 0.47 mV worst on the channel without the stage. signoff/pending lists the rest
   * - T3
     - A trim of +-25 % did not reach slow transistors with fast resistors.
     - Breaks the trimmed slope
     - S0 = 75 mV/decade and a slope trim from 0.80 to 1.35 of the typ gain in 64 steps, as binary
       segments of R2. ``make trim-record`` runs the crossed corners too.
     - trim: slope_trim 23 at typ, 15 at ss, 44 at ff. runs/trim.txt: 7 with ff and slow
       passives, at most 2.1 % and 0.073 decade, and no converged operating point at ss with fast
       passives
   * - T4
     - A default clock period of 1000 ns would leave the flow's netlist with a fast minimum of
       10 clocks, 0.2 us at 50 MHz.
     - Wrong samples at a fast clock
     - CLOCK_PERIOD_NS defaults to 20, the flow passes 20, and flow/run.sh stops when the parameter
       and the constraint's period differ.
     - flow: setup 12.66 ns, hold 0.117 ns, no violation. tests/test_flow.py: a copy whose
       period differs stops before synthesis
   * - T5
     - 3 Mohm of rppd carries about 0.6 pF, so the stage cannot reach 1 MHz within its current.
     - Budget
     - The stage's budget is 400 kHz in fast mode, 100 kHz in low-power mode and 0.5 uA in
       low-power mode.
     - development decks: 370 to 390 kHz fast and 144 to 184 kHz low power at typ. In the channel
       trial the stage drew about 0.78 uA in low-power mode, over its budget (design notes)
   * - C1
     - The correction stage's gain of up to 1.32 at ss_cold multiplies the photoreceptor's offset,
       6.3 mV in the offset row and 6.9 mV in 100 samples, past the row's 10 mV before the stage
       adds its own.
     - Blocks the stage
     - Mfb and Mref at four times their area, the pair at twice its area, a long mirror load in
       strong inversion, and m1, m3, m4 and the iref stack at four times their area, both cells
       redrawn.
     - offset-shares, schematic: 2.98 mV with every device, 5.45 before (runs/offset_shares.txt).
       Offset row (3.33 mV at ss_cold) and 100-sample record (2.88 and 2.96 mV), extracted, in the
       README
   * - P1
     - Halving the photoreceptor's offset alone leaves the channel near 4 mV, since the bias
       generator's 2.5 mV is untouched and the amplifier's input offset reaches vlog multiplied by n.
     - Blocks the stage
     - The shares are budgeted at vlog and measured one group at a time. iref's share came down
       with the core's mirrors and the stack.
     - offset-shares, schematic: Mfb against Mref 2.31 mV, pair 1.29 mV, load 1.14 mV, bias core
       1.31 mV, iref stack 0.43 mV
   * - P2
     - A larger mirror load lowers the mirror pole and with it the photoreceptor's phase margin.
     - Breaks photoreceptor_stability
     - The load is long and narrow rather than large, and the stability bench prints the mirror
       pole in each mode.
     - stability, extracted: mirror pole 9.4 MHz fast and 1.98 MHz low power at typ, 23.1 and
       2.72 MHz before. Margin 72.8 and 64.3 degrees at typ, 61.8 worst at ff_hot in the CI run
   * - P5
     - The plan's port table gave logsense_pr no mode pin, though its nulling resistor is switched
       with the mode.
     - Documentation
     - The photoreceptor's subcircuit carries mode, and the stability bench runs both modes from a
       reset circuit.
     - stability, extracted: 72.8 degrees fast and 64.3 degrees low power at typ
   * - DS1
     - The datasheet misstated the 1 kHz noise, the current while disabled and the width of start,
       and left the kind of load at vout open.
     - Documentation
     - Corrected in place.
     - noise_density, extracted, 0.74 uV/sqrt(Hz) at 1 kHz
