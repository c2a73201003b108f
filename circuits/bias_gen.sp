.subckt bias_gen_nunit d g s b w=2u units=1
* eight minimum-length devices in series keep the halo threshold and put
* the drain-induced barrier lowering on one device in eight
xn1 d g n1 b sg13_lv_nmos w={w} l=0.13u m={units}
xn2 n1 g n2 b sg13_lv_nmos w={w} l=0.13u m={units}
xn3 n2 g n3 b sg13_lv_nmos w={w} l=0.13u m={units}
xn4 n3 g n4 b sg13_lv_nmos w={w} l=0.13u m={units}
xn5 n4 g n5 b sg13_lv_nmos w={w} l=0.13u m={units}
xn6 n5 g n6 b sg13_lv_nmos w={w} l=0.13u m={units}
xn7 n6 g n7 b sg13_lv_nmos w={w} l=0.13u m={units}
xn8 n7 g s b sg13_lv_nmos w={w} l=0.13u m={units}
.ends bias_gen_nunit

.subckt bias_gen_ref d g s w=1u
* the pixel sink, four short devices in series
xn1 d g n1 s sg13_lv_nmos w={w} l=0.13u
xn2 n1 g n2 s sg13_lv_nmos w={w} l=0.13u
xn3 n2 g n3 s sg13_lv_nmos w={w} l=0.13u
xn4 n3 g s s sg13_lv_nmos w={w} l=0.13u
.ends bias_gen_ref

.subckt bias_gen_clamp d g s b
xn1 d g n1 b sg13_lv_nmos w=0.15u l=0.13u
xn2 n1 g s b sg13_lv_nmos w=0.15u l=0.13u
.ends bias_gen_clamp

.subckt bias_gen vdd vss bias_en boost vb_pr vb_sf vb_d vb_on vb_off

* control inverters
xen_n en_b bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic device
xen_p en_b bias_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twice the nmos width for a centred trip point
xreturn_n clamp_return en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size, off while enabled
xreturn_p clamp_return en_b vdd vdd sg13_lv_pmos w=0.15u l=1u ; long, so it leaks little in power-down
xboost_n boost_b boost vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum logic device
xboost_p boost_b boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twice the nmos width for a centred trip point

* master, beta multiplier with k = 8
* the k pair is pmos because the short nmos stacks lose a quarter of their
* source sensitivity, which would inflate u_t ln 8 across the resistor
xp_diode vgp vgp vdd vdd sg13_lv_pmos w=14u l=2u ; seven splitter units wide, weak inversion at 40 na
xp_k vgn vgp rm_bot vdd sg13_lv_pmos w=14u l=2u m=8 ; eight times xp_diode sets k = 8
xn_diode vgn vgn vss vss bias_gen_nunit w=16u ; 1:1 mirror, wide so it matches to a few percent
xn_copy vgp vgn vss vss bias_gen_nunit w=16u ; matches xn_diode
xhead rm_top en_b vdd vdd sg13_lv_pmos w=4u l=0.5u ; about 2 kilohm on, 0.13 percent of the resistor
xrm rm_top rm_bot vss rppd w=0.5u l=128.5u b=21 ; 1.05 x u_t ln 8 over 1.44 megohm gives 39 na

* start-up
* start compares a copy of the master with the off current of a long nmos.
* a running master holds it at vdd. a stopped one lets it fall, and the kick
* then feeds the master diode until the copy wins again. the margin is about
* five both ways at the worst corner (running at ff_hot, stopped at ss_cold).
xkick_en kick_src en_b vdd vdd sg13_lv_pmos w=0.15u l=2u ; long, so the kick path leaks little in power-down
xkick vgn start kick_src vdd sg13_lv_pmos w=0.3u l=1u ; 1 to 3 ua kick into the master diode
xsense start vgp vdd vdd sg13_lv_pmos w=0.35u l=0.5u ; 3.4 na at tt, 7 na at ff_hot against 1.4 na of reference
xstart_ref start vss vss vss sg13_lv_nmos w=0.15u l=10u ; reference, 20 pa at tt, ten times the sense leakage
xstart_clamp start en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; small, because its gate leaks in power-down

* splitter
* three units from vdd feed split_x, and 82 identical units share that current.
* every output sees the same gate tunnelling and junction leakage per unit of
* current, so the ratios hold at the fast and hot corners.
xfeed split_x vgp vdd vdd sg13_lv_pmos w=2u l=2u m=3 ; three splitter units, the feed sets the current per unit
xon vb_on vgp split_x vdd sg13_lv_pmos w=2u l=2u m=64 ; 64 units give i_on
xd vb_d vgp split_x vdd sg13_lv_pmos w=2u l=2u m=8 ; 8 units give i_on / 8
xoff vb_off vgp split_x vdd sg13_lv_pmos w=2u l=2u m=2 ; two units give i_on / 32, so n_off is set with less input width
xsf vb_sf vgp split_x vdd sg13_lv_pmos w=2u l=2u m=8 ; 8 units give i_on / 8

