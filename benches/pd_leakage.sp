logsense currents on pd at 10 pA in both modes

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice

.param vdd=1.2 fast=1

* supplies and digital pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Vmode mode_source 0 {vdd*fast}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

* channel and ADC input
Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p

* tolerances for currents of a fraction of a picoampere
* With the configuration's reltol of 1e-4, identical fingers of Mfb settled 0.5 pA apart at typ.
.option abstol=1e-16 reltol=1e-6 vntol=1e-10

* photodiode, photocurrent at 10^v(decade) amperes
Xphotodiode pd 0 photodiode
Vdecade decade 0 -8
Bphoto pd 0 I = pow(10, v(decade))

* operating-point copies of the devices on pd
* The extracted photoreceptor carries no schematic names, so each device on pd has a copy of its
* schematic size, held at the voltages of its nodes by sources whose currents are read. The copies
* set pre_layout=0 as the extraction does. The kit then models a shorter gate overlap, which cuts the
* pair's gate current by 35 to 45 % at ff_hot, so on the schematic the copies read that much low and
* the unexplained current shows it. The MIM capacitor on pd has no DC path and no copy.
Efeedback_gate feedback_gate 0 xafe.vlog 0 1
Efeedback_source feedback_source 0 pd 0 1
Xfeedback_copy vdda feedback_gate feedback_source 0 sg13_lv_nmos w=46.4u l=0.18u ng=16 as=8.816p ad=12.296p ps=52.48u pd=78.08u pre_layout=0
* the inverting input device of the pair
Epair_gate pair_gate 0 pd 0 1
Epair_drain pair_drain 0 xafe.xblocks.xphotoreceptor.first 0 1
Epair_tail pair_tail 0 xafe.xblocks.xphotoreceptor.tail 0 1
Xpair_copy pair_drain pair_gate pair_tail pair_tail sg13_lv_pmos w=16u l=0.5u ng=4 as=3.04p ad=4.56p ps=17.52u pd=26.28u pre_layout=0
* the same device with its drain held at pd, as a cascode would hold it
Eraised_gate raised_gate 0 pd 0 1
Eraised_drain raised_drain 0 pd 0 1
Eraised_tail raised_tail 0 xafe.xblocks.xphotoreceptor.tail 0 1
Xraised_copy raised_drain raised_gate raised_tail raised_tail sg13_lv_pmos w=16u l=0.5u ng=4 as=3.04p ad=4.56p ps=17.52u pd=26.28u pre_layout=0

.control
set wr_singlescale
set wr_vecnames

foreach level 1 0
  alterparam fast = $level
  if $level = 1
    set mode = fast
  else
    set mode = low_power
  end
  reset

  * Swept down from 10 nA to reach 10 pA, as the offset bench reaches 1 nA
  save v(decade) v(pd) v(xafe.vlog) v(xafe.xblocks.xphotoreceptor.first)
  save i(Efeedback_source) i(Epair_gate) i(Eraised_gate) @b.xphotodiode.bdark[i]
  save @d.xphotodiode.dclamp[id] @b.xphotodiode.bgmin[i]
  save @n.xfeedback_copy.nsg13_lv_nmos[ids]
  save @n.xpair_copy.nsg13_lv_pmos[igs] @n.xpair_copy.nsg13_lv_pmos[igd] @n.xpair_copy.nsg13_lv_pmos[igb]
  dc Vdecade -8 -11 -0.25
  let last = length(v(decade)) - 1

  * node voltages at 10 pA
  let pd_mv = 1000 * v(pd)[last]
  let first_mv = 1000 * v(xafe.xblocks.xphotoreceptor.first)[last]
  let vlog_mv = 1000 * v(xafe.vlog)[last]

  * Currents in pA, into pd for the feedback device and out of pd for the rest
  * A source's current is positive from its plus node through it, so what a copy's terminal draws
  * from its source is the negative of the source's current.
  let feedback_pa = 1e12 * i(Efeedback_source)[last]
  let channel = @n.xfeedback_copy.nsg13_lv_nmos[ids]
  let feedback_channel_pa = 1e12 * channel[last]
  let feedback_junction_gate_pa = feedback_pa - feedback_channel_pa
  let photocurrent_pa = 1e12 * exp(2.302585093 * v(decade)[last])
  let dark = @b.xphotodiode.bdark[i]
  * the clamp diode with the gmin that Bgmin returns, both towards pd
  let clamp = @d.xphotodiode.dclamp[id] + @b.xphotodiode.bgmin[i]
  let dark_pa = 1e12 * dark[last]
  let clamp_pa = -1e12 * clamp[last]
  let pair_gate_pa = -1e12 * i(Epair_gate)[last]

  * The pair's gate current split by the model's own gate-to-drain, gate-to-source and gate-to-bulk parts
  let gate_source = @n.xpair_copy.nsg13_lv_pmos[igs]
  let gate_drain = @n.xpair_copy.nsg13_lv_pmos[igd]
  let gate_bulk = @n.xpair_copy.nsg13_lv_pmos[igb]
  let gate_sum = gate_source[last] + gate_drain[last] + gate_bulk[last]
  let pair_gate_drain_pa = pair_gate_pa * gate_drain[last] / gate_sum
  let pair_gate_source_pa = pair_gate_pa * gate_source[last] / gate_sum
  let pair_gate_raised_pa = -1e12 * i(Eraised_gate)[last]

  * What the copies leave unexplained, from the feedback current against what leaves pd
  let unexplained_pa = feedback_pa - photocurrent_pa - dark_pa - clamp_pa - pair_gate_pa
  let leakage_pa = feedback_pa - photocurrent_pa - dark_pa

  * each figure named with its mode, the photocurrent left out as known
  foreach figure pd first vlog
    let {$figure}_{$mode}_mv = {$figure}_mv
    print {$figure}_{$mode}_mv
  end
  foreach figure feedback feedback_channel feedback_junction_gate dark clamp pair_gate pair_gate_drain pair_gate_source pair_gate_raised unexplained leakage
    let {$figure}_{$mode}_pa = {$figure}_pa
    print {$figure}_{$mode}_pa
  end
  destroy all
end
.endc
