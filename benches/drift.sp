drift: leak and threshold ramps at two rates, at 0, 27 and 70 C
.include $ROOT/benches/drift_ramps.sp

.control
if $?event_step = 0
  set event_step = 100n
end
if $?ramp_step = 0
  set ramp_step = 0.5u
end
if $?slow_ramp_step = 0
  set slow_ramp_step = 3.2u
end
let pace_value = 20 * $event_step
alterparam pace = $&pace_value
let fast_pace_value = 34 * $ramp_step
alterparam fast_pace = $&fast_pace_value
reset
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach celsius 0 27 70
  option temp=$celsius
  save lnip vdd hold req_on req_off ack xpix.vd xpix.vr xpix.cmp_on xpix.cmp_off
  tran 0.1u 20.24m 0 $slow_ramp_step
  let armed = v(vdd) - v(hold)
  let vd = v(xpix.vd)
  let vr = v(xpix.vr)
  let cmp_on = v(xpix.cmp_on)
  let cmp_off = v(xpix.cmp_off)
  wrdata drift_{$celsius}.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack) vd vr cmp_on cmp_off
  destroy all
end
.endc
.end
