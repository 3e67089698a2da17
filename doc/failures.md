# Design failures

Each entry is a failure met while the first-cut blocks and the loop were built: what failed, the cause, and the fix. Figures are from schematic simulations.

## Delay line

- **Wrong edges paired at ss, -20 C.** The slowest points of the line's block bench came out one clock period long. The first pulse is lost while the floating band-capacitor plates settle from the operating point, so output edge n answered input edge n+1. The clock half period now exceeds each band's longest delay, and each delay is measured from the second input edge.
- **First edge after the operating point is slow.** Rise and fall delays differed by up to 12 ns on the first wide pulse. A bottom plate whose switch is open starts at 0 V, so on the first falling edge it clamps through the switch junction and loads the stage with the whole capacitor. Benches measure after warm-up cycles. In the loop this costs one slow edge per stage after a band step.
- **Switched-off band plates drifted for a hundred cycles (transistor loop at ff, -20 C in band 2 on the supply network, extracted line).** An open switch left its plate floating. The plate follows its stage node through the capacitor, so every falling edge pulled it below ground until the switch's drain junction clamped it, and its mean climbed from 0.31 V at cycle 2 to 0.46 V at cycle 100, still rising, while the sampling edge moved +1.6 ps over the last 40 cycles. Each plate now has a minimum PMOS bypass to its stage node, gated by its band's switch line, so a switched-off plate is tied to the node while the node is high and never falls below VSS. Over 44 cycles after a band step its mean moves by at most 0.12 mV and its lowest level is +0.14 to +0.18 V (line bench at every corner and both temperatures, extracted line, clean-clone CI run at 25d554d).
- **The bypasses slowed band 0 by a quarter (line bench, extracted line, scratch run).** A plate tied to its stage node loads it with its whole parasitic capacitance, about 2 fF to VSS, VDD and the switch lines, where a floating plate loaded it only in series with its capacitor, and each bypass adds its gate and junctions. Band 0's delays rose 23 to 28%, band 3's 3 to 4%, and the shortest path at ss, 85 C reached 4.83 ns against at most 5 ns (3.87 ns before). The starving devices now carry 2.5 times the replica current instead of twice (PMOS 7/0.7, NMOS 2.5/1). The shortest path is then 2.08 to 4.08 ns and the longest 12.06 to 41.41 ns.
- **The supply steps read an unsettled first plateau (line bench at tt, ss and ff with the wider starving devices, extracted line).** The line's bias settles from its operating point over about five edges at the loop's rate (the path moved 17 ps at ff, -20 C from the second edge to the sixth), and the step down was read against the second edge, so the two steps disagreed by 0.5 to 1.3 ps/mV at four of six points and the bench stopped. The first plateau is now read after six periods.
- **Band overlap at ff, 85 C is thin.** Bands 0 and 1 overlap by 13.7% of the narrower span in the line's block bench (20% was the design target, 10% the limit). Closed by the redrawn line below: at least 23% at every corner and temperature (line bench).
- **Delay gain varies about seven times inside a band.** d(ln delay)/d(vc) runs from about 3.2 per V at the floor to 0.4 per V at the top, because the core inverter, not the starving device, limits the current near the top. Closed by the redrawn line below.
- **ss, -20 C is near threshold at the vc floor.** In band 0 the delay rose from 2.8 to 6.5 ns between 0.57 and 0.50 of VDD. The redrawn line's replica keeps the starving devices in strong inversion there.

- **Line gain fell tenfold inside a band (first line).** The starving NMOS (1/0.3) was no weaker than the core NMOS (0.6/0.15), so the core inverter set the current near the window top and d(ln D)/d(vc) in band 3 fell from 5.2 to 0.52 per V at tt. The line was redrawn: one replica branch sets both starving gates at twice its current, and the core inverters are 2.5 times wider. d(ln D)/d(vc) now falls about 1.8 times from floor to top, and Icp*(d ln D/d vc) spans 1.8 times over the lock points the search reaches (line-alone decks, schematic).
- **Replica in triode at the window top.** An ordinary PMOS diode (|Vt| about 1 V) held vp at 0.4 to 0.8 V, so the vc device left saturation near the top. The diode and mirrors are low-Vt PMOS.
- **Core-limited current with mirrored starving.** In band 3 at tt, 85 C the gain still fell from 1.87 to 0.81 per V with the old core inverters. They are now 2.5 times wider.
- **vp settled slower than the line table's steps.** With a 10 x 10 um MIM on vp and large PMOS gates, vp took about 10 ns to follow a vc step, so the first vc step of a 10 to 16 ns table was read unsettled and band 0 showed a low gain at the floor. The caps on vp and vn are 5 x 5 um, the starving PMOS is L = 0.7, and the line tables read the second edge after each step.
- **NMOS bleed drifted with temperature.** A bleed NMOS with its gate at VDD lost 40% of its current from -20 to 85 C and made the line 20 to 23% slower hot at every vc. A res_high_po bleed (about 120 kOhm) brings the drift at tt to -1% at the floor, +10% mid-window and +17% at the top.
- **Band 0 at ss, 85 C too slow.** With the replica at 1.8 times its current the shortest path was 2.97 ns against the 3.0 ns budget, because the fixed path measured 0.43 ns there. Twice the replica current gives 2.72 ns.
- **Band overlap of 12% at ss, 85 C after the bleed change.** The band 1 capacitor went from 2.0 to 1.8 um and band 3 from 3.8 to 3.6 um, which gives at least 23% at every corner and temperature (line bench). The kit's smallest MIM side is 1.0 um, so 2.0 um was not the limit the first notes gave.
- **No band with drift room at some frequencies.** With inner levels at 0.54 and 0.685 of VDD, which keep a lock point inside the window from -20 to 85 C, no band has room at about 150 to 174 MHz at tt and over similar stretches at ss and ff (line-alone tables). The remaining drift is near the window top, where the replica works above its zero-temperature-coefficient point. The search therefore takes the first band that locked when none has room. A 10 kOhm source resistor on the replica's vc device cut the drift at the top from 21% to 5% in DC sweeps, at 15% of the gain, and was not tried in the line. VCMON's inner levels stay at 0.56 and 0.72.
- **The line delay depends on the clock half period.** Shortening the vcdl bench's half period to 1.5 times the floor delay plus 2 ns moved the delays by about 12 ps in bands 1 and 2, likely the floating band plates. The bench keeps its fixed half periods.

- **Band plates still settling eight edges after a band step (line bench, ss).** Stepping from band 1 to band 2 with vc in mid-window, the first edge is 11.5 ns against a settled 9.6 ns, and the delay is not within 10 ps of its settled value after the eight edges the bench follows. The step back to band 1 settles at once and returns within 4 ps. The logic releases the loop 20 edges after a step, which the bench does not reach. Open.
- **The band step landed on an edge in flight (band step bench, ss).** Followed for 28 edges, the step up still read as never settled and the step back as 0.43 to 0.49 ns short. The code stepped a quarter period (6.25 ns) after the last edge of a band was launched, while that edge took 8.1 to 11.2 ns at ss, so the edge taken as settled carried the step. Stepped 0.8 of a period after the launch, the step up settles within one edge and the step down after one slow edge at every corner and both temperatures (doc/band_step.md).

## Drawn delay line

- **Device cells nested in each other (layout script).** Drawing a device loads that device's cell, so the first script went on placing instances inside the device cells and Magic refused them as circular. The generating procedure now loads the parent again after each device.
- **A port label inside a subcell.** The first extraction stopped on port vc, whose label sat on a generator's gate pad inside a device cell. Ports are labelled on metal1 patches in the top cell.
- **First DRC runs.** A via landing 0.7 um from a band capacitor and a bias capacitor 0.57 um from stage 1 broke the MIM spacing rules (capm.2b, capm.11), the same move fixed a wide metal3 spacing error (met3.3d), metal3 landings were under the 0.24 um2 minimum area and generator gate pads reached only on local interconnect were under the metal1 minimum area. Capacitors moved, landings grew to 0.6 x 0.5 um and gate pads to 0.4 x 0.23 um.
- **First drawing ran at 0.43 of the schematic (vcdl bench, tt, extracted).** Each stage node carried about 11 fF of wiring about as much as its devices load it, 3.2 fF of it to its own band capacitors' plates because the stage wire ran over them, and the generator's capacitor added 1.4 fF between its plates and 1.2 fF from its bottom plate to the substrate. The stage was redrawn with the capacitors side by side beside the transistors and hand-drawn MIM plates with a 0.14 um metal3 ring, which brought the stage node to 4.6 fF and band 0 to 0.61 of the schematic speed.
- **Layout slips while compacting.** A tap PFET placed by its bottom edge where the procedure expects its top edge shorted the stage nodes to vdd, the n-well ties were left out once (all PFET bodies floated), two capacitors 0.5 um apart broke capm.2b, and a moved drain column left the out label off any shape. LVS, DRC and the extraction each stopped the script's run until the slip was mended.
- **The drawn line overran the band 0 window (line bench, ss, -20 C, extracted).** Band 0 at the floor passed 9 ns, the window of its 12 ns CKIN period. Band 0 now runs at a 16 ns period.
- **The line's own bench cost about 10 CPU-minutes a CI run (vcdl bench).** Each band and vc point had a transient of its own that ran half a period past its last measured edge, and at a 100 ps maximum step the CPU time follows simulated time whether the line switches or not. Reading both vc points of a band in one transient moved the top delays of bands 0 to 2 by up to 21 ps (band 2 fall, ss, -20 C), because those bands leave plates floating, so they keep a transient a point that now stops shortly after its last edge. Band 3 reads both points in one transient with 30 ns of bias settling after the vc step. A larger maximum step, alone or with tighter trtol or reltol, moved delays by 40 to 700 ps, so the step stays. The bench fell from 9.7 to 6.1 CPU-minutes over three corners (old and new decks side by side), with every delay within 6.2 ps and the power within 0.33%.

## Clock path, phase generator and driver

- **Switch turn-off level above the supply at ss.** With its channel at 0.9 V the switch's threshold is 0.84 to 0.91 V (body effect), so Vcm + Vth is 1.74 to 1.81 V, above the 1.71 V supply, and the crossing measures failed. Where Vcm + Vth lies within 50 mV of the supply, the switch never leaves weak inversion and opens as the gate leaves the rail, so the sampling edge is taken 50 mV below the supply there. The benches print the level used (toff_v). The switch load itself is the specification's.
- **First DLYREF far too slow.** Weak inverters into two 4 x 4 um MIM loads gave 700 to 1080 ps. One stronger stage into a single small MIM, then a restoring stage, now gives a fine trim.
- **Switch load too small.** The first switch (m = 30) measured 0.26 pF, because the channel forms only near the top of the gate swing. m = 58 measures 0.499 pF at tt.
- **Non-overlap too wide.** 672 ps at tt at the turn-off level, from long-channel guard inverters and a driver chain skewed so hard that the rise to near the rail was slow. Minimum-length guard inverters and milder skew give 493 ps.
- **Bench measures above the rail.** The slew measure at toff + 0.1 V lay above VDD. It is now taken from toff down 100 mV.
- **Operating-point values lost after the transient.** The transient makes a new current plot in ngspice. Values from the op run are carried over as shell variables.
- **Trip-point sweep hung at ff.** A DC sweep of the whole deck ran gmin stepping at every point. The trip point is now read from a slow ramp on an unloaded receiver copy inside the transient.

- **Switch at a 0.9 V channel never conducted at ss.** The turn-off level Vcm + Vth lay above the supply, so the sampling edge was taken 50 mV below it. The switch is now the bottom-plate switch at the CDS amplifier's summing node, channel at 0.5 V, m = 48 (0.497 pF of gate charge over a 0 to 1.8 V swing at tt), and the turn-off level is 1.25 to 1.36 V at every corner.
- **DLYREF could not be trimmed short enough for the new level.** The early sum at ss, 85 C fell to 39 ps, but the old DLYREF gave 72 ps at its smallest trim and about 63 ps with no MIM at all, leaving +31 to +35 ps of residual. Only the rising output edge is timed, so both stages are skewed toward it, which gives 46.6 ps at ss and a residual of -1.25 ps (rx bench).

