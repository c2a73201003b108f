leak: drift of vd after a reset at 1 nA, then a light ramp toward the drift for the trip step
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n ramp_at=1 ramp_span=1.2

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 0 {ramp_at} 0 {ramp_at + abs(ramp_span)*1m} {ramp_span})

.control
if $?event_step = 0
  set event_step = 100n
end
if $?quiet_step = 0
  set quiet_step = 10u
end
set wr_singlescale
set wr_vecnames
option numdgt=10

* constant light
* the drift is slow and no event is expected, so steps may be twice the quiet limit
let drift_step = 2 * $quiet_step
save lnip vdd hold req_on req_off xpix.vd
tran 2u 20m 0 $&drift_step
let armed = v(vdd) - v(hold)
let vd = v(xpix.vd)
wrdata leak_drift.txt v(lnip) v(vdd) armed v(req_on) v(req_off) vd
meas tran vd_early find v(xpix.vd) at=5m
meas tran vd_late find v(xpix.vd) at=19m

* ramp toward the drift, where a rising vd is an off event
if vd_late > vd_early
  alterparam ramp_span = -1.2
end
alterparam ramp_at = 200u
reset
save lnip vdd hold req_on req_off ack xpix.vd xpix.cmp_on xpix.cmp_off
tran 0.1u 1.5m 0 $event_step
let armed = v(vdd) - v(hold)
let vd = v(xpix.vd)
let cmp_on = v(xpix.cmp_on)
let cmp_off = v(xpix.cmp_off)
wrdata leak_trip.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack) vd cmp_on cmp_off
.endc
.end
