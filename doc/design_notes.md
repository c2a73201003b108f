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

**A one-shot start-up left the zero-current state as a solution.** The first cut's start node was pulled low only in power-down, so an operating point with bias_en high could land at zero current and a supply dip could stop the master for good. The start node now compares a copy of the master (0.35u/0.5u PMOS) with the off current of a 0.15u/10u NMOS whose gate sits on vss, and the kick feeds 1.2 to 2.8 uA into the master diode whenever the copy loses. The margin is about five both ways at the worst corner (3.4 nA against 31 pA at tt, 7.2 nA against 1.4 nA at ff_hot, 118 mV on the start node with the master stopped at ss_cold). An operating point of bias_gen with bias_en high lands on the running master at every corner (39.3 nA at tt, 32.1 nA at ss_cold, 51.2 nA at ff_hot), and with the loop broken at vgn each corner has one equilibrium.

**The start-up decision was set by leakage.** A first version used the clamp as the reference, and at ss_cold the sense copy leaked more than the clamp (0.08 pA against 0.02 pA), so the kick stayed off with the master stopped. The reference became a device of its own, and gating that long reference from en_b cost 1.35 nA of gate leakage in power-down, so its gate sits on vss and a separate minimum clamp holds the start node low.

**Four-device line clamps leaked 28 to 32 pA at ff_hot.** The clamps on vb_d, vb_off, vb_sf and vb_on now return to a node that an inverter of en_b holds at vdd while enabled, so their gates sit below the lines (4 to 11 pA). Returning them to bias_en directly lifted every line by 0.24 to 0.43 V at enable.

**The dip to 0.6 V never stops this master.** In weak inversion it keeps 95% of its current at 0.6 V and 60% at 0.3 V, and a 10 us dip to 0 V recovers even with the first cut's start-up. The startup bench shows the recovery within the settle limit, and the operating points above show the continuous sensing.

## Pixel

**A long NMOS sink cannot hold 250 pA at ff and 70 C.** A W=1u L=2u sg13_lv NMOS conducts about 5 nA at zero gate voltage at ff_hot, so the diode-connected reference for I_OFF sat at 4 mV, out of saturation, and the pixel's current ratios collapsed (I_d/I_OFF fell from 8 to 1.8). Every pixel sink and its reference in the bias generator are now the same stack of four 0.13u devices, whose halo threshold keeps its zero-gate leakage near 0.1 nA per um of width at ff_hot. The OFF and follower stacks are 1u wide, the I_d stacks 6u and the I_ON stacks 12u (see Matching).

**The amplifier gain was about 30.** The Early voltage of the sink is about 1 V at 2 nA. A cascode gated by vb_on raised the open-loop gain to about 730 at tt.

**A stacked long amplifier input distorted both thresholds.** Its gate tunnelling put 1.2 pA into vr. A single 0.15u/10u input fixed it.

**Narrow comparator inputs did not scale with drawn width.** A 0.3u-wide OFF input made the effective size ratio about three times the drawn one. The inputs now have similar widths at one length, and N_OFF was set from simulation.

**The photoreceptor lost regulation at ff_hot.** Long Mn and Mfb devices need about −0.04 V of V_GS at 1 nA there. Each is now two minimum devices in series.

**The pd clamp leaked more than the photocurrent.** A pd clamp to vss leaked 120 pA at ff_hot. The clamp now returns to vp.

**The reset switch leaked between vd and vr.** With its well on vd, Θ_ON was 0.47 at ff_hot. The well is now on vdd, at the cost of some junction leakage into vr at 70 C.

**A set gate kicked the other latch.** A NOR set gate with its switching input on the supply side coupled into the other latch, and ngspice flipped it. The static input is now on the supply side and the latch inputs are Schmitt triggers.

**The armed pixel has no reliable DC operating point.** Gmin and source stepping fail at some temperatures, the transient then starts from a wrong state and a false OFF request follows. Every transient bench starts from power-down, and the stability bench holds its whole-pixel instance in power-down.

**Both request latches set at the same instant.** One event could raise req_on and req_off within the same time step, which the blocking set gates should never allow. A latch that regenerates on a slow comparator edge is decided inside one Newton solve, and a coarse step lets it land in either state. The first stage after each comparator is now an inverter whose pull-down is starved from vb_on (1.8 nA at tt), followed by plain inverters, so the set gates and latches see edges of tens of nanoseconds and a comparator output resting mid-rail draws no more than the tail current. The Schmitt triggers went. Double and wrong-sign requests were still seen at reset releases and at events, with the kit's binary and with the capped build. Each latch is now also cleared by the other, so no state of the circuit holds both requests; the wrong-sign requests that remain are latches set with their set input at rest, which the simulator causes (see Simulation).

**The ON request followed its comparator's trip by up to 30 mV of vd at ff and 70 C.** The ON gain stage was a minimum PMOS against a tail on vb_on, so it switched where the PMOS passed the tail, 0.12 V below vdd at ff, 1.32 V, 70 C. The ON input (0.15u/10u at about 17 nA, moderate inversion) leaves saturation there, so cmp_on climbed the last 50 mV only with 15 mV more of vd. The drift bench at the request (lag and leak removed, extracted core, ff_hot) read Θ_ON 0.2507, 0.2632 and 0.3180 at 0, 27 and 70 C, a drift of 20.8%, while the comparator's departure mark moved 2.9%. A dc sweep of vd forced through the schematic's comparators (bias_gen and pixel_core at ff, 1.32 V) gave the vd between the departure mark (cmp_on 0.1 V above rest) and the gain stage's switch at 0, 27 and 70 C:

| ON gain stage | 0 C | 27 C | 70 C |
|---|---|---|---|
| minimum PMOS against a 0.5u tail on vb_on | 5.4 mV | 8.0 mV | 29.2 mV |
| four minimum PMOS in series | | | 11.8 mV |
| four in series, tail 2u wide | | | 10.0 mV |
| one PMOS 0.15u/1u | | | 12.3 mV |
| NMOS pair against a 1u/2u pull-up on vb_pr | 3.0 mV | 3.8 mV | 3.7 mV |
| the same with a 2u/2u pull-up | 3.0 mV | 4.3 mV | 5.2 mV |

Weakening the PMOS moves the switch only by n U_T per e-fold of current, so it stays in the compressed top of the swing. The stage now pulls down through the NMOS pair against a copy of the photoreceptor load on vb_pr and switches at 0.13 V on cmp_on at ff and 70 C and about 0.2 to 0.4 V elsewhere, just above the comparator's rest, as the OFF stage switches just below cmp_off's rest. A long PMOS on bias_en holds a_on high in power-down. The row of the pixel's PMOS grew by about 5 um and the core to about 13,300 um². The same drift bench then read Θ_ON 0.2424, 0.2533 and 0.2646, a drift of 4.47% (4.11% at ff, 1.2 V), and a lag of 27 to 31 us against 26 to 45 us before. The OFF side, which the change leaves alone, moves 21.6% there (next note).

**The drift rows read the comparator's departure mark.** The drift bench took Θ at the point where the comparator output had left its rest level by 0.1 V on 1000/s ramps, which does not decide whether a request is raised. It now takes the threshold at the request pin: after armed the light holds for the leak drift of vd, then ramps at 1000/s and 300/s in both directions, and each sign's static threshold and lag are solved from the two rates with the leak in its exact form (README). On the extracted core at ff_hot, before the ON gain stage changed, it read drifts of 20.8% for ON and 21.6% for OFF, where the departure mark gave 2.9% and 13.0%. The OFF drift stays at 21.6% (0.2124 to 0.2583) after the change. Its departure mark moves 12.7% of that, and the two-rate solve gives an OFF lag of 9.5 us at 70 C against 36 us at 27 C, because Θ_OFF at the request is larger at 300/s (0.3068) than at 1000/s (0.2799), which the measured leak of 45/s only partly explains. The amplifier input has 160 mV of V_SD at the OFF trip there (R4 in the design review). The next note locates the cause and gives the attempts. The datasheet and the README had also defined Θ itself at the departure mark, and gave the drift rows there; both now refer Θ to the request pin and name the mark an internal marker, which the sign-off's window and sigma rows still read (0.2642 against 0.2812 at the request for Θ_ON at tt).

**The OFF threshold rose 21.6% from 27 to 70 C at ff.** Three causes add up there, each found on the schematic (bias_gen and pixel_core at ff, 1.32 V) and each pointing the same way.

