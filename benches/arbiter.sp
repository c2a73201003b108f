* arbiter stand-in
* ack rises about ack_delay after either request and stays high for at least
* hold_time after the request falls, the minimum acknowledge width of the
* datasheet.  It is built from smooth behavioural sources rather than XSPICE
* gates, because an XSPICE device makes ngspice cut trtol to 1 for the whole
* deck, which multiplies the time points and ends runs with timestep too small.
.subckt arbiter req_on req_off ack vdd vss ack_delay=100n hold_time=50u
.param sharp=0.002

* request seen at mid-supply
bseen seen vss v = 0.5*(1 + tanh((max(v(req_on,vss), v(req_off,vss)) - 0.5*v(vdd,vss))/0.02))

* delay line, charged with ack_delay/ln2 and discharged with hold_time/ln2
bdelay vss delayed i = (v(seen,vss) - v(delayed,vss))*1p*0.693
+ * (0.5*(1 + tanh((v(seen,vss) - v(delayed,vss))/0.01))/{ack_delay}
+ + 0.5*(1 - tanh((v(seen,vss) - v(delayed,vss))/0.01))/{hold_time})
cdelay delayed vss 1p

* driver with hysteresis, 10 kOhm into the 50 fF of the ack line
* the threshold drops from 0.5 to 0.15 while ack is high, so ack
* falls 1 to 1.7 hold_time after a request that was withdrawn at once
bdrive drive vss v = v(vdd,vss)*0.5*(1 + tanh((v(delayed,vss) - 0.5 + 0.35*v(ack,vss)/v(vdd,vss))/{sharp}))
rsrc drive ack 10k
cload ack vss 50f
.ends arbiter