* photoreceptor sink and boost tap
* pr_gate is fed from vdd at 7 x i_pr and its stacks are narrow, so it is up
* within a few microseconds of the master at ss and 0 c
xq pr_gate vgp vdd vdd sg13_lv_pmos w=2u l=2u ; splitter unit from vdd, 7 x i_pr
xpr_diode pr_gate pr_gate vss vss bias_gen_nunit w=1u units=7 ; seven units take 7 x i_pr
xpr_sink vb_pr pr_gate vss vss bias_gen_nunit w=1u ; one unit gives i_pr
xtap boost_tap pr_gate vss vss bias_gen_nunit w=1u units=7 ; seven more units give 8 x i_pr in boost
* the tap current is steered rather than switched off, so pr_gate never moves
xtap_dump boost_tap boost vdd vdd sg13_lv_pmos w=0.15u l=2u ; long, because a short pmos leaks 0.5 na at ff and 70 c
xtap_pr boost_tap boost_b vb_pr vdd sg13_lv_pmos w=0.15u l=2u ; long, because its leakage lands on vb_pr

* amplifier sink boost
* c1 swings by about 0.8 v from power-down and its charge leaves through the
* amplifier sink alone, so two units from vdd are steered onto vb_d while
* boost is high, about seven times i_d, and dumped to vss otherwise
xdtap d_tap vgp vdd vdd sg13_lv_pmos w=2u l=2u m=2 ; two splitter units from vdd
xdtap_d d_tap boost_b vb_d vdd sg13_lv_pmos w=0.15u l=2u ; long, because its leakage lands on vb_d
xdtap_dump d_tap boost_b vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum size, on while boost is low

* references for the pixel
xref_pr vb_pr vb_pr vdd vdd sg13_lv_pmos w=1u l=2u ; size of the pixel load
xref_sf vb_sf vb_sf vss bias_gen_ref ; same stack as the pixel sink
xref_d vb_d vb_d vss bias_gen_ref w=6u ; same stack as the pixel sink, 3.1 um2 for matching
xref_on vb_on vb_on vss bias_gen_ref w=12u ; same stack as the pixel on sink, 6.2 um2 because the on comparator trips in moderate inversion
xref_off vb_off vb_off vss bias_gen_ref w=1.5u ; same stack as the pixel off sink, at the density of xref_d so that both sit at one gate voltage and drain voltage

* power-down clamps
* the line clamps return to clamp_return rather than vss. it sits at vdd while
* enabled, so their gates sit below the lines and they leak at most 12 pa at
* ff_hot. it is en_b inverted and rises only after the gates have fallen,
* because a return that rose with bias_en would kick the lines up by 0.3 v.
xclamp_gp vgp bias_en vdd vdd sg13_lv_pmos w=0.15u l=2u ; long, because a short pmos leaks 0.5 na at ff and 70 c
xclamp_gn vgn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; minimum length for low leakage
xclamp_prg pr_gate en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum length for low leakage
xclamp_pr vb_pr bias_en vdd vdd sg13_lv_pmos w=0.15u l=2u ; long, because its leakage lands on vb_pr
xclamp_on vb_on en_b clamp_return vss sg13_lv_nmos w=0.15u l=0.13u ; 16 na line, one device is enough
xclamp_sf vb_sf en_b clamp_return vss sg13_lv_nmos w=0.15u l=0.13u ; 4 pa at ff_hot
xclamp_d vb_d en_b clamp_return vss bias_gen_clamp ; 11 pa at ff_hot, where vb_d is lowest
xclamp_off vb_off en_b clamp_return vss bias_gen_clamp ; 9 pa at ff_hot, where vb_off is lowest

* wire estimates
cw_pr vb_pr vss 30f
cw_sf vb_sf vss 30f
cw_d vb_d vss 30f
cw_on vb_on vss 30f
cw_off vb_off vss 30f
cw_gp vgp vss 10f
cw_gn vgn vss 5f
cw_prg pr_gate vss 5f
cw_en en_b vss 5f
cw_return clamp_return vss 2f
cw_boost boost_b vss 3f
cw_tap boost_tap vss 3f
cw_dtap d_tap vss 3f

.ends bias_gen
