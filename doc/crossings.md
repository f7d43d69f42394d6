# Crossings

The locked corners pair each process with one end of the ranges: ss at 1.62 V and -40 C with high resistors and capacitors, ff at 1.98 V and 85 C with low ones, and tt at 1.8 V and 27 C. The ota, loop, noise, startup and swing rows also sweep supply and temperature inside each of them, but the rstsync row runs at each corner's own point and the dac row at tt alone, and no locked corner has skewed transistors or passives that move against the transistors. The crossings below are the combinations that the specification's ranges (1.62 to 1.98 V, -40 to 85 C) allow beyond those. Each block's shortest bench was run once at every crossing, outside CI.

Every figure up to the section Misses comes from one run of `make crossings JOBS=3` on the revised OTA and reset switch, with the OTA extracted from its layout by Magic (capacitance only) and the other blocks on the schematic. The 15 crossings took 25 minutes on 8 cores shared with a trim run. An earlier run with the OTA on the schematic gave the same verdicts. The OTA's own figures moved by less than 1 % of their rows' limits between the two runs, and the swing figures by up to 14 % (hold_drift_low_uv at ss, -40 C, 1.98 V read 51 uV on the schematic and 86 uV with the extracted OTA).

## Crossings

bench/crossings.toml includes the sign-off configuration unchanged and adds four corners. The supply and temperature of each run are set with `--at`, so each corner's own vdd and temp only name its locked point.

| Corner | Transistors | Resistors and capacitors | Locked point |
|---|---|---|---|
| ss | ss | high | -40 C, 1.62 V |
| ff | ff | low | 85 C, 1.98 V |
| ss_rc_low | ss | low | -40 C, 1.62 V |
| ff_rc_high | ff | high | 85 C, 1.98 V |
| sf | sf | typical | none |
| fs | fs | typical | none |

| Case | Crossings |
|---|---|
| slow and cold | ss at -40 C and 1.62 V, ss at -40 C and 1.98 V |
| fast and hot at low supply | ff at 85 C and 1.62 V |
| slow and hot at low supply | ss at 85 C and 1.62 V |
| fast and cold at high supply | ff at -40 C and 1.98 V |
| passives against transistors | ss_rc_low at -40 C and 1.62 V, ff_rc_high at 85 C and 1.98 V |
| skewed transistors | sf and fs at each of -40 and 85 C with each of 1.62 and 1.98 V |

The slow and cold crossing at 1.62 V is the ss corner's own point, repeated so that every bench has a figure there (the dac row runs at tt alone). The skewed corners were run at all four ends rather than a chosen subset, because a crossing costs about one minute. Their passives are typical, as in the PDK's own sf and fs sections.

## Benches

The OTA is covered by ota, loop and noise, the integrator and clock generator by rstsync and swing, the bias by startup and the trim DAC by dac. Each limit in a column heading is the row's. A t_start_us of 0 means that IOTA was within 90 % of its final value before the supply ramp passed 1.62 V. The Rows column gives the sign-off's verdict on every row of that table's benches at that crossing, including noise_1k_stretch.

### OTA

| Crossing | gain_db (min 72) | pm_deg (min 60) | pm_reset_deg (min 45) | vn_1k_nv (max 60) | vn_int_uv (max 8) | Rows |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 76.3 | 84.4 | 80.8 | 28.4 | 2.54 | met |
| ss, -40 C, 1.98 V | 76.6 | 85.1 | 83.9 | 27.7 | 2.47 | met |
| ff, 85 C, 1.62 V | 77.4 | 76.5 | 67.3 | 33.8 | 3.08 | met |
| ss, 85 C, 1.62 V | 77.4 | 84.2 | 77.7 | 33.7 | 3.05 | met |
| ff, -40 C, 1.98 V | 77.4 | 78.3 | 74.0 | 27.2 | 2.43 | met |
| ss_rc_low, -40 C, 1.62 V | 76.9 | 78.4 | 71.5 | 27.9 | 2.49 | met |
| ff_rc_high, 85 C, 1.98 V | 77.5 | 84.0 | 79.8 | 33.4 | 3.03 | met |
| sf, -40 C, 1.62 V | 76.3 | 81.0 | 76.9 | 28.4 | 2.53 | met |
| sf, -40 C, 1.98 V | 76.7 | 82.0 | 79.9 | 27.8 | 2.46 | met |
| sf, 85 C, 1.62 V | 77.4 | 80.5 | 73.5 | 33.6 | 3.04 | met |
| sf, 85 C, 1.98 V | 77.6 | 80.7 | 75.5 | 33.3 | 2.99 | met |
| fs, -40 C, 1.62 V | 76.9 | 81.5 | 75.9 | 27.8 | 2.51 | met |
| fs, -40 C, 1.98 V | 77.3 | 81.9 | 78.5 | 27.2 | 2.45 | met |
| fs, 85 C, 1.62 V | 77.0 | 80.5 | 72.1 | 33.9 | 3.09 | met |
| fs, 85 C, 1.98 V | 77.5 | 80.4 | 74.1 | 33.4 | 3.04 | met |

