# Crossings

The sign-off corners pair slow transistors with the low supply and cold, and fast transistors with the high supply and heat. Each block's shortest benches were also run once at the crossings that the specification's ranges allow, outside sign-off, with `make crossings`. The target writes a configuration under build/checks/crossings that includes signoff/event_channel.toml unchanged and adds these corners:

| crossing | MOS | vdd | temperature | resistors, capacitors, bipolars |
|---|---|---|---|---|
| ss_low_hot | ss | 1.08 V | 70 C | wcs |
| ff_low_hot | ff | 1.08 V | 70 C | bcs |
| ff_high_cold | ff | 1.32 V | 0 C | bcs |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 70 C | wcs |

The bias generator is covered by the startup and stability benches, the pixel by the latency and threshold benches, and the sequencer by the wakeup bench, which runs the whole channel from power-down.

## Results

Schematic, kit's PSP binary, commit c3b16e8 (`make crossings JOBS=2`). The thresholds are given for reference, because their window is specified at tt.

| figure | limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| start-up settle | at most 100 us | 24.4 us | 25.4 us | 24.7 us | 29.3 us | 26.4 us |
| voltage across the master resistor | running | 64.4 mV | 66.4 mV | 52.3 mV | 50.8 mV | 67.2 mV |
| photoreceptor phase margin | at least 45° | 54.3° | 47.1° | 47.7° | 50.5° | 53.1° |
| amplifier loop phase margin | at least 45° | 102.1° | 102.5° | 101.5° | 100.4° | 104.6° |
| latency, 100 pA doubled | at most 1000 us | 33.8 us | 23.6 us | 22.9 us | 28.2 us | 27.9 us |
| OFF or double requests at the latency step | 0 | 0 | 0 | 0 | 0 | 0 |
| Θ_ON at 1000/s | 0.20 to 0.30 at tt | 0.2745 | 0.2514 | 0.2352 | 0.2675 | no figure |
| Θ_OFF at 1000/s | −0.30 to −0.20 at tt | −0.2771 | −0.2480 | −0.2108 | −0.2716 | no figure |
| wake-up, en to armed | at most 200 us | 167.5 us | 167.5 us | 167.5 us | 167.5 us | 167.5 us |
| spurious events in wake-up | 0 | 0 | 0 | 0 | 0 | 0 |

Every block works at every crossing and every figure with a limit meets it. The photoreceptor's margin is lowest with fast transistors and fast passives, 47.1° at 1.08 V and 70 C and 47.7° at 1.32 V and 0 C, against 46.2° at ff_hot. Θ_OFF is smallest in magnitude with fast transistors at 0 C (−0.2108), and both thresholds are largest with slow transistors, as at ss_cold.

The threshold bench at ff_hot_wcs stops with ngspice "timestep too small" at 4.38 ms, in the OFF ramp, with the kit's binary, the same fault of the kit's PSP build that stops the drift bench at ff_hot (doc/design_notes.md, Simulation). No row reads Θ at this crossing, so no row of the project's own is added for it.

Each run took 4 to 100 s of CPU: startup 53 to 62 s, stability 4 to 7 s, latency 5 s, threshold 58 to 95 s and wakeup 71 to 100 s.