- The OFF inputs were two 0.24u/10u devices against the amplifier's 0.15u/10u. The narrow-channel threshold of the two widths differs, and differently at each corner, so the trip is not a ratio of current densities in one device: the trip's step above balance was 96.9, 104.2 and 85.0 mV at tt, ss_cold and ff_hot at 27 C, and at ff_hot it rose 24.5% from 27 to 70 C (to 105.8 mV), where U_T rises 14.3% and the amplifier's gain from ln intensity to vd about 7%. The OFF input is now three 0.15u/10u units, and the step is 87.5, 85.7 and 90.4 mV, rising 17.1%, 16.8% and 19.8% to 70 C (`make schematic-bench BENCH=off_trip CORNER=...`, a dc sweep of vd through a copy of the comparator and its gain stage, on the tree before and on this one).
- The I_d and I_OFF references in bias_gen sat at different current densities, so at different gate voltages (70 and 105 mV at ff and 70 C), both below 4 U_T of drain voltage while the pixel sinks' drains sit at about 0.15 V. The copy ratio I_d/I_OFF moved from 4.14 to 4.42 from 27 to 70 C at ff (4.11 to 4.17 at tt). The OFF sink and its reference are now 1.5u wide, at the density of the I_d pair.
- The PMOS reset switch on vd sees vd − vdd on its gate, so its leakage into the node between the two switches, and from there through the switch on vr into vr, grew as vd rose to the OFF trip, from 0.22 pA at balance to 0.84 pA at the trip at ff and 70 C (`make schematic-bench BENCH=off_trip CORNER=ff_hot` on the tree before). Over an OFF event that leak works against OFF and grows with the event's length, more at 300/s than at 1000/s, so the drift bench's two-rate solve, which removes only the constant leak measured at rest, read it as static threshold and as a lag falling to 9.5 us at 70 C. The switch on vd is now an NMOS on rst, 1 V below its source when off, and the switch puts 46 fA into vr at balance and at the trip alike, with the NMOS at 0.13 um and at 0.3 um (35 and 41 fA at 0 and 27 C; 3 to 82 fA at tt and ss_cold, all into vr). It also cancels part of the PMOS switch's release charge: the kick at tt fell from 7.2 to 4.5 mV (threshold bench, extracted).

A transient deck of the schematic at ff, 1.32 V with the reset switch replaced by an ideal one (not kept) put the amplifier's gain at 70 C at 0.516 V per ln unit for a 0.19 OFF step against 0.503 with the PMOS switch, so the switch's leak was also most of the gain that seemed lost at the OFF trip; the rest is the amplifier input's V_SD there (R4). The attempts, each on the drift bench at ff_hot and at ff, 1.2 V, on the extracted core:

| attempt | change | Θ_OFF at 0, 27 and 70 C, ff_hot | theta_off_drift | theta_off_drift_ff_1v2 | run |
|---|---|---|---|---|---|
| before | inputs 2 × 0.24u/10u, OFF sink 1u, PMOS switch on vd | −0.2041, −0.2124, −0.2583 | 21.6% | 22.1% | `signoff sim signoff/event_channel.toml drift --corner ff_hot`, kit binary, tree of commit a113d2f |
| 1 | inputs 3 × 0.15u/10u (N_OFF 12), OFF sink and reference 1.5u | −0.2243, −0.2301, −0.2744 | 19.3% | 20.0% | the same with the capped build |
| 2 | 1 and the switch on vd an NMOS on rst, 0.15u/0.13u | −0.2164, −0.2222, −0.2439 | 9.75% | 10.2% | the same with the kit binary |
| 3 | 2 with the NMOS 0.15u/0.3u | in the README | in the README | in the README | sign-off run of the clean-clone CI (README) |

With the NMOS at 0.13 um the kit's binary stopped the wakeup_step bench at ss_cold at 267.9 us, as the ON request rose after the step up, at event steps of 80 and 100 ns (`signoff sim signoff/event_channel.toml wakeup_step --corner ss_cold` and `make step-limits BENCHES=wakeup_step CORNERS=ss_cold MODEL=kit STEPS="80n 125n"`); it finished at 125 ns with no error, and so did the capped build at 100 ns (first OFF and ON requests 95.9 and 72.8 us after the steps). The deck of that run with its extracted netlist cut to the step up and run by hand stopped at the same time; with the NMOS 0.3 um long, and with the PMOS switch back, it finished, and with the NMOS 0.3 um wide it stopped at 268.6 us. The 0.3 um NMOS finished the same deck at 50, 80, 100 and 125 ns, and it is the design (attempt 3); the estimates of the thresholds and the kick on the schematic moved by less than 0.2 mV.

Attempt 3 is the design. Θ_ON drift at ff_hot was 4.47% before; the figures of every corner are in the README.

**The step governor's ON window moved to a_on.** The governor held the steps short while cmp_on was above 0.4 vdd, which the new ON stage never reaches before it switches. At 0.06 vdd the window opened while cmp_on rested a few tens of millivolts below the switch, and 36,000 of a drift run's 43,000 time points at tt were taken under it. The window now opens when a_on falls below 0.97 vdd: a threshold run at tt then takes 32,127 points against 31,393 before the change (`signoff sim` on the extracted core). The leak bench ended its drift run when cmp_on passed 0.3 V, which the new stage no longer waits for, so the arbiter reset the pixel and the run read a drift of 0.18 V/s at ff_hot; it now ends at the first request, which it times. The model bench's leak run stops at cmp_on 0.08 V, below the switch at every corner.

## Reset node

**The reset dummy drew current out of vr at ff.** The first design cancelled the reset switch's release charge with a half-size PMOS dummy on vr driven in antiphase, and balanced the dummy's gate leakage with a 0.15u/10u PMOS (Xbal) whose gate leaked into vr. With its gate at 0 V the dummy sat over an inverted thin-oxide channel and drew 0.24 to 0.29 pA out of vr at tt and 1.6 to 2.5 pA at ff, six to nine times more, while Xbal, the amplifier input and the switch put 0.1 to 0.5 pA in (one operating point a device, tree of commit 8881b62). The sum changed sign over the corners, from +0.39 pA at tt and 70 C to −1.63 pA at ff and 70 C. At ff_hot vd crept toward the OFF trip at about 0.25 mV/us, the handshake bench's +0.4 ramp raised no ON request, the drift bench found only three ON events at 0 C, and the leak bench read about 1.3 kHz. The dummy and Xbal are gone. vr now carries the amplifier input's gate, one terminal of Xs2 and the bottom plates of C1 and C2, all PMOS or MIM, and no device on it sits over an inverted channel at rest, so every leak into vr has one sign at every corner and temperature.

**The current of each device on vr.** The vr_leak bench biases bias_gen and the pixel in reset at 1 nA, copies the balance voltage onto a second amplifier and a second reset switch, and reads the current into vr at each one's vr terminal at 0, 27 and 70 C (`make bench BENCH=vr_leak CORNER=...` at tt, ss_cold and ff_hot, schematic, commit 4201823; the corners run at 1.2 V, 1.08 V and 1.32 V). Current into vr, in pA:

| device | tt 0 C | tt 27 C | tt 70 C | ss 0 C | ss 27 C | ss 70 C | ff 0 C | ff 27 C | ff 70 C |
|---|---|---|---|---|---|---|---|---|---|
| Xin, amplifier input, 0.15u/10u, gate tunnelling | 0.112 | 0.132 | 0.169 | 0.072 | 0.077 | 0.087 | 0.155 | 0.201 | 0.308 |
| Xs2, reset switch, 0.15u/0.13u off, junction and gate edge | 0.015 | 0.021 | 0.128 | 0.003 | 0.006 | 0.096 | 0.058 | 0.078 | 0.217 |
| sum | 0.127 | 0.153 | 0.297 | 0.076 | 0.083 | 0.183 | 0.213 | 0.278 | 0.525 |
| V_SG of the input at balance | 364 mV | 354 mV | 336 mV | 425 mV | 414 mV | 394 mV | 291 mV | 282 mV | 271 mV |

On the extracted core the bench finds the devices on vr in the netlist it simulates, Xin and Xs2 still the only ones (`signoff sim signoff/event_channel.toml vr_leak --corner C`, commit e2fd5c1, extracted). Current into vr, in pA:

| device | tt 0 C | tt 27 C | tt 70 C | ss 0 C | ss 27 C | ss 70 C | ff 0 C | ff 27 C | ff 70 C |
|---|---|---|---|---|---|---|---|---|---|
| Xin, amplifier input | 0.105 | 0.124 | 0.159 | 0.070 | 0.075 | 0.084 | 0.136 | 0.179 | 0.279 |
| Xs2, reset switch | 0.010 | 0.015 | 0.119 | 0.003 | 0.005 | 0.094 | 0.039 | 0.052 | 0.180 |
| sum | 0.116 | 0.139 | 0.278 | 0.073 | 0.079 | 0.178 | 0.175 | 0.231 | 0.460 |

The drawn switch has a smaller drain junction than the schematic's default, and the bench now subtracts the 0.84 fA that rshunt puts on each probe.

Both currents flow into vr, so vd always creeps toward the ON trip. The floor at ff and 70 C is set by Xin, whose gate tunnelling grows with its area, and by the drain junction of Xs2, reverse biased by V_SG at balance with its well on vdd. Xin is the narrowest lv device at the length that V_SG at balance needs (a shorter input loses about nU_T ln 2 of headroom at the OFF trip for each halving and raises its share of σ(Θ_ON)), and Xs2 is the smallest lv switch, so no lv device takes the floor lower; only C2 scales its effect.

