# logsense

logsense is a logarithmic ambient-light front end for a display power-management chip, built as
product IP on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 85 C). A photodiode current from 100 pA to
1 uA becomes a voltage that rises by a fixed step per decade, buffered for a 2 pF ADC input, so a
backlight controller can follow a dark room and direct sun without range switching.

The core is a replica-referenced feedback photoreceptor. An sg13_lv NMOS in weak inversion, driven
by a two-stage amplifier, holds the photodiode at vref, and its gate becomes the log output. vref
is the source of a replica of the feedback device whose gate sits at vmid and which carries
iref = 10 nA, so the output is vmid + S log10(I / iref) with no threshold voltage in it. A
self-biased bias generator with a fast and a low-power mode, an output buffer and a SystemVerilog
sequencer that powers the channel ahead of each sample complete the channel. A trimmed
temperature-correction stage, logsense_tc, is being added between the photoreceptor and the buffer.
It is built and trimmed on a channel of its own, logsense_afe_corrected, and is not yet part of the
signed-off channel (see Temperature correction).

```
                 vdda                                                     vddd
                  |                                                        |
 photodiode --pd--+--[logsense_pr]--vlog--[logsense_buf]--vout-------------+--> ADC input, 2 pF
 (1 pF, bench)       |   |   |   |   |           |
                  vmid vref ib_pr ready mode   ib_buf
                     |   |   |   |   |           |
                  [logsense_bias] <---en, mode---[sg13g2_buf_2]<---[logsense_seq]<---clk, rst_n, start
                                                                            +---> valid
```

## Results

We sign off the channel with the photoreceptor and its bias generator drawn. Every bench of
`signoff run signoff/logsense.toml` simulates logsense_pr and logsense_bias from their extracted
layouts (capacitance only) and the buffer from its schematic with junction areas, with the
estimated wire loads between the blocks, since the top is not drawn. Each figure is the worst over
the five locked corners (typ, ss_cold, ss_hot, ff_cold, ff_hot) unless the row names one corner.
signoff's own table for this configuration labels its rows "on the schematic", although its run
folders show the extracted netlists in every deck. The two drawn cells also have their own
sign-off, which adds DRC and LVS. The Run column names the configuration in signoff/ and the bench.

| Specification row | Limit | Worst figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| Log slope, 100 pA to 1 uA, each mode | 55 to 115 mV/decade | 64.7 to 87.4 mV/decade | ss_cold, ff_hot | extracted | logsense, transfer |
| Deviation from the straight line | 15 mV | 3.9 mV | ff_hot | extracted | logsense, transfer |
| Output noise, 1 Hz to 1 MHz, 10 nA, fast | 1.5 mV rms | 0.95 mV rms | ff_hot | extracted | logsense, noise |
| Bandwidth at 10 nA, fast mode | 100 kHz or more | 164 kHz | ss_hot | extracted | logsense and logsense_pr, bandwidth |
| Bandwidth at 10 nA, low-power mode | 10 kHz or more | 89.5 kHz | ss_hot | extracted | logsense, bandwidth |
| Output offset sigma at 1 nA, 30 samples a corner | 10 mV | 3.33 mV | ss_cold | extracted | logsense, offset |
| Wake-up to 5 mV, fast mode, 10 nA | 20 us | 5.4 us | ss_cold | extracted | logsense, wake_up |
| Supply current, fast mode | 20 uA | 8.45 uA | typ | extracted | logsense, supply |
| Supply current, low-power mode | 2 uA | 1.31 uA | typ | extracted | logsense, supply |
| Photoreceptor phase margin, 1 nA to 1 uA, both modes | 45 degrees or more | 61.8 degrees | ff_hot | extracted | logsense, stability |
| Buffer phase margin, 2 pF, both modes | 45 degrees or more | 84.7 degrees | ff_cold | extracted | logsense, stability |
| Bias start-up to 5 % of the final current | 5 us | 2.74 us | ss_cold | extracted | logsense and logsense_bias, start_up |
| Sample at valid against the settled output, two fast wake-ups at the minimum wait | 5 mV | 0.0004 mV | ss_cold | extracted | logsense, channel |
| Five samples at valid against their straight-line fit | 15 mV | 0.29 mV | typ | extracted | logsense, channel_sweep |
| Unknown outputs after reset, Icarus | 0 | 0 | one run | RTL | logsense, logic |
| Failed checks of the sequencer bench around the model | 0 | 0 | one run | RTL and model | logsense, logic |
| Model against transistors at 1 nA, both modes | 5 mV | 0.74 mV | ff_hot | extracted | logsense, model |
| Model against transistors, 10 pA to 1 uA (stretch) | 20 mV | 7.26 mV | typ | extracted | logsense, model |
| Setup slack of the routed sequencer, slow corner, 5 % derate | 0 ns or more | 12.47 ns | slow | routed | logsense, flow |
| Hold slack of the routed sequencer, fast corner, 5 % derate | 0 ns or more | 0.126 ns | fast | routed | logsense, flow |
| Routing, antenna and DRC violations of the routed sequencer | 0 | 0 | one run | routed | logsense, flow |

