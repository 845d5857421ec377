Design notes
============

Each note records a failure met while building the channel, what caused it and how it was fixed.
The notes on the first cut give figures from the schematic, and the notes on the drawn cells say
whether a figure comes from the schematic or from the extracted layout. A bench name in parentheses
means the project's bench of that name under ``signoff sim``. The other figures come from
development decks that loaded the same block schematics with ideal bias currents in place of the
bias generator, or the bias generator alone with ideal loads. Those decks were not kept.

Bench photodiode leaked through its clamp
-----------------------------------------

The first bench photodiode clamped pd with a kit junction of 100 um2. At 27 C a development
transfer deck showed a deviation of 6.7 mV at 100 pA, and the output flattened below 200 pA. The kit junction
leaks 58 pA at 27 C and 240 pA at 85 C in reverse bias, far above the specified dark current of
10 pA at 85 C. The clamp is now a plain diode with a saturation current of 1e-18 A, so the dark
current source alone sets the leakage. The deviation at typ fell to 0.5 mV (transfer, typ).

Input pair kicked the reference node at wake-up
-----------------------------------------------

With a 10 um by 2 um PMOS input pair, a development wake-up deck at typ took 9.3 us and pd passed
its final value by 59 mV. While pd charged from below, the pair's tail rose by 0.5 V and its gate charge pulled vref
up by 68 mV. vref is the source of Mref at 10 nA, so it can only fall back at iref. pd followed
vref and then had to drain at 10 mV/us. The pair was cut to 4 um2 per device, which brought the
overshoot in the same deck to 4.6 mV. The pair is now 8 um by 0.5 um for headroom (next note), and wake_up prints an
overshoot of 0.24 mV at typ.

Amplifier tail ran out of headroom at ss_hot
--------------------------------------------

The first transfer runs over corners gave the amplifier tail a Vds - Vdsat of -70 mV at ss_hot
and -26 mV at ff_hot. At 85 C Mref needs little Vgs at iref, so vref sits close to vmid, and the
pair's source-gate drop at 1 uA left no room for the tail at 1.08 V. Mfb and Mref went from 20 um
by 0.5 um to a shorter length, whose higher threshold lowers vref while W/L 64 keeps weak
inversion at 1 uA. The pair went to 8 um by 0.5 um, in weak inversion, in a well tied to its tail,
which saves about 50 mV. The tail was widened for a lower saturation voltage. With Mfb at 0.25 um
the tail kept 58 mV at ss_hot (transfer at every corner), but the skewed corners needed more, as a
later note tells.

Buffer input window closed at ss_hot
------------------------------------

With an 8 um by 4 um NMOS pair and an 8 um by 4 um PMOS mirror, the buffer pair had -60 mV of
headroom at 1 uA at ss_hot, and the tail only 14 mV at 100 pA at ss_cold. The mirror's
source-gate drop was 0.53 V at 1 uA and ss_hot in a development buffer deck, much more than the plan
assumed. A development sweep of the kit's PMOS at 1 uA and ss_hot showed the lowest drop near 16 um by 1 um per finger, 0.34 V, and a
higher drop above 20 um per finger, where the model's bins change. The mirror is now two 16 um
fingers at 1 um, and the pair 12 um by 4 um to centre the window. Every buffer margin was then 71 mV
or more over the five corners (transfer), before the skewed corners of the next note.

Amplifier tail and buffer pair at fast NMOS and slow PMOS
---------------------------------------------------------

The transfer bench at the skewed corners (``make skewed-transfer``, sf and fs at 0 and 85 C and
1.08 V) left the amplifier tail 1.5 mV and the buffer pair 47 mV at fs_hot. Fast NMOS lower vref
and the buffer pair's Vgs, and slow PMOS raise every source-gate drop. Mfb and Mref went to 11.6 um
by 0.18 um, the amplifier tail to ib_pr instead of twice ib_pr, the buffer pair to 10 um by 4 um,
and the buffer mirror to three 16 um fingers. The smallest margin over the five locked and four
skewed corners is now 62.5 mV, on the buffer tail at ss_hot. The halved tail lowered the worst
phase margin from 72 to 64 degrees and the low-power bandwidth at ss_hot to 90 kHz, both with room.

Phase margin with a plain nulling resistor
------------------------------------------

With the nulling resistor near 1/gm of the output stage, a development stability deck gave the
photoreceptor loop 29 degrees at 100 nA in fast mode and 36 degrees at 25 nA in low-power mode at
typ. This is the feedback
factor's pole and zero, about 40 degrees of lag, meeting the loop crossover. The nulling resistor
now places a left-half-plane zero near the crossover in each mode, 544 kohm in low-power mode and
125 kohm in fast mode. The worst margin over the five corners is 64 degrees, in low-power mode at
ff_hot (stability). In the development deck a larger resistor, 762 kohm in low-power mode, lifted
the crossover at 1 uA into the output stage's pole and fell to 32 degrees, so the value was not
pushed further.

