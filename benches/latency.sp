latency: 100 pA doubled in 1 us on an armed pixel
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5u 0.5n 0.5n 5u 10u 24)
ven en_source 0 pwl(0 0 12.5u 0 12.51u {vdd})
vlight lnip 0 pwl(0 -2.302585 600u -2.302585 601u -1.609438)

.control
save lnip vdd en armed req_on req_off ack
tran 0.2u 1.8m 0 200n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata latency.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
