# gotsample

gotsample is the sampling-clock IP of a CCD analog front end on SKY130 at 1.8 V. It is a zero-delay delay-locked loop that locks at 100 to 200 MHz and holds the whole clock path, from the image processor's clock (CKIN) to the sample-and-hold switches, at exactly one reference period. The sampling edge, the instant the CK_DATA switches open, therefore lands on the next reference edge, whatever the delay of the receiver, the phase generator, the driver and the 0.5 pF of switch gates at the end of the route.

The scheme is the delay compensation of *CMOS Analog Front End for CCD Image Sensors* (Kim and Nam, 2009, in Korean, cited in translation), section II.1.C, carried from 0.35 um at 3.3 V to SKY130 at 1.8 V. The level shifter is gone, the delay line is split into four switched bands to cover the range over corners, and feedback is taken at the far end of the driver and returned through a replica receiver.

The integrator's datasheet is the [gotsample datasheet](doc/datasheet.md), and `make datasheet RUN=build/signoff/dll` regenerates its figure and area tables from a finished sign-off run. How each bench measures, the logic flow, the drawn line and the cost of CI are in [Benches and CI](doc/benches.md).

## Block diagram

```
 CKIN ─► RX ─┬─► BUF ─► VCDL (10 stages, band[1:0]) ─ck_dl─► PHGEN ─► DRV ══ route ══► CK_REF  (switches)
             │           ▲ vc     │ tap (stage 4)                        ══ route ══► CK_DATA (switches)
             │           │        ▼                                                     │ far end
             ├─► BUF ─► DLYREF ─┬─► PFD ◄──────┬── BUF ◄── RXR ◄── CK_FB ◄─────────────┘
             │           │      │  (pfd_en retimed by ref)
             │           │      └─► LOCKWIN ◄──┘  (early, late, harm) ──────────────┐
             │           │           │ up/dn                                        │
             │           vc ◄─────── CP ◄── BIAS (Vgs over res_high_po)             │
             │           │   LF      ▲ preset, vpre                                 │
             │           └─────► VCMON (floor, inner floor, inner top, top) ────────┤
             ├─► BUF ─► REFMON (reference present) ─────────────────────────────────┤
             └─► BUF ─► DIV4 (TSPC) ─ clk_logic ─► LOGIC (rtl/) ◄───────────────────┘
                                                     └─► band (Gray), preset, pfd_en, bias_en
```

The falling edge of CKIN at VDD/2 is the reference edge. RX and RXR invert, so both detector inputs see rising edges. The sampling edge is the far-end CK_DATA falling through the switch turn-off level, Vcm + Vth of the NMOS switch from its operating point at the corner. The switch is the bottom-plate switch at the CDS amplifier's summing node, with its channel at Vcm = 0.5 V, so it conducts at every corner and the turn-off level stays 0.46 to 0.53 V below the supply. DLYREF delays the reference side by the early terms of the feedback side (turn-off level, RXR's slower input, the return route).

