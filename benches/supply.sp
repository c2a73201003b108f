supply: armed at 1 nA, then power-down with the clock running
.include $ROOT/benches/fixture.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
* the wake-up clock stops one cycle after armed, since every edge costs about 200 time points
vclk_wake clk_source clk_idle pulse(0 {vdd} 5u 0.5n 0.5n 5u 10u 19)
vclk_down clk_idle 0 pulse(0 {vdd} 1.3m 0.5n 0.5n 5u 10u 20)
ven en_source 0 pwl(0 0 12.5u 0 12.51u {vdd} 1m {vdd} 1.00001m 0)
vlight lnip 0 dc 0

.control
if $?quiet_step = 0
  set quiet_step = 10u
end
let supply_step = $quiet_step / 2
save vdd en armed req_on req_off ack i(vsupply)
tran 1u 1.5m 0 $&supply_step
meas tran supply_active avg i(vsupply) from=600u to=1m
meas tran supply_down_quiet avg i(vsupply) from=1.1m to=1.3m
meas tran supply_down_clocked avg i(vsupply) from=1.3m to=1.5m
meas tran requests_high max v(req_on) from=600u to=1.5m
let idd_active_ua = -1e6 * supply_active
let idd_pd_na = -1e9 * supply_down_clocked
let idd_pd_clock_stopped_na = -1e9 * supply_down_quiet
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_pd_clock_stopped_na = $&idd_pd_clock_stopped_na"
.endc
.end
