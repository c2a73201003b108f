model comparator trips: vd forced through the comparators' range
.include $ROOT/benches/model_fixture.sp

* in reset the switch ties vr to the forced vd, which gives vr a dc path at every point
vhold hold 0 {vdd}
vlight lnip 0 0
vforce xpix.vd 0 0.6

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vforce 0.2 $sweep_top 0.001
wrdata model_trips.txt v(xpix.cmp_on) v(xpix.cmp_off)
.endc
.end
