# Benches and CI

The IP is signed off by two configurations. `signoff/dll.toml` holds the cells, the benches, the project's own rows and the planted faults, and `signoff/vcdl.toml` signs off the drawn delay line as a block of its own. Two kinds of bench run under them. The block benches are plain ngspice decks under `benches/`, which signoff runs at each corner on the schematics of the cells that they name, except the vcdl bench of `signoff/vcdl.toml`, which runs the extracted line. The line, model, loop, rj and band step benches are modes of `dllbench` (`src/dllbench/`), which signoff starts as a command at each corner and which writes its own decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. These simulate the extracted netlist of the drawn line (capacitance only) with every other block from its schematic and estimated wire loads between blocks. Every bench runs every deck that it reads.

The main figures of the line, model, loop and rj benches are under [Results](../README.md#results) in the README, and the worst figure of every row is under [Figures](datasheet.md#figures) in the gotsample datasheet. The sections below give how each bench measures, with the figures that are not in those tables.

## Line bench

`dllbench line` measures the switch turn-off level and the VCMON levels at the corner, and the path delay from CKIN to the sampling edge for each band at the VCMON floor and top. The floor and top are measured by the line bench's own decks, two vc points a band, and no table of another bench is read.

The line bench also steps the supply at two paths: 5 ns, the 200 MHz lock path, and 10 ns, the 100 MHz one, where the line's share of the path and its bias current's share from the supply are largest. Each is taken in the lowest band whose span holds it, with vc interpolated from the table the bench has just measured (below). The deck holds vc against VSS, as the loop capacitor holds it far below the loop bandwidth, and moves VDD with the bench logic's rail, while CKIN and the switch channels stay on the board. VDD starts 5 mV high, where the first edge is read after six periods because the line's bias settles from its operating point over about five edges, then steps 5 mV below nominal and back, and the fourth CKIN edge after each step is read. `line.supply_ps_per_mv` and `line.supply_long_ps_per_mv` are the mean of the two steps' delay change per mV of supply rise, with its sign. The bench fails when the two steps differ by more than 20% of their mean plus 0.3 ps/mV, or when the last two edges after a step differ by more than 10% of the step's change plus 0.5 ps. The supply decks run at reltol 1e-4: at 3e-4 the 10 ns path at tt, 85 C failed the second test. The bound of 4 ps/mV (rows supply_sensitivity and supply_sensitivity_long) is the 8 ps that the deterministic-jitter budget gives to supply ripple at f/4, over the 2 mV peak-to-peak of f/4 ripple allowed on the core's rails (row supply_ripple_f4 on the loop bench).

The cause was the replica's bleed resistor from vp to VSS: its current, and with it the line's bias, followed VDD (vn rose about 0.105 mV per mV of VDD with vc held, scratch dc check of the line alone, schematic), and at a 10 ns path ss, -20 C gave -5.70 ps/mV. The bleed is now an NMOS gated by vn over a shorter res_high_po ([Design failures, Clock path](failures.md#clock-path)). The step's vc comes from 1/D, interpolated between the band's floor and top rows: the stage current follows vc almost linearly. With ln D between the same two rows the paths fell at 4.43 to 4.68 ns and 8.8 to 9.3 ns (clean-clone CI run on the tree of 70a0c75, where ss, -20 C read -2.31 and -3.19 ps/mV). The figures below are from the line bench in the clean-clone CI run at commit 25d554d (extracted line), with the band plates bypassed and the starving devices at 2.5 times the replica current. The path columns are the delays at the chosen vc.

| corner | band, path | supply_sensitivity (within 4 ps/mV) | band, path | supply_sensitivity_long (within 4 ps/mV) |
|---|---|---|---|---|
| tt 1.8 V, -20 C | 0, 4.92 ns | -1.13 ps/mV | 2, 10.06 ns | -1.74 ps/mV |
| tt 1.8 V, 85 C | 0, 4.85 ns | -0.24 ps/mV | 2, 9.98 ns | +0.40 ps/mV |
| ss 1.71 V, -20 C | 0, 4.83 ns | -2.52 ps/mV | 1, 10.06 ns | -3.59 ps/mV |
| ss 1.71 V, 85 C | 0, 4.72 ns | -1.89 ps/mV | 1, 9.90 ns | -0.91 ps/mV |
| ff 1.89 V, -20 C | 1, 5.00 ns | -0.08 ps/mV | 3, 10.02 ns | -0.26 ps/mV |
| ff 1.89 V, 85 C | 1, 4.99 ns | +0.52 ps/mV | 3, 9.95 ns | +0.90 ps/mV |

Against the old bleed (line bench at 133cb78, paths placed by ln D) the worst figures fell from -3.11 to -2.38 ps/mV at 5 ns and from -5.70 to -3.44 ps/mV at 10 ns, both at ss, -20 C (line bench at 98a6b85). With the bypassed plates and the wider starving devices they read -2.52 and -3.59 ps/mV there, and the row keeps 10% of margin.

The band plates are checked last. A switched-off plate is tied to its stage node by a minimum PMOS bypass, so it follows the node's swing and never falls below VSS (Design failures, Delay line). The deck holds vc at the 200 MHz lock point of the table, runs the line alone between its driver and the phase generator at 200 MHz, and steps the band code down into the lock band after four edges, which switches off the next band's group. It then runs 60 edges, the logic's 16 cycles of settling and 44 more, most of a loop run. The bench reads the plates of that group in stages 1 and 5 and prints the move of their mean from the 16th cycle to the last (`line.plate_drift_mv`), their lowest level over those cycles (`line.plate_low_v`) and the move of the line's output phase, the mean of the last five edges less that of the first five (`line.plate_delay_drift_ps`). Rows band_plate_drift (within 2 mV), band_plate_low (at least 0 V) and band_plate_path_drift (within 1 ps) hold them at every corner and both temperatures. The deck takes about 28 CPU-s a point.

## Model bench

The model (`model/`, C++17) is an event-driven simulator of the loop around the logic compiled by Verilator. Events are reference edges, feedback edges, PFD resets and clk_logic edges, and between events vc moves linearly with the pump current. The path delay D(vc, band) is the line table of the bench that runs it, interpolated monotonically in ln D (Fritsch-Carlson), and Kdl = -dD/dvc comes from the same interpolant. The PFD is tri-state with its enable retimed to ref, LOCKWIN compares each reference edge with the nearest sampling edge, VCMON compares vc with its four levels at clk_logic edges, and REFMON drops present after its timeout. At lock the per-cycle gain is a = Icp*Kdl/C and the bandwidth f = -ln(1 - a)*Fref/(2*pi). The model bench measures the bandwidth from the decay of a 5 ps reference phase step at every lock point the search reaches.

`dllbench model` measures the model's parameters and runs the model: the search from reset at every frequency from 100 to 200 MHz in 1 MHz steps, the bandwidth at each lock point, and the lock time at 100 MHz.

`dllbench model` and `dllbench loop` take the model's parameters from block decks that they run at their own corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the path delay for each band at seven vc points spaced quadratically from the VCMON floor (four of them in the lower quarter of the window), the pump's up and down currents at nine levels, the preset level and time, the loop capacitance (an AC point), the detector and pump offset and reset pulse, the bias start time, the REFMON timeout, the VCMON levels and LOCKWIN's window. The detector's zero and LOCKWIN's window are both read as the fb-to-ref skew at the detector inputs, with ref and fb driven from the CKIN and CK_FB pins through the core's own receivers and buffers (`benches/lib/detector_inputs.spice`) and loaded by the PFD and LOCKWIN as in the core. The zero is interpolated from four steps of the CK_FB pin, and each window edge is found by seven halvings over 200 ps at a 2.5 ns period. The model compares its sampling-edge error with that window, so its settled error is the skew at which the detector holds fb. The loop bench prints the transistor loop's settled skew at the detector inputs (`loop.detector_skew_ps`) and its least distance from the window's edges over the last 20 cycles (`loop.window_margin_ps`, row lock_point_in_window, at least 32 ps; the detector and pump terms of the mismatch bench's 30 samples spread by 27 ps at 3 sigma at tt in the clean-clone CI run at fef810f), and the model bench prints the same distance for its settled error at every lock point of its sweep (row lock_points_in_window). A loop run counts as locked (`loop.locked`, rows lock_typical and lock_every_corner) when it has settled without a slip, its settled error lies within 5% of a period, and harm, early and late are all clear after each of its last 20 reference edges, as the sequencer counts a cycle toward LOCK. The model bench measures the line table of all four bands at once, because its sweep from 100 to 200 MHz reaches every band. The loop and rj benches measure band 0 first and run the model's search from reset, and a band the search reaches without a table stops the model with a typed error, so that band is measured and the search starts again from reset. The parameter file then names its bands (key `bands`), and every other reader fails on a partial table. At tt the loop bench measures band 0 alone. Its CPU time outside the transistor run (user plus system time of the whole `signoff sim signoff/dll.toml loop --corner tt` less transistor_cpu_s) fell from 401 to 133 s, and every loop figure stayed the same. The logic bench reads two such parameter sets from `tests/cases/`, which `make params` regenerates from the model bench at tt, -20 and 85 C.

The bandwidth spreads 2.5 times over every corner, temperature and lock point (1.34 to 3.38 MHz), inside 0.5 to 5 MHz with a margin of 2.7 times below and 1.5 times above. The smaller loop capacitor put it 1.3 times above the first centring near 1.6 MHz, so that the transistor loop runs settle in fewer cycles.

## Loop bench

`dllbench loop` measures the same parameters and asks the model for the band at 200 MHz. The line table is read with a slow CKIN (16 to 60 ns a period), and at 5 ns the path differs by about 1%, since the line's bias nodes and band plates ride on the stages' switching, so the bench reads the path at 200 MHz with vc held at the model's lock level (deck `line_rate_band*` on the package and grid model with the run's CKIN edge, 18 edges of which the last six are averaged) and scales that band's table by the ratio (`loop.rate_shift_ps`: +48.1, -42.9 and +61.4 ps at tt, ss and ff in the clean-clone CI run on the tree of 70a0c75). A second rate deck holds vc where the path at 200 MHz is one period, steps vc by about 1% of the period in path, and fits the lag with which the path follows vc (the line's bias settles through its own capacitors over about two periods), the instant at which each edge reads vc, and the detector's share of the error, taken as the change of the fb-to-ref time against the change of the path after RX. The model takes all three. The bench then starts the whole transistor core with vc set for a path 1% short of one period, raises the enable request after the twelfth reference edge, once the path has settled from its operating point, runs a count of cycles set from the model's per-cycle gain (at most 200), then steps the reference 3% of a period early for eight more cycles. It pairs sampling edges with reference edges by index from the first, fits e(n) = e_inf + A(1 - a)^n to the tail, and prints phase error and jitter only from a settled run (fitted residual at the end at most 1 ps, rms residual at most 0.3 ps). The model then runs from the same start, and the two responses are compared about their own settled values. The model ran the same response in about 0.1 ms of CPU against about 1,000 CPU-s for the transistor run at tt.

The loop bench runs the core on the supply network below, and the figures in the README come from the loop bench at commit 8d7e102 with the drivers on their own pad pair.

On the core's rails DIV4, VCMON and above all the logic drew an f/4 ripple through the package (a period-4 pattern of about +0.5, -0.1, -0.5 and 0 ps at tt, 200 MHz). Without the logic's load the f/4 ripple fell to 0.004 mV and the jitter to 0.25 ps (scratch run at tt), and they now take a pad pair of their own. The ripple is mostly at the reference rate, from the drivers' and the line's edges, and the loop removes its mean effect. The drivers' own pad pair halved the core's ripple (47.0 to 23.7 mV peak-to-peak at tt). The power rose by about 0.5 mW at every corner against the ideal supply, which is the logic's current now drawn from the board. With the ideal supply of the clean-clone CI run at 47b3152 the same bench gave -12.2, -11.8 and +10.1 ps, 0.004 to 0.022 ps of jitter (the simulator's floor) and 1.99 mW.

With the three-stage inverter receiver that came before the ratio receiver, `make loop-slow-edge` ran the same loop at tt with 500 ps CKIN edges (10 to 90%, a 630 ps ramp rounded to the deck's 10 ps step, outside CI). On the supply network with the drivers' own pad pair (at b992be5, whose cells and benches are those of 8d7e102, extracted line, schematic blocks) it settled at +4.17 ps against -1.00 ps with the bench's edge (loop bench at 8d7e102), a shift of 5.2 ps, with 0.99 ps of jitter, 2.53 mW and 11.5% model agreement. On the ideal supply (commit a71db83) it settled at -8.99 ps against -8.26 ps, with 0.045 ps of jitter, 2.035 mW and 7.06% model agreement. Before the receiver was redesigned, 400 ps edges moved the static phase error by 62 to 69 ps.

`make loop-supply-step` runs the same loop at ss, 1.71 V, -20 C with resistors and capacitors high at 200 and 100 MHz side by side, drops the board supply by 50 mV in 1 ns once the run is settled, steps it back 80 cycles later and follows 80 more cycles before the reference phase step (outside CI). The drop and the step back are read apart (loop.supply_step_* and loop.supply_back_*). The bench also measures the path's supply sensitivity at the lock point with the line bench's supply deck, drives the model from the run's own start through the same two steps, and writes both trajectories as disturbances from their means over the 10 cycles before the drop (`supply_step_200MHz.csv`, `supply_step_100MHz.csv`), which `plots/supply_step.gp` draws. On the tree of commit 3628ff3 (cells and benches of dcdc5a6, extracted line, schematic blocks, 2,219 CPU-s of transistor run) at 200 MHz the path read -2.62 ps/mV at the lock point. The drop moved the sampling edge to +134.6 ps, outside a 50 ps window (LOCKWIN's as that run took it, before the cell was mended) for 24 cycles and outside 15 ps up to cycle 58, and the step back to -136.8 ps, outside 50 ps for 29 cycles and 15 ps up to cycle 59, both in band 0 and without a search. As disturbances from the mean before the drop, the model's peaks are 94.5 and 93.9% of the transistors' and the largest cycle-by-cycle gap is 12.4 ps. The run also read static_phase_error -2.88 ps, deterministic_jitter 2.64 ps and model_agreement 7.0%. At 100 MHz (band 2, 3,129 CPU-s) the path read -4.28 ps/mV, the drop took the edge to +234.8 ps (15 cycles outside 50 ps, 26 outside 15 ps) and the step back to -239.5 ps (18 and 31 cycles), band kept and no search, and the model's peaks are 86.1 and 87.4% of the transistors' with a largest gap of -35.7 ps, where the transistors' first edges after each step run ahead of the model (static_phase_error -4.36 ps, deterministic_jitter 3.57 ps, model_agreement 3.6%).

![Supply step beside the model](../plots/supply_step.png)

Before the step back was added, with the replica bleed gated by vn (run on the tree of commit b45d3e2, extracted line, schematic blocks) the sampling edge moved +127.4 ps at most, stayed outside LOCKWIN's 50 ps for 21 cycles and outside 15 ps for 49, and settled 3.6 ps from its old place. The same step at tt with the old bleed resistor gave +77.1 ps, 10 cycles outside 50 ps and 29 outside 15 ps. The logic now tracks in the band after a loss of lock, so such a step no longer restarts the search (model bench rows supply_step_recovery, supply_step_band_kept, supply_step_no_search and supply_step_lock_back).

`make loop-skew-edge` runs the loop at the skew crossings sf, 1.71 V, -20 C and fs, 1.71 V, 85 C with the passives low, each with the bench's 100 ps CKIN edge and with 500 ps edges, four runs side by side (outside CI). With the ratio receiver the static phase error moves by +3.1 ps at sf and +3.6 ps at fs between the two edges, where the inverter receiver moved it by +43.6 and -30.2 ps. The case that the mended model still missed with the inverter receiver, ff, 1.89 V, -20 C, passives high, at 100 MHz with 500 ps edges, reads 6.1% with the ratio receiver, whose switching no longer follows where the sampling edge lands against the CKIN edge. Its deterministic jitter there, 7.57 ps, is a period-4 pattern (every fourth edge about 6.5 ps from the other three in the run's loop_error.csv), the pattern at 100 MHz that the review traced to the clk_logic edges. With DIV4, VCMON and the logic on their own pads the same case reads 0.42 ps (commit c4777c5).

