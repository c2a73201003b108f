# Event channel datasheet

The event channel is a hard IP macro on IHP SG13G2 for an always-on motion-wake image sensor. It holds one temporal-contrast pixel, the PTAT bias generator that feeds it and a wake-up sequencer. The pixel raises an ON request when the log intensity on its photodiode has risen by one threshold since its last reset, and an OFF request when it has fallen by one threshold. The array's arbiter acknowledges each request, and the acknowledge resets the pixel.

The thresholds are set by constant-ratio biasing. A self-biased PTAT master is divided by MOS current splitters into the pixel biases, so the thermal voltage cancels in

    Θ_ON  =  (κ_fb / (κ_sf κ_c)) (C2/C1) ln N_ON      N_ON  = (I_ON / I_d) (S_d / S_on)
    Θ_OFF = −(κ_fb / (κ_sf κ_c)) (C2/C1) ln N_OFF     N_OFF = (I_d / I_OFF) (S_off / S_d)

with C1/C2 = 16, N_ON = 8 and N_OFF = 12 (Temperature and Parasitic Photocurrent Effects in Dynamic Vision Sensors, Section III-A). The thresholds are untrimmed.

```
 clk ─┐
 en ──┴► wake_sequencer ─ bias_en, boost ─► bias_gen ─ vb_pr vb_sf vb_d vb_on vb_off ─┐
              │    └──── hold ────────────────────────────────┐                        │
              └─► armed                                        ▼                        ▼
 pd ─► photoreceptor ─ vp ─► follower ─ vsf ─► C1 ─ vr ─► diff amp ─ vd ─► ON and OFF ─► req_on
                                               C2, reset switch ◄─ reset gate   comparators ─► req_off
 ack ───────────────────────────────────────────────────────────┘
```

| block | view | contents |
|---|---|---|
| bias_gen | circuits/bias_gen.sp | PTAT master (bootstrapped Widlar mirror with an rppd resistor) with a continuous start-up, current splitter, one reference for each pixel bias, boost taps for I_pr and the amplifier sink, power-down clamps |
| pixel_core | circuits/pixel_core.sp, layout/pixel_core.py | feedback log photoreceptor, NMOS follower, C1/C2 array of 48 and 3 MIM units, reset switch of an NMOS on vd and a PMOS on vr, differencing amplifier, ON and OFF comparators with current-limited gain stages, reset gate, blocking request latches, power-down clamps |
| wake_sequencer | rtl/wake_sequencer.sv | clock gate, enable synchroniser, boost and settle counts, hold and armed |
| model | model/event_channel.sv | real-number model of bias_gen and pixel_core, with its parameters from block simulations at each corner |

## Ports

| port | direction | function |
|---|---|---|
| vdd | supply | 1.08 V to 1.32 V |
| vss | ground | substrate and return |
| pd | analog | photodiode cathode, anode at vss; held at vss in power-down |
| clk | input | wake-up clock, 100 kHz; gated off inside the macro except from en rising to armed |
| en | input | enable and reset, active high; low is power-down |
| ack | input | acknowledge from the arbiter, active high; resets the pixel |
| req_on | output | ON request, active high, held until acknowledged |
| req_off | output | OFF request, active high, held until acknowledged |
| armed | output | high once the pixel leaves reset after wake-up |

## Operating conditions

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.20 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| clock frequency | | 100 | | kHz |
| photocurrent, characterised | 0.1 | 1 | 10 | nA |
| acknowledge width after the request falls | 60 | | | us |
| acknowledge delay after a request | | 0.1 | | us |
| load on req_on, req_off and ack | | 50 | | fF |

The corners are tt (typical devices, 1.20 V, 27 C), ss_cold (slow devices and passives, 1.08 V, 0 C) and ff_hot (fast devices and passives, 1.32 V, 70 C).

## Electrical characteristics

Θ is referred to the request pin: it is the change of ln intensity from a reset release to the rising edge of req_on or req_off. Figures marked extracted come from `signoff run signoff/event_channel.toml` in the clean-clone `.ci/run` of commit 0bfa151, in which every bench simulates pixel_core as extracted from its layout (Magic, capacitance only) with bias_gen and the sequencer as schematic. Figures marked model come from the model bench of the same run, whose parameters are block simulations of the extracted core at that corner. Where a row has one corner, the specification sets it there.

