matching: share of each mismatch draw in sigma(ln N_ON), bias_gen and the pixel at balance
.include $ROOT/benches/photodiode.sp
.param theta_on=0.245

* kit pelgrom figures, V um
.param pelgrom_n=3.9m pelgrom_p=2.2m

vdd vdd 0 {vdd}

* parameters for the control block
vtheta theta 0 {theta_on}
vpelgrom_n pelgrom_n 0 {pelgrom_n}
vpelgrom_p pelgrom_p 0 {pelgrom_p}

* bias generator, enabled
vbias_en bias_en 0 {vdd}
vboost boost 0 0
xbias vdd 0 bias_en boost vb_pr vb_sf vb_d vb_on vb_off bias_gen

* pixel in reset at 1 nA, which sets the balance
vlight lnip 0 0
xpd pd 0 lnip photodiode
xpix vdd 0 pd 0 vdd vdd vb_pr vb_sf vb_d vb_on vb_off req_on req_off pixel_core

* vd forced through 1 ohm for the trip sweep, open at balance
vforce force 0 0
rforce force xpix.vd 1e15

.control
set wr_singlescale

* balance
op
let vdd_v = v(vdd)
let theta = v(theta)
let pelgrom_n = v(pelgrom_n)
let pelgrom_p = v(pelgrom_p)
let v_bal = v(xpix.vr)
let vsg_bal = vdd_v - v_bal

* gm/I and sigma(V_T) of each draw
* a stack of four is four draws of one device each, a device with m is one
* draw over its whole area, and a stack's current moves by the mean of its
* offsets
foreach out xd xon xoff xsf xfeed xp_diode xp_k
  set name = "@n.xbias.{$out}.nsg13_lv_pmos"
  let area_$out = 1e12 * {$name}[w] * {$name}[l] * {$name}[mult]
  let sigma_$out = pelgrom_p / sqrt(area_$out)
  let gm_i_$out = abs({$name}[gm] / {$name}[ids])
  let ids_$out = abs({$name}[ids])
end
set labels = ( amp_input on_input )
set paths = ( xpix.xamp.xin xpix.xcon.xin )
let k = 1
while k le 2
  set label = $labels[$&k]
  set name = "@n.{$paths[$&k]}.nsg13_lv_pmos"
  let area_$label = 1e12 * {$name}[w] * {$name}[l] * {$name}[mult]
  let sigma_$label = pelgrom_p / sqrt(area_$label)
  let gm_i_$label = abs({$name}[gm] / {$name}[ids])
  let k = k + 1
end
set labels = ( ref_d amp_sink ref_on on_sink n_diode n_copy )
set paths = ( xbias.xref_d xpix.xamp.xsink xbias.xref_on xpix.xcon.xsink xbias.xn_diode xbias.xn_copy )
set counts = ( 4 4 4 4 8 8 )
let k = 1
while k le 6
  set label = $labels[$&k]
  set path = $paths[$&k]
  set count = $counts[$&k]
  let g2 = 0
  let area = 0
  let index = 1
  while index le $count
    set name = "@n.{$path}.xn{$&index}.nsg13_lv_nmos"
    let g2 = g2 + ({$name}[gm] / {$name}[ids])^2
    let area = area + 1e12 * {$name}[w] * {$name}[l] * {$name}[mult]
    let index = index + 1
  end
  let gm_i_$label = sqrt(g2 / $count)
  let sigma_$label = pelgrom_n / sqrt(area)
  let area_$label = area
  let k = k + 1
end
let gm_i_amp = gm_i_amp_input
let i_d = abs(@n.xpix.xamp.xin.nsg13_lv_pmos[ids])
let i_feed = ids_xfeed
let c_ratio = @c.xpix.xcap.xc2.c1[capacitance] / @c.xpix.xcap.xc1.c1[capacitance]
set bal_plot = $curplot

* front-end gain
* ln intensity steps of 0.1 either side of 1 nA, with the pixel still in reset
dc vlight -0.1 0.1 0.1
set light_plot = $curplot
setplot $bal_plot
let front_end_mv = 1000 * ({$light_plot}.v(xpix.vsf)[2] - {$light_plot}.v(xpix.vsf)[0]) / 0.2

