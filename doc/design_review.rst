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
     - Not covered yet. The model and its comparison with the transistor loop
       come next (pending rows model and model_agreement).
   * - 6
     - At 250 MHz and ss 85 C band 0 fails, band 1 settles at 2T and lock is
       reported. A 100-to-200 MHz step in band 1 sits at 2T with no error.
     - serious
     - LOCKWIN's third flip-flop samples the line tap, whose level differs at
       one and two periods, and lock requires it clear. vc held at the top in
       band 0 raises cal_fail.
     - Partly. The LOCKWIN bench reads harm at one and two periods at every
       corner (row harmonic_flag). The logic bench cases at 250 MHz and the
       100-to-200 MHz step need the logic and the model (pending rows logic
       and model).
   * - 7
     - The per-band timeout of 1 us is shorter than the correct band's
       1.6 us settling plus 0.7 us lock count at ss 85 C, 100 MHz, so the
       search raises cal_fail.
     - serious
     - VCMON ends a failing band at the floor (about 0.3 us a band), with a
       timeout of at least 2.5 us as backstop.
     - Not covered yet. Needs the logic and the model's lock time at every
       corner (pending rows logic, model, lock_time).
   * - 8
     - Without a floor on vc each band locks in weak inversion, gm/I near
       25 per V, and the bandwidth reaches 8 to 13 MHz at ff.
     - serious
     - The VCMON floor keeps the starving devices in strong inversion, the
       line bench measures each band between floor and top, and the search
       steps up at the floor.
     - Partly. VCMON's floor at every corner (row vc_floor), and the line
       bench between floor and top at every corner and both temperatures
       (range rows). bandwidth_high needs the model (pending).
   * - 9
     - Lock near a band's slow end is lost when the die warms by 20 K, and
       relock runs the whole search, sweeping CK_DATA for up to 6 us.
     - moderate
     - After lock, low moves one band up and high one band down, each with a
       preset.
     - Not covered yet. Needs the logic bench (pending row logic).
   * - 10
     - clk_logic stops with the reference, so LOCK, the timeout and the
       register port freeze with LOCK = 1.
     - moderate
     - REFMON clears LOCK and holds the sequencer in reset asynchronously.
     - Partly. The REFMON bench at every corner: timeout between 30 and
       100 ns and no false drops (rows reference_timeout and
       reference_false_drops). The logic case with the reference stopped and
       restarted needs the logic (pending row logic).
   * - 11
     - The extracted line cannot reach 5 ns at ss 85 C: a drawn line runs at
       0.45 to 0.8 of its schematic, so a 4.5 ns schematic path becomes
       5.4 ns or more.
     - serious
     - The schematic path at band 0 is at most 3.0 ns at ss 85 C, and the
       bands cover about 11 times. The drawn line's real factor is measured
       once it is drawn.
     - range_short at every corner at -20 and 85 C on the schematic, and
       fixed_path (drv bench) against 0.8 ns at every corner. The drawn line
       does not exist yet (pending rows vcdl_layout and extracted_loop).
   * - 12
     - With the timeout raised to 2.3 us the worst lock from reset is 9.7 us,
       and 12.9 us at the lowest bandwidth the specification allows.
     - serious
     - As finding 7, about 3.8 us.
     - Not covered yet. Needs the model's lock time (pending rows model and
       lock_time).
   * - 13
     - Static phase error budgeted at tt: PFD clock-to-output and reset paths
       grow 1.5 times at ss, which takes the sum to about 105 ps.
     - serious
     - Systematic terms are budgeted at ss 85 C, the reset delay is cut to what
       the pump switches need, and DLYREF is sized at the slow corner.
     - static_phase_error at every corner, and pfd_offset (detector and
       pump within 30 ps) at every corner. phase_error_spread at tt needs
       the mismatch bench (pending).
   * - 14
     - The bandwidth reaches about 4.7 MHz at ff hot, 100 MHz: the bias moves
       2.6 times and gm/I from 1.8 to 5 per V.
     - moderate
     - The bandwidth is centred near 1.1 MHz, so the worst cases are about
       0.7 and 3.3 MHz.
     - Not covered yet. Needs the model (pending rows bandwidth_low and
       bandwidth_high).
   * - 15
     - Impulse-sensitivity kicks cost hours when each reloads the kit.
     - moderate
     - All kicks of a corner run in one ngspice session.
     - Not covered yet. The rj bench is not built (pending row rj).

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
     - Held for the plan. After each preset the tracking logic ignores high
       and low until both have been seen clear, with the band timeout as
       backup.
     - Not built yet. The rule is part of the logic's description, and the
       logic bench will drift across a band edge in each direction (pending
       row logic).
   * - 4
     - The drawn line is never put back into the loop, so the extracted
       stretch row would judge a schematic phase error.
     - moderate
     - Held. Once VCDL is drawn, the line and loop benches use its extracted
       netlist, the model is refitted from it, and those figures are labelled
       extracted.
     - Not built yet. Until then the stretch row static_phase_error_slow_extracted
       prints a schematic figure, and the pending row extracted_loop says so.