### Integrator and clock generator

| Crossing | first_step_error_mv (max 2) | step_error_high_pct (max 0.5) | step_error_low_pct (max 0.5) | hold_drift_high_uv (max 250) | hold_drift_low_uv (max 250) | Rows |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 0.378 | 0.161 | 0.108 | 135 | 70 | met |
| ss, -40 C, 1.98 V | 0.269 | 0.138 | 0.092 | 111 | 86 | met |
| ff, 85 C, 1.62 V | 0.178 | 0.177 | 0.120 | 126 | 79 | met |
| ss, 85 C, 1.62 V | 0.305 | 0.162 | 0.108 | 120 | 71 | met |
| ff, -40 C, 1.98 V | 0.197 | 0.127 | 0.084 | 99 | 65 | met |
| ss_rc_low, -40 C, 1.62 V | 0.337 | 0.158 | 0.106 | 120 | 65 | met |
| ff_rc_high, 85 C, 1.98 V | 0.193 | 0.123 | 0.102 | 102 | 72 | met |
| sf, -40 C, 1.62 V | 0.314 | 0.184 | 0.095 | 125 | 71 | met |
| sf, -40 C, 1.98 V | 0.269 | 0.135 | 0.095 | 136 | 59 | met |
| sf, 85 C, 1.62 V | 0.305 | 0.160 | 0.108 | 122 | 71 | met |
| sf, 85 C, 1.98 V | 0.260 | 0.126 | 0.104 | 98 | 77 | met |
| fs, -40 C, 1.62 V | 0.206 | 0.171 | 0.104 | 124 | 64 | met |
| fs, -40 C, 1.98 V | 0.188 | 0.122 | 0.094 | 102 | 73 | met |
| fs, 85 C, 1.62 V | 0.182 | 0.189 | 0.122 | 132 | 74 | met |
| fs, 85 C, 1.98 V | 0.171 | 0.120 | 0.115 | 104 | 72 | met |

### Bias and trim DAC

| Crossing | t_start_us (max 20) | i_iota_ua | v_kick_mv | span_mv (min 6 at tt) | min_step_mv | Rows |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 0 | 7.17 | 1.2 | 5.41 | 0.348 | missed: trim_span |
| ss, -40 C, 1.98 V | 0 | 7.67 | 39.4 | 5.05 | 0.325 | missed: trim_span |
| ff, 85 C, 1.62 V | 0 | 13.12 | 4.1 | 7.54 | 0.486 | met |
| ss, 85 C, 1.62 V | 0 | 9.96 | 4.1 | 7.03 | 0.453 | met |
| ff, -40 C, 1.98 V | 0 | 10.19 | 21.7 | 5.28 | 0.340 | missed: trim_span |
| ss_rc_low, -40 C, 1.62 V | 0 | 9.67 | 0.7 | 5.67 | 0.365 | missed: trim_span |
| ff_rc_high, 85 C, 1.98 V | 0 | 10.23 | 36.1 | 6.78 | 0.436 | met |
| sf, -40 C, 1.62 V | 0 | 7.96 | 0.4 | 5.62 | 0.362 | missed: trim_span |
| sf, -40 C, 1.98 V | 0 | 8.51 | 16.8 | 5.21 | 0.336 | missed: trim_span |
| sf, 85 C, 1.62 V | 0 | 11.08 | 3.1 | 7.23 | 0.466 | met |
| sf, 85 C, 1.98 V | 0 | 11.57 | 18.1 | 6.96 | 0.449 | met |
| fs, -40 C, 1.62 V | 0 | 8.37 | 1.5 | 5.42 | 0.349 | missed: trim_span |
| fs, -40 C, 1.98 V | 0 | 8.91 | 143.7 | 5.12 | 0.330 | missed: trim_span |
| fs, 85 C, 1.62 V | 0 | 11.45 | 5.7 | 7.29 | 0.470 | met |
| fs, 85 C, 1.98 V | 0 | 11.93 | 33.8 | 7.04 | 0.453 | met |

