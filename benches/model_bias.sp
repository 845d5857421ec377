logsense model parameters: bias generator alone

* Loads are copies of the next stages' input devices: the photoreceptor's amplifier bias diode on
* ib_pr and the buffer's tail reference on ib_buf. The iref pin is swept over the range that vref
* spans at the corners, so the photoreceptor run can read iref at its own vref.
.param fast=1

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Vmode mode_source 0 {vdd*fast}
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

Xbias vdda 0 en mode ready ib_pr ib_buf iref vmid ib_tc logsense_bias

* next stages
Vib_pr_sense ib_pr_load ib_pr 0
Xpr_load ib_pr_load ib_pr_load vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u
Vib_buf_sense ib_buf ib_buf_load 0
Xbuf_load ib_buf_load ib_buf_load 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vvref iref 0 0.5
Cwire_vmid vmid 0 8f
Cwire_ready ready 0 5f
Cwire_ib_pr ib_pr 0 6f
Cwire_ib_buf ib_buf 0 6f
* ib_tc carries only its wire load, as in the analog top
Cwire_ib_tc ib_tc 0 6f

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

  * from the top, so each point starts from its neighbour
  dc Vvref 0.95 0.15 -0.025
  let pin = v(iref)
  let iref = -i(Vvref)
  let ib_pr = i(Vib_pr_sense)
  let ib_buf = i(Vib_buf_sense)
  let vmid_ratio = v(vmid) / v(vdda)
  let ready = v(ready) / v(vdda)
  wrdata model_bias_{$mode}.dat pin iref ib_pr ib_buf vmid_ratio ready
  destroy all
end
.endc