**C2 was sized against the leak and the wake-up.** Over one event of the threshold bench (about 230 us at 1000/s) the leak moves vd by I t/C2. With one unit of C2 that was 13% of ΔV_ON at ff and 70 C. The attempts, each at ss_cold on the wakeup bench with the sequencer (schematic, kit binary):

| attempt | C2, C1 | settle cycles | result |
|---|---|---|---|
| 1 | 6 and 96 units (38 and 607 fF), amplifier sink boosted with I_pr | 9 | an OFF request as hold fell at 170 us: vr 0.19 V above balance at 150 us. Θ_ON 0.2545 and Θ_OFF −0.2780 at tt, the amplifier's lag grown with its load |
| 2 | 4 and 64 units | 9 | vr 34 mV above balance at 150 us, a false ON request at 193 us |
| 3 | 3 and 48 units | 9 | vr 4 mV above balance as hold fell, a false ON request at 288 us |
| 4 | 3 and 48 units (19 and 303 fF) | 11 | armed after 167.5 us, no spurious event, vp moves 0.19 mV in 5 ms after armed |

The slow part is the photoreceptor, not C1's own swing. When the I_pr boost ends, pd must fall by nU_T ln 8 on the photocurrent alone, Mn pulls vp about 0.2 V below its final level meanwhile, and vp then climbs back on I_pr, so vp and vsf settle only about 150 us after en at ss_cold. While vsf moves, C1 pushes vr off balance by C1 dvsf/dt over the unboosted amplifier's transconductance, and any error left on vr when hold falls returns onto vd multiplied by (C1 + C2)/C2 = 17. With six units of C2 the amplifier slewed and armed would have had to wait until about 225 us. Three units of C2 with two more settle cycles arm within the specification's 200 us. C1 and C2 take 51 units of 2 um × 2 um MIM against 17 before, about 350 um² of MIM over the pixel's devices. The leak term, the vr current of the table above times the mean time from release to the ON trip over C2, against the mean move of vd from release to that trip (drift waveforms of the sign-off run of the tree before the arbiter's hold was mended, whose circuits differ only in the ON input's width):

| corner | 0 C | 27 C | 70 C |
|---|---|---|---|
| tt | 1.8% | 2.0% | 3.4% |
| ss_cold | 1.3% | 1.3% | 2.5% |
| ff_hot | 2.6% | 3.2% | 5.3% |

The 3% aimed for holds except at tt and 70 C and at ff from 27 C up; six units of C2 would have met it everywhere but could not arm in time.

**The amplifier sink is boosted during wake-up.** From power-down C1 swings by about 0.8 V and its charge leaves through the amplifier sink alone, about 180 us at ss_cold with 303 fF. Two splitter units from vdd (xdtap) are steered onto vb_d while boost is high and dumped to vss otherwise, as the I_pr tap is steered, so that the amplifier sink carries 7.3 times I_d during the boost at tt and 7.6 times at ss_cold (14.6 nA and 11.1 nA, one operating point each). The boost ends 110 us before hold falls in the wake-up with the sequencer, more than nine reset time constants at ss_cold (11.8 us with C1 of 303 fF and the comparator inputs on vd).

**The release kick is the switch's own charge.** With the dummy gone, Xs2 puts its channel charge and the overlap charge of rst_n rising onto vr at every release, and the loop moves it onto C2, so vd steps toward the ON trip. The threshold bench reads the kick as the step of vd at release with the ramp's own slope and the amplifier's lag removed (a line with the approach of the lag fitted to each event from 60 us after the release to the comparator's mark, and the lag and kick taken from the ON and OFF events together): −7.2 mV at tt, 6.4% of ΔV_ON (`make bench BENCH=threshold`, commit 1d1e8cf). The drift bench prints it at each temperature at every corner, below 10% of ΔV_ON (figures in the README). The kick is almost the same at every temperature, so it moves Θ_ON down and |Θ_OFF| up by about the same share at 0, 27 and 70 C and adds little to the drift. A MIM compensation capacitor driven in antiphase would need about 0.1 fF, far below the smallest cap_cmim.

**The amplifier input is short of 7 U_T at the OFF trip at ff and 70 C.** The OFF trip leaves the amplifier input V_SG at balance less ΔV_OFF of source-drain voltage. At ff and 70 C V_SG at balance is 271 mV, and 7 U_T is 207 mV, so ΔV_OFF may be at most 64 mV there, against the 110 to 125 mV that Θ_OFF near −0.25 needs with C1/C2 = 16. The attempts (drift bench at ff_hot, schematic):

| attempt | change | V_SD at the OFF trip, 0, 27 and 70 C | Θ_OFF drift | other effect |
|---|---|---|---|---|
| before | OFF comparator on one splitter unit, inputs 2 × 0.195u/10u | 198, 177, 146 mV | 13.2% | Θ_OFF −0.280 at tt |
| 1 | two splitter units for I_OFF, inputs 2 × 0.24u/10u (N_OFF 0.6 times) | 215, 195, 163 mV | 12.1% | Θ_OFF −0.254 at tt; kept |
| 2 | 1 with inputs 2 × 0.18u/10u (N_OFF 0.75 times more) | 218, 200, 170 mV | 12.2% (capped build) | Θ_OFF −0.221 at tt, 0.2% short of its window at ff and 0 C, one wrong-sign request at tt |
| 3 | every input at 20 um length (V_SG at balance about 26 mV higher) | not measured | not measured | Θ_ON 0.368 at tt, out of its window, the ON input deep in moderate inversion; its gate leakage into vr doubles |

V_SD at the OFF trip holds 7 U_T at every temperature at tt and ss_cold, and at ff up to 27 C (7.6 U_T). At ff and 70 C it is 5.5 U_T. A longer amplifier input raises V_SG at balance by nU_T ln 2 per doubling, but doubles its gate tunnelling into vr, the larger part of the leak floor, and lowering N_OFF further pushes Θ_OFF out of its window at ff and 0 C. A lower C1/C2 shrinks ΔV_OFF at the cost of σ(Θ_ON), which rises as C1/C2 falls and has no room for it. The gain that is lost at the OFF trip at ff and 70 C shows as part of the 12% of Θ_OFF drift there, within the specification's 15%.

## Threshold against ramp rate

The threshold bench's ramp of 1000/s reads Θ as the rate times the time from a release to the comparator's mark. That figure holds three terms: the static threshold Θ_s, the leak, which carries vd toward the ON trip at R_leak ln units per second and so shortens ON events and lengthens OFF events, and the lag τ of the amplifier and the comparator, which adds rτ. For a constant leak, Θ_ON = Θ_s,ON/(1 + R_leak/r) + rτ_ON and |Θ_OFF| = Θ_s,OFF/(1 − R_leak/r) + rτ_OFF, whose first-order form is Θ_s(1 ∓ R_leak/r) + rτ. `make rates` runs the threshold bench at tt at 1000, 300 and 100 per second and the leak bench at tt, all with the capped build, because the kit's binary stops the 100/s run (commit c3b16e8, schematic; the waveforms measured again with tools/measure.py of commit 5ecf96b give the same figures). The leak bench gives f_leak = 79.1 Hz and a drift of vd of −7.5 mV/ms, toward the ON trip, and R_leak = f_leak Θ_s,ON. τ is read from each event's waveforms: the amplifier's lag from the ramp lines of both signs and the comparator's from its input's excess current at the mark (tools/measure.py).

| rate | Θ_ON | τ_ON | Θ_s,ON | Θ_OFF | τ_OFF | Θ_s,OFF | R_leak |
|---|---|---|---|---|---|---|---|
| 1000/s | 0.2454 | 18.6 us | 0.2309 | −0.2411 | 21.9 us | −0.2152 | 18.3/s |
| 300/s | 0.2202 | 22.3 us | 0.2262 | −0.2424 | 26.8 us | −0.2204 | 17.9/s |
| 100/s | 0.1952 | 31.4 us | 0.2264 | −0.2723 | 36.7 us | −0.2205 | 17.9/s |

The static thresholds agree within 2.1% (ON, mean 0.2278) and 2.5% (OFF, mean −0.2187) over a tenfold range of rate, while the bench's figures move by 20% (ON) and 13% (OFF), so the three terms account for the rate dependence. At 1000/s the lag adds about 0.019 (ON) and 0.022 (OFF) and the leak takes about 0.004 from each, so the bench's 1000/s figures lie 6% (ON) and 12% (OFF) above the static thresholds. The lag read at 100/s is the least certain, because there rτ is about 0.003 and the kick and the lag are separated from small slopes. Fitted over the three rates together, the ramp lines give a kick of −6.8 mV and a lag of 17.4 us for ON events and −8.2 mV and 15.8 us for OFF events.

## Matching