### Loop runs outside CI

Every transistor loop run made outside CI while the receiver and the model were mended is below, with the model's agreement (extracted line, schematic blocks, supply network, 200 MHz unless named). The runs at cb03165 and 7ef8b39 have the inverter receiver, and 7ef8b39 has the model's lag and the later release. 2e00c7c and ff7d38f are receiver candidates (Design failures, Clock path) with the earlier model, and b48ecb1 has both the ratio receiver in cells/rx.spice and the mended model.

| tree | corner, conditions | static phase error | transistor a | model a | model_agreement |
|---|---|---|---|---|---|
| cb03165 | tt 1.8 V, 27 C | -1.19 ps | 0.0823 | 0.0760 | 8.7% |
| cb03165 | sf 1.71 V, 85 C | +0.21 ps | 0.0822 | 0.0696 | 18.9% |
| cb03165 | sf 1.71 V, -20 C, 500 ps edges | +46.09 ps | 0.0808 | 0.0675 | **20.6%** |
| cb03165 | fs 1.71 V, -20 C, 500 ps edges | -24.97 ps | 0.0794 | 0.0683 | 16.9% |
| cb03165 | ff 1.89 V, -20 C, passives high, 100 MHz, 500 ps edges | +5.06 ps | 0.0706 | 0.0862 | **23.0%** |
| 7ef8b39 | tt 1.8 V, 27 C | -1.44 ps | 0.0748 | 0.0766 | 2.6% |
| 7ef8b39 | sf 1.71 V, 85 C | -0.01 ps | 0.0737 | 0.0720 | 3.7% |
| 7ef8b39 | sf 1.71 V, -20 C, 500 ps edges | +45.67 ps | 0.0651 | 0.0728 | 12.2% |
| 7ef8b39 | fs 1.71 V, -20 C, 500 ps edges | -24.80 ps | 0.0640 | 0.0702 | 10.1% |
| 7ef8b39 | ff 1.89 V, -20 C, passives high, 100 MHz, 500 ps edges | +4.97 ps | 0.0713 | 0.0875 | **23.7%** |
| 0d708a8 | tt 1.8 V, 27 C | -0.15 ps | 0.0780 | 0.0703 | 11.3% |
| 2e00c7c | sf 1.71 V, -20 C | no figure: the response started within 1 ps of its settled value | | | |
| 2e00c7c | sf 1.71 V, -20 C, 500 ps edges | -87.18 ps, not locked | | | **389.8%** |
| 2e00c7c | fs 1.71 V, 85 C, passives low | -0.02 ps | | | 17.9% |
| 2e00c7c | fs 1.71 V, 85 C, passives low, 500 ps edges | +0.86 ps | | | 16.5% |
| ff7d38f | sf 1.71 V, -20 C | -1.40 ps | 0.0708 | 0.0646 | 9.9% |
| ff7d38f | sf 1.71 V, -20 C, 500 ps edges | +1.86 ps | 0.0735 | 0.0646 | 14.3% |
| ff7d38f | fs 1.71 V, 85 C, passives low | +0.60 ps | 0.1064 | 0.0941 | 13.9% |
| ff7d38f | fs 1.71 V, 85 C, passives low, 500 ps edges | +4.22 ps | 0.1077 | 0.0941 | 15.3% |
| b48ecb1 | sf 1.71 V, -20 C | -1.42 ps | 0.0676 | 0.0684 | 4.2% |
| b48ecb1 | sf 1.71 V, -20 C, 500 ps edges | +1.72 ps | 0.0695 | 0.0677 | 4.1% |
| b48ecb1 | fs 1.71 V, 85 C, passives low | +0.46 ps | 0.0890 | 0.0964 | 8.7% |
| b48ecb1 | fs 1.71 V, 85 C, passives low, 500 ps edges | +4.10 ps | 0.0907 | 0.0962 | 6.3% |
| b48ecb1 | sf 1.71 V, 85 C | +2.54 ps | 0.0668 | 0.0692 | 3.7% |
| b48ecb1 | ff 1.89 V, -20 C, passives high, 100 MHz, 500 ps edges | -6.66 ps | 0.0814 | 0.0862 | 6.1% |

