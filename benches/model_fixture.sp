* bias generator and pixel for the model's block simulations
* bias_en high and boost low from the start, so an operating point finds the
* armed channel; hold and the light come from each deck
.include $ROOT/benches/photodiode.sp

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vboost boost 0 0
vack ack 0 0

* Newton gets 1000 iterations for the enabled operating point.  With the
* default 100 it failed at tt, and after the gmin and source stepping that
* followed, the floating middle nodes of off stacks (the vb_d and vb_off
* clamps among them) drifted from the first microseconds, and vd rose by
* 75 mV/ms in the leak run until an OFF trip, where the kit's binary stopped.
.options itl1=1000

xbias vdd 0 bias_en boost vb_pr vb_sf vb_d vb_on vb_off bias_gen
xpix vdd 0 pd ack hold bias_en vb_pr vb_sf vb_d vb_on vb_off req_on req_off pixel_core
xpd pd 0 lnip photodiode

* loads of the top level and the arbiter
cw_hold hold 0 5f
creq_on req_on 0 50f
creq_off req_off 0 50f
