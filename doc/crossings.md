# Crossing runs

Each block's own bench was run once at the crossings of the specification's ranges that the three sign-off corners leave out, by `make crossings` (the corners are in `signoff/crossings/dll_crossings.toml`). The runs are outside CI. Every figure is from the schematic with estimated wire loads, except the line's own bench (vcdl), which runs the extracted line. The tables below are from the run at commit b48ecb1, with the ratio receiver and the kit's skew corners sf and fs at 1.71 V, and were filled by reading each record of the run's `values.csv` and, for the pump, whose rows the run left without values (below), the figures that the pump bench printed. The rx and drv benches run at -20 and 85 C whatever the crossing's temperature.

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
| pfd_offset (pfd) | -30 to 30 ps | -4.7 | 0.6 | 1.9 | -9.9 | -3.9 | -3.3 | -5.8 | 1.4 |
| pfd_offset_floor (pfd) | -30 to 30 ps | 4.2 | 2.7 | 1.4 | 5.7 | 9.8 | 0.4 | -0.8 | 1.4 |
| pfd_offset_inner_floor (pfd) | -30 to 30 ps | -3.1 | 0.6 | 0.6 | -3.0 | 1.8 | -2.6 | -5.1 | 0.5 |
| pfd_offset_inner_top (pfd) | -30 to 30 ps | -3.5 | 2.5 | 4.2 | -9.0 | -2.6 | -0.8 | -5.5 | 3.4 |
| pfd_offset_top (pfd) | -30 to 30 ps | 0.1 | 5.4 | 6.2 | -7.2 | 10.5 | 3.3 | -4.2 | 6.2 |
| pfd_end_skew (pfd) | -10 to 10 ps | 4.6 | 0.5 | -1.8 | 0.0 | 1.9 | -3.3 | 3.3 | -0.1 |
| pfd_retime (pfd) | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| receiver_residual (rx) | -30 to 30 ps | 6.3 | 4.0 | 8.8 | 7.9 | 8.9 | 10.2 | 1.1 | 3.3 |
| fixed_path (drv) | at most 800 ps | 584 | 472 | 580 | 424 | 510 | 536 | 509 | 532 |
| switch_nonoverlap (drv), least of -20 and 85 C | at least 100 ps | 367 | 265 | 367 | 211 | 305 | 305 | 317 | 316 |
| harmonic_flag (lockwin) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lock_window (lockwin) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reference_timeout (refmon) | 30 to 100 ns | 67.9 | 41.6 | 40.7 | 66.3 | 49.3 | 48.9 | 57.4 | 44.2 |
| reference_false_drops (refmon) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_clock_ratio, _100, _250 (div4) | exactly 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| pump_match (cp) | at most 3% | 0.24 | 0.90 | 1.90 | 0.08 | **not measured** | 0.61 | 0.28 | 0.99 |
| pump_current (cp) | 12 to 27.5 uA | 14.3 | 27.3 | **29.5** | 14.3 | **not measured** | 22.2 | 16.7 | **28.4** |
| vc_floor (vcmon) | 0.49 to 0.51 of VDD | 0.499 | 0.499 | 0.499 | 0.499 | 0.499 | 0.499 | 0.499 | 0.499 |
| vc_top (vcmon) | 0.77 to 0.79 of VDD | 0.781 | 0.781 | 0.781 | 0.781 | 0.781 | 0.781 | 0.781 | 0.781 |
| vcmon_kick (vcmon) | at most 0.1 mV | 0.0004 | 0.0016 | 0.0010 | 0.0007 | 0.0007 | 0.0015 | 0.0005 | 0.0010 |

The receiver's slow-edge rows at both temperatures (rx bench):

| row (bench) | limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| receiver_residual_slow_edge (rx), -20 C | -30 to 30 ps | 3.4 | 4.9 | 11.6 | 4.8 | 13.3 | 13.3 | -2.3 | 0.6 |
| receiver_residual_slow_edge (rx), 85 C | -30 to 30 ps | 8.5 | 6.8 | 16.6 | 7.2 | 14.0 | 14.0 | 3.2 | 6.4 |
| ckin_edge_shift (rx), -20 C | -15 to 15 ps | -2.9 | 0.0 | 5.1 | -3.1 | 4.4 | 4.4 | -3.4 | -0.5 |
| ckin_edge_shift (rx), 85 C | -15 to 15 ps | -0.8 | 2.8 | 7.8 | -1.9 | 3.8 | 3.8 | -0.3 | 3.2 |

## Other figures

| figure (bench) | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| bias current (bias), uA | 7.22 | 13.72 | 15.02 | 7.02 | 8.37 | 11.05 | 8.45 | 14.44 |
| bias start from the supply ramp (bias), us | 0.76 | 0.73 | 0.76 | 0.67 | 0.79 | 0.74 | 0.74 | 0.72 |
| detector gain (pfd), fC/ps | 0.0154 | 0.0293 | 0.0315 | 0.0160 | 0.0180 | 0.0238 | 0.0179 | 0.0306 |
| upb and dn widths at zero phase (pfd), ps | 289, 274 | 227, 204 | 304, 271 | 177, 164 | 266, 251 | 269, 240 | 247, 226 | 263, 232 |
| least band overlap of the line alone (vcdl, extracted), % | 66.5 | 49.2 | 43.7 | 63.0 | 59.9 | 43.5 | 69.0 | 50.5 |
| line duty error (vcdl, extracted), ps | 106 | 102 | 37 | 54 | 129 | 111 | 56 | 46 |
| LOCKWIN window (lockwin), ps | 135 | 93 | 138 | 77 | 114 | 113 | 115 | 116 |
| RX static trip above VDD/2, slow ramp (rx), mV | 101 | 85 | 103 | 82 | 107 | 92 | 93 | 91 |
| preset level (cp), share of VDD | 0.789 | 0.793 | 0.794 | 0.792 | 0.769 | 0.789 | 0.795 | 0.795 |
| preset time from the floor (cp), ns | 55.8 | 27.7 | 27.6 | 53.5 | 56.4 | 39.8 | 40.1 | 26.3 |

