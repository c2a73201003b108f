* bias sink
* four short devices in series keep the halo threshold, so the sink stays
* below 0.1 nA of leakage at ff and 70 c, where a long device conducts
* several nanoamps at zero gate voltage
.subckt pixel_sink d g s w=1u
Xn1 d g n1 s sg13_lv_nmos w={w} l=0.13u
Xn2 n1 g n2 s sg13_lv_nmos w={w} l=0.13u
Xn3 n2 g n3 s sg13_lv_nmos w={w} l=0.13u
Xn4 n3 g s s sg13_lv_nmos w={w} l=0.13u
.ends pixel_sink

* photoreceptor amplifier
.subckt photoreceptor_amp vdd vss pd vp vb_pr
Xn1 vp pd n1 vss sg13_lv_nmos w=0.15u l=0.13u ; two short devices in series keep pd above 4 UT at ff_hot
Xn2 n1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; as Xn1
Xload vp vb_pr vdd vdd sg13_lv_pmos w=1u l=2u ; 1:1 copy of the bias_gen reference
Xcvp vp vss cap_cmim w=10u l=10u ; 152 fF keeps the vp pole dominant, 45 deg at 100 pA and ff_hot
.ends photoreceptor_amp

* photoreceptor feedback
.subckt photoreceptor_feedback vdd vss vp pd
Xfb1 vdd vp f1 vss sg13_lv_nmos w=0.15u l=0.13u ; short stack raises vp so the follower sink stays saturated at ff_hot
Xfb2 f1 vp pd vss sg13_lv_nmos w=0.15u l=0.13u ; as Xfb1
.ends photoreceptor_feedback

* source follower
.subckt follower vdd vss vp vsf vb_sf
Xsf vdd vp vsf vss sg13_lv_nmos w=1u l=2u ; long device, lowest threshold, most headroom for the sink
Xsink vsf vb_sf vss pixel_sink ; 1:1 copy of the bias_gen reference
.ends follower

* coupling and feedback capacitors
* The bottom plates sit on vr.  The kit's cap_cmim puts a 55 mOhm resistor in
* series with its top plate, and such resistors on the floating vr made its
* charge carry the rounding of their currents, a drift of vd that changed with
* the step limit (doc/design_notes.md).  C2 is three units.  The leakage floor
* on vr (amplifier input gate and one reset switch terminal, 0.52 pa at ff and
* 70 c) moves vd by about 5% of the on step over one event there; a larger c1
* is still settling from the photoreceptor's wake-up when hold falls at ss_cold.
* The units of each array share one mismatch draw through m; the ratio error
* this adds is about 0.7%, small against the sinks' share of sigma.
.subckt coupling_caps vss vsf vr vd
XC1 vsf vr cap_cmim w=2u l=2u m=48 ; 48 units, c1/c2 = 16, top plates on vsf
XC2 vd vr cap_cmim w=2u l=2u m=3 ; 3 units, top plates on vd
.ends coupling_caps

* differencing amplifier
.subckt diff_amp vdd vss vr vd vb_d vb_on
Xin vd vr vdd vdd sg13_lv_pmos w=0.15u l=10u ; narrow and long for VSG headroom at the OFF trip, one device to limit gate leakage on vr
Xcas vd vb_on x vss sg13_lv_nmos w=4u l=2u ; cascode on vb_on holds the sink drain near 4 UT, without it DIBL limits the gain to about 30
Xsink x vb_d vss pixel_sink w=6u ; 3.1 um2 of gate, sets N_ON with the on sink and both references
.ends diff_amp

* reset switch
* vr carries only the amplifier input and Xs2, both pmos with no inverted
* channel at rest, so every leak into vr has one sign over the corners.  A
* dummy with its gate at 0 v drew up to 2.5 pa out of vr at ff and 70 c.
* The switch on vd is an nmos on rst.  A pmos there sees vd - vdd on its
* gate, so as vd rises to the off trip its leakage into s1, and through Xs2
* into vr, grew from 0.22 pa at balance to 0.84 pa at the trip at ff and
* 70 c.  The nmos sits 1 v below its source when off, and the switch then
* puts 46 fa into vr at balance and at the trip alike.
.subckt reset_switch vdd vss vr vd rst_n rst
Xs1 vd rst s1 vss sg13_lv_nmos w=0.15u l=0.3u ; minimum width, its off leakage does not follow vd; at 0.13u the kit's binary stopped wakeup_step at an on request at ss_cold
Xs2 s1 rst_n vr vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum size, well on vdd so body effect cuts the off-state leakage, the loop moves its release charge onto c2
.ends reset_switch

