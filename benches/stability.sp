Pixel loop stability
* tools/stability.py runs this deck with the pixel's netlist and the schematic's sub-blocks included,
* and puts the netlist's capacitance of each loop net on the copies before .control
.include $ROOT/benches/photodiode.sp

vdd vdd 0 {vdd}

* bias generator, enabled
vbias_en bias_en 0 {vdd}
vboost boost 0 0
xbias vdd 0 bias_en boost vb_pr vb_sf vb_d vb_on vb_off bias_gen

* photoreceptor loop, opened at the gate of the feedback device
vp_light p_lnip 0 0
Xp_diode p_pd 0 p_lnip photodiode
Xp_amp vdd 0 p_pd p_vp vb_pr photoreceptor_amp
vp_inject p_gate p_vp dc 0 ac 1
Xp_fb vdd 0 p_gate p_pd photoreceptor_feedback
Xp_sf vdd 0 p_vp p_vsf vb_sf follower
Xp_cap 0 p_vsf p_vr p_vd coupling_caps
Xp_amp2 vdd 0 p_vr p_vd vb_d vb_on diff_amp
* the inductors stand in for the reset that sets vr, and are open far below the crossovers
Lp_reset p_vd p_vr 1e12

* differencing amplifier loop, switch open, opened at the amplifier gate
vd_light d_lnip 0 0
Xd_diode d_pd 0 d_lnip photodiode
Xd_pr vdd 0 d_pd d_vp vb_pr photoreceptor_amp
Xd_fb vdd 0 d_vp d_pd photoreceptor_feedback
Xd_sf vdd 0 d_vp d_vsf vb_sf follower
Xd_cap 0 d_vsf d_vr d_vd coupling_caps
vd_inject d_gate d_vr dc 0 ac 1
Xd_amp vdd 0 d_gate d_vd vb_d vb_on diff_amp
Xd_switch vdd 0 d_vr d_vd vdd 0 reset_switch
Xd_on vdd 0 d_vd d_con vb_on comparator_on
Xd_off vdd 0 d_vd d_coff vb_off vb_on comparator_off
Xd_clamps vdd 0 vdd d_pd d_vp d_vsf d_vd d_con d_coff power_clamps
Ld_reset d_vd d_vr 1e12

* whole pixel on the live bias lines, held in power-down
* armed, its latches and schmitt triggers leave the operating point without a unique solution, and the solver can give up
vx_light x_lnip 0 0
Xx_diode x_pd 0 x_lnip photodiode
Xpix vdd 0 x_pd 0 vdd 0 vb_pr vb_sf vb_d vb_on vb_off x_req_on x_req_off pixel_core

.control
set num_threads=1
let pm_worst = 1000
let pr_fail = 0
let diff_fail = 0
let bias_fail = 0
let master_mv = 1000

* photoreceptor at 100 pA, then at 1 nA
foreach light -2.302585 0
  alter vp_light dc = $light
  op
  let master_now = 1000*(v(xbias.rm_top) - v(xbias.rm_bot))
  if master_now < master_mv
    let master_mv = master_now
  end
  if v(p_pd) < 0.03 | v(p_vd) > v(vdd) - 0.15
    let pr_fail = 1
  end
  ac dec 40 1 1e9
  let loop = -v(p_vp)/v(p_gate)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  let freq = real(frequency)
  let k = 0
  let crossing = -1
  while k < length(freq) - 1
    if gain_db[k] >= 0
      if gain_db[k+1] < 0
        let crossing = k
      end
    end
    let k = k + 1
  end
  if crossing < 0
    let pr_fail = 1
  end
  if pr_fail = 0
    let i = crossing
    let share = gain_db[i]/(gain_db[i] - gain_db[i+1])
    let margin = 180 + phase_deg[i] + share*(phase_deg[i+1] - phase_deg[i])
    if margin < pm_worst
      let pm_worst = margin
    end
  end
end

* differencing amplifier
op
let master_now = 1000*(v(xbias.rm_top) - v(xbias.rm_bot))
if master_now < master_mv
  let master_mv = master_now
end
if v(d_pd) < 0.03 | v(d_vd) > v(vdd) - 0.15
  let diff_fail = 1
end
ac dec 40 1 1e9
let loop = -v(d_vr)/v(d_gate)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
let freq = real(frequency)
let k = 0
let crossing = -1
while k < length(freq) - 1
  if gain_db[k] >= 0
    if gain_db[k+1] < 0
      let crossing = k
    end
  end
  let k = k + 1
end
if crossing < 0
  let diff_fail = 1
end
if diff_fail = 0
  let i = crossing
  let share = gain_db[i]/(gain_db[i] - gain_db[i+1])
  let diff_pm = 180 + phase_deg[i] + share*(phase_deg[i+1] - phase_deg[i])
end

* a failed run prints a word, never a number
* about 56 mV across the master resistor when it runs, none when it rests at zero
if master_mv < 30
  let bias_fail = 1
end
if bias_fail > 0
  echo "master_mv = failed, the bias generator rests at zero current"
  let pr_fail = 1
  let diff_fail = 1
else
  echo "master_mv = $&master_mv"
end
if pr_fail > 0
  echo "pr_phase_margin_deg = failed, bad operating point or no unity-gain crossing"
else
  echo "pr_phase_margin_deg = $&pm_worst"
end
if diff_fail > 0
  echo "diff_phase_margin_deg = failed, bad operating point or no unity-gain crossing"
else
  echo "diff_phase_margin_deg = $&diff_pm"
end
.endc

.end
