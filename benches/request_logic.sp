request_logic: comparators and request latches from a vd stimulus
.include $ROOT/circuits/pixel_core.sp
.include $ROOT/benches/arbiter.sp
.param first=0 events=84 low_off=0 rsource=12g pace=5u

vsupply vdd 0 {vdd}

* bias references at the pixel currents, as bias_gen builds them
Xref_on vb_on vb_on 0 pixel_sink w=12u
Bref_on vdd vb_on i=16n*(temper+273.15)/300.15
Xref_off vb_off vb_off 0 pixel_sink
Bref_off vdd vb_off i=(1 - {low_off})*250p*(temper+273.15)/300.15 + {low_off}*100p
Xref_pr vb_pr vb_pr vdd vdd sg13_lv_pmos w=1u l=2u
Bref_pr vb_pr 0 i=1n*(temper+273.15)/300.15
cw_on vb_on 0 30f
cw_pr vb_pr 0 30f
cw_off vb_off 0 30f

* hold clears the latches at the start, as the sequencer does before armed
vhold hold_source 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rhold hold_source hold 1k

* event index, advanced by every acknowledge
bnext 0 next i=1p/0.5u*v(ack)/v(vdd)*(v(count) + 1 - v(next))
cnext next 0 1p
bcount 0 count i=1p/0.5u*(1 - v(ack)/v(vdd))*(v(next) - v(count))
ccount count 0 1p
bleft left 0 v=max({events} - v(next), 0)
bfinished finished 0 v=pwl(v(count), 0,0, {events-0.6},0, {events-0.4},1, 1000,1)
bdone 0 done i=1p/5u*(v(finished) - v(done))
cdone done 0 1p
bstall stall 0 v=abs(v(vd) - v(vr))

* event sign, +1 for ON and -1 for OFF, changing only while ack is high:
* eight ON, eight OFF, 32 alternating from OFF, six OFF, six ON, then
* alternating from ON
brun run 0 v=pwl(v(next), 0,1, 7.5,1, 7.6,-1, 15.5,-1, 15.6,0, 47.5,0, 47.6,-1, 53.5,-1, 53.6,1, 59.5,1, 59.6,0, 1000,0)
balternate alternate 0 v=pwl(v(next), 0,0, 15.5,0, 15.6,-1, 47.5,-1, 47.6,0, 59.5,0, 59.6,1, 1000,1)
bactive active 0 v=pwl(v(next), 0,1, {events-0.5},1, {events-0.4},0, 1000,0)
bsign sign 0 v=(v(run) + v(alternate)*cos(pi*v(next)))*v(active)

* vd side
* The amplifier in reset is a diode at I_d, so a PMOS diode of the amplifier's
* input size sets the balance point on vr, and vr carries C1 and C2.  A source
* 1 V off the balance drives vd through rsource, about 0.5 mV/us as a light
* ramp of 1000/s moves vd.  Every event starts from balance after its reset,
* so its timing follows the corner rather than a schedule.
Xbal vr vr vdd vdd sg13_lv_pmos w=0.15u l=10u
Bbal vr 0 i=2n*(temper+273.15)/300.15
cvr vr 0 100f
edrive drive 0 vol='v(vr) - v(sign)'
rdrive drive vd {rsource}
cvd vd 0 100f

* comparators and request logic
Xrst vdd 0 vr vd rst_n rst reset_switch
Xcon vdd 0 vd cmp_on vb_on comparator_on
Xcoff vdd 0 vd cmp_off vb_off vb_on comparator_off
Xlogic vdd 0 ack hold vdd vb_on vb_pr cmp_on cmp_off rst_n rst req_on req_off request_logic
Xpwr vdd 0 vdd 0 0 0 vd cmp_on cmp_off power_clamps
creq_on req_on 0 50f
creq_off req_off 0 50f

* arbiter stand-in, holding ack for 20 us after each request falls
Xarb req_on req_off ack vdd 0 arbiter hold_time=20u

* step governor
* A 1 pF node carries a sine of 1 V and period pace while a_on leaves vdd or
* cmp_off nears its trip, ack has just moved or the arbiter's hold timer nears the
* level at which ack falls, so the truncation control holds the step to about
* 100 ns there and the ramps between events run at long_step.  Events need
* steps of about 100 ns with the kit's PSP build, and the ramps are most of the
* run.  Without the last term the step grew to 3 us while ack was high, and the
* run stopped at the ack edge that followed.
bslow 0 ack_slow i=1p/2u*(v(ack) - v(ack_slow))
cslow ack_slow 0 1p
bnear near 0 v=min(1, 0.5*(1 + tanh((0.97 - v(xlogic.a_on)/v(vdd))/0.01)) + 0.5*(1 + tanh((0.95 - v(cmp_off)/v(vdd))/0.01)) + 10*abs(v(ack) - v(ack_slow))/v(vdd)
+ + v(ack)/v(vdd)*0.5*(1 + tanh((v(xarb.timer) - 0.95)/0.01)))
bpace pacer 0 v=v(near)*sin(2*pi*time/{pace})
cpace pacer 0 1p

.ic v(next)={first} v(count)={first}

.control
if $?long_step = 0
  set long_step = 5u
end
save vdd sign left done stall near vd cmp_on cmp_off req_on req_off ack
set wr_singlescale
set wr_vecnames
option numdgt=10
stop when v(done) > 0.5
stop when v(stall) > 0.25
tran 0.1u 40m 0 $long_step
wrdata request_logic.txt v(vdd) v(sign) v(left) v(near) v(vd) v(cmp_on) v(cmp_off) v(req_on) v(req_off) v(ack)

* again from the eight OFF events on, with the OFF sink at 100 pA
alterparam low_off=1
alterparam first=8
alterparam events=40
reset
stop when v(done) > 0.5
stop when v(stall) > 0.25
tran 0.1u 40m 0 $long_step
wrdata request_logic_low.txt v(vdd) v(sign) v(left) v(near) v(vd) v(cmp_on) v(cmp_off) v(req_on) v(req_off) v(ack)
.endc
.end