* on trip
* vd is forced from the balance downward, so each point starts from the last
alter rforce resistance = 1
let sweep_stop = v_bal - 0.15
set sweep_start = "$&v_bal"
set sweep_stop = "$&sweep_stop"
save force xpix.cmp_on @n.xpix.xcon.xin.nsg13_lv_pmos[gm] @n.xpix.xcon.xin.nsg13_lv_pmos[ids] @n.xpix.xcon.xsink.xn1.nsg13_lv_nmos[gm] @n.xpix.xcon.xsink.xn1.nsg13_lv_nmos[ids]
dc vforce $sweep_start $sweep_stop -0.5m
set dc_plot = $curplot
let half = {$bal_plot}.vdd_v / 2
set half = "$&half"
let con = v(xpix.cmp_on)
let force = v(force)
let gm_in = abs(@n.xpix.xcon.xin.nsg13_lv_pmos[gm] / @n.xpix.xcon.xin.nsg13_lv_pmos[ids])
let gm_sink = abs(@n.xpix.xcon.xsink.xn1.nsg13_lv_nmos[gm] / @n.xpix.xcon.xsink.xn1.nsg13_lv_nmos[ids])
let i_in = abs(@n.xpix.xcon.xin.nsg13_lv_pmos[ids])
meas dc v_trip find force when con=half cross=1
meas dc gm_i_trip find gm_in when con=half cross=1
meas dc gm_i_on_sink find gm_sink when con=half cross=1
meas dc i_on find i_in when con=half cross=1
setplot $bal_plot
let v_trip = {$dc_plot}.v_trip
let gm_i_trip = {$dc_plot}.gm_i_trip
let gm_i_on_sink = {$dc_plot}.gm_i_on_sink
let i_on = {$dc_plot}.i_on

* response to single draws
* each draw is moved by one sigma from balance and restored. the kit also
* draws l and w of every device, which move the short stacks and the narrow
* inputs through short and narrow channel effects that no w/l formula gives
alter rforce resistance = 1e15
save all
let vb_d0 = v(vb_d)
set vb_d0 = "$&vb_d0"
let vb_on0 = v(vb_on)
set vb_on0 = "$&vb_on0"
set vsg0 = "$&vsg_bal"
set feed0 = "$&i_feed"
set labels = ( ref_d ref_on )
set paths = ( xbias.xref_d xbias.xref_on )
set lines = ( vb_d vb_on )
set bases = ( $vb_d0 $vb_on0 )
let k = 1
while k le 2
  set label = $labels[$&k]
  set path = $paths[$&k]
  set line = $lines[$&k]
  set base = $bases[$&k]
  let vt_sum = 0
  let l_sum = 0
  let index = 1
  while index le 4
    set name = "@n.{$path}.xn{$&index}.nsg13_lv_nmos"
    let vt0 = {$name}[delvto]
    let l0 = {$name}[l]
    let moved = vt0 + 2 * sigma_{$label}
    alter {$name}[delvto] = $&moved
    op
    let shift = v({$line}) - $base
    set shift = "$&shift"
    setplot $bal_plot
    let vt_sum = vt_sum + ($shift)^2
    alter {$name}[delvto] = $&vt0
    let moved = l0 + 2n
    alter {$name}[l] = $&moved
    op
    let shift = v({$line}) - $base
    set shift = "$&shift"
    setplot $bal_plot
    let l_sum = l_sum + ($shift)^2
    alter {$name}[l] = $&l0
    let index = index + 1
  end
  let vt_{$label} = sqrt(vt_sum)
  let l_{$label} = sqrt(l_sum)
  let k = k + 1
end

* master and feed, through the feed current
let common_sum = 0
foreach out xp_diode xp_k xfeed
  set name = "@n.xbias.{$out}.nsg13_lv_pmos"
  let vt0 = {$name}[delvto]
  let moved = vt0 + sigma_{$out}
  alter {$name}[delvto] = $&moved
  op
  let shift = ln(abs(@n.xbias.xfeed.nsg13_lv_pmos[ids]) / $feed0)
  set shift = "$&shift"
  setplot $bal_plot
  let common_sum = common_sum + ($shift)^2
  alter {$name}[delvto] = $&vt0
end

* the eight devices of a master stack move together here, and the square is
* scaled back to eight separate draws
set labels = ( n_diode n_diode n_copy n_copy )
set parameters = ( delvto l delvto l )
let k = 1
while k le 4
  set label = $labels[$&k]
  set parameter = $parameters[$&k]
  let delta = 2n
  if k = 1 or k = 3
    let delta = sigma_{$label} * sqrt(8)
  end
  let index = 1
  while index le 8
    set name = "@n.xbias.x{$label}.xn{$&index}.nsg13_lv_nmos"
    let moved = {$name}[{$parameter}] + delta
    alter {$name}[{$parameter}] = $&moved
    let index = index + 1
  end
  op
  let shift = ln(abs(@n.xbias.xfeed.nsg13_lv_pmos[ids]) / $feed0)
  set shift = "$&shift"
  setplot $bal_plot
  let common_sum = common_sum + ($shift)^2 / 8
  let index = 1
  while index le 8
    set name = "@n.xbias.x{$label}.xn{$&index}.nsg13_lv_nmos"
    let moved = {$name}[{$parameter}] - delta
    alter {$name}[{$parameter}] = $&moved
    let index = index + 1
  end
  let k = k + 1
