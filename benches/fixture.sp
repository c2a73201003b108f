* channel with its bench photodiode and arbiter
.include $ROOT/circuits/event_channel.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/arbiter.sp

xdut vdd 0 pd clk en ack req_on req_off armed event_channel
xpd pd 0 lnip photodiode
xarb req_on req_off ack vdd 0 arbiter ack_delay={arbiter_delay}

* clock driver 100 ohm, enable source 1 kOhm
rclk clk_source clk 100
ren en_source en 1k
