# Crossing runs

Each block's own bench was run once at the crossings of the specification's ranges that the three sign-off corners leave out, by `make crossings` (the corners are in `signoff/crossings/dll_crossings.toml`). The runs are outside CI. Every figure is from the schematic with estimated wire loads, except the line's own bench (vcdl), which runs the extracted line. The tables below are from the run at commit 00aefaa (`make crossings SIGNOFF_JOBS=3`), with the threshold-reference bias and its resistor xr1 at 165 um, and were filled by reading each record of the run's `values.csv` and, for the figures that no row judges, what each bench printed. The rx and drv benches run at -20 and 85 C whatever the crossing's temperature. Every row of the run is met at every crossing.

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -20 C | high |
| ff_hot_low | ff | 1.71 V | 85 C | low |
| ss_passives_low | ss | 1.71 V | 85 C | low |
| ff_passives_high | ff | 1.89 V | -20 C | high |
| sf_cold | sf | 1.71 V | -20 C | typical |
| sf_hot | sf | 1.71 V | 85 C | typical |
| fs_cold | fs | 1.71 V | -20 C | typical |
| fs_hot | fs | 1.71 V | 85 C | low |

## Rows

| row (bench) | limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| bias_startup (bias) | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd_through_zero, _floor, _inner_floor, _inner_top, _top (pfd) | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd_monotonic (pfd) | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd_offset (pfd) | -30 to 30 ps | -4.7 | -3.3 | -2.2 | -10.0 | -4.6 | -6.7 | -5.6 | -2.9 |
| pfd_offset_floor (pfd) | -30 to 30 ps | 4.2 | 3.6 | -0.2 | 5.7 | 11.2 | 2.6 | -0.6 | -0.7 |
| pfd_offset_inner_floor (pfd) | -30 to 30 ps | -2.9 | -1.2 | -3.1 | -3.0 | 1.9 | -3.1 | -4.9 | -3.4 |
| pfd_offset_inner_top (pfd) | -30 to 30 ps | -3.5 | -1.7 | 0.2 | -9.1 | -3.5 | -4.2 | -5.1 | -1.4 |
| pfd_offset_top (pfd) | -30 to 30 ps | 0.2 | 0.7 | 3.0 | -7.2 | 10.1 | -0.4 | -3.7 | 1.0 |
| pfd_end_skew (pfd) | -10 to 10 ps | 4.6 | 0.6 | -1.6 | 0.0 | 2.0 | -3.1 | 3.3 | 0.0 |
| pfd_retime (pfd) | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| receiver_residual (rx) | -30 to 30 ps | 6.3 | 4.0 | 8.8 | 7.9 | 8.9 | 10.2 | 1.1 | 3.3 |
| fixed_path (drv) | at most 800 ps | 584 | 472 | 580 | 424 | 510 | 536 | 509 | 532 |
| switch_nonoverlap (drv), least of -20 and 85 C | at least 100 ps | 367 | 265 | 367 | 211 | 305 | 305 | 317 | 316 |
| harmonic_flag (lockwin) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lock_window (lockwin) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reference_timeout (refmon) | 30 to 100 ns | 67.9 | 41.6 | 40.7 | 66.3 | 49.3 | 48.9 | 57.4 | 44.2 |
| reference_false_drops (refmon) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_clock_ratio, _100, _250 (div4) | exactly 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| pump_match (cp) | at most 3% | 0.24 | 0.16 | 0.24 | 0.08 | 0.32 | 0.11 | 0.29 | 0.20 |
| pump_current (cp) | 12 to 27.5 uA | 14.5 | 16.3 | 17.7 | 14.1 | 15.1 | 13.4 | 17.0 | 18.2 |
| vc_floor (vcmon) | 0.49 to 0.51 of VDD | 0.499 | 0.499 | 0.499 | 0.499 | 0.499 | 0.499 | 0.499 | 0.499 |
| vc_top (vcmon) | 0.77 to 0.79 of VDD | 0.781 | 0.781 | 0.781 | 0.781 | 0.781 | 0.781 | 0.781 | 0.781 |
| vcmon_kick (vcmon) | at most 0.1 mV | 0.0004 | 0.0016 | 0.0010 | 0.0007 | 0.0007 | 0.0015 | 0.0005 | 0.0010 |

