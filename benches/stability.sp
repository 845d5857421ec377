logsense loop stability of the photoreceptor and the output buffer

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

* the analog top's blocks and wire loads, with both loops opened at their feedback ports
Xblocks vdda 0 pd vlog feedback vout buffer_feedback en mode logsense_blocks
Cadc vout 0 2p

* loop probes, voltage and current injection at the load side of each break
Vprobe feedback vlog dc 0 ac 0
Iprobe 0 feedback dc 0 ac 0
Vprobe_buffer buffer_feedback vout dc 0 ac 0
Iprobe_buffer 0 buffer_feedback dc 0 ac 0

* photodiode, photocurrent at 10^v(decade) amperes
Xphotodiode pd 0 photodiode
Vdecade decade 0 -8
Bphoto pd 0 I = pow(10, v(decade))

.control
set wr_singlescale
set wr_vecnames
save vlog feedback vout buffer_feedback i(Vprobe) i(Vprobe_buffer)
save pd xblocks.xphotoreceptor.tail xblocks.xphotoreceptor.first

* Each mode starts from a reset circuit. When the mode source was only lowered after the fast runs,
* the low-power point converged at ss_cold only by ngspice's transient fallback.
foreach level 1 0
  alterparam fast = $level
  if $level = 1
    set mode = fast
  else
    set mode = low_power
  end
  reset

  * photoreceptor, 1 nA to 1 uA at five points a decade
  let index = 0
  foreach decade -9 -8.8 -8.6 -8.4 -8.2 -8 -7.8 -7.6 -7.4 -7.2 -7 -6.8 -6.6 -6.4 -6.2 -6
    alter Vdecade dc = $decade
    alter Vprobe acmag = 1
    alter Iprobe acmag = 0
    ac dec 20 100 1g
    let voltage_ratio = -v(vlog) / v(feedback)
    * Mirror pole of the amplifier, the -3 dB frequency of the diode node against the inverting
    * device's gate-source voltage, gm_pair / (gm_diode + s C_first). The source is probed rather than
    * vref, which follows pd through the pair at a few megahertz. Read at 10 nA, since the amplifier's
    * bias does not follow the photocurrent, and by node name, which the extraction keeps.
    if $decade = -8
      let mirror_db = db(v(xblocks.xphotoreceptor.first) / (v(pd) - v(xblocks.xphotoreceptor.tail)))
      meas ac mirror_low find mirror_db at=1k
      let mirror_corner = mirror_low - 3.0103
      meas ac mirror_pole when mirror_db=$&mirror_corner fall=1
      let mirror_pole_{$mode}_mhz = mirror_pole / 1e6
      print mirror_pole_{$mode}_mhz
    end
    alter Vprobe acmag = 0
    alter Iprobe acmag = 1
    ac dec 20 100 1g
    let current_ratio = i(Vprobe) / (1 - i(Vprobe))
    let loop = ({ac1.voltage_ratio} * current_ratio - 1) / ({ac1.voltage_ratio} + current_ratio + 2)
    let loop_real = real(loop)
    let loop_imag = imag(loop)
    let current = exp(2.302585093 * $decade)
    wrdata loop_photoreceptor_{$mode}_{$&index}.dat loop_real loop_imag current
    let index = index + 1
    alter Iprobe acmag = 0
    destroy all
  end

  * buffer at both ends of the range and at iref
  let index = 0
  foreach decade -10 -8 -6
    alter Vdecade dc = $decade
    alter Vprobe_buffer acmag = 1
    alter Iprobe_buffer acmag = 0
    ac dec 20 100 1g
    let voltage_ratio = -v(vout) / v(buffer_feedback)
    alter Vprobe_buffer acmag = 0
    alter Iprobe_buffer acmag = 1
    ac dec 20 100 1g
    let current_ratio = i(Vprobe_buffer) / (1 - i(Vprobe_buffer))
    let loop = ({ac1.voltage_ratio} * current_ratio - 1) / ({ac1.voltage_ratio} + current_ratio + 2)
    let loop_real = real(loop)
    let loop_imag = imag(loop)
    let current = exp(2.302585093 * $decade)
    wrdata loop_buffer_{$mode}_{$&index}.dat loop_real loop_imag current
    let index = index + 1
    alter Iprobe_buffer acmag = 0
    destroy all
  end
end
.endc
