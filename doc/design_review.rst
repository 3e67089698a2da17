Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan and who worked concrete failing cases through it. A
second reading of the plan and the specification added four cases. Each
finding below was checked against the plan and the plan was fixed without
easing a requirement. The table keeps the failing case, its severity, the fix
(or the reason for none) and the test or run that covers it. A finding whose
covering run needs a part that is not built yet says so, and that part is on
the pending list that CI prints. The second reading gave no severities, so
those below are our own.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Loop run with the PFD enabled from t = 0 and fb 10% early at 200 MHz:
       ref0 arrives before any fb edge, every cycle pumps up and the line
       runs to its fast end.
     - serious
     - pfd_en starts low and is released after the first fb edge. The release
       is retimed in the PFD by a flip-flop clocked by ref (second review,
       case 1), so the first edge the PFD sees is fb.
     - Loop bench (dllbench loop) at every corner: the enable request
       rises after the fifth reference edge, is retimed to ref in the PFD,
       and the path starts 10% short of one period. The plan also asked for
       a start from the late sign. That start is not run, because with the
       retimed release the PFD pairs the right edges only when the path is
       shorter than one period, which the sequencer makes sure of by
       presetting vc to the fast end.
   * - 2
     - The switches open about 100 ps before the reference edge: the NMOS
       switch at Vcm = 0.9 V turns off near 1.5 V on the far-end edge, RXR's
       slower input and the return route add to it, all early.
     - serious
     - The sampling edge is the far-end CK_DATA crossing of the switch
       turn-off level with real switches as the load. DLYREF cancels the sum.
     - static_phase_error at every corner, measured at the switch turn-off
       level with real switches as the load; receiver_residual (rx bench) at
       every corner for what DLYREF leaves of the early terms.
   * - 3
     - An AND of up and dn on RESET_B of dfrtp_1 holds both flip-flops cleared
       from power-up, so no pump current ever flows.
     - moderate
     - RESET_B = en AND NOT(up AND dn), with the delay in the up-and-dn path.
     - PFD bench transfer curve from -300 to +300 ps through zero at every
       corner (rows pfd_through_zero and pfd_monotonic).
   * - 4
     - A settling rule of 2 mV of vc over 20 cycles lets 14 to 30 ps of drift
       into the jitter window.
     - moderate
     - Settled means the sampling edge moves by no more than 3 ps over the
       last 20 of 160 cycles.
     - The loop bench's locked figure uses the 3 ps rule over the last 20
       of 160 cycles. A unit test holds an 8 ps spread as not settled.
   * - 5
     - Model agreement includes the static offsets the model cannot see
       (receiver and return route against the pump offset).
     - moderate
     - Each response is compared about its own settled value.
     - Loop bench at every corner: the model runs from the transistor run's
       start and each response is normalised about its own fitted settled
       value before the comparison (row model_agreement).
   * - 6
     - At 250 MHz and ss 85 C band 0 fails, band 1 settles at 2T and lock is
       reported. A 100-to-200 MHz step in band 1 sits at 2T with no error.
     - serious
     - LOCKWIN's third flip-flop samples the line tap, whose level differs at
       one and two periods, and lock requires it clear. vc held at the top in
       band 0 raises cal_fail.
     - LOCKWIN bench at one and two periods at every corner (row
       harmonic_flag). Logic bench cases rate_step_100_200MHz and too_fast
       (row logic_bench), and the model bench's sweep from 100 to 200 MHz,
       which counts every frequency not locked at one period (row
       search_locks_everywhere).
   * - 7
     - The per-band timeout of 1 us is shorter than the correct band's
       1.6 us settling plus 0.7 us lock count at ss 85 C, 100 MHz, so the
       search raises cal_fail.
     - serious
     - VCMON ends a failing band at the floor (about 0.3 us a band), with a
       timeout of at least 2.5 us as backstop.
     - Model bench at every corner and both temperatures: lock time from
       reset at 100 MHz (row lock_time) and the sweep from 100 to 200 MHz
       (row search_locks_everywhere).
   * - 8
     - Without a floor on vc each band locks in weak inversion, gm/I near
       25 per V, and the bandwidth reaches 8 to 13 MHz at ff.
     - serious
     - The VCMON floor keeps the starving devices in strong inversion, the
       line bench measures each band between floor and top, and the search
       steps up at the floor.
     - VCMON's floor at every corner (row vc_floor), the line bench between
       floor and top (range rows), and bandwidth_high from the model bench
       at every corner and both temperatures.
   * - 9
     - Lock near a band's slow end is lost when the die warms by 20 K, and
       relock runs the whole search, sweeping CK_DATA for up to 6 us.
     - moderate
     - Replaced by finding 17: the band never changes while LOCK is high, and
       the search prefers a lock point with drift room on both sides.
     - Logic bench case temperature_drift (row logic_bench).
   * - 10
     - clk_logic stops with the reference, so LOCK, the timeout and the
       register port freeze with LOCK = 1.
     - moderate
     - REFMON clears LOCK and holds the sequencer in reset asynchronously.
     - Partly. The REFMON bench at every corner: timeout between 30 and
       100 ns and no false drops (rows reference_timeout and
       reference_false_drops), and the logic bench case reference_stop
       (row logic_bench).
   * - 11
     - The extracted line cannot reach 5 ns at ss 85 C: a drawn line runs at
       0.45 to 0.8 of its schematic, so a 4.5 ns schematic path becomes
       5.4 ns or more.
     - serious
     - The schematic path at band 0 is at most 3.0 ns at ss 85 C, and the
       bands cover about 11 times. The drawn line's real factor is measured
       once it is drawn.
     - range_short at every corner at -20 and 85 C on the extracted line
       (line bench), and fixed_path (drv bench) against 0.8 ns at every
       corner. The drawn line runs at 0.61 to 0.63 of the schematic in band
       0, close to the 0.6 the budget assumed (finding 27).
   * - 12
     - With the timeout raised to 2.3 us the worst lock from reset is 9.7 us,
       and 12.9 us at the lowest bandwidth the specification allows.
     - serious
     - As finding 7, about 3.8 us.
     - Model bench, lock time from reset at 100 MHz at every corner and both
       temperatures (row lock_time).
   * - 13
     - Static phase error budgeted at tt: PFD clock-to-output and reset paths
       grow 1.5 times at ss, which takes the sum to about 105 ps.
     - serious
     - Systematic terms are budgeted at ss 85 C, the reset delay is cut to what
       the pump switches need, and DLYREF is sized at the slow corner.
     - static_phase_error at every corner, and pfd_offset (detector and
       pump within 30 ps) at every corner. The mismatch bench measures the
       spread at tt over 30 seeds (row phase_error_spread, finding 28).
   * - 14
     - The bandwidth reaches about 4.7 MHz at ff hot, 100 MHz: the bias moves
       2.6 times and gm/I from 1.8 to 5 per V.
     - moderate
     - The bandwidth is centred near 1.6 MHz (finding 24), so a spread of 3.5
       times falls between about 0.85 and 3 MHz.
     - Model bench, swept from 100 to 200 MHz at every corner and both
       temperatures (rows bandwidth_low and bandwidth_high).
   * - 15
     - Impulse-sensitivity kicks cost hours when each reloads the kit.
     - moderate
     - All kicks of a corner run in one ngspice session.
     - rj bench in CI at tt, ss and ff (row random_jitter), one kick
       session a corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Slow corner, 100 MHz, band 0, vc preset: fb rises about 2.9 ns after
       ref, and pfd_en, arriving through the divider, clock tree, a
       flip-flop and a buffer, can rise after fb. The PFD then pairs ref with
       the next fb, pumps up, and the search raises cal_fail at every retry.
     - serious
     - Held. pfd_en is retimed inside the PFD by a kit flip-flop clocked by
       ref, so release follows a ref edge by one clock-to-Q delay. The
       transistor loop run starts through it with the path shorter than one
       period.
     - PFD bench retime case at every corner (row pfd_retime). The loop
       bench starts through the retime flip-flop with the path shorter than
       one period at every corner.
   * - 2
     - The stage-5 tap is sampled only F/2 plus DLYREF (about 0.4 ns at tt)
       after its own opposite edge. A 45% duty CKIN at 100 MHz moves that
       edge 0.5 ns, so harm is set in correct lock.
     - serious
     - Held. The tap is the output of stage 4 and harm is set when it is
       sampled high, which leaves more than 0.1 T at one and two periods.
     - LOCKWIN bench at every corner, 36 cases: 100 and 200 MHz, 45, 50
       and 55% duty, one and two periods (row harmonic_flag). Its ref, fb
       and tap are built from the line's timing, not taken from the real
       line. With the tap at 0.37 to 0.41 of the line delay (line block
       bench), the worked margin at 100 MHz, 45% duty, one period is 0.085
       to 0.095 T, a little under the review's 0.1 T.
   * - 3
     - Tracking in band 1 at the floor: the step to band 2 presets vc to the
       top, which sets high, which steps back to band 1 and on to band 0, and
       the loop cycles without relocking.
     - serious
     - Superseded by finding 17. The band never changes while LOCK is high,
       so no preset happens in lock and high and low only set the status bit
       STATUS.edge there.
     - Logic bench case temperature_drift: no band step and no loss of lock
       while the line and pump tables drift from -20 to 85 C and back (row
       logic_bench).
   * - 4
     - The drawn line is never put back into the loop, so the extracted
       stretch row would judge a schematic phase error.
     - moderate
     - Held. Once VCDL is drawn, the line and loop benches use its extracted
       netlist, the model is refitted from it, and those figures are labelled
       extracted.
     - Not built yet. Until then the stretch row static_phase_error_slow_extracted
       prints a schematic figure, and the pending row extracted_loop says so.