The pump current spans 13.4 uA (sf_hot) to 18.2 uA (fs_hot), against 14.3 to 29.5 uA with the beta-multiplier bias at b48ecb1. The receiver's slow-edge rows at both temperatures (rx bench):

| row (bench) | limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| receiver_residual_slow_edge (rx), -20 C | -30 to 30 ps | 3.4 | 4.9 | 11.6 | 4.8 | 13.3 | 13.3 | -2.3 | 0.6 |
| receiver_residual_slow_edge (rx), 85 C | -30 to 30 ps | 8.5 | 6.8 | 16.6 | 7.2 | 14.0 | 14.0 | 3.2 | 6.4 |
| ckin_edge_shift (rx), -20 C | -15 to 15 ps | -2.9 | 0.0 | 5.1 | -3.1 | 4.4 | 4.4 | -3.4 | -0.5 |
| ckin_edge_shift (rx), 85 C | -15 to 15 ps | -0.8 | 2.8 | 7.8 | -1.9 | 3.8 | 3.8 | -0.3 | 3.2 |

## Other figures

| figure (bench) | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| bias current (bias), uA | 7.31 | 8.11 | 8.92 | 6.93 | 7.51 | 6.60 | 8.62 | 9.18 |
| bias current with en low (bias), nA | 0.002 | 2.49 | 0.055 | 0.003 | 0.002 | 0.026 | 0.012 | 6.76 |
| bias start from the supply ramp (bias), us | 0.68 | 0.49 | 0.62 | 0.61 | 0.70 | 0.62 | 0.65 | 0.54 |
| detector gain (pfd), fC/ps | 0.0154 | 0.0178 | 0.0192 | 0.0158 | 0.0162 | 0.0144 | 0.0182 | 0.0199 |
| upb and dn widths at zero phase (pfd), ps | 289, 274 | 227, 204 | 304, 271 | 177, 164 | 266, 251 | 269, 240 | 247, 226 | 263, 232 |
| least band overlap of the line alone (vcdl, extracted), % | 66.5 | 49.2 | 43.7 | 63.0 | 59.9 | 43.5 | 69.0 | 50.5 |
| line duty error (vcdl, extracted), ps | 106 | 102 | 37 | 54 | 129 | 111 | 56 | 46 |
| LOCKWIN window (lockwin), ps | 135 | 93 | 138 | 77 | 114 | 113 | 115 | 116 |
| RX static trip above VDD/2, slow ramp (rx), mV | 101 | 85 | 103 | 82 | 107 | 92 | 93 | 91 |
| preset level (cp), share of VDD | 0.789 | 0.793 | 0.794 | 0.792 | 0.770 | 0.791 | 0.795 | 0.795 |
| preset level less the VCMON top (cp), mV | 16.0 | 22.7 | 24.5 | 23.3 | -17.7 | 18.6 | 25.0 | 25.1 |
| preset time from the floor (cp), ns | 55.4 | 38.8 | 37.1 | 54.0 | 58.2 | 53.2 | 39.5 | 35.3 |

## LOCKWIN after its mend

The lockwin bench was run again at the eight crossings with the mended cell and with ref and fb driven as in the core (`signoff sim signoff/crossings/dll_crossings.toml lockwin` on the tree of fc47bd2, schematic). The rows harmonic_flag and lock_window above, and the window in the table above, are those of the old cell. The window is fb less ref at LOCKWIN's inputs.

| crossing | harmonic_flag | lock_window (at most 0) | early edge | late edge |
|---|---|---|---|---|
| ss_cold | 0 | 12 | -102.0 ps | +52.0 ps |
| ff_hot_low | 0 | 0 | -66.0 ps | +41.0 ps |
| ss_passives_low | 0 | 0 | -91.0 ps | +48.0 ps |
| ff_passives_high | 0 | 0 | -54.3 ps | +35.5 ps |
| sf_cold | 0 | 12 | -109.0 ps | +66.0 ps |
| sf_hot | 0 | 0 | -86.3 ps | +64.5 ps |
| fs_cold | 0 | 0 | -66.8 ps | +30.1 ps |
| fs_hot | 0 | 0 | -66.8 ps | +34.8 ps |

