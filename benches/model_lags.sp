model comparator lags: vd forced from balance along the slope of the light ramp, down and then up
.include $ROOT/benches/model_fixture.sp
.param balance=$balance slope=$slope span=$span direction=-1

* hold clears the request latches, which the operating point leaves at random
vhold hold 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
vlight lnip 0 0
vforce xpix.vd 0 pwl(0 {balance} 10u {balance} {10u + span/slope} {balance + direction*span})

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save xpix.vd xpix.cmp_on xpix.cmp_off req_on req_off
tran 0.05u $end_time 0 0.1u
wrdata model_lag_on.txt v(xpix.vd) v(xpix.cmp_on) v(xpix.cmp_off) v(req_on) v(req_off)
alterparam direction=1
reset
tran 0.05u $end_time 0 0.1u
wrdata model_lag_off.txt v(xpix.vd) v(xpix.cmp_on) v(xpix.cmp_off) v(req_on) v(req_off)
.endc
.end
