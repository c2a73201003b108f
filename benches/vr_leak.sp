vr_leak: current of each device on vr at balance, 0, 27 and 70 C
.include $ROOT/benches/photodiode.sp

vdd vdd 0 {vdd}

* bias generator, enabled
vbias_en bias_en 0 {vdd}
vboost boost 0 0
xbias vdd 0 bias_en boost vb_pr vb_sf vb_d vb_on vb_off bias_gen

* pixel in reset at 1 nA, which sets the balance
vlight lnip 0 0
xpd pd 0 lnip photodiode
xpix vdd 0 pd 0 vdd vdd vb_pr vb_sf vb_d vb_on vb_off req_on req_off pixel_core
ebal bal 0 xpix.vr 0 1

* each device on vr alone at the balance voltage, current into vr from its vr terminal
ebal_d bal_d 0 bal 0 1
ebal_r bal_r 0 bal 0 1
vin_probe bal_r in_vr 0
xin_amp vdd 0 in_vr bal_d vb_d vb_on diff_amp
vsw_probe bal_r sw_vr 0
xsw vdd 0 sw_vr bal_d vdd reset_switch

.control
set wr_singlescale
foreach celsius 0 27 70
  option temp=$celsius
  op
  let input_fa = -1e15 * i(vin_probe)
  let switch_fa = -1e15 * i(vsw_probe)
  let net_fa = input_fa + switch_fa
  let vsg_mv = 1000 * (v(vdd) - v(bal))
  echo "vr_input_{$celsius}c_fa = $&input_fa"
  echo "vr_switch_{$celsius}c_fa = $&switch_fa"
  echo "vr_net_{$celsius}c_fa = $&net_fa"
  echo "vsg_balance_{$celsius}c_mv = $&vsg_mv"
  destroy all
end
.endc
.end