- **lock_window at ss_cold and sf_cold.** The early edge lies past -100 ps, so fb 100 ps early is not flagged in any of the twelve lock cases. The fb chain is the longer of the two delayed clocks and slows the most at the slow, cold crossings, so the window's centre sits 25 ps early there against the loop's 13 ps. Narrowing the early side until sf_cold flags the case would cut the margin at ff, where the loop bench reads 39.9 ps (row lock_point_in_window, at least 32 ps), to about 34 ps, scaled from the edges of these runs and not simulated. It was not tried, and the case is listed (pending item crossings).

## Model bench

The model bench was run at every crossing at -20 and 85 C on the tree of 00aefaa (`signoff sim signoff/crossings/dll_crossings.toml model --corner CROSSING -j 1`, one run a crossing, with both temperatures in each run as its point names show). It measures the blocks from their schematics and the line from its extracted netlist, as in CI, and every figure below is the C++ model's. Because sf_cold and sf_hot differ only in temperature, they give the same figures at each temperature. Each run took 10 to 13 CPU-minutes with two other runs beside it. The pump current is the up current at mid-window from the model's pump deck.

| crossing | temperature | pump (`icp_up_ua`), uA | loop capacitor, pF | bw_min_mhz | bw_max_mhz | missed_lock_count | supply_lock_ps_per_mv | supply_step_outside_us |
|---|---|---|---|---|---|---|---|---|
| row and limit | | | | bandwidth_low, at least 0.5 | bandwidth_high, at most 5 | search_locks_everywhere, at most 0 | supply_sensitivity_lock, -4 to 4 | supply_step_recovery, at most 2 |
| ss_cold | -20 C | 14.47 | 3.14 | 1.46 | 2.38 | 0 | **-4.19** | 0.15 |
| ss_cold | 85 C | 12.96 | 3.14 | 0.91 | 1.54 | 0 | -2.69 | 0.16 |
| ff_hot_low | -20 C | 18.34 | 2.47 | 2.28 | 3.78 | 0 | -2.70 | 0.06 |
| ff_hot_low | 85 C | 16.32 | 2.47 | 1.24 | 2.43 | 0 | -1.25 | 0.03 |
| ss_passives_low | -20 C | 19.66 | 2.47 | 2.56 | 3.77 | 0 | -3.91 | 0.07 |
| ss_passives_low | 85 C | 17.73 | 2.47 | 1.30 | 2.53 | 0 | **-4.92** | **2.83** |
| ff_passives_high | -20 C | 14.12 | 3.14 | 1.06 | 1.93 | 0 | -1.21 | 0.04 |
| ff_passives_high | 85 C | 12.41 | 3.14 | 0.71 | 1.38 | 0 | 1.31 | 0.00 |
| sf_cold, sf_hot | -20 C | 15.08 | 2.80 | 1.33 | 2.65 | 0 | **-6.04** | 0.25 |
| sf_cold, sf_hot | 85 C | 13.36 | 2.80 | 0.84 | 1.79 | 0 | **-4.69** | **3.00** |
| fs_cold | -20 C | 16.99 | 2.80 | 2.29 | 3.25 | 0 | -2.68 | 0.07 |
| fs_cold | 85 C | 15.34 | 2.80 | 1.50 | 2.17 | 0 | -1.13 | 0.03 |
| fs_hot | -20 C | 20.10 | 2.47 | 2.97 | 4.37 | 0 | -3.95 | 0.09 |
| fs_hot | 85 C | 18.20 | 2.47 | 1.48 | 2.75 | 0 | -3.26 | 0.13 |

