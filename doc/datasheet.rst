logsense datasheet
==================

Description
-----------

logsense is a logarithmic ambient-light front end for IHP SG13G2 at 1.2 V. It turns a photodiode
current from 100 pA to 1 uA into a voltage that rises by a fixed step per decade of light, and
drives an ADC input of 2 pF that stays connected to vout through the wake-up and the sample. A
feedback photoreceptor holds the photodiode at a replica reference, so the output is centred on a
fraction of the supply with no threshold voltage in it. A self-biased bias generator with a fast
and a low-power mode, an output buffer and a sequencer complete the channel. The sequencer powers
the channel ahead of each sample and flags the clock in which the ADC may sample, so the channel's
bias is off between samples. While disabled the channel still passes the photocurrent from vdda
through the feedback device, and draws its leakage.

Every figure below names the run that made it and the netlist it comes from. "Extracted" means
that logsense_pr and logsense_bias were simulated from their drawn and extracted layouts
(capacitance only) with the buffer and the sg13g2_buf_2 pin drivers as schematics with junction
areas. The five corners are typ (tt, 1.20 V, 27 C), ss_cold (ss, 1.08 V, 0 C), ss_hot (ss,
1.08 V, 85 C), ff_cold (ff, 1.32 V, 0 C) and ff_hot (ff, 1.32 V, 85 C), with the resistors and
capacitors at their slow corner beside slow transistors and at their fast corner beside fast ones.
The records runs/pd_leakage.txt, runs/datasheet_corners.txt, runs/trim.txt and
runs/wake_up_pair.txt were made on the cells before their offset cut, so the sections that cite
them (wait against photocurrent, dark wake-up, light steps, supply rejection, leakage at pd and
temperature correction) describe the earlier cells.

Block diagram
-------------

::

                 vdda                                                      vddd
                  |                                                          |
   photodiode --pd--[logsense_pr]--vlog--[logsense_buf]--vout--------------+--> ADC input, 2 pF
   (1 pF)           |   |   |   |   |          |
                  vmid vref ib_pr ready mode  ib_buf
                    |   |   |   |   |          |
                  [logsense_bias] <---en, mode---[sg13g2_buf_2]<---[logsense_seq]<---clk, rst_n,
                                                                        |              start, mode_req,
                                                                        +---> valid    wait_cycles

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda
     - supply
     - analog supply, 1.08 to 1.32 V
   * - vddd
     - supply
     - supply of the sequencer and its pin drivers, equal to vdda
   * - vss
     - supply
     - ground
   * - pd
     - inout
     - photodiode cathode, held at vref while the channel is enabled
   * - vout
     - out
     - buffered log output for the ADC, relative to vdda
   * - clk
     - in
     - sequencer clock, 1 MHz nominal, timed at 20 ns
   * - rst_n
     - in
     - asynchronous active-low reset of the sequencer
   * - start
     - in
     - sample request, sampled on a rising clock edge
   * - mode_req
     - in
     - requested mode, high for fast mode
   * - wait_cycles[15:0]
     - in
     - wait from bias enable to valid, in clocks
   * - valid
     - out
     - high for one clock when vout may be sampled

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Nominal
     - Maximum
   * - Supply vdda and vddd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Die temperature
     - 0 C
     - 27 C
     - 85 C
   * - Photocurrent
     - 100 pA
     -
     - 1 uA
   * - Photodiode capacitance
     -
     - 1 pF
     -
   * - Load at vout
     -
     - 2 pF that stays connected to vout through the wake-up and the sample
     -
   * - Clock
     -
     - 1 MHz
     - 50 MHz

The photodiode's dark current, 10 pA at 85 C and half of that for every 10 C less, adds to the
photocurrent.

A sampling capacitor that is connected to vout only for the sample, after it was reset or used for
another input, is not settled by the low-power buffer within one clock at 1 MHz.

Electrical characteristics
--------------------------