Review of the first loop
------------------------

The first transistor loop was reviewed after it landed, from its netlists,
benches, bench program and CI run, and the changed plan was reviewed once
more. Findings 16 to 26 are numbered as in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The starving NMOS is no weaker than the core NMOS, so near the top of
       the window the core inverter sets the current. d(ln D)/d(vc) falls
       tenfold across band 3 at tt, and no loop capacitor meets both
       bandwidth rows.
     - serious
     - The line was redrawn so that its starving devices set the current
       over the whole window, and the loop capacitor re-centred near
       1.6 MHz.
     - Model bench, bandwidth swept from 100 to 200 MHz in 1 MHz steps at
       every corner and both temperatures (rows bandwidth_low and
       bandwidth_high), and the tuning curves of the model bench's line
       table (plots/tuning_tt.png).
   * - 17
     - At tt, 149 MHz the search locks just above band 1's floor. A drift
       sets low, the band steps and the preset pulls vc to VDD, which throws
       the sampling edge 2.1 ns.
     - serious
     - The band never changes while LOCK is high. VCMON has inner levels and
       the search prefers a band whose lock point lies between them. vc at a
       window edge in lock sets STATUS.edge. The preset stops one ladder
       segment above the window top.
     - Logic bench case temperature_drift; model bench sweep (row
       search_locks_everywhere); pump bench preset level at every corner.
   * - 18
     - The nine-point line table gives the model chord slopes 50% off on one
       side of the lock point.
     - moderate
     - The model's line table has seven points a band, spaced quadratically so
       four of them lie in the lower quarter of the window, and the delay is
       interpolated monotonically in ln(delay) (Fritsch-Carlson), with Kdl
       from the same interpolant.
     - Model unit tests (interpolation on a known exponential, slope within
       1%), and model_agreement at every corner.
   * - 19
     - With the channel at 0.9 V the load switch never conducts at ss, so
       the sampling edge was taken 50 mV below the supply there.
     - serious
     - The switch load is the bottom-plate switch at the CDS amplifier's
       summing node, channel at 0.5 V. The turn-off level is Vcm + Vth from
       its operating point at every corner, with no headroom rule.
       DLYREF was trimmed again.
     - Line bench toff_margin_v at every corner and both temperatures (row
       switch_headroom, at least 0.3 V), receiver_residual and
       static_phase_error at every corner with the new load.
   * - 20
     - A settle rule of 3 ps over 20 cycles accepts a residual that grows
       as the gain falls, and the jitter figure was the settle test itself.
     - moderate
     - The tail is fitted as e(n) = e_inf + A(1 - a)^n. Settled means a
       fitted residual at the end of at most 1 ps and an rms residual of at
       most 0.3 ps. Jitter is the peak-to-peak of the last 20 cycles with the
       fitted decay removed, and phase error and jitter are printed only
       from a settled run.
     - Unit tests with a known decay, a gain that changes along the
       response, a known 4 ps periodic jitter and an unsettled run; loop
       rows at every corner.
   * - 21
     - CI took 48 minutes on 8 cores and 285 CPU-minutes, and each bench
       program started four ngspice runs whatever cores it had.
     - serious
     - The bench program starts no more ngspice runs than the cores signoff
       gives it. The line bench measures each band at its floor and top
       only, the loop starts within 3% of the period and runs a count of
       cycles set from the model's gain, and the loop deck was profiled.
     - Clean-clone CI run at 435a9c4 (no other jobs on the machine): 61
       minutes on 8 cores and 177.8 CPU-minutes, inside the 180 budget by
       2.2 minutes. The bias fault is caught by the pump's current row
       instead of rerunning the model bench (about 30 CPU-minutes saved),
       the VCMON ramps are shorter, signoff runs at most three benches side
       by side (a PFD deck took 49 CPU-s alone and 63 to 67 CPU-s on a full
       machine), and the bandwidth is 1.3 times higher (finding 30). The
       loop at ss, the longest bench, took about 27 CPU-minutes at its
       corner (1,316 CPU-s for the transistor run).
   * - 22
     - A band step leaves floating bottom plates, and the first edge after
       a step is up to 12 ns slow at ss, -20 C.
     - moderate
     - The band code is Gray, so a step to an adjacent band switches one
       group. The code changes only with pfd_en low and one band a clock
       cycle, and the release waits five clk_logic cycles (20 reference
       edges) with preset high.
     - make band-step (outside CI, doc/band_step.md) steps the band from 1
       to 2 and back at tt, ss and ff and both temperatures and follows 28
       edges, with rows band_step_up_settles and band_step_down_settles
       (at most 20 unsettled edges). The step up settles within one edge
       and the step down after one edge 0.35 to 0.53 ns slow, at every
       corner. An earlier bench stepped the code while the last edge was
       still in the line and read the step as unsettled. The logic bench
       checks in every case that the code changes only with pfd_en low and
       only to an adjacent band.
   * - 23
     - Inner levels as fixed shares of VDD reject both bands at ff, 85 C,
       170 MHz, although band 2 holds the period.
     - serious
     - A band without room is remembered and the search goes on. If no band
       locks with room, the search returns to the first band that locked.
       cal_fail means that no band holds the period.
     - Model bench sweep at every corner and both temperatures (row
       search_locks_everywhere).
   * - 24
     - At 10 to 19 CPU-seconds a cycle and a 1.1 MHz bandwidth the typical
       run needs 31 to 56 CPU-minutes.
     - serious
     - Bandwidth centred near 1.6 MHz, start within 3% of the period (2%
       early), run length by count from the model's gain, loop deck
       profiled.
     - The typical loop run is one whole transistor run of 110 cycles,
       1,010 CPU-s for the run in the clean-clone CI run at 435a9c4 and
       about 5 CPU-minutes of block decks before it. CI as a whole holds
       its budget by 2.2 CPU-minutes (finding 21).
   * - 25
     - A late start converges to two periods and nearness pairing reads it
       as lock.
     - serious
     - Sampling edges are paired with reference edges by index from the
       first, harm is recorded each cycle and must be clear for lock, and
       the late sign is shown by a reference step of 3% of the period made
       while locked. The search also ends a band whose fb trails as it
       starts, since its shortest path is already past one period.
     - Unit tests of the pairing (a run that slips one period); loop bench
       late_step_corrects at every corner (row late_step_sign); logic bench
       sweep at tt, 85 C, where 122 to 129 MHz first settled at two periods
       in band 3.
   * - 26
     - At ss, 200 MHz the gain rises 1.6 times along the response, so one
       fitted rate misjudges the residual.
     - moderate
     - The fit takes only the tail, about the last 3/a cycles, and the rms
       residual must stay at or under 0.3 ps.
     - Unit test with a gain that rises from 0.03 to 0.05 along the
       response.