- **Bandwidth.** bandwidth_low, bandwidth_high and search_locks_everywhere are met at every crossing and temperature. The worst crossing for the bandwidth is fs_hot at -20 C, whose 4.37 MHz (20.1 uA into 2.47 pF) leaves 0.63 MHz to bandwidth_high. The narrowest loop is at ff_passives_high at 85 C (0.71 MHz with 12.4 uA into 3.14 pF). With xr1 at 131 um the same bench read 5.10 and 5.99 MHz at ff_hot_low and fs_hot at -20 C (tree of d256fe0), and now reads 3.78 and 4.37 MHz there. lock_time is met everywhere (3.1 to 5.5 us).
- **bandwidth_typical.** signoff judged this row at the crossings too, because `--corner` takes the place of its corner list, and it exceeds 3.5 MHz at ff_hot_low, ss_passives_low and fs_hot at -20 C. The row holds at tt alone, so these are not misses, but they make most of the runs exit 1.
- **Supply sensitivity at the lock points.** supply_sensitivity_lock is missed at ss_cold at -20 C (-4.19 ps/mV), at ss_passives_low at 85 C (-4.92 ps/mV) and at sf at both temperatures (-6.04 and -4.69 ps/mV). The worst lock point is the 100 MHz lock every time, in band 2 at ss_cold and in band 3 at the others. That is the longest path, where the line's share of the path is largest, and the line's replica current follows VDD through its bias. ss_cold is the ss sign-off corner at -20 C, where the pending item on the same row reads -4.21 ps/mV at 26d044b.
- **Supply steps.** supply_step_recovery, supply_step_band_kept, supply_step_no_search and supply_step_lock_back are missed at ss_passives_low at 85 C and at sf at 85 C. After the 50 mV steps at 100 MHz the model's edges moved by up to 5.96 and 6.37 ns, the band changed six times, the search restarted four times, and LOCK was still low 3 us after the step. Both 100 MHz locks lie in band 3 just under VCMON's inner top (vc at 1.212 V and 1.2310 V against an inner top of 1.2312 V). The likely cause follows from the tracking rule. A 50 mV drop moves the path by 246 and 235 ps, more than LOCKWIN's window there (138 and 113 ps), so LOCK falls. With the band-3 line gain there (about 9 ns/V, line tables of the same runs) vc must rise by 26 to 28 mV to pull the path back, which takes it past the inner top (19 and 0.2 mV above the lock), and tracking does not take LOCK again with the inner top crossed, so the search runs again. The model's ride was not traced edge by edge to confirm this. Every other point recovers within 0.25 us with no band change, including sf at -20 C, whose 300 ps step needs about 29 mV of vc from a band-3 lock 43 mV under the inner top.

## Random jitter