Minimum and maximum are the extremes over the five corners, and the corner that gives each is
named. Typical is the typ corner. Unless stated otherwise the runs are the benches of
``signoff run signoff/logsense.toml`` on the extracted netlist, from the CI run after the offset
cut that the README's results table also gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Minimum
     - Typical
     - Maximum
     - Run
   * - Log slope
     - 100 pA to 1 uA, each mode
     - 64.7 mV/decade (ss_cold)
     - 74.7 mV/decade
     - 87.4 mV/decade (ff_hot)
     - transfer
   * - Deviation from the straight line
     - 100 pA to 1 uA, each mode
     -
     - 0.61 mV
     - 3.9 mV (ff_hot)
     - transfer
   * - Output noise
     - 1 Hz to 1 MHz, 10 nA, fast mode, shot noise included
     -
     - 0.87 mV rms
     - 0.95 mV rms (ff_hot)
     - noise
   * - Bandwidth, fast mode
     - 10 nA
     - 164 kHz (ss_hot)
     - 201 kHz
     -
     - bandwidth
   * - Bandwidth, low-power mode
     - 10 nA
     - 89.5 kHz (ss_hot)
     - 112 kHz
     -
     - bandwidth
   * - Output offset, sigma
     - 1 nA, 30 mismatch samples a corner, untrimmed
     -
     - 3.22 mV
     - 3.33 mV (ss_cold)
     - offset
   * - Wake-up to 5 mV
     - 10 nA, fast mode, photodiode discharged
     -
     - 4.6 us
     - 5.4 us (ss_cold)
     - wake_up
   * - Supply current, fast mode
     - 10 nA, enabled and settled
     - 5.51 uA (ss_cold)
     - 8.45 uA
     - 15.8 uA (ff_hot)
     - supply at each corner
   * - Supply current, low-power mode
     - 10 nA, enabled and settled
     - 0.87 uA (ss_cold)
     - 1.31 uA
     - 2.46 uA (ff_hot)
     - supply at each corner
   * - Photoreceptor phase margin
     - 1 nA to 1 uA, both modes
     - 61.8 degrees (ff_hot)
     - 64.3 degrees
     -
     - stability
   * - Buffer phase margin
     - 2 pF, both modes
     - 84.7 degrees (ff_cold)
     - 85.4 degrees
     -
     - stability
   * - Bias start-up to 5 % of the final current
     - from enable and from a supply ramp
     -
     - 1.99 us
     - 2.74 us (ss_cold)
     - start_up

The offset row's 30 fixed samples estimate the sigma only to about 13 %. With 100 samples
(``make offset-samples``, runs/offset_samples.txt, extracted) the sigma at 1 nA is 2.88 mV at
typ and 2.96 mV at ss_cold. The shares below come from the offset bench at typ on the
schematic with 60 samples and the mismatch of one group of devices at a time (``make
offset-shares``, runs/offset_shares.txt).

.. list-table:: Offset shares at 1 nA, typ, schematic
   :header-rows: 1

   * - Group
     - Sigma (mV)
   * - Mfb against Mref
     - 2.31
   * - amplifier pair
     - 1.29
   * - amplifier mirror load
     - 1.14
   * - bias core (m1 to m4, core resistor)
     - 1.31
   * - iref stack
     - 0.43
   * - vmid divider
     - 0.76
   * - buffer
     - 0.93
   * - every device
     - 2.98

The supply current at ss_cold, ss_hot, ff_cold and ff_hot comes from
``signoff sim signoff/logsense.toml supply --corner CORNER``, since the specification's row binds
typ only. They were run on the cells after the offset cut, and the typ figures come from the CI
run.

.. list-table:: Supply current at each corner, 10 nA (supply bench, extracted)
   :header-rows: 1

   * - Corner
     - Fast mode
     - Low-power mode
   * - typ
     - 8.45 uA
     - 1.31 uA
   * - ss_cold
     - 5.51 uA
     - 0.87 uA
   * - ss_hot
     - 8.23 uA
     - 1.28 uA
   * - ff_cold
     - 10.41 uA
     - 1.60 uA
   * - ff_hot
     - 15.80 uA
     - 2.46 uA

The low-power supply current exceeds 2 uA at ff_hot. The specification sets it at typ only,
where it is 1.31 uA.

Transfer
--------

.. image:: datasheet_transfer.png

The output follows

    vout = L vdda + S log10((I + Idark) / iref)

where L is the level ratio, S = n (kT/q) ln 10 the slope and iref the reference current of the
bias generator. The level at iref is a fixed fraction of vdda, so the ADC must take vdda as its
reference. A fixed reference would read a supply step from 1.08 V to 1.32 V as about 1.7 decades
of light.

