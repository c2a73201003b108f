threshold: exponential light ramps of +-1000/s through 1 nA
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 -1.2 200u -1.2 2.6m 1.2 5.2m -1.4)

.control
if $?event_step = 0
  set event_step = 100n
end
if $?ramp_step = 0
  set ramp_step = 0.5u
end
let pace_value = 20 * $event_step
alterparam pace = $&pace_value
reset
save lnip vdd hold req_on req_off ack xpix.vd xpix.cmp_on xpix.cmp_off
tran 0.1u 5.2m 0 $ramp_step
let armed = v(vdd) - v(hold)
let vd = v(xpix.vd)
let cmp_on = v(xpix.cmp_on)
let cmp_off = v(xpix.cmp_off)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata threshold.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack) vd cmp_on cmp_off
.endc
.end