* on comparator
.subckt comparator_on vdd vss vd cmp_on vb_on
Xin cmp_on vd vdd vdd sg13_lv_pmos w=0.15u l=10u ; amplifier input size, sets n_on, trips in moderate inversion
Xcas cmp_on vb_on x vss sg13_lv_nmos w=10u l=1u ; self-cascode, about 3 UT on the sink drain sharpens the trip
Xsink x vb_on vss pixel_sink w=12u ; 6.2 um2 of gate, its error counts about twice as much as the amplifier sink's, because the input trips in moderate inversion
.ends comparator_on

* off comparator
* Three units of the amplifier input and a sink at a quarter of i_d give
* n_off = 12.  Inputs of the amplifier's own width keep the trip a ratio of
* current densities in one device, whose step is the same at every process
* corner; a wider input adds a threshold difference that changes with the
* corner and with temperature.
.subckt comparator_off vdd vss vd cmp_off vb_off vb_on
Xin1 cmp_off vd vdd vdd sg13_lv_pmos w=0.15u l=10u ; amplifier input unit, with Xin2 and Xin3 three units set n_off
Xin2 cmp_off vd vdd vdd sg13_lv_pmos w=0.15u l=10u ; as Xin1
Xin3 cmp_off vd vdd vdd sg13_lv_pmos w=0.15u l=10u ; as Xin1
Xcas cmp_off vb_on x vss sg13_lv_nmos w=1u l=2u ; cascode on vb_on, sink drain at the same voltage as the amplifier sink
Xsink x vb_off vss pixel_sink w=1.5u ; copy of the bias_gen reference at the amplifier sink's current density, so both references sit at one gate voltage
.ends comparator_off

* reset gate and request latches
.subckt request_logic vdd vss ack hold bias_en vb_on vb_pr cmp_on cmp_off rst_n rst req_on req_off
* reset gate, nor of ack and hold
Xr1n rst_n ack vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xr2n rst_n hold vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xr1p r1 ack vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xr2p rst_n hold r1 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width

* latch reset, and the gate of the reset switch on vd
Xcn rst rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xcp rst rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width

* enable for the clamp
Xenn en_n bias_en vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xenp en_n bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width

* comparator gain stages
* Each stage trips just past its comparator's rest level, so a request follows
* the comparator's current balance and not its output swing, which the on input
* gives only slowly near vdd at ff and 70 c.  The on stage pulls down through an
* nmos pair against a pull-up from vb_pr, the off stage pulls up through a pmos
* pair against a tail on vb_on, so an output resting mid-rail draws a nanoamp or
* a few.  Plain inverters follow, so the set gates and latches see edges of tens
* of nanoseconds rather than the comparator's microseconds.
Xgon_h a_on vb_pr vdd vdd sg13_lv_pmos w=1u l=2u ; 1:1 copy of the photoreceptor load, the pair trips at i_pr, 0.13 to 0.4 V on cmp_on
Xgon_c a_on bias_en vdd vdd sg13_lv_pmos w=0.15u l=2u ; holds a_on high in power-down, long, 15 pA at ff and 70 c when off
Xgon_n1 a_on cmp_on gon vss sg13_lv_nmos w=0.15u l=0.13u ; two in series leak 90 pA at ff and 70 c while cmp_on rests low, one 290 pA
Xgon_n2 gon cmp_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; as Xgon_n1
Xon1n b_on a_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xon1p b_on a_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xon2n on_n b_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xon2p on_n b_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width

Xgof_p1 gof cmp_off vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; two in series leak 110 pA at ff and 70 c while cmp_off rests high, one 400 pA
Xgof_p2 a_off cmp_off gof vdd sg13_lv_pmos w=0.15u l=0.13u ; as Xgof_p1
Xgof_n a_off cmp_off t_off vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xgof_t t_off vb_on vss vss sg13_lv_nmos w=0.5u l=0.13u ; tail, 1.8 nA at tt, 0.6 nA at ss_cold, 4.1 nA at ff_hot
Xgof_c a_off en_n gof_c vss clamp_stack ; with the tail off in power-down a_off would float
Xgof_c7 gof_c en_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; seventh in series, 22 pA at ff and 70 c where six leak 25 pA
Xof1n b_off a_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xof1p b_off a_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xof2n c_off b_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xof2p c_off b_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xof3n off_d c_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xof3p off_d c_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width

* set gating, the first request blocks the other
Xson1n set_on on_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xson2n set_on q_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xson1p so1 q_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static input on the supply side, so the switching node cannot kick q_off
Xson2p set_on on_n so1 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xsof1n set_off off_d vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xsof2n set_off q_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xsof1p sf1 q_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static input on the supply side, so the switching node cannot kick q_on
Xsof2p set_off off_d sf1 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width

