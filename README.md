# piaeventpixel: temporal-contrast event channel on IHP SG13G2

piaeventpixel is a hard IP macro for an always-on motion-wake image sensor. It contains one dynamic vision pixel, the PTAT bias generator that feeds it and a wake-up sequencer. The pixel raises an ON or OFF request whenever the log intensity on its photodiode has changed by one threshold since its last reset, and the array's arbiter acknowledges the request, which resets the pixel.

The thresholds are set by constant-ratio biasing. A self-biased PTAT master (a bootstrapped Widlar mirror with an rppd resistor) is divided by MOS current splitters into the pixel biases, so every bias keeps a fixed ratio to the others and U_T cancels in

    Θ_ON  =  (κ_fb / (κ_sf κ_c)) (C2/C1) ln N_ON
    Θ_OFF = −(κ_fb / (κ_sf κ_c)) (C2/C1) ln N_OFF

where N combines a current ratio with a device-size ratio (Temperature and Parasitic Photocurrent Effects in Dynamic Vision Sensors, Section III-A). No trim exists.

```
 clk ─┐
 en ──┴► wake_sequencer ─ bias_en, boost ─► bias_gen ─ vb_pr vb_sf vb_d vb_on vb_off ─┐
              │    └──── hold ────────────────────────────────┐                        │
              └─► armed                                        ▼                        ▼
 pd ─► photoreceptor ─ vp ─► follower ─ vsf ─► C1 ─ vr ─► diff amp ─ vd ─► ON and OFF ─► req_on
                                               C2, reset switch ◄─ reset gate   comparators ─► req_off
 ack ───────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from the schematic (no layout is extracted yet). Figures marked sign-off come from `signoff run signoff/event_channel.toml` on a clean clone of commit ead37f2 with shared/ beside it, with the kit's PSP binary; the commits after it change only documents and signoff/pending. Figures marked capped come from `make capped-check` on the same design, which runs the same benches outside sign-off with the kit's PSP Verilog-A compiled with its gate-channel factor capped (tools/psp103/gate_channel_cap.patch), where the kit's binary stops a bench with "timestep too small". Rows that are not met are listed in signoff/pending with the reason.

| figure | limit | corner | result | source |
|---|---|---|---|---|
| Θ_ON at 1 nA | 0.20 to 0.30 | tt | 0.2341 | sign-off |
| Θ_OFF at 1 nA | −0.30 to −0.20 | tt | −0.2405 | sign-off |
| Θ_ON over the mismatch run | σ at most 0.03 | tt | 25 of 30 samples finish, σ 0.0214, mean 0.2227; all 30 with the capped build give σ 0.0228, mean 0.2257 | sign-off, capped |
| Θ_ON drift, 0 to 70 C | at most 15% | tt, ss_cold, ff_hot | 4.76%, 5.48%, no figure (the bench stops); 4.73%, 5.41% capped | sign-off, capped |
| Θ_OFF drift, 0 to 70 C | at most 15% | tt, ss_cold, ff_hot | 13.38%, 12.17%, no figure (the bench stops); 13.42%, 12.17% capped; 17.63% at tt with 50 ns steps and tolerances ten times tighter, 9.06% with 125 ns steps | sign-off, capped, `make numerics` |
| protocol errors of the drift bench | 0 | tt, ss_cold | 1, 4 | sign-off |
| amplifier V_SG at balance, 0/27/70 C | | tt, ss_cold | 364/354/336 mV, 425/414/394 mV | sign-off |
| amplifier V_SD at the OFF trip, 0/27/70 C | at least 7 U_T | tt, ss_cold | 263/242/207 mV, 319/298/261 mV | sign-off |
| ON input inversion coefficient at the trip | about 1 | tt, ss_cold | 1.13 to 1.14, 0.97 to 0.99 | sign-off |
| latency, 100 pA doubled | at most 1000 us | tt, ss_cold, ff_hot | 21.6 us, 27.8 us, 23.5 us | sign-off |
| wake-up, en to armed | at most 200 us | ss_cold | 147.5 us | sign-off |
| spurious events in wake-up | 0 | ss_cold | 0 | sign-off |
| vp drift over 5 ms after armed | | ss_cold | −0.54 mV | sign-off |
| first OFF and ON request after a step of ∓0.375 | within 300 us | ss_cold | 34.0 us and 46.6 us, no other request | sign-off |
| active supply current, 1 nA | at most 0.6 uA | tt | 0.1315 uA | sign-off |
| power-down supply current, clk running | at most 10 nA | tt | 5.31 nA | sign-off |
| photoreceptor phase margin | at least 45° | tt, ss_cold, ff_hot | 51.9°, 58.2°, 46.2° | sign-off |
| amplifier loop phase margin | at least 45° | tt, ss_cold, ff_hot | 98.3°, 98.0°, 100.0° | sign-off |
| master voltage at the stability operating point | | tt, ss_cold, ff_hot | 56.8 mV, 50.7 mV, 67.0 mV | sign-off |
| channel function | 0 errors | tt | 0 errors, 3 ON and 3 OFF events | sign-off |
| channel function | 0 errors | ss_cold, ff_hot | 2 errors at ss_cold (an OFF request of under a nanosecond at a reset release); no figure at ff_hot, the bench stops | sign-off |
| master start-up, including a dip to 0.6 V | at most 100 us | tt, ss_cold, ff_hot | 24.6 us, 30.8 us, 25.3 us (dip 5.7 us, 6.5 us, 4.8 us) | sign-off |
| ON request held through a 1 ms acknowledge delay | 0 errors | tt, ss_cold, ff_hot | 0, 0, 3 | sign-off |
| wrong-sign, double and unprompted requests on the threshold ramps | 0 | tt | 0 | sign-off |
| request logic from a vd stimulus | 0 errors | all | no figure, the bench stops; 7 errors at tt with the capped build | sign-off, capped |
| largest vd move within 30 us of a reset release | | tt | 14.6 mV | sign-off |
| leak-event rate (stretch) | at most 10 Hz | ff_hot | no figure, the bench stops; 1326 Hz from a capped run on the tree of commit a82b53a | capped |

At ff the reset dummy's gate draws about 1.5 pA out of vr, which carries vd toward the OFF trip at about 0.25 mV/us: it sets the leak rate, keeps the handshake bench's +0.4 ramp from raising an ON request at ff_hot, and at tt 70 C the balance turns into a net 0.4 pA into vr, which moves both thresholds toward the ON side (doc/design_notes.md, the table of the devices on vr). Θ moves by up to 3% between step limits of 50, 80, 100 and 125 ns, in no order, so the drift figures move by several points with the step (Θ_OFF drift 9.1% to 17.6% at tt) and the drift rows stay open whatever their CI figure.

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | |
| pd | analog | photodiode cathode, anode at vss, held low in power-down |
| clk | input | 100 kHz clock, used only from en rising until armed |
| en | input | enable and reset, active high, must be low while vdd ramps |
| ack | input | acknowledge from the arbiter, active high, resets the pixel |
| req_on | output | ON request, active high, latched until acknowledged |
| req_off | output | OFF request, active high, latched until acknowledged |
| armed | output | high once the pixel leaves reset after wake-up |

The macro has no power-on reset, so en must be low while vdd ramps. The first request to trip is latched and blocks the other until ack clears both. The arbiter must hold ack high for at least 50 us, because the differencing amplifier balances in reset with a time constant of 3 to 10 us at ss, 0 C.

## Blocks

| block | source | contents |
|---|---|---|
| bias_gen | circuits/bias_gen.sp | PTAT master with start-up, splitter, one reference for each pixel bias, boost tap for I_pr, power-down clamps |
| pixel_core | circuits/pixel_core.sp | photoreceptor, NMOS follower, C1/C2 array with reset switch and dummy, differencing amplifier, ON and OFF comparators, reset gate and request latches |
| wake_sequencer | rtl/wake_sequencer.sv | clock gate, enable synchroniser, boost and settle counts, hold and armed |
| event_channel | circuits/event_channel.sp | top level, with the sequencer synthesised to sg13g2 cells |

The sequencer is synthesised by Yosys (scripts/synth_sequencer.tcl) and turned into a SPICE subcircuit of kit cells by tools/netlist_to_spice.py. The wakeup, wakeup_step, supply, startup and channel benches simulate it with the kit's cell SPICE on the channel's vdd (benches/fixture.sp). The benches whose rows start after armed (threshold, drift, latency, leak, handshake, clamps) run bias_gen and pixel_core alone with the top level's wire loads, and drive bias_en, boost and hold from sources through 1 kΩ with 1 ns edges at 30 us, 70 us and 160 us, the times the sequencer gives for en rising at 12.5 us with the bench clock (benches/fixture_pixel.sp). Benches are plain ngspice decks in benches/. Every event transient takes its maximum step from the deck variable event_step (100 ns) and every quiet one from quiet_step (10 us). The photodiode is a bench model (benches/photodiode.sp) with 20 fF of junction capacitance and a dark current of 10 fA at 27 C with an activation energy of 0.60 eV. The arbiter stand-in (benches/arbiter.sp) answers about 100 ns after a request through 10 kΩ and 50 fF, and holds ack for 50 to 90 us after the request falls. It is built from smooth behavioural sources, because an XSPICE gate makes ngspice tighten its truncation tolerance for the whole deck. The stability bench biases its loops from bias_gen itself and prints the master's voltage at its operating point (master_mv). The request_logic bench drives the comparators, the request logic and the reset switch from a vd stimulus through a high source impedance, on bias lines of its own, with the arbiter stand-in. Event times, thresholds, latency and counts come from tools/measure.py, which every event bench runs on the waveforms it writes.

Θ is taken as the ramp rate times the time from a reset release to the comparator's static trip, marked where the comparator output has left its rest level by 0.1 V, over the first five events of each ramp whose release lies on that ramp. The figure at the request, which adds the comparator's own delay, is printed beside it (theta_on_at_request, theta_off_at_request).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. Every open item is listed with its reason in signoff/pending, which the tool prints, and SIGNOFF OPEN means that all that failed is on that list. The other tools are ngspice 45, Yosys with read_slang, Python 3 with pytest, and the IHP SG13G2 PDK under $PDK_ROOT.

Run the channel bench at typical:

    make channel

Run the tests (synthesis, the measurement tests and `signoff run` on every configuration in signoff/):

    make test

Other benches run one at a time with `make bench BENCH=threshold CORNER=ss_cold`.

## Checks outside sign-off

These make targets run benches through `signoff sim` and print their figures. They judge nothing and are not part of CI.

| target | what it runs |
|---|---|
| `make capped-check BENCHES="threshold" CORNERS="tt" SAMPLES=30` | the benches with the kit's PSP Verilog-A compiled with x capped at 20 in its gate-channel current (a linked copy of the kit under build/psp103_capped carries it), MODEL=kit or both for comparison |
| `make numerics BENCHES="threshold latency"` | each bench at tt with the CI settings and with reltol, abstol and chgtol ten times tighter and the deck's step limits halved, side by side |
| `make step-limits BENCHES="threshold" STEPS="80n 100n 125n"` | each bench with event_step set to each value |

## Run time

Wall time of each run in the `signoff run` of commit ead37f2 on a clean clone. For its first 30 minutes it shared the eight cores with three runs of `make capped-check`, so the threshold and drift times are up to about 1.3 times the CPU time of one ngspice thread. A run that stopped early is marked.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold | 565 s | | |
| threshold, 30 mismatch samples | mean 424 s, longest 553 s (25 finish) | | |
| drift (three temperatures) | 1657 s | 1604 s | 930 s (stopped) |
| latency | 25 s | 28 s | 19 s |
| handshake | 94 s | 103 s | 81 s |
| leak | | | 8 s (stopped) |
| channel | 508 s | 539 s | 382 s (stopped) |
| wakeup | | 204 s | |
| wakeup_step | | 700 s | |
| supply | 220 s | | |
| startup | 144 s | 158 s | 154 s |
| stability | 12 s | 11 s | 14 s |
| request_logic | 215 s (stopped) | 110 s (stopped) | 201 s (stopped) |

The spec check took 3103 s and the run 52 minutes. In single runs at tt, a threshold run took 388 to 421 s of CPU (5.2 ms at 100 ns steps, about 7 ms of CPU a time point with chgtol at 0.1 fC), over the 180 s planned, a drift run 1064 s, over the 600 s planned, and the request logic bench about 630 s with the capped build, over the 60 s planned, so CI is over its 30-minute aim.