Ready comparator in the bias generator
--------------------------------------

In development decks of the bias generator alone, a first ready comparator compared a degenerated
replica of the K device with a PMOS copy of the core current. Its replica ran at 0.1 to 0.3 V of drain voltage against 0.85 V on the core device,
and these 2 um NMOS devices carry about 1.5 times more current at the higher drain voltage. It
tripped at 0.13 of the final current with no clean swing, and its trip point moved from 0.45 to
2.5 times the final current for a small change of its resistor. The comparator now sets a copy of
m3 against a copy of m1, whose current ratio falls from more than 8 at small currents to 1 once
settled, with hysteresis once ready is high (start_up, every corner).

Bias currents out of their targets
----------------------------------

In the same development decks, ib_pr first came out about 60 % high. Its mirror legs sit near 0.8 V of drain voltage while m1
sits at 0.17 V, and drain-induced barrier lowering gives these long devices about 1.6 times the
current. The legs were narrowed to 2.4 um. A 0.3 um by 4 um start-up injector pushed the core to
30 times its final current and settled in 3 us. A 0.15 um by 10 um injector settles in 1.0 us at
typ (start_up). With en low, the long low-threshold devices leaked 186 nA into ib_pr at ff_hot. Short-channel
enable switches in series with the ib_pr output and the K device stop it.

Wake-up bench too slow to run
-----------------------------

Simulating the 1 ms bias-off period before enable took 2 minutes 42 seconds at a 20 ns step. The
wake_up bench now starts from the operating point with en low, which is that steady state, and
enables after 2 us. The run takes 18 seconds.

Sequencer tools
---------------

Icarus 13 returns unknown for $isunknown of a concatenation even when every bit is known, so the
reset test checks each output for unknown bits by its XOR reduction. ngspice pads a number placed
in a d_cosim argument string with spaces, so wait_cycles reaches the RTL as sixteen constant
inputs and not as a plusarg.

Operating point after the mode change
-------------------------------------

In the stability bench at ss_cold, the first operating point after the mode source was lowered did
not converge by Newton, gmin or source stepping, and ngspice fell back to its transient operating
point. The margins agreed with the neighbouring currents, but signoff
printed a note for it. The bench now sets the mode by a parameter and resets the circuit, so each
mode starts its own operating point, and no fallback note is printed at any corner (stability).

Output noise comes from the reference path
------------------------------------------

The plan gave vref and vmid 0.1 mV each, but the noise bench at ff_hot on the schematic reads
0.99 mV rms, of which 89 % of the power comes from the path that sets vref and vmid. Both are
megaohm nodes, and above the feedback factor's zero (about 40 kHz to 0.5 MHz at 10 nA) their noise
reaches vlog with a gain near 1 + CD/CF. The shares below are from the per-device listing that the
noise bench writes (noise_devices.txt, ``signoff sim signoff/logsense.toml noise --corner ff_hot
--schematic``), grouped by instance name.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of the noise power
     - rms alone
   * - vmid divider, 50 rhigh segments
     - 26.9 %
     - 0.51 mV
   * - Mref
     - 22.9 %
     - 0.47 mV
   * - iref stack
     - 21.6 %
     - 0.46 mV
   * - bias core mirrors (m1, m3, m4)
     - 16.5 %
     - 0.40 mV
   * - amplifier
     - 7.8 %
     - 0.28 mV
   * - photocurrent shot noise, Mfb, core resistor, buffer and the rest
     - 4.3 %
     - 0.21 mV

The bench now prints the shares by block (noise_share_*_pct), which also work on the extracted
cells. The row holds with a third of the limit to spare, so nothing was changed in the circuit. In
the layouts vref and vmid stay short and inside their own clusters. No logic track runs beside them
except en_b, whose gate at Xhold_vref sits on vref. Since the switch became a thick-oxide device,
en_b runs 1.9 um in Metal1 about 0.3 um from the switch's vref via (from the coordinates of
layout/logsense_pr.py), and no grounded shield was drawn. In the photoreceptor as redrawn for the
offset cut, the extraction (``signoff extract signoff/logsense_pr.toml logsense_pr``) gives 48 aF
from en_b to vref, 6.7 aF from en to vmid and 5.8 aF from en to vref, and no capacitance from mode
or ready to either; in the bias generator it gives none. A later noise reduction should start at the divider, whose noise falls
with its resistance, and at a longer iref stack.

Device probes on the extracted photoreceptor
--------------------------------------------

