handshake: ON request held through a 1 ms acknowledge delay while the light reverses
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=1m

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 0 200u 0 600u 0.4 700u 0.4 1.5m -0.4)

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
tran 0.1u 1.7m 0 $ramp_step
let armed = v(vdd) - v(hold)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata handshake.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack)
.endc
.end
