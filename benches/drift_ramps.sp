* pixel under threshold ramps of +-1000/s through 1 nA, 5.2 ms a temperature
.include $ROOT/benches/fixture_pixel.sp
.param arbiter_delay=100n

vsupply vdd 0 {vdd}
vlight lnip 0 pwl(0 -1.2 200u -1.2 2.6m 1.2 5.2m -1.4)