The transistor a is the per-cycle gain fitted to the whole response (loop.response_gain) and the model a the same fit to the model's response. The runs at 2e00c7c show the receiver candidate whose untimed edge came late, and the run at 0d708a8 was the loop bench alone at tt.

`make loop-rates` runs the loop at tt and ss at 100 and 150 MHz on the supply network (signoff's `--at ckin_mhz`, outside CI). The search, the rate deck, the start and the run length all follow the chosen rate. CI's bench loop_100 is the same loop at 100 MHz at tt (`dllbench loop 100`), which holds row deterministic_jitter_100mhz. With DIV4, VCMON and the logic on their own pads (the tree of commit c4777c5, extracted line, schematic blocks, the four runs of `make loop-rates` side by side with three other loop runs, 4,425 CPU-s of transistor runs) every run settled and met every row that the loop bench judges, and the period-4 pattern is gone:

| corner, rate | band | cycles | static_phase_error | deterministic_jitter | core ripple pk-pk | f/4 amplitude | f/2 amplitude | model_agreement | power |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V, 27 C, 100 MHz | 3 | 62 | -1.48 ps | 0.39 ps | 18.3 mV | 0.00003 mV | 0.0002 mV | 2.0% | 3.57 mW |
| tt 1.8 V, 27 C, 150 MHz | 2 | 72 | -2.07 ps | 0.42 ps | 18.1 mV | 0.00006 mV | 0.0003 mV | 2.2% | 4.06 mW |
| ss 1.71 V, 85 C, 100 MHz | 2 | 64 | +2.07 ps | 0.33 ps | 15.6 mV | 0.00002 mV | 0.0002 mV | 1.6% | 2.88 mW |
| ss 1.71 V, 85 C, 150 MHz | 0 | 63 | +0.90 ps | 0.23 ps | 15.5 mV | 0.00007 mV | 0.0003 mV | 1.0% | 3.29 mW |

The same loop at tt, 100 MHz on the tree before (70bf004) read 5.69 ps, and at ff, 1.89 V, -20 C, passives high, 100 MHz with 500 ps CKIN edges 7.57 ps before and 0.42 ps after. On the earlier tree of commit 88dc4c6, with the logic on the core's rails (extracted line, schematic blocks, four runs side by side, 34 CPU-minutes in all), every run settled and met every row that the loop bench judges:

| corner, rate | band | cycles | static_phase_error | deterministic_jitter | core ripple pk-pk | f/4 amplitude | f/2 amplitude | model_agreement | power |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V, 27 C, 100 MHz | 3 | 61 | -1.95 ps | 6.01 ps | 21.0 mV | 0.159 mV | 0.442 mV | 8.1% | 1.64 mW |
| tt 1.8 V, 27 C, 150 MHz | 2 | 71 | -2.49 ps | 1.39 ps | 21.0 mV | 0.247 mV | 0.720 mV | 7.9% | 2.13 mW |
| ss 1.71 V, 85 C, 100 MHz | 2 | 64 | -2.17 ps | 2.60 ps | 16.5 mV | 0.151 mV | 0.417 mV | 9.3% | 1.37 mW |
| ss 1.71 V, 85 C, 150 MHz | 0 | 67 | -2.96 ps | 1.00 ps | 16.6 mV | 0.237 mV | 0.671 mV | 14.5% | 1.78 mW |

The decoupling cell's series resistance was sized for the package resonance near 456 MHz (Q about 2.4 with the array's 0.94 ohm, 1.2 with 3.4 ohm of poly). The same loop runs before the band-plate bypass (the tree of commit 6c70d1a with the rate option), once with the plain 0.94 ohm and once with the poly resistor, show where it helps. It lowers the core ripple everywhere (by 3.8 mV at tt at 100 and 150 MHz, 2.2 mV at 200 MHz and 0.8 mV at ss, 100 MHz) and the jitter at 200 MHz, where the resonance sits next to the drivers' 400 MHz component (tt: 1.19 ps with 0.94 ohm, 0.84 ps with 3.4 ohm). At 150 MHz it does not (tt: 0.53 and 0.78 ps), and at 100 MHz a period-4 pattern locked to clk_logic gives 4.82 ps with 0.94 ohm, 5.81 ps with 1.66 ohm and 5.55 ps with 3.4 ohm at tt, and 2.13 and 3.17 ps at ss. That pattern does not follow the resistance and is far larger than the f/4 fundamental explains (0.16 mV through about 2 ps/mV at a 10 ns path), so it comes from something that supply_ripple_f4 does not read, most likely the logic's supply edge landing while the line's edge is in flight. It used 40% of the 15 ps row at tt, 100 MHz. The logic's current pulse after each clk_logic edge, on the core's rails then, was the cause (Design failures, Loop benches).

