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

Every figure below comes from the schematic (no layout is extracted yet) and was produced by one `signoff run signoff/event_channel.toml` inside `.ci/run` on a clean clone. Rows that print no figure are listed in signoff/pending with the reason.

| figure | limit | corner | result |
|---|---|---|---|
| Θ_ON at 1 nA | 0.20 to 0.30 | tt | no figure, the threshold bench stops with ngspice "timestep too small" |
| Θ_ON over the mismatch run | σ at most 0.03 | tt | 12 of 30 samples finish, mean 0.235, σ 0.028 |
| Θ_OFF over the same 12 samples | −0.30 to −0.20 | tt | mean −0.242 |
| Θ drift, 0 to 70 C | at most 15% | all | no figure, the drift bench stops |
| latency, 100 pA doubled | at most 1000 us | tt, ss_cold, ff_hot | 20.9 us, 26.1 us, no figure |
| wake-up, en to armed | at most 200 us | ss_cold | 147.5 us |
| spurious events in wake-up | 0 | ss_cold | 0 |
| vp drift over 5 ms after armed | | ss_cold | −0.81 mV |
| first OFF request after a step of −0.375 | within 1 ms | ss_cold | 41.5 us |
| first ON request after a step of +0.375 | within 1 ms | ss_cold | 45.1 us, then one event that raises both requests |
| active supply current, 1 nA | at most 0.6 uA | tt | 0.131 uA |
| power-down supply current, clk running | at most 10 nA | tt | 5.22 nA |
| photoreceptor phase margin | at least 45° | all | 52.1° to 55.5° |
| amplifier loop phase margin | at least 45° | all | 97.8° to 102.3° |
| channel function | 0 errors | all | no figure, the channel bench stops during wake-up |
| master start-up | at most 100 us | all | no figure, the startup bench stops |
| ON request held through a 1 ms acknowledge delay | 0 errors | ss_cold | held for 980 us, no figure at tt and ff_hot |
| leak-event rate (stretch) | at most 10 Hz | ff_hot | no figure |

The benches that give no figure stop at single events (acknowledge edges, clock edges or the supply ramp) with ngspice's "timestep too small". The cause is not found yet, and doc/design_notes.md lists what was tried.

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

The sequencer is synthesised by Yosys (scripts/synth_sequencer.tcl) and turned into a SPICE subcircuit of kit cells by tools/netlist_to_spice.py, so every transistor bench simulates it with the kit's cell SPICE on the channel's vdd. Benches are plain ngspice decks in benches/. The photodiode is a bench model (benches/photodiode.sp) with 20 fF of junction capacitance and a dark current of 10 fA at 27 C with an activation energy of 0.60 eV. The arbiter stand-in (benches/arbiter.sp) answers about 100 ns after a request through 10 kΩ and 50 fF, and holds ack for 50 to 90 us after the request falls. It is built from smooth behavioural sources, because an XSPICE gate makes ngspice tighten its truncation tolerance for the whole deck. The stability bench biases its loops from PTAT current references of its own, because an AC analysis needs an operating point and the self-biased master can rest at zero current there. Event times, thresholds, latency and counts come from tools/measure.py, which every event bench runs on the waveforms it writes.

Θ is taken as the ramp rate times the time from a reset release to the comparator's static trip, marked where the comparator output has left its rest level by 0.1 V. The figure at the request, which adds the comparator's own delay, is printed beside it (theta_on_at_request, theta_off_at_request).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. Every open item is listed with its reason in signoff/pending, which the tool prints, and SIGNOFF OPEN means that all that failed is on that list. The other tools are ngspice 45, Yosys with read_slang, Python 3 with pytest, and the IHP SG13G2 PDK under $PDK_ROOT.

Run the channel bench at typical:

    make channel

Run the tests (synthesis, the measurement tests and `signoff run` on every configuration in signoff/):

    make test

Other benches run one at a time with `make bench BENCH=threshold CORNER=ss_cold`.

## Run time

Wall time of each run in the same CI run, with eight runs sharing eight cores, so close to the CPU time of one ngspice thread. A run that stopped early is marked.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold | 414 s (stopped) | | |
| threshold, 30 mismatch samples | mean 389 s, longest 541 s | | |
| drift (three temperatures) | 1372 s (stopped) | 868 s (stopped) | 320 s (stopped) |
| latency | 185 s | 191 s | 25 s (stopped) |
| wakeup (three transients) | | 398 s | |
| supply | 105 s | | |
| leak | | | 131 s (stopped) |
| channel | 61 s (stopped) | no figure | no figure |
| handshake | 163 s (stopped) | 241 s | 24 s (stopped) |
| stability | 6 s | 7 s | 8 s |
| startup | 7 s (stopped) | 11 s (stopped) | 155 s (stopped) |

The spec check of that run took 2278 s, and the whole of `.ci/run` about 38 minutes on eight cores. The threshold and drift benches are over the 60 s CPU plan, because the event benches hold ngspice to 200 ns steps.
