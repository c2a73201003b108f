clamps: leakage of every pixel power-down clamp while enabled, at 1 nA in reset
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n t_armed=1

vsupply vdd 0 {vdd}
vlight lnip 0 dc 0

.control
save @n.xpix.xpwr.xpd.nsg13_lv_nmos[ids] @n.xpix.xpwr.xvp.xn1.nsg13_lv_nmos[ids]
+ @n.xpix.xpwr.xvsf.xn1.nsg13_lv_nmos[ids] @n.xpix.xpwr.xvd.nsg13_lv_pmos[ids]
+ @n.xpix.xpwr.xcon1.nsg13_lv_nmos[ids] @n.xpix.xpwr.xcoff.nsg13_lv_pmos[ids]
tran 1u 300u 0 1u
let pd_pa = 1e12 * abs(@n.xpix.xpwr.xpd.nsg13_lv_nmos[ids][length(time) - 1])
let vp_pa = 1e12 * abs(@n.xpix.xpwr.xvp.xn1.nsg13_lv_nmos[ids][length(time) - 1])
let vsf_pa = 1e12 * abs(@n.xpix.xpwr.xvsf.xn1.nsg13_lv_nmos[ids][length(time) - 1])
let vd_pa = 1e12 * abs(@n.xpix.xpwr.xvd.nsg13_lv_pmos[ids][length(time) - 1])
let cmp_on_pa = 1e12 * abs(@n.xpix.xpwr.xcon1.nsg13_lv_nmos[ids][length(time) - 1])
let cmp_off_pa = 1e12 * abs(@n.xpix.xpwr.xcoff.nsg13_lv_pmos[ids][length(time) - 1])
echo "clamp_pd_pa = $&pd_pa"
echo "clamp_vp_pa = $&vp_pa"
echo "clamp_vsf_pa = $&vsf_pa"
echo "clamp_vd_pa = $&vd_pa"
echo "clamp_cmp_on_pa = $&cmp_on_pa"
echo "clamp_cmp_off_pa = $&cmp_off_pa"
.endc
.end