**σ(Θ_ON) had 7% margin on 0.52 um² sinks.** N_ON is set by the I_d and I_ON references in bias_gen, the two sinks in the pixel, and the amplifier and ON comparator inputs. With four 1u/0.13u devices in each stack the first cut read σ(Θ_ON) = 0.028 over the 12 samples that finished. The I_d stacks became four 6u/0.13u devices (3.1 um²). With the I_ON stacks at 6u as well, 30 samples with the capped PSP build gave σ(Θ_ON) = 0.023 (schematic, tt, commit 33a5d66's parent), above the 0.02 target. The ON input trips at an inversion coefficient of about 1.1, where its gm/I is 0.6 of its weak-inversion value, so a current error of the ON pair moves the trip by 1.7 times the voltage that the same error of the I_d pair moves the balance. The I_ON stacks are now 12u wide (6.2 um²).

Setting I_ON with eight amplifier sink units on vb_d, which halves the variance of the ratio, was tried first and dropped. The 33 um of ON-sink gate on vb_d coupled the comparator's approach to its trip back into I_d, which raised the slope of vd on ON ramps by 10% and pulled Θ_ON from 0.227 to 0.200 at tt.

**The mismatch budget read about 15% low.** The first budget counted only the threshold draws of six devices (predicting 0.016 against about 0.022 from 30 samples). The kit also draws each MOS device's width by 4 nm, its length by 2 nm and its mobility, and each cap_cmim instance's area by 1% over one unit's √area whatever its m. The 0.13 um stacks and the 0.15 um wide inputs follow the length and width draws through short and narrow channel effects: 2 nm more length on one device of the I_d reference moves vb_d by about 0.43 mV, and 4 nm more width moves the amplifier input's balance by 1.67 mV against the 1.1 mV that W/L alone gives. The master and the feed scale I_d and I_ON together, which cancels in their ratio but not in ΔV_ON, because the ON input trips at a lower gm/I than the amplifier input has at balance. The splitter outputs vary far less than a single unit, because the kit divides σ(V_T) by √(m W L): xd (m = 8) varies like one 32 um² device and xon (m = 64) like one 256 um² device.

benches/matching.sp prints every row below. It takes gm/I from the operating point at balance, with the pixel in reset at 1 nA, and the ON comparator input at its static trip, found by sweeping a forced vd. The rows that Pelgrom and gm/I cannot give come from the simulator's response to a one-sigma move of each draw. Each share is referred to the amplifier input at balance (gm/I = 24.1 /V), so the shares add in squares into σ(ln N_ON); a current error on the I_ON side counts 1.88 times, the ratio of that gm/I to the ON input's 12.8 /V at its trip. The static ΔV_ON is 114.8 mV, ln N_ON = 2.77 in these units (`make bench BENCH=matching`, schematic, tt, commit 1d1e8cf with Θ_ON set to 0.245).

| device | draws | gate area of a draw | σ(V_T) | gm/I | share of σ(ln N_ON) |
|---|---|---|---|---|---|
| xref_d (bias_gen) | 4 | 0.78 um² | 2.21 mV for the stack | 27.4 /V | 0.060 |
| amplifier sink | 4 | 0.78 um² | 2.21 mV for the stack | 27.4 /V | 0.060 |
| xref_on (bias_gen) | 4 | 1.56 um² | 1.56 mV for the stack | 27.7 /V | 0.081 |
| ON comparator sink | 4 | 1.56 um² | 1.56 mV for the stack | 27.7 /V at the trip | 0.081 |
| amplifier input | 1 | 1.5 um² | 1.80 mV | 24.1 /V | 0.043 |
| ON comparator input | 1 | 1.5 um² | 1.80 mV | 12.8 /V at the trip | 0.043 |
| xd, m = 8 | 1 | 32 um² | 0.39 mV | 32.1 /V | 0.014 |
| xon, m = 64 | 1 | 256 um² | 0.14 mV | 32.1 /V | 0.005 |
| xoff and xsf | 2 | 8 and 32 um² | | 32 /V | 0.001 |
| master and feed, all draws | 19 | | | | 0.066 |
| length draws, I_d stacks | 8 | | | | 0.033 |
| length draws, I_ON stacks | 8 | | | | 0.072 |
| width draw, amplifier input | 1 | | | | 0.040 |
| width draw, ON input | 1 | | | | 0.061 |
| mobility draws | | | | | 0.009 |
| C2/C1, one draw each array | 2 | | | | 0.020 |
| threshold draws | | | | | 0.170 |
| all draws | | | | | 0.201 |

The budget predicts σ(Θ_ON) = 0.245 × 0.201 / 2.77 = 0.0178, of which the threshold draws alone give 0.0150. A 30-sample run of the same bench checked the budget against the kit's mismatch model (`signoff sim signoff/event_channel.toml matching --corner tt --samples 30`, commit e831091, whose ON input was 0.185 um wide): σ(ΔV_ON) 7.60 mV measured against 7.61 mV predicted, the I_d mirror 0.107 against 0.092 in ln units, the I_ON mirror 0.069 against 0.072, the xon to xd ratio 0.0128 against 0.0133, the feed 0.063 against 0.075, the amplifier input offset 2.11 mV against 2.45 mV, the ON input offset at its trip 2.21 mV against 2.36 mV, ln(C2/C1) 0.0066 against 0.0071, and the draws of xd and xon 0.348 mV and 0.138 mV against 0.389 mV and 0.1375 mV. The photoreceptor and follower gain varies by 0.74% and the budget leaves it out.

The threshold bench draws the same mismatch as the matching bench for the same seed, because bias_gen and pixel_core come first in both decks. On eight samples of a sign-off threshold run of that tree, Θ_ON followed the matching bench's ΔV_ON with a correlation of 0.97 and a slope 6% steeper than proportional, with 2.5% of scatter in Θ/ΔV_ON. What remains of the gap between the budget and the 30-sample threshold run comes from the transient, which the static budget does not hold: the lag at 1000/s, the release kick and the leak over an event each scale with ΔV_ON or add their own spread, and a 30-sample σ carries about 13% of statistical error of its own.

## Clamps

Every power-down clamp on a node that carries less than about 2 nA is long or stacked, so that its leakage at ff and 70 C stays below 1% of I_d (30 pA there) and 10% of I_OFF (38 pA). The pixel figures come from the clamps bench at ff_hot (schematic, kit binary, one operating point in reset at 1 nA, `make bench BENCH=clamps CORNER=ff_hot`), and the bias_gen figures from one operating point of bias_gen at ff_hot.

| clamp | node | device | leakage at ff_hot |
|---|---|---|---|
| Xpd | pd | 0.15u/0.13u NMOS to vp, gate below source | 2.7 pA |
| Xvp | vp | six 0.15u/0.13u NMOS in series | 21.8 pA |
| Xvsf | vsf | six 0.15u/0.13u NMOS in series | 21.7 pA |
| Xvd | vd | 0.15u/2u PMOS | 14.8 pA |
| Xcon1, Xcon2 | cmp_on | two 0.15u/0.13u NMOS in series | 12.1 pA |
| Xcoff | cmp_off | 0.15u/2u PMOS | 1.2 pA at rest, 15 pA with vdd across |
| Xgof_c, Xgof_c7 | a_off | seven 0.15u/0.13u NMOS in series | 22 pA |
| xclamp_pr | vb_pr | 0.15u/2u PMOS | 14.7 pA |
| xclamp_sf | vb_sf | 0.15u/0.13u NMOS returned to vdd | 4.0 pA |
| xclamp_d | vb_d | two 0.15u/0.13u NMOS returned to vdd | 11.2 pA |
| xclamp_off | vb_off | two 0.15u/0.13u NMOS returned to vdd | 8.9 pA |
| xclamp_on | vb_on | 0.15u/0.13u NMOS returned to vdd | 4.9 pA |

A single minimum device leaks about 200 pA (NMOS) and 400 pA (PMOS) there, and a long NMOS several nanoamps, because the long sg13_lv NMOS has no halo threshold. xtap_pr and xclamp_pr together put 29 pA on vb_pr at ff_hot, 1.9% of I_pr.

## Layout

layout/pixel_core.py draws pixel_core from the kit's PCells (nmos, pmos, cmim, ptap1, ntap1) in five device rows under the capacitor array, from the bottom the request logic's NMOS and PMOS, the photoreceptor, follower and power-down clamps, the three sinks with their cascodes and the comparator gain stages, and the reset switch with the amplifier and comparator inputs. Gates are contacted below their row (the amplifier input above it) and sources and drains above. Each channel beside a row gives every net a metal 2 track, packed by the nets' spans, with vd, cmp_on, cmp_off, vp, vsf, pd, a_on and a_off nearest the row and never beside one another; a metal 3 spine joins the tracks of a net that spans several channels, at the middle of its terminals.

The array holds 19 × 5 units of 2 um × 2 um cap_cmim at 3.8 um. The inner 17 × 3 hold C1 (48 units) and C2 (3 units at the centre of the middle row), and the ring of 44 dummies has both plates on vss. The core's bottom plates are one metal 5 plate, vr, which reaches the amplifier input and the reset switch through two metal 4 risers straight down, so no metal 2 or 3 of vr runs beside a switching net. The top plates are strapped on TopMetal1 row by row, and C2's strap and the vsf straps leave the array on TopMetal2. The only junction on a high-impedance node is the reset switch's drain on vr, a P+ diffusion inside the top row's NWell, which the row's ties hold at vdd (the first about 9 um from the switch), so the well is its guard ring against carriers in the substrate; the nearest NMOS diffusion is a row away. The inputs run dummy, amplifier, OFF, tap, OFF, ON, dummy, so that all three share one centroid, and the sinks run dummy, then amplifier, ON and OFF stages in turn, then dummy.

Extracted capacitance (`signoff run signoff/pixel_core.toml`, commit e2fd5c1, Magic, capacitance only), with each coupling capacitor counted once on each of its nets:

| net | total | to vss | largest other |
|---|---|---|---|
| vr | 44.9 fF | 23.6 fF | vsf 18.4 fF (in parallel with C1), vd 1.5 fF (with C2) |
| vd | 23.1 fF | 7.8 fF | |
| vsf | 42.4 fF | 16.4 fF | vr 18.4 fF |
| vp | 20.3 fF | 11.9 fF | |
| cmp_on | 18.2 fF | 5.1 fF | |
| cmp_off | 18.9 fF | 5.8 fF | |
| pd | 3.0 fF | 1.2 fF | |

Switching nets couple to vr by less than 0.05 fF each (rst_n 0.005 fF, bias_en 0.045 fF).

**The clamp stack's bodies sat on its source.** The schematic's clamp_stack tied the bodies of its six devices to its s terminal, which is gof_c for the a_off clamp, and LVS found six NMOS bodies on vss in the layout. The substrate is vss, so the stack got a body port tied to vss.

**Four 3 um fingers carry half the current of one 12 um device.** The first drawing folded the ON sink (12 um), the amplifier sink (6 um) and their cascodes into 3 um fingers. In the kit's model a stack of four 0.13 um devices made of four 3 um fingers each carries 1.30 nA where the 12 um stack of the bias reference carries 2.71 nA at the same gate voltage (tt, one operating point). The ON comparator tripped 45 mV early and Θ_ON fell to 0.191 on the extracted core. Each sink and cascode is now one finger as wide as its reference, as in the schematic.

**The first floorplan loaded the high-impedance nets with 60 to 80 fF.** One metal 3 spine a net at the left edge and one track a net in each channel gave cmp_on 75 fF, cmp_off 79 fF and vd 62 fF, and the latency at tt rose from 27 us to 65 us. The spines moved to the middle of their terminals, the comparator gain stages moved beside the cascodes, the amplifier's clamp beside the reset switch, and the tracks were packed by span (18 to 23 fF). The comparator delay grows with the square root of that capacitance and still adds about 0.02 to each threshold against the schematic.

**A top via on a lone metal 5 piece left the dummy ring's top plates floating.** LVS found an extra capacitor whose top plate met no net. The metal 5 tab under the ring's top via now joins the ring's bottom plates.

**klayout returns 0 when a script raises SystemExit with a message.** The script's own failures call sys.exit(1).

**The stability bench could not run on the extracted core.** It opened the loops by instancing pixel_core's sub-blocks, which the flat extracted netlist lacks, so every corner stopped with "unknown subckt: photoreceptor_amp". tools/stability.py now writes the same deck with the schematic's sub-blocks and loads each loop net with the extracted capacitance to vss and to other nets; a coupling capacitor stays between two nodes where both nets are in the same loop copy and goes to ground otherwise. On the extracted wiring the photoreceptor margin rises at ff_hot (48.4 against 46.9 degrees on the schematic without wire loads) with 20 fF on vp, and the amplifier loop loses about 2.5 degrees to vr's 25 fF to ground.

**A mismatch sample at the top of the window gave four ON events.** On the extracted core sample 29 of the threshold run found only four ON events on the up ramp of 2.4 (full run of commit 7c22c95), because its threshold, lag and reset left no room for a fifth, and the sigma row had no value. The up ramp now runs to 1.4, which leaves the first five events of every run where they were.

**The channel's kit stops moved with the layout.** On the first extracted core the channel bench ran through at ff_hot and stopped at ss_cold at 135 us; after the tracks were repacked it also stops at ff_hot at 70 us, on the same wake-up edges (kit's binary, commit 1e281a5). With the capped build ff_hot counts 0 errors, and ss_cold one req_on runt of a single time point 96 ns before the real request at the 100 ns event step, gone at 50 and 25 ns, so a cut step of the latch and not the design.

