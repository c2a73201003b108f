startup: supply ramp with en low, en high, en low and high again, then a supply dip while enabled
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

* the ramp is written in 0.1 us pieces, because every corner is a breakpoint
* and the sequencer's flops need short steps while vdd passes 0.2 to 0.4 V
vsupply vdd 0 pwl(0 0 0.1u {0.01*vdd} 0.2u {0.02*vdd} 0.3u {0.03*vdd} 0.4u {0.04*vdd} 0.5u {0.05*vdd}
+ 0.6u {0.06*vdd} 0.7u {0.07*vdd} 0.8u {0.08*vdd} 0.9u {0.09*vdd} 1u {0.1*vdd}
+ 1.1u {0.11*vdd} 1.2u {0.12*vdd} 1.3u {0.13*vdd} 1.4u {0.14*vdd} 1.5u {0.15*vdd}
+ 1.6u {0.16*vdd} 1.7u {0.17*vdd} 1.8u {0.18*vdd} 1.9u {0.19*vdd} 2u {0.2*vdd}
+ 2.1u {0.21*vdd} 2.2u {0.22*vdd} 2.3u {0.23*vdd} 2.4u {0.24*vdd} 2.5u {0.25*vdd}
+ 2.6u {0.26*vdd} 2.7u {0.27*vdd} 2.8u {0.28*vdd} 2.9u {0.29*vdd} 3u {0.3*vdd}
+ 3.1u {0.31*vdd} 3.2u {0.32*vdd} 3.3u {0.33*vdd} 3.4u {0.34*vdd} 3.5u {0.35*vdd}
+ 3.6u {0.36*vdd} 3.7u {0.37*vdd} 3.8u {0.38*vdd} 3.9u {0.39*vdd} 4u {0.4*vdd}
+ 10u {vdd}
* dip to 0.6 V for 10 us with 1 us edges
+ 600u {vdd} 601u 0.6 611u 0.6 612u {vdd})

* each enable gets three clock cycles, one more than bias_en needs. the row
* needs the master alone, and every clock edge costs about a hundred time
* points and can stop ngspice in the sequencer.
vclk_first clk_source clk_idle pulse(0 {vdd} 35u 0.5n 0.5n 5u 10u 3)
vclk_second clk_idle 0 pulse(0 {vdd} 405u 0.5n 0.5n 5u 10u 3)
ven en_source 0 pwl(0 0 30u 0 30.01u {vdd} 300u {vdd} 300.01u 0 400u 0 400.01u {vdd})
vlight lnip 0 dc 0

.control
* after each enable the pixel's cmp_off passes slowly through the schmitt
* threshold of the request logic, where ngspice can stop with timestep too
* small. steps of 0.25 us ran through at every corner.
if $?event_step = 0
  set event_step = 0.25u
end
save vdd en armed xdut.xbias.rm_top xdut.xbias.rm_bot
tran 0.5u 800u 0 $event_step
let master = v(xdut.xbias.rm_top) - v(xdut.xbias.rm_bot)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.txt v(vdd) v(en) v(armed) master
.endc
.end