Every block is a hand-written ngspice subcircuit under `cells/`, with the reason for each size beside the device. `cells/dll_core.spice` wires them with estimated wire loads between blocks. The delay line is also drawn in Magic ([Benches and CI, Drawn delay line](doc/benches.md#drawn-delay-line)), and every bench that includes it simulates its extracted netlist. `dll_path`, the clock path alone, is the part that the line bench measures, so the line and the loop run the same netlist.

| block | file | design |
|---|---|---|
| RX, RXR, BUF, DLYREF | cells/rx.spice | RX attenuates CKIN toward VDD through five equal res_high_po units and compares it with a tap of VDD 2.7% above the image of VDD/2, through two resistor-loaded NMOS pairs. A pair with mirror loads turns the difference into a rail-to-rail swing, and two inverters drive the output. The first crossing rests on resistor ratios, and the tap's offset takes back the slightly longer lag of the linear stages on a slow edge, so the delay does not follow the CKIN edge at any corner or skew crossing. RX draws about 565 uA at tt, including the attenuator's current into CKIN. RXR is the same cell. Each load of ck_rx has its own buffer, and RXR carries the same buffer loads. DLYREF is an inverter pair. |
| VCDL | cells/vcdl.spice | Ten current-starved inverters whose starving devices (L = 1 NMOS, low-Vt L = 0.7 PMOS) copy one replica branch at 2.5 times its current, with core inverters wide enough that the starving devices set the current over the whole window. A bleed beside the replica, a low-Vt NMOS gated by vn over a res_high_po, flattens the gain and cancels most of its drift with temperature, and being driven from vn its current does not follow the supply. Three groups of cap_mim_m3_1 loads switched at their bottom plates by NMOS give four bands, decoded from a Gray code, and a minimum PMOS bypass ties each switched-off plate to its stage node, so it never falls below VSS. Each stage is the drawn stage cell (subcircuit vcdl_stage). tap is stage 4. |
| PFD | cells/pfd.spice | Two resettable flip-flops of our own, one stack and one inverter from the clock edge to q with every timed device at least four times the minimum area, so that the up and down pulses match. Reset is en AND NOT(up AND dn) from a sized gate fed by its own copy of up, and a kit sky130_fd_sc_hd__dfrtp_1 retimes the enable request to ref. up's last stage is slowed so that the up and dn current windows are equal where each steering pair hands over, and dn's last stage is fast so that the ends of upb and dn meet. |
| CP | cells/cp.spice | Current-steering pump at twice the bias current, replica branch held at vc by an amplifier. The dump buffer's mirrors are long, so the dump node stays within 9 mV of vc over the window. The preset is a unity-gain OTA that drives vc to the VCMON tap one segment above the window top, enabled only by preset. |
| LF | cells/lf.spice | Two 26.3 x 26.3 um cap_mim_m3_1 units (2.80 pF at tt in the model bench's AC deck, CI run at 435a9c4), no resistor. |
| BIAS | cells/bias.spice | Threshold reference, the Vgs of a low-Vt NMOS across res_high_po, with a start-up branch and an enable. Its current goes as 1/R. |
| VCMON | cells/vcmon.spice | res_high_po ladder of fifty segments with taps at the floor (0.50 of VDD), the inner floor and inner top, the top (0.78) and the preset level (0.80), preamplifiers, StrongARM latches and set-reset latches on clk_logic. |
| LOCKWIN | cells/lockwin.spice | Kit flip-flops for early, late and harm. early's flip-flop is clocked by fb's delayed edge and samples ref's prompt edge, and late's the other way round, so the setup time narrows both sides alike. The fb chain is the longer, so the window is centred near the skew at which the detector holds fb. harm samples the stage-4 tap on ref. |
| REFMON | cells/refmon.spice | res_high_po charging a MIM capacitor, cleared by each reference edge, Schmitt trigger. |
| DIV4 | cells/div4.spice | Two TSPC toggle stages. |
| PHGEN, DRV | cells/phgen.spice, cells/drv.spice | Cross-coupled non-overlap generator with the guard on rising edges only, tapered drivers. |
| DECAP | cells/decap.spice | 61 pF of thin-oxide NMOS in inversion (256 fingers of 6 x 5 um) in series with 3.4 ohm of poly (sky130_fd_pr__res_generic_po, 64 x 4.5 um), which damps the resonance with the package near 456 MHz from a Q of about 2.4 to 1.2 in simulation, and to about 0.9 on silicon with the array's own channel and the resistor's contacts, which the kit's models leave out. It holds the dip from one clock edge (about 2.2 pC from the drivers and the line in the loop bench at tt on an ideal supply) to about 36 mV and damps the package inductance. One sits between the core's rails, one between the switch drivers' own rails (vddo, vsso) and one between the rails of the logic, DIV4 and VCMON (vddl, vssl); the drivers and the logic each take a pad pair of their own. |

## Logic

The logic (`rtl/`, SystemVerilog) runs on clk_logic, the reference divided by four. Every input from the reference domain and from VCMON passes a two-flop synchroniser, and RST_N and present each have a reset synchroniser (asserted at once, released on clk_logic). present low clears LOCK and holds the sequencer in reset asynchronously, since clk_logic stops with the reference, and the registers keep their values. Every output is a flip-flop output. Verilator, Icarus and Yosys (read_slang) all read it (`make rtl-lint`). Yosys maps it to about 500 generic cells.

The band code is Gray (band 0 = 00, 1 = 01, 2 = 11, 3 = 10), and a step is always to the adjacent band, so one switched group of the line changes at a time. The sequence from reset through the band search to lock, loss of lock and calibration failure is given in the datasheet's [Modes and bring-up](doc/datasheet.md#modes-and-bring-up). The logic's pins and the nets between it and the core are in the datasheet's [Pins](doc/datasheet.md#pins), and its registers are below.

| addr | register | bits | reset |
|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] restart (write 1, reads 0), [2] force, [4:3] forced band (binary) | 8'h01 |
| 1 | STATUS | [0] lock, [1] lost (sticky, write 1 to clear, set as LOCK falls), [2] cal_fail, [3] edge (sticky, write 1 to clear, vc at the floor or top while locked or tracking), [5:4] band (binary), [7:6] state (0 reset or bias wait, 1 search, 2 locked or tracking after a loss of lock, 3 failed) | 8'h00 |
| 2 | LOCKCOUNT | clk_logic cycles with early, late and harm clear before LOCK (0 acts as 1) | 8'd16 |
| 3 | TIMEOUT | band timeout, and the limit on flagged cycles while tracking after a loss of lock, in units of 8 clk_logic cycles (0 disables both) | 8'd40 |

## Results

Every figure below comes from the sign-off run that `make check` made in the clean-clone CI run at commit fef810f (`signoff run signoff/dll.toml`, SIGNOFF OPEN, every row met but supply_sensitivity_lock at ss, -20 C, which stands on the pending list, and the four faults caught), where every bench ran every deck it reads at its own corner. The line, model, loop and rj benches simulate the drawn line's extracted netlist (capacitance only) with the other blocks from their schematics and estimated wire loads between blocks, and model figures say so. The worst figure of every row from the same run is in the datasheet's [Figures](doc/datasheet.md#figures). The block benches, the mismatch bench and the logic flow are in [Benches and CI](doc/benches.md).

Line bench (`dllbench line`, extracted line): path delay from CKIN to the sampling edge, band 0 at the VCMON top and band 3 at its floor, the least overlap of adjacent bands, the switch turn-off level's distance from the supply, the path's delay change per mV of supply rise at about 5 and 10 ns, with the path the deck ran, and the switched-off band plates over 60 cycles at 200 MHz after a band step.

| corner | range_short (<= 5 ns) | range_long (>= 10 ns) | band_overlap (>= 10%) | VDD - toff (>= 0.3 V) | supply_sensitivity, 5 ns (within 4 ps/mV) | supply_sensitivity_long, 10 ns (within 4 ps/mV) | band plates: drift (within 2 mV), lowest level (>= 0 V), path drift (within 1 ps) |
|---|---|---|---|---|---|---|---|
| tt 1.8 V, -20 C | 2.83 ns | 20.7 ns | 65.9% | 0.46 V | -1.22 ps/mV at 4.88 ns | -1.77 ps/mV at 10.02 ns | +0.19 mV, +0.19 V, -0.05 ps |
| tt 1.8 V, 85 C | 3.26 ns | 18.3 ns | 49.7% | 0.53 V | -0.38 ps/mV at 4.82 ns | +0.26 ps/mV at 9.95 ns | +0.16 mV, +0.17 V, +0.07 ps |
| ss 1.71 V, -20 C | 3.79 ns | 33.6 ns | 67.0% | 0.35 V | -2.60 ps/mV at 4.80 ns | -3.56 ps/mV at 10.02 ns | +0.06 mV, +0.17 V, -0.20 ps |
| ss 1.71 V, 85 C | 4.24 ns | 28.4 ns | 51.6% | 0.43 V | -2.03 ps/mV at 4.72 ns | -1.02 ps/mV at 9.88 ns | +0.07 mV, +0.17 V, -0.19 ps |
| ff 1.89 V, -20 C | 2.18 ns | 12.8 ns | 63.5% | 0.58 V | -0.12 ps/mV at 4.98 ns | -0.34 ps/mV at 9.98 ns | +0.23 mV, +0.15 V, +0.26 ps |
| ff 1.89 V, 85 C | 2.59 ns | 12.2 ns | 48.6% | 0.64 V | +0.42 ps/mV at 4.96 ns | +0.77 ps/mV at 9.92 ns | +0.04 mV, +0.14 V, -0.11 ps |

Model bench (`dllbench model`, model with parameters from the block decks at the corner, extracted line): bandwidth over every lock point the search reaches from 100 to 200 MHz in 1 MHz steps, frequencies that did not lock at one period, lock time from reset at 100 MHz with the search, and a 50 mV board supply drop in 1 ns while locked and the step back (rows supply_step_recovery, supply_step_band_kept, supply_step_no_search and supply_step_lock_back). For each rate the table gives the path's supply sensitivity from the bench's own deck, the largest excursion of the sampling edge, the longest time outside LOCKWIN's window and the longest time with LOCK low. No step changed the band or restarted the search. The model compares the sampling-edge error with LOCKWIN's window measured at the corner, and its settled error is the skew at which the detector holds fb, so the edges after a step are read from that settled error. The lock column is the worst supply sensitivity over the lock points of the sweep (100 and 200 MHz and the lowest frequency that locks in each band, row supply_sensitivity_lock), which misses at ss, -20 C at the 100 MHz lock in band 2 and stands on the pending list. The last column is the least distance of the settled error at any lock point of the sweep from the window's edges.

| corner | bandwidth_low (>= 0.5 MHz) | bandwidth_high (<= 5 MHz) | missed locks | lock_time (<= 10 us) | supply_sensitivity_lock (within 4 ps/mV) | supply step at 200 MHz: path sensitivity, edge after the drop, after the step back, time outside the window, LOCK low | at 100 MHz | lock_points_in_window (>= 32 ps) |
|---|---|---|---|---|---|---|---|---|
| tt 1.8 V, -20 C | 1.63 MHz | 2.75 MHz | 0 | 4.63 us | -3.21 ps/mV | -1.20 ps/mV, +48 ps, -68 ps, 20 ns, 0 ns | -3.21 ps/mV, +148 ps, -158 ps, 110 ns, 0 ns | 52.2 ps |
| tt 1.8 V, 85 C | 0.96 MHz | 1.81 MHz | 0 | 4.91 us | -2.38 ps/mV | -0.33 ps/mV, -12 ps, -28 ps, 0 ns, 0 ns | -2.38 ps/mV, +107 ps, -124 ps, 130 ns, 0 ns | 50.3 ps |
| ss 1.71 V, -20 C | 1.45 MHz | 2.37 MHz | 0 | 4.27 us | -4.27 ps/mV | -2.62 ps/mV, +120 ps, -138 ps, 90 ns, 320 ns | -4.27 ps/mV, +202 ps, -205 ps, 120 ns, 0 ns | 63.6 ps |
| ss 1.71 V, 85 C | 0.91 MHz | 1.54 MHz | 0 | 4.63 us | -2.71 ps/mV | -1.94 ps/mV, +85 ps, -107 ps, 90 ns, 320 ns | -2.71 ps/mV, +123 ps, -140 ps, 120 ns, 0 ns | 60.3 ps |
| ff 1.89 V, -20 C | 1.74 MHz | 3.54 MHz | 0 | 3.55 us | -0.72 ps/mV | -0.72 ps/mV, +26 ps, -44 ps, 0 ns, 0 ns | -0.32 ps/mV, -8 ps, -21 ps, 0 ns, 0 ns | 40.5 ps |
| ff 1.89 V, 85 C | 1.06 MHz | 2.18 MHz | 0 | 3.75 us | +0.93 ps/mV | -0.44 ps/mV, +12 ps, -31 ps, 0 ns, 0 ns | +0.93 ps/mV, -49 ps, +38 ps, 20 ns, 0 ns | 41.9 ps |

Loop bench (`dllbench loop`, whole transistor core at 200 MHz, and bench loop_100 at 100 MHz at tt with the extracted line and schematic blocks, on the package and grid model with the switch drivers and the logic (with DIV4 and VCMON) each on a pad pair of their own, started 1% short of one period in the band the model picks, after the band's line table is scaled by the path's delay at 200 MHz, the rate shift below, with the detector released after the twelfth reference edge). The model takes the lag with which the path follows vc (path lag) from a vc step at the loop's rate. Phase error and jitter are over the last 20 cycles before the reference step, and the late step is the reference moved 3% of a period early while locked. The detector column gives fb less ref at the detector inputs over the last 20 cycles and its least distance from LOCKWIN's window measured at the corner. The transistor CPU is that of the loop deck alone, with eight runs side by side.

| corner | band | cycles | fitted a | rate shift | static_phase_error (+-100 ps) | deterministic_jitter (<= 15 ps) | power (<= 6 mW, tt) | late step, vc rise | model_agreement (<= 20%) | core ripple pk-pk | f/4 amplitude (<= 1 mV) | path lag | fb less ref at the detector, lock_point_in_window (>= 32 ps) | transistor CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V, 27 C | 0 | 90 | 0.088 | -29.8 ps | -2.3 ps | 0.35 ps | 4.44 mW | 150 ps, +1.32 mV | 1.9% | 18.1 mV | 0.00006 mV | 8.9 ns | -12.7 ps, 57.2 ps | 1418 s |
| ss 1.71 V, 85 C | 0 | 195 | 0.029 | -44.0 ps | -0.3 ps | 0.13 ps |  | 150 ps, +0.85 mV | 3.8% | 15.6 mV | 0.00001 mV | 9.1 ns | -12.8 ps, 60.5 ps | 2459 s |
| ff 1.89 V, -20 C | 2 | 73 | 0.083 | +72.9 ps | -2.5 ps | 0.72 ps |  | 150 ps, +2.44 mV | 3.5% | 22.9 mV | 0.00011 mV | 6.0 ns | -13.8 ps, 39.9 ps | 1303 s |
| tt 1.8 V, 27 C, 100 MHz (loop_100) | 3 | 72 | 0.094 | +101.8 ps | -4.0 ps | 0.24 ps | 3.52 mW | 300 ps, +1.44 mV | 1.6% | 18.3 mV | 0.00003 mV | 6.3 ns | -14.5 ps, 58.0 ps | 1675 s |

Loop runs outside CI (extracted line, schematic blocks, on the supply network): `make loop-skew-edge` runs the loop at the skew crossings sf, 1.71 V, -20 C and fs, 1.71 V, 85 C with the passives low, each with 100 and 500 ps CKIN edges. On the tree of commit b48ecb1 the static phase error read -1.42 and +1.72 ps at sf and +0.46 and +4.10 ps at fs, shifts of +3.1 and +3.6 ps, with 4.1 to 8.7% model agreement. The inverter receiver before it moved by +43.6 ps at sf and -30.2 ps at fs. `make loop-supply-step` drops the board supply by 50 mV in 1 ns once the loop at ss, 1.71 V, -20 C has settled and steps it back 80 cycles later, with the model driven through the same steps beside it; on the tree of commit 3628ff3 at 200 MHz the sampling edge went to +134.6 ps after the drop (24 cycles outside a 50 ps window, which that run took for LOCKWIN's before the cell was mended) and -136.8 ps after the step back (29 cycles), in the same band and without a search, and the model's peaks came to 94.5 and 93.9% of the transistors' disturbance, with at most 12.4 ps between the two in any cycle; at 100 MHz the edge went to +234.8 and -239.5 ps (15 and 18 cycles outside) and the model's peaks to 86.1 and 87.4% (plot in [Benches and CI, Loop bench](doc/benches.md#loop-bench)). Every loop run outside CI, with its model agreement, is in [Benches and CI, Loop runs outside CI](doc/benches.md#loop-runs-outside-ci).

Random-jitter bench (`dllbench rj`, at 100 MHz, extracted line, schematic blocks). Every figure is an estimate from simulated sensitivities and device noise, never the jitter of a noiseless run. The shares are the rms of each block's own part, and the CPU column is that of the timing, kick and noise sessions, with eight runs side by side.

| corner | band | a | bandwidth | random_jitter (<= 10 ps) | receiver | line stages | line bias | phase generator | pump | flicker | CPU of the sessions |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V, 27 C | 3 | 0.092 | 1.53 MHz | 6.05 ps | 0.05 ps | 2.81 ps | 5.34 ps | 0.07 ps | 0.41 ps | 36% | 809 s |
| ss 1.71 V, 85 C | 2 | 0.072 | 1.18 MHz | 7.46 ps | 0.07 ps | 3.60 ps | 6.52 ps | 0.10 ps | 0.47 ps | 29% | 810 s |
| ff 1.89 V, -20 C | 3 | 0.199 | 3.54 MHz | 8.10 ps | 0.06 ps | 3.23 ps | 7.42 ps | 0.05 ps | 0.43 ps | 35% | 866 s |

random_jitter is met at every corner, with 19% of margin at ff, and the stretch row random_jitter_stretch (6 ps) is missed at every corner. The bench counts one edge after each bias kick, which leaves 25 to 46% of the kick's shift out, so these figures read the line bias low (pending item rj_bias_edges). The ratio receiver's share is 0.05 to 0.07 ps.

## Running it

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on the pending list. It also needs ngspice 45, Verilator, Icarus Verilog, Yosys (with read_slang), Magic, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout and the sky130A kit in `$PDK_ROOT`, which come with this kind of machine, and g++, make and patch from Debian. gnuplot (Debian's `gnuplot-nox`) is needed only for `make plots`, and KLayout's Python module (`$PYTHON_EXE`) only for `make layout-plot`.

On a fresh machine two commands do the set-up and the work:

```
make loop-tt      # builds everything and runs the transistor loop at typical, printing its figures
make check        # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

`make check` is the test command that CI (`.ci/run`) calls. It builds in parallel, runs the unit tests, then runs signoff on `signoff/dll.toml` and `signoff/vcdl.toml` side by side on every core, and prints the pending list. CI then prints its profile (`build/bin/profile`, from `src/profile/profile.cpp`) and its own CPU time, also after a failed check. The last clean-clone CI run, at commit fef810f (a fresh clone in /work, empty HOME, `time bash .ci/run` on 8 cores, no other simulations beside it), exited with SIGNOFF OPEN for dll (every failure on the pending list) and SIGNOFF PASS for vcdl, and printed no make error, in 86.5 minutes of wall time and 392.0 CPU-minutes (23,320 s user and 203 s system), over the 180 CPU-minute budget (pending item ci_budget). That machine was slower than the one of the run at 990fe88 (168.6 CPU-minutes): the line bench, whose decks did not change, took 38.6 against 15.4 CPU-minutes, and the loop bench 110.7 against 46.9. The model bench took 77.7 CPU-minutes, rj 57.7, loop_100 39.6 and the lockwin bench 7.1, and the longest bench run, the loop at ss, 49.4 CPU-minutes. loop_100 started only once the tt loop ended, at 32.8 minutes, and the capacitor fault's model rerun after it set the wall time. The earlier runs, the per-bench profile and the machine's speed are in [Benches and CI, CI](doc/benches.md#ci).

A block bench can be run by hand at one corner, and the deck that signoff wrote run again in ngspice at its prompt, where `plot` opens the waveforms on a desktop and `write` saves them to a raw file elsewhere ([Benches and CI, Running a block bench by hand](doc/benches.md#running-a-block-bench-by-hand)):

```
signoff sim signoff/dll.toml rx --corner tt --out /tmp/rx_tt -j 1
cd /tmp/rx_tt/spec/rx/tt && SPICE_USERINIT_DIR=/tmp/rx_tt/spice ngspice run.sp
```

Other targets: `make params` regenerates the logic bench's parameter sets in `tests/cases/` from the model bench at tt, `make crossings` runs each block's own bench at the crossings of the specification's ranges (outside CI, results in [Crossing runs](doc/crossings.md)), `make band-step` follows the edges after a band step (outside CI, results in [Band step runs](doc/band_step.md)), `make rj` runs the random-jitter bench alone at tt, ss and ff, `make loop-slow-edge` runs the tt loop with 500 ps CKIN edges (signoff's `--at ckin_edge_1090_ps=500`, which CI never sets), `make loop-skew-edge` the same at sf, 1.71 V, -20 C, `make loop-supply-step` the loop at ss, 1.71 V, -20 C with a 50 mV supply drop (`--at supply_step_mv=-50`), `make loop-rates` the loop at tt and ss at 100 and 150 MHz (`--at ckin_mhz`), `make flow` runs the logic's flow alone, `make datasheet RUN=build/signoff/dll` regenerates the datasheet's tables from a finished sign-off run, and `make plots` redraws the plots from the runs that the loop and model benches leave in `build/runs/`.

| folder | contents |
|---|---|
| cells/ | block subcircuits and the core netlist |
| benches/ | block benches (plain ngspice decks) and shared bench pieces in `benches/lib/` |
| rtl/ | the control logic (SystemVerilog) and its make rules |
| flow/ | the logic's OpenROAD flow: design configuration, SDC, report hook and run script |
| layout/ | the drawn delay line (Magic Tcl) and its picture |
| model/ | the event-driven loop model around the Verilated logic, its unit tests and the logic bench |
| src/dllbench/ | `dllbench`, the C++ bench program behind the line, model, loop, rj and band step benches |
| src/datasheet/ | the datasheet's generators, `datasheet` and `cellarea` (device areas in `area.cpp`) |
| src/flowreport/ | `flowreport`, the reader of the flow's reports and metrics |
| src/profile/ | `profile`, which samples a CI run's bench processes and prints the CPU and wall time of each bench run |
| src/common/ | the file, number, table and waveform readers that the three programs share |
| tests/ | unit tests of the measurement code, the reset test, the logic's sequence testbench, the planted faults (`tests/faults/`) and their inputs in `tests/cases/` |
| signoff/ | `dll.toml` (cells, benches, project rows, faults), `vcdl.toml`, the locked limits, `pending`, and the configurations run outside CI in `signoff/crossings/` and `signoff/band_step/` |
| doc/ | datasheet, benches and CI, design review table, design failures, and the crossing and band step runs |
| plots/ | plot generators and the plots they made |
