# gotsample

gotsample is the sampling-clock IP of a CCD analog front end on SKY130 at 1.8 V. It is a zero-delay delay-locked loop that locks at 100 to 200 MHz and holds the whole clock path, from the image processor's clock (CKIN) to the sample-and-hold switches, at exactly one reference period. The sampling edge, the instant the CK_DATA switches open, therefore lands on the next reference edge, whatever the delay of the receiver, the phase generator, the driver and the 0.5 pF of switch gates at the end of the route.

The scheme is the delay compensation of *CMOS Analog Front End for CCD Image Sensors* (Kim and Nam, 2009; in Korean, cited in translation), section II.1.C, carried from 0.35 um at 3.3 V to SKY130 at 1.8 V. The level shifter is gone, the delay line is split into four switched bands to cover the range over corners, and feedback is taken at the far end of the driver and returned through a replica receiver.

## Block diagram

```
 CKIN ─► RX ─┬─► BUF ─► VCDL (10 stages, band[1:0]) ─ck_dl─► PHGEN ─► DRV ══ route ══► CK_REF  (switches)
             │           ▲ vc     │ tap (stage 4)                        ══ route ══► CK_DATA (switches)
             │           │        ▼                                                     │ far end
             ├─► BUF ─► DLYREF ─┬─► PFD ◄──────┬── BUF ◄── RXR ◄── CK_FB ◄─────────────┘
             │           │      │  (pfd_en retimed by ref)
             │           │      └─► LOCKWIN ◄──┘  (early, late, harm) ──────────────┐
             │           │           │ up/dn                                        │
             │           vc ◄─────── CP ◄── BIAS (beta multiplier, res_high_po)     │
             │           │   LF      ▲ preset                                       │
             │           └─────► VCMON (floor, top) ────────────────────────────────┤
             ├─► BUF ─► REFMON (reference present) ─────────────────────────────────┤
             └─► BUF ─► DIV4 (TSPC) ─ clk_logic ─► logic (not built yet) ◄──────────┘
                                                     └─► band, preset, pfd_en, bias_en
```

The falling edge of CKIN at VDD/2 is the reference edge. RX and RXR invert, so both detector inputs see rising edges. The sampling edge is the far-end CK_DATA falling through the switch turn-off level, Vcm + Vth of the NMOS switch with its channel at Vcm = 0.9 V, taken from the switch's operating point at each corner. With this switch that level lies within 50 mV of the supply at tt and ss, where the switch never leaves weak inversion and opens as soon as its gate leaves the rail, so the level is then taken 50 mV below the supply. DLYREF delays the reference side by the early terms of the feedback side (turn-off level, RXR's slower input, the return route).

Every block is a hand-written ngspice subcircuit under `cells/`, with the reason for each size beside the device. `cells/dll_core.spice` wires them with estimated wire loads. `dll_path`, the clock path alone, is the part that the line bench measures, so the line and the loop run the same netlist.

| block | file | first cut |
|---|---|---|
| RX, RXR, BUF, DLYREF | cells/rx.spice | Sized inverters. Each load of ck_rx has its own buffer, and RXR carries the same buffer loads. DLYREF is an inverter pair with a MIM trim load. |
| VCDL | cells/vcdl.spice | Ten current-starved inverters, NMOS starving devices on vc and PMOS on a replica mirror, L = 0.3 um. Three groups of cap_mim_m3_1 loads switched by NMOS give four bands. tap is stage 4. |
| PFD | cells/pfd.spice | Two sky130_fd_sc_hd__dfrtp_1 with RESET_B = en AND NOT(up AND dn), and a third that retimes the enable request to ref. |
| CP | cells/cp.spice | Current-steering pump at twice the bias current, replica branch held at vc by an amplifier, PMOS preset switch. |
| LF | cells/lf.spice | Three 30 x 30 um cap_mim_m3_1 units, no resistor. |
| BIAS | cells/bias.spice | Beta multiplier on res_high_po with a start-up branch and an enable. |
| VCMON | cells/vcmon.spice | res_high_po ladder at 0.50 and 0.78 of VDD, preamplifiers, StrongARM latches and set-reset latches on clk_logic. |
| LOCKWIN | cells/lockwin.spice | Three kit flip-flops: early, late (about 50 ps window at tt) and harm (stage-4 tap sampled high). |
| REFMON | cells/refmon.spice | res_high_po charging a MIM capacitor, cleared by each reference edge, Schmitt trigger. |
| DIV4 | cells/div4.spice | Two TSPC toggle stages. |
| PHGEN, DRV | cells/phgen.spice, cells/drv.spice | Cross-coupled non-overlap generator with the guard on rising edges only, tapered drivers. |

## Logic

The logic is not built yet. In the loop bench its outputs (band, preset, pfd_en, bias_en) come from bench sources through kit buffers. It will run on clk_logic, the reference divided by four, with a two-flop synchroniser on every input from the reference domain:

| part | behaviour |
|---|---|
| sequencer | Reset holds pfd_en low, preset high and band at 0. After reset it waits for the bias, then starts the search. |
| band search | From band 0 upwards. For each band: preset vc, then raise the pfd_en request, which the PFD retimes to ref. A band ends when low is set (step up) or lock is found. vc held at the top in band 0 and low in band 3 raise cal_fail. A timeout of at least 2.5 us backs up the comparators. |
| lock detector | Lock after N clk_logic cycles with early, late and harm clear. Loss of lock after M cycles with any set. |
| tracking | After lock, low moves one band up and high one band down, each with a preset of vc. After each preset, high and low are ignored until both have been seen clear, with the band timeout as backup, because the preset itself sets high. harm restarts the search from band 0. |
| register block | Synchronous port on clk_logic: control, status, lock count and timeout. |

