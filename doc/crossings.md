# Crossing runs

Each block's own bench was run once at the crossings of the specification's ranges that the three sign-off corners leave out, by `make crossings` (the corners are in `signoff/crossings/dll_crossings.toml`). The runs are outside CI. Every figure is from the schematic with estimated wire loads, except the line's own bench (vcdl), which runs the extracted line. The tables below are from the run at commit de4f7d2 (the detector of our own, the pump and bias with mult, the drawn line), 3,491 CPU-s for the 40 runs, and were filled by reading each record of the run's `values.csv` and its printed figures.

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
| pfd_through_zero (pfd) | at least 1 | **0** | 1 | 1 | 1 |
| pfd_monotonic (pfd) | at least 1 | 1 | 1 | 1 | 1 |
| pfd_offset (pfd) | -30 to 30 ps | -21.7 | -0.1 | -6.8 | 5.4 |
| pfd_retime (pfd) | at least 1 | 1 | 1 | 1 | 1 |
| receiver_residual (rx) | -30 to 30 ps | -0.9 | -1.1 | -1.7 | 11.7 |
| fixed_path (drv) | at most 800 ps | 369 | 297 | 383 | 248 |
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
| detector gain (pfd), fC/ps | 0.0146 | 0.0291 | 0.0309 | 0.0157 |
| up and dn widths at zero phase (pfd), ps | 200, 280 | 140, 208 | 194, 279 | 111, 166 |
| least band overlap of the line alone (vcdl, extracted), % | 58.8 | 36.9 | 31.1 | 56.7 |
| line duty error (vcdl, extracted), ps | 67 | 144 | 36 | 54 |
| LOCKWIN window (lockwin), ps | 135 | 93 | 138 | 77 |
| preset level (cp), share of VDD | 0.789 | 0.793 | 0.794 | 0.792 |
| preset time from the floor (cp), ns | 55.8 | 27.7 | 27.6 | 53.5 |

## Misses

- **pfd_through_zero at ss_cold.** The detector and pump transfer is monotonic, but its zero lies at -21.7 ps, and the sign check asks for the right sign from 20 ps out. The zero stays inside the 30 ps of row pfd_offset, so the two project rows disagree between 20 and 30 ps. The zero is a net charge of about -0.32 fC at zero phase (offset times gain), which the low pump current at ss_cold (14.3 uA, gain 0.0146 fC/ps) turns into the largest phase. At ss_passives_low, with twice the current, the charge is about -0.21 fC and the zero -6.8 ps. The static phase error it adds stays far inside the 100 ps of the specification, but the row is missed and stays listed in `signoff/pending` (item crossings).
- **pump_current at ss_passives_low.** The beta-multiplier bias follows the resistors, and with res low the pump gives 29.5 uA against at most 27.5 uA. The bound is the 1.48 times that the corner with the highest bandwidth (ff, 85 C) may take before bandwidth_high is crossed. At ss the model's bandwidth was 1.34 MHz with 18.8 uA, so 29.5 uA would give about 2.1 MHz by the same scaling (estimate, not a model run), but the row is missed as written and stays listed (item crossings).
- The miss of the earlier run, at ff_passives_high with the kit flip-flop detector (zero 32.6 ps out and not monotonic), is gone with the detector of our own: zero at +5.4 ps, monotonic.
