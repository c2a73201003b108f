wakeup_step: a light step of 1.5 thresholds each way 5 us after armed, at 100 pA
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/step_governor.sp
.param arbiter_delay=100n
.param light_step=0

vsupply vdd 0 {vdd}
* the clock stops one cycle after armed, since every edge costs about 200 time points
vclk clk_source 0 pulse(0 {vdd} 5u 0.5n 0.5n 5u 10u 20)
ven en_source 0 pwl(0 0 22.5u 0 22.51u {vdd})

* light step 5 us after armed, 1 us long
* The step is timed from armed within the same run, so that no run of its own
* is spent finding armed first.  since_armed counts microseconds in volts.
bsince 0 since_armed i=1u*max(0, tanh((v(armed)/{vdd} - 0.5)/0.05))
csince since_armed 0 1p
blight lnip 0 v=-2.302585 + {light_step}*min(1, max(0, v(since_armed) - 5))

.control
if $?event_step = 0
  set event_step = 100n
end
if $?ramp_step = 0
  set ramp_step = 0.5u
end
let pace_value = 20 * $event_step
alterparam pace = $&pace_value
set wr_singlescale
set wr_vecnames
option numdgt=10

* each step followed for 300 us
save lnip vdd en armed req_on req_off ack
alterparam light_step = -0.375
reset
stop when v(since_armed) > 306
tran 0.1u 1m 0 $ramp_step
wrdata wakeup_down.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
alterparam light_step = 0.375
reset
stop when v(since_armed) > 306
tran 0.1u 1m 0 $ramp_step
wrdata wakeup_up.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
