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

Figures marked extracted come from `signoff run signoff/event_channel.toml` in the clean-clone `.ci/run` of commit 0bfa151, in which every bench simulates pixel_core as signoff extracts it from the layout (Magic, capacitance only) with bias_gen and the sequencer as schematic, and the kit's PSP binary. The stability bench there uses the schematic's sub-blocks loaded with the extracted capacitance of each loop net, and the request_logic bench the schematic's sub-blocks alone. Figures marked model come from the model bench of the same run, and those of the sequencer from its testbench and flow there. Figures marked schematic come from the schematic with its wire-load estimates, on the runs named in doc/design_notes.md, and capped ones from the same benches outside sign-off with the kit's PSP Verilog-A compiled with its gate-channel factor capped (tools/psp103/gate_channel_cap.patch), for the runs that the kit's binary stops with "timestep too small". Rows that are not met are listed in signoff/pending with the reason.

| figure | limit | corner | result | source |
|---|---|---|---|---|
| Θ_ON at 1 nA, 1000/s, at the request | 0.20 to 0.30 | tt | 0.2869 (0.2693 at the comparator's static trip, an internal marker, which the sign-off row reads) | extracted |
| Θ_OFF at 1 nA, 1000/s, at the request | −0.30 to −0.20 | tt | −0.2831 (−0.2442 at the comparator's static trip, which the sign-off row reads) | extracted |
| Θ_ON over the mismatch run | σ at most 0.03 | tt | σ 0.0213 at the static trip (the sign-off row's), over 30 samples; σ at the request was not taken from this run | extracted |
| Θ_ON drift at the request, 0 to 70 C, lag and leak removed | at most 15% | tt, ss_cold, ff_hot, ff at 1.2 V | 5.15%, 4.07%, 4.39%, 4.22% | extracted |
| Θ_OFF drift at the request, 0 to 70 C, lag and leak removed | at most 15% | tt, ss_cold, ff_hot, ff at 1.2 V | 2.58%, 0.54%, 9.45%, 9.88% | extracted |
| drift of the comparators' static trip at 1000/s, ON and OFF (internal marker) | | tt, ss_cold, ff_hot | 3.12% and 2.40%, 2.72% and 0.49%, 2.80% and 7.23% | extracted |
| protocol errors of the drift bench | 0 | tt, ss_cold, ff_hot | 0, 0, 0 | extracted |
| release kick, share of ΔV_ON at 0/27/70 C | below 10% | tt, ss_cold, ff_hot | 5.1/4.5/3.7%, 6.0/4.8/3.9%, 5.5/4.8/4.0% | extracted |
| amplifier V_SG at balance, 0/27/70 C | | tt, ss_cold, ff_hot | 364/353/336 mV, 425/413/394 mV, 291/281/270 mV | extracted |
| amplifier V_SD at the OFF trip, 0/27/70 C | at least 7 U_T | tt, ss_cold, ff_hot | 276/257/226 mV, 338/319/286 mV, 202/184/156 mV (5.3 U_T at ff and 70 C) | extracted |
| current into vr at 70 C | | tt, ss_cold, ff_hot | 0.24 pA, 0.16 pA, 0.31 pA | extracted, `signoff sim signoff/event_channel.toml vr_leak` on commit 0bfa151, outside CI (no row runs it) |
| static Θ_ON and Θ_OFF, leak and lag separated | | tt | 0.2278 and −0.2187 (means over 1000, 300 and 100/s), on the tree before the OFF comparator and reset switch changed | schematic, `make rates`, capped, commit c3b16e8 |
| latency, 100 pA doubled | at most 1000 us | tt, ss_cold, ff_hot | 32.1 us, 40.1 us, 26.3 us | extracted |
| wake-up, en to armed | at most 200 us | ss_cold | 167.5 us | extracted |
| spurious events in wake-up | 0 | ss_cold | 0 | extracted |
| vp drift over 5 ms after armed | | ss_cold | 0.025 mV | extracted |
| first OFF and ON request after a step of ∓0.375 | within 300 us | ss_cold | 95.7 us and 72.9 us, no other request | extracted |
| active supply current, 1 nA | at most 0.6 uA | tt | 0.1460 uA | extracted |
| power-down supply current, clk running | at most 10 nA | tt | 5.34 nA | extracted |
| photoreceptor phase margin | at least 45° | tt, ss_cold, ff_hot | 53.5°, 59.2°, 48.5° | extracted wiring on schematic devices |
| amplifier loop phase margin | at least 45° | tt, ss_cold, ff_hot | 99.8°, 100.2°, 100.6° | extracted wiring on schematic devices |
| channel function | 0 errors | tt, ff_hot | 0 errors, 3 ON and 3 OFF events at each | extracted |
| channel function | 0 errors | ss_cold | the kit's binary stops at 135 us; capped, 1 error (a req_on runt of one time point at the 100 ns event step, 0 errors at 50 and 25 ns) | extracted, capped |
| master start-up, including a dip to 0.6 V | at most 100 us | tt, ss_cold, ff_hot | 24.8 us, 30.3 us, 25.4 us (dip 5.8 us, 6.4 us, 4.8 us) | extracted |
| ON request held through a 1 ms acknowledge delay | 0 errors | tt, ss_cold, ff_hot | 0, 0, 0 | extracted |
| wrong-sign, double and unprompted requests on the threshold ramps | 0 | tt | 0 | extracted |
| request logic from a vd stimulus | 0 errors | all | the kit's binary stops at every corner; capped at 100, 50 and 25 ns: 0 at ff_hot, 4, 4 and 3 at tt, 2, 14 and 2 at ss_cold | schematic with its wire-load estimates (commit e60bf52), `make protocol-steps`, capped |
| leak-event rate (stretch) | at most 10 Hz | ff_hot | 115 Hz | extracted |
| model against transistors, Θ_ON on the 1000/s ramp | at most 10% | tt, ss_cold, ff_hot | 0.18%, 0.89%, 0.39% | model from block simulations of the extracted core |
| Θ_ON and Θ_OFF of the model's 5:1 triangle at 300/s | | tt | 0.2457 and −0.2457 | model |
| leak-event rate f_leak = R_leak/Θ_ON | | tt, ss_cold, ff_hot | 55.1 Hz, 30.7 Hz, 113.1 Hz | model |
| sequencer testbench failures | 0 | RTL and gate level | 0 in 2883 checks each | Icarus, CI of commit 2439257 |
| unknown sequencer outputs after reset | 0 | RTL and gate level | 0 over 325 cycles | Icarus, CI of commit 2439257 |
| sequencer routing and DRC violations | 0 | slow and fast | 0 | OpenROAD flow |
| sequencer worst setup and hold slack, 5% derate | at least 0 ns | slow and fast | 1999.5 ns and 0.115 ns | OpenROAD flow |

The trip bench of signoff/pixel_core.toml gives a first ON step of 0.2724 and a first OFF step of −0.2786 at tt on the extracted core (`signoff run signoff/pixel_core.toml` in the same CI), against rows of 0.20 to 0.30; with the fault of tests/faults/c2_strap.patch the ON step reads 0.3626 and the fault is caught. The core has 122 devices and 513 fF of extracted wiring capacitance in all.

The extracted core's wiring adds about 0.026 to Θ_ON and 0.029 to |Θ_OFF| against the schematic (0.2435 and −0.2151 at tt on commit 0bfa151 with --schematic, `signoff sim signoff/event_channel.toml threshold --corner tt --samples 0 --schematic`), mostly because the comparator outputs carry about 18 fF where the schematic's estimate was 1 fF, and the comparators take longer to leave their rest level. The thresholds stay inside the window.

## Layout

![pixel_core layout](doc/pixel_core_layout.png)

layout/pixel_core.py draws pixel_core with klayout.db and the kit's PCells, and `make layout` writes build/layout/pixel_core.gds (about 14,400 um²). Five device rows sit under the C1/C2 array: the request logic's NMOS and PMOS, the photoreceptor, follower and power-down clamps, the three sinks interdigitated with their cascodes, the reset switch's NMOS and the comparator gain stages, and the reset switch's PMOS with the amplifier and comparator inputs, five of one 0.15u/10u size between two dummies of that size. The array holds 19 × 5 units of 2 um × 2 um MIM, with C1 (48) and C2 (3, at the centre) in the inner 17 × 3 and a ring of dummies on vss. vr is the core's metal 5 bottom plate and reaches the amplifier input and the reset switch through two metal 4 risers; C2 and C1 leave the array on TopMetal2. Each row's channels give a net one metal 2 track, and a metal 3 spine joins a net across channels. signoff/pixel_core.toml holds the drawn core to the kit's KLayout DRC deck, LVS by Magic and netgen, capacitance extraction, and the trip bench (benches/trip.sp), whose rows trip_on and trip_off take the first ON and OFF step after a reset on ramps of 500/s; its fault tests/faults/c2_strap.patch draws a C1 unit into C2. The picture is made by `make doc/pixel_core_layout.png` (tools/layout_png.py) from the built GDS, which is not committed.

## Blocks

| block | source | contents |
|---|---|---|
| bias_gen | circuits/bias_gen.sp | PTAT master with start-up, splitter, one reference for each pixel bias, boost taps for I_pr and the amplifier sink, power-down clamps |
| pixel_core | circuits/pixel_core.sp, layout/pixel_core.py | photoreceptor, NMOS follower, C1/C2 array (48 and 3 units of 2 um × 2 um cap_cmim) with a reset switch of an NMOS on vd and a PMOS on vr, differencing amplifier, ON and OFF comparators, reset gate and request latches |
| wake_sequencer | rtl/wake_sequencer.sv | clock gate, enable synchroniser, boost and settle counts, hold and armed |
| event_channel | circuits/event_channel.sp | top level, with the sequencer synthesised to sg13g2 cells |
| model | model/event_channel.sv | real-number SystemVerilog model of bias_gen and pixel_core |

The datasheet for integration is doc/datasheet.md.

The sequencer is synthesised by Yosys (scripts/synth_sequencer.tcl) and turned into a SPICE subcircuit of kit cells by tools/netlist_to_spice.py. The wakeup, wakeup_step, supply, startup and channel benches simulate it with the kit's cell SPICE on the channel's vdd (benches/fixture.sp). Every bench simulates pixel_core as signoff extracts it from the layout, with bias_gen and the sequencer as schematic. The benches whose rows start after armed (threshold, drift, latency, leak, handshake) run bias_gen and pixel_core alone with the top level's wire loads, and drive bias_en, boost and hold from sources through 1 kΩ with 1 ns edges at 30 us, 70 us and 180 us, the times the sequencer gives with the bench clock (benches/fixture_pixel.sp). Benches are plain ngspice decks in benches/. The benches on benches/fixture_pixel.sp run their ramps at steps of up to ramp_step (0.5 us), and a step governor in that fixture holds the steps near event_step (100 ns) or below in the windows where events happen: while the ON gain stage's output a_on leaves vdd, while cmp_off nears the level at which the OFF gain stage switches, while ack moves and just before the arbiter raises or drops it. The channel and wakeup_step benches, which carry the sequencer, run at ramp_step with a step governor of their own (benches/step_governor.sp) that also holds the steps near event_step from en rising to armed, the startup bench takes 0.25 us throughout, and quiet runs take quiet_step (10 us). Every bench clock stops one cycle after armed. The photodiode is a bench model (benches/photodiode.sp) with 20 fF of junction capacitance and a dark current of 10 fA at 27 C with an activation energy of 0.60 eV. The arbiter stand-in (benches/arbiter.sp) answers about 100 ns after a request through 10 kΩ and 50 fF, and holds ack for 60 us after the request falls. It is built from smooth behavioural sources, because an XSPICE gate makes ngspice tighten its truncation tolerance for the whole deck: a delay line, a hold timer, a state node and a driver, none of which feeds back on itself or jumps, so that ack rises in about 5 ns and falls in about 23 ns (10% to 90%). The stability bench (tools/stability.py) opens the two loops in copies of the schematic's sub-blocks, loads every loop net with the capacitance that the extracted netlist gives it, biases the loops from bias_gen itself and prints the master's voltage at its operating point (master_mv). The request_logic bench drives the comparators, the request logic and the reset switch of the schematic, without wire loads, from a vd stimulus through a high source impedance, on bias lines of its own, with the arbiter stand-in. The vr_leak bench (tools/vr_leak.py) finds the devices on vr in the netlist it simulates and reads the current of each. Event times, thresholds, latency and counts come from tools/measure.py, which every event bench runs on the waveforms it writes.

Θ is referred to the request pin: the change of ln intensity from a reset release to the rising edge of the request. The threshold bench takes it as the ramp rate times the time from a reset release to the request (theta_on_at_request, theta_off_at_request), over the first five events of each ramp whose release lies on that ramp at least 50 us after it began. It also prints, as theta_on and theta_off, an internal marker: the same time taken to the comparator's static trip, where the comparator output has left its rest level by 0.1 V. The sign-off rows theta_on, theta_off and theta_on_sigma read that marker.

The drift bench takes the threshold at the request pin with the lag and the leak removed, at 0, 27 and 70 C in one deck. After armed the light stays constant until 1.1 ms, and the slope of vd from 300 us after armed to the first ramp is the leak drift D. The light then ramps up and down at 1000/s and at 300/s and rests for 200 us at each turn, so that no reset release falls just after a turn. Θ_req is the ramp rate times the time from a reset release to the request, averaged over the first five events of each 1000/s ramp and the first four of each 300/s ramp under the rules above. The ramp lines of vd of both signs give its volts per ln unit g, and R = −D/g is the leak in ln units per second, positive toward the ON trip. For each sign the two rates are then solved for Θ_s and τ in |Θ_req(r)| = Θ_s r/(r + sR) + rτ, with s = +1 for ON and −1 for OFF. theta_on_{T}c and theta_off_{T}c are Θ_s, and theta_on_drift_pct and theta_off_drift_pct their largest move from the 27 C value. The bench also prints τ (lag_on_{T}c_us), R (leak_{T}c_per_s), the request figures of each rate (theta_on_request_1000_{T}c and so on) and the comparator's static trip at 1000/s with its drift (theta_on_trip_{T}c, theta_on_trip_drift_pct) as an internal marker. The 300/s ramps run at steps of up to slow_ramp_step (3.2 us) between events, and a second pacer holds the steps on the 1000/s ramps near ramp_step.

## Model

model/event_channel.sv models bias_gen and pixel_core in real numbers on a fixed step. The follower's output moves by (κ_sf/κ_fb) U_T per e-fold of light behind a lag that scales as 1/I, the differencing amplifier multiplies its move since the last reset release by the closed-loop gain behind its own lag, with the release kick and the leak drift added, and each comparator trips (U_T/κ_c) ln N from balance behind its own lag and raises its request after a delay. It reads its parameters at run time from a file (+model_params=FILE), and none is typed in. The model bench (tools/model_bench.py) makes that file at each corner from block simulations of the netlist that signoff gives it, with the extracted core: a dc sweep and a ramp of light with the pixel in reset (follower slope, its lag, balance, and the bias reference currents through copies of bias_gen's references), a release and a small light ramp that trips nothing (closed-loop gain, kick and amplifier lag), a 20 ms run at constant light (leak drift), a dc sweep of vd forced through the comparators (their static trips), and vd forced along the ramp's slope (comparator lags and request delays). N_ON and N_OFF come from the reference currents and the W/L of the input devices found in the netlist, and κ_c from the trips. It then runs the ON ramp of the threshold bench on transistors and the same ramp on the model in Icarus (tb/model_tb.sv), measures both with tools/measure.py, and prints theta_on_error_pct. It also runs the model's 5:1 triangle at 300/s, twenty runs with the start stepped across one threshold and one whole period counted in each, and reads Θ_ON and Θ_OFF from the mean counts by equation (14) of Temperature and Parasitic Photocurrent Effects in Dynamic Vision Sensors, Section IV-D, and f_leak = R_leak/Θ_ON. The triangle runs slower than the ramps, because each event also costs the request delay and the 60 us acknowledge, about 0.09 at 1000/s.

## Sequencer

tb/wake_sequencer_tb.sv drives the sequencer RTL and the model (with the tt parameters of tests/cases/model_params_tt.txt, made by `make tests/cases/model_params_tt.txt`) and counts failures: bias_en, boost, hold and armed against the counts, en falling at every cycle of the wake-up and after armed, the clock gate closed after armed and in power-down, and an ON and an OFF handshake after armed. Its reset test starts every flop at X with en low and counts every unknown output at every cycle after en's first low. Both run on the RTL and on the synthesised gate-level netlist with the kit's cell models (tools/sequencer_tb.py, `make sequencer-tb`). flow/run.sh takes the sequencer through the kit's stock OpenROAD flow for ihp-sg13g2 with CORNERS = slow fast, and tools/sequencer_flow.py reads its route, DRC and timing reports, timed with a 5% derate one corner at a time (`make flow`; the GDS and ODB stay in build/flow).

![sequencer layout](doc/sequencer_layout.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. Every open item is listed with its reason in signoff/pending, which the tool prints, and SIGNOFF OPEN means that all that failed is on that list. The other tools are ngspice 45, Yosys with read_slang, KLayout, Magic and Netgen, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with pytest, and the IHP SG13G2 PDK under $PDK_ROOT.

Four planted faults run with the sign-off, each a patch applied to a copy: tests/faults/ion_units.patch gives the I_ON splitter 32 units in place of 64, which moves the model's N_ON and fails theta_on (0.176 at tt); tests/faults/master_resistor.patch draws the master's resistor a tenth as long, which runs every bias about ten times high and fails idd_active (1.41 uA); tests/faults/armed_compare.patch arms one clock late and fails sequencer_bench; and tests/faults/c2_strap.patch, in pixel_core.toml, draws a C1 unit into C2.

Run the channel bench at typical:

    make channel

Run the tests (synthesis, the layout, the measurement tests and `signoff run` on every configuration in signoff/):

    make test

Other benches run one at a time with `make bench BENCH=threshold CORNER=ss_cold`.

## Checks outside sign-off

These make targets run benches through `signoff sim` and print their figures. They judge nothing and are not part of CI.

| target | what it runs |
|---|---|
| `make capped-check BENCHES="threshold" CORNERS="tt" SAMPLES=30` | the benches with the kit's PSP Verilog-A compiled with x capped at 20 in its gate-channel current (a linked copy of the kit under build/psp103_capped carries it), MODEL=kit or both for comparison |
| `make schematic-rows` | the rows bound to the extracted core on the schematic instead (drift at tt, ss_cold and ff_hot, threshold at tt with its 30 samples, latency at the three corners, leak at ff_hot), two runs at a time, into one table in build/schematic-rows/rows.txt; over an hour of CPU |
| `make schematic-bench BENCH=clamps CORNER=ff_hot` | a bench that probes device currents, which only the schematic carries (clamps, matching, threshold_currents, drift_currents), or copies of the schematic's sub-blocks (off_trip: the OFF comparator's trip above balance and the reset switch's current into vr against vd, at 0, 27 and 70 C) |
| `make numerics BENCHES="threshold latency"` | each bench at tt with the CI settings and with reltol, abstol and chgtol ten times tighter and the deck's step limits halved, side by side |
| `make step-limits BENCHES="threshold" STEPS="80n 100n 125n"` | each bench with event_step set to each value (the request_logic bench takes its step through its governor's period, 20 times the step) |
| `make protocol-steps` | the request_logic, threshold and drift benches on the capped build at event steps of 100, 50 and 25 ns, with one table of their protocol error counts |
| `make crossings` | the startup, stability, latency, threshold and wakeup benches at the crossings of the specification's ranges (ss at 1.08 V and 70 C, ff at 1.08 V and 70 C, ff at 1.32 V and 0 C, ss with fast passives, ff with slow passives), as extra corners of a configuration written under build/checks/crossings |
| `make rates` | the threshold bench at tt with ramps of 1000, 300 and 100 per second and the leak bench at tt (capped build by default), and the static thresholds separated from the leak and the lag (tools/rates.py) |
| `make sequencer-tb` | the sequencer testbench and reset test on the RTL and the gate-level netlist, into build/sequencer_tb |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, and its figures |
| `make doc/sequencer_layout.png` | the picture of the routed sequencer from build/flow |
| `make tests/cases/model_params_tt.txt` | the model bench at tt, and its parameter file for the testbench |
| `make datasheet-plots RUN=build/signoff/event_channel` | the datasheet's plots from a finished sign-off run |

## Run time

Time of each run of the `signoff run signoff/event_channel.toml` of commit a0a6b97 on the extracted core, six runs at a time on eight cores, taken from the run folders' file times (4,121 s in all, 4,292 s of user CPU for the whole command, faults included); the run of commit 1e281a5 before the model, the sequencer bench and flow and the latency sweep took 4,317 s on the same count. A run that the kit's binary stopped is marked.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold | 109 s | | |
| threshold, 30 mismatch samples (ON ramp only) | mean 48 s, longest 56 s, 1,431 s in all | | |
| drift (three temperatures) | 280 s | 281 s | 296 s |
| latency (five photocurrents) | 27 s | 32 s | 25 s |
| handshake | 74 s | 43 s | 40 s |
| leak | | | 4 s |
| channel | 206 s | 73 s (stopped) | 30 s (stopped) |
| wakeup | | 88 s | |
| wakeup_step | | 228 s | |
| supply | 100 s | | |
| startup | 67 s | 76 s | 56 s |
| stability | 3 s | 7 s | 7 s |
| request_logic | 53 s (stopped) | 62 s (stopped) | 41 s (stopped) |
| model (block simulations, transistor ramp, model runs) | 114 s | 104 s | 107 s |
| sequencer_tb (Icarus, no corner) | 1 s | | |
| sequencer_flow (OpenROAD, its own slow and fast corners) | 56 s | | |

The three planted faults of event_channel.toml took 99 s of wall time in that run. `signoff run signoff/pixel_core.toml` adds its DRC (about 5 s), LVS and extraction (1 s each), the trip bench at tt (about 20 s) and its fault (about 25 s). The whole sign-off run of both configurations thus takes about 1.2 CPU-hours against 3.5 planned. Every bench is within its plan of 180 s, and 600 s for drift and channel, except wakeup_step at 228 s. The core is drawn with single-finger devices, which the extraction keeps one for one, because the kit's model gives a folded 0.13 um stack less current than the reference it must copy (doc/design_notes.md); the schematic runs of the rows bound to the extracted core stay available as `make schematic-rows`.

The `.ci/run` on a clean clone of commit 2439257 with shared/ beside it and an empty HOME took 1 hour 7 minutes (18,026 s of user CPU) on eight cores shared with other simulations, its event_channel spec check 3,630 s and its faults 215 s. The drift bench with two ramp rates takes about four times the CPU of the single-rate bench it replaced, and it now runs at ff_hot with 1.2 V as well.
