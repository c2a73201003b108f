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

RESULTS_TABLE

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

CPU_TABLE
