# Crossing runs

Each block's own bench was run once at the crossings of the specification's ranges that the three sign-off corners leave out, by `make crossings` (the corners are in `signoff/crossings/dll_crossings.toml`). The runs are outside CI. Every figure is from the schematic with estimated wire loads, except the line's own bench (vcdl), which runs the extracted line. The tables below are from the run at commit de4f7d2 (the detector of our own, the pump and bias with mult, the drawn line), 3,491 CPU-s for the 40 runs, and were filled by reading each record of the run's `values.csv` and its printed figures. The detector and pump rows and figures are from the pfd bench alone at the four crossings at commit 521d246, after the pump's dump buffer got long mirrors and the up and dn windows were matched, with vc held at 0.64 VDD and at the four VCMON levels. The pump's own rows were not run again there, and the pump bench at tt, ss and ff gave the same figures before and after that change. The receiver and fixed-path rows are from the rx and drv benches alone at the four crossings (`signoff sim signoff/crossings/dll_crossings.toml rx drv`) after the receiver became three stages, at commit 7ca7e72. The receiver holds no resistor or capacitor of the kit, so its figures at a crossing equal those of the sign-off corner with the same process, supply and temperature.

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
| pfd_through_zero (pfd) | at least 1 | 1 | 1 | 1 | 1 |
| pfd_through_zero_floor, _inner_floor, _inner_top, _top (pfd) | at least 1 | 1 | 1 | 1 | 1 |
| pfd_monotonic (pfd) | at least 1 | 1 | 1 | 1 | 1 |
| pfd_offset (pfd) | -30 to 30 ps | -4.7 | 0.6 | 1.9 | -9.9 |
| pfd_offset_floor (pfd) | -30 to 30 ps | 4.2 | 2.7 | 1.4 | 5.7 |
| pfd_offset_inner_floor (pfd) | -30 to 30 ps | -3.1 | 0.6 | 0.6 | -3.0 |
| pfd_offset_inner_top (pfd) | -30 to 30 ps | -3.5 | 2.5 | 4.2 | -9.0 |
| pfd_offset_top (pfd) | -30 to 30 ps | 0.1 | 5.4 | 6.2 | -7.2 |
| pfd_end_skew (pfd) | -10 to 10 ps | 4.6 | 0.5 | -1.8 | 0.0 |
| pfd_retime (pfd) | at least 1 | 1 | 1 | 1 | 1 |
| receiver_residual (rx) | -30 to 30 ps | 9.5 | 4.3 | 9.0 | 10.2 |
| receiver_residual_slow_edge (rx) | -30 to 30 ps | 23.9 | -7.8 | 6.1 | 8.4 |
| ckin_edge_shift (rx) | -15 to 15 ps | 14.3 | -12.1 | -2.9 | -1.8 |
| fixed_path (drv) | at most 800 ps | 442 | 355 | 469 | 290 |
| harmonic_flag (lockwin) | at most 0 | 0 | 0 | 0 | 0 |
| lock_window (lockwin) | at most 0 | 0 | 0 | 0 | 0 |
| reference_timeout (refmon) | 30 to 100 ns | 67.9 | 41.6 | 40.7 | 66.3 |
| reference_false_drops (refmon) | at most 0 | 0 | 0 | 0 | 0 |
| logic_clock_ratio, _100, _250 (div4) | exactly 4 | 4 | 4 | 4 | 4 |
| pump_match (cp) | at most 3% | 0.24 | 0.90 | 1.90 | 0.08 |
| pump_current (cp) | 12 to 27.5 uA | 14.3 | 27.3 | **29.5** | 14.3 |
| vc_floor (vcmon) | 0.49 to 0.51 of VDD | 0.499 | 0.499 | 0.499 | 0.499 |
| vc_top (vcmon) | 0.77 to 0.79 of VDD | 0.781 | 0.781 | 0.781 | 0.781 |
| vcmon_kick (vcmon) | at most 0.1 mV | 0.0004 | 0.0016 | 0.0010 | 0.0007 |

## Other figures

| figure (bench) | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| bias current (bias), uA | 7.22 | 13.72 | 15.02 | 7.02 |
| bias start from the supply ramp (bias), us | 0.76 | 0.73 | 0.76 | 0.67 |
| detector gain (pfd), fC/ps | 0.0154 | 0.0293 | 0.0315 | 0.0160 |
| upb and dn widths at zero phase (pfd), ps | 289, 274 | 227, 204 | 304, 271 | 177, 164 |
| least band overlap of the line alone (vcdl, extracted), % | 58.8 | 36.9 | 31.1 | 56.7 |
| line duty error (vcdl, extracted), ps | 67 | 144 | 36 | 54 |
| LOCKWIN window (lockwin), ps | 135 | 93 | 138 | 77 |
| preset level (cp), share of VDD | 0.789 | 0.793 | 0.794 | 0.792 |
| preset time from the floor (cp), ns | 55.8 | 27.7 | 27.6 | 53.5 |

## Misses

- **pfd_through_zero at ss_cold, met since 521d246.** At de4f7d2 the zero of detector and pump lay at -21.7 ps with vc at 0.64 VDD, and run again at the four VCMON levels it moved from -25.8 ps at the floor to +2.7 ps at the top. It was a net charge of +0.32 fC at zero phase (positive charge puts the zero at a negative phase error). The earlier table gave -0.32 fC and compared the widths of up and dnb, which are not the gates that switch current onto vc. The pump's dump buffer held its node under vc by an offset that grew with vc, and the up and dn windows were unequal where each steering pair hands its current over. With long mirrors in the dump buffer and the windows matched, the zero lies between -4.7 and +4.2 ps at ss_cold at all five levels of vc.
- **pump_current at ss_passives_low.** The beta-multiplier bias follows the resistors, and with res low the pump gives 29.5 uA against at most 27.5 uA. The bound is the 1.48 times that the corner with the highest bandwidth (ff, 85 C) may take before bandwidth_high is crossed. At ss the model's bandwidth was 1.34 MHz with 18.8 uA, so 29.5 uA would give about 2.1 MHz by the same scaling (estimate, not a model run), but the row is missed as written and stays listed (item crossings).
- The miss of the earlier run, at ff_passives_high with the kit flip-flop detector (zero 32.6 ps out and not monotonic), is gone with the detector of our own: zero at +5.4 ps, monotonic.
