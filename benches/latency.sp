latency: 100 pA doubled in 1 us on an armed pixel
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 -2.302585 300u -2.302585 301u -1.609438)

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
save lnip vdd hold req_on req_off ack

* the run ends at the first request, which is high at 0.95 V for any vdd of the range
stop when v(req_on) > 0.95
tran 0.1u 1.4m 0 $ramp_step
let armed = v(vdd) - v(hold)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata latency.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack)
.endc
.end
