logsense transfer from 100 pA to 1 uA in both modes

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

* photodiode, photocurrent at 10^v(decade) amperes
Xphotodiode pd 0 photodiode
Vdecade decade 0 -8
Bphoto pd 0 I = pow(10, v(decade))

* die temperature as a voltage, for the thermal voltage
Btemperature temperature 0 V = temper
Rtemperature temperature 0 1meg

* operating-point copies of three amplifier devices
* The drawn photoreceptor is simulated from its extraction, whose devices carry no schematic names.
* Each copy has the size and junctions of its device in logsense_pr and sits at the voltages of
* that device's nodes, so its Vds - Vdsat is the device's own. The copies draw from their own
* sources.
Edriver_drain driver_drain 0 xafe.vlog 0 1
Edriver_gate driver_gate 0 xafe.xblocks.xphotoreceptor.stage1 0 1
Xdriver_copy driver_drain driver_gate 0 0 sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
Eamplifier_bias amplifier_bias 0 xafe.xblocks.ib_pr 0 1
Eload_drain load_drain 0 xafe.vlog 0 1
Xload_copy load_drain amplifier_bias vdda vdda sg13_lv_pmos w=16u l=2u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u
Etail_drain tail_drain 0 xafe.xblocks.xphotoreceptor.tail 0 1
Xtail_copy tail_drain amplifier_bias vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u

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

  * five points a decade, with the Vds and Vdsat of the devices that set the operating windows
  save all @n.xafe.xblocks.xbuffer.xtail.nsg13_lv_nmos[vds] @n.xafe.xblocks.xbuffer.xtail.nsg13_lv_nmos[vdss]
  save @n.xafe.xblocks.xbuffer.xinput.nsg13_lv_nmos[vds] @n.xafe.xblocks.xbuffer.xinput.nsg13_lv_nmos[vdss]
  save @n.xafe.xblocks.xbuffer.xmirror_out.nsg13_lv_pmos[vds] @n.xafe.xblocks.xbuffer.xmirror_out.nsg13_lv_pmos[vdss]
  save @n.xdriver_copy.nsg13_lv_nmos[vds] @n.xdriver_copy.nsg13_lv_nmos[vdss]
  save @n.xload_copy.nsg13_lv_pmos[vds] @n.xload_copy.nsg13_lv_pmos[vdss]
  save @n.xtail_copy.nsg13_lv_pmos[vds] @n.xtail_copy.nsg13_lv_pmos[vdss]
  dc Vdecade -10 -6 0.2
  let current = exp(2.302585093 * v(decade))
  let output = v(vout)
  wrdata transfer_{$mode}.dat current output

  * slope factor of Mfb from its own gate between 1 nA and 100 nA
  let thermal = 8.617333e-5 * (v(temperature)[0] + 273.15)
  meas dc feedback_1n find v(xafe.vlog) at=-9
  meas dc feedback_100n find v(xafe.vlog) at=-7
  let slope_factor = (feedback_100n - feedback_1n) / (2 * 2.302585093 * thermal)
  print slope_factor

  * iref as the photocurrent at which vlog crosses vmid
  * Mfb and Mref match and their sources sit at pd and vref, which the loop holds together, so
  * the crossing lies at iref less the dark current (10 pA at most).
  meas dc iref_decade when v(xafe.vlog)=v(xafe.xblocks.vmid)
  let iref_na = exp(2.302585093 * iref_decade) / 1n
  print iref_na

  * output level at iref as a share of vdda, and at 1 nA in millivolts
  meas dc output_iref find v(vout) at=$&iref_decade
  meas dc supply_iref find v(vdda) at=$&iref_decade
  meas dc output_1n find v(vout) at=-9
  let level_ratio = output_iref / supply_iref
  let level_1n_mv = output_1n * 1000
  print level_ratio level_1n_mv

  * vref at the pair's gate, which the tail's headroom follows, at 1 nA and at the sweep's end, 1 uA
  meas dc vref_1n find v(xafe.xblocks.vref) at=-9
  let vref_1n_mv = vref_1n * 1000
  let vref_1u_mv = v(xafe.xblocks.vref)[length(v(decade)) - 1] * 1000
  print vref_1n_mv vref_1u_mv

  * headroom Vds - Vdsat at both ends of the range
  let buffer_tail = 1000 * (@n.xafe.xblocks.xbuffer.xtail.nsg13_lv_nmos[vds] - @n.xafe.xblocks.xbuffer.xtail.nsg13_lv_nmos[vdss])
  let buffer_pair = 1000 * (@n.xafe.xblocks.xbuffer.xinput.nsg13_lv_nmos[vds] - @n.xafe.xblocks.xbuffer.xinput.nsg13_lv_nmos[vdss])
  let buffer_mirror = 1000 * (abs(@n.xafe.xblocks.xbuffer.xmirror_out.nsg13_lv_pmos[vds]) - abs(@n.xafe.xblocks.xbuffer.xmirror_out.nsg13_lv_pmos[vdss]))
  let amplifier_driver = 1000 * (@n.xdriver_copy.nsg13_lv_nmos[vds] - @n.xdriver_copy.nsg13_lv_nmos[vdss])
  let amplifier_load = 1000 * (abs(@n.xload_copy.nsg13_lv_pmos[vds]) - abs(@n.xload_copy.nsg13_lv_pmos[vdss]))
  let amplifier_tail = 1000 * (abs(@n.xtail_copy.nsg13_lv_pmos[vds]) - abs(@n.xtail_copy.nsg13_lv_pmos[vdss]))
  * the sweep's ends, 100 pA and 1 uA
  let last = length(v(decade)) - 1
  foreach point 0 $&last
    let headroom_buffer_tail_mv = buffer_tail[$point]
    let headroom_buffer_pair_mv = buffer_pair[$point]
    let headroom_buffer_mirror_mv = buffer_mirror[$point]
    let headroom_amplifier_driver_mv = amplifier_driver[$point]
    let headroom_amplifier_load_mv = amplifier_load[$point]
    let headroom_amplifier_tail_mv = amplifier_tail[$point]
    print headroom_buffer_tail_mv headroom_buffer_pair_mv headroom_buffer_mirror_mv
    print headroom_amplifier_driver_mv headroom_amplifier_load_mv headroom_amplifier_tail_mv
  end
  destroy all

  * Inversion coefficient of Mfb at 1 uA
  * The loop holds Mfb's source, so the local slope of its gate against ln(I) is Id / gm. Its fall
  * from 10 nA to 1 uA gives gm n Ut / Id at 1 uA, and the EKV interpolation
  * gm n Ut / Id = 1 / (0.5 + sqrt(0.25 + IC)) turns that into an inversion coefficient.
  dc Vdecade -8.1 -5.9 0.05
  meas dc weak_low find v(xafe.vlog) at=-8.05
  meas dc weak_high find v(xafe.vlog) at=-7.95
  meas dc strong_low find v(xafe.vlog) at=-6.05
  meas dc strong_high find v(xafe.vlog) at=-5.95
  let gm_ratio = (weak_high - weak_low) / (strong_high - strong_low)
  let feedback_inversion = (1 / gm_ratio - 0.5) ^ 2 - 0.25
  print feedback_inversion
  destroy all

  alter Vdecade dc = -8
  destroy all
end
.endc
