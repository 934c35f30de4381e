Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults they could show. A second reading of the plan
later added DR-12 to DR-14. Each row gives the failing case, its severity, the fix and the test or run that
covers it now. Where the covering part is not built yet, the row names the run that will cover it, and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A detector of kit flip-flops needs about 1.2 ns to reset at ss, longer than the 1.19 ns period at
       840 MHz, so an early flop misses its next edge and the loop runs to an end code.
     - serious
     - Hand-built true-single-phase flip-flops on sg13_lv, enable on D, reset delay on assertion only.
     - Bench ``pfd`` at every corner: rows ``pfd_reset_loop`` (under 0.6 ns) and ``pfd_charge_sign`` at
       +-0.05, 0.1 and 0.4 period.
   * - DR-2
     - With about 50 fF a node no band reaches one period, so the search ends at code 0 at every corner.
     - serious
     - A cap_cmim of about 85 fF on every stage output, tap and dummy node.
     - Bench ``line`` at every corner: ``ref_range_low``, ``ref_range_high``, ``band_overlap``,
       ``band_tuning``.
   * - DR-3
     - A PTAT unit current with a fixed swing moves the needed current from 6.9 to 11.5 units over
       temperature, and the search rejects end bands that would lock.
     - serious
     - Swing, v2i range and window thresholds all come from the unit current through rppd, so the PTAT term
       cancels. The loop closes at an end code, and cal_fail needs a trip there, a harmonic reading or a
       2 us time-out.
     - Bench ``line`` at every corner (the ratio-set swing and window). The model cold start at 760, 800 and
       840 MHz and the logic cases at codes 0 and 7 are not built yet (pending).
   * - DR-4
     - A 1.4 GHz reference gives a false lock at twice the period with cal_fail clear.
     - serious
     - A harmonic flop samples t3 at the reference edge and vetoes lock.
     - The harmonic sampler is in ``circuits/pfd.sp``. The logic case and the model run at an out-of-range
       reference are not built yet (pending).
   * - DR-5
     - A dead output clock leaves the monitor's done low for ever.
     - serious
     - Every monitor decision is taken in the clk_div8 domain, and the count is latched 16 cycles after the
       gate closes, so a dead clock reads 0.
     - Model runs with a dead output and a stuck tap, not built yet (pending).
   * - DR-6
     - A window sampler of kit flops clocked 60 ps after the reference never captures the feedback, so lock
       never asserts at ss.
     - serious
     - Symmetric window of identical fast flops: the delayed reference samples the feedback and the delayed
       feedback samples the reference.
     - Bench ``pfd`` at every corner: rows ``pfd_window_early`` and ``pfd_window_late``; ``lock_tt``.
   * - DR-7
     - Unequal fan-out of the reference and feedback converters costs 12 ps at ss and breaks the static
       phase error budget.
     - serious
     - Identical loads on both converters, a dummy buffer on the feedback side, pump UP and DN matched within
       1 % at both window edges.
     - ``static_phase_error`` in bench ``loop``; row ``pump_match`` in bench ``pfd``.
   * - DR-8
     - A bandwidth centred at 10.6 MHz falls to about 8 MHz at the corners.
     - serious
     - Centred at 12.7 MHz with C = 3 pF and V_lin = 0.25 V, set by matched rppd and MIM ratios.
     - Row ``bandwidth`` of the fit bench, not built yet (pending). The transistor loop settling in bench
       ``loop`` shows the loop gain at the typical corner meanwhile.
   * - DR-9
     - The run-time estimate was low by half.
     - serious for CI
     - One transient a code with vctrl ramped slowly, bench minutes at twice the measured time, the loop
       run split if it passes 30 minutes a corner.
     - CPU minutes of each bench and of the CI run, recorded in ``README.md``.
   * - DR-10
     - A single lv input pair in the pump's replica amplifier loses its range at one end of the window at
       vdd = 1.14 V.
     - minor
     - Rail-to-rail complementary input.
     - Row ``pump_match`` of bench ``pfd`` at ss.
   * - DR-11
     - A mode change two cycles after a 4x gate closes returns a stale count against the new mode.
     - minor
     - A mode change aborts the window in flight, and the result carries its mode.
     - Logic bench case, not built yet (pending).
   * - DR-12
     - A reference phase step vanishes after one cycle in a DLL, so a loop run started from a phase step
       tests no settling, and a dead pump still passes.
     - serious
     - The loop run starts with vctrl preset off lock, so that the line delay is wrong by 0.1 period; lock
       and static error are taken from the end of the settling.
     - Bench ``loop``: ``lock_start_error`` (at least 100 ps) and ``lock_tt``.
   * - DR-13
     - A comparator trip inward at an end code is treated as out of range: with R*C 20 % low at 770 MHz the
       search ends at code 0 at x = 1.155, and cal_fail is set although code 1 locks.
     - serious
     - cal_fail and the range alarm only for a lower trip at code 0 or an upper trip at code 7; every other
       trip steps the band inward.
     - Rule of the sequencer; logic bench cases for both inward trips, not built yet (pending).
   * - DR-14
     - The replica amplifier lies in the loop, and a 5 MHz pole there leaves the 12.7 MHz loop with about
       35 degrees of margin, unseen by a fit from slow ramps.
     - serious
     - A vctrl-to-delay bandwidth of at least 60 MHz at every corner, measured with a vctrl step; the pole
       goes into the model and the bandwidth row.
     - Row ``line_vctrl_bandwidth`` of bench ``line`` at every corner. The pole in the model is not built
       yet (pending).