## Random jitter

The rj bench is not part of `make crossings`. It was run once at ss_cold and ss_passives_low, side by side, at commit b7cb16a (`signoff sim signoff/crossings/dll_crossings.toml rj --corner CORNER -j 1`). The netlist of each run holds the line extracted by Magic and every other block from its schematic, as in CI, although signoff labels the rows schematic. The bench at that commit leaves out the reference-side buffer, DLYREF and the detector, whose estimates at tt are under Random jitter in [Design failures](failures.md#random-jitter). Both crossings meet random_jitter (at most 10 ps). ss_cold gives 7.78 ps, a little above the 7.59 ps of the ss sign-off corner (1.71 V, 85 C) and below the 8.17 ps of ff, the worst, in the clean-clone CI run at dcdc5a6 ([README, Results](../README.md#results)). ss_passives_low gives 5.57 ps, with the lock in band 3 and a wider loop (a of 0.148 with the pump at 29.5 uA, the resistors low). ss_cold misses the stretch row random_jitter_stretch (at most 6 ps), which the three sign-off corners miss as well.

| figure | ss_cold | ss_passives_low |
|---|---|---|
| band, lock vc | 2, 1.106 V | 3, 1.212 V |
| per-cycle gain a, loop bandwidth | 0.107, 1.81 MHz | 0.148, 2.55 MHz |
| rms, 10 kHz to 50 MHz (`rj.rms_ps`), ps | 7.78 | 5.57 |
| line bias, ps | 6.95 | 4.70 |
| line stages, ps | 3.46 | 2.97 |
| pump, ps | 0.458 | 0.320 |
| phase generator (drv), ps | 0.095 | 0.085 |
| receiver, ps | 0.069 | 0.072 |
| flicker share, % | 39.0 | 26.1 |
| scatter of unkicked edges, ps | 0.39 | 0.21 |
| doubled kick over single, least | 1.70 | 1.70 |
| vc kick over the model's Kdl/C | 0.96 | 0.99 |
| CPU time of the bench's decks, s | 821 | 775 |

The block figures are each block's own rms, so they add in squares. The line's bias is the larger share at both crossings, as at the sign-off corners. The runs are in `build/rj_runs/ss_cold` and `build/rj_runs/ss_passives_low`.

## Misses

- **pfd_through_zero at ss_cold, met since 521d246.** At de4f7d2 the zero of detector and pump lay at -21.7 ps with vc at 0.64 VDD, and run again at the four VCMON levels it moved from -25.8 ps at the floor to +2.7 ps at the top. It was a net charge of +0.32 fC at zero phase (positive charge puts the zero at a negative phase error). The earlier table gave -0.32 fC and compared the widths of up and dnb, which are not the gates that switch current onto vc. The pump's dump buffer held its node under vc by an offset that grew with vc, and the up and dn windows were unequal where each steering pair hands its current over. With long mirrors in the dump buffer and the windows matched, the zero lies between -4.7 and +4.2 ps at ss_cold at all five levels of vc.
- **pump_current at ss_passives_low, met since add9bac.** The beta-multiplier bias followed the resistors, and with res low the pump gave 29.5 uA against at most 27.5 uA. The bound is the 1.48 times that the corner with the highest bandwidth (ff, 85 C) may take before bandwidth_high is crossed. At ss the model's bandwidth was 1.34 MHz with 18.8 uA, so 29.5 uA would give about 2.1 MHz by the same scaling (estimate, not a model run), but the row was missed as written. The bias is now a threshold reference whose current goes as 1/R, and the pump gives 22.8 uA there (pump bench, schematic).
- **pump_current at fs_hot, met since add9bac.** fs with the passives low gave 28.4 uA against at most 27.5 uA, for the same cause as at ss_passives_low. With the threshold reference it gives 23.3 uA.
- **pump_match and pump_current not measured at sf_cold, measured since add9bac.** The preset left vc at 0.769 of VDD, 51 mV under its ladder tap (0.799) and 20 mV under the VCMON top (0.7805 of VDD), so the pump bench's time from the preset to the top (`ttop`) found no crossing and signoff took none of the bench's figures there. The logic needs no top flag after the preset (the search starts the band wherever the preset leaves vc), so the search is not stopped. The pump bench now times the preset to 10 mV under its settled level and reads 19.26 uA and 0.53% there. The preset buffer still settles 51 mV under its tap at sf, -20 C against 9 to 18 mV at the other crossings (preset_tap_frac less preset_frac, pump bench at add9bac), so high is not set after the preset there (item crossings). The 26 mV that this note gave before was the replica amplifier's error (settled_error), not the buffer's.
- **receiver_residual_slow_edge and ckin_edge_shift at the skew corners, met since ff7d38f.** The inverter RX's first stage tripped only 18 mV above VDD/2 at sf, -20 C and 248 mV above at fs, 85 C, so the slow-edge compensation was lost (+33.2 and -35.3 ps of shift at da43f1c). The ratio receiver holds the shift within -3.4 to +7.8 ps at every crossing ([Design failures, Clock path](failures.md)).
- The miss of the earlier run, at ff_passives_high with the kit flip-flop detector (zero 32.6 ps out and not monotonic), is gone with the detector of our own: zero at +5.4 ps, monotonic.