iref and the level are untrimmed, and they move by about half a decade over process and
temperature. The table gives them at each corner in fast mode (transfer, extracted). In low-power
mode the level at iref sits up to 2.7 mV higher.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref
     - Level ratio L, output at iref over vdda
     - Output at 1 nA
     - Slope
   * - typ
     - 9.7 nA
     - 0.584
     - 627 mV
     - 74.6 mV/decade
   * - ss_cold
     - 5.7 nA
     - 0.582
     - 579 mV
     - 64.6 mV/decade
   * - ss_hot
     - 10.1 nA
     - 0.584
     - 548 mV
     - 82.3 mV/decade
   * - ff_cold
     - 12.0 nA
     - 0.585
     - 697 mV
     - 70.1 mV/decade
   * - ff_hot
     - 21.5 nA
     - 0.587
     - 658 mV
     - 87.4 mV/decade

Worked example at typ. The ADC is referenced to vdda = 1.20 V and reads vout = 627 mV, a ratio of
0.5225. The level at iref is 0.584 vdda, so the reading lies 0.0615 vdda = 73.8 mV below it, which
is 73.8 / 74.6 = 0.99 decade below iref. The light is 9.7 nA x 10^-0.99 = 1.0 nA. With a
10-bit ADC the code is 535, and one code is 1.17 mV, or 3.7 % of light.

Bandwidth and noise
-------------------

.. image:: datasheet_bandwidth.png

The photoreceptor's pole moves with the photocurrent, so the bandwidth falls by about a decade for
each decade of light below 10 nA (``make plots``, bandwidth_sweep, extracted).

.. list-table:: -3 dB frequency of vout
   :header-rows: 1

   * - Photocurrent
     - Fast, typ
     - Low power, typ
     - Fast, ss_hot
     - Low power, ss_hot
   * - 100 pA
     - 1.81 kHz
     - 1.86 kHz
     - 1.62 kHz
     - 1.67 kHz
   * - 1 nA
     - 18.5 kHz
     - 21.6 kHz
     - 15.3 kHz
     - 17.7 kHz
   * - 10 nA
     - 210 kHz
     - 113 kHz
     - 170 kHz
     - 89.9 kHz
   * - 100 nA
     - 995 kHz
     - 203 kHz
     - 787 kHz
     - 150 kHz
   * - 1 uA
     - 1.47 MHz
     - 172 kHz
     - 1.11 MHz
     - 130 kHz

.. image:: datasheet_noise.png

At 10 nA in fast mode the output noise density is about 0.74 uV/sqrt(Hz) at 1 kHz and 0.91
uV/sqrt(Hz) at 100 kHz at typ, extracted. They come from ``signoff sim tests/cases/datasheet.toml
noise_density --corner typ``, the run of the noise plot's typ curve that ``make plots`` makes,
rerun on the cells after the offset cut. Most of the noise comes from the reference path, the vmid
divider, the replica and the bias core. ngspice's .noise integrates the small-signal noise of the
enabled channel, so the figure does not include the sampling of a switched channel.

Sequencer
---------

start is a request one clock wide, sampled on every rising clock edge. A start still high at the
next edge is a second request. A start sampled from idle latches mode_req into mode. bias_en rises
one clock later, so the mode has settled at the analog pins before the channel is biased. valid
rises W clocks after bias_en, where W is wait_cycles or the minimum wait of the mode, whichever is
larger, and stays high for one clock. The ADC registers valid on the next edge and samples in the
clock after it. bias_en and mode hold for two clocks after valid falls, then bias_en falls unless
another start is pending.

::

    edge       n     n+1          n+1+W   n+2+W   n+3+W   n+4+W
    start    __/^^\_______________________________________________
    mode     ==X== mode_req ==========================================
    bias_en  _______/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\_______
    valid    ______________________/^^^^^^\_______________________
    ADC                                    registers  samples

A start that arrives during a run waits as the pending request, and the latest one wins. If its
mode matches, bias_en stays high and a new wait of W clocks starts after the hold. Otherwise
bias_en falls for two clocks, the mode changes in the clock between, and a full wait follows.
Reset drops bias_en and mode together.

.. list-table:: Inputs and constants
   :header-rows: 1

   * - Name
     - Width
     - Description
   * - start
     - 1
     - request, one clock wide. A start still high at the next edge is a second request
   * - mode_req
     - 1
     - high for fast mode, latched at the start
   * - wait_cycles
     - 16
     - wait from bias_en to valid in clocks, latched at the start
   * - slope_trim_req, level_trim_req
     - 6, 5
     - trim codes of the correction stage, copied to slope_trim and level_trim at a start from
       idle, mid-code (32, 16) after reset
   * - CLOCK_PERIOD_NS
     - parameter
     - clock period in ns that the minimum waits are counted in, 20 to 1000, default 20
   * - FAST_MINIMUM_WAIT_NS
     - constant
     - 10100 ns, the shortest wait in fast mode
   * - LOW_POWER_MINIMUM_WAIT_NS
     - constant
     - 19600 ns, the shortest wait in low-power mode
   * - SAMPLE_HOLD_CYCLES
     - constant
     - 2 clocks of bias after valid falls

