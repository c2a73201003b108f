* pixel at constant light after armed, then threshold ramps of +-1000/s and +-300/s through 1 nA
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n

* light schedule
* quiet to 1.1 ms for the leak, 2.4 up and 2.8 down at 1000/s, 2.0 up and down at 300/s.
* Each turn holds the light for 200 us, so that the last reset release of a ramp falls
* before the next ramp begins: a release just after a turn catches the photoreceptor
* turning and gave events about 3% short.
.param quiet_end=1.1m flat=200u fast_rate=1000 slow_rate=300
.param fast_up_end={quiet_end + 2.4/fast_rate} fast_down_start={fast_up_end + flat}
.param fast_down_end={fast_down_start + 2.8/fast_rate} slow_up_start={fast_down_end + flat}
.param slow_up_end={slow_up_start + 2.0/slow_rate} slow_down_start={slow_up_end + flat}
.param slow_down_end={slow_down_start + 2.0/slow_rate}

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 -1.2 {quiet_end} -1.2 {fast_up_end} 1.2 {fast_down_start} 1.2 {fast_down_end} -1.6
+ {slow_up_start} -1.6 {slow_up_end} 0.4 {slow_down_start} 0.4 {slow_down_end} -1.6)

* fast ramp pacer
* The deck's step limit is the slow ramps' one. A second pacer pair of period fast_pace,
* switched on over the 1000/s ramps alone, holds the steps there near fast_pace/34, and
* each deck sets fast_pace to 34 times ramp_step.
.param fast_pace=17u
vfast_window fast_window 0 pwl(0 0 {quiet_end - 20u} 0 {quiet_end - 10u} 1 {fast_down_end + 10u} 1 {fast_down_end + 20u} 0)
bfast_pace fast_pacer 0 v=v(fast_window)*sin(2*pi*time/{fast_pace})
cfast_pace fast_pacer 0 1p
bfast_pace2 fast_pacer2 0 v=v(fast_window)*cos(2*pi*time/{fast_pace})
cfast_pace2 fast_pacer2 0 1p