Review of the drawn line and the mismatch bench
-----------------------------------------------

Findings from drawing the delay line and from the first mismatch runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The first drawing of the line ran at 0.43 of the schematic in band 0,
       which would put the path at ss, 85 C near 5.9 ns against 5 ns. Each
       stage node carried about 11 fF of wiring, and the generator's MIM
       added 1.4 fF between its plates.
     - serious
     - Stage redrawn with the band capacitors beside the transistors and
       hand-drawn MIM plates, 4.6 fF of wiring a stage node, 0.61 to 0.63 of
       the schematic in band 0 and 0.89 to 0.91 in band 3. Band 0's CKIN
       period in the line decks went from 12 to 16 ns.
     - vcdl bench extracted against schematic at every corner and both
       temperatures; rows range_short, range_long and band_overlap on the
       extracted line (line bench).
   * - 28
     - Static phase error spread from mismatch 88.2 ps (mean plus 3 sigma)
       against 60 ps: the kit flip-flops of the detector and a minimum
       device in its output set up and down widths apart by sigma 16.5 ps,
       and parallel devices drawn as m alone took the mismatch of one.
     - serious
     - mult beside m on every parallel MOSFET, the detector's flip-flops and
       reset gate of our own with every timed device at least four times
       the minimum area, both-on time about 205 ps instead of 310 ps.
     - mismatch bench, 30 seeds at tt (row phase_error_spread), and the
       detector's rows at every corner. The deck's own arithmetic (zero
       charge phase from two pairs, pump share from the both-on time, the
       sum by sign) is run on inputs with a known answer, in both pair
       orders and with three failed inputs, by
       tests/mismatch/terms_test.sh in make unit.
   * - 29
     - The PFD bench read the pump charge from a source on vc, whose current
       rang under trap and scattered each point by about 0.03 fC, near the
       step between its +-2 and +-5 ps points, so the monotonic check could
       pass or fail by chance.
     - moderate
     - vc is held through 50 ohm and 2 pF, so the charge arrives as a smooth
       current.
     - pfd bench at every corner (rows pfd_monotonic and pfd_offset).
   * - 30
     - With the drawn line the transistor loop at ss locks in band 0 near
       the top of the window, where the gain is lowest, and needs the full
       run length.
     - moderate
     - The loop capacitor went from two 30 um to two 26.3 um MIM units,
       which raises the bandwidth 1.3 times to 1.34 to 3.38 MHz (model
       bench, CI run at 435a9c4). The ss run settles with a fitted residual
       of 0.31 ps at 140 cycles.
     - Model bench at every corner and both temperatures (rows
       bandwidth_low and bandwidth_high), loop bench at every corner.

   * - 31
     - At ss, 1.71 V, -20 C with the passives high the detector and pump
       zero lies at -21.7 ps with vc at 0.64 VDD, past the 20 ps from which
       pfd_through_zero asks for the right sign. It is a net charge of
       +0.32 fC at zero phase over the lowest pump current (14.3 uA).
     - minor
     - The pump's dump buffer has long mirrors and the up and dn windows
       are matched (row 38). The zero lies between -4.7 and +4.2 ps there
       at vc 0.64 VDD and at the four VCMON levels (pfd bench's crossing
       run at 521d246).
     - make crossings, outside CI (doc/crossings.md, corner ss_cold).
   * - 32
     - At ss, 1.71 V, 85 C with the passives low the beta-multiplier bias
       follows the resistors and the pump gives 29.5 uA against the 27.5 uA
       of row pump_current.
     - minor
     - None yet. The bound is the rise that the corner with the highest
       bandwidth may take, and at ss the bandwidth scales from 1.34 MHz to
       about 2.1 MHz (estimate from the model bench's ss figure, not a
       model run), far from the 5 MHz of bandwidth_high. The miss stays
       listed.
     - make crossings, outside CI (doc/crossings.md, corner
       ss_passives_low); pending item crossings.
   * - 33
     - The random-jitter estimate at 100 MHz is 7.78, 9.45 and 6.28 ps rms
       at tt, ss and ff, inside the 10 ps of random_jitter but over the
       stretch row's 6 ps at every corner. The line's replica bias (vn, vp)
       gives 5.4 to 7.6 ps of it and the ten stages 3.3 to 5.6 ps.
     - moderate
     - None in the design yet. Three attempts on the bias are recorded in
       doc/failures.md under Random jitter: larger bias devices moved the
       flicker but not the thermal noise, and the bench could not judge
       larger bias capacitors, whose perturbation outlasts the two edges it
       follows. The stages alone give 5.6 ps at ss on the extracted line,
       so the stretch row needs the stages' noise lowered as well.
     - rj bench in CI at tt, ss and ff (rows random_jitter and
       random_jitter_stretch, extracted line); pending item rj_stretch.
   * - 34
     - The rj bench costs 16 to 19 CPU-minutes a corner, and CI's budget
       holds about 30 for the three corners beside the other benches
       (149.4 CPU-minutes in the CI run at 4b22b82).
     - moderate
     - The line bench's band step (about 11 CPU-minutes of CI) moved to
       make band-step, the line's own bench left the IP's configuration
       (about 4), and the loop bench measures a band's table only when the
       model's search reaches it (268 CPU-s less at tt). The kick deck
       then lost its forced time points (18% of the bench at tt), the
       line decks one warm-up edge, the VCMON window ramp 28% of its
       length, and the detector, pump and monitor benches a third to a
       half of their time, with their figures unchanged, so the bench runs
       in CI.
     - CI time and profile in Benches and CI, from the clean-clone CI run.
   * - 35
     - The kit has no standard-cell Liberty at 1.71 or 1.89 V, so the flow
       cannot time the logic at the IP's own supply limits.
     - minor
     - The flow times slow on ss at 1.60 V and 100 C and fast on ff at
       1.95 V and -40 C, which bound the IP's range from outside, with a 5%
       derate early and late and clk_logic at 16 ns (a 250 MHz reference).
     - flow bench (rows flow_violations, setup_slow, hold_slow, setup_fast,
       hold_fast, flow_derate).