## Misses

trim_span is missed at every crossing at -40 C, with spans from 5.05 mV (ss, 1.98 V) to 5.67 mV (ss_rc_low, 1.62 V) against 6 mV. The row holds at tt alone, because production trims at the typical corner and 27 C. The span follows the temperature, since the unit current is a copy of the bias and the pair works near weak inversion (Runhush architecture, Offset and trim). At tt and 1.8 V it is 5.26, 6.33 and 7.09 mV at -40, 27 and 85 C, so 17 % smaller at -40 C and 12 % larger at 85 C than at 27 C, a little less than the thermal voltage alone would give. The offset that the typical code leaves at the cold corner is held by offset_trimmed_corners, which the trim run of eight samples met at 518.62 uV at ss (extracted OTA). Holding 6 mV at the coldest crossing would need about 7.5 mV at tt, which puts the half step near 243 uV and leaves almost nothing of the 250 uV of offset_trimmed_typical, so no change is proposed.

Every other row is met at every crossing. The start-up node kick rises with the supply (up to 143.7 mV at fs, -40 C, 1.98 V, against about 1 mV at 1.62 V) but stays far below the threshold of the injector that it drives. A copy of the startup deck at that crossing (the bias on the schematic, as in the sign-off), with the injector's drain current saved, gave 3.6 fA over the last 10 us against 2.03 uA in the core's diode.

## After the OTA's revision for supply rejection

