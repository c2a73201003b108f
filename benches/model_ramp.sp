model ramp: the ON ramp of the threshold bench, on transistors, for the model's agreement
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n ramp_rate=1000

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 -1.2 200u -1.2 {200u + 2.6/ramp_rate} 1.4)

.control
set event_step = 100n
set ramp_step = 0.5u
let pace_value = 20 * $event_step
alterparam pace = $&pace_value
reset
save lnip vdd req_on req_off ack xpix.vsf xpix.vd xpix.cmp_on xpix.cmp_off
tran 0.1u 2.9m 0 $ramp_step
let vd = v(xpix.vd)
let cmp_on = v(xpix.cmp_on)
let cmp_off = v(xpix.cmp_off)
let vsf = v(xpix.vsf)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata model_ramp.txt v(lnip) v(vdd) v(req_on) v(req_off) v(ack) vd cmp_on cmp_off vsf
.endc
.end
