off_trip: OFF comparator trip above balance and reset switch current into vr against vd, at 0, 27 and 70 C
* bias_gen and pixel_core at 1 nA in reset give the balance.  A copy of the
* OFF comparator with a copy of its gain stage takes vd from a swept source, and
* a copy of the open reset switch sits between that source and a probe held at
* the balance, which reads the switch's current into vr at each vd.
.include $ROOT/benches/photodiode.sp

vsupply vdd 0 {vdd}
vlight lnip 0 dc 0
xbias vdd 0 vdd 0 vb_pr vb_sf vb_d vb_on vb_off bias_gen
xpix vdd 0 pd 0 vdd vdd vb_pr vb_sf vb_d vb_on vb_off req_on req_off pixel_core
xpd pd 0 lnip photodiode

vx vx 0 1
xoff vdd 0 vx cmp_off vb_off vb_on comparator_off
xgof_p1 gof cmp_off vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xgof_p2 a_off cmp_off gof vdd sg13_lv_pmos w=0.15u l=0.13u
xgof_n a_off cmp_off t_off 0 sg13_lv_nmos w=0.15u l=0.13u
xgof_t t_off vb_on 0 0 sg13_lv_nmos w=0.5u l=0.13u

vbal bal 0 1
vprobe bal probe 0
xsw vdd 0 probe vx vdd 0 reset_switch

.control
foreach celsius 0 27 70
  option temp=$celsius
  op
  let balance = v(xpix.vd)
  set balance = "$&balance"
  alter vbal dc = $balance
  let top = v(vdd) - 0.005
  dc vx 0.3 $&top 0.0005
  let half = v(vdd)[0] / 2
  meas dc trip when v(a_off) = $&half cross=1
  meas dc switch_at_balance find i(vprobe) when v(vx) = $balance
  meas dc switch_at_trip find i(vprobe) when v(vx) = $&trip
  let step_mv = 1000 * (trip - $balance)
  let vsg_trip_mv = 1000 * (v(vdd)[0] - trip)
  let switch_balance_fa = -1e15 * switch_at_balance
  let switch_trip_fa = -1e15 * switch_at_trip
  echo "off_step_{$celsius}c_mv = $&step_mv"
  echo "off_trip_vsg_{$celsius}c_mv = $&vsg_trip_mv"
  echo "switch_vr_balance_{$celsius}c_fa = $&switch_balance_fa"
  echo "switch_vr_trip_{$celsius}c_fa = $&switch_trip_fa"
  destroy all
end
.endc
.end