| parameter | condition | minimum | typical | maximum | unit | corners | source |
|---|---|---|---|---|---|---|---|
| Θ_ON at the request | 1 nA, +1000/s ramp | | 0.2869 | | | tt | extracted |
| Θ_OFF at the request | 1 nA, −1000/s ramp | | −0.2831 | | | tt | extracted |
| Θ_ON, static | 1 nA, 27 C, at the request, lag and leak removed | 0.2521 | 0.2521 | 0.2711 | | all | extracted |
| Θ_OFF, static | as above | −0.2404 | −0.2206 | −0.2206 | | all | extracted |
| Θ_ON drift, 0 to 70 C | static Θ_ON, largest move from its 27 C value | 4.07 | 5.15 | 5.15 | % | all, ff_hot at 1.2 V | extracted |
| Θ_OFF drift, 0 to 70 C | as above | 0.54 | 2.58 | 9.88 | % | all, ff_hot at 1.2 V | extracted |
| lag, ON | light crossing the static Θ_ON to req_on, 27 C | 31.8 | 38.3 | 44.3 | us | all | extracted |
| lag, OFF | as above, to req_off | 41.4 | 59.4 | 78.2 | us | all | extracted |
| leak drift of vd, referred to light | 1 nA, 27 C, constant light after armed | 8.1 | 13.9 | 22.4 | 1/s | all | extracted |
| σ(Θ_ON) at the request | 30 mismatch samples, +1000/s, at the static trip | | 0.0213 | | | tt | extracted |
| latency | 100 pA doubled in 1 us | 26.3 | 32.1 | 40.1 | us | all | extracted |
| latency | 10 nA doubled in 1 us | 24.8 | 32.3 | 39.7 | us | all | extracted |
| wake-up, en to armed | 100 pA | | 167.5 | | us | ss_cold | extracted |
| spurious events in wake-up | to 5 ms after armed | | 0 | | | ss_cold | extracted |
| active supply current | 1 nA, armed, logic included | | 0.146 | | uA | tt | extracted |
| power-down supply current | en low, clk running | | 5.34 | | nA | tt | extracted |
| bias start-up | supply ramp, enable, dip to 0.6 V | 24.8 | 24.8 | 30.3 | us | all | extracted |
| photoreceptor phase margin | 100 pA and 1 nA | 48.5 | 53.5 | 59.2 | deg | all | extracted wiring |
| amplifier loop phase margin | with its comparator load | 99.8 | 99.8 | 100.6 | deg | all | extracted wiring |
| leak drift R_leak | 1 nA, constant light, at the corner's temperature | 8.0 | 13.5 | 29.1 | 1/s | all | model |
| leak event rate | f_leak = R_leak/Θ_ON | 30.7 | 55.1 | 113.1 | Hz | all | model |
| model against transistors, Θ_ON | same ramp and measure, at the comparator's static trip | 0.18 | 0.18 | 0.89 | % | all | model |
| Θ_ON, 5:1 triangle at 300/s | equation (14), 20 periods | | 0.2457 | | | tt | model |
| Θ_OFF, 5:1 triangle at 300/s | as above | | −0.2457 | | | tt | model |

Typical is tt, and minimum and maximum are taken over tt, ss_cold and ff_hot where the corners column says all, and over ff_hot at 1.2 V as well where it is named. Extracted wiring marks the stability bench, which opens the loops in the schematic's sub-blocks loaded with the extracted capacitance of each loop net. σ(Θ_ON) at the request is taken by tools/datasheet_plots.py over the 30 samples' figures at the request.

The Θ_OFF drift is 9.45% at ff_hot (−0.2224 at 27 C, −0.2434 at 70 C), 9.88% at ff_hot with 1.2 V, 2.58% at tt and 0.54% at ss_cold, and Θ_ON's drift is at most 5.15%.

On a ramp of rate r the threshold at the request holds three terms, |Θ_req(r)| = Θ_s r/(r + sR) + rτ, with s = +1 for ON and −1 for OFF: the static threshold Θ_s, the leak R, which moves vd toward the ON trip, and the lag τ of the amplifier, the comparator and its gain stage. The drift bench measures R at constant light and Θ_req on ramps at 1000/s and 300/s of both signs at 0, 27 and 70 C, and solves Θ_s and τ from the two rates; the static and drift rows are its Θ_s, the lag rows its τ. At 70 C R is 14.4/s at ss_cold, 21.8/s at tt and 34.0/s at ff_hot. The 1000/s figures at tt are the threshold bench's, over the first five events of each ramp; the window rows of the specification are judged there on the threshold bench's internal marker, the comparator's static trip where its output has left its rest level by 0.1 V, which reads 0.2693 and −0.2442.

