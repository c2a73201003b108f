drift: threshold ramps at 0, 27 and 70 C
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5u 0.5n 0.5n 5u 10u 24)
ven en_source 0 pwl(0 0 12.5u 0 12.51u {vdd})
vlight lnip 0 pwl(0 -1.2 300u -1.2 2.7m 1.2 2.8m 1.2 5.2m -1.2)

.control
save lnip vdd en armed req_on req_off ack xdut.xpix.vd xdut.xpix.cmp_on xdut.xpix.cmp_off
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach celsius 0 27 70
  option temp=$celsius
  tran 0.2u 5.25m 0 200n
  let vd = v(xdut.xpix.vd)
  let cmp_on = v(xdut.xpix.cmp_on)
  let cmp_off = v(xdut.xpix.cmp_off)
  wrdata drift_{$celsius}.txt v(lnip) v(vdd) v(en) v(armed) v(req_on) v(req_off) v(ack) vd cmp_on cmp_off
  destroy all
end
.endc
.end
