* arbiter stand-in
* ack rises ack_delay after either request and is held for at least hold_time
* after the last request falls, the minimum acknowledge width of the datasheet.
.subckt arbiter req_on req_off ack vdd vss ack_delay=100n hold_time=50u
.model arb_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
.model arb_or d_or(rise_delay={ack_delay} fall_delay=1n)
.model arb_hold d_buffer(rise_delay=1n fall_delay={hold_time})
.model arb_or2 d_or(rise_delay=1n fall_delay=1n)
.model arb_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
aadc [req_on req_off] [on_d off_d] arb_in
aany [on_d off_d] any_d arb_or
astretch any_d stretched_d arb_hold
aack [any_d stretched_d] ack_d arb_or2
adac [ack_d] [ack_src] arb_out
rsrc ack_src ack 10k
cload ack vss 50f
.ends arbiter
