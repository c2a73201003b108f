* arbiter stand-in
* ack rises about ack_delay after either request and falls hold_time after
* the request falls, the minimum acknowledge width of the datasheet, through
* 10 kOhm into the 50 fF of the ack line, with a rise of about 5 ns and a fall
* of about 23 ns (10% to 90%, threshold bench at tt).  It is
* built from smooth behavioural sources rather than XSPICE gates, because an
* XSPICE device makes ngspice cut trtol to 1 for the deck, which
* multiplies the time points and ends runs with timestep too small.  No source
* in it feeds back on itself and none jumps: each is a smooth function of a
* capacitor's voltage, and each edge takes several nanoseconds, so that the
* truncation control follows it.  Drivers that switched inside one time step
* (a hysteretic tanh of 2 mV, a tanh of 20 uV) stopped runs with the kit's PSP
* build just before ack rose.
.subckt arbiter req_on req_off ack vdd vss ack_delay=100n hold_time=60u
.param edge_time=20n reset_time=1n

* request seen at mid-supply
bseen seen vss v = 0.5*(1 + tanh((max(v(req_on,vss), v(req_off,vss)) - 0.5*v(vdd,vss))/0.02))

* delay line, charged and discharged with ack_delay/ln2, so that it crosses
* one half ack_delay after the request rises or falls
bdelay vss delayed i = (v(seen,vss) - v(delayed,vss))*1p*0.693/{ack_delay}
cdelay delayed vss 1p
bpass pass vss v = 0.5*(1 + tanh((v(delayed,vss) - 0.5)/0.0005))

* hold timer, reset while the delay line is high and charged toward 2 with
* hold_time/ln2 once it has fallen back, so that it crosses 1 after hold_time.
* The delay line stays high only some 40 ns, because ack clears the request
* about 100 ns after it rises, so the reset takes 1 ns; with edge_time it left
* the timer near 0.4 and ack lasted about 30 us in place of hold_time.
btimer vss timer i = 1p*((1 - v(pass,vss))*(2 - v(timer,vss))*0.693/{hold_time} - v(pass,vss)*v(timer,vss)/{reset_time})
ctimer timer vss 1p
bdone done vss v = 0.5*(1 + tanh((v(timer,vss) - 1)/0.001))

* acknowledge state, set once the delay line has crossed and cleared once the
* timer has run out, each with time constant edge_time
bstate vss state i = 1p*(v(pass,vss)*(1 - v(state,vss)) - v(done,vss)*(1 - v(pass,vss))*v(state,vss))/{edge_time}
cstate state vss 1p

* driver, 10 kOhm into the 50 fF of the ack line
bdrive drive vss v = v(vdd,vss)*0.5*(1 + tanh((v(state,vss) - 0.5)/0.05))
rsrc drive ack 10k
cload ack vss 50f
.ends arbiter