The transfer bench read the amplifier's Vds - Vdsat from device probes such as
``@n.xafe.xphotoreceptor.xtail.nsg13_lv_pmos[vdss]``. The extracted photoreceptor renumbers its
devices, so those probes fail once the cell is drawn. The bench now places a copy of each of the
three devices, with the same size, at the voltages of that device's nodes, and reads the copy. Net
names survive the extraction, so the copies follow the extracted circuit. On the schematic the
copies give the same margins as the old probes (212.5 mV on the amplifier tail at typ).

Extracted resistor bodies float
-------------------------------

With both cells extracted, the first whole run of signoff/logsense.toml printed transient-fallback
notes for bandwidth, offset, channel and stability, transfer took 114 s at typ against 12 s on the
schematic, and channel_sweep did not finish in 30 minutes. Magic leaves the body of each rhigh bar
as a node of its own that only coupling capacitors reach, 55 in the bias generator and 13 in the
photoreceptor, and every operating point has to find those nodes by gmin stepping. The
configurations now give ngspice ``rshunt=1e13``, which ties every node to ground through 10 Tohm.
transfer then takes 19 s and channel 152 s at typ, and channel_sweep about 9 minutes. The shunt
moves the deviation at typ from 0.41 mV to 0.38 mV. Skipping gmin stepping altogether was four
times faster again, but at ff_cold source stepping then failed and noise, bandwidth and one offset
sample gave no value, so that option was dropped.

Transient fallback left the loop unsettled
------------------------------------------

With the shunt in place, five of the 30 offset samples at ss_cold still found no operating point
by Newton, gmin or source stepping and took ngspice's transient fallback. Each of them read about
15 mV high. In sample 3, for example, the fallback gave 585.2 mV and a Newton solution of the same
circuit 570.6 mV, with pd and vref equal in both but vlog 14.7 mV apart and a current still flowing
into the Miller capacitor, so the 10 us transient had stopped before the loop settled. Hints for
the bias core by .nodeset, a smaller gmin, other pivot tolerances and KLU each moved the failures
to other samples. The offset bench now sweeps the photocurrent down from 100 nA to 1 nA, so the
point at 1 nA starts from its neighbour, and no sample at ss_cold falls back (offset, ss_cold,
sigma 4.75 mV, against 6.2 to 8.0 mV in the runs with fallbacks). The transfer bench read its
headroom at two extra operating points, one of which fell back at ss_cold. It now takes Vds and
Vdsat from the sweep itself. The channel bench then still started from a transient operating point
at ss_cold, with the channel disabled and its amplifier nodes left without a bias current, and
signoff noted it. In the CI run after the minimum waits came in, its operating point converged by
gmin stepping at every corner and no run of signoff/logsense.toml fell back.

Planted Miller fault no longer caught
-------------------------------------

Once the photoreceptor had its layout key, the planted fault that returns the Miller capacitor to
stage1 stopped failing photoreceptor_stability. The patch changed only the schematic, and every
bench now simulates the extracted layout, so the faulty copy simulated the same circuit as the good
one. The patch now makes the same slip in layout/logsense_pr.py, where the Miller plate is wired to
the stage1 riser, and the fault rebuilds the GDS. LVS of the faulty copy still matches its faulty
schematic, and the photoreceptor margin falls to 31.7 degrees at typ (stability, in a patched copy).

Implant gaps at the corners of tie rings
----------------------------------------

The first DRC runs of both cells failed pSD.b where two ptap1 strips of a tie ring met at a corner
0.3 um apart, leaving 0.24 um between their pSD shapes against 0.31 um. The photoreceptor's rings
now leave 0.45 um at the corners, and the bias generator's draw a pSD strip over each tie line.
LVS then reported tie strips that reached the rest of vss only through the substrate, because the
ring's sides were joined by substrate alone. Metal1 now joins each ring across its corners.

Resistor array pitch
--------------------

The 13 rhigh segments of the nulling resistors at a 1.0 um pitch failed EXTB.b, EXTB.c, Sal.b and
pSD.b, because the gaps between the segments' implant and salicide-block shapes were narrower than
the rules. At a 0.8 um pitch those shapes merge into one and the array is clean. The bias
generator's 55 bars use the same pitch.

Shorts and wrong joints found by LVS
------------------------------------

The photoreceptor's first LVS runs found en shorted to vdda, where the en track crossed the vdda
track on Metal2, and mode shorted to stage1, where the mode switch's gate via landed on the stage1
Metal1. vdda now crosses on Metal3 and the gate contact sits on the other side of the gate. LVS
also counted four nulling resistors against two, because the head-to-head joints in the fast chain
were drawn on the wrong ends, which was corrected.

Dummies that LVS kept
---------------------

Dummies with their gates on vss and their diffusions on another net were kept by LVS as devices.
signoff drops a dummy only when its gate, drain and source share one net. The dummies of Mfb and
Mref now tie every terminal to vdda, and those of the input pair and the NMOS mirror to first,
which adds a little gate capacitance to first.

Comparator coupling in the first bias floorplan
-----------------------------------------------