end

* amplifier input width
set name = "@n.xpix.xamp.xin.nsg13_lv_pmos"
let w0 = {$name}[w]
let moved = w0 + 4n
alter {$name}[w] = $&moved
op
let shift = v(vdd) - v(xpix.vr) - $vsg0
set shift = "$&shift"
setplot $bal_plot
let w_amp_input = abs($shift)
alter {$name}[w] = $&w0

* on comparator input width, at its trip
set name = "@n.xpix.xcon.xin.nsg13_lv_pmos"
let w0 = {$name}[w]
let moved = w0 + 4n
alter {$name}[w] = $&moved
alter rforce resistance = 1
save force xpix.cmp_on
dc vforce $sweep_start $sweep_stop -0.5m
meas dc v_trip_w find v(force) when v(xpix.cmp_on)=$half cross=1
set shift = "$&v_trip_w"
setplot $bal_plot
let w_on_input = abs($shift - v_trip)
alter {$name}[w] = $&w0

* referral to ln N_ON at the amplifier input
* a current error of the i_d path moves the balance by its own amount in these
* units, one of the i_on path moves the trip, where the input sits in moderate
* inversion, by gm_i_amp / gm_i_trip times as much
let dv_on = v_trip - v_bal
let dv_on = abs(dv_on)
let ln_n = gm_i_amp * dv_on
let r_on = gm_i_amp / gm_i_trip

* splitter outputs
* the feed holds split_x's current, so a draw of one output moves the others
* the opposite way by its share of the 82 units, and the ratio of i_on to i_d
* moves by the draw alone
let units = 0
foreach out xd xon xoff xsf
  let units = units + @n.xbias.{$out}.nsg13_lv_pmos[mult]
end
let f_d = @n.xbias.xd.nsg13_lv_pmos[mult] / units
let f_on = @n.xbias.xon.nsg13_lv_pmos[mult] / units
let f_off = @n.xbias.xoff.nsg13_lv_pmos[mult] / units
let f_sf = @n.xbias.xsf.nsg13_lv_pmos[mult] / units

* shares of sigma(ln N_ON)
let share_xref_d = gm_i_ref_d * sigma_ref_d
let share_amp_sink = gm_i_amp_sink * sigma_amp_sink
let share_xref_on = r_on * gm_i_ref_on * sigma_ref_on
let share_on_sink = r_on * gm_i_on_sink * sigma_on_sink
let share_amp_input = gm_i_amp * sigma_amp_input
let share_on_input = gm_i_amp * sigma_on_input
let share_xd = gm_i_xd * sigma_xd * (1 - f_d + f_d * r_on)
let share_xon = gm_i_xon * sigma_xon * (f_on + (1 - f_on) * r_on)
let share_xoff = gm_i_xoff * sigma_xoff * f_off * (r_on - 1)
let share_xsf = gm_i_xsf * sigma_xsf * f_sf * (r_on - 1)

* master and feed
* they scale i_d and i_on together, which cancels in their ratio but not in
* dv_on, because the balance and the trip sit at different gm/i
let common = sqrt(common_sum)
let share_master_feed = common * abs(r_on - 1)

* length, width and mobility draws
* the kit draws l by 2 nm and w by 4 nm for each device whatever its size, and
* the mobility by 0.5 %um for nmos and 0.33 %um for pmos
let share_length_d = sqrt(2) * gm_i_ref_d * l_ref_d
let share_length_on = sqrt(2) * r_on * gm_i_ref_on * l_ref_on
let share_width_amp_input = gm_i_amp * w_amp_input
let share_width_on_input = gm_i_amp * w_on_input
let mu_n = 0.005
let mu_p = 0.0033
let share_mobility = sqrt((mu_p^2 / area_amp_input) + (r_on * mu_p)^2 / area_on_input + mu_n^2 * (1 / area_ref_d + 1 / area_amp_sink) + (r_on * mu_n)^2 * (1 / area_ref_on + 1 / area_on_sink))

