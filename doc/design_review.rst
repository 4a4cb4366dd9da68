Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again later
by a second reading of the plan and the requirements. Each finding is kept here with the
case that fails, its severity, the fix, and the test or run that covers it. A run marked
*not run yet* belongs to a part that is not built; such parts stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A comparator that decides where the feedback device's gate meets an inverter's trip
       point moves about 90 mV between ss at 1.62 V and ff at 1.98 V, several LSB of offset.
     - serious
     - The first gain stage compares four copies of the feedback device's current with four
       copies of its bias current, so it trips at zero net input. In the comparator alone
       the trip lies within 65 nA of zero at all three corners.
     - trim bench, untrimmed error at every corner and sample; crossings *not run yet*
   * - 2
     - The splitter input with the column and eight gates settles too slowly for a
       delay timed from the IIN edge.
     - serious
     - 100 fF column as the application condition, 3-unit pedestal, and the splitter is a
       flipped voltage follower whose gate line is driven by the loop. Delay is timed from
       the gate line, and the full-scale step is a figure of its own.
     - delay bench: gate_settle_ns, step_ns; column-capacitance sweep *not run yet*
   * - 3
     - A series transmission gate at the splitter starves at ss and cold, and an open input
       leaks into the splitter during calibration.
     - serious
     - NMOS steering pair into the splitter or a dummy diode at the same voltage. The
       follower splitter holds its input near 0.57 V, so the switch has about 1 V of drive.
     - adc bench: busy_trim_mismatches (4 uA held through calibration), first_code;
       ss and cold crossing *not run yet*
   * - 4
     - The search's quantisation is one-sided and the bench shunts bias the pin currents.
     - serious
     - Thresholds and LSB from the measured pin currents. The always-on DAC half step
       cancels in the search, so the tap also carries a half step while it is enabled
       (see the design failures). Monotonic DAC of separate units.
     - trim bench: threshold_error_lsb, dac_step_min_lsb
   * - 5
     - Residuals, DAC steps and the ramp's resolution add up to 0.59 LSB of DNL.
     - serious
     - Half step, monotonic DAC, two clocks for bit 0, faster comparator.
     - adc bench: dnl_lsb at every corner with mismatch; delay bench: resolution_ns
   * - 6
     - Toggling about k instead of the trimmed threshold gives a lopsided overdrive.
     - serious
     - The delay bench runs the static search and toggles about each comparator's own
       trimmed threshold.
     - delay bench: delay_ns
   * - 7
     - At the range ends the net current at X exceeds the follower's bias and X leaves its
       window.
     - moderate
     - Not fixed yet: the follower is biased at 3.4 uA and X falls to about 0.15 V for the
       lower slices at 8.5 LSB.
     - delay bench: x_low_v (project row x_window, pending), step_ns; adc code_errors
   * - 8
     - B still shows the last calibration decision when CAL_DONE rises.
     - moderate
     - CAL_DONE rises on edge 46 with the first conversion on B.
     - adc bench: cal_cycles, first_code; logic testbench *not run yet*
   * - 9
     - Passing C through the sampler before the trim flop doubles the calibration time.
     - moderate
     - The trim flop under decision captures C_k directly; the controller never branches on it.
     - adc bench: cal_cycles; d_cosim smoke tests in tests/test_cosim.py
   * - 10
     - Slice 7 needs one unit more than groups 1, 2 and 4 give.
     - moderate
     - Two base units always on, plus groups strapped to k.
     - trim bench: threshold_untrimmed_7_ua
   * - 11
     - 700 to 900 devices at a fine step make an adc run too long for CI.
     - moderate
     - Bisection instead of sweeps, 0.2 ns TMAX, only the needed vectors saved. The DAC
       units raised the count to about 830 MOSFETs; the adc run takes about 6 minutes.
     - CPU minutes per bench, recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Calibrating at one end of supply and temperature and converting at the other is in no
       budget or bench.
     - serious
     - Drift bench: codes found at (1.62 V, 0 C) and thresholds measured at (1.98 V, 85 C),
       and the reverse, at each process corner. The error budget gains a drift line: the
       whole threshold error after drift must stay within the 0.25 LSB limit, and it was
       0.155 LSB at worst (ff_hot) in the run of record.
     - drift bench: project rows drift_threshold (0.25 LSB) and drift_dnl (0.5 LSB)
   * - 2
     - A common threshold offset left by the clocked calibration passes DNL and code errors.
     - serious
     - The adc bench prints the worst ramp threshold's distance from k LSB.
     - project row ramp_thresholds: 0.25 LSB plus the ramp's 1/8 LSB
   * - 3
     - The bit-4 decision after a tap step needs gate-line settling plus a 0.1 LSB decision
       within one 40 ns clock.
     - serious
     - One limit replaces the separate budgets: tap edge to a correct 0.1 LSB decision,
       logic delay included, within 35 ns.
     - delay bench: project row tap_decision
   * - 4
     - The stated 2-cycle latency and the edge that raises CAL_DONE disagree.
     - moderate
     - Latency by edge numbers: C is sampled on edge n, B changes on edge n+1, and you
       capture B on edge n+2. The first conversion is sampled on edge 45 and shown with
       CAL_DONE on edge 46.
     - adc bench: project row first_code; logic testbench *not run yet*