The first bias layout put its logic at the south edge, and the compare and detect trunks ran side
by side for about 55 um with 10.4 fF between them. On the extraction ready came 0.68 us after
enable against 0.34 us on the schematic at typ, and at ff_cold the later ready let vref reach
0.38 V and ib_pr grow before vlog was released, so pd overshot by 22.5 mV against 0.41 mV on the
schematic (wake_up, with the photoreceptor on its schematic). The logic now sits directly under the
PMOS array with bias nets between compare and detect. ready comes 0.59 us after enable at typ and
the overshoot at ff_cold is 0.29 mV. The earlier ready ends the start-up injection sooner, so
start-up at ss_cold went from 1.75 us to 1.93 us.

Small DRC faults
----------------

The remaining first-run DRC faults were local and each was fixed where it was found. They were a
poly notch between a dummy's gate and its contact landing (Gat.b), the vlog TopMetal1 strap running
past the Miller capacitor's plate (TM1.a), Metal1 notches at via and ring joints (M1.b), a Metal1
bar that covered only one of the detect device's three contacts (Cnt.h, M1.c), small Metal1
islands beside the 0.15 um start-up device (M1.d), and a Metal2 notch and a lone Metal2 landing on
the iref riser (M2.b, M2.d).

PCell builds shared their temporary files
-----------------------------------------

One layout build stopped with "No such file or directory: '/tmp/bondpad_code_pre.py'", because the
kit's PCell library writes fixed file names under TMPDIR and another KLayout run was using them.
``make layout`` now gives each cell's build a TMPDIR of its own under build/gds.

Shared mismatch draws in the bias generator
-------------------------------------------

The first cut drew m1, m2, the PMOS mirrors and the mode legs with m=, and each such group shared
one mismatch draw. They are now separate unit instances, as the layout draws them. The first cut's
30 samples gave 6.5 to 6.9 mV at typ, ss_hot and ff_hot on the schematic. With separate units and
both cells extracted the sigma is 4.3 to 4.8 mV over the five corners (offset, worst 4.75 mV at
ss_cold).

Any wait was accepted
---------------------

The first sequencer counted whatever wait the host gave, and a wait of zero raised valid one clock
after bias_en. Two wake-ups at 10 nA with a gap between them (benches/wake_up_pair.sp, extracted,
five corners, first intervals of 6 to 100 us and gaps of 2 to 100 us) gave the slowest settling to
5 mV at ss_cold, 4.81 us in fast mode after a 20 us gap and 13.35 us in low-power mode from the
discharged state. A short gap leaves pd well above its discharged level, 371 mV at typ after 2 us,
but that wake-up settled no slower than the first. The RTL now holds 6 and 16 clocks as the
minimum waits, about a fifth above those times, and latches the mode a clock ahead of bias_en. The
channel bench samples at these waits in both modes (channel, channel_low_power).

Buffer tail at slow transistors with fast passives
--------------------------------------------------

The crossed corners (``make crossed-corners``, runs/crossed_corners.txt, extracted) met every row
except one. At ss_hot with the resistors and capacitors at their fast corner, the buffer tail kept
only 7.7 mV of Vds - Vdsat at 100 pA against the project's 50 mV. The faster rhigh raises iref
from 10.1 nA to 16.5 nA, which lowers the output at 100 pA by about 0.2 decade, to about 0.45 V,
and the buffer's input pair then leaves its tail little room. The tail is still saturated and the
transfer rows hold there (deviation 1.4 mV). Widening the window for this crossing would take
margin from the input pair at 1 uA on fast NMOS and slow PMOS, so it is listed and not mended. The
trim of the level, which the bias generator's spread of iref needs anyway, removes the cause.
After the offset cut the same crossing keeps 2.7 mV, and every other row of the record is met.

Leakage at pd besides the dark current
--------------------------------------