present low (REFMON) clears LOCK and holds the sequencer in reset asynchronously, since clk_logic stops with the reference.

## Results

Every figure below is from the schematic with estimated wire loads, made by the run named beside it. Random jitter, bandwidth, lock time, mismatch and model agreement are not measured yet and stand on the pending list (`signoff/pending`), which CI prints.

Line bench (`dllbench line`, every corner at both temperatures): path delay from CKIN to the sampling edge, band 0 at the VCMON top and band 3 at its floor, and the least overlap of adjacent bands.

| corner | range_short (<= 5 ns) | range_long (>= 10 ns) | band_overlap (>= 10%) |
|---|---|---|---|
| tt 1.8 V, -20 C | 1.29 ns | 28.6 ns | 42.0% |
| tt 1.8 V, 85 C | 1.36 ns | 22.7 ns | 19.4% |
| ss 1.71 V, -20 C | 1.75 ns | 73.8 ns | 61.1% |
| ss 1.71 V, 85 C | 1.79 ns | 46.6 ns | 34.5% |
| ff 1.89 V, -20 C | 0.99 ns | 13.6 ns | 28.0% |
| ff 1.89 V, 85 C | 1.07 ns | 12.4 ns | 11.8% |

Loop bench (`dllbench loop`, 160 cycles at 200 MHz on the whole transistor core, started with the path 10% short of one period). Figures are over the last 20 cycles.

| corner | band | static_phase_error (+-100 ps) | deterministic_jitter (<= 15 ps) | power (<= 6 mW, tt) | locked |
|---|---|---|---|---|---|
| tt 1.8 V, 27 C | 1 | -5.4 ps | 0.59 ps | 1.85 mW | 1 |
| ss 1.71 V, 85 C | 1 | -14.6 ps | 3.3 ps | 1.67 mW | 0 |
| ff 1.89 V, -20 C | 2 | +12.5 ps | 0.67 ps | 2.22 mW | 1 |

lock_typical is met. At ss the loop is still settling at the end of the run: the sampling edge moves 3.3 ps over the last 20 cycles, just over the 3 ps rule, because the line is flattest there and the per-cycle gain is about 0.03. lock_every_corner therefore stays open.

These figures are from the sign-off run that `make check` makes, `signoff run signoff/dll.toml` (schematic, estimated wire loads). The project's own rows in `signoff/dll.toml` hold the block benches at every corner: detector and pump transfer through zero and offset (19 ps worst, at ff), pump mismatch (0.30% worst), receiver residual after DLYREF (9 ps worst), fixed path (344 ps at ss), harmonic and window flags of LOCKWIN, VCMON thresholds (0.500 and 0.780 of VDD) and kick on vc (0.07 mV), REFMON timeout (40 to 68 ns) and the divide ratio.

The line's tuning curves and the lock transient at tt are in `plots/` (`plots/tuning.gp` and `plots/lock.gp` make them from the line table and loop trajectory that `make loop-tt` leaves in `build/runs/tt/`).

![Tuning curves at tt](plots/tuning_tt.png)
![Lock transient at tt](plots/lock_tt.png)

## Running it

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list. It also needs ngspice 45 and the sky130A kit in `$PDK_ROOT`, which come with this kind of machine, and g++ and make from Debian. gnuplot (Debian's `gnuplot-nox`) is needed only for `make plots`.

On a fresh machine two commands do the set-up and the work:

```
make loop-tt      # builds everything and runs the transistor loop at typical, printing its figures
make check        # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

`make check` is the test command that CI (`.ci/run`) calls. A whole CI run took about 50 minutes on an 8-core machine, against an aim of 30. The three transistor loop runs set it: each takes 30 to 50 minutes at the tolerances the loop needs (see `doc/failures.md`), and everything else finishes within about 15 minutes.

| folder | contents |
|---|---|
| cells/ | block subcircuits and the core netlist |
| benches/ | block benches (plain ngspice decks) and shared bench pieces in `benches/lib/` |
| src/ | `dllbench`, the C++ program behind the line and loop benches |
| tests/ | unit tests of the measurement code, with their inputs in `tests/cases/` |
| signoff/ | `dll.toml` (cells, benches, project rows), the locked `dll.limits.toml` and `pending` |
| doc/ | design review table and design failures |
| plots/ | plot generators and the plots they made |

`dllbench line` measures the switch turn-off level and the VCMON window at the corner, then the path delay from CKIN to the sampling edge for each band at nine points from the VCMON floor to its top. `dllbench loop` does the same, picks the lowest band whose range holds 5 ns, starts the whole transistor core at 200 MHz with vc set for a path of 0.9 T (fb 10% early), raises the enable request after the fifth reference edge, runs 160 cycles with trap at 200 steps a cycle, and reports the last 20 cycles. Settled means the sampling-edge error moves by no more than 3 ps over those cycles, and locked means settled within 5% of the period. The loop is written behind an interface that the C++ model will implement next, from the same start point.