- **The static phase error followed the CKIN edge (rx bench and loop, schematic blocks).** With a 500 ps (10 to 90%) CKIN edge the single-inverter RX moved the rx bench's residual by 44.8 to 139.9 ps over tt, ss and ff at -20 and 85 C, and a transistor loop with 400 ps edges settled 62 to 69 ps later than with the bench's edge. RX was one inverter loaded by four buffers and 20 fF, so a slow input crossed its transition region slowly and the output lagged further behind the input's midpoint (60 to 124 ps at tt). RXR is the same cell but always sees the far end's fast edge, so it no longer cancelled RX. At ss, -20 C the regular-Vt devices sit close to threshold at VDD/2, which made that corner the worst (208 ps with the slow edge). RX is now a low-Vt first stage (pfet 6/0.35, nfet 1/0.15) whose trip sits 108 to 162 mV above VDD/2, so that a slow falling edge trips it early by about the lag that the slow edge adds, a light squaring stage and the old output inverter. The residual moves by -11.9 to +14.3 ps (rx bench at a71db83).
- **Receivers that did not hold the shift (scratch deck, each candidate into four buf inputs and 20 fF, 100 and 500 ps edges, tt 27 C unless named).** A plain chain of three regular-Vt inverters with a light first stage and its trip near VDD/2 moved 54.9 to 69.6 ps, because the first stage still integrates its small current while the slow input is in the transition region and every later stage adds to the slower edge it gets. A Schmitt trigger first stage moved 124 to 158 ps and an inverter pair with a weak keeper 150 ps, since their threshold for a falling input sits well below VDD/2. A regular-Vt first stage skewed to trip above VDD/2 moved 25.6 ps at tt but 74.5 to 83.0 ps at ss, -20 C and -18.2 to -44.2 ps at ff, 85 C. Low-Vt first stages with other second stages spread from -5.1/+21.6 to -12.0/+16.6 ps, and less or more skew (pfet 4, 5 or 8) widened the spread or moved every corner by 6 to 10 ps.
- **The slow-edge loop run stopped with "timestep too small" (loop, tt).** The 625 ps CKIN ramp put the source's corners between the deck's fixed 10 ps steps. The ramp is rounded up to whole steps (630 ps, 504 ps from 10 to 90%).

- **Receiver over process skew (design review, findings 36 and 42).** The inverter RX tripped above VDD/2 by its P/N ratio, so at sf and fs at 1.71 V ckin_edge_shift reads +33.2 ps (sf, -20 C) and -35.3 ps (fs, 85 C) against 15 ps (rx bench, schematic, crossings configuration). Candidates were run on copies of the rx bench decks at tt, ss and ff at -20 and 85 C and at the four skew corners, with the rx subcircuit swapped:
  - A first stage whose trip a replica and an amplifier hold at 4/7 of VDD held the trip within 1 mV at every corner, yet the shift still spanned -8.6 to +37.1 ps, because the lag of a slow edge comes from integrating nodes whose slew follows the skew.
  - An NMOS pair against VDD/2 with a mirror load tied through a resistor to a self-biased replica inverter gave -19.8 to +18.0 ps, with 525 to 641 ps of delay at ss, which would take fixed_path past 800 ps.
  - Two resistor-loaded NMOS pairs behind a res_high_po attenuator, against a 7:10 divider that offsets the saturating stages' fixed lag, with a ratioed converter, gave a shift of -9.6 to +0.9 ps and a slow-edge residual of -6.5 to +14.1 ps at ten corners, 212 to 343 ps of delay and about 190 uA a receiver at tt. At ff, -20 C the full rx deck found no operating point. A weak res_high_po path from the converter node to VSS let it converge, with a shift of -3.5 ps (a single run at ff only). It has not been run through signoff, the mismatch, drv, line and loop benches, so it is not in cells/rx.spice (pending receiver_skew). Its netlist was a scratch file outside the project and was not kept; this entry is what is left of it.
- **Receivers on resistor ratios (rx bench, schematic, tt, ss and ff and the eight crossings, each at -20 and 85 C, 22 runs).** Every candidate was committed before its runs. CKIN is attenuated toward VDD by five equal res_high_po units (0.4 of CKIN plus 0.6 of VDD) and compared with a tap of VDD by NMOS pairs, so the trip rests on resistor ratios. The linear stages lag a slow edge a little more than a fast one, and the tap sits a little above the image of VDD/2 to take that back.
  - 22c49a3: two pairs and a low-Vt PMOS converter gave 575 ps of delay at tt and a shift of +38.8 to +72.0 ps over tt at three temperatures. The tap, 16 units drawn as one piece, sat at 0.77 instead of 0.80 of VDD because the head resistance did not scale, and the converter's PMOS saw only 0.6 V of gate drive.
  - 189991e: a tap of five equal units and one pair into a mirrored pair gave 244 ps and +29.1 to +30.4 ps. The mirrored pair integrates from a rail onto its output, so the slower edge that one stage of gain 2 passes on cost 12 ps there and 10 ps in the next inverter.
  - 88388ff (0f145bb had a doubled device name): two pairs of 0.6 V swing before the mirrored pair gave 275 ps and +11.9 to +13.3 ps, 3.8, 4.8 and 4.0 ps of it from the attenuator and the two pairs, and none from the later stages.
  - 0d708a8: the tap 2.2% of VDD above the image of VDD/2 gave a shift of -0.4 to +6.7 ps at all 22 runs, 217 to 341 ps of delay, fixed_path 654 ps at ss and 4.11 mW in the loop at tt. The mismatch bench gave a phase_error_spread of -51.7 to +55.1 ps (3 sigma of 30 samples) against 60 ps, with the receivers' part at 16.2 ps sigma. The mirrored pair's output ramps slowly, and its current copies a minimum-area diode, so a few percent of current mismatch moved each receiver's delay by about 9 ps.
  - 086df00: mirrors at twice the minimum length with three times the current into the output made it slower (332 to 829 ps) and the shift reached +40.1 ps. Not kept.
  - 31ade61: a third resistor-loaded pair, read on one side, whose swing of about 0.6 of VDD passes every inverter trip, with the tails copied from a diode of W = 4, L = 1, gave a shift of -7.7 to -0.9 ps, 142 to 232 ps of delay and a phase_error_spread of -40.7 to +34.6 ps (receivers 7.4 ps sigma).
  - 2e00c7c: the tap trimmed to 1.6% of VDD gave a shift of -4.7 to +2.0 ps and a phase_error_spread of -40.9 to +35.4 ps, but the third pair's low side stays about 0.65 V above VSS, near the squaring inverter's NMOS threshold, so the untimed edge of ck_rx came 330 to 850 ps after the timed one (the inverter RX: 50 to 70 ps). At ff, 100 MHz in band 3 the line swallowed the distorted pulses (rj bench: ph_data stopped switching), and the loop at sf, 1.71 V, -20 C did not lock with 500 ps CKIN edges (-87.2 ps, lock_every_corner 0).
  - 67b56d0: the squaring inverter skewed to trip higher still left the untimed edge 110 to 400 ps late (618 ps at sf, -20 C).
  - c68f59c: a PMOS-input mirror converter on both sides of the third pair gave 350 to 900 ps of delay and a shift of +16 to +25 ps, and two runs found no edge, because the PMOS gates see only about 1 V of drive at slow PMOS and -20 C.
  - 5b0cd62: the mirrored pair again, now at 150 uA after the two resistor pairs and the wide bias, gave a shift of -1.8 to +9.4 ps, an untimed edge 63 to 90 ps after the timed one, 192 to 307 ps of delay, fixed_path 624 ps at ss and a phase_error_spread of -42.1 to +42.0 ps (receivers 11.7 ps sigma).
  - ff7d38f (in cells/rx.spice): the tap at 2.7% of VDD gives a shift of -3.4 to +7.8 ps, a residual of +1.1 to +10.2 ps with the 100 ps edge and -2.3 to +16.6 ps with the 500 ps edge, and 192 to 306 ps of delay. One receiver draws about 565 uA at tt with a 200 MHz CKIN (a transient of the cell alone, schematic), the attenuator's current into CKIN included.

## Detector, pump and bias

- **Pump amplifiers had no output swing.** With L = 1 PMOS loads the replica and dump amplifiers needed 1.18 V of Vsg at 5 uA, the mirror node fell to 0.56 V and the input pair went into triode. Iup was 16% above Idn at the top of the window. Current-mirror amplifiers with L = 0.15 PMOS loads fixed it.
- **Dump buffer could not source the pump current.** The dump node sagged to 0.91 V with up held on. The output mirror ratio is now 3.
- **Preset switch.** W = 2 took 23 ns to reach the top. W = 16, L = 0.15 was fast but leaked 68 nA into vc at ff, 85 C (about 12 ps of static error). W = 12, L = 0.3 leaks 7 pA and reaches the top in 5.6 to 11 ns.
- **Static offset of 55 ps at tt.** Both NMOS steering switches were off at the dn/dnb crossing, because their sources sit near 0.8 V, and the complement paths were 17 ps apart. Make-before-break skewed output stages and W = 1 NMOS switches brought the offset to 0.4 to 19 ps over corners.
- **Bias held a stable low-current state at cold.** A start-up device tied to vn gave 0.56 uA at ss, -20 C (bias bench, schematic). The start-up device now pulls the NMOS gate node to ground.
- **False pass in the bias bench.** The start-up check compared the ramp result with the operating point, which was itself in the bad state. It now also requires the operating point above 4 uA.
- **Pump sweep lost convergence.** A .dc sweep failed at one point at ff, 85 C and printed 12% mismatch. The bench now solves one operating point per level.
- **Detector bench too slow.** Seventeen copies in parallel ran over 16 minutes, because their edges fall at different times. One copy in an alterparam loop takes 2.5 minutes.

- **Preset buffer settled low and slowly.** With 2/0.3 mirror units and a 4 x ibias tail, vc settled 50 mV under vpre (below the top threshold) and took 57 ns at tt, because the output PMOS was in triode with 0.4 V of headroom. Units of 8/0.3 leave about 12 mV of offset and settle in 31 to 44 ns (pump bench). At ss, -20 C the offset is 16 mV, so the model's preset time is taken to 10 mV of the level the buffer settles at.

- **The zero of detector and pump moved 32 ps across the vc window (pfd bench at the four VCMON levels, ss, 1.71 V, -20 C, passives high, schematic).** It sat at -26.2 ps at the floor, -29.6 ps at the inner floor, -8.7 ps at the inner top and +2.7 ps at the top, and the old bench, which held vc at 0.64 VDD only, never saw the floor. The dump buffer held its node under vc by an offset that grew with vc, because its output mirrors were short (PMOS L = 0.15, NMOS L = 0.5), 5 mV at the floor and 35 mV at the top, so the pump's source and sink nodes moved by that offset at every hand-over and vc took about 0.4 fC across the window. The current is also handed over where the two gates of a steering pair cross, not at VDD/2, and the up and dn windows between those crossings were unequal, which left about +0.3 fC at zero phase. The mirrors are now long (PMOS 6/0.5, NMOS 2/1), up's last stage is slower so that the windows match, dn's last stage faster so that the VDD/2 ends of upb and dn meet, and the reset gate takes its own copy of up so that the slowed up does not lengthen the pulses. The zero lies between -4.7 and +4.2 ps there at every level (pfd bench at 521d246).
- **Mends of the window that failed (same bench and crossing).** Long dump mirrors alone (PMOS W = 3) left the +0.3 fC and put the inner floor at -31.2 ps. Matching the VDD/2 ends alone by a faster dn left the dn window 12 ps short and moved every zero to -20 to -41 ps, and slowing upb's rise instead did the same, larger (-60.8 ps). Slowing up's rise to W = 0.6, L = 0.4 overshot (+34.3 ps in mid-window). With up slowed and still driving the reset gate, every row was met but upb's pulse grew from 271 to 395 ps at ss, 85 C. A reset copy at W = 1.5, L = 0.2 shortened the pulses at tt by 10 to 35 ps and raised the gain to 1.18 times Icp, likely because the slow dump gates no longer finished their swing, and one at W = 0.7, L = 0.25 made upb's pulse 290 ps at tt against 215 ps.
- **The crossing table compared the wrong gates and gave the wrong sign.** Its up and dn widths were those of up and dnb, the gates of the dump side, which rise late and fall early by design. upb and dn switch the current onto vc, and the bench now prints their widths and the skew of their end edges. The net charge at zero phase at ss_cold was +0.32 fC, not -0.32 fC, since a positive charge at zero phase puts the zero at a negative phase error.