## Simulation

**The sequencer dominates the CPU time.** Its eight kit flops hold about 370 of the channel's 530 transistors, and each clock edge costs ngspice about 50 time points. The bias generator's parallel units were merged into single devices with m, which takes it from 258 to 86 transistors, and every bench stops its clock after 24 cycles. The benches whose rows start after armed (threshold, drift, latency, leak, handshake) now run bias_gen and the pixel alone, with bias_en, boost and hold driven from sources through 1 kOhm at 30 us, 70 us and 160 us, the times the sequencer gives for en at 12.5 us. Even so each time point costs about 5 ms of CPU (2.2 Newton iterations over about 200 PSP devices, 10 us each), so a 5.2 ms threshold run at 100 ns steps took about 300 s, over the 180 s planned; the step governor below brought it to 26,668 points. Eight-device stacks in bias_gen could not go to four without moving the master by 4.5% and I_pr by 6% to 20%.

**Transients stopped with "timestep too small" during wake-up.** The failure sat on the sequencer's hold output at a falling edge of the gated clock, where armed closes the clock gate while the 5 ns clock edge is still moving. A clock driver of 100 ohm with 0.5 ns edges lets the edge finish before the flops switch, and a shunt of 1e15 ohm on every node (rshunt) removed the remaining failures. The shunt adds about 1 fA per volt to each node, which is small against the 35 fA that the leak budget allows on vr.

**Event benches stop with "timestep too small" at single events.** The stops sit at acknowledge edges, latch flips and reset releases, and ngspice names whichever node heads its list (xbias.en_b, hold), not the cause. The cause is the gate-to-channel current of PSP 103.6 as the kit's binary computes it: its partition factor grows as e^x/x with x = dps/(2 u0), nothing bounds it, and a Newton overshoot at a fast event makes the gate current explode. One stop was cut down to a deck of bias_gen and the pixel with one ON event (16 start times at 100 ns steps, one stop): the ON latch had just flipped, and the gate coupling of q_on had kicked the floating middle nodes of two stacked set and latch gates to 1.33 V, above vdd, where only off devices and junctions hold them. The attempts, each with the kit's binary at tt unless named:

| attempt | change | run | result |
|---|---|---|---|
| 1 | benches whose rows start after armed run bias_gen and the pixel alone, with bias_en, boost and hold from sources, and every ramp at 100 ns steps | threshold bench, commit a82b53a | stopped at 1.448 ms, at an acknowledge edge |
| 2 | an adaptive step limit: two capacitors driven in quadrature while a comparator had left its rest level, a request or ack was high, or for 25 us after a release, 1 us steps elsewhere (capped build, to compare) | threshold bench at tt | finished, Θ within 0.5% of the plain 100 ns run, but 64,901 time points against about 52,000, because the ramps' own truncation error holds the steps near 200 ns, so it was dropped |
| 3 | a current-starved gain stage and plain inverters between each comparator and the latches, Schmitt triggers removed | `signoff run` of commit 33a5d66's design tree, and `make step-limits BENCHES=threshold STEPS="80n 100n 125n"` | see below |

Attempt 3 was counted on the request logic bench, three stimulus timings and two transients a run (six transients), 40 events a transient, tt, kit binary:

| step limit | stops before | errors before | stops after | errors after |
|---|---|---|---|---|
| 1 us | 4 of 6 | 18, 19, 26 | 6 of 6 | 31, none, 36 |
| 500 ns | 2 of 6 | 13, 16, 23 | 4 of 6 | 23, 28, 29 |
| 250 ns | 1 of 6 | 8, 1, 7 | 3 of 6 | 12, 31, 25 |
| 150 ns | 4 of 6 | 37, 4, 4 | 1 of 6 | 23, 0, 0 |
| 100 ns | 2 of 6 | 20, 0, 0 | 0 of 6 | 6, 11, 13 |

The starved stage stops less at 100 to 150 ns but more at longer steps, and every finished run at 100 ns still counts errors (33 to 47 at ss_cold, mostly request glitches at each release). With fixed ack pulses (10 kOhm and 50 fF, one every 300 us) in place of the arbiter stand-in, the new logic ran six of six transients at 250 ns with no stop and no error, where the old logic stopped once and counted 5 errors in one run. The stand-in's driver, a tanh of 2 mV width with positive feedback from ack, is therefore a large part of the stops in this deck. With the capped build the idle latch is seen to flip, or to sit at its metastable point, inside a sub-nanosecond step while the other path switches. Also tried on the small deck without effect: chgtol of 1e-16, 10 fF and 50 fF on the stage outputs, 10 fF on the latch nodes, 1 pF on vb_on, the starved stage straight into the set gates, blocking taken from the request outputs, a Schmitt trigger after the starved stage and an unstarved OFF pull-down. A finished run of the request logic bench takes about 300 s of CPU, over the 60 s planned.

