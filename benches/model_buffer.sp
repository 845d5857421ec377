logsense model parameters: output buffer alone

* ib_buf comes from the bias generator's own run at this corner. The buffer has a supply of its own, so
* the current of Vbuffer_supply is its tail current, which sets the slew rate into the ADC input.
.param fast=1

Vdda vdda 0 {vdd}
Vbuffer_supply buffer_supply 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Xen_driver en_source en vddd 0 pin_driver

Vinput input 0 dc {fast ? level_fast : level_low_power} ac 0
Xbuffer buffer_supply 0 input vout vout ib_buf en logsense_buf
Iib_buf vdda ib_buf {fast ? ib_buf_fast : ib_buf_low_power}
Cwire_ib_buf ib_buf 0 6f
Cwire_vout vout 0 10f
Cadc vout 0 2p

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

  save vout input i(Vbuffer_supply)
  dc Vinput 1.0 0.2 -0.005
  let offset = v(vout) - v(input)
  let tail = -i(Vbuffer_supply)
  wrdata model_buffer_{$mode}.dat offset tail
  destroy all

  * pole at the level of iref, the source's own value once the sweep is over
  alter Vinput acmag = 1
  save vout
  ac dec 40 1k 1g
  let gain = db(v(vout))
  meas ac reference find gain at=1k
  let edge = reference - 3
  meas ac pole when gain=edge fall=1
  echo "buffer_pole_{$mode}_hz = $&pole"
  alter Vinput acmag = 0
  destroy all
end
.endc
