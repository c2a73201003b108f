trip: first ON and OFF event of the pixel core after its reset, on exponential light ramps through 1 nA
.include $ROOT/circuits/bias_gen.sp
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n ramp_rate=500

* ramps of 500/s
* Against 1000/s this halves the amplifier and photoreceptor lag in the steps
* while the leak toward the ON trip stays near 4% of them at tt.  The up ramp
* reaches 0.45, so that a trip a third above the window still fires and the
* first release leaves too little rise for a second ON event; the down ramp
* ends at -0.10, as far below that release as such an OFF trip needs.
vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 0 200u 0 {200u + 0.45/ramp_rate} 0.45 {200u + 1.0/ramp_rate} -0.10)

.control
if $?event_step = 0
  set event_step = 100n
end
if $?ramp_step = 0
  set ramp_step = 0.5u
end
if $?ramp_rate = 0
  set ramp_rate = 500
end
let pace_value = 20 * $event_step
alterparam pace = $&pace_value
alterparam ramp_rate = $ramp_rate
reset
save lnip vdd hold req_on req_off ack

* the run ends at the first OFF request, which is high at 0.95 V for any vdd of the range
stop when v(req_off) > 0.95
let stop_time = 300u + 1.0 / $ramp_rate
tran 0.1u $&stop_time 0 $ramp_step
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata trip.txt v(lnip) v(vdd) v(hold) v(req_on) v(req_off) v(ack)
.endc
.end
