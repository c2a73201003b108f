* bias generator and pixel for the model's block simulations
* bias_en high and boost low from the start, so an operating point finds the
* armed channel; hold and the light come from each deck
.include $ROOT/benches/photodiode.sp

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vboost boost 0 0
vack ack 0 0

xbias vdd 0 bias_en boost vb_pr vb_sf vb_d vb_on vb_off bias_gen
xpix vdd 0 pd ack hold bias_en vb_pr vb_sf vb_d vb_on vb_off req_on req_off pixel_core
xpd pd 0 lnip photodiode

* loads of the top level and the arbiter
cw_hold hold 0 5f
creq_on req_on 0 50f
creq_off req_off 0 50f
