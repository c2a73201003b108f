threshold: exponential light ramps of +-1000/s through 1 nA
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 -1.2 200u -1.2 2.6m 1.2 5.2m -1.4)

* mismatch sense
* two identical devices at one bias differ only in a mismatch sample, which
* then ends after the on ramp, because the sigma row reads theta_on alone
isense_a vdd sense_a 10n
isense_b vdd sense_b 10n
xsense_a sense_a sense_a 0 0 sg13_lv_nmos w=0.15u l=0.13u
xsense_b sense_b sense_b 0 0 sg13_lv_nmos w=0.15u l=0.13u
bsense mismatch 0 v=abs(v(sense_a) - v(sense_b))

.control
if $?event_step = 0
  set event_step = 100n
end
if $?ramp_step = 0
  set ramp_step = 0.5u
end
let pace_value = 20 * $event_step
alterparam pace = $&pace_value
reset
save lnip vdd hold req_on req_off ack xpix.vd xpix.cmp_on xpix.cmp_off mismatch
stop when time > 2.4m when v(mismatch) > 1e-5
tran 0.1u 5.2m 0 $ramp_step
let armed = v(vdd) - v(hold)
let vd = v(xpix.vd)
let cmp_on = v(xpix.cmp_on)
let cmp_off = v(xpix.cmp_off)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata threshold.txt v(lnip) v(vdd) armed v(req_on) v(req_off) v(ack) vd cmp_on cmp_off v(mismatch)
.endc
.end
