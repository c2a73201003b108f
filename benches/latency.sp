latency: 100 pA, 300 pA, 1 nA, 3 nA and 10 nA each doubled in 1 us on an armed pixel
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
set wr_singlescale
set wr_vecnames
option numdgt=10

* ln of the photocurrent over 1 nA before and after each run's doubling
set runs = ( latency latency_300p latency_1n latency_3n latency_10n )
set lows = ( -2.302585 -1.203973 0 1.098612 2.302585 )
set highs = ( -1.609438 -0.510826 0.693147 1.791759 2.995732 )
foreach index 1 2 3 4 5
  alterparam pace = $&pace_value
  reset

  * alter rounds the levels to six digits, which moves the event's steps, so the
  * 100 pA run that the latency row reads keeps the source as written
  if $index > 1
    alter @vlight[pwl] = [ 0 $lows[$index] 300u $lows[$index] 301u $highs[$index] ]
  end

  * reset clears the saves and the stop, so both are set again for every run
  save lnip vdd hold req_on req_off ack

  * each run ends at its first request, which is high at 0.95 V for any vdd of the range
  stop when v(req_on) > 0.95
  tran 0.1u 1.4m 0 $ramp_step
  let armed = v(vdd) - v(hold)
  set file = {$runs[$index]}.txt
  wrdata $file v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack)
end
.endc
.end