## Supply network

In the loop bench the core takes VDD and VSS from the board through the package and grid model of `benches/lib/supply.spice`, with the decoupling cell between its rails. The switch drivers take their rails (vddo, vsso) through a second copy of the same model from the same board supply, a pad pair of their own, with a second decoupling cell, and the logic, DIV4 and VCMON (vddl, vssl) through a third, with a third cell and the logic's clock-rate current drawn from it. CKIN and the switch loads stay on the board, vc is read against the core's own VSS, and the power is the board source's.

| supply network element | value | reason |
|---|---|---|
| pin resistance, VDD and VSS each | 0.2 ohm | package lead and 1 mm bond wire |
| pin inductance, VDD and VSS each | 1 nH | 1 mm bond wire, no mutual coupling |
| grid resistance, VDD and VSS each | 0.5 ohm | 500 um of 30 um met5 strap from the pad to the block |
| pad pairs | two: the core's, and the switch drivers' own | on shared rails the drivers' return current moved the receivers' threshold against the board-referenced CKIN (below) |
| logic load | 2.1 pF switched after each rising edge of clk_logic, 0.9 pF after each falling edge | 3.0 pF a cycle, the flow's report_power over V^2 f (0.48 mW at 1.60 V and 0.70 mW at 1.95 V with clk_logic at 62.5 MHz, routed dll_ctrl, flow run of the clean-clone CI run at 47b3152) |

On shared rails the same bench (merged design at 7069bc6 for tt and ss, 0d35753 for ff) gave -4.4, -1.7 and -4.7 ps of static phase error, 1.25, 1.09 and 18.2 ps of jitter and 8.9, 6.9 and 91.5% model agreement.

