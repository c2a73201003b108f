wakeup_step: a light step of 1.5 thresholds each way 5 us after armed, at 100 pA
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
set wr_singlescale
set wr_vecnames
option numdgt=10

* armed time, at long steps with the light constant
save armed
tran 1u 400u 0 $quiet_step
meas tran armed_at when v(armed)=0.5 rise=1

* each step followed for 300 us
* reset clears the vectors, so the end time is kept in a variable
let step_time = armed_at + 5u
let step_end = armed_at + 305u
set step_end = "$&step_end"
alterparam step_at = $&step_time
alterparam light_step = -0.375
reset
save lnip vdd en armed req_on req_off ack
tran 0.1u $step_end 0 $event_step
wrdata wakeup_down.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
alterparam light_step = 0.375
reset
tran 0.1u $step_end 0 $event_step
wrdata wakeup_up.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
