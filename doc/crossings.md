# Corner crossings

The sign-off corners tie slow devices to the low supply, cold and slow passives (ss_cold) and fast devices to the high supply, heat and fast passives (ff_hot). The specification's ranges allow other pairings, and five of them are run outside sign-off on the startup, stability, latency, threshold and wakeup benches. `make crossings` writes a configuration under build/checks/crossings that adds the crossings below as corners and leaves the benches, the rows and their limits as they are.

| crossing | process | vdd | temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_low_hot | ss | 1.08 V | 70 C | wcs |
| ff_low_hot | ff | 1.08 V | 70 C | bcs |
| ff_high_cold | ff | 1.32 V | 0 C | bcs |
| ss_cold_bcs | ss | 1.08 V | 0 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 70 C | wcs |

## Results

The figures come from the schematic with the kit's PSP binary, from `make crossings JOBS=2` on commit c3b16e8. A row that sign-off holds at one corner (the wake-up rows at ss_cold) is read here against the same limit at every crossing. Θ_ON and Θ_OFF are shown for reference, because their window is specified at typical.

| figure | limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| startup.settle_us | at most 100 us | 24.43 | 25.42 | 24.67 | 29.29 | 26.44 |
| stability.master_mv | above 30 mV (bench floor) | 64.40 | 66.41 | 52.31 | 50.81 | 67.22 |
| stability.pr_phase_margin_deg | at least 45 deg | 54.32 | 47.05 | 47.67 | 50.50 | 53.06 |
| stability.diff_phase_margin_deg | at least 45 deg | 102.1 | 102.5 | 101.5 | 100.4 | 104.6 |
| latency.latency_us | at most 1000 us | 33.81 | 23.55 | 22.92 | 28.23 | 27.87 |
| latency.protocol_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| threshold.theta_on | reference | 0.2745 | 0.2514 | 0.2352 | 0.2675 | 0.2427 (see below) |
| threshold.theta_off | reference | −0.2771 | −0.2480 | −0.2108 | −0.2716 | −0.2422 (see below) |
| wakeup.wake_us | at most 200 us | 167.5 | 167.5 | 167.5 | 167.5 | 167.5 |
| wakeup.spurious_events | 0 | 0 | 0 | 0 | 0 | 0 |

Every figure with a limit is met at every crossing. The wake-up time is the sequencer's count of bench clock cycles from en to armed, so it is the same at every crossing, and the analog part of that check is the absence of requests up to the end of the quiet window. The photoreceptor's phase margin is lowest at fast process, at 47.05 deg with the low supply and 70 C and 47.67 deg with the high supply and 0 C. Θ_OFF is smallest in magnitude at ff_high_cold, 0.011 inside the edge of the typical window at −0.20.

The threshold runs that finished raised five ON and five OFF thresholds each and no protocol error. The latency runs raised no protocol error either.

## Threshold stop at ff_hot_wcs

On commit c3b16e8 the threshold run at ff_hot_wcs stopped with "timestep too small" at 4.384 ms, on the fifth OFF trip of the falling ramp, after six ON and four OFF requests. ngspice named xbias.en_b, the first node of its list. At the stop ack was low, vd stood at 1.1666 V, cmp_off was falling through 1.163 V (0.881 vdd) at about 9 mV/us, and the step was the ramp step of 0.5 us. The OFF comparator's input pair (Xin1, Xin2) had 157 mV of source-drain voltage (5.3 U_T) at 0.58 nA and its sink carried 0.66 nA, so the comparator was in saturation. The bench saves no node of the OFF gain stage, but each of the four earlier OFF requests rose with cmp_off at 1.162 V, so the stop falls where the gain stage (Xgof_p1 and Xgof_p2 against the tail Xgof_t) switches.

The pixel fixture's step governor holds the step near event_step while cmp_off is below 0.85 vdd. At fast process and 70 C the OFF gain stage switches above that level, so every OFF trip at ff_low_hot and ff_hot_wcs was taken at the 0.5 us ramp step. The ON trips at every crossing and the OFF trips at the other three were taken at steps of 82 to 86 ns.

| crossing | cmp_on at an ON request | cmp_off at an OFF request | largest step in the 5 us before an OFF request |
|---|---|---|---|
| ss_low_hot | 0.784 to 0.786 vdd | 0.676 to 0.677 vdd | 85 ns |
| ff_low_hot | 0.893 vdd | 0.851 vdd | 500 ns |
| ff_high_cold | 0.880 to 0.883 vdd | 0.820 to 0.821 vdd | 86 ns |
| ss_cold_bcs | 0.735 to 0.741 vdd | 0.607 to 0.608 vdd | 83 ns |
| ff_hot_wcs | 0.916 vdd | 0.880 to 0.881 vdd | 500 ns |

The stop comes from the coarse step at the trip rather than from the circuit. The same run on the capped build (`make capped-check CHECK_CONFIG=build/checks/crossings/event_channel.crossings.toml CHECK_DIR=build/checks/crossings_capped BENCHES=threshold CORNERS=ff_hot_wcs MODEL=capped JOBS=1`, commit c3b16e8) finished, but raised one wrong-sign request. At 5.005 ms, on the sixth OFF trip, req_on rose while cmp_on rested at 0.4 mV, and on the second OFF trip req_off rose for 0.1 us, fell without an acknowledge and rose again 0.4 us later. With the ramp step at 100 ns, the run finished on both the kit's binary and the capped build with no protocol error, and with Θ_ON 0.2427 and Θ_OFF −0.2422 on both (the two builds agree within 0.001%). The same step at ff_low_hot gave Θ_ON 0.2514 and Θ_OFF −0.2480 on the kit's binary, within 0.005% of the run at 0.5 us, so the figures of ff_low_hot in the results table stand. These runs were `signoff sim CONFIG threshold --corner CROSSING` on commit c3b16e8, where CONFIG is the crossings configuration with `set ramp_step = 1e-07` added to its [spice] init lines, and PDK_ROOT pointed at build/psp103_capped/pdk for the capped build.

The governor's window now opens at 0.92 vdd (commit e60bf52), which takes in the OFF trips at every crossing and corner. With it, `make crossings BENCHES=threshold CROSSINGS="ff_hot_wcs ff_low_hot"` finishes on the kit's binary at both crossings with no protocol error: Θ_ON 0.2427 and Θ_OFF −0.2422 at ff_hot_wcs, the figures of the 100 ns run to 0.01%, and 0.2514 and −0.2480 at ff_low_hot as before, 59 s of CPU each. The table above gives these for ff_hot_wcs.

## Run time

CPU time of each run through wait4, with two runs at a time and other work on the machine.

| bench | ss_low_hot | ff_low_hot | ff_high_cold | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| startup | 57 s | 54 s | 62 s | 59 s | 53 s |
| stability | 4 s | 5 s | 7 s | 5 s | 5 s |
| latency | 5 s | 5 s | 5 s | 5 s | 5 s |
| threshold | 83 s | 95 s | 92 s | 77 s | 58 s (stopped) |
| wakeup | 85 s | 91 s | 100 s | 81 s | 71 s |

A threshold run with ramp_step at 100 ns took about 63,600 time points and 113 to 117 s, against 22,000 to 25,000 points at 0.5 us.
