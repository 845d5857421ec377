logsense model parameters: photoreceptor alone

* vmid, iref and ib_pr come from the bias generator's own run at this corner, as ideal sources. The
* buffer, fed its ib_buf the same way, is the load on vlog.
.param fast=1

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Vmode mode_source 0 {vdd*fast}
Vready ready_source 0 {vdd}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver
Xready_driver ready_source ready vdda 0 pin_driver

Xphotoreceptor vdda 0 pd vlog vlog vmid vref ib_pr en ready mode logsense_pr
Vvmid vmid 0 {fast ? vmid_fast : vmid_low_power}
Iiref vref 0 {fast ? iref_fast : iref_low_power}
Iib_pr ib_pr 0 {fast ? ib_pr_fast : ib_pr_low_power}
* wire loads of the analog top
Cwire_pd pd 0 5f
Cwire_vref vref 0 5f
Cwire_ib_pr ib_pr 0 6f
Cwire_vlog vlog 0 10f

* next stage
Xbuffer vdda 0 vlog vout vout ib_buf en logsense_buf
Iib_buf vdda ib_buf {fast ? ib_buf_fast : ib_buf_low_power}
Cadc vout 0 2p

* photodiode, photocurrent at 10^v(decade) amperes, and a small modulation for the pole
Xphotodiode pd 0 photodiode
Vdecade decade 0 -6
Bphoto pd 0 I = pow(10, v(decade))
Imodulation pd 0 dc 0 ac 0

.control
set num_threads=1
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

  * 10 pA to 1 uA from the top, ten points a decade
  save vlog vref decade
  dc Vdecade -6 -11 -0.1
  let current = exp(2.302585093 * v(decade))
  let vlog = v(vlog)
  let vref = v(vref)
  wrdata model_photoreceptor_{$mode}.dat current vlog vref
  destroy all

  * signal pole at 1 nA
  alter Vdecade dc = -9
  alter Imodulation acmag = 1p
  save vlog
  ac dec 40 100 10meg
  let gain = db(v(vlog))
  meas ac reference find gain at=100
  let edge = reference - 3
  meas ac pole when gain=edge fall=1
  echo "photoreceptor_pole_{$mode}_hz = $&pole"
  alter Imodulation acmag = 0
  alter Vdecade dc = -6
  destroy all
end
.endc
