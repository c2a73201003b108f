Design review of the event channel
===================================

The plan of the event channel was reviewed by hand calculation before any circuit was drawn, and a second reading of the plan and the specification followed. Each fault below was shown with a concrete failing case. The table gives the case, its severity, the fix or the reason for none, the run that covers it and its status in the current design. R1 to R9 come from the first reading and C1 to C4 from the second. Figures quoted as status come from the schematic benches named in the README.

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
     - met at tt: 5.22 nA in power-down with clk running, 0.131 uA active
   * - R2
     - C_vp sized at typical leaves 38 to 42 degrees of photoreceptor phase margin at ff, 70 C, where I_pr is 1.26 times typical.
     - blocks photoreceptor_stability
     - C_vp sized at ff_hot.
     - stability bench at every corner
     - met at every corner: 52.1 to 55.5 degrees
   * - R3
     - Power-down parks vp at vss, and at ss_cold 1 nA of I_pr slews it up for 100 to 150 us, so vp is still moving when the pixel is armed and an ON request follows.
     - blocks wakeup and wakeup_spurious
     - I_pr boosted about eight times during wake-up, counts taken from the wakeup bench.
     - wakeup bench at ss_cold (wake_us, spurious_events, vp_drift_after_armed_mv)
     - met at ss_cold: armed after 147.5 us, no spurious event, vp moves 0.81 mV in 5 ms
   * - R4
     - The ON comparator's inversion level at its trip is N_ON times that of the amplifier input. Keeping both weak leaves the amplifier input so little V_SD at an OFF trip at ff_hot that its gain collapses and Θ_OFF drifts.
     - blocks theta_off_drift at ff_hot
     - V_SG at balance held above ΔV_OFF + 7 U_T at ff_hot, ON comparator allowed into moderate inversion, C1/C2 between 16 and 20.
     - drift bench (vsd_off_trip_*c_mv), threshold bench
     - open: the drift bench stops in ngspice before it gives a figure, listed in signoff/pending
   * - R5
     - A long reset switch injects about one ON threshold at ff, 1.32 V, and the pixel fires again after every acknowledge. A minimum switch still gives a fixed offset in volts against a PTAT threshold.
     - blocks threshold and function rows with a long switch
     - Minimum stacked PMOS switch with a half-size dummy in antiphase.
     - threshold bench (vd_step_release_mv), drift rows, channel bench
     - about 4 mV of vd step at release at tt in a private threshold run; the threshold bench in CI stops before it prints one
   * - R6
     - With no power-on reset and en high during the supply ramp, the sequencer flops start at random and may arm with no bias.
     - blocks bias_startup and function from a supply ramp
     - en is the reset and must be low while vdd ramps, stated in the datasheet. The startup and channel benches ramp vdd with en low.
     - startup bench, channel bench, sequencer reset test
     - built into every bench; the startup and channel benches stop in ngspice, listed in signoff/pending
   * - R7
     - A 1 MHz clock running through long decks costs hours of CPU, past the CI limit on two cores.
     - breaks CI time
     - Ramps at 1000/s, clock at 100 kHz and stopped once armed (24 cycles in every bench), CPU recorded per bench.
     - README bench CPU table, CI wall time
     - clock stopped after 24 cycles; the event benches take 185 to 1372 s of CPU at 200 ns steps, over the plan
   * - R8
     - Drift budget items added to 10% against an 8% target, and a slow ramp let the leak term use the whole stretch goal.
     - costs drift margin
     - Budget rebalanced to 7.5%, ramps at 1000/s with Θ taken from each reset release.
     - drift rows, leak bench
     - open: the drift bench stops in ngspice, listed in signoff/pending
   * - R9
     - The 5:1 triangle gives Θ = ln 5/(N + 1) with a whole N, so a perfect model can miss a 10% agreement at a corner.
     - blocks model_agreement at some corners
     - Agreement on the ramp threshold, the triangle averaged over 20 periods with a stepped start.
     - model bench and its estimator test
     - not built yet, listed in signoff/pending
   * - C1
     - Requests that follow the comparators fall when the light reverses before a slow acknowledge, and the arbiter then acknowledges an event that has gone or changed sign.
     - loses events under a busy arbiter
     - Each request is latched, the first one blocks the other, and ack clears both.
     - handshake bench (request_held row, ack delayed 1 ms while the light reverses)
     - fixed: at ss_cold the ON request is held 980 us until ack; the bench stops in ngspice at tt and ff_hot
   * - C2
     - Rows that the specification binds to the extracted core (drift, sigma, latency, leak) are judged on the schematic only, so a coupling wire in the layout would pass unseen.
     - hides layout faults
     - A pixel_core configuration of kind analog with DRC, LVS and those rows on the extracted netlist.
     - pixel_core analog configuration
     - not built yet, listed in signoff/pending
   * - C3
     - The wake-up rows end at armed, a counter output. With constant light a comparator whose bias is still charging raises no event and passes as quiet.
     - can pass a dead comparator at armed
     - The wakeup bench steps the light by 1.5 thresholds 5 us after armed, down in one run and up in another, and requires the right request within 1 ms.
     - wakeup bench (wakeup_first_off and wakeup_first_on rows)
     - built: the OFF step gives its request in 41.5 us; the ON step gives it in 45.1 us but a later double event fails the row
   * - C4
     - Θ taken at the request includes the comparator's own delay, which at 250 pA and 1000/s adds about 0.04 to |Θ_OFF|.
     - hides an out-of-window slow-light threshold
     - Θ is taken at the comparator's static trip, marked where its output has left its rest level by 0.1 V. The figure at the request is printed beside it.
     - threshold and drift benches (theta_*_at_request beside theta_*)
     - fixed in tools/measure.py with its tests; the 12 finished mismatch samples read 0.235 at the static trip
