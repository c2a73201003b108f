latency: 100 pA doubled in 1 us on an armed pixel
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5u 5n 5n 5u 10u 24)
ven en_source 0 pwl(0 0 10u 0 10.01u {vdd})
vlight lnip 0 pwl(0 -2.302585 600u -2.302585 601u -1.609438)

.control
save lnip vdd en armed req_on req_off ack
tran 0.5u 1.8m 0 2u
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata latency.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
