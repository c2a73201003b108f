* bias generator and pixel with the bench photodiode and arbiter
* The sequencer's outputs come from bench sources at the times that the
* synthesised sequencer gives for en rising at 12.5 us with the bench clock
* (bias_en and boost at 30 us, boost low at 70 us, hold low at 160 us), so
* these benches start where the wakeup bench shows the sequencer ends.
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/arbiter.sp
.param t_bias=30u t_boost_end=70u t_armed=160u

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