The leak event rate is f_leak = R_leak/Θ_ON with the triangle's Θ_ON. At ff_hot the leak bench on the extracted core reads 115 Hz, against a stretch goal of 10 Hz. The leak comes from the gate tunnelling of the amplifier input and the reset switch's PMOS on vr, about 0.31 pA at ff and 70 C (vr_leak bench on commit 0bfa151, outside CI) (doc/design_notes.md, Reset node).

![static Θ_ON and Θ_OFF at the request against temperature](theta_temperature.png)

![Θ_ON at the request over the mismatch samples](theta_on_histogram.png)

![latency against photocurrent](latency_light.png)

## Handshake

A request rises one lag after the light has crossed the static threshold, 38 us for ON and 59 us for OFF at tt and 27 C. The first request blocks the other. The arbiter raises ack, the reset gate closes the reset switch, the request falls within a few nanoseconds, and vd returns to balance with a time constant of 11.8 us at ss_cold and 0 C. The arbiter must hold ack high for at least 60 us after the request falls, five of those time constants, and then drop it. The pixel is released when ack falls, and the next threshold is counted from the log intensity at that moment. A request is held for as long as the arbiter takes to answer: the handshake bench holds ack back for 1 ms while the light reverses, and at no corner does the request fall before the acknowledge.

## Wake-up and power-down

en low is power-down. The sequencer clears asynchronously, its clock gate closes, bias_en falls, the master and splitter gates are clamped, pd and vp are pulled to vss, the pixel is held in reset, and both requests are low. The macro then draws 5.34 nA at tt with clk running.

When en rises, the clock gate opens and the sequencer counts falling edges of clk. After a two-flop synchroniser it raises bias_en and boost, which raises I_pr and the amplifier sink for four clock cycles while vp and C1 slew up from power-down. Boost then falls, and the photoreceptor and amplifier settle for eleven more cycles while hold keeps the pixel in reset. Then hold falls, armed rises, and the clock gate closes. The times depend on where en rises in the clock cycle; the wakeup bench's en, 7.5 us before a falling edge, arms after 167.5 us.

| event | clock falls after en | time at 100 kHz |
|---|---|---|
| bias_en and boost rise | 2 | 10 to 20 us |
| boost falls | 6 | 50 to 60 us |
| hold falls, armed rises | 17 | 160 to 170 us |

en falling at any time returns the macro to power-down at once. The wake-up waveform below is the wakeup bench at ss_cold, 1.08 V and 0 C with 100 pA of photocurrent.

![wake-up at ss_cold](wakeup.png)

## Integration

- en must be low while vdd ramps. The macro has no power-on reset, and en is its reset.
- clk may run at all times. It reaches the flops only from en rising to armed.
- The arbiter must hold ack for at least 60 us after the request falls.
- The photodiode connects between pd and vss. The benches model it with 20 fF of junction capacitance and a dark current of 10 fA at 27 C with an activation energy of 0.60 eV.
- Thresholds are specified at 1 nA. Below 100 pA the photoreceptor's phase margin falls, and it was not characterised there.

## Layout

pixel_core is drawn (layout/pixel_core.py, about 14,400 um²); its C1/C2 array of 19 × 5 units of 2 um × 2 um MIM sits over five device rows, with C2 at the centre and a ring of dummies. bias_gen is a schematic. The sequencer goes through the kit's stock OpenROAD flow (flow/run.sh): 30 cells, 600.6 um² of cells on a die of about 101 um square, routed with no violation, with a worst setup slack of 1999.5 ns and a worst hold slack of 0.115 ns at the slow and fast corners with a 5% derate.

![pixel_core layout](pixel_core_layout.png)

![sequencer layout](sequencer_layout.png)

The plots of Θ against temperature, the mismatch histogram, latency against photocurrent and the wake-up waveform are made by `make datasheet-plots` (tools/datasheet_plots.py) from the report and waveform files of a CI run. They still show the clean-clone CI of commit 2439257, before the OFF comparator and reset switch changed: made from the CI of commit 0bfa151, the temperature plot came out at 64,382 bytes, over the script's 60,000-byte bound, and was not made. The layout pictures are made by `make doc/pixel_core_layout.png` and `make doc/sequencer_layout.png` from the built GDS.