Review of the finished loop
---------------------------

Findings from running the finished loop outside the bench's ideal
conditions: a slow CKIN edge, a supply with package and grid impedance, and a
lock anywhere in the vc window.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - At 200 MHz with 400 ps CKIN edges the transistor loop settles at
       +50.4 ps at tt and +57.4 ps at ss, against -12.2 and -11.8 ps with
       the bench's edge. RX's delay grows with its input's transition time,
       while RXR always sees the far end's fast edge, so the replica stops
       cancelling the receiver. With a 500 ps edge the old receiver moved
       the rx bench's residual by 44.8 to 139.9 ps.
     - serious
     - RX (and RXR, the same cell) is a low-Vt first stage whose trip sits
       108 to 162 mV above VDD/2, so that a slow falling edge trips it
       early by about the lag the slow edge adds, then a light squaring
       stage and the old output inverter. The residual moves by -11.9 to
       +14.3 ps between 100 and 500 ps edges (rx bench, schematic, at
       a71db83). The datasheet states CKIN edges of 100 to 500 ps (10 to
       90%). The margin at ss, -20 C is 0.7 ps.
     - rx bench at every corner and both temperatures (rows
       receiver_residual, receiver_residual_slow_edge, ckin_edge_shift);
       make loop-slow-edge, outside CI (-8.99 ps against -8.26 ps at tt
       with the bench's edge, at a71db83).
   * - 37
     - The loop deck ran the core from one ideal source, so
       deterministic_jitter read the simulator's floor (0.004 to 0.022 ps)
       and could not fail. With a package and grid model, the late-step
       check read vc against the bench's ground and took the ground bounce
       for a fall of vc.
     - serious
     - The IP has its own decoupling cell (decap, 61 pF of MOS capacitance that holds the 2.2 pC of one clock edge to about 36 mV). The loop
       deck takes VDD and VSS through the package and grid model of
       benches/lib/supply.spice, with the logic's clock-rate current drawn
       from the core's rails, and reads vc against the core's own VSS. The
       line bench measures the path's supply sensitivity at the 200 MHz
       lock path, and its bound is the 8 ps that the deterministic-jitter
       budget gives to supply ripple at f/4, over the 2 mV peak-to-peak of
       f/4 ripple allowed on the core's rails. On shared rails the ff lock
       in band 1 carried a growing period-2 pattern of about 18 ps, traced
       by eight hand-run copies of the ff loop deck to the drivers' edge,
       which at lock lands on the reference edge and lifts the core's VSS
       under the receivers. The switch drivers now take their rails from a
       pad pair of their own, with a second decoupling cell.
     - Loop bench at every corner (deterministic_jitter, static_phase_error,
       power, model_agreement, and row supply_ripple_f4 on the f/4
       ripple); line bench at every corner and both temperatures (row
       supply_sensitivity). Loop bench at 8d7e102: 0.89, 1.19 and 0.74 ps
       of jitter and 9.6, 7.4 and 10.6% model agreement at tt, ss and ff.
   * - 38
     - At ss, 1.71 V, -20 C with the passives high the detector and pump
       zero moves from -25.8 ps with vc at the VCMON floor to +2.7 ps at the
       top, and the pfd bench and the model used one vc. The crossing table
       measured the widths of up and dnb, not of upb and dn, which switch
       the current, and gave the charge at zero phase with the wrong sign.
     - moderate
     - The pump's dump buffer held its node under vc by an offset that grew
       with vc (short mirrors), and the up and dn windows were unequal where
       each steering pair hands its current over. The mirrors are long, up's
       last stage is slower so that the windows match, dn's last stage is
       faster so that the ends of upb and dn meet, and the reset gate takes
       its own copy of up. The model takes the offset as a function of vc
       from the four levels. The model's detector deck still runs at the
       default tolerances, which put its zero up to 12 ps from the pfd
       bench's at ff (pending model_detector).
     - pfd bench at every corner at vc 0.64 VDD and at the four VCMON
       levels (rows pfd_through_zero and pfd_offset and their _floor,
       _inner_floor, _inner_top and _top rows, pfd_end_skew); the model's
       interpolation by unit tests; make crossings for the pfd bench.

Review of the loop on a real supply
-----------------------------------

Findings from a clean-clone CI run and from reading the benches after the
loop moved onto the package and grid supply.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The line bench read its band floor and top from the model bench's
       table decks, and the loop and rj benches took the model bench's
       parameter decks, through a deck cache under the build folder. A
       figure could then come from another bench's simulation, a fault's
       rerun at every corner did not do the same work as the whole run,
       and the cache's locks made benches wait on each other.
     - serious
     - The cache is removed, and every bench runs every deck it reads at
       its own corner. CI time came back through cheaper decks: the loop
       starts 1% short of one period with at most 120 cycles (25% less
       CPU time), and the line decks run at reltol 3e-4 (23 to 25% less
       for a table). signoff runs both configurations side by side on
       every core.
     - Clean-clone CI run with the profile of every bench run (Benches
       and CI, CI profile); tests/profile/profile_test.sh for the
       profile's arithmetic.

   * - 40
     - RX's first stage trips above VDD/2 by the ratio of a low-Vt PMOS to a
       low-Vt NMOS, so at the kit's skew corners the slow-edge compensation
       is lost: at sf, 1.71 V, -20 C ckin_edge_shift reads +33.2 ps and
       receiver_residual_slow_edge +47.5 ps, at fs, 1.71 V, 85 C -35.3 and
       -32.7 ps (rx bench, schematic), and the transistor loop at sf,
       -20 C moved by +43.6 ps between 100 and 500 ps CKIN edges.
     - serious
     - Not fixed. Three families of receiver were tried and recorded (Design
       failures, Clock path); the best, two resistor-loaded NMOS pairs
       behind a res_high_po attenuator against a 7:10 divider, gave -9.6 to
       +0.9 ps of shift at ten corners but has not been through the line,
       loop, mismatch and drv benches, so the receiver stays and the skew
       corners stay on the pending list (receiver_skew, crossings). The
       crossing runs gained sf and fs at 1.71 V and both temperatures.
     - make crossings for the rx, pfd and drv benches at sf_cold, sf_hot,
       fs_cold and fs_hot (Crossings); make loop-skew-edge, the loop at sf,
       -20 C with 500 ps CKIN edges (README).
   * - 41
     - A 50 mV board supply step in 1 ns while locked moved the sampling
       edge by +77 ps at tt and +163.6 ps at ss, -20 C, outside LOCKWIN's
       window for up to 31 cycles, so loss of lock restarted the search
       from band 0 and swept CK_DATA for about 3 us.
     - serious
     - Loss of lock now tracks in the band (sequencer state TRACK): LOCK
       falls and lock_lost pulses after four flagged cycles, the detector
       stays enabled and the band is kept, and the search restarts only
       when VCMON flags a window edge or harm, or when flagged cycles reach
       eight times TIMEOUT. The line's bleed is an NMOS gated by vn, so the
       bias current no longer follows the supply (next row). The datasheet
       states the step that the IP rides through.
     - Logic bench cases early_under_limit, early_past_limit and
       floor_after_loss, and the Icarus sequence test; model bench rows
       supply_step_recovery, supply_step_band_kept, supply_step_no_search
       and supply_step_lock_back at every corner and both temperatures, at
       100 and 200 MHz; make loop-supply-step, the transistor loop at ss,
       -20 C with the step (Benches and CI).
   * - 42
     - supply_sensitivity was judged at a 5 ns path only; at a 10 ns path
       ss, -20 C gave -5.70 ps/mV against at most 4 ps/mV. The package
       resonance near 456 MHz and the loop at other rates were not looked
       at.
     - moderate
     - The replica's bleed resistor from vp, whose current followed VDD, is
       an NMOS gated by vn over a shorter res_high_po, and the line bench
       measures both paths. The decoupling cell's series resistance is sized
       to damp the package resonance (next row), and the loop runs on the
       supply network at 100 and 150 MHz outside CI.
     - Rows supply_sensitivity and supply_sensitivity_long at every corner
       and both temperatures (line bench, extracted line; worst -2.38 and
       -3.44 ps/mV at ss, -20 C in the clean-clone CI run at e2b83a0);
       make loop-rates, the loop at tt and ss at 100 and 150 MHz (Benches
       and CI).
   * - 43
     - The decoupling cell carried its 0.94 ohm of channel resistance as a
       plain resistor, which left the package resonance near 456 MHz at a
       Q of about 2.4, and the datasheet's area multiplied the cell's
       8,192 um2 of devices by the routing factor of 5.2, so two cells
       counted 85,197 um2 against about 10,000 um2 each.
     - moderate
     - A poly resistor of the kit (res_generic_po, 64 x 4.5 um, 3.4 ohm at
       tt) in series with the array brings the Q to about 1.2 in
       simulation. The datasheet counts the cell by the size of its array
       of fingers from the PDK's rules, 9,355 um2 a cell, plus its resistor.
     - The datasheet generator's unit tests for the array estimate; the
       loop bench on the supply network at every corner and make
       loop-rates, old and new resistor side by side at tt and ss (Benches
       and CI).
   * - 44
     - The model's detector deck at the pfd bench's tolerances put the
       200 MHz lock at ff in band 2, where the transistor loop on the supply
       network kept a slow mode of about 100 cycles. The band-3 plates of
       stages 1 and 5, switched off in band 2, swung from about -0.4 to
       +1.39 V every cycle and their mean climbed from 0.31 to 0.46 V over
       100 cycles, still rising, while the sampling edge drifted +1.6 ps
       over the last 40 cycles.
     - moderate
     - Every band plate has a minimum PMOS bypass to its stage node, gated
       by its band's switch line, so a switched-off plate follows the node
       and never falls below VSS. The starving devices carry 2.5 times the
       replica current, which makes up for the bypasses' load in band 0.
       The model's detector deck runs at the pfd bench's tolerances.
     - Rows band_plate_drift, band_plate_low and band_plate_path_drift at
       every corner and both temperatures (line bench, extracted line; in
       the clean-clone CI run at 25d554d the plates' mean moves by at most
       0.12 mV, their lowest level is +0.14 V or more and the path moves by
       at most 0.13 ps); the loop bench at ff with the model's detector at
       the pfd bench's tolerances (band 2, settled at +0.67 ps in the same
       run); the vcdl configuration's DRC and LVS of the redrawn line.
   * - 45
     - No row held the switches' non-overlap. The drv bench printed the
       far-end gap (211 to 367 ps over tt, ss and ff) at the corners' own
       temperatures only, and the datasheet gave no timing of CK_REF and
       CK_DATA at the switches.
     - moderate
     - The drv bench runs at both temperatures and prints both far-end
       gaps at the switch turn-off level, the high widths and the 10 to
       90% edges at the 0.5 pF loads. The datasheet's switch clock table
       is generated from a finished run.
     - Row switch_nonoverlap (at least 100 ps) at every corner and both
       temperatures; tests/drv/timing_test.sh for the deck's arithmetic;
       the datasheet generator's unit tests.