The model bench found that the extracted photoreceptor's output flattens at 10 pA as if about
3 pA in fast mode and 7 pA in low-power mode flowed at pd besides the photodiode's dark current at
ff_hot. The pd_leakage bench (``make pd-leakage``, runs/pd_leakage.txt, extracted) balances every
current on pd at 10 pA and ff_hot within 0.007 pA. Mfb carries 21.5 pA in fast mode and 25.1 pA in
low-power mode against 20 pA of light and dark current. The rest is gate tunnelling of the pair's
inverting device, 5.6 and 7.2 pA towards first, which sits about half a volt below pd, less 4.1
and 2.1 pA from the tail. A cascode that held the pair's drain at pd would remove the first part
and leave the second, so the net current would reverse rather than vanish (3.9 pA into pd in fast
mode, from the same bench's device copies). The circuit is left as it is, and the datasheet gives
the floor. The model still carries it as a leakage parameter of each mode.

Clamp current through gmin
--------------------------

The photodiode's clamp diode carried ngspice's 1e-12 S gmin, 0.4 to 0.7 pA at the voltage pd
sits at, which the model's leakage parameters absorbed. A behavioural clamp with the diode's law
and no gmin left the operating points of 29 of 100 offset samples at typ and 49 of 100 at ss_cold
unconverged. The diode stays, and a linear source beside it returns its gmin current. At ff_hot
the output at 100 pA moved from 573.18 to 572.94 mV in fast mode (transfer, extracted), and the
model's leakage parameters from 3.03 and 6.98 pA to 2.33 and 6.27 pA.

Leakage of the vref hold switch
-------------------------------

Xhold_vref, a 0.5 um by 0.13 um thin-oxide NMOS, drew 572 pA out of vref at ff_hot with en high,
2.6 % of iref, in an operating point of the channel at 1 nA (schematic). Longer thin-oxide devices leaked more,
because they have the lower threshold (4.7 nA at 0.5 um, 3.7 nA at 2 um), and four short ones in
series still leaked 71 pA. The switch is now an sg13_hv_nmos of 0.3 um by 1 um, which leaks
0.40 pA at ff_hot and still pulls vref down with about 1.6 uA at ss_cold. It is the first
thick-oxide device of the design. The output at 1 nA and ff_hot moved from 657.94 to 658.95 mV.

Low-power wake-up of the model
------------------------------

At 1 nA in low-power mode the transistors dip up to 5 mV below the settled level about 20 us
after enable and then recover slowly. The model's first-order approach from above does not follow
the dip and reads 3 to 10 mV away there (model bench, wake_up_low_power_transistor_mv against
wake_up_low_power_model_mv). In fast mode the two agree within 0.4 mV. The model's DC rows do not
depend on it, and the sequencer bench samples its models at 10 nA, where they settle well inside
the minimum waits.

Density rules in the flow's DRC
-------------------------------

With the kit's density rules on, the KLayout deck reports 15 markers on the routed sequencer, all
of them global or 800 um window density rules that the flow's fill cannot clear on Activ and
GatPoly. These rules judge the filled chip and not a block, so flow/run.sh runs every other rule
of the deck and leaves density out.

Dark reference from the operating point
---------------------------------------

In the dark wake-up runs at ss_hot in fast mode, the always-enabled reference channel started 4.8 mV
below the level that its transient settles to and crept up over about 2 ms. Its operating point
converged only by source stepping after gmin stepping failed. The dark deck therefore takes the
reference's final value as the dark level. At 10 nA the same reference settles within
microseconds, so the channel bench's reference is not affected.


Channel bench timing after the longer minimum waits
---------------------------------------------------

With the minimum waits as times of 9.4 and 19.7 us, the channel bench's second fast sample fell
after the settled reference channel had already switched to low-power mode, and the bench read a
false 24.4 mV at typ. The starts moved to 3.5, 34.5, 59.5 and 84.5 us and the reference's mode
change to 50 us, keeping the 18 us gap before the second fast wake-up and the shortest gap before
the second low-power one (channel, 0.0019 mV worst in fast mode in the CI run).

Topology of the correction stage
--------------------------------

logsense_tc must give vr + G (vlog - vmid), with G = R2 / R1 from rhigh over rppd and vlog and vmid
on gates alone. Two loops, each an NMOS-input OTA driving a PMOS source, hold the ends of R1 at
vlog and at vmid. One NMOS sink at the middle of R1 takes 2 I0, so the two sources carry I0 plus
and minus (vlog - vmid) / R1, and no mismatch between two sinks reaches the output. Copies of the
two sources at half size meet at the summing node, one of them through a cascoded NMOS mirror, and
leave (vlog - vmid) / R1 for R2. A two-stage amplifier holds the summing node at vr, so R2 turns
that current into vcorr. The slope trim shorts binary segments of R2 with PMOS switches at the
summing node, where vr keeps them on, and the level trim shorts binary segments at the bottom of
the vr divider with NMOS switches. The lower arm of the divider is a fifth rppd, so vr rises about
0.16 mV/K at 1.2 V as the output at a fixed light falls with iref. Both vr and vmid are ratios of
vdda, so the level correction carries no supply dependence of its own. A trimmed mirror ratio was
ruled out because a 0.9 % step of a strongly inverted copy at 25 nA would need a device far
longer than a millimetre.

The stage's development decks, not kept, drove it from ideal vlog, vmid and ib_tc with the buffer
as its load. They met these faults in turn, each fixed in the netlist:

* Current sources of 2 um and 8 um width differed in ratio by 30 % through the narrow-width shift
  of the threshold. Every NMOS source is now made of equal fingers.
* A single-stage output amplifier could not pull vcorr below its own tail, about 0.55 V, against
  0.48 V needed at 1.08 V. The output amplifier has a second stage.
* The NMOS turnaround mirror sat 0.48 V of drain voltage apart and carried 9 % more on its output
  side, 16 mV at vcorr. It is cascoded.
* The turnaround mirror at 4 um by 80 um put a pole near 30 kHz in half of the signal, a slow tail
  in every step. It is now 2 um by 20 um.
* The 40 um long NMOS source bank put about 15 pF on ib_tc, which 50 nA took about 90 us to charge
  at wake-up. The fingers are now 0.5 um by 2 um.
* The vr divider at 24 Mohm settled with a time constant near 3 us, and vcorr 17 us after enable
  at typ. It is now 12 Mohm.
* The compensation capacitors of the two loops swing by about 0.7 V while vlog and vmid rise at
  wake-up, and 25 nA tails took tens of microseconds to slew them. In fast mode the tails are
  200 nA, with 0.95 Mohm of rhigh in each source of the pair, so the slew rises fourfold at about
  the same unity-gain frequency.
* At the top of the input range at ss_hot the OTA's output device went into triode, and the
  trimmed reading fell 16 to 28 mV at 1 uA. The pair is now W/L 2.5 and the sources W/L 2.5 each,
  which moves the drive node up by about 50 mV.

In the last development decks at typ, the phase margins of the three loops are 55 degrees or more
over -0.2 to 0.15 V of vlog - vmid in both modes, the -3 dB frequency of the stage is 370 to
390 kHz in fast mode and 144 to 184 kHz in low-power mode, and vout settles to 5 mV 7.4 us after
enable at typ and 11.5 us at ss_cold.

Trimmed slope and reading
-------------------------

The trim bench runs the test procedure at each corner's process at 27 C and 1.20 V and then the
transfer at the corner's own temperature and supply. On the channel of logsense_afe_corrected
(logsense_pr and logsense_bias extracted, logsense_tc and the buffer schematic) the trimmed slope
is within 1.8 % of 75 mV/decade and the trimmed reading within 0.086 decade at the five locked
corners (``signoff sim tests/cases/trim.toml trim``). The reading's worst point is 100 pA at
ff_hot, where 10 pA of dark current alone adds 0.04 decade. With a third of the lower arm in rppd
the level rose too fast at ff, 0.12 decade at ff_hot, and a fifth balances ff against ss. The
crossed corners are recorded in runs/trim.txt (``make trim-record``). The two with ss transistors and
fast passives found no operating point that converged without the fallback and have no figure.

Operating points with the stage in the channel
----------------------------------------------

With logsense_tc in the channel, ngspice's first operating point failed at some corners and trim
codes by every method and fell back to a transient operating point, which leaves the loops
unsettled. Each of gmin of 1e-15 S, noopiter and pivtol of 1e-15 converged some of the failing
decks and lost others, and so did driving the eleven trim pins from ideal sources or removing the
stage's holds. The trim bench therefore tries a short list of options in turn and accepts only an
operating point that converged without the fallback. The plain decks of the locked rows have no
such retry, and in a trial with the stage at mid-code the transfer bench's first point at ss_cold
in low-power mode came from the fallback, 89 mV above its neighbours.

Correction stage kept out of the signed-off channel
---------------------------------------------------

A trial run of every bench of signoff/logsense.toml with logsense_tc at mid-code between vlog and
the buffer (schematic stage, extracted photoreceptor and bias generator) met the slope,
bandwidth, wake-up (11.3 us at ss_cold), stability and channel rows, and missed four locked rows:

* offset_sigma, 11.3 mV at ss_cold against 10 mV. The stage's gain of 1.3 at ss_cold multiplies
  the photoreceptor's offset, and the stage adds about 9.5 mV of its own. The degeneration
  resistors of the two loops' pairs carry 100 nA across 0.95 Mohm of rhigh, so their mismatch
  alone gives millivolts, and the half-size copies and the turnaround mirror add the rest.
  A development deck of the stage alone at typ, with 40 mismatch samples of each group of devices
  in turn, gave 7.2 mV of offset at vcorr in all: 5.1 mV from the two input loops, 4.5 mV from the
  copies and the turnaround mirror, 3.3 mV from the output amplifier and 1.1 mV from the
  degeneration resistors alone. The degeneration lowers each pair's transconductance, so the
  mismatch of its load mirror counts for more at the input. Without the degeneration resistors, and with the
  fast tails of 50 and 100 nA that they replaced, the same deck gives 5.1 mV, still above the
  stage's budget of 4 mV.
* output_noise, 1.52 mV rms at ff_hot against 1.5 mV, about 1.2 mV from the stage against its
  budget of 0.6 mV. A development .noise deck of the stage and the buffer alone, driven by a
  noiseless vlog and vmid (typ, fast mode, 1 Hz to 1 MHz), gives 1.01 mV rms. The load mirrors of
  the three amplifiers lead, 0.72 and 0.76 mV for the output amplifier's two, then the copies, the
  stage's bias diode and the output amplifier's degeneration resistors. Both kinds of poly
  resistor make noise there, 0.10 mV for each rppd segment of R1 and 0.12 to 0.14 mV for the
  larger rhigh segments of R2. Without the degeneration resistors the deck gives 0.95 mV.
* supply_low_power, 2.07 uA at typ against 2 uA. The stage draws about 0.78 uA in low-power mode
  against its budget of 0.5 uA: I0 must exceed the largest signal current at ss_cold, where the
  core's PTAT current is 0.58 of typ, and the 12 Mohm divider and the output stage's sink add
  100 nA each.
* log_deviation at ss_cold, from the fallback operating point of the previous note.

The project rows channel_low_power and channel_fast_clock failed as well, as the minimum waits were
set without the stage. The stage, its trim bench and the corrected analog top are committed, and
the locked rows are still judged on the channel without it, as listed in signoff/pending. The
next cut needs a class-AB or lower-current voltage-to-current converter, so that I0 and R1 set
less offset and current, loops without degeneration resistors or with far longer ones, and a
robust operating point.

Offset shares of the photoreceptor and iref
-------------------------------------------

The correction stage multiplies the photoreceptor's offset by its untrimmed gain, up to 1.32 at
ss_cold, so the channel's offset at 1 nA had to come down first. ``make offset-shares`` runs the
offset bench at typ on the schematic with 60 samples on copies of the block netlists in which one
group of devices keeps its mismatch (benches/offset_shares.py). Before the change the shares were
4.05 mV from Mfb against Mref, 1.82 mV from the amplifier's pair and 3.96 mV from its mirror load,
2.61 mV from the bias core and 0.94 mV from the iref stack, with 5.45 mV for every device
(runs/offset_shares_before.txt). The load's share was larger than the pair's, so doubling the
pair alone could not bring the amplifier near 2 mV.

.. list-table::
   :header-rows: 1

   * - Group
     - Before (mV)
     - After (mV)
     - Change
   * - Mfb against Mref
     - 4.05
     - 2.31
     - 46.4 um by 0.18 um each, four times the area at the same length
   * - amplifier pair
     - 1.82
     - 1.29
     - 16 um by 0.5 um each, twice the area
   * - amplifier mirror load
     - 3.96
     - 1.14
     - 0.6 um by 6 um each, in strong inversion in fast mode
   * - bias core (m1 to m4 and the core resistor)
     - 2.61
     - 1.31
     - m1, m3 and m4 each four strings of two units in series
   * - iref stack
     - 0.94
     - 0.43
     - two strings of ten units, four times the area
   * - vmid divider
     - 0.77
     - 0.76
     - none, its share cancels in the correction stage
   * - buffer
     - 0.94
     - 0.93
     - none
   * - every device
     - 5.45
     - 2.98
     -

The shares' root sum of squares, 6.68 mV before and 3.41 mV after, lies above the figure with
every device by about a fifth. 60 samples estimate each sigma to about 9 %, so the shares rank the
groups but do not add exactly.

Mfb against Mref stays above the plan's 2 mV, at 2.42 mV in 200 samples on the schematic (the
feedback copy of ``make offset-shares`` run with ``--samples 200``). Besides the threshold
term, which falls with the area, the kit's cards draw an absolute length error for each device,
which does not fall with the width and counts at 0.18 um. A development run at 0.25 um gave
1.71 mV in 100 samples on the schematic, against 2.27 mV at 0.18 um on the same samples, with vref 30 mV higher at ss_hot and 88.5 mV of tail headroom there. The
length was kept, since it sets vref and the tail's headroom at 1.08 V, and the channel already
meets the offset target.

