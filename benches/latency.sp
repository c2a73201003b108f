latency: 100 pA, 300 pA, 1 nA, 3 nA and 10 nA each doubled in 1 us on an armed pixel
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n
.param light_base=-2.302585

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 {light_base} 300u {light_base} 301u {light_base + 0.693147})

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

* one transient for each photocurrent, the latency row's 100 pA first
foreach light 100p 300p 1n 3n 10n
  let light_value = ln($light / 1n)
  alterparam pace = $&pace_value
  alterparam light_base = $&light_value
  reset

  * reset clears the saves and the stop, so both are set again for every run
  save lnip vdd hold req_on req_off ack

  * each run ends at its first request, which is high at 0.95 V for any vdd of the range
  stop when v(req_on) > 0.95
  tran 0.1u 1.4m 0 $ramp_step
  let armed = v(vdd) - v(hold)

  set file = latency_{$light}.txt
  if $light = 100p
    set file = latency.txt
  end
  wrdata $file v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack)
end
.endc
.end
