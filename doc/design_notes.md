# Design notes

Each entry is a design failure met while building the channel, with its cause and the fix that is now in the design. Figures are from schematic simulation.

## Bias generator

**Long NMOS mirrors were off by up to 1.9 times.** Long sg13_lv NMOS has a low threshold and a strong drain dependence at nanoamps. The internal NMOS mirrors became stacks of eight minimum-length devices (threshold about 0.46 V), which brought the error to 3% to 5%.

**The K pair inflated U_T ln 8.** Short NMOS stacks move only about 33 mV per e-fold of current with their source voltage, so the voltage across the master resistor came out at 69 mV instead of about 54 mV. The K = 8 pair moved to PMOS (about 27 mV per e-fold), which gives 56 mV.

**A series ladder splitter lost its ratio at ff and 70 C.** Gate tunnelling and drain leakage of each output device are the same whatever its current, so I_d/I_OFF fell to 7.34. The splitter now uses identical units on one common node, which makes these leakages proportional to current, and the ratio came back to 7.86.

**Short NMOS clamps leaked into the bias lines.** A 0.3u/0.13u clamp leaked 48 pA from vb_d at ff_hot. Four 0.15u devices in series replaced it.

**Short PMOS switches leaked into the boost path.** About 0.5 nA at ff_hot cancelled I_pr and pushed the boost factor to 16.6. Every PMOS touching vb_pr, vgp and the boost tap is now 0.15u/2u, and the boost factor is 8.1.

**vb_pr settled in 75 to 90 us at ss_cold.** pr_gate was charged by 2 nA into wide stacks. It is now fed from vdd with a full unit and the stacks are narrower, which cuts the settling to 30 us.

**The master spread was 18% over mismatch.** The master NMOS mirror used 2 um wide stacks. Widening them to 16 um brought the spread to 8.7%.

## Pixel

**A long NMOS sink cannot hold 250 pA at ff and 70 C.** A W=1u L=2u sg13_lv NMOS conducts about 5 nA at zero gate voltage at ff_hot, so the diode-connected reference for I_OFF sat at 4 mV, out of saturation, and the pixel's current ratios collapsed (I_d/I_OFF fell from 8 to 1.8). Every pixel sink and its reference in the bias generator are now the same stack of four 1u/0.13u devices, whose halo threshold keeps its zero-gate leakage near 0.1 nA at ff_hot.

**The amplifier gain was about 30.** The Early voltage of the sink is about 1 V at 2 nA. A cascode gated by vb_on raised the open-loop gain to about 730 at tt.

**A stacked long amplifier input distorted both thresholds.** Its gate tunnelling put 1.2 pA into vr. A single 0.15u/10u input fixed it.

**The reset dummy leaks out of vr.** With its gate at 0 V it leaks 0.3 pA at tt. A 0.15u/10u PMOS (Xbal) whose gate leakage feeds vr balances it at typical. The ff_hot leak remains and shows in the leak row.

**Narrow comparator inputs did not scale with drawn width.** A 0.3u-wide OFF input made the effective size ratio about three times the drawn one. The inputs now have similar widths at one length, and N_OFF was set from simulation.

**The photoreceptor lost regulation at ff_hot.** Long Mn and Mfb devices need about −0.04 V of V_GS at 1 nA there. Each is now two minimum devices in series.

**The pd clamp leaked more than the photocurrent.** A pd clamp to vss leaked 120 pA at ff_hot. The clamp now returns to vp.

**The reset switch leaked between vd and vr.** With its well on vd, Θ_ON was 0.47 at ff_hot. The well is now on vdd, at the cost of some junction leakage into vr at 70 C.

**A set gate kicked the other latch.** A NOR set gate with its switching input on the supply side coupled into the other latch, and ngspice flipped it. The static input is now on the supply side and the latch inputs are Schmitt triggers.

**The armed pixel has no reliable DC operating point.** Gmin and source stepping fail at some temperatures, the transient then starts from a wrong state and a false OFF request follows. Every bench starts from power-down and wakes through the sequencer, and the stability bench holds its whole-pixel instance in power-down.

**Both request latches set at the same instant.** In some runs with the sequencer in the deck, one event raises req_on and req_off within the same time step, which the blocking set gates should never allow (three times in 13 events of a private threshold run at tt, once in the ss_cold wake-up step run of CI). Latch wire estimates of 2 fF did not remove it. The cause is not found yet; the request latches and the solver's step at the set edge are the suspects.

## Simulation

**The sequencer dominates the CPU time.** Its eight kit flops hold about 370 of the channel's 530 transistors, and each clock edge costs ngspice about 50 time points. The bias generator's parallel units were merged into single devices with m, which takes it from 258 to 86 transistors. Every bench stops its clock after 24 cycles.

**Transients stopped with "timestep too small" during wake-up.** The failure sat on the sequencer's hold output at a falling edge of the gated clock, where armed closes the clock gate while the 5 ns clock edge is still moving. A clock driver of 100 ohm with 0.5 ns edges lets the edge finish before the flops switch, and a shunt of 1e15 ohm on every node (rshunt) removed the remaining failures. The shunt adds about 1 fA per volt to each node, which is small against the 35 fA that the leak budget allows on vr.

**Transients stopped with "timestep too small" at reset release.** With a maximum step of 1 to 5 us, a step that lands on an acknowledge edge could not be cut back to convergence, and the run ended on whatever logic node had the largest error (hold, en_b, a counter node). Tighter tolerances, another integration method, more iterations, KLU, gmin and vntol all failed in the same place. A maximum step of 200 ns during every stretch with events passed the first threshold runs tried, so the event benches use it, but later runs at typical and in the mismatch set still stopped in the same way at single events. The cause is not found, and the rows whose benches stop are listed in signoff/pending. Stretches with constant light keep long steps, which is why the leak and wakeup benches run their quiet windows in a separate transient.

**The XSPICE arbiter tightened the whole deck.** An XSPICE device makes ngspice cut trtol to 1 for the deck, which multiplied the time points. The arbiter stand-in is now built from smooth behavioural sources with an RC delay line and a hysteretic driver.
