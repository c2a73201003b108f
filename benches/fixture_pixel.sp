* bias generator and pixel with the bench photodiode and arbiter
* The sequencer's outputs come from bench sources at the times that the
* synthesised sequencer gives for en rising at 12.5 us with the bench clock
* (bias_en and boost at 30 us, boost low at 70 us, hold low at 180 us), so
* these benches start where the wakeup bench shows the sequencer ends.
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/arbiter.sp
.param t_bias=30u t_boost_end=70u t_armed=180u

xbias vdd 0 bias_en boost vb_pr vb_sf vb_d vb_on vb_off bias_gen
xpix vdd 0 pd ack hold bias_en vb_pr vb_sf vb_d vb_on vb_off req_on req_off pixel_core
xpd pd 0 lnip photodiode
xarb req_on req_off ack vdd 0 arbiter ack_delay={arbiter_delay}

* top-level wire estimates
cw_bias_en bias_en 0 5f
cw_hold hold 0 5f
cw_boost boost 0 3f

* sequencer outputs through 1 kOhm
vbias_en bias_en_source 0 pwl(0 0 {t_bias} 0 {t_bias + 1n} {vdd})
vboost boost_source 0 pwl(0 0 {t_bias} 0 {t_bias + 1n} {vdd} {t_boost_end} {vdd} {t_boost_end + 1n} 0)
vhold hold_source 0 pwl(0 {vdd} {t_armed} {vdd} {t_armed + 1n} 0)
rbias_en bias_en_source bias_en 1k
rboost boost_source boost 1k
rhold hold_source hold 1k

* step governor
* Two 1 pF nodes carry a sine and a cosine of 1 V and period pace, so that the
* truncation error of one of them is large at every phase, while a_on leaves vdd,
* while cmp_off nears the level at which its gain stage switches, while ack moves, and just
* before the arbiter raises or drops ack, so the truncation control holds the step near
* pace/25 or below there; elsewhere the ramps run at the deck's ramp_step (0.5 us).
* Events need steps of about 100 ns or less with the kit's PSP build.  Each
* deck sets pace to 20 times its event_step, and the 1% floor keeps the
* governor's tails from holding the steps between events.  The ON side watches
* the gain stage's output, because cmp_on rests a few tens of millivolts below
* the level at which that stage switches at ff and 70 c.
.param pace=2u
bslow 0 ack_slow i=1p/0.3u*(v(ack) - v(ack_slow))
cslow ack_slow 0 1p
bnear near 0 v=max(0, min(1, 0.5*(1 + tanh((0.97 - v(xpix.xlogic.a_on)/v(vdd))/0.01))
+ + 0.5*(1 + tanh((0.92 - v(xpix.cmp_off)/v(vdd))/0.01))
+ + 10*abs(v(ack) - v(ack_slow))/v(vdd)
+ + v(ack)/v(vdd)*0.5*(1 + tanh((v(xarb.timer) - 0.95)/0.01))
+ + (1 - v(ack)/v(vdd))*0.5*(1 + tanh((v(xarb.delayed) - 0.47)/0.005))) - 0.01)
bpace pacer 0 v=v(near)*sin(2*pi*time/{pace})
cpace pacer 0 1p
bpace2 pacer2 0 v=v(near)*cos(2*pi*time/{pace})
cpace2 pacer2 0 1p
