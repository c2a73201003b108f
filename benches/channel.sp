channel: supply ramp with en low, wake-up, x4 light ramp, /4 light ramp
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 pwl(0 0 20u {vdd})
vclk clk_source 0 pulse(0 {vdd} 45u 0.5n 0.5n 5u 10u 24)
ven en_source 0 pwl(0 0 40u 0 40.01u {vdd})
vlight lnip 0 pwl(0 0 300u 0 993.147u 1.386294 1.2m 1.386294 1.893147m 0)

.control
if $?event_step = 0
  set event_step = 100n
end
save lnip vdd en armed req_on req_off ack
tran 0.1u 2.2m 0 $event_step
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata channel.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