On shared rails, the ff lock in band 1 carried a period-2 pattern of about 18 ps that grew over about 20 cycles after release, and missed deterministic_jitter (18.2 ps) and model_agreement (91.5%). Eight hand-run copies of that deck, each with one change, traced it to the drivers' edge, which at lock lands on the reference edge at CKIN and lifts the core's VSS while the receivers switch against the board-referenced CKIN ([Design failures, Loop benches](failures.md#loop-benches)). lock_typical and lock_every_corner are met.

## Random-jitter bench

`dllbench rj` runs at 100 MHz and is in `signoff/dll.toml`, so CI runs it at tt, ss and ff, and `make rj` runs it alone. Its figures are estimates from simulated sensitivities and device noise of the extracted line and the schematic blocks, never the jitter of a noiseless run. The bench measures the same shared levels, parameter decks and lazy line table as the loop bench, and the model's search from reset at 100 MHz gives the band, the lock vc and the per-cycle gain a (`openBandwidth`).

We take the impulse sensitivity Gamma(tau) of the sampling edge from charge kicks into the clock path (`dll_path` with its switch loads, the band set, vc held at the lock level through 1 GOhm on the loop capacitor, so that a kick into vc stays). A short timing run finds when each node crosses mid-swing for the tracked edge, the one launched by a falling CKIN edge. One transient then carries 20 kicks a node, the least of the 20 to 50 that the method asks for, because one cycle of the path costs about 2.5 CPU-s. Thirteen kicks sit in the node's transition and seven over the rest of a cycle centred on it. Each tracked edge carries one kick at most, and unkicked cycles between them give the baseline. A kick into vn or vp also moves the following edges, which are left unkicked and added in. The bench counts one following edge (`biasFollowing`) and prints the last counted edge's share of each bias node's shift (`rj.vn_last_edge_pct`, `rj.vp_last_edge_pct`). That share is 25 to 46% in CI, so one edge leaves part of each bias kick out and the bias part of the estimate is read low. Five edges with twelve warm-up cycles bring the share under 1.1% at about 45% more CPU time (Design failures, Random jitter), and the count is to rise before the release (pending item rj_bias_edges). Gamma is the edge shift over the kick's charge. One doubled kick a node must give 1.6 to 2.4 times the shift of the single one, and the largest shift of a node must be at least four times the scatter of unkicked edges. A kick into vc moves every later edge, so its sensitivity is the settled step per unit charge, which must agree with the model's Kdl/C within 30%.

| node | stands for | charge | block |
|---|---|---|---|
| ck_rx | the receiver, counted a second time for the replica receiver | 10 fC | rx |
| s5 | the five stages whose output falls for the tracked edge | 0.35 fC | line_stage |
| s6 | the five stages whose output rises | 0.35 fC | line_stage |
| vn, vp | the line's replica bias | 0.4 fC | line_bias |
| ph_data | the phase generator's CK_DATA output | 10 fC | drv |
| vc | charge from the pump | 1.5 fC | pump |

The sources come from .noise at the cycle's bias points, 1 kHz to 10 GHz at 10 points a decade, on the default solver rather than KLU. A path node is held at VDD/2 by a source whose current is the output, with its input held at its level from the timing run at the node's crossing and vn and vp held, so that the bias noise is not counted twice. vn and vp each give their short-circuit noise with the other held. The pump gives its noise current into vc held at the lock level with both current sources on and the bias cell live, and that current flows for the both-on time each cycle (the detector's reset pulse).

For a node with one-sided current noise S(f) = S_white + S_flicker(f), where S_white is the least density of the sweep, the one-sided PSD of the edge time up to 50 MHz is P(f) = Gamma_dc^2 S_flicker(f) + T Gamma_rms^2 S_white, with Gamma_dc the integral of Gamma over the cycle and Gamma_rms^2 the integral of its square. With z = exp(j 2 pi f T), path nodes are high-passed by |(1 - 1/z)/(1 - (1 - a)/z)|^2, the replica receiver is low-passed by |a (1/z)/(1 - (1 - a)/z)|^2, and charge into vc reaches the edge through g_vc (1/z)/(1 - (1 - a)/z). The stage nodes count five times each. The rms is the square root of the sum over sources from 10 kHz to 50 MHz. The bench integrates again with every other noise point and fails if the rms moves by more than 5%.

The detector, LOCKWIN, the reference-side buffer and DLYREF, the divider, REFMON, VCMON, the band decoder and supply noise are not estimated by the bench. The reference side and the detector have estimates outside it ([Design failures, Random jitter](failures.md#random-jitter)). The receiver case holds CKIN at its level when ck_rx crosses mid-swing, which is after CKIN's edge has ended, so the operating point puts RX's first two stages at the rails and only its output stage is counted. We expect the first two stages to add well under 0.1 ps with a 100 ps edge and a few tenths of a ps with a 500 ps edge (an estimate from their input noise over the edge's slope, not simulated). The correlation between the two edges that one bias kick moves is dropped.

In the clean-clone CI run at 47b3152 (extracted line, schematic blocks) the line's bias (vn and vp) and its stages carry almost all of the random jitter. The receiver and the phase generator switch in tens of picoseconds, so their sensitivity is short and their share small. The pump dominates below about 100 kHz, where the loop passes its flicker noise. The run at commit b7795b1, with forced time points at the sampling edges and three warm-up edges in the line table, gave 7.78, 9.45 and 6.28 ps, so the estimate repeats within about 1% when the time grid changes.

In the same run the unkicked edges scattered 0.20, 0.32 and 0.24 ps rms at tt, ss and ff, against largest shifts of 5.6 to 26 ps. The doubled kicks gave 1.68 to 2.05 times the single shift. The vc kick moved the edge by 6.80, 5.64 and 7.51 ps/fC against the model's Kdl/C of 6.70, 5.75 and 7.28 ps/fC. With every other noise point the rms moved by 0.11% or less.

The bench took 770 CPU-s at tt in a run beside one other (user plus system time of `signoff sim signoff/dll.toml rj --corner tt -j 1`), against 912 CPU-s for the bench with forced time points beside it (the first rj row under Bench cuts). Of that, the kick transient takes about 500 CPU-s, because 20 kicks into each of six nodes, with an unkicked cycle after each bias kick, need 208 cycles of the path at about 2.5 CPU-s each. The line table adds about 60 CPU-s for each band that the search at 100 MHz reaches (three at tt, two at ss, four at ff). The noise decks take about 10 CPU-s together. With all seven cases in one deck, every noise analysis solved the operating point of the whole deck again, and that took 5 CPU-minutes at ff, where it needed gmin stepping.

The bench writes the phase noise (dBc/Hz at 100 MHz) and the edge-time PSD (ps^2/Hz) of each source to `rj_phase_noise.csv` and copies it to `build/runs/CORNER_TEMP/`, and `gnuplot plots/phase_noise.gp` draws the ss run's by block, the worst corner (`plots/phase_noise_ss.png`, from the clean-clone CI run at commit fef810f).

![Phase noise at ss](../plots/phase_noise_ss.png)

## Block benches

The project's own rows hold the block benches at every corner. The figures are those of the `signoff run signoff/dll.toml --release` that followed the clean-clone CI run at 47b3152 in the same clone, unless named:

- detector and pump through zero, monotonic, offset and retimed release
- pump mismatch (0.30% worst) and pump current (18.8 to 21.6 uA, row 12 to 27.5 uA)
- receiver residual after DLYREF, and the fixed path
- LOCKWIN's harmonic and window flags
- VCMON floor and top (0.499 and 0.781 of VDD) and kick on vc (0.0013 mV)
- REFMON timeout (39.5 to 67.7 ns)
- the divide ratio
- the search locking at every frequency, the switch headroom and the late sign

The logic bench ran 33 cases with no failure, and the reset test found no unknown output.

The rx bench times one receiver chain twice in one transient, with a 100 ps and then a 500 ps CKIN edge (10 to 90%). The receiver compares CKIN, attenuated toward VDD by equal res_high_po units, with a resistor tap of VDD through two resistor-loaded NMOS pairs and a mirrored pair, so its first crossing rests on resistor ratios and its later stages see the same edge for either CKIN slope. Over tt, ss and ff and the eight crossings, each at -20 and 85 C, the residual is +1.1 to +10.2 ps with the fast edge and -2.3 to +16.6 ps with the slow one, and moves by -3.4 to +7.8 ps between them (rows receiver_residual, receiver_residual_slow_edge and ckin_edge_shift, schematic, rx bench with the crossings configuration at ff7d38f). The inverter receiver before it moved by +33.2 ps at sf, -20 C and -35.3 ps at fs, 85 C, because its trip rested on a P/N ratio. The receiver's delay is 192 to 306 ps (rx bench), and the candidates that led to it are in [Design failures](failures.md), Clock path.

The pfd bench also runs one transient at each VCMON tap (floor, inner floor, inner top and top), with one phase point a cycle at -300, -20, -10, -5, 0, 5, 10, 20 and +300 ps, and holds the sign and the zero of detector and pump at each level (rows pfd_through_zero_floor to _top and pfd_offset_floor to _top). At commit 521d246 (schematic) the zero lies between -7.0 and +3.5 ps at every level over tt, ss and ff, where the old detector and pump gave -14.4 ps at the floor and +16.2 ps at the top. The bench prints the widths of upb and dn, the gates that switch current onto vc (234 and 212 ps at tt), and the skew of their end edges through VDD/2 (-1.5 ps worst, at ss, row pfd_end_skew within 10 ps). The model takes the offset at the four levels from its parameter deck and interpolates it in vc.

## Mismatch bench

The mismatch bench (`benches/mismatch.sp`, 30 fixed seeds at tt, schematic blocks) gave, in the release run that followed the clean-clone CI run at 47b3152, a static phase error shift with a mean of -9.2 ps and sigma 9.6 ps, so mean minus 3 sigma is -37.9 ps and mean plus 3 sigma +19.4 ps (row phase_error_spread, both ends within 60 ps). In each sample the terms of the receiver and replica, the detector, the pump and the driver add with their signs, since the loop nulls only their sum. In the CI run at 435a9c4 the detector term had sigma 8.5 ps, the pump term 6.4 ps and the receiver term 2.1 ps. `make unit` runs the deck's arithmetic on inputs with a known answer (`tests/mismatch/terms_test.sh`).

## Running a block bench by hand

A block bench is a plain ngspice deck, so a designer can run it through signoff at one corner and then run the very deck that signoff wrote again in ngspice, in batch or at its prompt. The rx bench at tt serves as the example below. `-j 1` keeps signoff to one core.

```
signoff sim signoff/dll.toml rx --corner tt --out /tmp/rx_tt -j 1
```

signoff prints the figures that the deck echoes and the verdict of each row it feeds, and ends with "Not a sign-off." The rows receiver_residual_slow_edge and ckin_edge_shift also ask for -20 and 85 C, so the deck ran three times, each in a folder of its own under `/tmp/rx_tt/spec/rx/` (`tt`, `tt_temp_-20` and `tt_temp_85`). Each folder holds:

- `run.sp`, the deck that ran, with a title line naming the corner, the kit's model files for that corner, `.temp`, the vdd parameter and the bench deck with its `$ROOT` includes in place
- `cells.spice`, the subcircuits of the cells that the bench names, included by `run.sp`
- `run.log`, the ngspice output, and `run.log.cmd`, the command that signoff ran (`ngspice -b` on `run.sp`, from the folder)

The settings that signoff adds for ngspice (`set ngbehavior=hsa`, `set ng_nomodcheck`, one thread, the project root on the source path) are in `/tmp/rx_tt/spice/.spiceinit`, which ngspice reads through `SPICE_USERINIT_DIR`. `/tmp/rx_tt/spec/table.md` and `/tmp/rx_tt/spec/values.csv` hold the rows and their figures.

### Batch

```
cd /tmp/rx_tt/spec/rx/tt
SPICE_USERINIT_DIR=/tmp/rx_tt/spice ngspice -b run.sp > rerun.log
diff run.log rerun.log
```

With the variable set, the log of the rerun was identical to signoff's. Plain `ngspice -b run.sp` also ran and printed the same figures, but its notes differ, since it runs with no compatibility mode and starts the operating point with gmin stepping. We set the variable so that a hand run matches the sign-off run.

### Interactive

```
SPICE_USERINIT_DIR=/tmp/rx_tt/spice ngspice run.sp
```

ngspice runs the deck's control section, prints its figures and stays at its prompt, with the transient as the current plot. The waveforms kept are the nodes on the deck's `save` line (for rx: ckin, ck_rx, ref_in, ref, ck_dl, ckdata_far, fb_pin, rxr_out, fb and others). On a desktop they are plotted at the prompt:

```
plot ckin ck_rx ref ckdata_far fb
```

Without a display, `plot` answers "Can't open viewport for graphics.", and the waveforms are written out instead:

```
write rx_tt.raw
set wr_singlescale
set wr_vecnames
wrdata rx_tt.dat ckin ck_rx ref ckdata_far fb
quit
```

`write` puts every vector of the plot into a binary raw file in the run folder. `wrdata` writes text columns, one time column and one column a node with their names on the first line, for gnuplot or a spreadsheet.

### Opening the waveforms

On a desktop the raw file is loaded into ngspice and plotted:

```
ngspice
load rx_tt.raw
plot ckin ck_rx ref ckdata_far fb
```

`load` lists the vectors that it read. Where there is no display, `hardcopy rx_tt.ps ckin ck_rx ref ckdata_far fb` at the same prompt draws the plot to a PostScript file.

### Corners

`signoff help spec` describes the corner entries, and the corners of `signoff/dll.toml` are the `[[corner]]` entries of `signoff/dll.limits.toml`:

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.71 V | 85 C | high |
| ff | ff | 1.89 V | -20 C | low |

`--corner` takes one of them, or several with commas between them, and any other name stops signoff with "SIGNOFF ERROR: there is no corner xx; there are tt, ss, ff". `--at temp=-20` runs a corner at another temperature (`signoff sim signoff/dll.toml rx --corner ss --at temp=-20` ran in `spec/rx/ss_temp_-20.0/`). The crossing corners of [Crossing runs](crossings.md) are passed with their own configuration, for example `signoff sim signoff/crossings/dll_crossings.toml rx --corner ss_cold`.

A change is tried by editing the bench under `benches/` or the cell under `cells/` and running signoff again, since `--out` empties its folder first. A trial edit of `run.sp` or `cells.spice` in the run folder is lost on the next signoff run.

## Crossing and band step runs

The crossing runs (`make crossings`, outside CI) are in [Crossing runs](crossings.md), made last at commit 00aefaa with the threshold-reference bias, with the model bench at every crossing at -20 and 85 C and the rj bench at ss, 1.71 V, -20 C and at ss with the passives low. Every block row is met at all eight crossings. The model bench misses supply_sensitivity_lock at the 100 MHz lock at four crossings and the supply-step rows at two, with the 100 MHz lock in band 3 next to VCMON's inner top (pending item crossings).

`dllbench bandstep`, run outside CI by `make band-step` at tt, ss and ff and both temperatures, follows the first 28 edges after a band step up and back (band 1 to 2, vc in mid-window) and counts those more than 10 ps off the settled delay, against the 20 reference edges that the logic waits before it releases the loop. Its runs are in [Band step runs](band_step.md).

## Logic flow

`flow/run.sh` takes the logic through the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the sky130hd platform, from Yosys (read_slang) to the routed, filled and streamed layout, and then runs the flow's own KLayout DRC. Our part is the design configuration `flow/config.mk`, the SDC `flow/constraint.sdc` and one hook, `flow/final_report.tcl`, which reports setup and hold at each corner on the extracted parasitics. Nothing in `$FLOW_HOME` is copied or changed, and every output goes to `build/flow/`. `build/bin/flowreport` reads the figures from the reports and metrics of that run, the derate from the SDC that the timer writes back after routing, and the script fails when one of them is missing or does not parse.

- The flow times and repairs two corners together: slow on `sky130_fd_sc_hd__ss_100C_1v60.lib` and fast on `sky130_fd_sc_hd__ff_n40C_1v95.lib`. The kit has no Liberty at 1.71 or 1.89 V, so we take the nearest files outside the IP's supply range.
- clk_logic is constrained at 16 ns, as if the reference ran at 250 MHz, 25% above the top of the lock range.
- A 5% on-chip variation derate is set early and late on cells and nets, and hold is repaired with 100 ps to spare.
- The register port and the outputs leave 40% of the period outside the block, with a minimum of zero. The LOCKWIN and VCMON flags, rst_n and present have no clock, so each is held to 2 ns up to its synchroniser and has no hold check.
- The die is 120 x 120 um and the core is filled to 35%. Each cell has one site of padding on either side, so that detailed routing converges in four passes.

`make flow` runs it on its own, and `signoff sim signoff/dll.toml flow --corner tt` runs it as the bench `flow`. The bench takes the cores that signoff gives it (`OMP_NUM_THREADS`, one if unset). The stock flow's `make lvs` fails as installed on sky130hd, so the flow gives no LVS of the logic and no stand-in claims a match.

Figures of the routed layout from `signoff sim signoff/dll.toml flow --corner tt` at commit 07e1590 (one thread, 258 s user and 18 s system CPU time, 4.6 CPU-minutes, of which global routing took 91 s and detailed routing 63 s):

| figure | value |
|---|---|
| violations: detailed routing DRC, antenna, KLayout DRC | 0 (0, 0, 0) |
| setup slack, slow and fast | 1.372 ns, 1.805 ns |
| hold slack, slow and fast | 0.341 ns, 0.097 ns |
| derate applied | 5% |
| standard-cell area | 5,396 um2 |
| cells | 649, of which 168 are tap cells and 62 repair buffers |

The worst setup slack is on the 2 ns bound of a flag into its synchroniser. The register paths have 6.26 ns to spare at slow, and the worst hold slack is the removal check of a register reset at fast.

## Drawn delay line

`layout/vcdl.tcl` draws the VCDL in Magic from the kit's device generators, wired by explicit segments, with the band capacitors drawn as MIM plates with a 0.14 um metal3 ring, because a Magic extraction of one generator-drawn 3.6 um capacitor showed 1.44 fF between its plates and 1.24 fF from its bottom plate to the substrate. One stage cell is placed ten times in a row, so every stage, the tap and the output see the same loads. The bias and its bleed resistor sit at one end, the band decode above stage 1, the tap buffer above stage 4 and the output buffer at the far end. `make layout` writes `build/layout/vcdl.gds` and `make layout-plot` draws `plots/vcdl_layout.png`.

`signoff/vcdl.toml` signs the line off as a block of its own (kind analog, with the locked `signoff/vcdl.limits.toml`). `signoff run signoff/vcdl.toml` on the drawn line gave SIGNOFF PASS: DRC clean in the kit's KLayout deck and Magic's rules, LVS matched (151 devices, 8 ports), area 3,240 um2 (CI run at 435a9c4), 328 fF of extracted wiring (capacitance only, signoff's figure from `signoff run signoff/vcdl.toml --only drawn -v` on the same layout), and the line alone overlapping by 37.9 to 58.8% over every corner and both temperatures (row line_alone_overlap, at least 10%). Its planted fault, the band 3 plate left off its switch, is caught by LVS.

Each stage node carries about 4.6 fF of wiring in the extracted netlist (`signoff extract signoff/vcdl.toml vcdl`, summed by node). The drawn line runs at about 0.6 of the schematic's speed in band 0 and 0.9 in band 3 (vcdl bench, line alone, band 0 at the VCMON top and band 3 at its floor, extracted figures from `signoff run signoff/vcdl.toml` at commit d4cf604, schematic ones from `signoff sim signoff/vcdl.toml vcdl --schematic` on the same commit):

| corner | band 0 top, schematic | extracted | speed | band 3 floor, schematic | extracted | speed |
|---|---|---|---|---|---|---|
| tt 1.8 V, -20 C | 1.54 ns | 2.51 ns | 0.61 | 22.1 ns | 24.6 ns | 0.90 |
| tt 1.8 V, 85 C | 1.80 ns | 2.89 ns | 0.62 | 20.5 ns | 22.8 ns | 0.90 |
| ss 1.71 V, -20 C | 2.12 ns | 3.41 ns | 0.62 | 37.0 ns | 41.0 ns | 0.90 |
| ss 1.71 V, 85 C | 2.33 ns | 3.76 ns | 0.62 | 31.5 ns | 34.8 ns | 0.91 |
| ff 1.89 V, -20 C | 1.18 ns | 1.92 ns | 0.61 | 13.6 ns | 15.2 ns | 0.89 |
| ff 1.89 V, 85 C | 1.45 ns | 2.31 ns | 0.63 | 13.6 ns | 15.2 ns | 0.89 |

![Drawn delay line](../plots/vcdl_layout.png)

## Plots

The tuning curves of the line and the lock transient at tt are in `plots/` (`plots/tuning.gp` and `plots/lock.gp` make them from the line table and loop trajectory left in `build/runs/tt_27/`). The loop bench now leaves only the bands its search measured there, so the tuning curves of all four bands need the model bench's table, which it copies to the same folder.

![Tuning curves at tt](../plots/tuning_tt.png)
![Lock transient at tt](../plots/lock_tt.png)

## CI

`make check` is the test command that CI (`.ci/run`) calls. CI builds everything with one make job a core, then `make check` runs the unit tests and signoff on `signoff/dll.toml` and `signoff/vcdl.toml` side by side, each with every core (`-j $(nproc)`), so that the short configuration fills cores that the long loop benches of dll leave idle. dll reports as it runs and vcdl's report follows it. CI has a budget of 180 CPU-minutes, and 30 minutes of wall time on an 8-core machine is aimed at.

signoff gives each command bench one core (`OMP_NUM_THREADS=1`), and `dllbench` starts no more ngspice runs than that, so a bench's own decks run one after another and only benches run side by side. A fully loaded machine bills more CPU time for the same deck. On the machine of the runs at fa19a16 and a36c97b the line bench's supply deck at tt, -20 C (from the run at a36c97b, extracted line, schematic blocks) took 64, 85 and 108 CPU-s with one, four and eight copies at once, and an arithmetic loop the same time in all three, so the cost of full load is in the shared cache and memory that the path decks use. The old loop decks took 1,046, 1,397 and 833 CPU-s at tt, ss and ff on this machine with eight or more runs on its eight cores, the cut decks 889, 1,152 and 721 CPU-s in the CI run at 1e9ea3a, against 718, 987 and 573 CPU-s for the old decks at three runs side by side in the CI run at b2efe5b.

The last clean-clone CI runs were made at commits fa19a16 (38.1 minutes, 289.1 CPU-minutes), a36c97b (40.9 minutes, 312.2 CPU-minutes) and dcdc5a6 (41.1 minutes, 310.9 CPU-minutes), with the ratio receiver, the loop bench's two rate decks and the detector released after edge 12, over the 180 CPU-minute budget (pending ci_budget, README). Before it, the run at 6cf5663 (13.1 minutes, 97.1 CPU-minutes) had the cells and benches of 25d554d, with the logic bench's parameter sets regenerated.

| clean-clone CI run | wall time | CPU time | notes |
|---|---|---|---|
| fef810f | 86.5 min | 392.0 CPU-min (23,320 s user, 203 s system) | LOCKWIN mended, its window and the detector's zero measured in every model, loop and rj run; a machine on which the unchanged line bench took 38.6 against 15.4 CPU-minutes; SIGNOFF OPEN for dll with supply_sensitivity_lock pending, SIGNOFF PASS for vcdl, the four faults caught; loop 110.7, model 77.7, rj 57.7, loop_100 39.6 and line 38.6 CPU-minutes |
| 990fe88 | 38.9 min | 168.6 CPU-min (9,993 s user, 124 s system) | the loop's run capped at 200 cycles, so the ss loop settles (194 cycles); SIGNOFF OPEN for dll with supply_sensitivity_lock pending, SIGNOFF PASS for vcdl, the four faults caught; loop 46.9, model 30.7, rj 24.9, loop_100 18.9 and line 15.4 CPU-minutes |
| 47b417b | 30.7 min | 126.0 CPU-min (7,467 s user, 92 s system) | the same cells and benches on a machine about 2.3 times faster (the tt loop's transistor run 445 against about 1,000 CPU-s); SIGNOFF FAIL, because the loop at ss did not settle in its 120 cycles; the four faults caught |
| bfa18fe | 70.8 min | 346.1 CPU-min | the logic on its own pads, loop_100, the supply decks at each band's longest lock, the capacitor fault, the threshold-reference bias; SIGNOFF FAIL (bandwidth_typical at tt, -20 C, supply_f4_mv refused as printed, the fault); model runs beside its last 25 minutes |
| dcdc5a6 | 41.1 min | 310.9 CPU-min | relock with room, the supply step and step back beside the model, the figures in the README; the loop at ss 30.9 CPU-min |
| a36c97b | 40.9 min | 312.2 CPU-min | the same cells and benches as fa19a16 |
| fa19a16 | 38.1 min | 289.1 CPU-min | the ratio receiver and the mended model |
| 6cf5663 | 13.1 min | 97.1 CPU-min | the cells and benches of 25d554d, parameter sets regenerated |
| 2f9c3e2 | 11.7 min | 86.2 CPU-min | the cells and benches of 25d554d |
| 25d554d | 11.3 min | 84.5 CPU-min | the figures in the README before the ratio receiver |
| b1001c5 | 11.8 min | 87.8 CPU-min | the figures of e2b83a0 |
| 37bd16e | 11.1 min | 82.9 CPU-min | the figures of e2b83a0 |
| e2b83a0 | 11.9 min | 88.2 CPU-min | on a faster machine, above |
| 70a0c75 | 11.8 min | 86.8 CPU-min | the same machine and cells, the line's 10 ns supply path placed by ln D |
| cc2e0ec | 24.5 min | 169.5 CPU-min | the earlier machine |
| 1e9ea3a | 23.1 min | 160.7 CPU-min | every bench runs its own decks, the same figures |
| 03907f7 | 25.6 min | 163.7 CPU-min | the same benches, serial build |
| b2efe5b | 49.0 min | 139.2 CPU-min (8,257 s user, 94 s system) | benches shared decks, at most three runs side by side, the datasheet's figures |
| 5d40b99 | 48.6 min | 138.5 CPU-min | the same cells and benches as b2efe5b, the same verdicts |
| 093075a | 56 min | 160.8 CPU-min | drivers on their own pad pair, the ff loop failed to settle ([Design failures, Logic and model](failures.md#logic-and-model)) |
| 6491256 | 66 min | 188.4 CPU-min | over the budget |
| 47b3152 | 62 min | 176.4 CPU-min | SIGNOFF PASS for dll |

### Machine speed

The CPU time of the same tree moves several times between machines and with the load. The line bench of 25d554d took 295 CPU-s a temperature at tt on the machine of the runs at fa19a16 to bfa18fe, against about 87 CPU-s in the CI run at e2b83a0, whose figures 25d554d kept, and on the machine of the run at 47b417b the tt loop's transistor run took 445 CPU-s against about 1,000 on the one before. One path deck took 64, 85 and 108 CPU-s with one, four and eight copies at once while an arithmetic loop took the same time in all three, so full load is billed in the shared cache and memory that the path decks lean on, 1.4 to 2.0 times the CPU of the decks run alone. The ratio receiver made the path decks about 1.2 times dearer (the line bench at tt took 714 against 589 CPU-s with the tree of 25d554d beside it). Device bypass in the path decks and in the loop deck and huge pages for ngspice's heap were tried and not taken ([Design failures, CI time](failures.md#ci-time)).

### Figures against the run with shared decks

The worst figure of every row in the run at 1e9ea3a was compared with the datasheet's Figures from the CI run at b2efe5b, and the loop's figures at each corner with the loop bench at 8d7e102. Every one lies within 1 ps or 2% except these:

| figure | before | after | reason |
|---|---|---|---|
| model_agreement at tt, ss, ff | 9.6, 7.4, 10.6% | 15.0, 7.8, 6.6% | the loop starts 1% short instead of 2%, and on the smaller step the transistors respond more slowly than the model at tt ([Design failures, CI time](failures.md#ci-time)) |
| loop.fit_gain at tt, ss, ff | 0.075, 0.038, 0.091 | 0.083, 0.037, 0.115 | the same start, the fitted decay of a smaller step |
| loop.cycles at tt, ss, ff | 97, 140, 72 | 84, 120, 63 | the run length follows the start error |
| supply_sensitivity at tt, -20 C | -1.994 ps/mV | -2.037 ps/mV | the line table at reltol 3e-4 moved the supply step's vc by 0.3 mV |

deterministic_jitter at ss moved from 1.19 to 1.43 ps and static_phase_error at ss from +0.78 to +0.63 ps, both within 1 ps. The line bench's figures moved by under 1% (range_short at ss, 85 C from 4.240 to 4.267 ns, range_long at ff, 85 C from 15.364 to 15.369 ns), because it again reads its floor and top from a two-point sweep of its own, now at reltol 3e-4.

## Bench cuts

Against the run at 4b22b82 (149.4 CPU-minutes) the rj bench came in at tt, ss and ff, and the benches below became cheaper with their figures unchanged, each measured with the old and new deck run side by side.

| bench | change | CPU-s before | after | new deck at |
|---|---|---|---|---|
| rj, tt | no forced time points around the sampling edges, two warm-up edges in the line decks | 912 | 770 | ecc5154 with the warm-up of 5f0e4da |
| model, tt (both temperatures) | two warm-up edges in the line decks, shorter VCMON window ramp | 781 | 705 | 5f0e4da |
| line, tt (both temperatures) | the same | 261 | 227 | 5f0e4da |
| pfd, tt + ss + ff | step set by truncation error (chgtol 0.01 fC, trtol 2) instead of a 5 ps maximum step | 516 | 243 | 932908f |
| cp, tt + ss + ff | the same for the preset run, gmin stepping at once for each level | 131 | 91 | 932908f |
| vcmon, lockwin, div4, refmon, tt + ss + ff | looser tolerances where only a flag or level is read, shorter runs | 1,279 | 835 | 805bb29 |
| vcdl, tt + ss + ff (both temperatures) | shorter transients, band 3 in one transient | 584 | 367 | c7482a4 |
| rj, tt | a band that the search only passes through is measured at its floor and top, sweeps end before the CKIN rise after the last measured edge (at least 101 ns) | 835 | 748 | 4d69db9 |
| rj, ss | the same | 712 | 680 | 988bf80 |
| rj, ff | the same | 898 | 763 | 988bf80 |
| model, tt (both temperatures) | sweeps end before the CKIN rise after the last measured edge | 483 | 470 | 27dfc20 |
| line, tt (both temperatures) | the same, at least 101 ns | 239 | 214 | 4d69db9 |

The old decks are those of commit 5142a01, and of 6b73fde for the rj, model and line rows that end the table, whose figures are identical to the last digit before and after (rj at tt, ss and ff, model at tt and ss, line at tt, ss and ff). A band whose longest path is more than 5% short of the 10 ns period cannot lock at 100 MHz, so the rj bench keeps only its floor and top rows, and a band above one whose floor is within 1.3 times of the period is swept in full at once. ngspice takes its first time step from the stop time, so a sweep shortened to 96 ns moved a band-0 floor delay by 0.88 ps (ss, -20 C), and every sweep runs at least 101 ns. The VCMON window ramp of 5f0e4da still had a fast stretch on its down ramp, which 47b3152 removed ([Design failures, CI time](failures.md#ci-time)). The line bench at tt and at ff, 85 C then matched the old ramp within 0.5 ps.

Any bench added later must bring its own cut.

## CI profile

The profile is a C++ program, `build/bin/profile`, built from `src/profile/profile.cpp`. `profile watch` samples every process that works in a sign-off run folder (by its `SIGNOFF_DIR` or its working folder) twice a second during CI, and `profile table` prints the CPU time of each run and the times it was first and last seen, in minutes from the start of CI. A process is read up to half a second before it ends, so the sampled CPU time is a little short: 163.9 of the run's 169.5 CPU-minutes were sampled in run folders, and the rest is the build, the unit tests and signoff itself. A fault's reruns are counted under the fault. The table below is that of the CI run at cc2e0ec on the earlier machine, with the 30 mismatch samples on one line. The run at e2b83a0 printed the same shape at about half the CPU time: loop 24.9, rj 17.7, model 14.9 and line 8.7 CPU-minutes, the loop at ss from 0.3 to 9.9 minutes, and the last fault ending at 11.9 minutes.

| configuration | bench | point | start (min) | end (min) | wall (min) | CPU (min) |
|---|---|---|---|---|---|---|
| dll | loop | ss | 0.6 | 23.4 | 22.8 | 22.0 |
| dll | loop | tt | 0.6 | 18.3 | 17.7 | 16.9 |
| dll | loop | ff | 3.3 | 18.3 | 14.9 | 14.8 |
| dll | rj | tt | 4.4 | 16.3 | 11.9 | 11.8 |
| dll | rj | ss | 4.4 | 15.2 | 10.8 | 10.7 |
| dll | rj | ff | 4.4 | 16.6 | 12.3 | 12.1 |
| dll | model | tt_temp_-20 | 4.4 | 8.0 | 3.6 | 3.5 |
| dll | model | tt_temp_85 | 4.4 | 7.9 | 3.5 | 3.5 |
| dll | model | ss_temp_-20 | 7.9 | 11.6 | 3.7 | 3.6 |
| dll | model | ss_temp_85 | 8.0 | 11.4 | 3.4 | 3.3 |
| dll | model | ff_temp_-20 | 11.4 | 15.4 | 4.0 | 3.9 |
| dll | model | ff_temp_85 | 11.6 | 15.2 | 3.6 | 3.5 |
| dll | line | tt_temp_85 | 0.6 | 3.6 | 3.0 | 2.2 |
| dll | line | tt_temp_-20 | 0.6 | 3.8 | 3.2 | 2.4 |
| dll | line | ff_temp_-20 | 0.6 | 3.6 | 3.0 | 2.3 |
| dll | line | ff_temp_85 | 0.6 | 3.5 | 2.9 | 2.1 |
| dll | line | ss_temp_-20 | 0.6 | 3.6 | 3.0 | 2.3 |
| dll | line | ss_temp_85 | 0.6 | 3.3 | 2.8 | 2.0 |
| dll | bias | tt | 17.6 | 17.8 | 0.2 | 0.2 |
| dll | bias | ss | 17.8 | 18.1 | 0.2 | 0.2 |
| dll | bias | ff | 18.0 | 18.2 | 0.2 | 0.2 |
| dll | cp | tt | 16.6 | 17.2 | 0.6 | 0.6 |
| dll | cp | ss | 17.2 | 18.0 | 0.7 | 0.7 |
| dll | cp | ff | 17.4 | 18.1 | 0.7 | 0.7 |
| dll | div4 | tt | 20.2 | 20.8 | 0.6 | 0.6 |
| dll | div4 | ss | 20.2 | 20.8 | 0.5 | 0.5 |
| dll | div4 | ff | 20.3 | 20.9 | 0.6 | 0.6 |
| dll | drv | tt | 18.6 | 18.7 | 0.1 | 0.1 |
| dll | drv | ss | 18.7 | 18.8 | 0.1 | 0.1 |
| dll | drv | ff | 18.7 | 18.8 | 0.1 | 0.1 |
| dll | faults | div4_output_from_half | 23.4 | 24.5 | 1.1 | 1.7 |
| dll | faults | bias_copy_ratio | 23.4 | 24.1 | 0.7 | 1.1 |
| dll | faults | logic_band_jump | 23.7 | 23.7 | 0.0 | 0.0 |
| dll | flow | tt | 15.2 | 19.5 | 4.3 | 3.7 |
| dll | lockwin | tt | 18.7 | 20.1 | 1.4 | 1.4 |
| dll | lockwin | ss | 18.8 | 20.2 | 1.4 | 1.4 |
| dll | lockwin | ff | 18.8 | 20.2 | 1.5 | 1.5 |
| dll | logic | tt | 15.2 | 15.2 | 0.0 | 0.0 |
| dll | mismatch | tt, 30 samples | 3.5 | 4.4 | 0.2 (longest sample) | 3.6 |
| dll | pfd | tt | 15.2 | 17.4 | 2.2 | 2.2 |
| dll | pfd | ss | 15.5 | 17.6 | 2.2 | 2.2 |
| dll | pfd | ff | 16.3 | 18.6 | 2.3 | 2.3 |
| dll | refmon | tt | 19.5 | 19.9 | 0.4 | 0.4 |
| dll | refmon | ss | 19.9 | 20.2 | 0.3 | 0.3 |
| dll | refmon | ff | 20.2 | 20.5 | 0.4 | 0.4 |
| dll | rx | tt | 18.1 | 18.4 | 0.3 | 0.3 |
| dll | rx | ss | 18.1 | 18.4 | 0.3 | 0.3 |
| dll | rx | ff | 18.2 | 18.5 | 0.4 | 0.4 |
| dll | rx | tt_temp_-20 | 18.3 | 18.6 | 0.3 | 0.3 |
| dll | rx | tt_temp_85 | 18.3 | 18.7 | 0.3 | 0.3 |
| dll | rx | ss_temp_-20 | 18.4 | 18.7 | 0.3 | 0.3 |
| dll | rx | ss_temp_85 | 18.5 | 18.8 | 0.3 | 0.3 |
| dll | rx | ff_temp_-20 | 18.6 | 18.9 | 0.3 | 0.3 |
| dll | rx | ff_temp_85 | 18.6 | 18.9 | 0.3 | 0.3 |
| dll | vcmon | tt | 18.8 | 20.7 | 1.8 | 1.8 |
| dll | vcmon | ss | 18.9 | 20.8 | 1.9 | 1.9 |
| dll | vcmon | ff | 18.9 | 20.8 | 1.9 | 1.9 |
| vcdl | drc | - | 0.6 | 0.8 | 0.3 | 0.2 |
| vcdl | faults | vcdl_band3_plate_open | 2.4 | 2.4 | 0.0 | 0.0 |
| vcdl | vcdl | ss_temp_-20 | 0.6 | 2.2 | 1.6 | 0.9 |
| vcdl | vcdl | ff_temp_-20 | 0.6 | 2.3 | 1.7 | 0.9 |
| vcdl | vcdl | tt_temp_-20 | 0.6 | 2.3 | 1.7 | 0.9 |
| vcdl | vcdl | tt_temp_85 | 0.6 | 2.2 | 1.6 | 0.9 |
| vcdl | vcdl | ss_temp_85 | 0.6 | 2.0 | 1.4 | 0.9 |
| vcdl | vcdl | ff_temp_85 | 0.6 | 2.3 | 1.6 | 0.9 |

The chain that sets the wall time is the build and unit tests (0 to 0.6 minutes), the loop at ss (0.6 to 23.4 minutes) and the faults, which signoff runs once every row has been judged (23.4 to 24.5 minutes). The line benches, the loops at tt and ss and the vcdl configuration start at once, and every other bench fits in beside the ss loop. The same run at 1e9ea3a took 1.4 minutes less with about 5% less CPU time in every bench, so the machine's speed moves these figures by a few percent from run to run.

Against 120 CPU-minutes, 50 are left. The transistor loop takes 53.7 CPU-minutes, three quarters of it in device evaluation at 3.5 Newton iterations a time point, and the ss run cannot be shortened further without leaving its fitted residual near the 1 ps settle bound. The rj bench takes 34.6, of which the kick transient is 540 to 600 CPU-s a corner: 20 kicks into each of six nodes need 208 cycles of the path, and its tolerances hold the unkicked scatter at 0.15 to 0.24 ps. The model bench's line tables take most of its 21.3. No row, corner or bench was left out to reach these figures.
