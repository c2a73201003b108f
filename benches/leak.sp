leak: drift of vd after a reset at 1 nA, then light ramps each way for the trip steps
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n ramp_at=1

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5u 0.5n 0.5n 5u 10u 24)
ven en_source 0 pwl(0 0 12.5u 0 12.51u {vdd})
vlight lnip 0 pwl(0 0 {ramp_at} 0 {ramp_at + 1m} 1 {ramp_at + 1.1m} 1 {ramp_at + 2.6m} -0.5)

.control
save lnip vdd en armed req_on req_off ack xdut.xpix.vd xdut.xpix.cmp_on xdut.xpix.cmp_off
set wr_singlescale
set wr_vecnames
option numdgt=10

* constant light, long steps
tran 2u 20m 0 20u
let vd = v(xdut.xpix.vd)
wrdata leak_drift.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) vd

* ramps, with the short steps that every event needs
alterparam ramp_at = 400u
reset
tran 0.2u 3.1m 0 200n
let vd = v(xdut.xpix.vd)
let cmp_on = v(xdut.xpix.cmp_on)
let cmp_off = v(xdut.xpix.cmp_off)
wrdata leak_trip.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack) vd cmp_on cmp_off
.endc
.end
