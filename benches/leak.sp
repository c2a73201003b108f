leak: drift of vd after a reset at 1 nA, then one ramp each way for the trip steps
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5u 5n 5n 5u 10u 24)
ven en_source 0 pwl(0 0 10u 0 10.01u {vdd})
vlight lnip 0 pwl(0 0 20.3m 0 21.3m 1 21.4m 1 22.9m -0.5)

.control
save lnip vdd en armed req_on req_off ack xdut.xpix.vd xdut.xpix.cmp_on xdut.xpix.cmp_off
tran 2u 23m 0 20u
let vd = v(xdut.xpix.vd)
let cmp_on = v(xdut.xpix.cmp_on)
let cmp_off = v(xdut.xpix.cmp_off)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata leak.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack) vd cmp_on cmp_off
.endc
.end