A long mirror load in strong inversion lowers its transconductance, and with it both its share of
the offset and the mirror pole. An area-only load would have needed about six times the area for
the same share and lowered the pole about six times. Of seven sizes compared at typ and ss_cold,
0.6 um by 6 um gave the amplifier 1.68 and 1.80 mV at vlog, and 0.6 um by 5 um 1.97 mV at ss_cold.

In the bias generator m1's mismatch enters iref twice, through the core current and through the
copy, and m3 against m4 enters with the same weight as m1. Each of the three became four strings
of two units in series, which keeps their W/L and current density at four times the area, and the
iref stack became two strings of ten units. The lower unit of each string works at a few
millivolts of drain voltage and has no drain-induced barrier lowering, so gate_n rose, ib_pr came
out 6 % (typ) to 12 % (ss_cold) high and iref up to 9 % high. The ib_pr legs went from 2.4 um to
2.3 um, the stack's units to 1.95 um and the comparator's sense and hold from 1.7 um to 1.65 um.
The effect depends on the corner, so iref still moves by +5.3 % at ss_cold and -5.7 % at ff_hot,
and the other currents by up to 6 %, against the old design (schematic, development deck with the
real photoreceptor and buffer as loads).

Mirror pole of the long mirror load
-----------------------------------

A larger or longer load lowers the mirror pole, whose ratio to the loop crossover does not depend
on the current. The stability bench now prints the pole at 10 nA in each mode
(mirror_pole_fast_mhz, mirror_pole_low_power_mhz) as the -3 dB frequency of the diode node
against the inverting device's gate-source voltage, probed at its source because vref follows pd
through the pair at a few megahertz. On the drawn cell the pole fell from 14 to 44 MHz to 7 to
12 MHz in fast mode and from 1.7 to 4.8 MHz to 1.3 to 2.6 MHz in low-power mode over the five
corners. It now sits 2.2 to 2.9 times above the highest loop crossover in fast mode and 5.3 to 8.7
times in low-power mode. With the photoreceptor alone redrawn the phase margin fell by 0.8 to 7.6
degrees, to 62.6 degrees at ff_hot in low-power mode. With both cells redrawn the CI run gives
61.8 degrees at ff_hot, against the row's 45.

