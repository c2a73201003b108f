handshake: ON request held through a 1 ms acknowledge delay while the light reverses
.include $ROOT/benches/fixture.sp
.param arbiter_delay=1m

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5u 0.5n 0.5n 5u 10u 24)
ven en_source 0 pwl(0 0 12.5u 0 12.51u {vdd})
vlight lnip 0 pwl(0 0 400u 0 800u 0.4 900u 0.4 1.3m -0.4)

.control
save lnip vdd en armed req_on req_off ack
tran 0.2u 2.2m 0 200n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata handshake.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack)
.endc
.end