The minimum waits are times, held as local constants of the RTL, so no setting of wait_cycles
raises valid on an unsettled 10 nA output. They are the slowest 10 nA wake-up to 5 mV at the five
corners, a wake-up that follows a sample after a short gap included, plus 3 us for the correction
stage, with 20 % added. CLOCK_PERIOD_NS turns them into clocks at elaboration, rounding up, so the
guarantee holds at any clock as slow as or slower than the parameter says. The system clock runs
from 1 to 50 MHz. The default of 20 ns is safe at every clock and costs only wait at a slower one.

.. list-table:: Minimum waits in clocks
   :header-rows: 1

   * - Clock
     - CLOCK_PERIOD_NS
     - Fast mode
     - Low-power mode
   * - 1 MHz
     - 1000
     - 11
     - 20
   * - 10 MHz
     - 100
     - 101
     - 196
   * - 50 MHz
     - 20
     - 505
     - 980

The logic bench runs the sequencer at 1000 ns and 100 ns, and the channel_fast_clock row samples
two fast wake-ups of the transistor channel on a 10 MHz clock with the sequencer built for it.

Wait against photocurrent
-------------------------

The wait that a sample needs grows as the light falls, because the photoreceptor's pole moves with
the photocurrent. The table gives the slowest settling to 5 mV over the five corners, from the
discharged state and after a 2 us gap that follows a sample, and a wait_cycles setting about a
fifth above it at a 1 MHz clock (runs/wake_up_pair.txt, extracted). A setting below the minimum
wait of the mode counts as the minimum, 11 clocks in fast mode and 20 in low-power mode at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - Fast, settling (corner)
     - Fast, wait_cycles
     - Low power, settling (corner)
     - Low power, wait_cycles
   * - 100 pA
     - 202 us (ss_hot)
     - 242
     - 184 us (ss_hot)
     - 222
   * - 1 nA
     - 23.1 us (ss_hot)
     - 28
     - 36.6 us (ss_cold)
     - 44
   * - 10 nA
     - 4.8 us (ss_cold)
     - 10
     - 13.4 us (ss_cold)
     - 20
   * - 100 nA
     - 3.0 us (ss_cold)
     - 10
     - 11.6 us (ss_cold)
     - 20
   * - 1 uA
     - 3.4 us (ss_cold)
     - 10
     - 13.3 us (ss_cold)
     - 20

The 2 us gap was the only gap run at 100 pA and 1 nA. At 10 nA, gaps of 2 to 100 us settled
within 0.2 us of the first wake-up in fast mode and within 1 us in low-power mode. The host picks
the wait for the darkest light it must read. One setting of 242 clocks serves every light level
in both modes.

Dark wake-up
------------

In the dark the loop comes down from the current that charged pd only as fast as the photodiode's
leakage removes the feedback capacitor's charge, so a sample at a short wait reads far above the
true dark level. The table gives the reading above the settled dark level for a wake-up from the
discharged state with no photocurrent, and the time from enable to within 5 mV of the dark level
(runs/wake_up_pair.txt, wake_up_dark, extracted, typ and ss_hot only). These runs took the
sample at the earlier minimum waits of 6 and 16 clocks at 1 MHz and were not repeated at today's
11 and 20 clocks, nor after the photodiode model's clamp stopped carrying gmin or the offset cut.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - Dark level
     - Above it at the minimum wait
     - Above it at 20 clocks
     - Within 5 mV after
   * - typ, fast
     - 373 mV
     - 263 mV (6 clocks)
     - 226 mV
     - 39 ms
   * - typ, low power
     - 400 mV
     - 201 mV (16 clocks)
     - 189 mV
     - 18 ms
   * - ss_hot, fast
     - 386 mV
     - 179 mV (6 clocks)
     - 137 mV
     - 1.8 ms
   * - ss_hot, low power
     - 384 mV
     - 154 mV (16 clocks)
     - 134 to 136 mV
     - 2.0 ms

At typ a dark room sampled at the fast minimum wait reads about 636 mV, which is the level of
about 1.3 nA, and at 20 clocks it reads about 0.4 nA. Any reading below the light whose wait the
host programmed is therefore unreliable and reads high. A reading of the true dark level needs a
wait of tens of milliseconds at room temperature. The channel settles faster in the dark than the
photodiode model's dark current of 0.18 pA at 27 C would allow, because the input pair's gate
current also flows at pd (Leakage at pd).

