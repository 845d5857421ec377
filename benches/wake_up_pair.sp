logsense two wake-ups of the channel, the second after a short bias-off gap

.include circuits/logsense_afe.spice
.include benches/photodiode.spice
.include benches/driver.spice

* Defaults, overridden by signoff's --at. mode is high for fast, and mode_change set to 1 runs the
* second interval in the other mode, as a pending start with the other mode does.
.param vdd=1.2
.param mode=1 mode_change=0 current=10n
.param first=50u gap=2u second=50u step=10n

* The transient starts from the operating point with en low, the bias-off steady state, and enables
* after 2 us. The mode pin changes halfway through the gap, one clock after bias_en falls at a 2 us gap.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en_source 0 pwl(0 0 2u 0 {2u + 10n} {vdd} {2u + first} {vdd} {2u + first + 10n} 0
+ {2u + first + gap} 0 {2u + first + gap + 10n} {vdd})
Vmode mode_source 0 pwl(0 {vdd*mode} {2u + first + gap/2} {vdd*mode}
+ {2u + first + gap/2 + 10n} {vdd*abs(mode - mode_change)})
Xen_driver en_source en vddd 0 pin_driver
Xmode_driver mode_source mode vddd 0 pin_driver

* channel and ADC input
Xafe vdda 0 pd vout en mode logsense_afe
Cadc vout 0 2p

Xphotodiode pd 0 photodiode
Iphoto pd 0 {current}

.tran {step} {2u + first + gap + second} 0 {step}

.control
set wr_singlescale
set wr_vecnames
save vout pd en vddd
run

* enable and disable edges, the driver's output crossing half the supply
meas tran logic_supply find v(vddd) at=1u
let half_supply = logic_supply / 2
meas tran enable_first when v(en)=$&half_supply rise=1
meas tran disable_first when v(en)=$&half_supply fall=1
meas tran enable_second when v(en)=$&half_supply rise=2
meas tran pd_enable_first find v(pd) at=enable_first
meas tran pd_enable_second find v(pd) at=enable_second
let pd_at_first_enable_mv = pd_enable_first * 1000
let pd_at_second_enable_mv = pd_enable_second * 1000
print pd_at_first_enable_mv pd_at_second_enable_mv

* Each interval is timed against its own last value. The first ends 20 ns before en falls.
let end_first = disable_first - 20n
meas tran vout_end_first find v(vout) at=$&end_first
let vout_end_second = v(vout)[length(time) - 1]
let first_final_mv = vout_end_first * 1000
let second_final_mv = vout_end_second * 1000
print first_final_mv second_final_mv

* Drift over the last fifth of each interval, which must be small for its last value to count as final.
let tail_first = end_first - (end_first - enable_first) / 5
meas tran vout_tail_first find v(vout) at=$&tail_first
let tail_second = time[length(time) - 1] - (time[length(time) - 1] - enable_second) / 5
meas tran vout_tail_second find v(vout) at=$&tail_second
let first_drift_mv = (vout_end_first - vout_tail_first) * 1000
let second_drift_mv = (vout_end_second - vout_tail_second) * 1000
print first_drift_mv second_drift_mv
echo "enable_first_s = $&enable_first"
echo "enable_second_s = $&enable_second"

* one data file for each interval, on an even grid
set measured = $curplot
linearize
set record = $curplot
let grid = time[1] - time[0]
let last_first = floor(({$measured}.end_first - time[0]) / grid)
let begin_second = floor(({$measured}.enable_second - 1u - time[0]) / grid)
let last_second = length(time) - 1
let time_first = time[0, last_first]
let vout_first = v(vout)[0, last_first]
let time_second = time[begin_second, last_second]
let vout_second = v(vout)[begin_second, last_second]

setplot new
let time = {$record}.time_first
let vout = {$record}.vout_first
setscale time
wrdata wake_up_pair_first.dat vout

setplot new
let time = {$record}.time_second
let vout = {$record}.vout_second
setscale time
wrdata wake_up_pair_second.dat vout
.endc