The figures come from the CI run of `.ci/run` on a clean clone of the commit that ran the three
configurations side by side after the offset cut of the photoreceptor and the bias generator
(29 min 0 s on 8 cores). The project adds rows of its
own to the same configuration. The channel bench also takes two wake-ups in low-power mode at the
minimum wait, the second after the shortest gap, and holds each sample within 5 mV of the settled
output (channel_low_power, 0.32 mV at typ). channel_fast_clock does the same for two fast wake-ups
on a 10 MHz clock with the sequencer built for it (0.0017 mV at ff_hot). Every transistor that sets
an operating window keeps a Vds - Vdsat of 50 mV or more at 100 pA and at 1 uA in both modes, and
the smallest margin is 59.7 mV, on the buffer tail at ss_hot. The feedback device stays in weak inversion at
1 uA, with an inversion coefficient of 0.002 or less (0.1 is the row's bound), now that it is four
times wider. At that size the estimate, taken from the fall of gm n Ut / Id between 10 nA and
1 uA, is within its resolution of zero and reads down to -0.001 at ff_hot. Both come from the
transfer bench.

At typ, for example, iref is 10.2 nA, the output sits at 626 mV at 1 nA and rises by 74.7 mV a
decade (transfer, fast mode), and the noise at 10 nA is 0.87 mV rms with two thirds of its power
from the bias generator (noise). Both figures come from the same run of signoff/logsense.toml on
the extracted cells.

### Offset

The correction stage multiplies the photoreceptor's offset by its untrimmed gain, up to 1.32 at
ss_cold, so the offset at 1 nA was cut before the stage joins the channel. `make offset-shares`
runs the offset bench at typ on the schematic with 60 samples, once for each group of devices with
the mismatch of every other device switched off (benches/offset_shares.py).

| Group | Share before (mV) | Share after (mV) | Devices after the cut |
|---|---|---|---|
| Mfb against Mref | 4.05 | 2.31 | 46.4 um by 0.18 um each, sixteen fingers, four times the area |
| amplifier pair | 1.82 | 1.29 | 16 um by 0.5 um each, twice the area |
| amplifier mirror load | 3.96 | 1.14 | 0.6 um by 6 um each, in strong inversion in fast mode |
| bias core (m1 to m4, core resistor) | 2.61 | 1.31 | m1, m3 and m4 each four strings of two units in series, four times the area |
| iref stack | 0.94 | 0.43 | two strings of ten 1.95 um by 2 um units, four times the area |
| vmid divider | 0.77 | 0.76 | unchanged, its share cancels in the correction stage |
| buffer | 0.94 | 0.93 | unchanged |
| every device | 5.45 | 2.98 | |

The records are runs/offset_shares_before.txt and runs/offset_shares.txt. With 100 samples on the
extracted cells (`make offset-samples`, runs/offset_samples.txt) the sigma is 2.88 mV at typ
and 2.96 mV at ss_cold, against 6.82 and 6.93 mV before the cut. Mfb against Mref stays
above the 2 mV that the plan gave it, at 2.42 mV in 200 samples on the schematic, because the kit's cards draw a
length error for each device that does not fall with the width. The design notes give the
reasons for the sizes, the mirror pole that the longer load costs, and the offset difference
between the modes.

## Layout

| Cell | Size | Matching |
|---|---|---|
| logsense_pr | 90.4 um by 39.5 um | Mfb and Mref as sixteen two-finger units each, A B B A four times over with a dummy at each end in their own tie ring, the input pair in common centroid (A B B A A B B A between dummies) in its own well, the long NMOS mirror load interdigitated between dummies under one poly sheet, the PMOS bias, tail and load in one common-centroid row (bias, load, load, tail, tail, load, load, bias), a tie ring around each group |
| logsense_bias | 105.3 um by 77.4 um | the core in common centroid, two m1 strings in the middle of each core row between four m2 units a side and dummies, one iref string on each side of the core sharing its centroid, the m3 and m4 strings crossed over two PMOS rows with the ib_tc unit among the mirrors, the comparator's devices together beside the trunks, the core resistor and the 50 vmid segments in one array of 55 rhigh bars with a dummy at each end |

![logsense_pr layout](doc/logsense_pr_layout.png)

![logsense_bias layout](doc/logsense_bias_layout.png)

Each cell is drawn by one klayout.db script in layout/, which places the kit's PCells and draws
its wires at explicit coordinates. The scripts share the layer table and the drawing primitives
(boxes, wires, vias, ports, ties and tie rings) in layout/draw.py. `make layout` writes
build/gds/CELL.gds, and `make pictures` remakes the two pictures in doc/ from it with
layout/picture.py.

## Ports

| Block | Port | Direction | Meaning |
|---|---|---|---|
| logsense_afe | vdda, vss | supply | 1.2 V analog supply, ground |
| | pd | inout | photodiode cathode, held at vref |
| | vout | out | buffered log output for the ADC |
| | en, mode | in | enable, and high for fast mode, from kit buffers on vddd |
| logsense_seq | clk, rst_n | in | system clock, asynchronous active-low reset |
| | start, mode_req, wait_cycles[15:0] | in | sample request, requested mode, wait in clocks |
| | slope_trim_req[5:0], level_trim_req[4:0] | in | trim codes, taken at a start from idle |
| | bias_en, mode, valid | out | channel enable and mode through kit buffers, sample flag |
| | slope_trim[5:0], level_trim[4:0] | out | trim codes for logsense_tc through kit buffers, mid-code after reset |
| logsense_afe_corrected | the ports of logsense_afe, and slope_trim5 to slope_trim0, level_trim4 to level_trim0 | in | the channel with logsense_tc, static trim codes |

logsense_bias also delivers ib_tc, a copy of its core current of about 50 nA at typ that does not
change with the mode, to bias logsense_tc. In the signed-off channel it carries only its wire
load.

The output is relative to vdda. At the photocurrent iref the output sits at vmid, 0.58 vdda, and a
decade of light moves it by S, so the ADC must take vdda as its reference. A fixed reference would
read a supply step from 1.08 V to 1.32 V as about 1.7 decades of light. The transfer bench prints
the level at iref divided by vdda at every corner.

Inside the channel, logsense_pr also has a feedback port (the gate of the feedback device and the
top of the feedback capacitor) and logsense_buf a feedback port (its inverting input). The blocks,
their connections and the wire loads sit in one subcircuit, logsense_blocks, which brings both
feedback ports out. The analog top ties each to its output, and the stability bench opens the loops
there, so both judge the same channel. The drawn photoreceptor keeps feedback and vlog as separate
labelled ports for the same reason.

## Sequencing

A start sampled on a rising clock edge from idle latches mode_req into mode, and bias_en rises on the
next edge, so the mode is settled at the analog pins a clock before the channel is biased. valid is
high for one clock after the wait, which is wait_cycles clocks from the rise of bias_en but never
shorter than the minimum wait of the mode. An ADC on the same clock registers valid on the next
edge and samples in the clock after it, so bias_en and mode hold for two clocks after valid falls. A
start that arrives while a sample is running waits. If its mode matches, bias_en stays high and a
new wait begins. Otherwise bias_en drops for two clocks while the mode changes, so the mode never
changes while the channel is biased.

The same edge that latches the mode from idle copies slope_trim_req and level_trim_req to
slope_trim and level_trim, the static trim codes of the temperature-correction stage. A start that
waits during a run leaves them as they are, so a trim never changes while bias_en is high. Reset is
asynchronous. It drops bias_en and mode together, which is safe because the channel is then
unbiased, and sets the trims to mid-code (slope_trim 32, level_trim 16).

The minimum waits are times, held in the RTL as the local constants FAST_MINIMUM_WAIT_NS and
LOW_POWER_MINIMUM_WAIT_NS. The parameter CLOCK_PERIOD_NS converts them to clocks at elaboration,
rounding up, so the wait holds at any clock as slow as or slower than the parameter says. Its
default, 20 ns, is the fastest system clock. Each co-simulated bench builds the sequencer for its
own clock (build/logsense_seq_cosim_1000ns.vvp for the 1 MHz benches and
build/logsense_seq_cosim_100ns.vvp for the 10 MHz one), and the flow passes 20 ns. Elaboration
stops for a period outside 20 to 1000 ns. The longest count, 980 clocks, fits the 16-bit counter.

The times are provisional until the channel with the correction stage is measured. Each is the
slowest 10 nA wake-up to 5 mV over the five corners, including a wake-up that follows a sample after a
gap of 2 to 100 us and across a mode change (`make minimum-waits`, runs/minimum_waits.txt,
extracted), plus 3 us for the correction stage, with 20 % added, rounded up to 100 ns. The offset
cut of the photoreceptor and the bias generator slowed the fast wake-up from 4.81 to 5.41 us and
sped the low-power one from 13.35 to 13.27 us.

| Mode | Minimum wait | Clocks at 1 MHz | at 10 MHz | at 50 MHz | Slowest 10 nA wake-up to 5 mV, today |
|---|---|---|---|---|---|
| fast (mode_req high) | FAST_MINIMUM_WAIT_NS, 10.1 us | 11 | 101 | 505 | 5.41 us, ss_cold, after a 20 us gap |
| low power (mode_req low) | LOW_POWER_MINIMUM_WAIT_NS, 19.6 us | 20 | 196 | 980 | 13.27 us, ss_cold, 2 us after a fast sample |

The project row channel_fast_clock runs the channel bench's two fast wake-ups on a 10 MHz clock,
with the sequencer built for it, and requires each sample within 5 mV of the settled output at every
corner.

The self-checking bench tests/rtl/logsense_seq_tb.sv runs two sequencers at once, one built for and
clocked at 1 MHz and one at 10 MHz, each with the real-number model as its channel, one model for
each corner's parameters at 10 nA. At each clock it checks the counted wait and its minimum in each
mode, valid never sooner after bias_en than the minimum time of the mode, the mode latched a clock
before bias_en, valid one clock wide, bias_en and mode held through the ADC's window, pending starts
of the same and of the other mode, reset in the middle of a wait, the mode at each sample, and each
model's output within 5 mV of its settled value at the sample. It also checks that the trims are
copied at a start from idle, never change while bias_en is high, and read mid-code after reset.
`make logic` prints the failures of both clocks as one figure beside the reset test's unknown
outputs, which counts each trim bit as an output.

## Real-number model

rtl/logsense_afe_model.sv models the analog channel for chip simulations in Icarus, with real
ports vdda, photocurrent and vout and logic ports en and mode. rtl/logsense_afe_model_corners.svh,
generated by `make model-parameters`, holds a parameter set for each corner, taken by the model
bench from runs of the bias generator, the photoreceptor and the buffer alone and of the channel's
wake-up. The model bench then compares the model with the whole extracted channel from 10 pA to
1 uA, a run that none of the parameters come from. doc/datasheet.rst describes its use.

## Sequencer flow

`make flow` runs the stock OpenROAD flow (ORFS under $FLOW_HOME, platform ihp-sg13g2) on
rtl/logsense_seq.sv at a 20 ns clock through routing, and checks the final GDS with the kit's
KLayout deck without its density rules, which judge the filled chip. The flow builds the sequencer
with CLOCK_PERIOD_NS = 20 (VERILOG_TOP_PARAMS in flow/config.mk), and flow/run.sh stops before
synthesis when that value and the clock period of flow/logsense_seq.sdc differ, since a netlist
built for a longer period would count its minimum waits too short. The flow repairs and reports
timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, on
two threads with a fixed router seed. It prints the worst setup slack at the slow corner, the worst
hold slack at the fast corner and the routing, antenna and DRC violations. Results stay in
build/flow, and a run takes about three minutes.

## Temperature correction

The slope S = n (kT/q) ln 10 rises by about a quarter from 0 to 85 C, and iref, a PTAT current over
rhigh, rises 1.78 times, so the output at a fixed light moves by about half a decade of light over
temperature. logsense_tc sits between vlog and the buffer and gives

    vcorr = vr + (R2 / R1) (vlog - vmid)

R1 is 3 Mohm of rppd and R2 about 3.3 Mohm of rhigh, so the gain falls with temperature as the
slope rises. vr is a divider of vdda whose lower arm is a fifth rppd, so it rises by about
0.16 mV/K at 1.2 V as the output at a fixed light falls with iref. vr and vmid are both ratios of
vdda, so a die trimmed at 1.20 V needs no second trim at another supply. The trim bench reads
every corner at its own supply, 1.08 V at ss and 1.32 V at ff, and the crossed corners at the other
ends. vlog and vmid reach only gates.
The design notes describe the circuit and the faults met while building it.

```
 vlog ---[loop: OTA + PMOS source]--- R1/2 --+-- R1/2 ---[loop: OTA + PMOS source]--- vmid
                 |                           |                      |
             copy, 1/2                 sink, 2 I0               copy, 1/2
                 |                                                  |
          NMOS mirror ---------------> summing <--------------------+
                                          |  R2 (slope trim)
                          vr --[amplifier]+----------- vcorr --> logsense_buf
                          (level trim)
```

| Trim | Bits | Range | Step | Mid-code |
|---|---|---|---|---|
| slope_trim | 6 | 0.80 to 1.35 of the typ gain | 0.87 % of the typ gain | 32 |
| level_trim | 5 | about +-26 mV at 1.2 V, ratiometric | 1.4e-3 vdda, 0.022 decade | 16 |

The codes are found once, at the test temperature of 27 C and 1.20 V. The tester forces 1 nA and
100 nA at pd and sets slope_trim so that the two outputs differ by 2 S0 = 150 mV, then sets
level_trim so that the output at 1 nA is 0.58 vdda - S0, 621 mV. The host writes both codes into
slope_trim_req and level_trim_req, and the sequencer copies them at the next start from idle.

The trim bench runs that procedure at each corner's process and then the transfer at the corner's
own temperature and supply, in both modes. On logsense_afe_corrected (logsense_pr and logsense_bias
extracted, logsense_tc and the buffer from their schematics), `signoff sim tests/cases/trim.toml
trim` at the five locked corners gives:

| Corner | slope_trim | level_trim | Trimmed slope error | Trimmed reading error | Untrimmed slope error | Untrimmed reading error |
|---|---|---|---|---|---|---|
| typ | 23 | 12 | 0.14 % | 0.014 decade | 8.0 % | 0.26 decade |
| ss_cold | 15 | 11 | 1.76 % | 0.067 decade | 14.1 % | 0.46 decade |
| ss_hot | 15 | 11 | 0.88 % | 0.035 decade | 17.0 % | 0.44 decade |
| ff_cold | 44 | 10 | 1.01 % | 0.028 decade | 9.5 % | 0.34 decade |
| ff_hot | 44 | 10 | 0.71 % | 0.086 decade | 9.2 % | 0.42 decade |

Each error is the worse of the two modes. The slope error is the fitted slope from 100 pA to 1 uA
against 75 mV/decade, and the reading error the largest distance from 0.58 vdda + S0 log10(I / 10 nA)
in decades. The project's bounds for both rows are 3 % and 0.1 decade.

The goals are 1 % and 0.03 decade, met at typ alone. Untrimmed, at mid-code, the slope is off by up
to 17 % and the reading by up to 0.46 decade. runs/trim.txt records the same bench at the crossed
corners as well, where it gives at most 2.1 % and 0.073 decade. At ss with fast passives no
operating point converged without ngspice's transient fallback, so those two have no figure.

The stage is not yet in the signed-off channel. A trial of every bench of signoff/logsense.toml with
the stage at mid-code missed the offset, noise and low-power supply rows, as the design notes
describe, so logsense_afe stays without it and signoff/pending lists the stage's rows and parts.

## Set-up and use

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with its Icarus co-simulation
library, Icarus Verilog, Yosys with read_slang, KLayout, Magic and Netgen, Python 3 with pytest,
and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run`
is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which holds each
row not yet met and each part still to be built. It now lists the parts of the temperature
correction that are not yet in the signed-off channel, none of which fails a row.

Run the whole channel at typ, with the sequencer co-simulated, and print its five samples from
100 pA to 1 uA:

    make channel

Run the unit tests and the sign-off of every configuration in signoff/:

    make test

`.ci/run` installs what the tests use and calls `make test`. The flow needs OpenROAD and the
OpenROAD flow scripts under FLOW_HOME.

Longer runs outside CI record their results in runs/:

| Target | Runs | Record |
|---|---|---|
| `make offset-samples` | the offset bench with 100 samples at typ and ss_cold | runs/offset_samples.txt |
| `make offset-shares` | the offset bench at typ on the schematic, 60 samples, with mismatch on one group of devices at a time | runs/offset_shares.txt (runs/offset_shares_before.txt before the offset cut) |
| `make minimum-waits` | two 10 nA wake-ups with a gap between them in each mode and across a mode change at the five corners | runs/minimum_waits.txt |
| `make pd-leakage` | every current on pd at 10 pA and ff_hot, both modes | runs/pd_leakage.txt |
| `make datasheet-corners` | light steps, supply rejection and the currents on pd at the five corners | runs/datasheet_corners.txt |
| `make trim-record` | the trim bench on logsense_afe_corrected at the locked and crossed corners | runs/trim.txt |
| `make skewed-transfer` | transfer at the skewed process corners at 1.08 V | runs/skewed_transfer.txt |
| `make crossed-corners` | transfer, bandwidth, start_up, wake_up and stability at the crossed corners of tests/cases/crossed_corners.toml | runs/crossed_corners.txt |
| the `signoff sim` commands listed in the record | two wake-ups with a gap at the five corners, and the dark wake-up at typ and ss_hot, both modes, on tests/cases/wake_up_pair.toml | runs/wake_up_pair.txt |
| `make model-parameters` | the model bench at the five corners | rtl/logsense_afe_model_corners.svh |
| `make plots` | the datasheet's benches, then doc/plots.py, which needs matplotlib | doc/datasheet_*.png |

runs/pd_leakage.txt, runs/datasheet_corners.txt, runs/trim.txt, runs/skewed_transfer.txt and
runs/wake_up_pair.txt were made before the offset cut of the photoreceptor and the bias generator
and have not been remade since, so the datasheet's light steps, supply rejection, leakage,
trimmed figures and wait table at other photocurrents still describe the earlier cells.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, the analog top logsense_afe with its blocks and wire loads, and logsense_afe_corrected, the same top with logsense_tc |
| layout | one klayout.db script a drawn cell, and the picture script |
| benches | one ngspice deck a bench, the photodiode and pin-driver models, the sequencer's co-simulation wrapper, and the measurement script |
| rtl | the sequencer, its d_cosim shell, the real-number model and its corner parameters |
| flow | the OpenROAD flow script of the sequencer, its configuration, constraints and report reader |
| runs | results of the longer runs outside CI, each naming what generated it |
| signoff | the configurations of the channel and of each drawn cell, the copied locked limits and the pending list |
| tests | unit tests, Icarus testbenches, planted faults and project-written cases |
| doc | datasheet, design review, design notes, and the plots with their script |
