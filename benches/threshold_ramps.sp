* pixel under exponential light ramps of +-ramp_rate through 1 nA
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n ramp_rate=1000

vsupply vdd 0 {vdd}

* the up ramp runs to 1.4, so that a sample at the top of the window, with its
* lag and its reset, still gives the five ON events that the mean takes
vlight lnip 0 pwl(0 -1.2 200u -1.2 {200u + 2.6/ramp_rate} 1.4 {200u + 5.4/ramp_rate} -1.4)

* mismatch sense
* two identical devices at one bias differ only in a mismatch sample, which
* then ends after the on ramp, because the sigma row reads theta_on alone
isense_a vdd sense_a 10n
isense_b vdd sense_b 10n
xsense_a sense_a sense_a 0 0 sg13_lv_nmos w=0.15u l=0.13u
xsense_b sense_b sense_b 0 0 sg13_lv_nmos w=0.15u l=0.13u
bsense mismatch 0 v=abs(v(sense_a) - v(sense_b))
