channel: supply ramp with en low, wake-up, x4 light ramp, /4 light ramp
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 pwl(0 0 20u {vdd})
vclk clk_source 0 pulse(0 {vdd} 45u 0.5n 0.5n 5u 10u 24)
ven en_source 0 pwl(0 0 40u 0 40.01u {vdd})
vlight lnip 0 pwl(0 0 400u 0 1.786294m 1.386294 2.1m 1.386294 3.486294m 0)

.control
save lnip vdd en armed req_on req_off ack
tran 0.2u 3.8m 0 200n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata channel.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
