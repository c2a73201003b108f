model differencing amplifier: reset release, then a small light ramp up and back that trips no comparator
.include $ROOT/benches/model_fixture.sp
.param ramp_rate=1000

vhold hold 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vlight lnip 0 pwl(0 0 200u 0 {200u + 0.12/ramp_rate} 0.12 600u 0.12 {600u + 0.12/ramp_rate} 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save lnip hold xpix.vsf xpix.vd xpix.cmp_on xpix.cmp_off
tran 0.1u 900u 0 0.25u
wrdata model_amp.txt v(lnip) v(hold) v(xpix.vsf) v(xpix.vd) v(xpix.cmp_on) v(xpix.cmp_off)
.endc
.end