The OTA was revised after the run above (pair's well on its source, cascoded tail, second stage on its own line, cascoded bias, S3 and S4 in a VREF well, RSB clamped). The settle, ripple and ota benches were run once more at every crossing, with the four leaves extracted and merged and the clock generator on its schematic, by `make crossings CROSSING_BENCHES="settle ripple ota" JOBS=6`, outside CI. The other tables above were not run again.

| Crossing | t_settle_ns (max 400) | tail_300ns_mv (max 0.05) | departure_uv (max 250) | gain_db (min 72) | gain_low_db | gain_high_db | pair_vsd_mv | Rows |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 245.7 | 0.047 | 313.6 | 76.3 | 72.5 | 72.0 | 737 | missed: supply_ripple |
| ss, -40 C, 1.98 V | 236.9 | 0.034 | 235.3 | 76.4 | 72.4 | 76.7 | 735 | met |
| ff, 85 C, 1.62 V | 179.1 | 0.028 | 350.7 | 76.4 | 65.2 | 65.2 | 463 | missed: supply_ripple |
| ss, 85 C, 1.62 V | 190.3 | 0.048 | 285.2 | 77.2 | 67.9 | 68.5 | 579 | missed: supply_ripple |
| ff, -40 C, 1.98 V | 176.5 | 0.006 | 275.1 | 76.9 | 72.2 | 77.3 | 616 | missed: supply_ripple |
| ss_rc_low, -40 C, 1.62 V | 175.0 | 0.013 | 442.8 | 76.9 | 72.2 | 71.8 | 739 | missed: supply_ripple |
| ff_rc_high, 85 C, 1.98 V | 197.2 | 0.061 | 253.8 | 76.5 | 67.2 | 76.9 | 457 | missed: settling_tail, supply_ripple |
| sf, -40 C, 1.62 V | 218.3 | 0.010 | 474.0 | 76.4 | 72.3 | 72.0 | 838 | missed: supply_ripple |
| sf, -40 C, 1.98 V | 211.6 | 0.006 | 238.7 | 76.5 | 72.2 | 76.8 | 836 | met |
| sf, 85 C, 1.62 V | 209.2 | 0.028 | 311.6 | 77.3 | 67.3 | 68.3 | 681 | missed: supply_ripple |
| sf, 85 C, 1.98 V | 205.8 | 0.026 | 245.9 | 77.4 | 67.0 | 77.8 | 678 | met |
| fs, -40 C, 1.62 V | 224.2 | 0.017 | 312.1 | 76.4 | 72.3 | 71.1 | 512 | missed: supply_ripple |
| fs, -40 C, 1.98 V | 217.3 | 0.012 | 296.3 | 76.5 | 72.2 | 76.9 | 510 | missed: supply_ripple |
| fs, 85 C, 1.62 V | 217.5 | 0.034 | 340.5 | 74.4 | 64.1 | 63.8 | 357 | missed: supply_ripple |
| fs, 85 C, 1.98 V | 213.1 | 0.031 | 313.4 | 74.4 | 63.8 | 75.0 | 354 | missed: supply_ripple |

The ripple row, already missed at the locked corners (signoff/pending), is missed at 12 of the 15 crossings, worst at sf, -40 C, 1.62 V with 474 uV, and 333 kHz gives the largest departure at every crossing. settling_tail is missed at ff_rc_high, 85 C, 1.98 V with 0.061 mV and met at every other crossing. The cause at that crossing was not traced. dc_gain, settling and the rest of the ota bench's rows are met at every crossing. The gain at the ends of the output range falls to 63.8 dB at fs, 85 C, 1.62 V, where no row judges it (signoff/pending, ota_gain_ends).

## With the chopped mode

The chopper switches were added to the OTA after the run above, with the chopper state in the clock generator and the DAC's fine range in the bias. The settle and chop benches were run once more at every crossing, with the four leaves extracted and merged and the clock generator on its schematic, by `signoff sim bench/crossings.toml chop settle --corner CORNER --at temp=T --at vdd=V -j 2`, four crossings at a time, outside CI. The chop bench failed its probe of the chopper state at ff_rc_high and sf, 85 C, 1.98 V, and the clock generator was changed (design notes, Chopped mode), so the chop bench was run again at every crossing with non-overlapping clocks for the state's latches, and at the three crossings at 85 C and 1.98 V once more with the estimated loads on the latches' nodes. The chop column gives the last run at each crossing. The settle figures come from the first run, in which CHOP was low and the clock generator's change does not bear on them.

| Crossing | t_settle_ns (max 400) | tail_300ns_mv (max 0.05) | chop gain_error_pct (max 0.5) | Rows |
|---|---|---|---|---|
| ss, -40 C, 1.62 V | 251.9 | 0.050 | 0.268 | met |
| ss, -40 C, 1.98 V | 240.6 | 0.036 | 0.270 | met |
| ff, 85 C, 1.62 V | 176.2 | 0.034 | 0.311 | met |
| ss, 85 C, 1.62 V | 232.2 | 0.054 | 0.266 | missed: settling_tail |
| ff, -40 C, 1.98 V | 175.9 | 0.008 | 0.285 | met |
| ss_rc_low, -40 C, 1.62 V | 172.6 | 0.008 | 0.301 | met |
| ff_rc_high, 85 C, 1.98 V | 193.0 | 0.062 | 0.285 | missed: settling_tail |
| sf, -40 C, 1.62 V | 218.2 | 0.011 | 0.285 | met |
| sf, -40 C, 1.98 V | 211.9 | 0.008 | 0.302 | met |
| sf, 85 C, 1.62 V | 209.2 | 0.033 | 0.274 | met |
| sf, 85 C, 1.98 V | 206.3 | 0.032 | 0.264 | met |
| fs, -40 C, 1.62 V | 224.4 | 0.015 | 0.301 | met |
| fs, -40 C, 1.98 V | 218.0 | 0.013 | 0.281 | met |
| fs, 85 C, 1.62 V | 218.7 | 0.037 | 0.354 | met |
| fs, 85 C, 1.98 V | 214.7 | 0.036 | 0.328 | met |

Every chop run met chop_function, and the chopper state was A in the first phase 2 after both releases and B in the second. settling_tail is missed at ss, 85 C, 1.62 V, a point of the locked corner ss, with 0.054 mV (signoff/pending), and at ff_rc_high, 85 C, 1.98 V with 0.062 mV as before the choppers. The ss, -40 C, 1.62 V point meets it with 0.0496 mV.

## With the power-down mode

The powerdown and wake benches were run once at every crossing after the power-down mode was built, with the four leaves extracted and merged and the clock generator on its schematic, by `signoff sim bench/crossings.toml powerdown wake --corner CORNER --at temp=T --at vdd=V -j 2`, four crossings at a time, outside CI. The last line is the locked corner ff's own point, which the plan names as the leakage corner.

| Crossing | idd_off_ua (max 1) | vout_off_leak_ua (max 0.1) | t_wake_us (max 10) | wake gain_error_pct (max 0.5) | Rows |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 0.044 | 0.018 | 4.84 | 0.089 | met |
| ss, -40 C, 1.98 V | 0.044 | 0.018 | 2.13 | 0.079 | met |
| ff, 85 C, 1.62 V | 0.166 | 0.026 | 2.15 | 0.107 | met |
| ss, 85 C, 1.62 V | 0.069 | 0.025 | 2.82 | 0.092 | met |
| ff, -40 C, 1.98 V | 0.041 | 0.016 | 1.72 | 0.096 | met |
| ss_rc_low, -40 C, 1.62 V | 0.042 | 0.017 | 4.63 | 0.100 | met |
| ff_rc_high, 85 C, 1.98 V | 0.173 | 0.027 | 1.90 | 0.083 | met |
| sf, -40 C, 1.62 V | 0.044 | 0.018 | 4.61 | 0.088 | met |
| sf, -40 C, 1.98 V | 0.044 | 0.018 | 1.94 | 0.090 | met |
| sf, 85 C, 1.62 V | 0.069 | 0.024 | 2.47 | 0.094 | met |
| sf, 85 C, 1.98 V | 0.070 | 0.024 | 1.82 | 0.086 | met |
| fs, -40 C, 1.62 V | 0.042 | 0.016 | 4.05 | 0.104 | met |
| fs, -40 C, 1.98 V | 0.042 | 0.016 | 1.94 | 0.091 | met |
| fs, 85 C, 1.62 V | 0.437 | 0.028 | 2.54 | 0.106 | met |
| fs, 85 C, 1.98 V | 0.451 | 0.029 | 1.85 | 0.089 | met |
| ff, 85 C, 1.98 V (leakage corner) | 0.171 | 0.027 | 1.64 | 0.096 | met |

Every row is met at every crossing. The supply current with EN low is largest at fs, 85 C, 1.98 V, with 0.451 uA against 0.171 uA at the leakage corner. The leakage bench there (bench/leakage.sp, a supply ammeter on each block) put 438 nA in the OTA: with S5 open INN floats in power-down, the fast NMOS junctions on it pull it to about 0.07 V, one side of the pair then conducts, and the tail's off sources leak with their whole supply across them into the mirror. The wake is slowest at -40 C and 1.62 V, 4.84 us at ss, where the start-up is slowest.

## Commands

`make crossings JOBS=3` runs the following for each crossing, with CORNER, T and V from the tables above, and writes the sign-off's output to build/crossings/CORNER_TC_VV.log. It ends with an error that lists the crossings with a missed row.

    signoff sim bench/crossings.toml ota loop noise rstsync startup dac swing --corner CORNER --at temp=T --at vdd=V --out build/crossings/CORNER_TC_VV -j 3

For example, the slow and cold crossing at high supply is

    signoff sim bench/crossings.toml ota loop noise rstsync startup dac swing --corner ss --at temp=-40 --at vdd=1.98 --out build/crossings/ss_-40C_1.98V -j 3

The span at tt over temperature came from

    signoff sim bench/crossings.toml dac --corner tt --at temp=-40,27,85 --out build/crossings/dac_tt -j 3