- **Pump current followed the resistors (pump bench at the crossings of b48ecb1, schematic).** The beta multiplier's current goes as 1/R^2 and rises with temperature through the mobility, so res low at 85 C gave 29.5 uA at ss_passives_low and 28.4 uA at fs_hot against at most 27.5 uA, while res high at -20 C gave 14.3 uA. The bias is now a threshold reference at 805cce4. A low-Vt follower holds the Vgs of a low-Vt NMOS (4/1) across 60 kOhm of res_high_po, so the current goes as 1/R. It falls by about a tenth from -20 to 85 C, since the threshold falls as the resistor rises. Over tt, ss, ff and the eight crossings the pump read 16.6 to 24.4 uA (19.97 uA at tt) with pump_match at most 0.65%, and the bias started at every one (pump and bias benches, schematic; tt, ss and ff with the pump bench of b7cb16a, the crossings with that of 2e379c8).
- **Mends of the bias that were not taken (DC operating points of the bias alone into the pump's diode, all eleven corners).** A standard-Vt PMOS mirror (16/0.5, 32/0.5, 16/0.35) fitted at tt but not at -20 C, where its Vsg of about 1 V left no room for the follower and the resistor, so vx sat at the rail and the loop did not regulate. A narrower xn1 (2/1 or 1/1, at more overdrive) cut the spread of the current only from 1.45 to 1.42 times, at 70 to 180 mV less headroom.
- **The low-Vt mirror leaked with the bias off (bias bench, schematic).** At 805cce4 ibias carried 27 nA at fs_hot and 8.1 nA at ff_hot_low with en low, because the low-Vt PMOS leak at Vgs = 0. A standard PMOS switch (8/0.15) now feeds the mirror's common source and opens with en. It takes 12 to 16 mV, and the leakage falls to 6.8 and 2.5 nA there, set by the switch itself (add9bac). The pump then read 16.6 uA at ss, 19.94 uA at tt and 24.3 uA at ff, and 17.2 to 23.3 uA at the crossings, with pump_match at most 0.65% (pump bench of 2e379c8 and bias bench at every corner and crossing, schematic). The detector bench's rows held at tt, ss and ff, with every zero between -6.2 and +2.3 ps (pfd bench, schematic).
- **The threshold-reference bias lifts the bandwidth at the cold, passives-low crossings (model bench at ff_hot_low and fs_hot on the tree of d256fe0, schematic blocks, extracted line).** Its current no longer falls with the temperature as the beta multiplier's did, and it still follows the resistor as 1/R. With the passives low the loop capacitor is 2.47 pF against 2.80 pF at tt, so at -20 C the pump's 23.4 uA at ff, 1.71 V gave 5.10 MHz and its 25.6 uA at fs, 1.71 V gave 5.99 MHz against at most 5 MHz. At 85 C the same crossings give 3.27 and 3.75 MHz, and the sign-off ff corner (1.89 V, -20 C, passives low) gives 4.69 MHz with 24.3 uA (model bench, scratch run). The beta multiplier was never run at these points, so whether it met the row there is not known. Not mended yet. A current about a fifth lower would bring fs, -20 C to about 4.8 MHz and keep every crossing's pump current above 13 uA (scaling of the runs above, not a run).
- **bandwidth_typical missed at tt, -20 C with the threshold-reference bias (clean-clone CI run at bfa18fe).** The model put the greatest bandwidth at 3.64 MHz against at most 3.5 MHz (2.90 MHz with the beta multiplier at dcdc5a6), because the new bias gives more current in the cold. xr1 went from 131 to 165 um (bd831b5), about a fifth less current: the model bench at tt, -20 C then gave 2.76 MHz, at fs, 1.71 V, -20 C, passives low 4.37 MHz, and the pump bench 15.6, 12.96 and 19.1 uA at tt, ss and ff (scratch runs, schematic blocks, extracted line). The crossings run again at 00aefaa met bandwidth_high everywhere, at worst 4.37 MHz at fs, 1.71 V, -20 C, passives low ([Crossing runs](crossings.md)).
- **The pump bench measured nothing at sf_cold.** It timed the preset to the VCMON top (0.78 of VDD), and at sf, -20 C the preset buffer settles at 0.769 of VDD, so the measure failed, other figures rested on it and signoff voided the run along with pump_current and pump_match. The rise is now timed to 10 mV under the level that the buffer settles at (preset_reach_ns), and the bench prints the settled level's margin to the top (preset_top_margin_mv, -18.8 mV at sf_cold). The new measure has no default, so a preset that never rises still voids the run (tt deck run by hand with the preset held low). At sf_cold the pump reads 19.26 uA and 0.53% (add9bac). The buffer's low level there is not mended.

## Monitors and divider

- **VCMON kicked vc.** The preamplifier outputs swung about 1 V at each clock edge and moved vc by 0.21 mV peak to peak, because 200 kOhm loads had only a few fF on them. A 50 fF MIM capacitor on each output brought the kick to 0.02 mV.
- **VCMON hysteresis.** The threshold read 18 mV higher going up than going down (vcmon bench, schematic), because a NAND latch directly on the StrongARM outputs loaded them by its stored state. Inverters in front of a NOR latch fixed it.
- **LOCKWIN sampled on the wrong edge.** The short ref path had three inversions, so the flip-flops were clocked by the falling edge of ref. The inversion count is now even.
- **Lopsided lock window.** With equal delays the window was 19 ps early and 93 ps late at tt, from the kit flip-flop's negative setup time. The delayed fb path was lengthened by about 90 ps and the delayed ref path cut to about 20 ps, giving 50 and 53 ps, and about 40 to 80 ps each way over the corners (lockwin bench, schematic).
- **LOCKWIN flagged the settled loop as late, so LOCK never rose.** In lock the detector and pump hold fb 13 to 14 ps ahead of ref at their inputs (loop bench at tt and ff, 200 MHz, with the cells of e609c49), and the cell's late edge lay at -7 ps there (lockwin bench with ref and fb driven as in the core, cell of 8986549: -103 to -7 ps at tt, -161 to -20 ps at ss, -83 to -4 ps at ff, schematic). The kit flip-flop needs setup time where the cell's comment took it to take D 40 ps after CLK. The old bench clocked three synchronisers and a dfrtp_1 from ref and read the window against its sources, which put it about 65 ps later than in the core. The loop bench counted a run as locked without reading early or late, and the model and logic bench took the window as +-50 ps. With that cell's window measured at the corner the model never held LOCK at 200 MHz, so the loop bench at tt stopped before its transistor run (benches of e259fac), and the logic bench failed 35 of its 47 cases on parameter sets from the same tree. The benches now drive ref and fb as the core does and read the window as skew at LOCKWIN's inputs, the loop counts a lock only with early and late clear on its last 20 cycles, and the model takes the measured window and the detector's zero at its inputs.
  - An inverter pair with high-Vt pull-ups ahead of both sampling clocks (28844f0, d759326, d38c8a1) moved the window by 45 to 88 ps at tt. The flip-flop's setup time grows more from tt to ss than the inverters do, and it sets the centre in this cell, so the centre sat 20 to 30 ps further early at ss than at ff and no one delay held both the margin at ff and the 100 ps case at ss.
  - The late flip-flop clocked by fb and fed the delayed ref (588243e to e609c49) put the setup time on both sides alike and centred the window within a few ps over the corners, but its half-width, the delay plus the setup time, ran from 40 ps at ff to 85 ps at ss. With fb 13.7 ps ahead at ff the margin there was 32.4 ps (loop bench at e609c49), and the early edge at ss sat at -98 ps (lockwin bench at 6f834c0).
  - Each flag's flip-flop is now clocked by one input's delayed edge and samples the other input's prompt edge (73b16e2 to 876bec6). The setup time then narrows both sides alike, and the half-width runs from 44 ps at ff to 68 ps at ss (lockwin bench at 876bec6). The fb chain is the longer, which centres the window near the detector's zero.
  - The candidates' searches were first run by hand without the project's ngspice settings (ngbehavior=hsa), and read the early edge at ss up to 6 ps inside the lockwin bench's. Every figure above is from signoff's runs.
- **LOCKWIN bench run time.** alterparam with reset reloads the kit models (about 15 s a case). The sources are changed with alter instead.
- **REFMON timed out late.** The first timer fell after 64 ns at tt. A shorter resistor gives 52 ns.

- **The VCMON kick doubled with four comparators.** The kick on vc rose from 0.07 to 0.133 mV at tt, because latch kickback through each preamplifier reaches vc. 100 fF preamp output capacitors cut it to 0.067 mV, but then the top comparator had not recovered 80 ns after a preset at ss and high was not set. The capacitors went back to 50 fF and the latch input pair was narrowed from 2 to 1 um: 0.067 mV at tt, 0.043 at ss and 0.108 at ff (vcmon bench).
- **VCMON kick over its row at ff, then cascoded.** With four comparators and the narrower latch pair the kick was still 0.108 mV at ff against 0.1 mV. The latch swings the preamplifier outputs and the swing reached vc through the drain overlap of the input devices. A cascode with its gate on vdd between each input device and its load holds those drains still: 0.0006, 0.0004 and 0.001 mV at tt, ss and ff, thresholds unchanged and high still set after a preset at ss (vcmon and pump benches, schematic).
- **Kick below 0.1 uV read as zero.** meas on v(vc) near 1 V keeps about seven digits. The vcmon bench reads the kick across the series resistor instead, and signoff takes the figure as printed (as_printed), since it lies far below its limit.
- **vcmon bench cost about 9 CPU-minutes a run.** A 10.6 us sweep at a 200 ps step with every node saved, and four kick runs each after alterparam and reset. One session with the kick level changed by alter, a faster sweep at a 1 ns step saving only the measured nodes, and shorter kick runs bring it to about 3.7 CPU-minutes.
- **String tests in ngspice.** The vcmon bench's kick loop compared level names with `if $level = inner_floor`, which ngspice reads as vectors, so it printed one kick for all four levels. The loops use numbers.

- **vcdl bench indexing after destroy.** An edited vcdl bench indexed rise[k] after destroy, which removes k's plot, and ngspice voided the run. The index is computed from b*npt.

## Logic and model

- **A late start in band 3 settled at two periods (model, tt 85 C, 122 to 129 MHz).** Band 2 locked below the inner floor, so the search went on to band 3, whose path at the preset level was already longer than one period (8.45 ns against 8.0 ns). The retimed release let the previous fb edge in first and the loop settled at 2T. With LOCKWIN pairing by index the band ended only on the timeout, after about 15 us. The search now ends a band whose fb trails in the first four cycles after release, and a two-period lock ends a band as the floor does instead of restarting from band 0.
- **LOCKWIN in the first model paired edges by index.** A two-period lock then read late by a whole period, so the harm rule never acted. LOCKWIN's flip-flops compare each reference edge with the nearest fb edge, and the model now does the same. The loop's own errors stay paired by index.
- **Bias wait one cycle short.** The first sequencer started the search when bias_en had been high for 15 cycles, because bias_en is registered one cycle after enable (sequence testbench). The wait now counts 16.
- **Icarus part-selects in always_comb.** iverilog -Wall printed "sorry: constant selects in always_* processes are not fully supported". The selects moved into continuous assigns, and the lint target fails on any iverilog message.
- **Yosys passed a latch silently.** Plain synth removed an unused latch without a warning. rtl-lint now runs check -assert and fails on any latch cell.
- **A logic case timed for a slower loop (logic bench).** reset_in_search asserted reset 1.5 us after release, and with the drawn line and the smaller loop capacitor the search had locked by then, so the case missed its own precondition. Reset now lands eight clk_logic cycles after the search first releases the detector, half the lock count.

- **Loss of lock restarted the search after a supply step (design review, finding 37).** Four flagged clk_logic cycles while locked sent the sequencer back to band 0, and a 50 mV supply drop at ss, 1.71 V, -20 C keeps the edge outside the lock window for eight. The sequencer now tracks in the band after a loss of lock. Its first tracking limit counted every cycle since LOCK fell, clear cycles included, so the search restarted while LOCK was coming back (sequence testbench, early held 312 of 320 cycles). The limit now counts flagged cycles only, so an edge that dithers about the window still reaches it.
- **Period-step cases expected a search (logic bench).** period_step_late and period_step_early required LOCK low 100 reference cycles after a period step of 8%. Under the tracking rule the loop pulls the edge back in the same band and LOCK returns after 94 to 98 cycles, so the cases now require the fall, LOCK back in the same band without a preset, and STATUS.lost set.
- **Tracking relocked with no room for drift (logic bench, Verilated logic around the model with the tt parameter sets, rate_step_no_room).** After a move of the reference from 200 MHz to the rate that puts the band's lock point midway between the floor and the inner floor, the logic as it was took LOCK again in the same band at vc 0.953 V, under the inner floor (1.010 V at tt, -20 C and 0.999 V at 85 C), because TRACK took lock_found without looking at inlow or inhigh. TRACK now asks for the same room as the search, unless the search itself took the band with none, and otherwise restarts it, and the loop locks in band 2 at 1.102 V (-20 C) and band 1 at 1.062 V (85 C). With the present parameter sets the move to 160 MHz alone leaves room at -20 C (band 1 at 1.010 V), so the case that reaches the fault takes its rate from the line table.
- **The model answered a supply step one cycle late (loop at tt with the supply step, a shortened scratch run of b0a6878, against the model through the same steps driven by -1.2 ps/mV, the line bench's sensitivity at tt, -20 C, in place of one measured at the run's lock point).** The transistors' sampling edge moved +53 ps on the edge launched as the 1 ns drop began, and the model's only on the next one, because the model read the supply at the launch instant while every stage of the path feels it during the edge's flight. The largest cycle-by-cycle gap was 53 ps. The model now takes the mean supply change over the edge's flight (the line's delay from its launch), and the same comparison gives a gap of 12.5 ps, with the model's peaks 17 and 20% above the transistors' after the drop and the step back. Both comparisons were made by a scratch program, not kept, that ran the bench's own model and comparison code on that run's loop_error.csv and loop_parameters.txt; the model tests check only the flight mean itself. The full runs of make loop-supply-step at 3628ff3 measure the sensitivity at the lock point (Benches and CI, Loop bench).
- **An edge shift kept through a new search gave a path below zero delay (logic bench, floor_after_loss).** The case shifts the model's sampling edge to drive vc to the floor after a loss of lock. Kept through the search, the shift (2.7 ns at tt, -20 C, 140 MHz) equalled band 0's own delay at its top, and the search ended in CAL_FAIL or no lock. The case removes the shift once the search has restarted.

- **The model's detector offset disagrees with the pfd bench (model bench's detector deck, ff, -20 C). Mended later.** At the four VCMON levels the model's deck puts the zero of the net charge at +0.8, -9.9, -17.9 and -16.4 ps (floor to top; the model's offset, added to fb, is its negative), where the pfd bench, at the same corner and temperature, reads +2.0, -3.6, -5.8 and -3.9 ps. The model's deck runs at the default tolerances with a 20 ps maximum step, the settings that the pfd bench had already left (CI time, block decks held to a small maximum step), and reads the charge at zero phase with vc at the inner top as 0.499 fC against 0.135 fC with a 2 ps step. At the pfd bench's settings (chgtol 0.01 fC, trtol 2, 100 ps maximum step) it read every charge within 0.008 fC of the 2 ps step and the zeros at +2.3, -3.5, -5.9 and -3.9 ps (the detector deck at ff and at tt, both at -20 C, run by hand with each setting). With that change (commit 4165988) the model put the 200 MHz lock at ff in band 2 instead of band 1, and there the transistor loop on the supply network did not settle: its four-cycle means still rose by 0.06 to 0.16 ps every four cycles at the end of the run, the fit's rms residual read 0.39 ps against at most 0.3 ps, and the loop bench gave no figures at ff (clean-clone CI run at 093075a). The same band-2 deck on an ideal supply settled, its four-cycle steps shrinking by about a fifth every four cycles (scratch run), and with the pump of e985354 it settled too, at +16.3 ps. The same supply-network deck with 60 more cycles after its reference step (scratch run) climbed back from -6 ps and levelled off near +2 ps, its four-cycle means moving by under 0.1 ps at the end, so the tail is a slow mode of roughly 100 cycles and not a runaway; its cause is not known. The change was reverted, and the model's offset stays as wrong as before, on the pending list (model_detector).
- **The band-2 tail at ff came from the floating band plates.** With the plates bypassed (Delay line) the model's detector deck runs at the pfd bench's tolerances again. The model then puts the 200 MHz lock at ff in band 2, and the transistor loop on the supply network settles there in 66 cycles at +1.25 ps with 11.2% model agreement (loop bench at tt, ss and ff on the tree of e1ec2b6; in the clean-clone CI run at 25d554d it settles in band 2 at +0.67 ps with 9.5% model agreement).

