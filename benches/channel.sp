channel: supply ramp with en low, wake-up, x4 light ramp, /4 light ramp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/step_governor.sp
.param arbiter_delay=100n

vsupply vdd 0 pwl(0 0 20u {vdd})
* the clock stops one cycle after armed, since every edge costs about 200 time points
vclk clk_source 0 pulse(0 {vdd} 45u 0.5n 0.5n 5u 10u 18)
ven en_source 0 pwl(0 0 40u 0 40.01u {vdd})
vlight lnip 0 pwl(0 0 300u 0 993.147u 1.386294 1.2m 1.386294 1.893147m 0)

.control
if $?event_step = 0
  set event_step = 100n
end
if $?ramp_step = 0
  set ramp_step = 0.5u
end
let pace_value = 20 * $event_step
alterparam pace = $&pace_value
reset
save lnip vdd en armed req_on req_off ack
tran 0.1u 2.2m 0 $ramp_step
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata channel.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
