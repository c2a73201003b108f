drift: threshold ramps at 0, 27 and 70 C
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
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach celsius 0 27 70
  option temp=$celsius
  save lnip vdd hold req_on req_off ack xpix.vd xpix.vr xpix.cmp_on xpix.cmp_off @n.xpix.xcon.xin.nsg13_lv_pmos[ids] @n.xpix.xcon.xin.nsg13_lv_pmos[gm]
  tran 0.1u 5.2m 0 $ramp_step
  let armed = v(vdd) - v(hold)
  let vd = v(xpix.vd)
  let vr = v(xpix.vr)
  let cmp_on = v(xpix.cmp_on)
  let cmp_off = v(xpix.cmp_off)
  let on_input_ids = @n.xpix.xcon.xin.nsg13_lv_pmos[ids]
  let on_input_gm = @n.xpix.xcon.xin.nsg13_lv_pmos[gm]
  wrdata drift_{$celsius}.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack) vd vr cmp_on cmp_off on_input_ids on_input_gm
  destroy all
end
.endc
.end
