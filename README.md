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

Every figure below comes from the schematic (no layout is extracted yet). Figures marked sign-off come from the one `signoff run signoff/event_channel.toml` inside `.ci/run` on a clean clone of commit 81ac053, with the kit's PSP binary. Figures marked capped come from `make capped-check` on the same design, which runs the same benches outside sign-off with the kit's PSP Verilog-A compiled with its gate-channel factor capped (tools/psp103/gate_channel_cap.patch), where the kit's binary stops a bench with "timestep too small". Rows that are not met are listed in signoff/pending with the reason.

| figure | limit | corner | result | source |
|---|---|---|---|---|
| Θ_ON at 1 nA | 0.20 to 0.30 | tt | 0.2341 | sign-off |
| Θ_OFF at 1 nA | −0.30 to −0.20 | tt | −0.2404 | sign-off |
| Θ_ON over the mismatch run | σ at most 0.03 | tt | 23 of 30 samples finish, σ 0.0229, mean 0.2233. 14 samples with the capped build give σ 0.0236 | sign-off, capped |
| Θ drift, 0 to 70 C | at most 15% | all | no figure: the drift bench stops at ff_hot; at tt and ss_cold it ran past 30 minutes in the run of 81ac053, and in a later run of 46498f7 with the cores to itself it stopped at tt and at ss_cold an OFF request came with cmp_off at rest | sign-off |
| latency, 100 pA doubled | at most 1000 us | tt, ss_cold, ff_hot | 21.5 us, 27.8 us, 23.5 us | sign-off |
| wake-up, en to armed | at most 200 us | ss_cold | 147.5 us | sign-off |
| spurious events in wake-up | 0 | ss_cold | 0 | sign-off |
| vp drift over 5 ms after armed | | ss_cold | −0.62 mV | sign-off |
| first OFF and ON request after a step of ∓0.375 | within 300 us | ss_cold | 34.0 us and 46.6 us, no other request | sign-off |
| active supply current, 1 nA | at most 0.6 uA | tt | 0.1315 uA | sign-off |
| power-down supply current, clk running | at most 10 nA | tt | 5.29 nA | sign-off |
| photoreceptor phase margin | at least 45° | tt, ss_cold, ff_hot | 51.9°, 58.2°, 46.2° | sign-off |
| amplifier loop phase margin | at least 45° | tt, ss_cold, ff_hot | 98.3°, 98.0°, 100.0° | sign-off |
| master voltage at the stability operating point | | tt, ss_cold, ff_hot | 56.8 mV, 50.7 mV, 67.0 mV | sign-off |
| channel function | 0 errors | tt | 0 errors, 3 ON and 3 OFF events | sign-off |
| channel function | 0 errors | ss_cold, ff_hot | no figure, the channel bench stops | sign-off |
| master start-up, including a dip to 0.6 V | at most 100 us | tt, ss_cold, ff_hot | 24.6 us, 31.1 us, 25.3 us (dip 5.9 us, 6.4 us, 4.8 us) | sign-off at tt and ff_hot, capped at ss_cold |
| ON request held through a 1 ms acknowledge delay | 0 errors | tt, ss_cold, ff_hot | 2, 5, 3 errors | sign-off |
| wrong-sign and double requests on the threshold ramps | 0 | tt | 4 | sign-off |
| request logic from a vd stimulus | 0 errors | all | no figure, the bench stops | sign-off |
| largest vd move within 30 us of a reset release | | tt | 14.6 mV | sign-off |
| leak-event rate (stretch) | at most 10 Hz | ff_hot | 1326 Hz from a capped run on the tree of commit a82b53a, no figure in sign-off, where the bench stops | capped |

The leak rate at ff_hot comes from about 1.3 pA drawn out of vr, through the gate of the reset switch's dummy, which sits at 0 V with vr near 1 V. That leak also moves Θ at 70 C, and it is left for the corner work together with the amplifier's headroom at ff_hot.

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

Wall time of each run in the clean-clone CI run of commit 81ac053. That run shared the eight cores with up to six runs of the checks outside sign-off, so the times are up to about 1.7 times the CPU time of one ngspice thread. A run that stopped early is marked.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold | 813 s | | |
| threshold, 30 mismatch samples | mean 606 s, longest 839 s | | |
| drift (three temperatures) | 1597 s, past its 30-minute limit | 1616 s, past its limit | 1137 s (stopped) |
| latency | 38 s | 44 s | 42 s |
| handshake | 184 s | 177 s | 165 s |
| leak | | | 21 s (stopped) |
| channel | 661 s | 137 s (stopped) | 309 s (stopped) |
| wakeup | | 188 s | |
| wakeup_step | | 426 s | |
| supply | 228 s | | |
| startup | 184 s | 122 s (stopped) | 187 s |
| stability | 38 s | 31 s | 25 s |
| request_logic | 65 s (stopped) | 70 s (stopped) | 371 s (stopped) |

The spec check took 3808 s and the whole of `.ci/run` 64 minutes. Measured alone, a threshold run takes about 300 s of CPU (5.2 ms at 100 ns steps, about 5 ms of CPU a time point over some 200 PSP devices), over the 180 s planned, and a drift run about 900 s, over the 600 s planned. With the cores to itself the CI run is expected near 35 to 40 minutes, over the 30-minute aim.