* on latch, reset-dominant, and cleared by the off latch, so that the two can
* never hold a request together
Xqon1n q_on rst vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xqon2n q_on qb_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xqon3n q_on q_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xqon3p qo2 q_off vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; three in series, three times minimum width
Xqon1p qo1 rst qo2 vdd sg13_lv_pmos w=0.45u l=0.13u ; as Xqon3p
Xqon2p q_on qb_on qo1 vdd sg13_lv_pmos w=0.45u l=0.13u ; as Xqon3p
Xbon1n qb_on set_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xbon2n qb_on q_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xbon1p bo1 set_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xbon2p qb_on q_on bo1 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width

* off latch, reset-dominant, and cleared by the on latch
Xqof1n q_off rst vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xqof2n q_off qb_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xqof3n q_off q_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xqof3p qf2 q_on vdd vdd sg13_lv_pmos w=0.45u l=0.13u ; three in series, three times minimum width
Xqof1p qf1 rst qf2 vdd sg13_lv_pmos w=0.45u l=0.13u ; as Xqof3p
Xqof2p q_off qb_off qf1 vdd sg13_lv_pmos w=0.45u l=0.13u ; as Xqof3p
Xbof1n qb_off set_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xbof2n qb_off q_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xbof1p bf1 set_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xbof2p qb_off q_off bf1 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width

* output drivers
Xbuf1n ron_n q_on vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xbuf1p ron_n q_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xout1n req_on ron_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives 50 fF in about 1 ns
Xout1p req_on ron_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives 50 fF in about 1 ns
Xbuf2n roff_n q_off vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xbuf2p roff_n q_off vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xout2n req_off roff_n vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives 50 fF in about 1 ns
Xout2p req_off roff_n vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives 50 fF in about 1 ns

.ends request_logic

* clamp stack
* six minimum devices in series leak about 23 pA at ff and 70 c with the gate
* at the source, where one leaks about 200 pA and a long one several nanoamps
.subckt clamp_stack d g s b
Xn1 d g n1 b sg13_lv_nmos w=0.15u l=0.13u
Xn2 n1 g n2 b sg13_lv_nmos w=0.15u l=0.13u
Xn3 n2 g n3 b sg13_lv_nmos w=0.15u l=0.13u
Xn4 n3 g n4 b sg13_lv_nmos w=0.15u l=0.13u
Xn5 n4 g n5 b sg13_lv_nmos w=0.15u l=0.13u
Xn6 n5 g s b sg13_lv_nmos w=0.15u l=0.13u
.ends clamp_stack

* power-down clamps
.subckt power_clamps vdd vss bias_en pd vp vsf vd cmp_on cmp_off
Xen_n en_n bias_en vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size
Xen_p en_n bias_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum length, twice minimum width
Xpd pd en_n vp vss sg13_lv_nmos w=0.15u l=0.13u ; returns to vp, so its gate sits below its source and it leaks little into pd
Xvp vp en_n vss vss clamp_stack ; vp carries only i_pr
Xvsf vsf en_n vss vss clamp_stack ; vsf carries only i_sf
Xvd vd bias_en vdd vdd sg13_lv_pmos w=0.15u l=2u ; long, 15 pA at ff and 70 c against i_d of 2.5 nA
Xcon1 cmp_on en_n con vss sg13_lv_nmos w=0.15u l=0.13u ; two in series, cmp_on rests at vss and trips at i_on
Xcon2 con en_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; as Xcon1
Xcoff cmp_off bias_en vdd vdd sg13_lv_pmos w=0.15u l=2u ; long, 15 pA at ff and 70 c against i_off of 315 pA
.ends power_clamps

* pixel
.subckt pixel_core vdd vss pd ack hold bias_en vb_pr vb_sf vb_d vb_on vb_off req_on req_off
Xpr vdd vss pd vp vb_pr photoreceptor_amp
Xfb vdd vss vp pd photoreceptor_feedback
Xsf vdd vss vp vsf vb_sf follower
Xcap vss vsf vr vd coupling_caps
Xamp vdd vss vr vd vb_d vb_on diff_amp
Xrst vdd vss vr vd rst_n rst reset_switch
Xcon vdd vss vd cmp_on vb_on comparator_on
Xcoff vdd vss vd cmp_off vb_off vb_on comparator_off
Xlogic vdd vss ack hold bias_en vb_on vb_pr cmp_on cmp_off rst_n rst req_on req_off request_logic
Xpwr vdd vss bias_en pd vp vsf vd cmp_on cmp_off power_clamps
.ends pixel_core
