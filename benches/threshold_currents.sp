threshold_currents: the threshold ramps with the comparators' device currents, schematic only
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

* the comparators' device currents give their static trip
save @n.xpix.xcon.xin.nsg13_lv_pmos[ids] @n.xpix.xcon.xin.nsg13_lv_pmos[gm] @n.xpix.xcon.xcas.nsg13_lv_nmos[ids]
save @n.xpix.xcoff.xin1.nsg13_lv_pmos[ids] @n.xpix.xcoff.xin2.nsg13_lv_pmos[ids] @n.xpix.xcoff.xin3.nsg13_lv_pmos[ids] @n.xpix.xcoff.xcas.nsg13_lv_nmos[ids]
save @n.xpix.xcoff.xin1.nsg13_lv_pmos[gm] @n.xpix.xcoff.xin2.nsg13_lv_pmos[gm] @n.xpix.xcoff.xin3.nsg13_lv_pmos[gm]
stop when time > $&sample_stop when v(mismatch) > 1e-5
tran 0.1u $&stop_time 0 $ramp_step
let armed = v(vdd) - v(hold)
let vd = v(xpix.vd)
let cmp_on = v(xpix.cmp_on)
let cmp_off = v(xpix.cmp_off)
let vsf = v(xpix.vsf)
let on_input_ids = @n.xpix.xcon.xin.nsg13_lv_pmos[ids]
let on_input_gm = @n.xpix.xcon.xin.nsg13_lv_pmos[gm]
let on_sink_ids = @n.xpix.xcon.xcas.nsg13_lv_nmos[ids]
let off_input_ids = @n.xpix.xcoff.xin1.nsg13_lv_pmos[ids] + @n.xpix.xcoff.xin2.nsg13_lv_pmos[ids] + @n.xpix.xcoff.xin3.nsg13_lv_pmos[ids]
let off_input_gm = @n.xpix.xcoff.xin1.nsg13_lv_pmos[gm] + @n.xpix.xcoff.xin2.nsg13_lv_pmos[gm] + @n.xpix.xcoff.xin3.nsg13_lv_pmos[gm]
let off_sink_ids = @n.xpix.xcoff.xcas.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata threshold.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack) vd cmp_on cmp_off vsf on_input_ids on_input_gm on_sink_ids off_input_ids off_input_gm off_sink_ids v(mismatch)
.endc
.end