Offset difference between the modes
-----------------------------------

The strong-inversion load has a different share of the offset in each mode, since the low-power
mode's 50 nA a side puts it near weak inversion. At typ with 30 samples the output in fast mode
minus the output in low-power mode has a sigma of 1.14 mV on the schematic and 1.03 mV on the drawn
cell, against 0.47 mV before. The correction stage trims its level in fast mode only, and the plan
counts on the two modes agreeing within 1 mV sigma, so that stage's mismatch record must read this
difference with the stage in the channel.

Planted faults after the move to a shared drawing module
--------------------------------------------------------

The two planted faults that patch layout/logsense_pr.py (the left-out vref via and the Miller
capacitor without its nulling resistor) no longer applied once the drawing primitives moved to
layout/draw.py, because their context lines changed. Both were regenerated against the redrawn
cell with the same fault.

Ready comparator in the redrawn bias generator
----------------------------------------------

In the first redraw of the bias generator the comparator's sense device sat at one end of the
stack's row and detect beside compare in the other row. On the extraction ready came 0.80 us after
enable at typ, against 0.45 us on the schematic and 0.56 us with the old layout. vref was then
well up when vlog was released, and the release carried pd past its final value by 28 mV at typ
and 55 mV at ff_cold. A stronger start-up injector brought ready back but made the kick larger, so
it was reverted. With sense, hold, detect, the copy and the detect load together at the east end
of their rows, next to the trunks, and hold_source between compare and detect, ready comes at
0.73 us at typ and pd passes its final value by 1.5 mV or less.