With attempt 3 in place, `make step-limits BENCHES=threshold CORNERS=tt MODEL=kit STEPS="80n 100n 125n"` (schematic, kit binary) finished at all three limits, but every run raised protocol errors, and more at longer steps: 2 at 80 ns (one wrong-sign, one double), 4 at 100 ns, 7 at 125 ns. Θ_ON read 0.2279, 0.2341 and 0.2314, and Θ_OFF −0.2483, −0.2404 and −0.2455, so the step alone moves the thresholds by up to 3%. The wrong-sign requests come at reset releases: ack falls, and within the same time step the OFF latch sets with cmp_off resting at vdd. The latches and the set gates decide inside one Newton solve when a release or an event shares a step with them; the next paragraphs find why.

**The request latches take the state of a rejected time step.** Cut down to the request logic bench with the capped build at tt (the deck of `signoff sim` with every node of the request logic saved, 3 ms), both latches went from reset to set inside one accepted step of 376 ps, from 1.3413664762 ms to 1.3413668518 ms, while their inputs sat at rest: on_n at 1.200 V, set_on and set_off at 0 V, and the ON gain stage had only begun to move (b_on at 0.08 V). No physical path sets a latch whose set input is low, so the state came from the simulator. The step before was 268 ns, so this short step followed a rejected one. ngspice-45 retries a step rejected for its truncation error, or cut for non-convergence, from the last solution it computed, and its built-in devices then start their Newton iteration from voltages extrapolated over the accepted points, but devices loaded through OSDI, as the kit's PSP is, read the node voltages of that last solution (ngspice source, src/osdi/osdiload.c and src/spicelib/analysis/dctran.c). A latch that switched in the rejected longer step, rightly or during a wild Newton path, therefore starts the retry switched and stays so, because both of its states solve the circuit while its set input is low. The same retry from the last iterate is why, after a non-convergence with the kit's binary, no smaller step recovers: the retry starts where the gate current has already exploded. With `option itl4=50` the same deck gave the same 9808 time points and the same flip, so no Newton failure was involved there; with steps held near 100 ns through each event (a sine governor of 2 us period, or a 100 ns step limit throughout) the first 3 ms ran without a false request, against three with the bench's governor. The fault sits in the simulator's handling of the kit's model and it hits both binaries, so the rows that still count such requests carry a 'tool:' reason.

| attempt | change | run | result |
|---|---|---|---|
| 4 | chgtol from 10 fC to 0.1 fC, below the charge of a 0.5 fF logic node, so that the truncation control sees the logic edges | threshold bench at tt (kit), and its 30-sample run | tt: protocol errors 4 to 0, Θ_ON 0.2341 to 0.2341, Θ_OFF −0.2404 to −0.2405, CPU 300 s to 421 s (chgtol 1e-17: 0 errors, 445 s); 30 samples (before attempt 6): 7 of the 26 runs that finished (tt and 25 samples) raise protocol errors, against 15 of 24 before, and 5 samples stop |
| 5 | 20 fF of MIM on each latch node, so that over a short retried step its charge outweighs the latch's feedback | request logic bench at tt, capped | errors 17 to 13, dropped |
| 6 | each latch cleared by the other (three-input NOR), so that no solution holds both requests | request logic bench at tt, capped | errors 17 to 7, double requests 4 to 0; the remaining 5 wrong-sign and 2 doubled requests are latches set with their set input at rest |
| 7 | the request logic bench's step governor also active while the arbiter's delay line nears the level at which ack falls, with a 1 V sine of 5 us period | request logic bench at tt, kit | the first stop moved from 0.46 ms (a 3 us step that ended on the ack edge) to 12.8 ms |
| 8 | the pixel benches' ramps at 0.5 us with a step governor (sine and cosine) in the event windows, and an arbiter stand-in with no feedback and ack edges of 5 ns (rise) and 23 ns (fall), on top of the bottom plates on vr | `.ci/run` of commit 8881b62, and `make step-limits BENCHES=threshold STEPS="80n 125n"` | the threshold run at tt finishes at 80, 100 and 125 ns with 0, 1 and 1 protocol errors; 28 of 30 samples finish (25 before); the drift bench runs to its end at every corner and the channel bench at ff_hot, which stopped before; the channel and handshake benches at ss_cold, the leak bench at ff_hot and the request logic bench at tt and ss_cold stop. Trials on the way, each one run at tt: a sine governor alone let the step grow to 119 ns at an ack fall and the drift run stopped there; ramps at 1 us stopped the handshake bench in a quiet step; an arbiter driver of 20 uV width, or of 2 mV with feedback, stopped threshold runs within 20 ns of ack rising |

The capped build (tools/psp103/gate_channel_cap.patch, x capped at 20) removes the stops. Before relying on it, runs that finish with both binaries were compared (`make capped-check MODEL=both` on the first cut's tree): the stability bench at every corner within 0.001%, the supply bench within 0.013%, and a three-event threshold deck within 0.54% on its event intervals. The uncapped compile of the same sources reproduces the kit's binary to every printed digit, so those differences come from the cap itself. The rows whose benches still stop with the kit's binary stand in signoff/pending with a reason that starts with 'tool:', and their figures from the capped build are given below.

With the MIM units' bottom plates on vr (commit 8881b62, `make capped-check BENCHES=threshold SAMPLES=10 MODEL=capped` against the kit's binary in the `.ci/run` of the same commit), the capped build and the kit's binary agree within 0.04% on Θ_ON and Θ_OFF at the nominal point and on all nine of samples 1 to 10 that finish with the kit's binary (the largest difference 0.037%, Θ_ON of sample 3; 0.028%, Θ_OFF of sample 4); sample 8 stops with the kit's binary and gives Θ_ON 0.2590 capped, and sample 6 (stopped with the kit's binary in the sign-off run) gives 0.2413 capped. So the cap moves no figure by more than 1%, and the capped figures stand in for the runs that stop. Before the change the two builds differed by up to 1.6% on single samples, the step sensitivity that the bottom plates removed (commit ead37f2: 18 of 20 figures within 1%). With the earlier design the capped drift run at ff_hot also gave only three ON events at 0 C, because the leak out of vr (below) stretches each ON event, and the capped request logic bench at tt counted 7 errors, every one a latch set with its input at rest.

**The kit's MIM series resistor made Θ move with the step limit.** With the C1 and C2 units' top plates on vr, `make step-limits` and `make numerics` (commits 3e22f26 and 5ec2edc, schematic, tt, kit binary) read Θ_ON 0.2279, 0.2341, 0.2314 and 0.2376 at event steps of 80, 100 and 125 ns and at 50 ns with tolerances ten times tighter, and Θ_OFF −0.2484, −0.2405, −0.2455 and −0.2389, in no order; the drift figures moved with them (Θ_ON drift 2.3% to 8.2%, Θ_OFF drift 9.1% to 17.6% at tt). reltol 1e-5 alone moved nothing. Within one run every event gave the same Θ to 0.2%, and vd started each event from the same level and tripped at the same level (0.8497 V and 0.7529 V at 80 and 100 ns), so only the time between them changed: the charge on vr moved differently with the step. In a deck of the amplifier, the reset switch and the coupling capacitors alone, with constant light and ideal bias voltages, vd drifted by −8.3, −2.5 and −0.2 mV in the 400 us after the release at 80, 100 and 50 ns steps. Ideal capacitors in place of the kit's cap_cmim gave the same drift to 1 uV at every step, and so did the kit's MIM core model without its subcircuit, while ideal capacitors with 55 mOhm in series moved again with the step. The kit's cap_cmim puts 55 mOhm in series with its top plate, so seventeen conductances of 18 S hung on the floating vr, where the currents are femtoamps: the rounding of each resistor's current in the solution, about 18 S times 1e-16 V, is charge that the step-by-step integration keeps on vr, a few attocoulombs a step that add up to tens over an event, which is the size of the drift. The units now have their bottom plates on vr and their top plates on the driven nodes (vsf for C1, vd for C2), so no stiff conductance sits on vr; the bottom-plate parasitic that this puts on vr is divided by the amplifier's loop gain of about 730. In the same small deck the drift then changed by at most 0.1 mV between steps of 50 and 125 ns.

With the bottom plates on vr, the step governor and the arbiter stand-in described below (commit 8881b62, schematic, tt, kit binary), `make numerics BENCHES="threshold latency"` runs each bench with the CI settings (reltol 1e-4, chgtol 1e-16, default abstol, event_step 100 ns, ramp_step 0.5 us) and with reltol, abstol and chgtol ten times tighter and both steps halved:

| figure | CI settings | tight | difference |
|---|---|---|---|
| Θ_ON | 0.234558 | 0.234608 | +0.02% |
| Θ_OFF | −0.242456 | −0.242373 | −0.03% in magnitude |
| latency | 21.540 us | 21.582 us | +0.20% |
| vd_release_peak_mv | 14.617 | 14.617 | 0.00% |
| protocol errors | 1 (one wrong-sign request) | 0 | |

`make step-limits BENCHES=threshold STEPS="80n 125n"` on the same commit gives Θ_ON 0.234589 and 0.234579 and Θ_OFF −0.242453 and −0.242463 at event steps of 80 and 125 ns, with 0 and 1 protocol errors. Θ now agrees within 0.1% across the step limits and the tolerances, against up to 3% before. The protocol errors and the stops that remain are latches set with their set input at rest and gate-current blow-ups at latch flips and acknowledge edges (see the entries above and below), which no step limit removes.

