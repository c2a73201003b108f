leak: drift of vd after a reset at 1 nA, then a light ramp toward the drift for the trip step
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n ramp_at=1 ramp_span=1.2

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 0 {ramp_at} 0 {ramp_at + abs(ramp_span)*1m} {ramp_span})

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
if $?quiet_step = 0
  set quiet_step = 10u
end
set wr_singlescale
set wr_vecnames
option numdgt=10

* constant light
* steps may be twice the quiet limit until an event nears, when the governor
* holds them near event_step. the first request after armed ends the run
let drift_step = 2 * $quiet_step
save lnip vdd hold req_on req_off xpix.vd xpix.cmp_on xpix.cmp_off
stop when time > 200u when v(req_on) > 1.0
stop when time > 200u when v(req_off) > 1.0
tran 2u 20m 0 $&drift_step
let armed = v(vdd) - v(hold)
let vd = v(xpix.vd)
let cmp_on = v(xpix.cmp_on)
let cmp_off = v(xpix.cmp_off)
wrdata leak_drift.txt v(lnip) v(vdd) armed v(req_on) v(req_off) vd cmp_on cmp_off
let drift_end = time[length(time) - 1]
let vd_end = vd[length(time) - 1]
meas tran vd_armed find v(xpix.vd) at=180u

* ramp toward the drift for the trip step, where a rising vd is an off event
if vd_end > vd_armed
  alterparam ramp_span = -1.2
end
if drift_end > 19.9m
  alterparam ramp_at = 200u
  reset
  save lnip vdd hold req_on req_off ack xpix.vd xpix.cmp_on xpix.cmp_off
  tran 0.1u 1.5m 0 $ramp_step
  let armed = v(vdd) - v(hold)
  let vd = v(xpix.vd)
  let cmp_on = v(xpix.cmp_on)
  let cmp_off = v(xpix.cmp_off)
  wrdata leak_trip.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack) vd cmp_on cmp_off
end
.endc
.end