Review of the loop over process skew and supply steps
-----------------------------------------------------

Findings from a clean-clone CI run, block benches and transistor loop runs at
the skew crossings with slow CKIN edges and through supply steps, and DC
operating points of the line's bias.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The specification asks for two faults in circuits, one of which
       moves a row of the model. The bias-copy fault fails pump_current and
       the divider fault a logic clock row, so no planted circuit fault
       moves the bandwidth, the lock time or the search, and the pending
       list did not say so.
     - serious
     - A planted slip, the loop capacitor drawn as one 26.3 um unit
       instead of two, halves the loop capacitance. It fails row
       bandwidth_typical, the greatest bandwidth at tt, -20 C at most
       3.5 MHz, the bound that keeps ff inside bandwidth_high at the 1.41
       ratio of ff to tt: the model bench of the patched tree read
       1.40 pF and 6.32 MHz (scratch run at b7cb16a, schematic). The line
       bleed's comment now gives the voltage across its resistor from DC
       operating points of the line at tt (0.28 V at the vc floor to
       0.52 V at the top, -20 to 85 C), where it said about 0.3 V.
     - CI's faults check (tests/faults/loop_capacitor_one_unit.patch).
   * - 47
     - With 500 ps CKIN edges the loop settled at +46.1 ps at sf, 1.71 V,
       -20 C and at -31.5 ps at fs, 1.71 V, 85 C with the passives low,
       and the model's agreement read 20.6% at sf. The inverter receiver
       tripped above VDD/2 by its P/N ratio, and the best earlier candidate
       had lived in a scratch file and was lost.
     - serious
     - RX attenuates CKIN toward VDD through equal res_high_po units and
       compares it with a resistor tap of VDD 2.7% above the image of
       VDD/2, through two resistor-loaded NMOS pairs and a mirrored pair,
       with the tails copied from a long and wide diode. RXR is the same
       cell. Each candidate was committed before its runs, and Design
       failures (Clock path) names every commit with its figures.
     - Rows ckin_edge_shift and receiver_residual_slow_edge at tt, ss and
       ff at both temperatures; the rx bench at the eight crossings (shift
       -3.4 to +7.8 ps, rx bench at ff7d38f); phase_error_spread,
       fixed_path, power and random_jitter; make loop-skew-edge at sf, -20 C
       and fs, 85 C with 100 and 500 ps edges (Benches and CI).
   * - 48
     - The model's agreement with the transistors read 18.9 to 23.0%
       outside CI (sf at both temperatures, fs at -20 C with 500 ps edges,
       ff with the passives high at 100 MHz with 500 ps edges), and no run
       compared the two away from tt, ss and ff.
     - serious
     - No fitted gain was wrong. The path follows vc with a lag of 7 to
       11 ns through the line's bias capacitors, and the detector was
       released while the path still settled from its operating point. The
       loop bench measures the lag, the instant each edge reads vc and the
       detector's share of the error at the loop's rate on the supply
       network, the model takes them, and the detector is released at edge
       12.
     - Row model_agreement at tt, ss and ff; the loop runs outside CI with
       their agreement in Benches and CI (Loop runs outside CI).
   * - 49
     - The clean-clone CI runs with the ratio receiver took 289.1, 312.2
       and 310.9 CPU-minutes on 8 cores (fa19a16, a36c97b, dcdc5a6)
       against a budget of 180, the loop bench at ss took 30.9 CPU-minutes
       at dcdc5a6 against the 30 a bench may take at one corner, and a
       2-core machine of this speed would pass CI's 120-minute limit.
     - serious
     - None yet. The machine runs the same benches about 3.4 times slower
       than the one of the run at e2b83a0, eight decks at once bill 1.4 to
       2.0 times the CPU of one deck alone, and the ratio receiver makes
       the path decks 1.2 times dearer. Device bypass in the path decks and
       in the loop deck, and huge pages for ngspice, were tried and not
       taken (Design failures, CI time).
     - The pending list that CI prints (ci_budget) and the CPU time that
       CI prints at its end.
   * - 50
     - Tracking took LOCK again on lock_found without looking at inlow or
       inhigh. After a move of the reference from 200 MHz, the loop could
       settle in its band with vc between the floor and the inner floor and
       hold LOCK there, so a later drift of a few tens of mV ran vc into the
       floor with LOCK high and ended in a full search while CK_DATA was in
       use.
     - moderate
     - In TRACK, LOCK is taken back only with inlow and inhigh clear, or
       where the search itself took the band with no room (a flag kept
       with LOCK), and otherwise the search restarts from band 0.
     - Logic bench cases rate_step_200_160MHz and rate_step_no_room (the
       rate that puts the band's lock point midway between the floor and
       the inner floor, 137.7 MHz at tt, -20 C and 175.5 MHz at 85 C), and
       the Icarus sequence test (relock without room, relock in a band
       taken without room).
   * - 51
     - The supply-step evidence described an earlier line. The model's
       table printed the larger of the drop and the step back with the
       sign of the step back, the datasheet and the README disagreed, and
       the model read the supply at the launch instant, so it answered a
       step one cycle after the transistors.
     - moderate
     - make loop-supply-step runs the drop and the step back at 200 and
       100 MHz and reads them apart, and drives the model through the same
       steps with the path's sensitivity measured at the lock point; the
       model bench prints the drop and the step back apart; the model takes
       the mean supply change over the edge's flight. At 200 MHz the
       transistors went to +134.6 ps after the drop and -136.8 ps after
       the step back, and the model's peaks are 94.5 and 93.9% of theirs
       (make loop-supply-step at 3628ff3, extracted line, schematic
       blocks); at 100 MHz +234.8 and -239.5 ps,
       with the model's peaks at 86.1 and 87.4%.
     - make loop-supply-step with plots/supply_step.gp (outside CI); model
       tests (supply ride, flight mean).
   * - 52
     - At 100 MHz every fourth sampling edge, those launched on a
       clk_logic edge, sat late: the current pulse of DIV4, VCMON's
       latches and the logic after each clk_logic edge dipped the core's
       rails, which the path shares. deterministic_jitter read 7.57 ps at
       ff, 1.89 V, -20 C, passives high, with 500 ps CKIN edges and
       5.69 ps at tt (loop runs at 70bf004, extracted line, schematic
       blocks), and no row held the jitter at 100 MHz.
     - moderate
     - DIV4, VCMON and the logic take a pad pair of their own (vddl,
       vssl) with a decoupling cell of their own. The same runs at c4777c5
       gave 0.42 ps at ff and 0.39 ps at tt, with no period-4 pattern.
     - Row deterministic_jitter_100mhz (bench loop_100, a transistor
       loop at 100 MHz at tt) in CI; make loop-rates at tt and ss, 100
       and 150 MHz, outside CI.
   * - 53
     - The generated tables of the datasheet named the run folders as
       they were given to the generator, so a datasheet made from a
       clone's absolute path named that machine's folders.
     - moderate
     - The generator names every run folder relative to the project's
       root (projectPath), and refuses a folder outside the project.
     - Datasheet unit tests (project paths: absolute, relative, through a
       parent, a sibling folder, outside the project).
   * - 54
     - phase_error_spread was read on one side, and the samples' mean
       sat away from the deck's own figure for the systematic part.
     - moderate
     - The locked row bounds both ends. The datasheet gives each term's
       mean, sigma, both three-sigma ends and extremes from the samples.
       The deck with the mismatch switched off gives -1.26 ps (run at
       0c19f11, schematic), within half a standard error of the mean of
       the samples of the clean-clone CI run at dcdc5a6 (-0.18 ps, sigma
       14.09 ps), and the deck's comment now gives that figure where it
       gave an older one.
     - phase_error_spread; datasheet unit tests (mismatch table: unequal
       samples, a failed sample, a garbled or missing term, one sample).
   * - 55
     - The CI profile was a Python program, and CI installed Python 3 for
       it alone.
     - moderate
     - The profile is a C++ program (src/profile/profile.cpp, built as
       build/bin/profile) with the same watch and table commands, and
       .ci/run no longer installs or asks for Python 3.
     - tests/profile/profile_test.sh (known tables in both row orders,
       broken inputs, a missing file) in make unit; .ci/run.
   * - 56
     - The beta multiplier's current goes as 1/R^2, so pump_current left
       its row at two crossings with the passives low (29.5 uA at ss and
       28.4 uA at fs, 85 C), and the pump bench measured nothing at sf,
       -20 C, where the preset settles under the VCMON top.
     - moderate
     - A threshold reference (a low-Vt NMOS's Vgs over res_high_po), whose
       current goes as 1/R, with a source switch that keeps the low-Vt
       mirror from leaking with the bias off. The pump bench times the
       preset to 10 mV under its settled level. The pump current spreads
       16.6 to 24.3 uA over the sign-off corners and crossings (pump bench
       at add9bac, schematic). The model's bandwidth at the sign-off ff
       corner is 4.69 MHz, and at the cold, passives-low crossings it
       missed bandwidth_high (5.10 MHz at ff, 5.99 MHz at fs, 1.71 V,
       -20 C; model bench on the tree of d256fe0). With xr1 at 165 um the
       crossings at 00aefaa give 13.4 to 18.2 uA and at most 4.37 MHz
       (fs, 1.71 V, -20 C, passives low).
     - pump_current and the bias bench's rows at every corner in CI; the
       pump and bias benches at the crossings (outside CI); the pending
       item crossings.
   * - 57
     - On a fresh machine make loop-tt with PDK_ROOT unset stopped inside
       Magic with no clear message, and the flow target behaved the same
       way with FLOW_HOME unset.
     - minor
     - The Makefile takes the defaults of .ci/run (/opt/pdk and
       /opt/orfs/flow) where the environment names none, and the layout,
       check, datasheet and flow targets stop first with a message naming
       the variable when the kit or the flow scripts are not found there.
     - make layout with PDK_ROOT=/nokit and make flow with FLOW_HOME=/nokit
       (both stop with the message), and make layout with both unset
       (passes), run by hand at 00aefaa; .ci/run with an empty HOME.
   * - 58
     - With the threshold-reference bias the loop at ss had a per-cycle
       gain of 0.028 at 200 MHz, and the run-length cap of 120 cycles left
       its fitted residual at 1.74 ps against at most 1 ps, so every loop
       row at ss gave no value (clean-clone CI run at 47b417b).
     - serious
     - The cap is 200 cycles. The same bench at ss ran 194 cycles and
       settled with a residual of 0.16 ps (run at 00aefaa, extracted line,
       schematic blocks).
     - The loop bench's rows at ss in CI.
   * - 59
     - The model bench's bandwidth sweep and lock time, and the logic
       bench, run the model without the path's lag, the instant each edge
       reads vc and the detector's share of the error, which the loop
       bench measures at its own rate and gives its model. With the loop
       bench's 200 MHz terms the greatest bandwidth rose from 2.76 to
       3.20 MHz at tt, -20 C and from 3.55 to 4.52 MHz at ff, -20 C
       (scratch program on the parameter files of the clean-clone CI run
       at 47b417b, model).
     - moderate
     - None yet. The terms change with the rate, so the bench must
       measure them at each lock point or over the sweep's range of
       rates before its rows take them.
     - Pending item model_rate_terms.
   * - 60
     - The path's supply sensitivity at the lock points that the search
       reaches read -4.19 ps/mV at the 100 MHz lock at ss, 1.71 V, -20 C
       (band 2, near its fast end), above the 4 ps/mV of the
       deterministic-jitter budget (clean-clone CI run at 47b417b,
       extracted line), and -6.04 ps/mV at sf, 1.71 V, -20 C (crossings at
       00aefaa).
     - moderate
     - None taken yet. The core inverters share in setting the stage
       current at the fast end of a band. Inverters 1.5 times wider
       (ecc3f37) met the row at every corner (worst -3.16 ps/mV) but
       raised the random-jitter estimate at ss to 10.11 ps with the bias
       kicks counted whole, so they were taken back out.
     - Row supply_sensitivity_lock (model bench, every corner, -20 and
       85 C), pending; the crossings' model runs (outside CI).
   * - 61
     - The rj bench counted a bias kick on the kicked edge and one edge
       after it, while the last counted edge still carried 25 to 46% of
       the shift (the bench's own figures in CI), so the line bias's part
       of random_jitter was read low.
     - serious
     - None in the bench yet. Five edges and twelve warm-up cycles leave
       under 1.1% on the last edge (run at 2faa6b1) and raise the
       estimate (9.38 ps at ss on the schematic line). The bench's figures
       are printed with their last-edge shares, and the count must rise
       before the release.
     - Pending item rj_bias_edges; rj.vn_last_edge_pct and
       rj.vp_last_edge_pct in every rj run.
   * - 62
     - LOCKWIN's late edge sat at -7 ps skew, so the settled loop, fb
       13 ps ahead, was flagged late and LOCK never rose.
     - serious
     - Each flip-flop samples one input's prompt edge on the other's
       delayed edge.
     - Rows lock_point_in_window, lock_points_in_window.
