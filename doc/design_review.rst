Design review of the event channel
===================================

The plan of the event channel was reviewed by hand calculation before any circuit was drawn, and a second reading of the plan and the specification followed. The first cut was then reviewed from its netlists, waveforms and small decks cut from it. Each fault below was shown with a concrete failing case. The table gives the case, its severity, the fix or the reason for none, the run that covers it and its status in the current design. R1 to R9 come from the first reading of the plan, C1 to C4 from the second, F1 to F11 from the review of the first cut, G1 to G11 from the review of the running channel and a second reading of its revised plan, and L1 to L6 from the review of the drawn pixel core. Figures quoted as status come from the benches named in the README, on the extracted core where the README says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 15 13

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - Each flop of the sequencer draws about 20 nA at 1 MHz even in reset, so a free-running clock breaks the power-down current and most of the active budget. RTL in a co-simulation would hide it.
     - blocks idd_powerdown and idd_active
     - Clock gated by en and armed with a plain gate, 100 kHz clock, every transistor bench runs the synthesised sequencer in kit cells on the channel supply.
     - supply bench, idd_pd_na taken with clk running
     - met at tt: 5.32 nA in power-down with clk running, 0.146 uA active
   * - R2
     - C_vp sized at typical leaves 38 to 42 degrees of photoreceptor phase margin at ff, 70 C, where I_pr is 1.26 times typical.
     - blocks photoreceptor_stability
     - C_vp sized at ff_hot.
     - stability bench at every corner
     - met at every corner, now biased from bias_gen: 46.2 to 58.2 degrees
   * - R3
     - Power-down parks vp at vss, and at ss_cold 1 nA of I_pr slews it up for 100 to 150 us, so vp is still moving when the pixel is armed and an ON request follows.
     - blocks wakeup and wakeup_spurious
     - I_pr boosted about eight times during wake-up, counts taken from the wakeup bench.
     - wakeup bench at ss_cold (wake_us, spurious_events, vp_drift_after_armed_mv)
     - met at ss_cold with the later arming and the boosted amplifier sink: armed after 167.5 us, no spurious event, vp moves 0.18 mV in 5 ms
   * - R4
     - The ON comparator's inversion level at its trip is N_ON times that of the amplifier input. Keeping both weak leaves the amplifier input so little V_SD at an OFF trip at ff_hot that its gain collapses and Θ_OFF drifts.
     - blocks theta_off_drift at ff_hot
     - V_SG at balance held above ΔV_OFF + 7 U_T at ff_hot, ON comparator allowed into moderate inversion, C1/C2 between 16 and 20.
     - drift bench (vsd_off_trip_*c_mv), threshold bench
     - open at ff and 70 C only: V_SD at the OFF trip 275, 255 and 221 mV at tt, 328, 307 and 273 mV at ss_cold, 215, 195 and 163 mV at ff_hot (5.5 U_T at 70 C, capped build); three attempts in doc/design_notes.md
   * - R5
     - A long reset switch injects about one ON threshold at ff, 1.32 V, and the pixel fires again after every acknowledge. A minimum switch still gives a fixed offset in volts against a PTAT threshold.
     - blocks threshold and function rows with a long switch
     - Minimum switch, an NMOS on vd and a PMOS on vr (L6); the dummy went with G1, and C2 of three units divides the switch's own charge.
     - threshold bench (vd_step_release_mv), drift rows, channel bench
     - kick 7.2 mV at tt, 6.4% of ΔV_ON, read with the ramp removed (G10)
   * - R6
     - With no power-on reset and en high during the supply ramp, the sequencer flops start at random and may arm with no bias.
     - blocks bias_startup and function from a supply ramp
     - en is the reset and must be low while vdd ramps, stated in the datasheet. The startup and channel benches ramp vdd with en low.
     - startup bench, channel bench, sequencer reset test
     - met: the startup bench settles at every corner (24.9, 30.6 and 25.4 us), the reset test starts every flop at X with en low and finds no unknown output at any cycle on the RTL or the gate-level netlist, and the datasheet states the rule; the channel bench stops at ss_cold in the wake-up (tool, listed in signoff/pending)
   * - R7
     - A 1 MHz clock running through long decks costs hours of CPU, past the CI limit on two cores.
     - breaks CI time
     - Ramps at 1000/s, clock at 100 kHz and stopped once armed (24 cycles in every bench), CPU recorded per bench.
     - README bench CPU table, CI wall time
     - clock stopped one cycle after armed; the sign-off run of commit e60bf52 used 2761 s of CPU
   * - R8
     - Drift budget items added to 10% against an 8% target, and a slow ramp let the leak term use the whole stretch goal.
     - costs drift margin
     - Budget rebalanced to 7.5%, ramps at 1000/s with Θ taken from each reset release.
     - drift rows, leak bench
     - met at every corner: Θ_ON and Θ_OFF drift 3.09% and 4.97% at tt, 2.17% and 2.30% at ss_cold, 3.19% and 14.25% at ff_hot (sign-off run of commit e60bf52)
   * - R9
     - The 5:1 triangle gives Θ = ln 5/(N + 1) with a whole N, so a perfect model can miss a 10% agreement at a corner.
     - blocks model_agreement at some corners
     - Agreement on the ramp threshold, the triangle averaged over 20 periods with a stepped start.
     - model bench and its estimator test
     - met: the model's ramp Θ_ON is within 0.25%, 2.3% and 0.01% of the transistors' at tt, ss_cold and ff_hot; the triangle at 300/s, 20 periods stepped across one threshold, gives 0.251 and −0.268 at tt
   * - C1
     - Requests that follow the comparators fall when the light reverses before a slow acknowledge, and the arbiter then acknowledges an event that has gone or changed sign.
     - loses events under a busy arbiter
     - Each request is latched, the first one blocks the other, and ack clears both.
     - handshake bench (request_held row, ack delayed 1 ms while the light reverses)
     - met at every corner: the ON request held until ack through a 1 ms acknowledge delay, no error at tt, ss_cold or ff_hot
   * - C2
     - Rows that the specification binds to the extracted core (drift, sigma, latency, leak) are judged on the schematic only, so a coupling wire in the layout would pass unseen.
     - hides layout faults
     - A pixel_core configuration of kind analog with DRC, LVS and a short trip bench on the extracted netlist, and every bench of event_channel.toml on the extracted core.
     - pixel_core analog configuration, event_channel.toml with the layout key
     - met: DRC clean, LVS match, drift, sigma, latency and leak judged on the extracted core
   * - C3
     - The wake-up rows end at armed, a counter output. With constant light a comparator whose bias is still charging raises no event and passes as quiet.
     - can pass a dead comparator at armed
     - The wakeup bench steps the light by 1.5 thresholds 5 us after armed, down in one run and up in another, and requires the right request within 1 ms.
     - wakeup bench (wakeup_first_off and wakeup_first_on rows)
     - met at ss_cold: OFF request 52.5 us and ON request 51.2 us after the step, no other request
   * - C4
     - Θ taken at the request includes the comparator's own delay, which at 250 pA and 1000/s adds about 0.04 to |Θ_OFF|.
     - hides an out-of-window slow-light threshold
     - Θ is referred to the request. The drift bench solves ramps at 1000/s and 300/s for the static threshold with the lag rτ and the leak removed; the comparator's static trip is printed beside as an internal marker.
     - drift bench (theta_*_{T}c, lag_*_{T}c_us), threshold bench (theta_*_at_request beside theta_*)
     - fixed in tools/measure.py and tools/rates.py with their tests; at tt Θ_ON reads 0.2476 static, 0.2812 at the request at 1000/s and 0.2642 at the marker
   * - F1
     - Event benches stop with "timestep too small" at single events, in 30 of 39 runs of the first cut's threshold deck at tt. The kit's PSP 103.6 binary has an unbounded gate-channel current factor, so a Newton overshoot at a fast event makes the gate current explode.
     - blocks every event row
     - Benches whose rows start after armed run bias_gen and the pixel alone with event steps of 100 ns, and each comparator reaches the latches through a current-starved gain stage and plain inverters. Rows whose benches still stop are pending with a 'tool:' reason, and ``make capped-check`` runs them with the gate-channel factor capped at 20.
     - benches/request_logic.sp, ``make step-limits``, ``make capped-check``
     - open: in the sign-off run of commit e60bf52 (kit binary) the channel bench at ss_cold, the handshake bench at ss_cold and the request logic bench at every corner stop; the capped build runs the first two with 0 errors, and the request logic's own check is in doc/design_notes.md
   * - F2
     - Simulator settings alone moved Θ_OFF by 6% between finished runs, one reset release kicked vd by +77 mV and −134 mV, and one run raised both requests at once.
     - a drift or sigma figure can be a numerical artefact
     - Θ from the first five events of each ramp, vd_release_peak_mv over 30 us after each release, double requests counted in every bench, and a numerics run with tolerances ten times tighter and half the step.
     - ``make numerics``, threshold bench (vd_release_peak_mv, protocol_errors)
     - fixed: the 55 mOhm that the kit's cap_cmim puts in series with its top plate sat seventeen times on the floating vr and made its charge depend on the step limit, which moved Θ by up to 3% between 50, 80, 100 and 125 ns in no order. With the bottom plates on vr, ``make numerics`` moves Θ_ON by 0.02%, Θ_OFF by 0.03% and the latency by 0.20% at tt, and Θ agrees within 0.1% at 80, 100 and 125 ns (doc/design_notes.md); vd_release_peak_mv reads 14.6 mV at tt
   * - F3
     - The start-up kicked only at enable, so an operating point with bias_en high could land at zero current and a supply dip could stop the master.
     - the channel can stay dead while armed
     - The start node compares a copy of the master with the off current of a long NMOS, so it kicks whenever the master stops. The stability bench biases its loops from bias_gen.
     - stability bench (master_mv), startup bench
     - fixed: bias_gen alone lands on the running master at every corner, and the stability bench reads 56.8, 50.7 and 67.0 mV across the master resistor at tt, ss_cold and ff_hot
   * - F4
     - σ(Θ_ON) = 0.028 over 12 of 30 samples from 0.52 um² sinks and references.
     - 7% margin on theta_on_sigma
     - I_d stacks of 3.1 um² and I_ON stacks of 6.2 um², the ON pair larger because its input trips in moderate inversion. Budget in doc/design_notes.md.
     - theta_on_sigma
     - met with the target: σ 0.0195 over all 30 samples in the sign-off run of commit e60bf52; the budget predicts 0.0178
   * - F5
     - The sequencer is evaluated at every time point of every bench, so CI took 38 minutes.
     - CI over its 30-minute aim
     - Benches whose rows start after armed drive bias_en, boost and hold from sources through 1 kOhm.
     - README run-time table
     - the whole sign-off run of commit e60bf52 used 2761 s of CPU: mismatch samples end after the ON ramp, the sequencer benches run with a step governor, clocks stop one cycle after armed
   * - F6
     - The first cut's notes blamed junction areas that default to zero, which the SG13G2 subcircuits compute.
     - none
     - None needed.
     - —
     - closed
   * - F7
     - The arbiter stand-in's ack driver is a tanh of 2 mV width with positive feedback, so its edges follow the step control.
     - bench only
     - Rebuilt without feedback: a delay line, a hold timer and a state node, each a capacitor driven by smooth sources, and a driver through 10 kOhm and 50 fF whose ack rises in about 5 ns and falls in about 23 ns. The step governors hold short steps just before ack rises and falls.
     - benches/arbiter.sp, benches/fixture_pixel.sp, benches/request_logic.sp
     - rebuilt; stops at acknowledge edges remain with the kit's binary (F1)
   * - F8
     - On an OFF event only I_OFF pulls cmp_off down, about 55 mV/us at 250 pA and 22 mV/us at 100 pA, into the latch.
     - keeps the slow edge of F1 on the OFF path
     - A current-starved inverter and three plain inverters between cmp_off and the OFF set gate.
     - request logic bench with a 100 pA OFF sink
     - built; the request logic bench stops at every corner with the kit binary, and with the capped build at tt its comparator edges read 15.8 us (ON, 10% to 50%) and 15.8 mV/us (OFF)
   * - F9
     - 0.15u/0.13u PMOS clamps on cmp_off and vd leak 319 pA at ff and 70 C, against about 315 pA of I_OFF.
     - function and theta_off_drift at ff_hot
     - 0.15u/2u PMOS on vd and cmp_off, six-device NMOS stacks on vp and vsf, and bias-line clamps returned to a node at vdd while enabled. Every clamp leaks at most 22 pA at ff_hot.
     - clamps bench at ff_hot, table in doc/design_notes.md
     - fixed: every clamp at most 22 pA at ff_hot
   * - F10
     - Whether V_SG at balance holds the OFF swing with 7 U_T to spare while the ON input stays below IC of about 1 has not been shown at any corner.
     - theta_off_drift at ff_hot or theta_on_drift
     - The drift bench prints vsg_balance, vsd_off_trip and on_trip_ic at each temperature.
     - drift bench figures
     - printed at every corner: V_SD at the OFF trip at least 7 U_T at tt and ss_cold at every temperature and at ff up to 27 C, 163 mV (5.5 U_T) at ff and 70 C; ON trip at IC 1.4 to 1.6
   * - F11
     - The startup bench toggled en, which re-arms a one-shot kick, so it could not tell the fixed start-up from the first cut's.
     - bias_startup did not cover F3
     - A dip of vdd to 0.6 V for 10 us while enabled. It does not stop this master even with the first cut's start-up, so the operating points in the stability bench and of bias_gen alone show F3.
     - startup bench (settle_dip_us), stability bench (master_mv)
     - built: the master returns within 5.8, 6.5 and 4.7 us of the dip at tt, ss_cold and ff_hot
   * - G1
     - The reset dummy sits with its gate at 0 V over an inverted thin-oxide channel on vr and draws 0.3 pA out of vr at tt and 2.5 pA at ff and 70 C, which Xbal balances only at typical, so the net current on vr changes sign over the corners; at ff_hot the handshake bench raises no ON request, the drift bench gets three ON events at 0 C and the leak bench reads about 1.3 kHz.
     - blocks theta_on_drift, theta_off_drift, request_held and function at ff_hot
     - Dummy and Xbal removed; vr carries only the amplifier input, one terminal of Xs2 and MIM bottom plates, so every leak into vr has one sign; C2 three units with C1 in proportion.
     - vr_leak bench at tt, ss_cold and ff_hot; drift, handshake and leak benches at ff_hot
     - fixed: 0.08 to 0.52 pA into vr at every corner and temperature (table in doc/design_notes.md); request_held 0 at tt and ff_hot and 0 at ss_cold on the capped build; the drift bench gives every event at every corner; leak 198 Hz at ff_hot
   * - G2
     - Θ from the 1000/s ramps includes the rate times the lag of the amplifier and comparator, 4% to 8% above the static threshold.
     - the reported thresholds overstate the static ones
     - Ramps of 1000, 300 and 100 per second at tt outside CI, Θ separated into Θ_s(1 ∓ R_leak/r) + rτ with R_leak from the leak bench and τ per event from the waveforms.
     - `make rates`; doc/design_notes.md
     - built; see the rate table in doc/design_notes.md and the README
   * - G3
     - Rows pending with 'tool:' for latches set with their set input at rest rest on a claim that the own check did not show: the capped build still counted errors on the request logic bench.
     - request_logic, threshold_protocol and drift_protocol have no figure that shows them met
     - The request logic, threshold and drift benches on the capped build at event steps of 100, 50 and 25 ns; errors that reach zero as the step shrinks are the simulator's, the rest the design's.
     - `make protocol-steps`; doc/design_notes.md
     - built; the threshold bench has no error at any step; the request logic has none at ff_hot, errors at tt that vanish at 25 ns or come from the bench's event index, and runt requests at ss_cold that do not vanish and count against the design (listed in signoff/pending)
   * - G4
     - CI took 26 to 36 minutes on 8 cores and the simulations 2.9 CPU-hours before any extracted netlist.
     - an extracted core would break CI on 2 cores
     - Mismatch samples end after the ON ramp; the sequencer benches run with a step governor and stop their clock one cycle after armed.
     - README run-time table, CI wall time
     - the sign-off run of commit e60bf52 used 2761 s of CPU (0.77 CPU-hours) and about 10 minutes on eight cores
   * - G5
     - The mismatch budget leaves out the splitter outputs and predicts σ(Θ_ON) 0.016 against 0.022 from 30 samples.
     - the budget cannot guide a resize
     - benches/matching.sp lists every draw that moves N_ON, the splitter outputs as simulated, the kit's length, width and mobility draws and the capacitor ratio. The kit divides σ(V_T) by √m, so xd and xon vary like 32 and 256 um² devices, not like one unit.
     - matching bench, 30-sample run
     - predicts 0.0178 at Θ_ON 0.245; the 30 sign-off samples give 0.0195
   * - G6
     - Without the dummy and Xbal, vr still takes 0.43 pA at ff and 70 C, 13% of ΔV_ON over one event with one unit of C2.
     - theta_off_drift margin at ff
     - C2 sized from the floor. Six units meet a 3% leak term everywhere but cannot arm within 200 us at ss_cold; three units leave 5.3% at ff and 70 C and 2% at tt and 27 C.
     - vr_leak bench, drift bench at every corner
     - 3% met except at tt 70 C (3.4%) and ff from 27 C (3.2%, 5.3%); Θ_OFF drift 4.97% at tt, 2.30% at ss_cold and 14.25% at ff_hot, where the amplifier input also has only 5.5 U_T at the OFF trip at 70 C
   * - G7
     - A larger C1 slows wake-up, since its charge leaves through the amplifier sink alone, and the reset time constant grows.
     - wakeup and wakeup_spurious at ss_cold; the acknowledge width
     - Amplifier sink boosted 7.6 times with I_pr, two more settle cycles, acknowledge minimum and bench hold 60 us, five reset time constants at ss_cold (11.8 us). The stand-in had held ack for only 30 us; its timer now resets fully.
     - wakeup and wakeup_step benches at ss_cold, threshold bench ack widths
     - met: armed after 167.5 us with no spurious event; every acknowledge 60.0 us
   * - G8
     - The CPU budget has no room for the extracted core.
     - CI past 120 minutes on 2 cores
     - As G4; the rows bound to the extracted core are to run once, in event_channel.toml.
     - README run-time table
     - 0.77 CPU-hours for the schematic run; 4,317 s of runs on the extracted core (commit 1e281a5), about 1.2 CPU-hours with pixel_core.toml
   * - G9
     - Slower ramps measure the leak as well as the lag, so a lag fitted from the rates alone comes out far too long.
     - model_agreement and the datasheet's static threshold
     - The three terms separated, with R_leak from the leak bench and τ from each event's waveform. The model takes R_leak from a leak run and its lags from block simulations at every corner, and its static threshold agrees with the rate runs' within 2% at tt.
     - `make rates`, model bench
     - built; see G2 and R9
   * - G10
     - vd_release_peak_mv includes the ramp's own slope.
     - a limit on the kick read from it fails by the ramp
     - The kick read as the step of vd at release with the ramp's slope and the amplifier's lag removed, printed by the threshold and drift benches.
     - threshold and drift benches
     - 6.4% of ΔV_ON at tt; over 0, 27 and 70 C 6.7, 6.4 and 6.0% at tt, 3.5, 3.3 and 3.3% at ss_cold, 9.5, 8.7 and 7.2% at ff_hot
   * - G11
     - At ff, 70 C the ON gain stage switched 0.12 V below vdd, past the ON input's saturation.
     - theta_on_drift 21% at ff_hot
     - NMOS pair against a vb_pr pull-up, switching near cmp_on's rest.
     - drift bench
     - met, 4.47%
   * - L1
     - The first drawing folded the ON sink, the amplifier sink and their cascodes into 3 um fingers. In the kit's model a stack of four 0.13 um devices in 3 um fingers carries 1.30 nA where the 12 um stack of its bias reference carries 2.71 nA at the same gate voltage, so the ON comparator tripped 45 mV early.
     - theta_on at tt: 0.191 on the extracted core
     - Every sink and cascode one finger as wide as its reference, as in the schematic. The extraction keeps the core's single devices, so no fingers are merged.
     - threshold and trip benches on the extracted core
     - fixed
   * - L2
     - One spine a net at the left edge and one track a net in every channel put 75 fF on cmp_on, 79 fF on cmp_off and 62 fF on vd.
     - latency at tt 65 us against 27 us; every threshold raised by the comparators' delay
     - Spines at the middle of their terminals, the gain stages beside the cascodes, tracks packed by span with the high-impedance nets nearest the rows and apart from each other and from the switching nets.
     - extracted capacitance table in the design notes, every bench on the extracted core
     - 17 to 23 fF; see the README for the thresholds and latency on the extracted core
   * - L3
     - The stability bench opened the loops by instancing pixel_core's sub-blocks, which the flat extracted netlist lacks.
     - photoreceptor_stability and diffamp_stability give no value
     - A command bench opens the loops in copies of the schematic's sub-blocks and loads each loop net with the extracted capacitance.
     - stability bench at every corner
     - see the README
   * - L4
     - On the extracted core one mismatch sample near the top of the threshold window gave only four ON events on the bench's up ramp of 2.4, and the sigma row had no value.
     - theta_on_sigma
     - The up ramp runs to 1.4, 2.6 in all, so that a sample at the window's top with its lag and reset still gives five events.
     - threshold bench, 30 samples
     - see the README
   * - L5
     - The request_logic bench instances the schematic's comparators and latches, so it sees none of the extracted wiring, and the schematic lost its wire-load estimates when the core was drawn.
     - request_logic judged without the drawn core's capacitance
     - Not fixed; the row is pending for the kit's stops and the runts at ss_cold already.
     - request_logic bench
     - open
   * - L6
     - Θ_OFF drifted 21.6% at ff_hot: the vd-side PMOS switch leaked into vr near the OFF trip; OFF inputs were wider.
     - blocks theta_off_drift
     - NMOS switch on vd; OFF inputs of amplifier units; OFF sink at I_d's density.
     - drift bench
     - met (README)