* capacitor ratio
* each cap_cmim instance draws its area once, 1 % over one unit's um2, whatever m
let cap_unit = 1e12 * 2u * 2u
let share_caps = ln_n * sqrt(2) * 0.01 / sqrt(cap_unit)

* totals
let sigma_vt = sqrt(share_xref_d^2 + share_amp_sink^2 + share_xref_on^2 + share_on_sink^2 + share_amp_input^2 + share_on_input^2 + share_xd^2 + share_xon^2 + share_xoff^2 + share_xsf^2 + share_master_feed^2)
let sigma_other = sqrt(share_length_d^2 + share_length_on^2 + share_width_amp_input^2 + share_width_on_input^2 + share_mobility^2)
let sigma_ln_n = sqrt(sigma_vt^2 + sigma_other^2)
let sigma_theta_vt = theta * sigma_vt / ln_n
let sigma_theta = theta * sqrt(sigma_ln_n^2 + share_caps^2) / ln_n

* stack weights
* one sigma of each device's own threshold moves a stack's gate by the
* stack's sigma when its four devices weigh equally
let weight_ref_d = vt_ref_d / sigma_ref_d
let weight_ref_on = vt_ref_on / sigma_ref_on

* figures for a mismatch run
* each group's spread checks its rows. the offsets take the current's log
* about a round value near its own, so that the spread of gm/i stays out
set name = "@n.xpix.xamp.xsink.xn1.nsg13_lv_nmos"
let ln_mirror_d = ln(abs({$name}[ids]) / ids_xd)
let ln_split = ln(ids_xon / ids_xd / 8)
let ln_mirror_on = ln(i_on / ids_xon)
let ln_feed = ln(i_feed / 1n)
let amp_offset_mv = 1000 * (vsg_bal - ln(i_d / 2n) / gm_i_amp)
let on_offset_mv = 1000 * (vdd_v - v_trip - ln(i_on / 15n) / gm_i_trip)
let draw_xd_mv = 1000 * @n.xbias.xd.nsg13_lv_pmos[delvto]
let draw_xon_mv = 1000 * @n.xbias.xon.nsg13_lv_pmos[delvto]
let dv_on_mv = 1000 * dv_on
let vsg_bal_mv = 1000 * vsg_bal
let ln_caps = ln(c_ratio * 16)

* expected spread of each mismatch figure
let expect_ln_split = sqrt((gm_i_xd * sigma_xd)^2 + (gm_i_xon * sigma_xon)^2)
let expect_ln_mirror_d = sqrt(share_xref_d^2 + share_amp_sink^2 + share_length_d^2)
let expect_ln_mirror_on = sqrt(share_xref_on^2 + share_on_sink^2 + share_length_on^2) / r_on
let expect_ln_feed = common
let expect_amp_offset_mv = 1000 * sqrt(sigma_amp_input^2 + w_amp_input^2)
let expect_on_offset_mv = 1000 * sqrt(sigma_on_input^2 + w_on_input^2)
let expect_dv_on_mv = 1000 * sigma_ln_n / gm_i_amp
let expect_ln_caps = sqrt(2) * 0.01 / sqrt(cap_unit)

* report
print share_xref_d share_amp_sink share_xref_on share_on_sink share_amp_input share_on_input share_xd share_xon share_xoff share_xsf share_master_feed
print share_length_d share_length_on share_width_amp_input share_width_on_input share_mobility share_caps
print sigma_vt sigma_other sigma_ln_n ln_n sigma_theta_vt sigma_theta
print r_on gm_i_amp gm_i_trip gm_i_on_sink dv_on_mv vsg_bal_mv front_end_mv weight_ref_d weight_ref_on
print ln_mirror_d ln_split ln_mirror_on ln_feed amp_offset_mv on_offset_mv ln_caps draw_xd_mv draw_xon_mv
print expect_ln_mirror_d expect_ln_split expect_ln_mirror_on expect_ln_feed expect_amp_offset_mv expect_on_offset_mv expect_ln_caps expect_dv_on_mv
print area_ref_d area_amp_sink area_ref_on area_on_sink area_amp_input area_on_input area_xd area_xon area_xfeed
print sigma_ref_d sigma_amp_sink sigma_ref_on sigma_on_sink sigma_amp_input sigma_on_input sigma_xd sigma_xon sigma_xfeed
print gm_i_ref_d gm_i_amp_sink gm_i_ref_on gm_i_on_sink gm_i_amp_input gm_i_on_input gm_i_xd gm_i_xon gm_i_xfeed
print l_ref_d l_ref_on w_amp_input w_on_input
.endc
.end
