startup: supply ramp with en low, en high, then en low and high again
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 pwl(0 0 10u {vdd})
vclk_first clk_source clk_idle pulse(0 {vdd} 35u 0.5n 0.5n 5u 10u 24)
vclk_second clk_idle 0 pulse(0 {vdd} 705u 0.5n 0.5n 5u 10u 24)
ven en_source 0 pwl(0 0 30u 0 30.01u {vdd} 500u {vdd} 500.01u 0 700u 0 700.01u {vdd})
vlight lnip 0 dc 0

.control
save vdd en armed xdut.xbias.rm_top xdut.xbias.rm_bot
tran 0.5u 1.2m 0 1u
let master = v(xdut.xbias.rm_top) - v(xdut.xbias.rm_bot)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.txt v(vdd) v(en) v(armed) master
.endc
.end
