* event channel top level
.include $ROOT/build/rtl/wake_sequencer.sp

.subckt event_channel vdd vss pd clk en ack req_on req_off armed
xseq clk en bias_en boost hold armed vdd vss wake_sequencer
xbias vdd vss bias_en boost vb_pr vb_sf vb_d vb_on vb_off bias_gen
xpix vdd vss pd ack hold bias_en vb_pr vb_sf vb_d vb_on vb_off req_on req_off pixel_core

* wire estimates between blocks
cw_bias_en bias_en vss 5f
cw_hold hold vss 5f
cw_boost boost vss 3f
.ends event_channel
