# Crossing runs

Each block's own bench was run once at the crossings of the specification's ranges that the three sign-off corners leave out, by `make crossings` (the corners are in `signoff/crossings/dll_crossings.toml`). The runs are outside CI. Every figure is from the schematic with estimated wire loads. The table was filled by reading each record of the runs' `values.csv`.

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -20 C | high |
| ff_hot_low | ff | 1.71 V | 85 C | low |
| ss_passives_low | ss | 1.71 V | 85 C | low |
| ff_passives_high | ff | 1.89 V | -20 C | high |

## Rows

| row (bench) | limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias_startup (bias) | at least 1 | 1 | 1 | 1 | 1 |
| pfd_through_zero (pfd) | at least 1 | 1 | 1 | 1 | **0** |
| pfd_monotonic (pfd) | at least 1 | 1 | 1 | 1 | **0** |
| pfd_offset (pfd) | -30 to 30 ps | -5.1 | 10.0 | -6.8 | **32.6** |
| pfd_retime (pfd) | at least 1 | 1 | 1 | 1 | 1 |
| receiver_residual (rx) | -30 to 30 ps | -0.5 | -0.7 | -1.2 | 11.9 |
| fixed_path (drv) | at most 800 ps | 369 | 297 | 383 | 248 |
| harmonic_flag (lockwin) | at most 0 | 0 | 0 | 0 | 0 |
| lock_window (lockwin) | at most 0 | 0 | 0 | 0 | 0 |
| reference_timeout (refmon) | 30 to 100 ns | 67.9 | 41.6 | 40.7 | 66.3 |
| reference_false_drops (refmon) | at most 0 | 0 | 0 | 0 | 0 |
| logic_clock_ratio, _100, _250 (div4) | exactly 4 | 4 | 4 | 4 | 4 |
| pump_match (cp) | at most 3% | 0.24 | 0.90 | 1.90 | 0.08 |
| vc_floor (vcmon) | 0.49 to 0.51 of VDD | 0.500 | 0.499 | 0.500 | 0.500 |
| vc_top (vcmon) | 0.77 to 0.79 of VDD | 0.780 | 0.780 | 0.780 | 0.780 |
| vcmon_kick (vcmon) | at most 0.1 mV | 0.0003 | 0.0012 | 0.0007 | 0.0006 |

## Other figures

| figure (bench) | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| bias current (bias), uA | 7.22 | 13.72 | 15.02 | 7.02 |
| bias start from the supply ramp (bias), us | 0.76 | 0.73 | 0.76 | 0.67 |
| least band overlap of the line alone (vcdl), % | 46.2 | 19.3 | 11.2 | 44.3 |
| line duty error (vcdl), ps | 57 | 116 | 49 | 70 |
| LOCKWIN window (lockwin), ps | 135 | 93 | 138 | 77 |
| preset level (cp), share of VDD | 0.789 | 0.793 | 0.794 | 0.792 |
| preset time from the floor (cp), ns | 55.8 | 27.7 | 27.6 | 53.5 |
| up current at the floor (cp), uA | 14.3 | 27.2 | 29.5 | 14.2 |

## Misses

- **PFD and pump at ff_passives_high.** The detector and pump transfer is not monotonic through zero and its zero lies 32.6 ps from the origin, against the 30 ps of row pfd_offset. The gain within 2 ps of zero falls to 0.009 fC/ps against 0.016 fC/ps overall, and upb falls 52 ps ahead of up rising. With res high the bias, and so the pump current, is at its lowest (7 uA against 10.7 uA at ff), while the ff switches and flip-flops are at their fastest, so the make-before-break skew that balances the complement paths at the three sign-off corners no longer holds. It is not mended yet and stays listed in `signoff/pending` (item crossings).
- The line alone overlaps by 11.2% at ss_passives_low, above the 10% of the line rows but thin. The line bench's overlap of the whole path is not run at the crossings.