**Steps of about 100 ns are needed wherever events happen.** With the capped build, 1 us and 2 us steps gave wrong-sign and double requests, and kit runs at 118 to 150 ns raised double requests. Every event transient takes its step from the deck variable event_step (100 ns) and every quiet one from quiet_step (10 us), so a run can set both from its .spiceinit. The wake-up main run, the supply bench and the leak bench's drift run use the quiet limit, and the leak drift run ends when a comparator leaves its rest level, because at ff_hot a leak event comes within a millisecond.

**A threshold run spent most of its points between events.** At 100 ns throughout, a threshold run took 57,639 time points and 263 s of CPU alone (schematic, tt, kit binary), about 420 s beside other runs, over the 180 s planned. The benches on benches/fixture_pixel.sp (threshold, drift, latency, handshake, leak) now run their ramps at ramp_step (0.5 us) and carry a step governor: two 1 pF nodes driven with a sine and a cosine of period pace, 20 times event_step, whose amplitude is 1 V while a comparator output nears the level at which its gain stage switches (cmp_on above 0.4 vdd, cmp_off below 0.92 vdd), while ack moves, in the 6 us before the arbiter drops ack and as its delay line nears the level at which ack rises, and zero elsewhere. The truncation control then holds the step near event_step or below in those windows. A sine alone let the step grow to 119 ns where its third derivative passes through zero, and a drift run stopped on the ack fall that followed; the cosine covers those phases. The governor's tails (1e-4 of its amplitude at rest) first held the steps between events near 300 ns, so it now starts above a 1% floor. With ramps at 1 us the handshake bench stopped at tt at 1.238 ms, in a 1 us step with both comparators at rest and nothing switching, so the ramps run at 0.5 us. With the governor a threshold run takes 26,668 time points against 57,639, and 182 s alone; the figures are under Simulation and in the README.

**The OFF trips at ff and 70 C fell outside the step governor's window.** The governor held the steps short while cmp_off was below 0.85 vdd, but the OFF gain stage switches at 0.851 vdd at ff, 1.08 V, 70 C and at 0.880 vdd at ff, 1.32 V, 70 C (against 0.61 to 0.82 vdd at the other corners and crossings), so those OFF trips ran at the 0.5 us ramp step. The kit's binary stopped the drift bench at ff_hot at 2.52 ms and the threshold bench at ff, 1.32 V, 70 C with slow passives on an OFF trip, and the capped build set the ON latch at an OFF trip with cmp_on at rest: drift at ff_hot on the capped build counted 1, 2 and 0 protocol errors at event steps of 100, 50 and 25 ns, each out of a 0.5 us step, and at 25 ns one OFF request that fell without an acknowledge and rose again. With ramp_step at 100 ns the threshold bench at that crossing finished on both builds with no error and the same Θ to 0.001%. The window now opens at 0.92 vdd; the drift bench at ff_hot then runs to its end with the kit's binary with no protocol error, and the capped build gives the same drift figures (`make bench BENCH=drift CORNER=ff_hot` and `make capped-check BENCHES=drift CORNERS=ff_hot`, commit e60bf52). The governor of the channel and wakeup_step benches (benches/step_governor.sp) still opens at 0.85 vdd: moved to 0.92 vdd it left the channel's figures unchanged at tt and ff_hot (0 errors, 3 ON and 3 OFF events) but the kit's binary then stopped wakeup_step at ss_cold at 247.6 us on xdut.hold, where the sign-off run finishes it, so it was left as it is (`make bench BENCH=wakeup_step CORNER=ss_cold` on commit 3fb91e3 with that one change).

**The mismatch samples ran both ramps for a row that reads only Θ_ON.** Each of the 30 samples took about 220 s of a threshold run's 5.2 ms. The threshold deck now carries a pair of identical minimum NMOS at one bias, whose voltages differ only in a mismatch sample, and a sample ends shortly after the ON ramp; tools/measure.py then reports the ON figures alone and fails a nominal run that lacks its OFF events. The first stop, 0.2 ms before the end of the ON ramp, cut sample 30 of the sign-off run of commit 1d1e8cf one event short of the five that Θ_ON needs, so a sample now ends 0.1 ms after the ON ramp. A sample takes about 30 s in the sign-off run of commit e60bf52, and the 30 give σ(Θ_ON) 0.0195; the capped build gives 0.0195 too, and agrees with the kit's binary within 0.045% on every sample that both finish.

**The request logic at shrinking event steps.** `make protocol-steps CORNERS="threshold=tt request_logic=tt,ss_cold,ff_hot" BENCHES="request_logic threshold" JOBS=3` runs the request logic and threshold benches on the capped build at event steps of 100, 50 and 25 ns (schematic, commit 1d1e8cf, whose request logic and request logic bench are those of the present tree). No run stopped.

| protocol errors, capped build | 100 ns | 50 ns | 25 ns |
|---|---|---|---|
| request_logic tt | 4 (4 wrong-sign) | 4 (4 wrong-sign) | 3 (3 wrong-sign) |
| request_logic ss_cold | 2 (1 doubled, 1 handshake) | 14 (5 doubled, 2 wrong-sign, 7 handshake) | 2 (1 doubled, 1 handshake) |
| request_logic ff_hot | 0 | 0 | 0 |
| threshold tt | 0 | 0 | 0 |

A request logic run took 487 to 1699 s of CPU and a threshold run 58 to 90 s. The threshold bench's Θ_ON (0.24538) and Θ_OFF (−0.24109) agree within 0.005% across the steps. At tt three wrong-sign counts appear at every step, and they are correct requests: the bench's event index node gains about 0.001 at each acknowledge and loses about 1/s of its value between events, so by the sixtieth event it sits 0.4 off a whole number and the wanted sign is misread (+0.34, +0.47 and −0.45 where the comparators rightly raised ON, ON and OFF); the source of that loss was not found, and the bench's index is unchanged. The other tt errors, one at 100 ns and one at 50 ns and none at 25 ns, are latches set with their set input at rest: at 50 ns q_off went from reset to set in one 2.6 ns step after a 26 ns step, with set_off at 0 V and cmp_off at rest, while the ON path was switching. These reach zero as the step shrinks and are the simulator's. At ss_cold the count goes 2, 14 and 2 and does not reach zero, so these errors are the design's. Each is a runt during a real event: a request crosses half the supply and falls back within 0.3 to 99 ns, and the right request follows 37 to 160 ns later. With the latch nodes saved (a copy of the deck, not committed), the first shows q_off rising to 0.58 V in one 3.8 ns step after a 40 ns step with set_off at 0 V, while the slow set path at ss_cold (b_off takes about 200 ns through mid-rail) had not yet switched; the latch falls back within 1 ns and is set properly 37 ns later. No fix is in the design yet; a latch that holds against such a partial move, or a request output that ignores it, is the open item.

**The startup bench stopped in the supply ramp and at clock edges.** It stopped at 2.09 us, in the sequencer's flops at vdd of about 0.25 V. Writing the ramp in 0.1 us pieces fixed it. A deck of the sequencer alone then stopped at clock edges in 4 of 9 runs, and neither 2 ns nor 0.1 ns edges, a 0.2 us breakpoint grid nor 5 to 10 us steps helped, so each enable gets three clock cycles, enough for bias_en. The remaining stops sit at the pixel's cmp_off passing slowly through the gain stage after an enable. At 0.25 us and 0.3 us steps the bench finishes at every corner, at 0.2 us it stops at ss_cold and at 1 us at tt and ss_cold, so 0.25 us is the bench's limit and not a fix.

**The channel bench needs steps held through the wake-up.** The channel and wakeup_step benches ran at event_step throughout, and each clock edge costs 110 to 250 time points, most within 10 ns of the edge at chgtol 1e-16, so the wake-up took about 8,700 of wakeup_step's 10,300 points a run. They now run at ramp_step with a step governor (benches/step_governor.sp) like the pixel fixture's, and every bench clock stops one cycle after armed. A governor that let the steps grow to 0.5 us between clock edges in the wake-up stopped the channel at tt at 135 us, at a rising clock edge, so the governor also holds the steps near event_step from en rising to armed. On the tree before the later arming (kit binary, CPU time through wait4 with other runs on the machine): channel at tt 33,209 points and 320 s before, 20,550 points and 214 s after, with the same 0 errors and 4 ON and 4 OFF events; wakeup_step at ss_cold 31,071 points and 380 s before, 20,646 and 250 s after, latencies within 0.02%; supply and wakeup 8,787 and 7,582 points before, 8,112 and 7,050 after, with the same figures. The channel's stop at ss_cold on xdut.hold sits at 135 us, a rising clock edge, at every step limit tried (80 and 100 ns, before and after the governor). The request logic bench was left as it was: of its 92,710 points at ff_hot, 47,000 are steps under 20 ns at switching edges and 30,000 lie in the governor's windows, so any cut changes the steps at its events.

