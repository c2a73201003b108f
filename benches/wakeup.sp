wakeup: power-down to armed at 100 pA, then constant light, then a light step each way
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n
.param light_step=0 step_at=1

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5u 0.5n 0.5n 5u 10u 24)
ven en_source 0 pwl(0 0 22.5u 0 22.51u {vdd})
vlight lnip 0 pwl(0 -2.302585 {step_at} -2.302585 {step_at + 1u} {-2.302585 + light_step})

.control
if $?event_step = 0
  set event_step = 100n
end
if $?quiet_step = 0
  set quiet_step = 10u
end
save lnip vdd en armed req_on req_off ack xdut.xpix.vp
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1u 5m 0 $quiet_step
let vp = v(xdut.xpix.vp)
wrdata wakeup.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack) vp
meas tran armed_at when v(armed)=0.5 rise=1

* light steps of 1.5 thresholds, 5 us after armed, each followed for 300 us
let step_time = armed_at + 5u
let step_end = armed_at + 305u
alterparam step_at = $&step_time
alterparam light_step = -0.375
reset
tran 0.1u $&step_end 0 $event_step
wrdata wakeup_down.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
alterparam light_step = 0.375
reset
tran 0.1u $&step_end 0 $event_step
wrdata wakeup_up.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