## Loop benches

- **Line step took the wrong sampling edge.** When a delay was longer than its window, an edge left over from the previous CKIN edge was read as a short delay. Each CKIN edge of a step must now give exactly one sampling edge inside its window, or the run fails.
- **Coarse steps gave wrong delays.** With a 200 ps maximum step at the default trtol, band 0 delays came out 150 to 265 ps short and out of order against a 25 ps run. Line decks use trtol = 1 and reltol = 1e-4, which is within 0.4 to 5.5 ps of the 25 ps run.
- **The path swallows its first CKIN edges.** In the loop CK_DATA first fell 10 ns after the first reference edge, and at ss, -20 C the first line step found no sampling edge at all. The enable request now rises after the fifth reference edge, and the line measures after three warm-up periods.
- **Line window too short at the slow end.** Band 3 at the floor reaches about 75 ns at ss, -20 C. Each band now has its own CKIN period (12, 25, 50 and 100 ns).
- **Loop too slow for the bench time-out.** The core has about 530 MOSFETs, not the 300 of the plan, and a 160-cycle run took 20 to 30 minutes on a loaded machine. The line decks now simulate the clock path alone (dll_path), and both decks use the KLU solver, which ran a 100 ns stretch of the loop deck at tt 25% faster (66 s against 86 s, run by hand outside the benches).
- **Limit cycle at ff that was the simulator's.** At ff the loop settled and then moved in a 10.6 ps cycle every 12 to 16 reference cycles. With vc held by a source, the path delay at the default trtol and reltol depended on where the time-step grid fell by up to 10 ps, and the grid locked into patterns a few cycles long, so 0.1 mV of vc moved the delay by 8 ps instead of 1.6 ps. At trtol = 1 and reltol = 1e-4 the delay is smooth and the loop settles. The loop deck now uses the line decks' tolerances, at about 2.8 times the time points.
- **Loop at ss still settling at the end of the run.** With six MIM units on vc (10.9 pF at tt) the per-cycle gain at ss, 200 MHz, was about 0.016 and the sampling edge was still 70 ps off after 160 cycles. Three units raised it to about 0.03, which settled at the default tolerances but, once the loop deck ran at the tighter tolerances, leaves 3.3 ps of movement over the last 20 cycles against the 3 ps rule. The line was flattest where ss locked. With the redrawn line, two capacitor units and a start 2% off, the ss run settles with a fitted residual of 0.5 ps at its end (loop bench, schematic). With the drawn line, two 30 um units put the bandwidth at 1.03 to 2.64 MHz over every corner and both temperatures (model bench, extracted line), so the transistor loop runs needed more cycles to settle. Two 26.3 um units (2.80 pF at tt, model bench's AC deck) give 1.34 to 3.38 MHz (model bench, extracted line, CI run at 435a9c4), still inside 0.5 to 5 MHz.
- **Default tolerances at period/200 followed vc in steps (loop deck profile, tt).** With vc held and stepped by 0.2 mV, the sampling edge differed from a tight reference (trtol = 1, reltol = 1e-5, step T/1000) by up to 6.4 ps and jumped 5.7 ps between neighbouring edges, because edges were crossed in one or two 25 ps steps. A fixed 10 ps step at the default tolerances keeps it within 0.65 ps at 6.5 CPU-s a cycle, against 11 CPU-s for trtol = 1, reltol = 1e-4. A step of 12.5 ps gave 1.37 ps.
- **Looser abstol, vntol and chgtol moved the edge.** chgtol sets the truncation limit of small device charges, so chgtol = 1e-13 moved the loop error 1.85 ps from the reference.
- **LOCKWIN flag edges depend on the edges before them.** Bisecting early and late in one run moved a window edge by up to 7 ps (ff early 30.08 to 37.11 ps). The bench keeps early and late in separate runs.
- **DIV4's ratio depends on the time grid.** With trtol = 1 and a 100 ps step the ratio read 4.00004, and with a 400 ps step 3.99994, so the bench keeps its 20 ps step.
- **Model agreement from the tail fit judged a drift, not the loop (loop bench, ff).** The first comparison fitted both responses over the tail only, where the gain is steady. At ff the transistor tail carries a slow drift of about 0.7 ps, likely the floating band plates restoring through their switch junctions, so the tail fit read a = 0.043 against the model's 0.058 and printed 35.6%. Fitted over the whole response after release, the same run gives a = 0.058. The comparison now fits both responses over the whole response, and the tail fit still judges settling.
- **The late step was first judged on the wrong cycles (loop bench, tt).** A reference step made early shortens one period only. The edges after it launch from the stepped reference, so the error returns within one cycle (157 ps, then -3 ps) and only the vc change that the late cycle pumped stays. The check now asks that the stepped cycle reads late, vc rises and the next cycles come out shorter than before the step, with no slip and no runaway.
- **One CKIN edge a line point read short delays near the floor (model bench, tt, 85 C).** A trial that moved vc 10 ns ahead of a single edge a point, instead of two edges a point, read band 3 up to 404 ps short and band 0 up to 109 ps short near the floor against the two-edge table. Near the floor the replica's small current and the gate load on vp and vn give a settling time of tens of ns. The trial was reverted; the two-edge table may itself be short of settled in band 0, and that is not measured.
- **Model reader test tied to generated values.** The reader's unit test garbled a line by searching for its provisional value (preset_v 1.44), so it failed once make params rewrote the parameter sets, and the first clean-clone CI try stopped in the unit tests. The test now picks its lines by key.
- **The lazy-search test counted bands from an older parameter set (unit tests after make params at 64bf89d).** It expected two bands measured at 200 MHz, where the parameter set of the earlier bias locked in band 1. With the threshold-reference bias the tt, -20 C set locks in band 0 there, and the test failed. It now expects one band at 200 MHz, where the present set locks in band 0 with room, and still four at 100 MHz, each a fixed count for the committed set.

- **A start 1% short gave too small a response for the comparison (loop bench, ff, schematic).** The model's path at ff is about 65 ps longer than the transistors', so a start planned 50 ps short began 15 ps late of the reference and only 9 ps from the settled error of +24 ps. The model agreement read 41.7% on that small response, against 4.8% from a start 2% short. The start stays 2% short. With the drawn line the model and the transistors now agree on the path, and the start is 1% short (below).
- **The PFD bench read pulse widths at 0.9 V at every corner.** The half-supply level was a fixed number, so at ss (1.71 V) the up and down widths were read off their midpoint. The level now comes from the operating point, and the up width at ss reads 396.3 ps instead of 391.5 ps. The fb source and the enable request became plain sources that each case alters, which left the CPU time unchanged, since the model reload was not where the time went.

- **The loop deck could not show deterministic jitter (loop bench, every corner).** It ran the core from one ideal source, with no package or grid impedance, no decoupling of the IP's own and no logic current, so deterministic_jitter read 0.004 to 0.022 ps, the simulator's floor. The loop deck now takes VDD and VSS through `benches/lib/supply.spice` with the decoupling cell in the core and the logic's clock-rate current on the core's rails, and gives 0.67 to 1.11 ps (loop bench at 173c235). The cell's 61 pF are sized for the 2.2 pC that the drivers and the line take at each of the two clock edges of a period (loop run at tt, 200 MHz, ideal supply, CI run at 47b3152), which dips the supply by about 36 mV before the package inductance catches up.
- **The late step read ground bounce as a fall of vc.** With 1 nH and 0.2 ohm in each rail and 50 pF of decoupling, a trial that read vc against the bench's ground saw the ground bounce as a 104 mV fall, and the late step failed. The loop bench now reads vc against the core's own VSS. The core's VSS jumps about 70 mV against the board for about 100 ps as CK_DATA falls (scratch open-loop run, tt), because the switch gates' charge returns through the pins, so any bench that reads a core node against ground sees it.
- **The first f/4 ripple figure was a quarter of the real one (scratch run, tt).** Over a window 10 ps short of four logic clock cycles the f/4 amplitude read 0.092 mV against 0.354 mV from an FFT of the same window made whole, because the 1.8 V level leaked into the Fourier coefficients. The bench takes the coefficients about the window's mean and refuses a window more than a hundredth of a cycle off whole cycles.
- **model_agreement is missed at ff on the supply network (loop bench at 173c235, 28.0% against at most 20%).** Over its first ten cycles the transistor response settles faster than the model: the per-cycle gain from means over four cycles is 0.089, 0.081, 0.071 and 0.074 against 0.065 to 0.071 on the ideal supply, and then 0.065 to 0.072 in both. The whole-response fit gives 0.078 against the model's 0.0615. vc moves 9.6 to 12.5 uV a cycle per picosecond of remaining error over those cycles against a steady 9.0 before, so the pump's charge per picosecond is no longer constant while the phase error is large. Supply bounce during the pump pulses is the likely cause, not yet shown. Attempts, each a loop run at ff with one change: the logic's load removed, 27.9% (the jitter fell to 0.25 ps); 122 pF of decoupling (512 fingers in the cell instead of 256), 32.7% (and 6.18 ps of period-2 jitter against 0.67 ps, since the package resonance moved from about 460 to 320 MHz); 3 ohm in series with the decoupling, 32.9% (1.95 ps). A fourth attempt put 1 pF from the pump's vp to VDD, so that the up sources hold their Vsg through the bounce. It was run on the merged design, where the three-stage receiver's longer fixed path moves the lock at 200 MHz from band 2 to band 1, just above its inner floor, and gave 99.2%. On the ideal supply the same lock gives 7.3%, and the merged design with the single-inverter receiver, in band 2, gives 27.1% (loop runs at ff from 7069bc6, one with the package and grid set to 1 uohm and 1 fH, one with the receiver of 6b73fde). The drivers' edge, which lands on the detector's comparison at lock, was the cause here too: with the drivers on a pad pair of their own (next entry) the loop bench at 8d7e102 reads 10.6% at ff in band 1, 9.6% at tt and 7.4% at ss, and the row is met. A band-2 lock on that design was not run.
- **The sampling edge alternates by about 19.5 ps at ff in band 1 on the supply network (loop run at ff with 1 pF added on the pump's vp, merged design).** deterministic_jitter read 19.7 ps against at most 15 ps (18.2 ps without the added 1 pF, loop bench at ff at 0d35753), a clean period-2 pattern (+4.6 and -14.8 ps), while vc alternates by only 0.13 mV, about 1.3 ps through the line's 10 ps/mV there. The same lock on the ideal supply gives 0.014 ps, and tt and ss on the supply network 1.25 and 1.09 ps. The pattern is not present at release: it grows over about 20 cycles as the error settles and then holds, as a period-2 mode of the loop would. It was first put down to the logic's unequal charge on the two edges of clk_logic, which was wrong. Eight copies of the CI run's ff loop deck (commit 6491256, extracted line and schematic blocks), each with one change and run by hand, gave the peak-to-peak of the last 20 cycles before the reference step: the logic's load removed 17.5 ps; the logic's rails through 25 ohm each with 100 pF of its own 17.5 ps; the line's VDD through 50 ohm with 20 pF 16.6 ps; the receivers, their buffers and DLYREF on rails through 50 ohm each with 20 pF between them 18.2 ps; VCMON on an ideal supply 14.3 ps; DIV4 on an ideal supply 15.3 ps; the receivers, their buffers and DLYREF on an ideal supply tied to the board's ground 1.09 ps, with no alternation; the drivers on a pad pair of their own (a second copy of the package and grid model from the same board supply, with 30 pF of decoupling) no alternation either (that copy's operating point failed and the run started from vc at 0.21 V, so it settled late, but its last edges moved smoothly). The cause is therefore the drivers' edge: at lock it lands on the reference edge at CKIN by design, and its return current lifts the core's VSS for about 100 ps while the receivers switch. Their threshold moves against the board-referenced CKIN, by an amount that depends on where the previous sampling edge fell, and in band 1 at ff that coupling fed the error back with the wrong sign from one cycle to the next. A filter between the receivers' rails does not help, since the bounce is common to both rails against the board. Fix: the drivers take their rails from a pad pair of their own (dll_path and dll_core ports vddo and vsso, a second decoupling cell on them, and a second copy of the package and grid model in the loop deck). The loop bench at 8d7e102 then gave 0.74 ps at ff (band 1), 0.89 ps at tt and 1.19 ps at ss, with no period-2 pattern, and the ff operating point converged with a guess for both rail pairs.
- **Every fourth sampling edge sat late at 100 MHz (loop runs at 70bf004 and c4777c5, extracted line, schematic blocks, supply network).** At ff, 1.89 V, -20 C, passives high, with 500 ps CKIN edges, deterministic_jitter read 7.57 ps, and at tt 5.69 ps, a period-4 pattern: the edges launched on a clk_logic edge sat about +5 ps from the other three at tt (launches 52 to 74 of the run's loop_error.csv), with 0.158 mV of f/4 on the core's rails. DIV4, VCMON's latches and the logic drew their current pulse after each clk_logic edge from the core's rails, which the path shares, and the path holds one edge in flight at every instant, so no phase of clk_logic keeps the pulse off it. Fix: DIV4, VCMON and the logic take a pad pair of their own (dll_core ports vddl and vssl, a third decoupling cell, a third copy of the package and grid model in the loop deck, commit c4777c5). The same runs then gave 0.42 ps at ff and 0.39 ps at tt, with no period-4 pattern and under 0.0001 mV of f/4 on the core's rails. Row deterministic_jitter_100mhz (bench loop_100, tt) holds it in CI.
- **The operating point of the ff loop deck failed (loop bench at ff, merged design).** Dynamic and true gmin stepping and source stepping failed, the transient op found a state with vc 0.21 V above the core's VSS, and the run ended in a slip at launch 4. It fails the same way in the bench's folder, whose `.spiceinit` sets the compatibility mode, and converged only without it, so a first hand run outside the folder did not show it. `noopiter` and more gmin and source steps did not help. A `.nodeset` of the core's rails at the supply and ground lets true gmin stepping converge with vc where `.ic` puts it, and the loop bench now fails when vc does not start within 5 mV of that level.
- **model_agreement missed at tt after the bleed change (clean-clone CI run on the tree of commit da43f1c, 75.2% against at most 20%).** The line's new bleed moved the 200 MHz lock at tt from band 0 to band 1, near the top of its window. The loop started at -9.1 ps instead of the -50 ps planned, and the first cycles' errors (-9.1, -3.8, -0.7 ps) moved with vc held, so the comparison was made on a response no larger than the run's start-up. Cause: the line table is read with a CKIN of 16 to 60 ns a period, and at the loop's 5 ns the same path is slower, because the bias nodes ride on the stages' switching (vn 2.6 mV lower and vp 1.4 mV higher on average at 200 MHz than at 40 MHz). With vc held at 1.163 V in band 1 at tt the path read 5.288 ns at 40 MHz and 5.343 ns at 200 MHz on the extracted line, a shift of 55 ps, and the schematic line gave 48 ps with the new bleed and 57 ps with the old one (scratch decks from the loop bench's table deck, CKIN period changed), so the effect is not new, only larger where the lock now sits. Fix: the loop bench reads the path at its own rate at the model's lock vc in a deck of its own and scales the band's table by the ratio before it plans the start (`loop.rate_shift_ps`, +48.1 ps at tt, and -42.9 and +61.4 ps at ss and ff in the clean-clone CI run on the tree of 70a0c75). The same bench then started at -56.8 ps and gave 8.1% (loop bench at tt on the tree of db37fd5).
- **The loop bench refused every run at 150 MHz (make loop-rates, tt and ss).** The path deck at the loop's rate was judged as not having reached its end. ngspice echoes six significant digits, and the bench compared the echoed last time point with the stop time within 1e-6 of it. With 6.667 ns periods the stop time is not round (1.28386376e-7 s read back as 1.28386e-7), which 100 and 200 MHz never showed. The line, loop and rj decks now share one end test with a tolerance of 1e-5 of the stop time, under which a run stopped one 10 ps step short at 128 ns still fails.
- **The loop at tt, 100 MHz ran too few cycles for its own fit.** From the model's a = 0.17 the run-length rule gave 36 response cycles, fewer than the 40 that the tail fit needs. At 40 cycles the fit window started at release and took in the first, non-exponential cycles (rms 2.25 ps against at most 0.3 ps). Where the fit's least window is longer than 3/a, the run now grows by the difference, 54 cycles at tt, 100 MHz (fit rms 0.10 ps). Runs at 200 MHz are unchanged, because 3/a is already 40 or more there.
- **The loop at ss did not settle in its 120 cycles with the threshold-reference bias (clean-clone CI run at 47b417b, extracted line, schematic blocks).** The 165 um bias resistor put the pump at 12.96 uA at ss, and with the line's gain there (6.4 ps/mV in band 0) the per-cycle gain at 200 MHz fell to 0.028. The run-length rule asked for 193 cycles and the cap of 120 left the fitted residual at 1.74 ps against at most 1 ps, so every loop row at ss gave no value. The cap is now 200 cycles. The same bench at ss on the tree of commit 00aefaa ran 194 cycles and settled with a residual of 0.16 ps (static phase error -0.46 ps, deterministic jitter 0.08 ps, model_agreement 4.1%), for 868 CPU-s of transistor run against 491 CPU-s before.
- **The random-jitter bench's unkicked edges scattered four times more with the wider starving devices (rj bench at ss and ff).** The scatter rose from 0.38 to 1.61 ps at ss and from 0.17 to 0.69 ps at ff, because the line's bias still settled from its operating point after the three warm-up cycles, and at ss a single stage kick of 5.7 ps fell under four times the scatter, so the bench stopped. The kick deck now warms up for six cycles. With the scatter back at 0.27 ps, the driver kick of 15 fC then failed the linearity check at ss (the doubled kick gave 1.60 times the single shift against at least 1.6), so the driver is kicked with 10 fC.
- **The model's supply-ride test read the lock's static error as part of the step (model_tests after make params on the bypassed line).** The test bounded each step's excursion at 85 to 105 ps and the excursion with no sensitivity at 5 ps, but the excursion is the sampling edge's whole error. With the detector's offset now from the pfd bench's tolerances the lock at 200 MHz, tt, -20 C sits 5.7 ps early, so the rise read -105.8 ps and the quiet ride 5.7 ps, and the clean-clone CI run at 36424a7 stopped in its unit tests. The test now reads each step against the ride with no sensitivity and holds that ride's error the same after both steps within 0.5 ps and inside the 30 ps detector budget; it passes with the old and the new parameter sets.

- **The model's agreement with the transistors left 20% at crossings (loop bench, extracted line, schematic blocks, supply network, cb03165).** It read 18.9% at sf, 1.71 V, 85 C, 20.6% at sf, 1.71 V, -20 C with 500 ps CKIN edges, 16.9% at fs, 1.71 V, -20 C with 500 ps edges and 23.0% at ff, 1.89 V, -20 C, passives high, at 100 MHz with 500 ps edges. The model's line gain at the loop's rate and its pump charge per ps were each within 2% of what the transistor runs showed, so no fitted gain was wrong.
  - The line's bias follows vc through its own capacitors with a lag of 7 to 11 ns, so the transistor loop answered about two cycles late and then decayed faster, while the model's path followed vc at once. A 5 mV step of vc at sf, 85 C reached 0.15, 0.47, 0.69, 0.82 and 0.90 of its final path change on the following edges.
  - The detector was released at edge 5 while the path was still settling from its operating point by 5 to 18 ps a cycle, which the fit read as extra loop gain.
  - The loop bench's rate deck now runs on the package and grid model with the run's CKIN edge, holds vc where the path at the loop's rate is one period, steps vc by about 1% of the period in path and gives the model the lag, the instant at which each edge reads vc and the detector's share of the error. The detector is released at edge 12. With the inverter receiver (7ef8b39) agreement then read 2.6% at tt, 3.7% at sf, 85 C, 12.2% at sf, -20 C and 10.1% at fs, -20 C (both with 500 ps edges), and still 23.7% at ff, passives high, 100 MHz, 500 ps, where the inverter RX's switching moved by up to 25 ps with where the sampling edge landed against the slow CKIN edge it was crossing.

## CI time

- **Parallel runs cost CPU time.** The same PFD deck (four transfer points) took 49.4 CPU-s alone and 62.9 to 66.5 CPU-s when seven copies ran beside two other jobs on the eight cores, so a fully loaded machine bills about a third more CPU time for the same work. `make check` ran signoff with at most three runs side by side until every bench ran its own decks. It now runs both configurations on every core, because the ss loop alone sets the wall time and the other benches fit beside it (Benches and CI, CI profile).
- **Benches that no row judged.** The line bench's band step deck took about 110 CPU-s at each of its six runs (about 11 CPU-minutes of CI) for figures that no row read, and the line's own bench ran in the IP's configuration at three corners (about 4 CPU-minutes) although only the line's configuration judges it. The band step now runs outside CI by make band-step, followed past the logic's 20-edge wait, and the line's bench runs in its own configuration and in make crossings.
- **The bias fault reran the whole model bench.** A fault reruns its row at every corner, and the bias-copy fault was aimed at bandwidth_high, which cost about 30 CPU-minutes of model benches. It is now aimed at the pump's own current row (pump_current), which catches it at 74.4 uA against at most 27.5 uA from three pump benches.
- **Block decks held to a small maximum step (pfd bench, tt).** The default chgtol of 10 fC is above every node charge in the detector, so truncation error never limited the step, and only a fixed 5 ps maximum step held the edges. At a 20 ps step the charge at -10 ps read -0.188 fC against -0.073 fC and the monotonic check failed. The pfd and pump benches now set chgtol to 0.01 fC and trtol to 2 with a 100 ps maximum step, which keeps every charge within 0.007 fC of the fixed-step figures at about half the CPU time.
- **The VCMON sweep at the default reltol moved a level by one clock (vcmon bench, ff).** The falling inner top read 7.8 mV low, which moved inner_top_frac by 3.9 mV. The sweep runs at reltol 3e-4, which reads every level within 9 uV of reltol 1e-4. LOCKWIN's window bisection at trtol 1 moved its edges by 1.5 to 2.9%, so only its lock cases run at trtol 1, and the divider read its power 2.7% low at a 50 ps step, so it keeps 20 ps.
- **A shorter VCMON window ramp read the levels at another clock phase (line bench, tt).** Starting the ramp at 0.46 of the supply instead of 0.44 moved every crossing to another phase of the 50 MHz clock, and the floor and top read 1.8 mV higher, which moved range_long by 0.4%. The cuts from the old ramp are now whole clock periods. A fast stretch on the down ramp, ending 133 ns above the inner floor, still made the floor and inner floor answer one clock late at ff, 85 C (the floor 5.7 mV low and range_long 1% long, in a clean-clone CI run), so only the up ramp has it. The line bench's figures then match the old ramp's within 0.5 ps at tt and at ff, 85 C.
- **The line table's second edge is not fully settled (path deck, band 0, tt).** With vc held for four edges a point, the first edge after a step carried about half of the step's delay change, the second, the one the table reads, 2.6 to 14.5 ps (0.2 to 2.1% of the step) and the third 0.3 ps or less. This answers the open question of the one-edge trial under Loop benches. The table keeps two edges a point, since a third would cost about a third more table time, and the model's gain between points may be off by up to about 2%, which was not measured.

- **Session start-up is not where the model bench's time goes (model bench, tt, 6b73fde).** An empty deck with the same header, netlists and bench cells took 0.2 to 0.5 CPU-s, about 1% of the bench. Of 612 CPU-s in the sessions of both temperatures, the line table took 528, the detector deck 36, the VCMON window 34 and the other parameter decks 11, so merging sessions was not done.
- **A 1 ns maximum step in the line decks saved little (model bench, tt).** The time points fell by 2 to 5% a band, and the table moved by up to 0.73 ps. Not taken.
- **trtol = 2 moved the line table and the rj estimate.** In the line decks it cut the time points by 20 to 23% but moved delays by up to 3.0 ps (model bench, tt, both temperatures), and the table's noise between points sets the model's gain. In the rj kick deck it cut the sessions from 550 to 467 CPU-s but raised the unkicked scatter from 0.20 to 0.29 ps and moved random_jitter by 0.96% (rj bench, tt). Neither was taken.
- **A sweep shortened to 96 ns moved a delay (line bench, ss, -20 C).** ngspice takes its first time step from the stop time, so ending band 0's sweep before the last CKIN rise moved its floor delay by 0.88 ps. Every sweep now runs at least 101 ns, which reads every figure the same as before.
- **Benches took results from other benches.** A deck cache under `build/` handed the model bench's table and parameter decks to the line, loop and rj benches, so a figure could come from another bench's simulation and a fault's rerun did not do the same work as the whole run. The cache is gone, and every bench runs every deck it reads. Without it the line bench again measures its own floor and top, two vc points a band.
- **A larger fixed step in the loop deck put simulator noise on the sampling edge (loop deck at tt, first 35 cycles, extracted line, at 6f46974).** Against the 10 ps step (315 CPU-s on a loaded machine), 12.5, 15 and 20 ps steps cut the CPU time by 10, 17 and 24%, and moved single sampling edges by up to 1.15, 2.58 and 3.75 ps with no trend, which the 20-cycle jitter figure would read as deterministic jitter. The time points fell by 42% at 20 ps, but the Newton iterations a point and the rejected points rose. Not taken.
- **Device bypass moved the loop's edges (same deck).** `.options bypass=1` saved 10% and moved the sampling edges by 5 to 9 ps. reltol = 2e-3 saved 7% and kept the edges within 0.3 ps (1.3 ps at one edge). Neither was taken. Device evaluation takes 74% of the loop deck's time (3,781 equations, 3.5 Newton iterations a point), and no option of ngspice that keeps the edges lowers it much.
- **The loop ran longer than its settling needed (loop bench at tt, ss and ff, extracted line, 6f46974 against 3afd99a).** The run length grows with the log of the start error, and the ss run, capped at 140 cycles, set CI's wall time. Started 1% short, with at most 120 cycles, the transistor runs took 747, 1,048 and 633 CPU-s at tt, ss and ff against 1,046, 1,397 and 833 (three loops and four other benches side by side), and the ss run's fitted residual at its end is 0.50 ps against 0.44 ps. static_phase_error moved by -0.03, -0.15 and +0.01 ps and deterministic_jitter by +0.00, +0.24 and +0.01 ps. model_agreement moved from 9.6, 7.4 and 10.6% to 15.0, 7.8 and 6.6%. At tt the transistors' response gain fell from 0.0605 to 0.0551 on the smaller step while the model's stayed at 0.063, so the detector and pump are slower near zero error than the model's linear pump. Taken, with model_agreement at tt 25% inside its row.
- **The line decks at reltol 3e-4 (model and line benches at tt, both temperatures, 3afd99a).** trtol = 2 with reltol = 2e-4 cut a band-3 table by 34% but moved delays by up to 12 ps. reltol = 3e-4 alone cut the table decks by 23 to 25% and moved delays by up to 5.2 ps in band 0 and 8.2 ps in band 3 (scratch copies of the model bench's table decks, tt, -20 C). The model bench fell from 612 to 473 CPU-s and the line bench from 303 to 263 CPU-s. bandwidth_low and bandwidth_high moved by 0.4% at most, lock_time not at all, the band tops by -1.7 to +3.1 ps and the band floors by +2.0 to +7.0 ps (line bench, extracted line). supply_sensitivity moved from -1.971 to -2.037 ps/mV at -20 C, because the supply step's vc, interpolated from the table, moved by 0.3 mV. Taken.

- **CI over its CPU budget with the ratio receiver (clean-clone CI runs at fa19a16 and a36c97b).** The runs took 289.1 and 312.2 CPU-minutes on 8 cores, against 84.5 CPU-minutes at 25d554d. The receiver is the smaller part. The line bench at tt, both temperatures, took 714 CPU-s against 589 CPU-s for the tree of 25d554d run beside it (1.21 times). In the line bench's supply deck at tt, -20 C, the ratio receiver left the Newton iterations and time points as they were and raised the matrix load time from 43.7 to 51.4 s, about 60% of it from its resistors (a copy with ideal resistors read 46.6 s). An earlier reading of 76.5 against 49.5 CPU-s for that deck was made on a machine whose speed drifted between the two runs. The rest is the machine. The line bench of 25d554d took 295 CPU-s a temperature here against about 87 CPU-s in the CI run at e2b83a0, and the same path deck took 64, 85 and 108 CPU-s with one, four and eight copies running at once, while an arithmetic loop took 3.9 s in all three cases. The path decks lean on the shared cache and memory, so CI with eight benches at once is billed 1.4 to 2.0 times the CPU of its decks run alone (the kick deck at tt took 1,072 CPU-s in the run at a36c97b and 535 CPU-s beside one other run). Not mended (pending ci_budget).
- **Device bypass in the path decks (line, model and rj benches at tt, at 02e91dd).** With ngspice's bypass = 1 and vntol = 1e-8 on the line table, supply, plate, rate and kick decks, the three benches together took 2,480 against 2,871 CPU-s (both trees side by side, four runs each), 14% less. The table edges moved by up to 1.9 ps, rms_ps by 0.2%, the model's bandwidth by 0.2% at most, but supply_ps_per_mv by 2.9% at -20 C and supply_long_ps_per_mv by 12% at 85 C (0.264 to 0.232 ps/mV), and plate_drift_mv changed its sign (0.19 to -0.05 mV). Alone, the kick deck took 480 against 535 CPU-s and a table deck 57 against 64 CPU-s. With the default vntol the table edges moved by up to 1.9 ps at no saving, and with vntol = 1e-7 by up to 3.6 ps for 20%. Not taken.
- **Device bypass in the loop deck again, with a tight vntol (loop deck at tt, first 200 ns, at 02e91dd).** With vntol = 1e-7 or 1e-8 the bypass still follows the deck's reltol of 1e-3 on the slow nodes, and the sampling edges ran 3 to 22 ps early over the first 39 cycles, with vc 1.4 mV low at the end. At reltol = 1e-4 it saved 2% of the load time. Not taken.
- **Huge pages for ngspice's heap (line bench's supply deck at tt, -20 C).** With glibc's malloc asked for huge pages, eight copies at once took 104 against 108 CPU-s each. Not taken.
- **The C++ profile's watcher died in CI (clean-clone CI run at bfa18fe).** It printed `basic_filebuf::underflow error reading the file: No such process` and ended, because a process ended between the open and the read of its /proc entry, and libstdc++'s file buffer throws on that read error whatever the stream's exception mask. .ci/run waits for the watcher under `set -e`, so the run could not end green. /proc is now read with open and read, and a failed read skips the process (commit after bfa18fe, profile test passed; the race itself was not reproduced).

## Supply sensitivity

- **The path delay moves -0.27 to -3.11 ps per mV of supply (line bench at 133cb78, extracted line).** The path shortens as VDD rises, most at ss and cold, where the overdrive is least. With vc held, the line's bias vn rises about 0.105 mV per mV of VDD (scratch dc check of the line alone, schematic), so the line's bias current follows the supply, likely through the bleed resistor from vp to VSS (not shown). The row's bound follows from 2 mV of f/4 ripple allowed on the core's rails, which the package model, the decoupling cell and the logic's current meet with 0.34 to 0.37 mV of amplitude, so the row holds with 22% margin at ss, -20 C. A line whose replica current does not follow VDD would give a supply network more room.
- **A start at nominal supply left the first step unsettled (line bench, tt, -20 C).** Four edges after the operating point the path still drifted by 0.22 and 0.50 ps an edge, so the check on the start plateau failed. The run now starts 5 mV high and steps down and back up by equal steps about nominal, and the mean of the two cancels the drift.
- **Three edges after a step were not enough (line bench, tt, 85 C).** The last two edges after the step up were still 1.52 ps apart after a change of 8.14 ps, against 0.86 ps allowed. After the first two edges the path keeps drifting by 0.1 to 0.5 ps an edge and scatters by about 0.3 ps. Four edges follow each step, and the checks carry floors of 0.5 ps and 0.3 ps/mV for that drift.
- **Looser tolerances scattered the delays (supply decks, tt, -20 C).** trtol 1 alone or reltol 1e-4 alone moved single edges by up to 8 ps. trtol 1 with reltol 3e-4 took 5,991 time points against 8,993 for the line table's tolerances and gave -1.954 against -1.944 ps/mV, and is used.
- **The supply steps cost more than planned.** With a 5 and a 10 ns path they took 36 to 68 CPU-s a line run against the 30 planned. The 10 ns path is left out of CI, since the deterministic-jitter row is judged at 200 MHz.
- **The bleed resistor carried most of the sensitivity (line bench decks at tt, -20 C, extracted line, at 3eb67c5, with the replica bias changed in the deck only).** The path moved -2.04 ps/mV at 5 ns and -3.64 ps/mV at 10 ns as drawn, -0.29 and -0.34 with the bias currents held, and -0.78 and -1.41 with the bleed resistor replaced by an ideal current. The stages at a held current add only about -0.03 ps/mV, so the replica current itself must not follow VDD. A dc check of the replica (tt, -20 C, vc 1.07 V, schematic) split its 0.054%/mV rise into the bleed (7.15 nA/mV of 19.7 uA, since vp follows VDD by 0.93 mV/mV), xmmp's channel-length modulation (2.4 nA/mV) and xmrn's drain (1.0 nA/mV). The 10 ns path at ss, -20 C gave -5.70 to -5.72 ps/mV, over the 4 ps/mV of supply_sensitivity_long.
- **Bleed from an NMOS gated by vn (taken).** The bleed is now a low-Vt NMOS (4/1) whose gate is on vn, degenerated by 36 um of res_high_po, so the bleed follows vn and not vp. The replica current's rise fell to 0.024 to 0.030%/mV in mid-window, the floor current stayed within 9% of the old one, and the drawn line stayed DRC and LVS clean. The loop through vn is positive, with a gain near 0.2 at the floor (ss, -20 C), so the bias settles more slowly from the start of a run: the schematic line bench at ss, -20 C failed the agreement of its steps up and down (-2.10 against -0.98 ps/mV), while the extracted one passed. Line bench, extracted line: 5 ns path -0.99, -0.17, -2.37 and -1.67 ps/mV and 10 ns path -1.75, -0.19, -3.28 and -0.98 ps/mV at tt and ss, -20 and 85 C. The random-jitter estimate at ss fell from 9.30 to 7.03 ps (rj bench, extracted line), with the lock at 100 MHz now in band 2.
- **Bleed gated by vc (dc check only, not taken).** It removes the positive loop, but the window's current span grew by 16 to 25% and the floor current fell by up to 47%.
- **Half the old resistor beside the new bleed (dc check only, not taken).** It brings the negative feedback back, but the replica current's rise came back to 0.046%/mV.
- **A flat line failed the supply deck's settle check (line bench, tt, 85 C, 10 ns path).** With the new bleed the change after a 5 mV step was only -2.53 ps and the edges scattered by about 1 ps (9.1755, 9.1785, 9.1785 and 9.1774 ns) at reltol 3e-4, over the 0.5 ps floor of the check. The supply decks now run at reltol 1e-4 with trtol 1, and the same corner gave -0.19 ps/mV with its last two edges 0.12 ps apart.
- **The 10 ns path was measured at 8.8 to 9.3 ns (line bench, every corner, clean-clone CI run on the tree of 70a0c75).** The supply step's vc was interpolated in ln D between a band's floor and top, the only rows the line bench measures, and the delay's bend put the 5 ns path at 4.43 to 4.68 ns and the 10 ns one at 8.8 to 9.3 ns, so the rows read the sensitivity of shorter paths than they name (ss, -20 C: -3.19 ps/mV at 8.91 ns). 1/D follows vc almost linearly, and interpolated between the same rows it places the paths at 4.78 to 5.00 ns and 9.86 to 10.14 ns (line bench at 98a6b85), where ss, -20 C reads -3.44 ps/mV against 4.
- **The new bleed raised the line's gain and its bias noise at tt (clean-clone CI run on the tree of 70a0c75, extracted line).** bandwidth_high rose from 3.36 to 4.07 MHz (ff, 85 C), so the pump current may now rise about 1.23 times there before the 5 MHz row, against the 1.48 times that pump_current's bound of 27.5 uA was set from. random_jitter at tt rose from 7.72 to 9.28 ps, the line bias's share from 6.48 to 8.25 ps, with the 100 MHz lock in band 2 at both; at ss it fell from 9.30 to 7.03 ps with the lock moved from band 1 to band 2. Both rows are met. Not mended here; the random-jitter margin and the pump current's spread are open items of their own.
- **The 100 MHz lock at ss, -20 C read -4.19 ps/mV (model bench, clean-clone CI run at 47b417b, extracted line).** Band 1 reached down only to 105 MHz there, so the search locked 100 MHz in band 2 near its fast end (vc 1.106 V), where the stage current is largest. The model bench at ss, -20 C on the tree of 00aefaa read the same -4.193 ps/mV (extracted line), and -3.630 ps/mV with the schematic line, which locks 100 MHz in band 2 at vc 1.025 V.
- **Where the sensitivity comes from (scratch decks of the path at ss, -20 C, the netlists of that run, extracted line).** The decks hold vc and step VDD as the bench's supply deck does, and split the delay at the line's input and output. At the band 2 lock the path read -4.27 ps/mV: -0.59 ps/mV from the receiver, phase generator and driver, -2.02 ps/mV from the stages with vp and vn held by ideal sources, and the remaining -1.67 ps/mV from the replica. At band 1's lowest lock (vc 0.962 V, 9.52 ns) the three parts read -0.59, -1.38 and -1.47 ps/mV. In dc checks of the replica the vc branch and the bleed rise 0.012 to 0.014%/mV, while the mirror xmmp adds 0.017%/mV by channel-length modulation, so vn rises 47 to 65 uV per mV of VDD from 0.962 to 1.106 V. With the bias held and the devices resized in the extracted netlist, starving devices of twice the length (14/1.4 and 5/2) left the stage part at -2.04 ps/mV, and core devices of twice the width took it to -1.03 ps/mV. Near band 2's fast end the core inverters, whose gates swing to VDD, still share in setting the current, so the current follows VDD.
- **Core inverters 1.5 times wider (commit ecc3f37, not taken).** The core devices are now 4.5/0.15 (PMOS) and 2.25/0.15 (NMOS), and the line was redrawn with the same straps. The extra load also slows every band, so at ss, -20 C band 1 reaches 100 MHz and the search no longer goes to band 2 there. Twice the width was not taken, because the band 0 path at the window top at ss, 85 C rose from 4.12 to 4.77 ns in the scratch decks, against 4.40 ns at 1.5 times. `signoff run signoff/vcdl.toml` passed (DRC, LVS and the line's block bench). Model bench at ecc3f37 (extracted line, schematic blocks), supply_sensitivity_lock at every corner:

| corner | worst lock point | other lock points | bandwidth_low, bandwidth_high |
|---|---|---|---|
| tt 1.8 V, -20 C | -2.66 ps/mV (100 MHz, band 3) | -1.02 (200 MHz, band 0), -0.82 (170 MHz, band 0), -0.99 (141 MHz, band 1), -1.38 ps/mV (102 MHz, band 2) | 1.96, 2.88 MHz |
| tt 1.8 V, 85 C | +0.77 ps/mV (100 MHz, band 2) | -0.27 (200 MHz, band 0), +0.43 (160 MHz, band 0), +0.52 ps/mV (135 MHz, band 1) | 1.34, 1.90 MHz |
| ss 1.71 V, -20 C | -3.16 ps/mV (100 MHz, band 1) | -2.63 (200 MHz, band 0), -2.57 ps/mV (120 MHz, band 0) | 1.24, 2.35 MHz |
| ss 1.71 V, 85 C | -2.01 ps/mV (200 MHz, band 0) | -0.61 (100 MHz, band 1), -0.58 ps/mV (125 MHz, band 0) | 0.79, 1.65 MHz |
| ff 1.89 V, -20 C | +0.27 ps/mV (100 MHz, band 3) | +0.05 (200 MHz, band 1), +0.08 (198 MHz, band 1), +0.11 ps/mV (151 MHz, band 2) | 2.14, 3.48 MHz |
| ff 1.89 V, 85 C | +1.50 ps/mV (100 MHz, band 3) | +0.57 (200 MHz, band 1), +0.80 (187 MHz, band 1), +1.06 ps/mV (145 MHz, band 2) | 1.23, 2.14 MHz |

Every other model row held at the six points (search_locks_everywhere, lock_time and the four supply step rows). The loop bench at tt (ecc3f37) settled: static_phase_error -3.84 ps, deterministic_jitter 0.19 ps, power 4.49 mW and model_agreement 5.9%. The line bench at ecc3f37 met every row at the six points (figures in Benches and CI, Line bench), and supply_sensitivity_long at ss, -20 C reads -2.85 ps/mV, its 10 ns path now in band 0. The change costs margin at ss, 85 C: range_short rose from 4.24 ns (clean-clone CI run at dcdc5a6) to 4.71 ns against at most 5 ns, and the 200 MHz lock sits higher in band 0's window, where the line's gain is lower, so bandwidth_low fell from 1.36 MHz (same CI run) to 0.79 MHz against at least 0.5 MHz. At ss, -20 C it fell from 1.46 to 1.24 MHz (model bench at 00aefaa and at ecc3f37). The rj bench at ecc3f37 read random_jitter 8.06 ps at ff (8.17 ps in the clean-clone CI run at dcdc5a6). At ss it stopped on its own kick check (vn: the doubled kick gave 1.59 times the single kick's shift, more than 20% off 2), so ss has no figure there. At tt it read 6.11 ps (6.02 ps in the same CI run), and random_jitter_stretch stays missed at both. The loop_100 bench at tt (ecc3f37) read deterministic_jitter_100mhz 0.31 ps. The mismatch and crossing runs were not made with the wider core.

  The change was taken back out before it reached CI. With it the rj bench at ss refused the run, because the doubled kick into vn gave 1.59 times the single one, and once the bench counted five edges after each bias kick (commit 2faa6b1) it read 10.11 ps at ss against random_jitter's 10 ps (6.09 ps at tt, 8.09 ps at ff, extracted line, schematic blocks). The line is back as drawn at 00aefaa, and supply_sensitivity_lock stays on the pending list with this candidate as its best figure.

## Mismatch bench

- **Static phase error spread 88.2 ps against 60 (mismatch bench, 30 seeds, tt, schematic).** The two kit flip-flops of the detector, with four or five minimum stages each, and a minimum 0.42/0.15 device driving a wide one in the dn buffer set the up and down widths apart by sigma 16.5 ps, and the pump's current mismatch (sigma 5.0%) reached the phase through a 310 ps both-on time. The detector now has flip-flops and a reset gate of our own with every timed device at least four times the minimum area, mult stands beside m, and the spread is 19.2 ps.
- **The first redesigned detector failed pfd_monotonic at ff (pfd bench, schematic).** With the shortest both-on time the charge at +5 ps read 0.1056 fC against 0.1114 fC at +2 ps, and a version with two more reset inverters failed the same way. The bench's charge points scattered by about 0.03 fC (the ringing source on vc, as in the mismatch bench), and the old detector, run at 1 ps steps, was not monotonic either. The output stages went to L = 0.2 and longer, and the bench now holds vc through an RC, after which the curves at tt, ss and ff are smooth and monotonic.
- **Pump charge read from an ideal source on vc.** Under trap the source current rang from step to step by about 5 uA, which moved a pair's charge by up to 0.2 fC (about 10 ps). vc is now held through 500 ohm and 200 fF, so the charge arrives as a smooth current.
- **First deck too slow.** 25 ns at a fixed 4 ps step took 55 s of analysis a sample. One release edge and two measured pairs (12.45 ns) at a 20 ps maximum step take about 10 CPU-s, within 1.2 ps rms of a 2 ps step on the spread. Against the 2 ps step, the 20 ps step moved spe_ps by -2.7 to -5.1 ps on the nominal deck and two samples. A 10 ps step tracked within 1 ps but took half as long again.
- **Measures kept across pairs.** A failed meas keeps the vector of the pair before, and vectors made after op are not seen after tran. Every measure vector is cleared at the top of each pair, and the op values travel as control variables.
- **The kit's mismatch ignores m.** The models divide their mismatch by sqrt(l w mult), and the cells give parallel devices as m alone, so each group of parallel devices draws the mismatch of one. This overstates the pump's share of the spread (sigma 15.1 ps against 8.7 ps with mult set, scratch run over the same 30 seeds).

## Logic flow

- **Detailed routing took most of the flow (flow bench).** The first full flow took 600 CPU-s, 360 of them in detailed routing. The first pass left 224 violations, mostly metal1 shorts at the pins of abutting cells, and two late passes took about 100 CPU-s each to clear the last one. Two sites of padding in global placement and one in detailed placement left 97 violations after the first pass and a clean route after four passes, in about 63 CPU-s.
- **Pin access ran twice.** Global and detailed routing each ran pin access, at about 110 CPU-s apiece. Detailed routing now reuses what global routing stored (`-no_pin_access`), and a larger per-thread malloc cache took pin access from 115 to 85 CPU-s, since it spent about 40% of its time in malloc and free.
- **Repeated keys in the flow's metrics.** The metrics JSON writes the antenna count twice in the route metrics, and the instance count with and without fill in the final report. The reader first refused repeats; it now takes the last entry, with a test.
- **No slack for each corner in the stock finish report.** It gives the worst path over both corners. A hook of ours after the final report runs report_checks at each corner for setup and hold, and the bench reads that report.

## Random jitter

- **Kicked edges scattered with the time grid (rj bench, tt).** At reltol 1e-4 alone every kick changed the time steps differently, and unkicked edges scattered 1.65 ps rms against a largest receiver shift of 6.2 ps, so the bench refused the run. Forced time points every 5 ps around each expected sampling edge still left 1.3 ps at tt and 1.9 ps at ss, and smooth Gaussian kicks 2.5 ps. The line decks' trtol = 1 and reltol = 1e-4 bring the scatter to 0.15 to 0.25 ps at twice the CPU time. A trial at reltol 1e-3 scattered edges by about 60 ps.
- **One noise deck for all sources took 5 CPU-minutes at ff.** Each .noise analysis solved the operating point of the whole deck again, with gmin stepping at ff, -20 C. One deck a source takes about 10 CPU-s in all, with the same spectra.
- **The rj bench did not fit CI's budget.** The kick transient needs 208 cycles of the path (20 kicks into each of six nodes, an unkicked cycle after each bias kick, baselines) at about 3.3 CPU-s a cycle, and the lazy line table adds about 80 CPU-s for each band that the search reaches at 100 MHz, so the bench cost 16 to 19 CPU-minutes a corner, about 50 for the three, where CI held about 30 beside the other benches (149.4 CPU-minutes in the CI run at 4b22b82). The forced time points around each sampling edge took 18% of the bench's CPU time at tt for no change of the figures, and the block benches that every corner runs took about twice the time their figures need (CI time, above). With both cut, the bench runs in CI, which took 176.4 CPU-minutes in the clean-clone run at 47b3152.
- **Stretch row random_jitter_stretch missed (rj bench).** At most 6 ps is asked, and the extracted line gives 7.78, 9.45 and 6.28 ps at tt, ss and ff (commit b7795b1). Four attempts on the line's bias were run at ss on the schematic (`signoff sim signoff/rj/dll_rj.toml rj --corner ss --schematic`, the first at commit 3cf9ebb and the others at 5142a01, with the cell changed in a scratch copy), where the unchanged line gives 7.35 ps (bias 5.96 ps, stages 4.28 ps, flicker 26%):
  - Bias devices at four times their area, W/L kept (xmrn 1/2, xmrp and xmmp 5.6/1.4, xmmn 2/2): 7.60 ps. The flicker share fell to 11%, but the bias's white noise stayed (5.84 ps) and the stages rose to 4.85 ps at the lower lock vc. The bias noise is mostly thermal.
  - Bias capacitors xcvp and xcvn at 15 um instead of 5 um (nine times), to filter the bias noise above a lower pole: the bench first refused the run, because the doubled kick into vn gave 1.58 times the single one. A bias kick then reaches four to five edges, and one following edge left 20 to 30% of the shift out. With four following edges counted (the bench's biasFollowing, set to 4 in a scratch copy at commit 5142a01, where the unchanged line reads 7.33 ps) it gives 6.52 ps. The bias falls to 4.87 ps because its white part halves (21.6 to 11.2 ps2), while its flicker part stays (13.6 to 12.5 ps2), since the integral of the sensitivity does not depend on the capacitor. The stages stay at 4.31 ps.
  - Both changes together, 15 um capacitors, four following edges: 6.30 ps (bias 4.30 ps, stages 4.58 ps, flicker 14%). The larger devices cut the bias flicker to 4.1 ps2, but the bias white part rose to 14.3 ps2 and the stages rose at the lower lock vc (1.154 V against 1.174 V).
  - Both changes with 21 um capacitors, six following edges and 20 warm-up cycles: 5.55 ps (bias 3.40 ps, stages 4.37 ps, flicker 16%). The bias now settles over about 15 cycles after the start, and with three warm-up cycles the first baseline raised the scatter to 2.6 ps and the bench refused the run. The vc kick reads 0.76 of the model's Kdl/C (the check allows 0.7), because edges 3 and 4 after it have not settled, and the bias pole comes closer to the 1.7 MHz loop bandwidth. The loop was not simulated with these capacitors, and each takes 441 um2 against 25 um2.
  The white and flicker parts above were split from each run's spectra outside the bench. On the schematic at ss, 6 ps leaves the bias at most 3.8 to 4.2 ps beside the stages, which only the 21 um capacitors with the larger devices reach, at a risk to the loop that was not checked. On the extracted line the stages alone give 5.6 ps at ss, so the bias would have to stay under about 2.1 ps, and the row also needs the stages' noise lowered, which costs current or delay range. The row stays unmet with its best figure on the extracted line, 6.28 ps at ff and 9.45 ps at the worst corner, ss.
- **Attempts on the bias noise on the present line (rj bench at ss and ff, loop bench at ss and ff, all on the schematic line).** The bias capacitors in these attempts are not drawn, so every run below used `--schematic` (`signoff sim signoff/dll.toml rj --corner ss --schematic -j 1`, the same at ff, and the loop bench likewise). The rj bench at commit 00aefaa refused the unchanged schematic line at ss, because with one following edge the doubled kick into vp gave 1.56 times the single one, and the first following edge carried 44 to 46% of a bias kick's shift. Every rj run below therefore counts five following edges and starts with twelve warm-up cycles (commit 573b62f, bench constants alone). The last counted edge then carries at most 5.4% of a bias kick's shift, and the bench takes about 45% more CPU time (677 against 466 CPU-s at ss). At ff the unchanged line reads 9.32 ps with one following edge and 9.15 ps with five.

  We also ran the bench's vn and vp noise decks again outside the bench with ngspice's per-device summary (unchanged line, ss). The flicker noise of the vc branch xmrn gives 89% of vp's noise current at 100 kHz, and that of the NMOS diode xmmn gives 93% of vn's. At 20 MHz vp's noise comes from the thermal noise of xmrp and xmrn (about 36% each) and the flicker tail of xmrn (22%), and vn's from xmmn (50% thermal, 26% flicker) and xmmp (23% thermal). The third attempt follows from this split.

  | commit | bias change | corner | rms | bias | stages | bias white, flicker | flicker share | vc kick over Kdl/C |
  |---|---|---|---|---|---|---|---|---|
  | 573b62f | none | ss | 9.38 ps | 8.34 ps | 4.27 ps | 45.5, 24.0 ps2 | 32.9% | 0.98 |
  | 573b62f | none | ff | 9.15 ps | 8.41 ps | 3.57 ps | 49.1, 21.6 ps2 | 36.7% | 1.04 |
  | 4b7faca | xcvp and xcvn at 15 um | ss | 7.68 ps | 6.39 ps | 4.24 ps | 22.6, 18.2 ps2 | 37.5% | 0.81 |
  | 4b7faca | xcvp and xcvn at 15 um | ff | 8.13 ps | 7.31 ps | 3.53 ps | 32.7, 20.7 ps2 | 44.2% | 0.92 |
  | 2138c04 | 15 um, every bias device at four times its area | ss | 6.94 ps | 5.26 ps | 4.51 ps | 23.2, 4.4 ps2 | 13.1% | 0.75 |
  | 2138c04 | 15 um, every bias device at four times its area | ff | 7.42 ps | 6.24 ps | 3.99 ps | 31.1, 7.8 ps2 | 17.8% | 0.92 |
  | 45ba26b | 15 um, xmrn at sixteen times, xmmn at four times | ss | 6.67 ps | 4.96 ps | 4.44 ps | 20.4, 4.1 ps2 | 13.1% | 0.77 |
  | 45ba26b | 15 um, xmrn at sixteen times, xmmn at four times | ff | 6.67 ps | 5.50 ps | 3.75 ps | 25.3, 4.9 ps2 | 16.8% | 0.92 |

  The devices keep their W/L (xmrn 1/2 and xmmn 2/2 in the second attempt, with xmrb 8/2 and xmrp and xmmp 5.6/1.4; xmrn 2/4 and xmmn 2/2 in the third, with the PMOS mirror left at the stages' length). The white and flicker parts were split from each run's edge-time spectra outside the bench, taking the level at 50 MHz over the loop's high-pass as the white part. The 15 um capacitors halve the bias white part at ss, as on the earlier line, and leave its flicker part, which the larger xmrn and xmmn then cut by a factor of four. In the second attempt the stages rose at ss (4.51 against 4.24 ps), and the vp kick's doubled-kick ratio fell to 1.78, near the bench's 1.6. The third attempt keeps xmrp and xmmp at 0.7 um, the length of the stages' pull-up, and gives the lowest figures.

  We ran the loop bench with the third attempt at ss and ff and with the unchanged line at ss (`signoff sim signoff/dll.toml loop --corner ss --schematic -j 1`, schematic line). At commit 45ba26b the loop bench refused the attempt at ss, because after the rate deck's twelve warm-up edges the path at the loop's rate had not settled (its read delays spanned 2.05 ps against the bench's 2 ps). The figures below come from forty warm-up edges and 150 ns read after the vc step (commit b64592e, loop bench constants alone), and the unchanged line ran with the loop bench of commit 00aefaa.

  | line | corner | locked | spe_ps | dj_pp_ps | model_error_pct | fitted gain | model gain | line_lag_ns | cycles |
  |---|---|---|---|---|---|---|---|---|---|
  | unchanged (573b62f) | ss | 1 | -0.91 | 0.14 | 0.78 | 0.0324 | 0.0309 | 8.88 | 180 |
  | third attempt (b64592e) | ss | 1 | -1.29 | 0.17 | 4.51 | 0.0414 | 0.0359 | 18.5 | 143 |
  | third attempt (b64592e) | ff | 1 | -2.13 | 1.08 | 2.22 | 0.0542 | 0.0489 | 7.35 | 111 |

  The 15 um capacitors double the line's lag at ss, and the model's agreement falls from 0.78 to 4.51%, inside the 20% allowed. Every loop row was met on the schematic at ss and ff (static_phase_error, deterministic_jitter, power, lock_typical, lock_every_corner, model_agreement, late_step_sign, supply_ripple_f4). The unchanged line's loop was not run at ff, so the ff figures have no baseline beside them.

  No attempt meets random_jitter_stretch on the schematic, because the stages alone give 4.4 to 4.5 ps at ss. The third attempt gives 8 ps or less at ss and ff (6.67 ps at both) with the loop settled and its rows met there. tt was not run with any attempt, and none of them was run on the extracted line, where the capacitors would have to be drawn first (225 um2 each against 25 um2).
- **The rj bench counted a bias kick on one following edge (rj bench, every corner).** The bench prints the share of the last counted edge, and in CI it read 25 to 46%, where the comment beside the constant claimed 2 to 6% from an earlier line. The bias part of random_jitter is therefore read low. Counting five edges with twelve warm-up cycles (commit 2faa6b1) puts the last edge's share under 1.1%, and the unchanged line on the schematic then read 9.38 ps at ss and 9.15 ps at ff (with one edge counted the bench refused the schematic line at ss, and the extracted line read 8.09 ps at ff in the clean-clone CI run at 47b417b). It also makes the bench about 45% dearer. On the extracted line it was run only with the wider core inverters (6.09, 10.11 and 8.09 ps at tt, ss and ff), so it is not yet in the bench, and the pending item rj_bias_edges holds it.
- **The reference side in the rj bench overran the bench's time-out (rj bench at tt, commit 3bfd50c).** The bench took four more kick nodes, xbuf_ref.mid, ref_early, xdlyref.n1 and ref, timed at ref and low-passed as the replica receiver, with the detector and LOCKWIN loading ref. That added 96 cycles to the kick transient, 307 in all, and at tt beside two other runs signoff stopped the bench at its 30 minutes with 82% of the transient done. CI would then leave random_jitter unmeasured, so the change was reverted and the reference side is estimated below. A kick into ref also proved unfit to be timed at ref itself: 2 fC at its crossing moved ref by -1.3 ps and 4 fC by -1.9 ps, only 1.46 times, because the kick lands on the crossing that times it. Timed at LOCKWIN's input inverter, 3 and 6 fC into ref gave 1.83 times and the other three nodes 1.80 to 1.97 times (trial kicks at ss_cold, schematic). A later attempt could let the reference kicks share the cycles of the vn and vp kicks, which do not move ref, and keep the transient at its present length.
- **Reference buffer and DLYREF, estimated outside the bench (scratch runs at tt, schematic).** The reference side reaches the sampling edge as RXR does, through the detector, low-passed by the loop. A scratch deck at tt drives two buffers and DLYREF from a 100 ps source edge, with LOCKWIN, the enabled detector and the pump with its bias as loads (vc held at 0.9 V). It carries 20 kicks into each of the four nodes at the bench's kick times, timed at LOCKWIN's refb, where unkicked edges scattered 0.01 ps. The noise comes from the bench's own .noise cases for the same nodes, which the tt run of 3bfd50c wrote from the path's timing run, and the integration is the bench's, with the low-pass at a = 0.120 from 10 kHz to 50 MHz. The figures are in the table below. Together they give 0.038 ps, about two thirds of it flicker, against 6.02 ps for the whole path at tt in the clean-clone CI run at dcdc5a6. The source in the scratch deck drives the reference buffer with a faster edge than RX does, and the estimate was not made at ss or at the crossings.

  | node | largest shift | rms |
  |---|---|---|
  | xbuf_ref.mid, 2 fC | 5.44 ps | 0.021 ps |
  | ref_early, 2.5 fC | 3.73 ps | 0.0075 ps |
  | xdlyref.n1, 3 fC | 3.05 ps | 0.027 ps |
  | ref, 3 fC | 3.47 ps | 0.014 ps |

- **Detector, estimated outside the bench by scaling from the reference side (scratch runs at tt, schematic).** A second scratch deck drives the detector at zero phase error, through a reference buffer and DLYREF on ref and a buffer on fb, with LOCKWIN on both inputs and the pump with its bias on the outputs. A 2 fC kick at the mid-swing crossing of each of 24 transitions a cycle (upqb, upq, upqd, up, upb, upr, dnqb, dnq, dnqd, dn, dnb and rstb, both edges) changes the pump's charge into vc in that cycle. The detector gain of the same deck, 0.0217 fC/ps from 5 and 10 ps shifts of either input, turns that charge into a timing error at the detector input, and the same kicks into the four reference nodes give their sensitivities in the same units. A node driven by a current I shifts by 1/I per unit charge at its crossing, slews at I/C and carries thermal noise in proportion to I, so the white variance of one transition goes as its sensitivity times its 20-80% time. Summed that way, the detector's transitions come to 11.1 times the reference nodes (1541 against 139 ps^2/fC), and the detector adds about 3.3 times the reference side's rms with the same low-pass, 0.13 ps at tt. Most of it comes from the set and reset edges of each flip-flop's qb and of the pass-gate outputs upqd and dnqd. The common reset, rstb, moves both windows alike and adds almost nothing. With both estimates the tt figure of 6.02 ps would grow by less than 0.01 ps. The detector's noise was not simulated, the kicks sat at the crossing alone, the flicker part is taken to scale as the white one, and the estimate was not made at ss or at the crossings.
