# gotsample datasheet

gotsample is the sampling-clock IP of a CCD analog front end on SKY130 at 1.8 V. It is a zero-delay delay-locked loop that locks at 100 to 200 MHz and holds the whole clock path, from the image processor's clock CKIN to the sample-and-hold switches, at one reference period. The sampling edge, the instant the CK_DATA switches open, therefore lands on the next reference edge whatever the delay of the receiver, the phase generator, the driver and the 0.5 pF of switch gates at the end of each route. The analog core is the ngspice subcircuit `dll_core` in `cells/dll_core.spice`, and the control logic is the SystemVerilog module `dll_ctrl` in `rtl/`, which the integrator places beside it and connects as listed under Pins.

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

The falling edge of CKIN at VDD/2 is the reference edge. RX and the replica receiver RXR both invert, so the detector compares rising edges. The feedback is taken at the far end of the CK_DATA route and returns through RXR, which carries the same buffer loads as RX, so the receiver delay cancels. DLYREF delays the reference side by the terms that make the sampling edge early (the switch turn-off level, RXR's slower input edge and the return route). The line has four switched bands, and the logic chooses one by a search from the shortest delay before it lets the pump close the loop.

## Pins

The IP's pins are those of `dll_core` and `dll_ctrl` together, with the core-to-logic nets kept inside.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD | supply | | 1.71 to 1.89 V |
| VSS | supply | | ground |
| VDDO | supply | | the switch drivers' supply, 1.71 to 1.89 V, from the same board supply as VDD on pads of its own |
| VSSO | supply | | the switch drivers' ground, on pads of its own, tied to VSS on the board |
| VDDL | supply | | the supply of the logic (dll_ctrl), DIV4 and VCMON, 1.71 to 1.89 V, from the same board supply as VDD on pads of its own |
| VSSL | supply | | the logic's ground, on pads of its own, tied to VSS on the board |
| CKIN | input | reference | clock from the image processor, 100 to 200 MHz. Its falling edge at VDD/2 is the reference edge. |
| CK_REF | output | reference, delayed | reference-sample switch clock, high while the line output is high |
| CK_DATA | output | reference, delayed | data-sample switch clock. Its far-end fall through the switch turn-off level is the sampling edge. |
| CK_FB | input | reference, delayed | far end of the CK_DATA route, returned to RXR. It must be tapped at the switches, because the loop aligns the point where it is tapped. |
| RST_N | input | asynchronous | reset of the logic, active low, asserted at once and released on clk_logic |
| CLK_LOGIC | output | clk_logic | CKIN divided by four, the clock of the register port |
| SEL, WE, ADDR[1:0], WDATA[7:0] | input | clk_logic | register port, sampled on the rising edge of CLK_LOGIC |
| RDATA[7:0] | output | clk_logic | read data, registered on a read cycle |
| LOCK | output | clk_logic | the loop is locked at one period |
| CAL_FAIL | output | clk_logic | no band holds the period |

Between the core and the logic the nets below are connected by name. Every input of the logic from the core passes a two-flop synchroniser on clk_logic, except present, which has its own reset synchroniser.

| Net | From | To | Description |
|---|---|---|---|
| band0, band1 | dll_ctrl band[0], band[1] | VCDL | band code, Gray (band 0 = 00, 1 = 01, 2 = 11, 3 = 10) |
| preset | dll_ctrl | CP | drives vc to the top of its window |
| pfd_en | dll_ctrl | PFD | enable request, retimed to ref inside the PFD |
| bias_en | dll_ctrl | BIAS | bias enable |
| clk_logic | DIV4 | dll_ctrl clk | CKIN divided by four |
| low, high | VCMON | dll_ctrl | vc at the floor (0.50 of VDD) or at the top (0.78 of VDD) |
| inlow, inhigh | VCMON | dll_ctrl | vc below the inner floor or above the inner top, with no drift room on that side |
| early, late, harm | LOCKWIN | dll_ctrl | feedback early, feedback late, stage-4 tap sampled high. early is set below and late above the window, fb less ref at LOCKWIN's inputs: -69 to +46 ps at tt, -87 to +48 ps at ss and -57 to +32 ps at ff (lockwin bench, schematic, clean-clone CI run at fef810f). In lock fb sits 12.7 ps ahead at tt, 12.8 ps at ss and 13.8 ps at ff (loop bench, 200 MHz, same run). |
| present | REFMON | dll_ctrl | high while reference edges arrive |
| vc | CP, LF | VCDL | control voltage on the loop capacitor, brought out to a port for the benches. Any load or leakage on it moves the loop, so it stays unconnected. |

## Registers

The port is synchronous to CLK_LOGIC. A cycle with SEL and WE high writes WDATA to ADDR, and a cycle with SEL high and WE low loads RDATA from ADDR at the same edge. RST_N low returns every register to its reset value.

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0 | CONTROL | enable | [0] | read/write | 1 | Bias and search on. Low turns the bias off one cycle later, steps the band down to 0 and holds the sequencer in its bias wait. |
| 0 | CONTROL | restart | [1] | write 1 | 0 | Runs the search again. Reads 0. |
| 0 | CONTROL | force | [2] | read/write | 0 | The search tries the forced band alone. |
| 0 | CONTROL | forced band | [4:3] | read/write | 0 | Band for force, binary |
| 1 | STATUS | lock | [0] | read | 0 | LOCK |
| 1 | STATUS | lost | [1] | read, write 1 to clear | 0 | Sticky. Set as LOCK falls after four flagged cycles, or when the reference stops while locked. |
| 1 | STATUS | cal_fail | [2] | read | 0 | CAL_FAIL |
| 1 | STATUS | edge | [3] | read, write 1 to clear | 0 | Sticky. vc reached the floor or the top while locked or tracking. With lost set it tells that a loss of lock ended in a new search from the window edge. |
| 1 | STATUS | band | [5:4] | read | 0 | Band in use, binary |
| 1 | STATUS | state | [7:6] | read | 0 | 0 reset or bias wait, 1 search, 2 locked or tracking in the locked band after a loss of lock (lock tells which), 3 failed |
| 2 | LOCKCOUNT | count | [7:0] | read/write | 16 | clk_logic cycles with early, late and harm clear before LOCK rises (0 acts as 1) |
| 3 | TIMEOUT | timeout | [7:0] | read/write | 40 | Band timeout in units of 8 clk_logic cycles, and the most flagged cycles that tracking after a loss of lock may take before a new search (0 disables both). The reset value gives 12.8 us at 100 MHz. |

Bits [7:5] of CONTROL read 0.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.8 V within 5% either way (1.71 to 1.89 V) |
| Temperature | -20 to 85 C |
| Reference | 100 to 200 MHz on CKIN, duty 45 to 55% (the range the harmonic check was run over) |
| CKIN edge | 100 to 500 ps from 10 to 90%. Over that range the receiver's residual, and so the static phase error, moves by -3.4 to +7.8 ps at tt, ss and ff and at the eight crossings, skew corners included, each at -20 and 85 C (rx bench, schematic, commit ff7d38f; row ckin_edge_shift within 15 ps). The transistor loop moved by +3.1 ps at sf, 1.71 V, -20 C and +3.6 ps at fs, 1.71 V, 85 C between 100 and 500 ps edges (make loop-skew-edge at b48ecb1, extracted line, schematic blocks). CKIN sees about 15 kOhm to VDD, the receiver's attenuator (117 uA with CKIN low at tt, DC operating point, schematic). |
| Supply network | Three pad pairs from the same 1.8 V board supply: one for the core (VDD, VSS), one for the switch drivers (VDDO, VSSO) and one for the logic (dll_ctrl), DIV4 and VCMON (VDDL, VSSL). Each pin is 0.2 ohm and 1 nH, with 0.5 ohm of on-chip grid a rail between the pad and the block. The IP has its own 61 pF decoupling cell on each rail pair, and the logic switches 3.0 pF a clk_logic cycle (the flow's power report). The loop figures assume this network. The drivers' own pads keep their edge, which at lock lands on the reference edge, off the receivers' ground; on shared rails the sampling edge carried an 18 ps period-2 pattern at ff (loop bench at 0d35753, extracted line, schematic blocks). The logic's own pads keep the current pulse after each clk_logic edge off the path; on the core's rails it set every fourth sampling edge late at 100 MHz, 5.69 ps of deterministic jitter at tt and 7.57 ps at ff, 1.89 V, -20 C, passives high, with 500 ps CKIN edges, against 0.39 and 0.42 ps on its own pads (loop runs at 70bf004 and c4777c5, extracted line, schematic blocks). The f/4 component of the core's rails is then under 0.0001 mV of amplitude at 100 MHz (same runs), against the 2 mV peak-to-peak that the supply-sensitivity row allows. A package with more impedance at a quarter or half of the reference rate raises the deterministic jitter, and one that moves the package resonance near a subharmonic of the reference can raise it several times (122 pF of decoupling gave 6.2 ps at ff). |
| Supply step | A board step of 50 mV in 1 ns while locked is ridden through in the same band, without a search. The model with the path's supply sensitivity from its own decks and LOCKWIN's window measured at the corner (model bench, every corner at -20 and 85 C, at 100 and 200 MHz, clean-clone CI run at fef810f) moves the sampling edge by at most +202 ps after the drop and -205 ps after the step back (ss, -20 C, 100 MHz), keeps it outside the window for at most 130 ns and LOCK low for at most 0.32 us. The transistor loop at ss, 1.71 V, -20 C, 200 MHz moved it to +134.6 ps after the drop and -136.8 ps after the step back, where the model gives 94.5 and 93.9% of the transistors' disturbance, and at 100 MHz to +234.8 and -239.5 ps, where the model gives 86.1 and 87.4% (make loop-supply-step on the tree of 3628ff3, extracted line, schematic blocks). That run counted the cycles outside a window of 50 ps each side, and has not been run with the present LOCKWIN. Rows supply_step_recovery, supply_step_band_kept, supply_step_no_search and supply_step_lock_back. |
| Switch load | 0.5 pF of NMOS switch gates on each of CK_REF and CK_DATA, the bottom-plate switch at the CDS amplifier's summing node with its channel at 0.5 V |
| Routes | about 300 um of 1 um metal3 from each driver to its switches (14 ohm, 76 fF), and about 300 um of 0.4 um metal3 for the CK_FB return (35 ohm, 60 fF), as modelled in `dll_core` |
| Corners run | tt at 1.8 V and 27 C, ss at 1.71 V and 85 C with resistors and capacitors high, ff at 1.89 V and -20 C with both low. The line, model, rx and drv benches run each corner at -20 and 85 C as well. |

## Modes and bring-up

We bring the loop up in the order below. Every step is run by the logic on clk_logic, so the host only releases RST_N and reads STATUS.

- **Reset.** RST_N low holds pfd_en low, preset high and the band at 0, and keeps the bias off. The registers take their reset values.
- **Bias start.** After RST_N rises the bias is enabled (CONTROL.enable resets to 1) and the sequencer waits 16 clk_logic cycles for the bias to start before it begins the search.
- **Band search.** The search starts at band 0, the shortest delay, and moves up one band per clk_logic cycle with pfd_en low and preset high. It then holds preset for four more cycles, so the line passes 20 edges and its band plates settle, and requests pfd_en. The PFD retimes the request to ref, so the first edge that it sees is fb from a path shorter than one period. A band ends when vc reaches the floor (low), when fb trails in the first four cycles after release (the band's shortest path is already past one period), on a lock at two periods, or on the timeout.
- **Harmonic check.** LOCKWIN samples the stage-4 tap of the line on the reference edge. Its level differs between a lock at one period and at two, and lock needs harm clear, so the loop never reports a lock at two periods.
- **Lock.** A band that locks with inlow and inhigh clear is taken. The first band that locks without that drift room is remembered, and the search returns to it when no later band locks with room. LOCK rises after LOCKCOUNT cycles with early, late and harm all clear. From then on the band never changes, and low or high sets STATUS.edge.
- **Loss of lock.** Four cycles in a row with early, late or harm set drop LOCK and set STATUS.lost. The loop goes on tracking in the same band with pfd_en high and no preset, so a supply step or a small rate step is pulled back without a search, and LOCK rises again after LOCKCOUNT cycles with early, late and harm clear, provided vc has the room that the search asks for (inlow and inhigh clear) or the search itself took the band with none. The search runs again from band 0 when vc reaches the floor or the top (STATUS.edge is set too), when harm is set, when flagged cycles reach the band timeout, or when the loop settles in the band without that room, as after a large step of the reference rate. When the reference stops, REFMON drops present within 30 to 100 ns, which clears LOCK and holds the sequencer in reset asynchronously because clk_logic stops with the reference. The registers keep their values, and the search starts again when the reference returns. A write of CONTROL.restart also runs the search again.
- **Forced band.** With CONTROL.force set, the search tries the band in CONTROL.forced band alone, and either locks there or raises CAL_FAIL.
- **Calibration failure.** CAL_FAIL means that no band holds the period. It is also raised in band 0 when vc is still at the top eight cycles after release, which means that the reference is too fast. The logic stays in the failed state until a restart, CONTROL.enable low or RST_N.

## Figures

The table below holds every row of the specification and of the project's own configuration, with the limit, the worst figure over every corner and temperature that signoff ran, the corner where it fell, and what the bench simulated. The line, model, loop and rj benches simulate the extracted netlist of the drawn line (capacitance only) with every other block from its schematic and estimated wire loads between blocks. The block benches and the mismatch bench are schematic, the logic rows come from the RTL, and the flow rows from the routed logic. The status is signoff's own. Because `signoff/dll.toml` is of kind models, signoff calls every figure of it "on the schematic", and the Source column says what the bench really simulated. Stretch rows gate nothing, and a row that is still open carries its reason from `signoff/pending`.

<!-- datasheet figures begin -->
Generated by `build/bin/datasheet` (`make datasheet`) from the sign-off run folders `build/signoff/dll` (verdict OPEN) and `build/signoff/vcdl` (verdict PASS) at commit fef810f. Edit the generator, not the lines between the markers.

| Row | Measures | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|---|
| range_short | shortest receiver-to-sampling-edge delay, band 0 at the fast end of control, 0.5 pF switch load (line bench, transistors) | at most 5 ns | 4.2364 ns | ss 1.71 V, 85 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| range_long | longest receiver-to-sampling-edge delay, band 3 at the slow end of control (line bench, transistors) | at least 10 ns | 12.174 ns | ff 1.89 V, 85 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| band_overlap | least overlap of adjacent bands, as a share of the narrower band's delay span (line bench, transistors) | at least 10 % | 48.615 % | ff 1.89 V, 85 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| static_phase_error | mean sampling edge minus reference edge over the last 20 cycles at 200 MHz (transistor loop run) | at least -100, at most 100 ps | -2.4558 ps | ff 1.89 V, -20 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| phase_error_spread | static phase error shift from mismatch, from the receiver and replica, detector, pump and driver benches | at least -60, at most 60 ps | -42.667 ps | tt 1.8 V, 27 C, 3sigma of 30 samples | mismatch bench, schematic blocks | met on the schematic |
| deterministic_jitter | peak-to-peak sampling-edge error over the last 20 cycles after settling at 200 MHz (transistor loop run) | at most 15 ps | 0.72039 ps | ff 1.89 V, -20 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| random_jitter | 10 kHz to 50 MHz at 100 MHz; an estimate from .noise and simulated sensitivities of the block benches | at most 10 ps rms | 8.1045 ps rms | ff 1.89 V, -20 C | rj bench, estimate from simulated sensitivities and device noise: extracted line, schematic blocks | met on the schematic |
| bandwidth_low | least loop bandwidth over 100 to 200 MHz and every band that locks (model) | at least 0.5 MHz | 0.90907 MHz | ss 1.71 V, 85 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| bandwidth_high | greatest loop bandwidth over 100 to 200 MHz and every band that locks (model) | at most 5 MHz | 3.5387 MHz | ff 1.89 V, -20 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| lock_time | reset release to lock at 100 MHz, band search included (model) | at most 10 us | 4.91 us | tt 1.8 V, 85 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| power | supply power at 200 MHz in lock, switch load included (transistor loop run) | at most 6 mW | 4.4433 mW | tt 1.8 V, 27 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| static_phase_error_slow_extracted | as static_phase_error, with the drawn blocks extracted | at least -50, at most 50 ps | -0.3463 ps | ss 1.71 V, 85 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic (stretch) |
| random_jitter_stretch | as random_jitter | at most 6 ps rms | 8.1045 ps rms | ff 1.89 V, -20 C | rj bench, estimate from simulated sensitivities and device noise: extracted line, schematic blocks | missed on the schematic (stretch) |
| lock_typical | 1 when the transistor loop started near lock with a phase error settles and holds lock at 200 MHz | at least 1 | 1 | tt 1.8 V, 27 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| lock_every_corner | as lock_typical, at every corner | at least 1 | 1 | tt 1.8 V, 27 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| model_agreement | largest gap between model and transistor phase-error responses to the same phase step, as a share of the step | at most 20 % | 3.7985 % | ss 1.71 V, 85 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| logic_bench | failed checks of the self-checking bench that closes the loops around the model | at most 0 | 0 | no corner | logic bench, Verilated RTL around the model | met |
| logic_cases | cases run by the logic bench, one of them a calibration that can't succeed | at least 4 | 47 | no corner | logic bench, Verilated RTL around the model | met |
| logic_reset | outputs unknown at any checked cycle after reset | at most 0 | 0 | no corner | reset test, RTL in Icarus | met |
| flow_violations | routing DRC and antenna violations after the kit's stock OpenROAD flow | at most 0 | 0 | no corner | routed logic (OpenROAD flow) | met |
| setup_slow | worst setup slack at the slow corner, 5% derate | at least 0 ns | 1.381 ns | no corner | routed logic (OpenROAD flow) | met |
| hold_slow | worst hold slack at the slow corner, 5% derate | at least 0 ns | 0.3011 ns | no corner | routed logic (OpenROAD flow) | met |
| setup_fast | worst setup slack at the fast corner, 5% derate | at least 0 ns | 1.8075 ns | no corner | routed logic (OpenROAD flow) | met |
| hold_fast | worst hold slack at the fast corner, 5% derate | at least 0 ns | 0.0984 ns | no corner | routed logic (OpenROAD flow) | met |
| flow_derate | on-chip variation derate applied, early and late | at least 5 % | 5 % | no corner | routed logic (OpenROAD flow) | met |
| search_locks_everywhere | frequencies from 100 to 200 MHz in 1 MHz steps where the search from reset does not lock at one period (model; design review, findings 17 and 23) | at most 0 | 0 | tt 1.8 V, -20 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| late_step_sign | a reference phase step of 3% of the period made while locked, with fb trailing, is pulled back on every one of the first five cycles without a slip (design review, finding 25) | at least 1 | 1 | tt 1.8 V, 27 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| switch_headroom | supply less the switch turn-off level Vcm + Vth, so the sampling switch conducts and opens on the steep part of its gate edge (design review, finding 19) | at least 0.3 | 0.34968 | ss 1.71 V, -20 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| band_plate_drift | move of the mean of the band plates that a step down to the 200 MHz lock band switched off (stages 1 and 5), from 16 cycles after the step to the 60th, at 200 MHz; floating plates climbed about 8 mV over 40 such cycles and moved the sampling edge 1.6 ps (design review, finding 40) | at least -2, at most 2 mV | 0.22984 mV | ff 1.89 V, -20 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| band_plate_low | lowest level of those plates over the same cycles, against the line's VSS; at or above it the switch's drain junction is never forward-biased (design review, finding 40) | at least 0 V | 0.14188 V | ff 1.89 V, 85 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| band_plate_path_drift | move of the line's output phase over the same cycles, mean of the last five edges less that of the first five (design review, finding 40) | at least -1, at most 1 ps | 0.26249 ps | ff 1.89 V, -20 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| supply_sensitivity | path delay change per mV of supply rise at a 5 ns path (lock at 200 MHz), vc held against VSS. The deterministic-jitter budget gives 8 ps peak-to-peak to supply ripple at f/4, and the core rails are allowed 2 mV peak-to-peak of that ripple (row supply_ripple_f4), so the bound is 8 ps over 2 mV (design review, finding 37) | at least -4, at most 4 ps/mV | -2.6007 ps/mV | ss 1.71 V, -20 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| supply_sensitivity_long | as supply_sensitivity at a 10 ns path (lock at 100 MHz), where the line's share of the path and its bias current's share from the supply are largest (design review, finding 38) | at least -4, at most 4 ps/mV | -3.5628 ps/mV | ss 1.71 V, -20 C | line bench, transistors: extracted line, schematic blocks | met on the schematic |
| supply_step_recovery | time from a 50 mV supply step in 1 ns while locked, down and then back up, to the last sampling edge outside LOCKWIN's window, at 100 and 200 MHz, with the path's supply sensitivity measured at each lock point (model; design review, finding 37) | at most 2 us | 0.13 us | tt 1.8 V, 85 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| supply_step_band_kept | band changes after the supply steps of supply_step_recovery (model) | at most 0 | 0 | tt 1.8 V, -20 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| supply_step_no_search | restarts of the search (preset applied again) after the supply steps of supply_step_recovery (model) | at most 0 | 0 | tt 1.8 V, -20 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| supply_step_lock_back | LOCK high again 3 us after each supply step of supply_step_recovery (model) | at least 1 | 1 | tt 1.8 V, -20 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| deterministic_jitter_100mhz | as deterministic_jitter at 100 MHz: peak-to-peak sampling-edge error over the last 20 cycles after settling (transistor loop run). With DIV4, VCMON and the logic on the core's rails, every fourth edge sat about 8 ps late there (design review, finding 46) | at most 15 ps | 0.24444 ps | tt 1.8 V, 27 C | loop bench at 100 MHz, transistors: extracted line, schematic blocks | met on the schematic |
| bandwidth_typical | greatest loop bandwidth over 100 to 200 MHz at tt, -20 C (model). ff reads 1.41 times tt there (4.11 against 2.90 MHz, clean-clone CI run at dcdc5a6), so tt must stay under 5 MHz over 1.41, about 3.5 MHz, for ff to stay inside bandwidth_high. It moves with the loop capacitor and the pump current (design review, finding 30) | at most 3.5 MHz | 2.7512 MHz | tt 1.8 V, -20 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| supply_sensitivity_lock | path delay change per mV of supply rise at the lock points of the model's sweep from 100 to 200 MHz: at 100 and 200 MHz and at the lowest frequency that locks in each band, vc held against VSS (model bench's supply decks). The bound is supply_sensitivity's, which holds a 5 and a 10 ns path in the lowest band alone | at least -4, at most 4 ps/mV | -4.2672 ps/mV | ss 1.71 V, -20 C | model, fitted to block decks: extracted line, schematic blocks | missed on the schematic, pending: the path reads -4.19 ps/mV at the model's 100 MHz lock point (band 2) at ss, 1.71 V, -20 C in the clean-clone CI run at 47b417b (extracted line, schematic blocks), above the 4 ps/mV bound, and the crossings at 00aefaa read -4.92 (ss_passives_low, 85 C) and -6.04 and -4.69 ps/mV (sf at -20 and 85 C), each at the 100 MHz lock; the cause is the core inverters, which share in setting the stage current at band 2's fast end (Design failures, Supply sensitivity); core inverters 1.5 times wider (commit ecc3f37, drawn and clean in DRC and LVS) met the row at every corner and temperature (worst -3.16 ps/mV at ss, -20 C, model bench, extracted line) but are not taken, because with them the rj bench counting five edges after a bias kick read 10.11 ps at ss against random_jitter's 10 ps (run at 2faa6b1), and with one edge counted it refused the run at ss on its doubled-kick check |
| supply_ripple_f4 | amplitude of the f/4 component of core VDD less core VSS over the loop's power window at 200 MHz, with the package and grid model and the logic's clock-rate current (2 mV peak-to-peak, the ripple that supply_sensitivity assumes) | at most 1 mV | 0.00010787 mV | ff 1.89 V, -20 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| pfd_through_zero | net pump charge has the sign of the phase error through zero, so the reset polarity lets current flow (first review, finding 3) | at least 1 | 1 | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pfd_monotonic | transfer curve of detector and pump monotonic from -300 to +300 ps, including +-2 ps (no dead zone) | at least 1 | 1 | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pfd_offset | phase error at which the detector and pump deliver no net charge (static phase error budget of detector and pump) | at least -30, at most 30 ps | -7.891 ps | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pfd_through_zero_floor | as pfd_through_zero with vc held at the VCMON floor (tap 25 of 50), checked at -300, -20, +20 and +300 ps | at least 1 | 1 | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pfd_offset_floor | as pfd_offset with vc held at the VCMON floor (tap 25 of 50), from one pump pulse a phase point | at least -30, at most 30 ps | 2.8861 ps | ff 1.89 V, -20 C | pfd bench, schematic | met on the schematic |
| pfd_through_zero_inner_floor | as pfd_through_zero with vc held at the VCMON inner floor (tap 28), checked at -300, -20, +20 and +300 ps | at least 1 | 1 | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pfd_offset_inner_floor | as pfd_offset with vc held at the VCMON inner floor (tap 28), from one pump pulse a phase point | at least -30, at most 30 ps | -5.9226 ps | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pfd_through_zero_inner_top | as pfd_through_zero with vc held at the VCMON inner top (tap 36), checked at -300, -20, +20 and +300 ps | at least 1 | 1 | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pfd_offset_inner_top | as pfd_offset with vc held at the VCMON inner top (tap 36), from one pump pulse a phase point | at least -30, at most 30 ps | -6.718 ps | ff 1.89 V, -20 C | pfd bench, schematic | met on the schematic |
| pfd_through_zero_top | as pfd_through_zero with vc held at the VCMON top (tap 39), checked at -300, -20, +20 and +300 ps | at least 1 | 1 | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pfd_offset_top | as pfd_offset with vc held at the VCMON top (tap 39), from one pump pulse a phase point | at least -30, at most 30 ps | -4.8408 ps | ff 1.89 V, -20 C | pfd bench, schematic | met on the schematic |
| pfd_end_skew | dn falling less upb rising through VDD/2 with ref and fb aligned, the end edges of the two gates that switch current onto vc; at equal currents a skew s moves the zero by s, so it may take a third of pfd_offset's 30 ps, which leaves the rest to pump mismatch (3% of a reset pulse under 300 ps, about 9 ps) and to the move of the zero across the vc window | at least -10, at most 10 ps | -1.41 ps | ss 1.71 V, 85 C | pfd bench, schematic | met on the schematic |
| pfd_retime | after a release request between ref and fb, the first pump pulse is dn, because the release is retimed to ref (second review, case 1) | at least 1 | 1 | tt 1.8 V, 27 C | pfd bench, schematic | met on the schematic |
| pump_match | largest up/down current mismatch over the vc window | at most 3 % | 0.13426 % | ff 1.89 V, -20 C | cp bench, schematic | met on the schematic |
| pump_current | pump up current in mid-window at the corner; the loop bandwidth scales with it, and the model put the bandwidth at 1.34 to 3.38 MHz over every corner and both temperatures with 18.8 to 21.6 uA at the corners (model and pump benches, extracted line, clean-clone CI run at 435a9c4), so the current may move 0.37 to 1.48 times before a bandwidth row is crossed | at least 12, at most 27.5 uA | 12.963 uA | ss 1.71 V, 85 C | cp bench, schematic | met on the schematic |
| bias_startup | the bias leaves the zero-current state from a supply ramp | at least 1 | 1 | tt 1.8 V, 27 C | bias bench, schematic | met on the schematic |
| receiver_residual | what DLYREF leaves of the early terms (switch turn-off level, RXR input slew, return route) with a 100 ps CKIN edge from 10 to 90%; late is positive (first review, finding 2) | at least -30, at most 30 ps | 9.239 ps | ss 1.71 V, 85 C | rx bench, schematic | met on the schematic |
| receiver_residual_slow_edge | receiver_residual with the slowest CKIN edge the datasheet allows, 500 ps from 10 to 90% (design review, finding 36) | at least -30, at most 30 ps | 10.77 ps | ff 1.89 V, 85 C | rx bench, schematic | met on the schematic |
| ckin_edge_shift | move of the receiver's residual, and so of the static phase error, from a 100 ps to a 500 ps CKIN edge (10 to 90%); RXR always sees the far end's fast edge, so only a receiver whose delay ignores the input edge keeps the replica cancelling it (design review, finding 36) | at least -15, at most 15 ps | -2.87 ps | ss 1.71 V, -20 C | rx bench, schematic | met on the schematic |
| fixed_path | CKIN to the far-end sampling edge without the line, budget for the range at ss 85 C (first review, finding 11) | at most 800 ps | 623.63 ps | ss 1.71 V, 85 C | drv bench, schematic | met on the schematic |
| switch_nonoverlap | smaller of the two far-end gaps at the switch turn-off level Vcm + Vth, each from one phase's switches opening to the other's closing (CK_DATA falling to CK_REF rising, CK_REF falling to CK_DATA rising), with the 0.5 pF switch loads | at least 100 ps | 211.32 ps | ff 1.89 V, -20 C | drv bench, schematic | met on the schematic |
| harmonic_flag | wrong harm readings over one- and two-period lock at 100 and 200 MHz with 45, 50 and 55% CKIN duty (second review, case 2) | at most 0 | 0 | tt 1.8 V, 27 C | lockwin bench, schematic | met on the schematic |
| lock_window | wrong early and late readings with fb 100 ps early, 100 ps late and aligned with ref at LOCKWIN's inputs, ref and fb driven and loaded as in the core, and window edges not found inside their searches | at most 0 | 0 | tt 1.8 V, 27 C | lockwin bench, schematic | met on the schematic |
| lock_point_in_window | least distance of the settled fb-to-ref skew at the detector inputs, over the last 20 cycles at 200 MHz, from LOCKWIN's early and late edges measured at the corner with ref and fb driven as in the core (transistor loop run). The detector and pump hold fb at their zero, so 32 ps, the spread of that zero at 3 sigma at tt (detector and pump terms of the mismatch bench), keeps LOCKWIN clear at a settled lock on a mismatched part | at least 32 ps | 39.929 ps | ff 1.89 V, -20 C | loop bench, transistors: extracted line, schematic blocks | met on the schematic |
| lock_point_in_window_100mhz | as lock_point_in_window at 100 MHz (transistor loop run) | at least 32 ps | 58.012 ps | tt 1.8 V, 27 C | loop bench at 100 MHz, transistors: extracted line, schematic blocks | met on the schematic |
| lock_points_in_window | as lock_point_in_window for the model's settled sampling-edge error at every lock point of its sweep from 100 to 200 MHz, against the window that the model bench measures at the corner (model) | at least 32 ps | 40.472 ps | ff 1.89 V, -20 C | model, fitted to block decks: extracted line, schematic blocks | met on the schematic |
| vc_floor | VCMON floor as a share of VDD (first review, finding 8) | at least 0.49, at most 0.51 | 0.49946 | ff 1.89 V, -20 C | vcmon bench, schematic | met on the schematic |
| vc_top | VCMON top as a share of VDD | at least 0.77, at most 0.79 | 0.78055 | ff 1.89 V, -20 C | vcmon bench, schematic | met on the schematic |
| vcmon_kick | largest disturbance of vc on the loop capacitor from a VCMON clock edge | at most 0.1 mV | 0.0013373 mV | ff 1.89 V, -20 C | vcmon bench, schematic | met on the schematic |
| reference_timeout | reference edges stopped to present falling (first review, finding 10) | at least 30, at most 100 ns | 39.542 ns | ff 1.89 V, -20 C | refmon bench, schematic | met on the schematic |
| reference_false_drops | present falling while reference edges run at 100 and 200 MHz | at most 0 | 0 | tt 1.8 V, 27 C | refmon bench, schematic | met on the schematic |
| logic_clock_ratio | clk_logic period over the reference period at 200 MHz | at least 4, at most 4 | 4 | tt 1.8 V, 27 C | div4 bench, schematic | met on the schematic |
| logic_clock_ratio_100 | as logic_clock_ratio, at 100 MHz | at least 4, at most 4 | 4 | tt 1.8 V, 27 C | div4 bench, schematic | met on the schematic |
| logic_clock_ratio_250 | as logic_clock_ratio, at 250 MHz | at least 4, at most 4 | 4 | tt 1.8 V, 27 C | div4 bench, schematic | met on the schematic |
| line_alone_overlap | least overlap of adjacent bands of the delay line alone, as a share of the narrower band's span, extracted from its layout (vcdl bench) | at least 10 % | 49.193 % | ff 1.89 V, 85 C | vcdl bench, extracted layout | met |
<!-- datasheet figures end -->

Random jitter is an estimate from simulated impulse sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The jitter of a noiseless run is never given as random jitter.

### Mismatch

The static phase error's spread from mismatch is bounded on both sides: phase_error_spread holds the mean less three sigma and the mean plus three sigma within 60 ps. The table gives each term the mismatch bench sums (receiver and replica, driver, detector, pump) and their sum over the same samples at tt. The mean carries each term's systematic part. With the mismatch switched off the same deck gives -1.26 ps (rx_ps 34.79, drv_ps -21.81, pfd_ps -14.31, pump_ps 0.08 ps; `signoff sim signoff/dll.toml mismatch --corner tt --samples 0` at 0c19f11, schematic), within half a standard error of the samples' mean.

<!-- datasheet mismatch begin -->
Generated by `build/bin/datasheet` (`make datasheet`) from the mismatch bench's samples in `build/signoff/dll/spec/mismatch` (mismatch bench, schematic blocks) at commit fef810f.

| Term | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| rx_ps | 30 | 34.18 ps | 12.19 ps | -2.40 ps | 70.77 ps | 4.91 ps | 56.05 ps |
| drv_ps | 30 | -21.83 ps | 0.10 ps | -22.12 ps | -21.54 ps | -22.02 ps | -21.66 ps |
| pfd_ps | 30 | -13.90 ps | 7.74 ps | -37.12 ps | 9.33 ps | -28.26 ps | 4.03 ps |
| pump_ps | 30 | 0.24 ps | 6.94 ps | -20.59 ps | 21.07 ps | -11.70 ps | 15.00 ps |
| spe_ps | 30 | -1.31 ps | 13.79 ps | -42.67 ps | 40.05 ps | -29.72 ps | 23.54 ps |
<!-- datasheet mismatch end -->

## Switch clocks

CK_REF and CK_DATA are timed at the far end of their routes, where each drives 0.5 pF of switch gates, by the drv bench on the schematic at every corner and at -20 and 85 C. High times and gaps are taken where the clocks cross the switch turn-off level Vcm + Vth. A high time is then how long the switches of that phase conduct, and a gap is how long both phases' switches stay open between one phase opening and the other closing. Rise and fall times run between 10 and 90% of the supply. The table gives the worst of each figure over those runs and the run where it fell. Row switch_nonoverlap holds the smaller gap, and row fixed_path the path to the sampling edge.

<!-- datasheet switch clocks begin -->
Generated by `build/bin/datasheet` (`make datasheet`) from the drv bench's runs in `build/signoff/dll/spec/drv` (drv bench, schematic) at commit fef810f.

| Figure | Measures | Worst | Corner |
|---|---|---|---|
| ref_high_ps | shortest CK_REF high time, rising to falling through the turn-off level | 2258.7 ps | ss 1.71 V, -20 C |
| data_high_ps | shortest CK_DATA high time, rising to falling through the turn-off level | 1931.7 ps | ss 1.71 V, -20 C |
| gap_ref_rise_ps | shortest gap from CK_DATA falling to CK_REF rising through the turn-off level | 211.3 ps | ff 1.89 V, -20 C |
| gap_data_rise_ps | shortest gap from CK_REF falling to CK_DATA rising through the turn-off level | 220.2 ps | ff 1.89 V, 85 C |
| ref_rise_ps | slowest CK_REF rise, 10 to 90% | 222.4 ps | ss 1.71 V, -20 C |
| ref_fall_ps | slowest CK_REF fall, 90 to 10% | 98.4 ps | ss 1.71 V, 85 C |
| data_rise_ps | slowest CK_DATA rise, 10 to 90% | 242.1 ps | ss 1.71 V, -20 C |
| data_fall_ps | slowest CK_DATA fall, 90 to 10% | 108.8 ps | ss 1.71 V, 85 C |
<!-- datasheet switch clocks end -->

## Area

The drawn line takes signoff's own figure from its layout, and the decoupling cell is counted by the size of its array of fingers. Every other block is an estimate by `build/bin/cellarea` (`src/datasheet/area.cpp`), which sums the drawn area of the devices of each subcircuit in `cells/` and multiplies it by a routing factor of 5.2. The device area is W times L times the parallel count for each MOSFET plus 2 um2 a device for its contacted diffusions and gate contact, W times L for each MIM capacitor and each kit resistor, and the LEF size of each kit standard cell. The factor of 5.2 is the drawn line's area over its own device sum from the same program as the line was first drawn (3,240 over 620 um2), since the line is the only block drawn in this kit by this team so far. The estimate is pessimistic for the loop capacitor, whose two MIM plates need little more than their rings. VCMON is the largest estimate because of its res_high_po ladder, the tail resistors of its four preamplifiers and its MIM capacitors. The logic's area comes from the flow's area_um2 once the flow has run.

The decoupling cell is one regular array of 256 nfet fingers of 6 x 5 um with no routing between them, so it takes no routing factor. We size it from the PDK's layout rules for a near-square grid of 16 x 16 fingers:

- Along a row each finger takes its gate length plus one contacted diffusion of 0.29 um (a 0.17 um contact 0.055 um from each gate, rounded up to the length that the cells' ad and as values use), and the row ends with one more.
- Across the rows each row takes its width plus 0.27 um to a tap. Rows pair up on a shared gate contact strip of 0.55 um (a 0.17 um poly contact 0.19 um from the diffusion on each side).
- A contacted tap strip of 0.41 um runs between the pairs and around the array as its guard ring, 0.27 um from the diffusion. Every finger is then within about 6 um of a tap, well inside the 15 um latch-up rule.

One cell comes to 86.3 by 108.4 um, or 9,355 um2 against its 8,192 um2 of devices. The metal1 straps run over the fingers and add no area. The cell's damping resistor, a kit poly resistor, is counted as in the other blocks, at its device area times the routing factor.

<!-- datasheet area begin -->
Generated by `build/bin/datasheet` (`make datasheet`) with the device sums and the decoupling cell's array estimate of `src/datasheet/area.cpp` (as `build/bin/cellarea` prints them) from `cells/*.spice`, the drawn line from `build/signoff/vcdl` and the logic from the flow's area_um2 in `build/signoff/dll`, at commit fef810f.

| Block | Instances | Devices each | Device area each (um2) | Area (um2) | Source |
|---|---|---|---|---|---|
| rx | 2 | 37 | 306 | 3,182 | estimate from device areas |
| buf | 8 | 4 | 9 | 394 | estimate from device areas |
| dlyref | 1 | 4 | 9 | 49 | estimate from device areas |
| vcdl | 1 | 167 | 669 | 3,904 | drawn, signoff's vcdl.area_um2 |
| pfd | 1 | 54 | 149 | 773 | estimate from device areas |
| cp | 1 | 74 | 902 | 4,692 | estimate from device areas |
| lf | 1 | 2 | 1,383 | 7,194 | estimate from device areas |
| bias | 1 | 15 | 184 | 955 | estimate from device areas |
| vcmon | 1 | 203 | 2,387 | 12,414 | estimate from device areas |
| lockwin | 1 | 32 | 139 | 721 | estimate from device areas |
| refmon | 1 | 24 | 219 | 1,140 | estimate from device areas |
| div4 | 1 | 26 | 56 | 290 | estimate from device areas |
| phgen | 1 | 18 | 41 | 211 | estimate from device areas |
| drv | 1 | 40 | 112 | 580 | estimate from device areas |
| decap | 3 | 257 | 8,480 | 32,557 | estimate from its 16 x 16 array of fingers |
| logic |  |  |  | 5,742 | routed logic, the flow's area_um2 |
| total | | | | 74,796 | estimate |
<!-- datasheet area end -->

`build/bin/cellarea $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef cells/*.spice` prints the same sums for every subcircuit, and the array estimate for the decoupling cell.

## Plots

The tuning curves are the path delay from CKIN to the sampling edge against vc for each band at tt, 1.8 V and 27 C. They come from the line table that the loop bench measured on the extracted line in the clean-clone CI run at commit 435a9c4 (`plots/tuning.gp`). The dashed line marks one period at 200 MHz and the dotted line one period at 100 MHz.

![Tuning curves at tt](../plots/tuning_tt.png)

The lock transient is the transistor loop run at tt and 200 MHz on the extracted line in the clean-clone CI run at commit fef810f (`plots/lock.gp`). The loop starts 1% short of one period with vc held, and the path settles from its operating point over the first edges, so the detector is released after the twelfth reference edge. The loop then settles within about 60 cycles. Near cycle 102 the reference is stepped by 3% of a period early, which the late-step check follows.

![Lock transient at tt](../plots/lock_tt.png)

The drawn line is rendered from `build/layout/vcdl.gds` by `make layout-plot`. The bias and its bleed (an NMOS over a res_high_po) sit at the left, the ten stages in a row with their band capacitors below them, and the band decode and the buffers at the top.

![Drawn delay line](../plots/vcdl_layout.png)

The phase noise by source at ss, 1.71 V, 85 C, the worst corner, is drawn by `plots/phase_noise.gp` from the rj bench's run at commit b7795b1 (`make rj`), when the bench still ran outside CI. CI now runs it at every corner, and its figures in the table above come from the run that the table names. It is an estimate from simulated sensitivities and device noise of the extracted line and the schematic blocks. The line's bias and stages carry almost all of it, and the pump dominates below about 30 kHz.

![Phase noise at ss](../plots/phase_noise_ss.png)

## Changes from the published scheme

The scheme is the delay compensation of *CMOS Analog Front End for CCD Image Sensors* (Kim and Nam, 2009, in Korean, cited in translation), section II.1.C. There a DLL cancels the delay of the clock path from the image processor to the sample-and-hold circuits, which includes a level shifter from the processor's 1.8 V clock to the 3.3 V analog supply, in a 0.35 um process. We carried it to SKY130 with these changes:

- **1.8 V throughout, no level shifter.** The analog front end runs from the same 1.8 V as the processor's clock, so the level shifter and its delay are gone.
- **Switched bands.** One starved line cannot cover 100 to 200 MHz over process, supply and temperature with a drawn line that runs at about 0.6 of its schematic speed, so three groups of MIM loads switched by a Gray code give four overlapping bands.
- **Far-end feedback through a replica receiver.** The feedback is taken at the far end of the CK_DATA route and returns through RXR, a copy of the input receiver with the same loads. The loop then holds the receiver, line, phase generator, driver and route at one period, and DLYREF cancels the terms that still make the sampling edge early.
- **Search from the shortest delay with a harmonic check.** A DLL can settle at two periods. The logic searches the bands from the shortest delay, ends a band whose shortest path is already past one period, and takes a lock only with the stage-4 tap showing one period.

The design reviews (doc/design_review.rst) changed the plan further. The main changes and their reasons are below.

- The PFD enable is retimed to ref and released only with the path shorter than one period, because the detector otherwise pairs the wrong edges in its first cycle and drives the line to one end.
- The sampling edge is the far-end crossing of the switch turn-off level with real switches as the load, and the switch channel sits at 0.5 V, because a switch at 0.9 V never conducted at ss and a VDD/2 crossing hides about 100 ps of early terms.
- VCMON stops vc at a floor, which keeps the starving devices in strong inversion, and at a top. Without the floor the loop locked in weak inversion, where the bandwidth left its window.
- The band never changes while locked, and the search prefers a lock point with drift room on both sides, because any band step throws the sampling edge by at least the band overlap.
- REFMON clears LOCK when the reference stops, because clk_logic stops with it and LOCK would otherwise stay high.
- The receiver compares CKIN, attenuated toward VDD by equal res_high_po units, with a resistor tap of VDD through resistor-loaded NMOS pairs, because an inverter receiver's trip rests on its P/N ratio, and with a slow CKIN edge at the kit's skew corners RX and RXR then no longer cancel (+33.2 and -35.3 ps of shift at sf and fs, rx bench at da43f1c, schematic).
- The line's starving devices set the current over the whole window and the loop capacitor was re-centred, because the first line's gain fell about ten times across a band and no capacitor met both bandwidth rows.
- The band code is Gray and changes only with pfd_en low, one band a cycle, because a step through an intermediate code closed floating plates onto the line and slowed the first edge by up to 12 ns.
- The detector has flip-flops of our own with every timed device at least four times the minimum area, and parallel devices carry mult, because the kit flip-flops put the mismatch spread at 88 ps against 60.
- The transistor loop run pairs edges by index, records harm and fits only the tail of the response, because nearness pairing read a lock at two periods as a lock.
- The line's stage was redrawn with hand-drawn MIM plates in a metal3 ring beside the transistors and less wiring on each stage node, because the first drawing ran at 0.43 of the schematic speed in band 0 and would have missed the shortest-delay row at ss.
