* step governor for the benches on benches/fixture.sp
* As in benches/fixture_pixel.sp, two 1 pF nodes carry a sine and a cosine of
* period pace while something switches, so that the truncation control holds
* the step near pace/25 there, and the run takes the deck's ramp_step elsewhere.
* Besides the comparators and ack it covers the supply below 95% of vdd, fast
* moves of the light and the wake-up from en to armed: without the wake-up term
* the channel bench stopped with timestep too small at a clock edge at 135 us.
* Levels are taken against the vdd parameter, since some decks ramp the supply.
.param pace=2u
bslow 0 ack_slow i=1p/0.3u*(v(ack) - v(ack_slow))
cslow ack_slow 0 1p
blight_slow 0 light_slow i=1p/0.3u*(v(lnip) - v(light_slow))
clight_slow light_slow 0 1p
bnear near 0 v=max(0, min(1, 0.5*(1 + tanh((0.97 - v(xdut.xpix.xlogic.a_on)/{vdd})/0.01))
+ + 0.5*(1 + tanh((0.85 - v(xdut.xpix.cmp_off)/{vdd})/0.01))
+ + 10*abs(v(ack) - v(ack_slow))/{vdd}
+ + v(ack)/{vdd}*0.5*(1 + tanh((v(xarb.timer) - 0.95)/0.01))
+ + (1 - v(ack)/{vdd})*0.5*(1 + tanh((v(xarb.delayed) - 0.47)/0.005))
+ + 0.5*(1 + tanh((0.95 - v(vdd)/{vdd})/0.01))
+ + 10*abs(v(lnip) - v(light_slow))
+ + max(0, v(en)/{vdd})*max(0, 1 - v(armed)/{vdd})) - 0.01)
bpace pacer 0 v=v(near)*sin(2*pi*time/{pace})
cpace pacer 0 1p
bpace2 pacer2 0 v=v(near)*cos(2*pi*time/{pace})
cpace2 pacer2 0 1p
