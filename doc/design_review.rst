Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults they could show. A second reading of the plan
later added DR-12 to DR-14, the review of the first transistor loop added DR-15 to DR-26, the drawn line and
combiner added DR-27 to DR-32, the review of the drawn block added DR-33 to DR-41, and the closed-loop
bandwidth bench added DR-42. Each row gives the failing case, its severity, the fix and the test or run that
covers it now. Where the covering part is not built yet, the row says that it is open, and the part stands in
``signoff/pending``.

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
     - Bench ``line`` at every corner (the ratio-set swing and window); bench ``model``, ``lock_time`` from
       cold starts at 760, 800 and 840 MHz at every corner; bench ``logic``, cases ``cold_*``,
       ``inward_code0_locked``, ``inward_code7_locked`` and ``dr13_770_rc_low``.
   * - DR-4
     - A 1.4 GHz reference gives a false lock at twice the period with cal_fail clear.
     - serious
     - A harmonic flop samples t3 at the reference edge and vetoes lock.
     - The harmonic sampler is in ``circuits/pfd.sp``. Bench ``logic``, case ``harmonic_1400``; bench
       ``model``, own rows ``model_out_of_range_cal_fail`` and ``model_out_of_range_lock`` at 1.4 GHz.
   * - DR-5
     - A dead output clock leaves the monitor's done low for ever.
     - serious
     - Every monitor decision is taken in the clk_div8 domain, and the count is latched 16 cycles after the
       gate closes, so a dead clock reads 0.
     - Bench ``logic``, case ``dead_output``; bench ``model``, own row ``model_dead_output`` and
       ``monitor_stuck_tap``.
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
     - Bench ``fit``: ``bandwidth`` at the lock points of 760, 800 and 840 MHz at every corner; the planted
       fault ``tests/faults/pump_bias_copy_half.patch``.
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
     - Bench ``logic``, case ``mode_change_count``.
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
     - Rule of the sequencer in ``rtl/titdll_sequencer.sv``; bench ``logic``, cases ``dr13_770_rc_low``,
       ``cold_760_rc_low`` and ``inward_code*``; the planted fault ``tests/faults/inward_trip_fails.patch``.
   * - DR-14
     - The replica amplifier lies in the loop, and a 5 MHz pole there leaves the 12.7 MHz loop with about
       35 degrees of margin, unseen by a fit from slow ramps.
     - serious
     - A vctrl-to-delay bandwidth of at least 60 MHz at every corner, measured with a vctrl step; the pole
       goes into the model and the bandwidth row.
     - Row ``line_vctrl_bandwidth`` of bench ``line`` at every corner; the pole is measured in bench ``fit``
       (``pole_mhz``) and is the lag of ``model/line.va``.
   * - DR-15
     - The XOR combiner takes both edges of taps whose duty grows by about 1.18 a stage, and the stage
       pair's offset (3.7 mV, since the kit draws each npn13G2 with one area sigma whatever its Nx) adds
       0.63 % a stage, so the worst of six samples reached 38 to 68 %.
     - serious
     - Rising-crossing pulses t_k · not t_(k+m) ORed; 1x passes t0; parallel instances or more swing until
       one interval varies by 3 ps sigma.
     - Bench ``combiner``: ``duty_3g2`` with six samples at every corner, at line delays T - 8 ps, T and
       T + 8 ps.
   * - DR-16
     - The bandwidth holds at the lock point only: at ss the line gain falls from about 0.7 ns/V at vmid to
       0.35 ns/V at vwhi, and a loop parked there runs at about 6.8 MHz.
     - serious
     - Bandwidth of 8 to 20 MHz over the whole window in every band in use and at every corner.
     - Bench ``fit``: ``bandwidth`` at the lock points of 760, 800 and 840 MHz and own row
       ``bandwidth_window`` at vwlo, vmid and vwhi of each band in use.
   * - DR-17
     - The pump was checked at 150 uA of ibias only, while it carries about 150 to 600 uA, and at ss with
       vdd = 1.14 V and vctrl at vwhi its sources run out of headroom.
     - serious
     - UP and DN match and headroom over each corner's real current range at both window edges.
     - Bench ``pfd``: ``pump_match`` and own row ``pump_headroom`` at the lowest and highest ibias of the
       corner.
   * - DR-18
     - The whole loop deck finds no operating point at ss and ff: NaN in a self-heating node, and the PTAT
       core of the reference has a zero-current state.
     - serious
     - Every loop deck starts from a supply ramp with uic or from node sets of a converged line run in the
       same bench.
     - Bench ``loop`` at ss and ff: ``lock_corners``, ``static_phase_error``, ``dj_3g2``.
   * - DR-19
     - The loop bench presets a band that the search would not choose (band 3 at ff, 10 mV inside the lower
       trip), so its start error falls short of 100 ps by construction.
     - serious
     - Band from an emulation of the search at vmid; start error checked before the long transient.
     - Bench ``loop``: ``lock_start_error`` at every corner.
   * - DR-20
     - The behavioural pump had I_cp = ibias where the transistor pump gives 2 · ibias, so the behavioural
       loop ran at half the bandwidth.
     - moderate
     - Model pump current taken from a transistor run of the pump at the same corner; line model fitted
       per band over vctrl.
     - Bench ``loop`` (``model_agreement``) and bench ``fit`` (pump current from the transistors).
   * - DR-21
     - The wire loads assume a folded floorplan that is not drawn yet; a straight line puts about 50 fF more
       on one side and about 58 ps of static error at ss.
     - moderate, serious at extraction
     - Folded line drawn with t0 and t8 side by side in the channel between its columns; every tap padded
       to the same extracted load, total plus p to n capacitance equal within 0.4 fF
       (doc/notes/line_combiner-tap-loads.md).
     - Every bench that holds the line simulates the drawn block's extraction: ``static_phase_error`` in
       bench ``loop``, the taps' loads from ``make layout`` and ``signoff run signoff/line_combiner.toml``.
   * - DR-22
     - The static error lands in the last output cycle: at 20 ps the last 3.2 GHz cycle is 15 ps short, and
       a combiner bench at exactly T reads 54.3 % where 12 ps of error gives 56.4 %.
     - serious
     - Static error held to 8 ps by design; combiner bench at T - 8 ps, T and T + 8 ps.
     - Bench ``combiner`` at three line delays; ``static_phase_error`` and ``dj_3g2`` in bench ``loop``.
   * - DR-23
     - Ten transistor cycles cannot show the static error, and an agreement against a run on the same fitted
       line tests nothing.
     - serious
     - Fit e_n = e_s + (e_0 - e_s) · a^n to the ten cycles: e_s is the static error, the sign of
       e_1 - e_0 the sign of the correction, 1 - a is compared with the model's; DJ with the trend removed.
     - Bench ``loop`` at every corner (``measure::step_fit`` and ``measure::dj_detrended``, with known-answer
       tests in ``tests/measure.test``): row ``static_phase_error`` from the fit, own rows
       ``loop_correction_sign`` and ``loop_count_4x``, and row ``model_agreement`` against the behavioural
       model of bench ``model`` (``model::step_response``) started at the transistor cycles' first error, with
       the step's size checked (``loop::check_step``).
   * - DR-24
     - Every bench made its own characterisation of 24 line transients, and with the faults CI came to about
       278 CPU minutes, 139 minutes on two cores.
     - serious for CI
     - Each bench characterises only what its rows need; the whole transistor loop is a make target.
     - CPU minutes of each bench and of the whole CI in ``README.md``, printed by ``.ci/run``; ``make
       loop-whole``. The model bench measures only the bands its runs visit, the loop's model side one band
       (``doc/notes/model-run-time.md``).
   * - DR-25
     - An XOR of pulses misses eight of the sixteen stuck taps: a widened pulse covers the next one and the
       count stays 256.
     - moderate
     - True OR tree, which merges pulses and drops edges.
     - Bench ``model``: ``stuck_tap_flag`` for all sixteen stuck taps at 49.5 and 50.5 % reference duty.
   * - DR-26
     - A 1x pulse t0 · not t4 takes one edge from a falling crossing, so the 0.8 GHz duty follows the tap
       duty to about 45 % in the worst sample.
     - moderate
     - 1x passes t0 through a path of equal delay.
     - Bench ``combiner``: ``out_1x`` and the 1x duty printed at every corner.
   * - DR-27
     - The first drawn block put 157 to 161 fF of wiring on every tap against 20 fF planned, and the
       extracted line no longer passed the reference in band 0 at tt.
     - serious at extraction
     - Stage tracks cut to their span, a channel without inner shields, tap pins packed at the combiner;
       the stage's MIM removed, so the tap wiring (about 80 fF) is its node capacitance.
     - Bench ``line`` at every corner on the extraction: ``ref_range_low``, ``ref_range_high``,
       ``band_overlap`` and ``band_tuning``.
   * - DR-28
     - The ring of eight muxes closed from b7 to b0 across a one-row combiner, so b0 carried 20 fF more than
       b1 to b7: about 13 ps on t0's buffered edge, 4 % of the 3.2 GHz duty.
     - serious at extraction
     - Tap inputs in two rows, so the ring closes within a column at each end.
     - Bench ``combiner`` (``duty_3g2``) and bench ``drawn`` (``duty_3g2_drawn``) on the extraction.
   * - DR-29
     - The vpg and vtb straps ran side by side over the folded line; 73 fF between them cut the vctrl
       bandwidth at ss from 139 to 59 MHz.
     - moderate
     - vcc strap between the two.
     - Bench ``line`` at every corner: own row ``line_vctrl_bandwidth``.
   * - DR-30
     - Magic's flat extraction split every MOS finger and kept the resistor bodies as nodes, and a line ramp
       ran 2.4 times as long as on the schematic, taking CI past 200 CPU minutes.
     - serious for CI
     - ``layout/extraction.tcl`` joins the fingers and drops the body nodes, whose capacitance the kit's
       rppd model holds.
     - ``tests/layout.test``; the pex check of ``signoff/line_combiner.toml``; CPU minutes in ``README.md``.
   * - DR-31
     - Every line deck carried the whole extracted combiner switching at 3.2 GHz, and its operating points
       failed gmin stepping: the fit bench's bias deck ran 7.3 minutes at ss, and CI took 240 CPU minutes.
     - serious for CI
     - Line decks run the line view of the extraction (line, input pairs, muxes, bias and decode); the
       combiner, drawn and transistor-cycle decks keep the whole block. The transistor cycles take steps of
       up to 3 ps, and CI signs off with at most four benches at once.
     - Bench ``line`` at tt with and without ``TITDLL_LINE_WHOLE=1`` (``doc/notes/line_combiner-line-view.md``);
       the cycle step compared in ``doc/notes/loop-cycle-step.md``; CI runs in ``doc/notes/ci-time.md``; CPU
       minutes in ``README.md``.
   * - DR-32
     - The settling run stopped 54 cycles after pfd_en with its error still falling, so the slower entry
       after the heavier taps left lock_tt at 18 cycles.
     - moderate
     - The run lasts 130 ns, some 66 cycles past pfd_en; the settling loop's low correction a cycle is open.
     - Bench ``loop`` at every corner: ``lock_tt`` and ``lock_corners``.
   * - DR-33
     - The model agreement was measured on a step of 10 to 17 ps, about 0.01 of a period, not on the
       0.1-period step that the specification names, so vctrl moved a few mV and the v2i's curvature never
       showed.
     - serious
     - Ten more transistor cycles from the line 0.1 period off the lock point on the lock band's curve,
       towards the window centre, with the model started from the same error and vctrl.
     - Bench ``loop`` at every corner: ``model_agreement`` from the 0.1-period cycles.
   * - DR-34
     - The loop bench took the nearer of the search's band and the next faster one, a rule that the logic
       does not have, and the logic's pick can lock at up to x = 1.17 at code 0, past the upper trip.
     - serious
     - Search at vsearch, about half a band step below vmid, and the logic's own rule in the loop and fit
       benches.
     - Benches ``loop``, ``fit`` and ``noise`` pick the band by the logic's search and drift tracking
       (``loop::search``, ``loop::drift_band``, ``fit::lock_band``; ``tests/loop.test`` and the fit
       bench's self-test). Open: the search point vsearch with its logic cases, and the combiner, drawn and
       ripple benches, which start from a band of their own (``signoff/pending``). A first build of the
       redesign and its CI run are in ``doc/notes/two-pole-redesign.md``.
   * - DR-35
     - The duty budget did not close: the static terms added to 12 ps against the 8 ps used elsewhere, and
       3 ps sigma from the line and 3 ps from the combiner give a short cycle of about 56.6 %.
     - serious
     - Static terms summing to 8 ps; 2.1 ps sigma an interval from the line and 2.1 ps from the paths.
     - Open: the combiner bench's ``duty_3g2`` at every corner after the redesign; ``static_phase_error``.
       First attempt: ``doc/notes/two-pole-redesign.md``.
   * - DR-36
     - More tail current at the same delay raises the pump's copy of it, and so the loop bandwidth and the
       pump's peak current, with 34 mV of headroom at ss.
     - serious
     - Pump ratio and MIM set again from the final stage current, headroom checked again.
     - Open: fit bench ``bandwidth`` and ``bandwidth_window``, pfd bench ``pump_headroom`` after the redesign.
       First attempt: ``doc/notes/two-pole-redesign.md``.
   * - DR-37
     - At one vctrl the model's line card sat 22 to 55 ps from the whole deck, so the two sides of the
       comparison could not start from both the same error and the same vctrl, and a start on the far side
       of lock crosses a trip at ss.
     - serious
     - Card fitted on the loop's own reference and tap loads; the run fails when the two first errors at one
       vctrl differ by more than 5 %; the step is towards the window centre and the model's drift tracking
       is held.
     - Bench ``loop`` at every corner: ``model_agreement``.
   * - DR-38
     - The second set of transistor cycles with its model side, the flow, the noise budget and the ripple
       bench take CI past 200 CPU minutes.
     - serious for CI
     - The combiner's final runs were to start from the state of its lock run. Under mismatch the line still
       drifts about 1 ps a period after 11.5 ns, so runs from that state read 4 to 9 ps short and the search
       needed more of them (``doc/notes/combiner-chained-runs.md``). The combiner's search locks on its 4x
       deck instead, in four runs a sample, and each new bench is kept short.
     - CPU minutes of each bench and of the whole CI in ``README.md``, printed by ``.ci/run``.
   * - DR-39
     - The line has memory: a single-pole stage that delays T/8 cannot settle within T/2, so the tap duty
       grows along the line, and in one of six mismatch samples no band reaches one period inside the
       window at any corner. The combiner bench then stopped without a figure for that sample.
     - serious
     - Every sample gives a result, and one without a band is printed and fails the row. The line that
       settles comes with the redesign.
     - Bench ``combiner``: every sample reported with its tap duties, and a sample without a band as a run
       without a value, which fails ``duty_3g2``; the tap duties of sample 6 in
       ``doc/notes/combiner-sample-offset.md``. The line itself is open; a first attempt is in
       ``doc/notes/two-pole-redesign.md``.
   * - DR-40
     - Without mismatch the drawn block's duty reads 47.6, 45.6 and 48.3 % at tt, ss and ff, because each
       pulse keeps one series-gated level's difference between its rising and falling delay.
     - serious
     - A combiner symmetric by structure, with the OR tree kept for the monitor.
     - Open: bench ``drawn`` (``duty_3g2_drawn``) and the combiner bench's runs without mismatch after the
       redesign. First attempt: ``doc/notes/two-pole-redesign.md``.
   * - DR-41
     - In a run that the search sent to band 6 at ss, the bias deck's DC solution failed under every shunt
       on a NaN in an HBT's self-heating node, and the loop bench ended without a figure.
     - serious
     - Bias and state decks of every band start from a supply ramp with uic or from node sets of the same
       band.
     - ``make bands``: the loop bench's line state and bias decks in all eight bands at tt, ss and ff, all 24
       with an operating point, recorded in ``doc/results/bands.md``. The bias deck first settles its own
       circuit from the line state (``doc/notes/loop-bands.md``).
   * - DR-42
     - The bandwidth rows are open-loop estimates. Read from a charge step, the closed loop has a slow pole
       from the pump's replica loop and reads 5.7 to 10.2 MHz.
     - serious
     - Open: a pump source as fast as its sink. Four attempts in ``doc/notes/loop-closed-bandwidth.md``.
     - Bench ``bandwidth``, row ``bandwidth_closed_loop``; ``make bandwidth-references``.