**The ramp-rate runs need the capped build and 0.5 us ramp steps.** The threshold bench at 100/s stopped with "timestep too small" on xbias.en_b at 8.14 ms with the kit's binary and at 20.02 ms with the capped build, both with ramp_step scaled to 5 us. With the capped build and ramp_step kept at 0.5 us at every rate all three rates finish (`make rates`).

**A line fitted 10 to 40 us after a release does not give the kick.** vd reaches its ramp slope only several amplifier lags after a release, and every step extrapolated from a line carries vd's slope times the lag, so such a line gave +7.7 mV on ON events and +2.8 mV on OFF events on the same tree. The kick is now taken from lines fitted with the exponential approach of the lag from 60 us after the release to the mark, and the kick and the lag together from the ON and OFF events, whose slopes have opposite signs while the kick does not. The first fit started the line four lags after the release, which left less than half of an event at ss_cold 0 C (lag 51 us) and failed the drift bench there.

**The OFF comparator's lag needs its excess current.** Read as the time since the OFF input's current equalled the sink's, the OFF comparator's lag came out at 69 us, because the OFF input pair runs close to triode while cmp_off sits near vdd, so its current follows cmp_off as well as vd. The static trip is taken from the input's excess current at the mark over its gm, which gives 3.9 us for OFF and 0.6 us for ON at tt.

**A late ON request counted as a wrong-sign request.** At ss_cold 27 C an ON comparator tripped 2 us before the light ramp turned, and its request followed 3 us after the turn, within the lag of the amplifier and the comparator, so the drift bench counted a wrong-sign request although the comparator had tripped on the ON ramp. A request on a ramp of the other sign now counts only where its comparator left rest after the ramp turned.

**The XSPICE arbiter tightened the whole deck.** An XSPICE device makes ngspice cut trtol to 1 for the deck, which multiplied the time points. The arbiter stand-in is built from smooth behavioural sources.

**The arbiter stand-in was a bistable element.** Its driver was a tanh of 2 mV width with positive feedback from ack, a hysteretic switch that the solver had to flip inside one time step, and stops sat at its edges. A first rebuild kept a driver that switched inside one step (a tanh of 20 uV of a stretcher node), and runs still stopped within 20 ns of ack rising; a driver of 2 mV width on that stretcher gave a fall of 0.6 us, which moved Θ_ON from 0.2328 to 0.2361 through the charge that the reset switch injects as it opens. The stand-in is now a delay line (ack_delay/ln2 both ways), a hold timer that runs for hold_time once the delay line has fallen back, and a state node that is set and cleared with a 20 ns time constant, each a capacitor driven by smooth sources, and a driver that is a tanh of 50 mV width of the state node through 10 kOhm into 50 fF. No source in it feeds back on itself and none jumps, so ack rises in about 5 ns and falls in about 23 ns (10% to 90%, threshold bench at tt) and the truncation control follows each edge; ack still rises about 100 ns after a request. The stops did not all go: the kit's binary still stops some runs at latch flips and ack edges (attempt 8 above).

**The arbiter stand-in held ack for 30 us, not 50 us.** Its hold timer was reset only while the delay line was high, through a 20 ns time constant. Because ack clears the request about 100 ns after it rises, the delay line stays high only a few tens of nanoseconds, the timer kept about 0.4 of its charge, and every acknowledge in the sign-off run of the tree before (threshold, drift, every corner) lasted 29.1 to 31.6 us. At ss_cold 0 C that is 2.6 reset time constants, and an event following a short acknowledge started from an unsettled vd. The timer is now reset through 1 ns, and hold_time is 60 us, five reset time constants at ss_cold (11.8 us, fitted to vd in reset in the drift waveforms at ss_cold, 0 C); every acknowledge of a threshold run at tt then lasts 60.0 us (`make bench BENCH=threshold`). The longer reset moved Θ_ON at tt from 0.2324 to 0.2065 and Θ_OFF from −0.2542 to −0.2415, both toward the ON side by the release kick, which a settled reset no longer partly hides.

## Model

**The triangle read dead time, not threshold, at 1000/s.** The first cut ran the model's 5:1 triangle at the ramp benches' 1000/s. Every event then also costs the request delay (about 34 us at tt) and the 60 us acknowledge, about 0.09 in ln intensity, and equation (14) gave 0.322 for both thresholds against 0.263 on the ramp. The triangle now runs at 300/s, where that dead time is about 0.03 and the leak at tt takes about 5% of Θ_ON, and reads 0.251 and −0.268 at tt (model bench in the sign-off run of commit a0a6b97, extracted core).

**The model's front-end lag followed the light.** The first model scaled the photoreceptor's lag as 1/I, as the pd pole does, so on the ramp from 0.3 nA its lag shrank from event to event and vsf gained on the light. The model's ON events then rose from 0.272 to 0.277 along the ramp at ss_cold while the transistors' stayed at 0.285, and the agreement was 1.30%, 3.48% and 0.75% at tt, ss_cold and ff_hot (sign-off run of commit a0a6b97). Above 100 pA the vp pole dominates and the loop settles with C_vp U_T/(κ² I_pr), which does not depend on the light, as the flat latency against photocurrent shows. With a constant lag the model's events are equal along the ramp, and the same parameters give 0.25%, 2.28% and 0.01%.

**The forced comparator sweep floated vr.** With the pixel released, the dc sweep of vd left vr with no dc path but rshunt, and at ss_cold every point fell back to a transient operating point, about 4 minutes for the sweep. The sweep now holds the pixel in reset, where the switch ties vr to the forced vd, and takes about 10 s at every corner.

**An operating point left a request latch set.** The comparator-lag deck started with hold low, and its operating point came up with req_off set, which blocked the ON request. The deck holds the pixel in reset for 4 us first.

**The enabled operating point of the model decks needs more Newton iterations.** With the OFF comparator and the reset switch of the L6 fix, the model bench's leak run at tt stopped with "timestep too small" at 1.39 ms (kit binary, extracted core). Its operating point had failed Newton's default 100 iterations and both gmin steppings; after the source stepping that followed, the floating middle nodes of off stacks (the vb_d and vb_off clamps among them) drifted from the first microseconds, and vd rose by 75 mV/ms toward the OFF trip instead of falling by about 6 mV/ms as the leak makes it. The capped build showed the same rise, so the stop was not the cause. The same deck with 1000 iterations converged without stepping and gave the normal fall to the ON leak event at 16.9 ms; so did the tree before the change, and the same netlist with a 0.5 um switch on vd, each with the default. benches/model_fixture.sp now sets itl1 = 1000.

**The I_ON fault at 16 units crashed the threshold measurement.** With N_ON at 2 the ON events lasted about 90 us, shorter than the 120 us that the release-line fit needs, so the bench failed instead of reading a low Θ_ON. The fault gives the splitter 32 units, N_ON 4; the model bench reads Θ_ON 0.179 and the transistors 0.176 there (`signoff sim signoff/event_channel.toml model` on the patched tree).

## Sequencer

The sequencer passes its Icarus testbench on the RTL and on the gate-level netlist in kit cells, with 0 failures in 2892 checks each and 0 unknown outputs over 326 sampled cycles from an all-X start with en low, so the kit's cell models show no X pessimism. A `>` for `>=` in the armed compare (tests/faults/armed_compare.patch) gives 17 failures on each view.

**The stock power grid did not fit a small core.** At 25% utilisation the core is 45 um wide and pdngen stops with PDN-0185, because the TopMetal straps sit 13.6 um in from the core edge. CORE_UTILIZATION 12 gives a die of about 101 um square.

**The flow writes into its working folder.** `make -C $FLOW_HOME` writes scratch files into the flow's own tree. flow/run.sh runs make in the output folder with the stock Makefile named by path.

**The block's density markers.** The kit's minimal KLayout deck flags its 15 whole-chip density rules on a 101 um block. Density belongs to the chip's fill, so the flow bench prints them as chip_density_markers and leaves them out of violations.

**Hold margin.** A 0.2 ns hold margin added 8 delay cells (22% of the area) when the worst hold before repair was +0.081 ns at the fast corner. 0.1 ns adds one.

**A clean router report is empty.** The final route's DRC report has no lines when it is clean, which looks the same as a lost file, so the bench checks its count against the route metrics.

**The clock gate is not timed.** Synthesis merges the gate and the flops' clock inverter into one sg13g2_nand3_1, so the gated_clock net disappears, and OpenSTA times no gating check on the gate's hold input, even with set_clock_gating_check. The gate is safe by construction, because armed changes only after the falling edge that passes through the gate itself, and the testbench checks that no gated edge follows armed.

## Latency against light

**Repeated transients in one deck.** ngspice's `reset` drops the `save` list and the `stop` conditions, so the second run of the latency deck ran unstopped and saved every node; both are set again after each reset. `alter` and `alterparam` round source levels to six digits, and even a braced PWL with the same numbers moved the 100 pA figure in its sixth digit (48.0249 to 48.0254 us at ss_cold), so the 100 pA run keeps its source as written and only the brighter runs are altered.
