threshold: exponential light ramps of +-1000/s through 1 nA
.include $ROOT/benches/threshold_ramps.sp

.control
if $?event_step = 0
  set event_step = 100n
end
if $?ramp_step = 0
  set ramp_step = 0.5u
end
if $?ramp_rate = 0
  set ramp_rate = 1000
end
let pace_value = 20 * $event_step
alterparam pace = $&pace_value
alterparam ramp_rate = $ramp_rate
reset

let stop_time = 200u + 5.4 / $ramp_rate
let sample_stop = 200u + 2.7 / $ramp_rate
save lnip vdd hold req_on req_off ack xpix.vsf xpix.vd xpix.cmp_on xpix.cmp_off mismatch
stop when time > $&sample_stop when v(mismatch) > 1e-5
tran 0.1u $&stop_time 0 $ramp_step
let armed = v(vdd) - v(hold)
let vd = v(xpix.vd)
let cmp_on = v(xpix.cmp_on)
let cmp_off = v(xpix.cmp_off)
let vsf = v(xpix.vsf)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata threshold.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack) vd cmp_on cmp_off vsf v(mismatch)
.endc
.end