Leakage at pd
-------------

Besides the photodiode's dark current, the gate of the amplifier's inverting input device carries a
tunnelling current at pd, towards its drain and from its tail. At 10 pA of light the pd_leakage
bench gives the net current out of pd (``make pd-leakage`` and ``make datasheet-corners``,
extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast mode
     - Low-power mode
   * - typ
     - -0.37 pA
     - 0.18 pA
   * - ss_cold
     - -0.14 pA
     - -0.02 pA
   * - ss_hot
     - -0.11 pA
     - 0.12 pA
   * - ff_cold
     - -0.56 pA
     - 1.01 pA
   * - ff_hot
     - 1.49 pA
     - 5.16 pA

A positive current leaves pd and reads as extra light. It is largest at ff_hot in low-power
mode, 5.2 pA, where it reads about 0.02 decade high at 100 pA, beside the 0.04 decade of the
10 pA dark current itself.

Light steps
-----------

A step of light changes the output at the loop's speed when it brightens, but when it dims, pd
must first be drained by the smaller photocurrent. The light_step bench steps 1 uA to 1 nA and back
with 100 ns edges, and gives the settling to 5 mV and the excursion
beyond the final value (``make datasheet-corners``, runs/datasheet_corners.txt, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Dim, fast
     - Dim, low power
     - Brighten, fast
     - Brighten, low power
   * - typ
     - 11.4 us, 0.0 mV
     - 53.0 us, 96 mV
     - 0.62 us
     - 4.7 us
   * - ss_cold
     - 2.5 us, 0.6 mV
     - 61.3 us, 103 mV
     - 0.90 us
     - 7.2 us
   * - ss_hot
     - 15.0 us, 0.0 mV
     - 63.5 us, 100 mV
     - 0.84 us
     - 6.3 us
   * - ff_cold
     - 10.3 us, 0.0 mV
     - 42.4 us, 88 mV
     - 0.43 us
     - 3.1 us
   * - ff_hot
     - 17.3 us, 0.0 mV
     - 44.8 us, 82 mV
     - 0.41 us
     - 2.9 us

Each dimming entry gives the settling to 5 mV and the undershoot below the final value. The
brightening steps pass their final value by less than 0.05 mV.

A continuous low-power reading after a dimming step therefore needs up to about 64 us, while a sampled
one starts from the bias-off state and is covered by the waits above.

Supply rejection
----------------

The output is relative to vdda, so a change of vdda moves it by the level ratio, about 0.58, at low
frequency. Above about 10 kHz the loops let more through. The supply_rejection bench gives the gain
from vdda to vout at 10 nA (``make datasheet-corners``, runs/datasheet_corners.txt, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, 100 Hz
     - Fast, 10 kHz
     - Fast, 100 kHz
     - Fast, peak
     - Low power, 100 Hz
     - Low power, 100 kHz
     - Low power, peak
   * - typ
     - 0.59
     - 0.60
     - 1.35
     - 1.77
     - 0.59
     - 1.18
     - 1.22
   * - ss_cold
     - 0.59
     - 0.60
     - 1.21
     - 1.44
     - 0.59
     - 0.73
     - 0.90
   * - ss_hot
     - 0.59
     - 0.61
     - 1.43
     - 1.68
     - 0.59
     - 0.93
     - 1.12
   * - ff_cold
     - 0.59
     - 0.60
     - 1.31
     - 1.98
     - 0.59
     - 1.42
     - 1.45
   * - ff_hot
     - 0.59
     - 0.61
     - 1.54
     - 2.21
     - 0.59
     - 1.69
     - 1.71

Temperature correction
----------------------

The correction stage logsense_tc and its two trims are built, and the channel with it,
logsense_afe_corrected, is trimmed and read by the trim bench. It is not yet part of the signed-off
channel that the figures above describe. The stage gives vcorr = vr + (R2 / R1) (vlog - vmid),
where R2 / R1 (rhigh over rppd) falls with temperature as the slope rises, and vr, a ratio of vdda,
rises as the level at a fixed light falls with iref.

The codes are found once at 27 C and 1.20 V. With 1 nA and 100 nA forced at pd, slope_trim is set
so that the two outputs differ by 150 mV, twice the target slope S0 of 75 mV/decade. Then
level_trim is set so that the output at 1 nA is 0.58 vdda - S0, 621 mV. The host writes the two
codes into slope_trim_req and level_trim_req. One slope_trim step changes the gain by 0.87 % of its
typ value, and one level_trim step moves the output by 1.4e-3 vdda, 0.022 decade.

The table gives the codes and the errors at the corner's own temperature and supply, worst over
both modes, trimmed and at mid-code (``signoff sim tests/cases/trim.toml trim``, logsense_pr and
logsense_bias extracted, logsense_tc and the buffer from their schematics). The reading error is
the largest distance from 0.58 vdda + S0 log10(I / 10 nA) from 100 pA to 1 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - slope_trim
     - level_trim
     - Trimmed slope error
     - Trimmed reading error
     - Untrimmed slope error
     - Untrimmed reading error
   * - typ
     - 23
     - 12
     - 0.14 %
     - 0.014 decade
     - 8.0 %
     - 0.26 decade
   * - ss_cold
     - 15
     - 11
     - 1.76 %
     - 0.067 decade
     - 14.1 %
     - 0.46 decade
   * - ss_hot
     - 15
     - 11
     - 0.88 %
     - 0.035 decade
     - 17.0 %
     - 0.44 decade
   * - ff_cold
     - 44
     - 10
     - 1.01 %
     - 0.028 decade
     - 9.5 %
     - 0.34 decade
   * - ff_hot
     - 44
     - 10
     - 0.71 %
     - 0.086 decade
     - 9.2 %
     - 0.42 decade

The crossed corners of runs/trim.txt (``make trim-record``) give at most 2.1 % and 0.073 decade
where they ran. At ss with the passives at their fast corner, both at 0 and at 85 C, no
operating point of the trim bench converged, and those two corners have no figure.

Wake-up
-------

.. image:: datasheet_wake_up.png

From enable the bias core starts, vmid and vref rise from vss, and vlog is released once the
core is above half of its final current. pd then charges towards vref from below and the output
comes down to its level (``make plots``, wake_up, extracted).

Real-number model
-----------------

logsense_afe_model (rtl/logsense_afe_model.sv) stands in for the analog channel in chip
simulations in Icarus. Its ports are vdda and photocurrent (real, in V and A, light only), en and
mode (high for fast mode) and vout (real, in V). Settled, the output is
L vdda + S log10((I + Idark + leakage) / iref) through the buffer's offset and gain, with the
photodiode's dark current at the die temperature. After en rises vmid settles, vlog is held at
vss until the bias is ready, then ramps to the level of the current that charged pd and comes
down as dv/dt = -(I/C)(10^((v - v_final)/S) - 1). While en is low the output holds. The model
steps every TIME_STEP (10 ns by default) and solves each step exactly, so a longer step loses only
time resolution.

rtl/logsense_afe_model_corners.svh holds one parameter set for each corner, taken from block runs
at that corner, for example::

    `include "logsense_afe_model_corners.svh"
    logsense_afe_model `LOGSENSE_AFE_SS_COLD channel (
        .vdda(1.08), .photocurrent(light), .en(bias_en), .mode(mode), .vout(vout));

Drive vdda with the corner's supply. ``make model-parameters`` regenerates the file from the model
bench at the five corners.

.. list-table:: Model against the extracted channel (model bench of signoff/logsense.toml)
   :header-rows: 1

   * - Corner
     - Error at 1 nA, fast / low power
     - Largest error, 10 pA to 1 uA, fast / low power
   * - typ
     - 0.19 / 0.18 mV
     - 1.61 / 1.30 mV
   * - ss_cold
     - 0.06 / 0.06 mV
     - 2.12 / 2.44 mV
   * - ss_hot
     - 0.10 / 0.20 mV
     - 1.99 / 1.99 mV
   * - ff_cold
     - 0.19 / 0.11 mV
     - 1.84 / 4.33 mV
   * - ff_hot
     - 0.31 / 0.47 mV
     - 1.69 / 1.92 mV

The model's fast-mode wake-up at 1 nA agrees with the transistors within 0.4 mV 20 us after
enable. In low-power mode the transistors dip up to 5 mV below the settled level before they
recover, which the first-order model does not follow, so its low-power wake-up at 1 nA reads up
to 10 mV away. The model does not hold the state that a short gap between samples leaves on pd.

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
   * - logsense_pr
     - 90.4 um by 39.5 um
   * - logsense_bias
     - 105.3 um by 77.4 um

.. image:: logsense_pr_layout.png

.. image:: logsense_bias_layout.png
