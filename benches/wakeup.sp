wakeup: power-down to armed at 100 pA, then constant light
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
* the clock stops one cycle after armed, since every edge costs about 200 time points
vclk clk_source 0 pulse(0 {vdd} 5u 0.5n 0.5n 5u 10u 20)
ven en_source 0 pwl(0 0 22.5u 0 22.51u {vdd})
vlight lnip 0 dc -2.302585

.control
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
.endc
.end
