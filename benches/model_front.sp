model front end: photoreceptor and follower with the pixel in reset
.include $ROOT/benches/model_fixture.sp
.param ramp_rate=1000

vhold hold 0 {vdd}
vlight lnip 0 dc 0 pwl(0 -0.3 50u -0.3 {50u + 0.6/ramp_rate} 0.3)

* copies of bias_gen's references at their own drain voltage
* The copies read the reference currents, whose ratios set n_on and n_off.
ecopy_on copy_on 0 vb_on 0 1
xcopy_on copy_on vb_on 0 bias_gen_ref w=12u
ecopy_d copy_d 0 vb_d 0 1
xcopy_d copy_d vb_d 0 bias_gen_ref w=6u
ecopy_off copy_off 0 vb_off 0 1
xcopy_off copy_off vb_off 0 bias_gen_ref w=1.5u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print i(ecopy_on) i(ecopy_d) i(ecopy_off) v(xpix.vd) v(xpix.vsf)
let current_on = -i(ecopy_on)
let current_d = -i(ecopy_d)
let current_off = -i(ecopy_off)
let balance = v(xpix.vd)
echo "current_on = $&current_on"
echo "current_d = $&current_d"
echo "current_off = $&current_off"
echo "balance = $&balance"
dc vlight -0.4 0.4 0.02
wrdata model_front_dc.txt v(xpix.vsf) v(xpix.vd)
save lnip xpix.vsf
tran 0.1u 650u 0 0.5u
wrdata model_front_ramp.txt v(lnip) v(xpix.vsf)
.endc
.end