Leakage bench after the resize
------------------------------

benches/pd_leakage.sp holds its own copies of Mfb and the inverting input device to read their
currents, and they were still at the old sizes, so the feedback current read a quarter of the real
one. Both copies now have the new sizes. With them, the bench's last point at ff_hot in fast mode,
10 pA, falls back to ngspice's transient operating point and leaves about 1 nA unexplained, while
low-power mode converges with 29.7 pA through Mfb and 9.6 pA at the pair's gate, against 5.2 pA
before, as the pair's gate area doubled. runs/pd_leakage.txt predates the resize.

Minimum waits after the offset cut
----------------------------------

The larger Mfb, Mref and pair and the longer bias mirrors changed the wake-up. ``make
minimum-waits`` runs two 10 nA wake-ups with a gap between them at the five corners, in each mode
and across a mode change (runs/minimum_waits.txt, extracted). The slowest fast wake-up to 5 mV is
now 5.41 us, at ss_cold after a 20 us gap, against 4.81 us before, and the slowest low-power one
13.27 us, at ss_cold 2 us after a fast sample, against 13.35 us. With 3 us for the correction
stage and 20 % added, rounded up to 100 ns, FAST_MINIMUM_WAIT_NS became 10100 and
LOW_POWER_MINIMUM_WAIT_NS 19600. The channel bench's second fast start moved from 34.5 to 35.5 us
and channel_fast_clock's from 28.25 to 28.95 us, so that each second wake-up still follows 18 us
without bias.

Planted port swap stopped the model bench
-----------------------------------------

The planted fault that swaps the bias generator's iref and vmid ports in the analog top must fail
model_agreement. With the redrawn bias generator the swapped top leaves the vmid net at 27 uV,
falling after enable, and the model bench stopped at ss_cold, ss_hot and ff_cold when it read the
reference's time constant from vmid, so the row gave no figure instead of a failing one. The
model's wake-up now reads that time constant on vref, which pd and with it vlog follow, and which
still rises under the swap. On the correct top the two differ by at most 0.04 us (model bench,
five corners, 0.70 against 0.67 us at ss_cold). Under the swap the bench now runs at ss_cold,
ss_hot and ff_cold, where it had stopped, and model_agreement misses there by 114 to 228 mV.