The rj bench is not part of `make crossings`. It was run at ss_cold and ss_passives_low on the tree of 00aefaa (`signoff sim signoff/crossings/dll_crossings.toml rj --corner CORNER -j 1`), each beside two other bench runs. The netlist of each run holds the line extracted by Magic and every other block from its schematic, as in CI, although signoff labels the rows schematic. The bench leaves out the reference-side buffer, DLYREF and the detector, whose estimates at tt are under Random jitter in [Design failures](failures.md#random-jitter). Both crossings meet random_jitter (at most 10 ps) and stay within the aim of 8 ps. ss_cold gives 7.77 ps, against 7.78 ps with the beta-multiplier bias at b7cb16a, with the lock in band 2 and the pump at 14.5 uA. ss_passives_low gives 5.57 ps, as it did at b7cb16a, with the lock in band 3 and a narrower loop than then (a of 0.082 with the pump at 17.7 uA, against 0.148 with 29.5 uA). ss_cold misses the stretch row random_jitter_stretch (at most 6 ps), which the three sign-off corners miss as well (clean-clone CI run at dcdc5a6), and ss_passives_low meets it.

| figure | ss_cold | ss_passives_low |
|---|---|---|
| band, lock vc | 2, 1.106 V | 3, 1.212 V |
| per-cycle gain a, loop bandwidth | 0.109, 1.83 MHz | 0.082, 1.36 MHz |
| rms, 10 kHz to 50 MHz (`rj.rms_ps`), ps | 7.77 | 5.57 |
| line bias, ps | 6.90 | 4.74 |
| line stages, ps | 3.54 | 2.90 |
| pump, ps | 0.450 | 0.398 |
| phase generator (drv), ps | 0.108 | 0.086 |
| receiver, ps | 0.064 | 0.071 |
| flicker share, % | 38.6 | 29.2 |
| scatter of unkicked edges, ps | 0.39 | 0.19 |
| doubled kick over single, least | 1.72 | 1.76 |
| vc kick over the model's Kdl/C | 0.94 | 1.02 |
| CPU time of the bench's decks, s | 597 | 516 |

The block figures are each block's own rms, so they add in squares. The line's bias is the larger share at both crossings, as at the sign-off corners.

## Misses

These are the misses of the runs at 00aefaa. No row of `make crossings` is missed at any crossing.

- **supply_sensitivity_lock at ss_cold, ss_passives_low, sf_cold and sf_hot (model bench).** The path reads -4.19 ps/mV at ss_cold at -20 C, -4.92 ps/mV at ss_passives_low at 85 C, and -6.04 and -4.69 ps/mV at sf at -20 and 85 C, against -4 to 4 ps/mV, each at the 100 MHz lock point (Model bench, above). Not mended.
- **The supply-step rows at ss_passives_low and at sf, 85 C (model bench).** supply_step_recovery reads 2.83 and 3.0 us against at most 2 us, with six band changes, four restarts and LOCK low at the end, from band-3 locks at 100 MHz just under VCMON's inner top (Model bench, above). sf, 85 C is the 85 C point of sf_cold and the crossing sf_hot itself. Not mended.
- **random_jitter_stretch at ss_cold (rj bench).** 7.77 ps against at most 6 ps, a stretch row that the three sign-off corners miss as well (pending item rj_stretch).
- **High is not set after the preset at sf_cold (pump bench, no row).** The preset buffer settles at 0.770 of VDD, 50 mV under its ladder tap (0.799) and 17.7 mV under the VCMON top, against 9 to 17 mV under its tap at the other crossings. The logic needs no top flag after the preset, so the search is not stopped.
- **bandwidth_high at ff_hot_low and fs_hot, met since bd831b5.** With xr1 at 131 um the model read 5.10 and 5.99 MHz at -20 C with the passives low (pump 23.4 and 25.6 uA into 2.47 pF, tree of d256fe0). With 165 um the pump gives 18.3 and 20.1 uA there and the model 3.78 and 4.37 MHz.
- **pfd_through_zero at ss_cold, met since 521d246.** At de4f7d2 the zero of detector and pump lay at -21.7 ps with vc at 0.64 VDD, and run again at the four VCMON levels it moved from -25.8 ps at the floor to +2.7 ps at the top. It was a net charge of +0.32 fC at zero phase (positive charge puts the zero at a negative phase error). The earlier table gave -0.32 fC and compared the widths of up and dnb, which are not the gates that switch current onto vc. The pump's dump buffer held its node under vc by an offset that grew with vc, and the up and dn windows were unequal where each steering pair hands its current over. With long mirrors in the dump buffer and the windows matched, the zero lies between -4.7 and +4.2 ps at ss_cold at all five levels of vc.
- **pump_current at ss_passives_low, met since add9bac.** The beta-multiplier bias followed the resistors, and with res low the pump gave 29.5 uA against at most 27.5 uA (run at b48ecb1). The bound is the 1.48 times that the corner with the highest bandwidth (ff, 85 C) may take before bandwidth_high is crossed. The bias is now a threshold reference whose current goes as 1/R, and with xr1 at 165 um the pump gives 17.7 uA there.
- **pump_current at fs_hot, met since add9bac.** fs with the passives low gave 28.4 uA against at most 27.5 uA at b48ecb1, for the same cause as at ss_passives_low. It now gives 18.2 uA.
- **pump_match and pump_current not measured at sf_cold, measured since add9bac.** The preset left vc under the VCMON top, so the pump bench's time from the preset to the top (`ttop`) found no crossing and signoff took none of the bench's figures there. The pump bench now times the preset to 10 mV under its settled level and reads 15.1 uA and 0.32% there. The 26 mV that this note once gave was the replica amplifier's error (settled_error), not the buffer's.
- **receiver_residual_slow_edge and ckin_edge_shift at the skew corners, met since ff7d38f.** The inverter RX's first stage tripped only 18 mV above VDD/2 at sf, -20 C and 248 mV above at fs, 85 C, so the slow-edge compensation was lost (+33.2 and -35.3 ps of shift at da43f1c). The ratio receiver holds the shift within -3.4 to +7.8 ps at every crossing ([Design failures, Clock path](failures.md)).
- The miss of an earlier run, at ff_passives_high with the kit flip-flop detector (zero 32.6 ps out and not monotonic), is gone with the detector of our own, whose zeros there lie between -10.0 and +5.7 ps at the five levels of vc, monotonic.
