model leak: drift of vd at constant light after a reset release
.include $ROOT/benches/model_fixture.sp

vhold hold 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vlight lnip 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save hold xpix.vd xpix.cmp_on xpix.cmp_off

* a comparator that leaves its rest level ends the run before its gain stage
* switches, which the on stage does from 0.13 V at ff and 70 c
stop when time > 100u when v(xpix.cmp_on) > 0.08
stop when time > 100u when v(xpix.cmp_off) < 0.75
tran 2u 20m 0 20u
wrdata model_leak.txt v(hold) v(xpix.vd) v(xpix.cmp_on) v(xpix.cmp_off)
.endc
.end
