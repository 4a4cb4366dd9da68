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
     - trim bench, untrimmed error at every corner and sample, and at each crossing in
       Corner crossings
   * - 2
     - The splitter input with the column and eight gates settles too slowly for a
       delay timed from the IIN edge.
     - serious
     - 100 fF column as the application condition, 3-unit pedestal, and the splitter is a
       flipped voltage follower whose gate line is driven by the loop. Delay is timed from
       the gate line, and the full-scale step is a figure of its own.
     - delay bench: gate_settle_ns, step_ns; column-capacitance sweep in Full-scale settling
   * - 3
     - A series transmission gate at the splitter starves at ss and cold, and an open input
       leaks into the splitter during calibration.
     - serious
     - NMOS steering pair into the splitter or a dummy diode at the same voltage. The
       follower splitter holds its input near 0.57 V, so the switch has about 1 V of drive.
     - adc bench: busy_trim_mismatches (a mid-range current held through calibration), first_code;
       Corner crossings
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
     - Fixed in the review of the first circuit: the follower now runs at 11.5 to 13.5 uA,
       and the lowest X is 0.531 V at ff_hot.
     - delay bench: x_low_v (project row x_window), step_ns; adc code_errors
   * - 8
     - B still shows the last calibration decision when CAL_DONE rises.
     - moderate
     - CAL_DONE rises on edge 46 with the first conversion on B.
     - adc bench: cal_cycles, first_code; logic bench: logic.failures (CAL_DONE edge and first code checked on every calibration)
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
     - adc bench: project row first_code; logic bench: logic.failures (B checked against C sampled one edge earlier, on every edge)

Review of the first circuit
---------------------------

The first complete circuit converted a slow ramp at every corner with mismatch. A compute-in-memory
column gives a new, independent current every clock, and that case was reviewed next, with
the slice then drawn and extracted. Unless a row says otherwise, figures are from the
extracted slice in the whole core, at ss_cold, in the delay bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a step down from the top of the range the lower slices' followers collapse
       (x near 0.16 V, node a near 0.15 V, b pinned near the rail) and take about 40 ns to
       recover, so the next sample 0.1 to 0.25 LSB from a threshold, or the first code when
       CAL_DONE rises with a mid-range column, comes out wrong.
     - serious
     - The follower and both first-stage bias copies run at 11.5 to 13.5 uA, above the
       8.5 uA that slice 1 must absorb. The lowest x over every range-end and full-scale
       step is 0.531 V at ff_hot and 0.619 V at ss_cold.
     - delay bench: project rows x_window, range_step and the printed range_step_01; adc
       bench: project row busy_first_code (4.5 uA held through calibration)
   * - 2
     - Independent samples, one a clock at 25 MS/s, at the code centres and across the
       full range both ways, fail at ss_cold although the ramp passes.
     - serious
     - Fixes 1 and 4. The range-end step to 0.25 LSB past each trimmed threshold settles in
       31.2 ns at worst (ff_hot) against 38 ns.
     - adc bench: project row sample_errors (71 samples, every corner, 2 mismatch
       samples); delay bench: project row range_step
   * - 3
     - With a 300 fF column the column current rings after large steps, and the
       splitter's input settles no faster than 2 C/(gm + gmb) of its follower.
     - serious
     - A 200 fF bypass on the follower's gate raised the splitter loop's worst margin at
       300 fF from 44.9 to 49.4 degrees. A capacitor on the gate line was reviewed and
       rejected (see below). The settling limit stands: the range-end step through 300 fF
       takes up to 55.9 ns, more than a clock, and one independent sample of 71 is
       wrong at ss_cold and ff_hot (pending, with three attempts in the design failures).
     - stability bench: both columns in phase_margin_deg; delay bench: printed
       range_step_300f; adc300 bench: project row wide_column_samples; make settling
   * - 4
     - The tap-step bench drove the splitter input with the column attached, which is not
       the calibration condition, and the bit-4 decision took 37.6 ns against 35 ns.
     - serious
     - The tap steps are timed with input_en low and the column on the dummy diode. The
       first inverter and its replica are of minimum length. The tap decision takes
       25.0 ns.
     - delay bench: project row tap_decision
   * - 5
     - The schematics had no wire loads.
     - moderate
     - ip/wire_estimates.py writes estimated capacitors for the wire between slices into
       the core netlist. The slice is drawn and simulated extracted in every bench.
     - slice configuration (DRC, LVS, extraction); every bench of the main configuration
   * - 6
     - The adc bench captured C exactly at the clock edge, with no setup time.
     - moderate
     - The bridge that carries C into the logic is 1 ns slower than the clock's, so a
       flop takes the value that C had 1 ns before the edge, which stands in for the slow
       Liberty's setup time (up to 0.90 ns for dfstp_1).
     - adc bench: sample_errors and its smallest margin, sample_margin_ns
   * - 7
     - ss at 85 C was worse than ss_cold for the full-scale step (33.8 ns) and the gate
       line's settling (14.7 ns), and no bench ran there.
     - moderate
     - `make crossings` runs each block's shortest bench at the crossings of the ranges.
     - doc/crossings.rst
   * - 8
     - Benches that probe inside the slice by schematic path break on the flat extracted
       netlist.
     - moderate
     - The slice's probed nets (x, the follower's node a, the gain stage's node b) are
       labelled in the layout. Probes map a schematic path to the labelled net, and the
       stability bench breaks the follower loop at the labelled net in the flat slice.
     - stability and noise benches on the extracted slice; tests/test_fixture.py,
       tests/test_stability.py

Review of the splitter compensation
-----------------------------------

Before it was built, the capacitor proposed for the gate line (about 50 fF from n_gate to
VSS, raising the 300 fF margin to 50.9 degrees at typical) was reviewed against the
specification and the plan by reading and hand calculation. The review rejected it. With
the column on the dummy diode the gate line settles with a time constant of about C/gm of
the diode-side device, 4.6 ns at the k = 2 step, and the capacitor would add about 4 ns to
the tap decision against 2.6 ns of margin at the time. It would also leave the 300 fF
settling rate, (gm + gmb)/(2 C) of the follower, unchanged. The review pointed to a third
pole at the follower's gate, whose replica diode is a high impedance near the crossover,
and a bypass there was measured instead. The review also named the tests that cover the
change: the stability bench at both columns and every corner, the tap decision and the
range-end steps at ss_cold, the settling sweep and the adc bench at every corner. The delay
bench with the capacitor at ss_cold did not complete (a tap-step measurement found no
crossing), which agrees with the review.

Review of a cascode in the comparator's gain stage
--------------------------------------------------

The threshold drift over supply and temperature (0.383 LSB at ff_hot against 0.25) scales
with the follower's bias. One proposal was reviewed before it was built, against the
specification and the plan, by reading and hand calculation only. It adds a cascode to each
gain-stage copy, sized like the follower (3.78/0.15 um) and with its gate at the follower's
gate vb. Each copy then forms an exact replica of the follower over its feedback device,
and its drain holds at x's voltage whatever b does.

The review accepted the change with conditions. By its hand figures, the NMOS part is about
0.33 V of drain mismatch that moves between 1.62 V at 0 C and 1.98 V at 85 C, and removing
it should leave about 0.12 to 0.15 LSB at ff_hot. The PMOS part, about 0.18 V from the
supply, stays. At ss, 1.62 V and 0 C the cascode has about 0.13 V across it with b at the
replica inverter's voltage, which is marginal. Its drain then stays within about 15 mV of x,
and 30 to 50 mV at a 0.70 V trip point (0.03 LSB or less). b can still pull down to about
0.45 V, because the copies stay saturated, so the decision keeps its swing. The change adds
no current and a pole near 4 GHz outside the follower loop.

The review named these risks:

- the cascodes' gate-drain capacitance couples b's swing into vb, the follower's gate,
  with a dip on x estimated at 30 to 100 mV against the 0.08 V left to the x_window floor
  at ff_hot
- the 6 um PMOS attempt, which made the drift worse, is not explained by channel-length
  modulation alone
- a PMOS cascode costs headroom at node a that XMPS does not have at the top of the range

It asked for an operating-point printout at the threshold at ss_cold and ff_hot: the
cascode's drain against x, its drain-source voltage against its saturation voltage, and
the drift split into its NMOS and PMOS parts. The change must then be run on these benches,
with the slice redrawn and extracted:

- the drift bench at every corner, including the other diagonal (1.62 V and 85 C against
  1.98 V and 0 C)
- the delay bench with x_window at the worst corner
- the stability bench at threshold and both range ends
- the trim bench with mismatch
- the adc bench at ss_cold

The change is not built into the product yet. A first trial on a copy, run by `signoff sim
signoff/tacmir.toml drift --schematic` with nominal devices on the schematic slice, gave a
drift of 0.132 LSB at ff_hot, 0.119 LSB at tt and 0.111 LSB at ss_cold, against 0.376, 0.329
and 0.264 LSB without the cascode in the same run. The layout generator drew the two added
devices, and DRC and LVS were clean. On that copy's extracted slice the drift bench gave
0.126 LSB at ff_hot, and the delay bench at ff_hot met its rows (x_low 0.539 V, range-end
step 31.4 ns). The stability bench at ff_hot gave -44.4 degrees on comparator 4's follower
loop at its threshold, against at least 85 degrees on every other follower loop. That is
the first risk above: b reaches the follower's gate through the cascodes. The cascode gates
need their own bias line, or vb a bypass, before the change can be built. The trim and adc
benches have not been run with it.

Review of the cascode gate line
-------------------------------

Two ways of keeping b off the follower's gate were reviewed before either was built, again
against the specification and the plan only, by reading and hand calculation. In A the
cascode gates stay at vb and vb gets a MIM bypass of about 50 fF. In B the cascode gates
get their own line vc in each slice, from a second replica equal to vb's (a PMOS 2/3 copy
of the comparator bias into an nfet 0.42/0.15 diode over an nfet 4/0.5 diode).

By the review's hand figures, vb's impedance is about 55 kOhm (two diodes at 2 uA), so b's
swing reaches vb through the cascodes' gate-drain capacitance with a gain of about 0.07 at
100 MHz, where the follower loop crosses over. Round the second loop (a to b, b to vb, vb
back to a) that gives a positive feedback gain of about 0.8 to 0.95, against a main loop
gain near one, which explains the failed margin. A 50 fF bypass leaves about 0.35 to 0.4,
and about 300 fF would be needed to bring it near 0.1. B removes the second loop, because b
then couples only into vc, which feeds the cascode gates alone.

The review rejected A and accepted B with conditions:

- vc's replica is drawn as an identical copy of vb's, as separate instances beside it
- the extracted capacitance from b to vb stays below about 0.25 fF, with b and vc routed
  away from vb
- the PMOS side stays as it is
- the cascodes' headroom at ss, 1.62 V and 0 C is printed: with b near 0.81 V and x near
  0.68 V it leaves only 0 to 30 mV above saturation, and a vc to vb mismatch of about 29 mV
  (one sigma, mostly from the 0.42/0.15 device) comes out of that margin

The mismatch between vc and vb adds a static offset of about 0.12 LSB (three sigma), which
the trim removes, and about 0.03 LSB of drift. B costs 2 uA a slice (25 uW in all). As a
fallback the review named a third option, vc fed from vb through about 200 kOhm of poly
with about 50 fF on vc, which adds no current and no mismatch. The change must be run on
the extracted slice, redrawn with DRC and LVS clean, on the stability bench at every
corner (threshold and both range ends), the drift bench at every corner, the trim bench
with mismatch, the delay bench at ff_hot and ss_cold, and the adc bench at ss_cold and
ff_hot with vc settled before the first calibration edge.

Option B was then built and run on the extracted slice. The layout generator places both
gate-line replicas at the far end of the comparator's NMOS and PMOS rows, vc's beside vb's
under the same guard rings and without dummies, as vb's was drawn, and keeps an empty track
on either side of vb in the comparator's channel. The extracted netlist that `signoff run
signoff/slice.toml` writes holds no capacitance from b to vb, against 0.98 fF in the slice
without the cascode. vb keeps 0.59 fF to vc, and b has 1.10 fF to vc. DRC is clean, LVS
matches 113 devices and 16 ports, and the slice grows to 331.1 by 102.3 um.

The benches ran on the extracted slice in the core, each at one corner with nominal devices
unless samples are named, by `signoff sim signoff/tacmir.toml BENCH --corner C -j 1`. The
figures without the cascode are those of the README's run of record, except for the trim
bench's rows, which were run on both versions at tt with mismatch samples 1 and 2 and are
given in that order. Without the cascode the trim codes at tt reached 0 to 27, and with it 8
to 27.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 42

   * - Row
     - Limit
     - Without the cascode
     - With the cascode and vc
   * - stability
     - at least 45 degrees
     - 49.4 (tt)
     - 49.5 (tt), 50.7 (ff_hot), 50.0 (ss_cold), set by the splitter at 300 fF; every
       follower loop at least 76.8, comparator 4 at its threshold at ff_hot 83.9
   * - drift_threshold
     - at most 0.25 LSB
     - 0.383, 0.341, 0.269
     - 0.126 (ff_hot), 0.119 (tt), 0.117 (ss_cold)
   * - drift_dnl
     - within 0.5 LSB
     - 0.054 (ff_hot)
     - 0.056 (ff_hot), 0.050 (tt), 0.046 (ss_cold)
   * - delay
     - at most 15 ns
     - 7.41 (ss_cold)
     - 8.60 (ss_cold), 5.07 (ff_hot)
   * - resolution
     - at most 30 ns
     - 14.4 (ss_cold)
     - 16.2 (ss_cold), 10.9 (ff_hot)
   * - tap_decision
     - at most 35 ns
     - 25.0 (ss_cold)
     - 28.8 (ss_cold), 24.2 (ff_hot)
   * - full_scale_step
     - at most 35 ns
     - 20.3 (ss_cold)
     - 21.8 (ss_cold), 20.9 (ff_hot)
   * - range_step
     - at most 38 ns
     - 31.2 (ff_hot)
     - 32.2 (ss_cold), 32.1 (ff_hot)
   * - x_window
     - at least 0.45 V
     - 0.531 (ff_hot)
     - 0.534 (ff_hot), 0.627 (ss_cold)
   * - threshold_error
     - at most 0.25 LSB
     - 0.119, 0.137
     - 0.111, 0.113
   * - untrimmed error
     - printed
     - 1.106, 0.659
     - 0.564, 0.638
   * - dac_monotonic
     - at least 0
     - 0.054, 0.038
     - 0.037, 0.055
   * - convert, missing_codes, first_code, sample_errors
     - 0
     - 0
     - 0 (ss_cold nominal and samples 1 and 2, tt and ff_hot nominal)
   * - cal_cycles
     - at most 48 cycles
     - 46
     - 46
   * - dnl
     - within 0.5 LSB
     - 0.388 (ff_hot, sample 1)
     - 0.125, 0.143 (ss_cold, samples 1 and 2), 0.102 (tt and ff_hot nominal)
   * - ramp_thresholds
     - at most 0.375 LSB
     - 0.351 (ff_hot, sample 1)
     - 0.103, 0.243 (ss_cold, samples 1 and 2)
   * - busy_calibration
     - 0 differing
     - 1 (ss_cold, sample 1)
     - 0, 1 (ss_cold, samples 1 and 2), 1 (ss_cold nominal)
   * - busy_first_code
     - 4
     - 4
     - 4 (ss_cold, samples 1 and 2)
   * - power
     - at most 1.3 mW at tt
     - 0.868 (tt)
     - 0.889 (tt)

busy_calibration is still missed, now by comparator 2 in sample 2 (code 20 idle, 19 with
4.5 uA held) and by comparator 1 with nominal devices (18 and 17), the one-code disagreement
that is already open. The adc bench at ff_hot with nominal devices also converted without
errors, and its power of 1.67 mW lies outside the tt corner at which power is judged.

The slice's own delay row (`signoff run signoff/slice.toml`) gave 5.26 ns at tt, 8.06 ns at
ss_cold and 4.76 ns at ff_hot, against 4.50, 6.85 and 4.09 ns without the cascode. The
planted fault first_inverter_length moved comparator 4's threshold at ff_hot to 1.09 uA,
below the 2 uA end of the slice bench's search window, so that run gave no figure and the
fault counted as missed. The window now spans 0.5 to 8.5 uA on the same 1 nA grid, which
left the product's figures unchanged, and the fault is caught at 38.5 ns at ss_cold (10.2 ns
at tt, 6.71 ns at ff_hot). inverters_far_edge gave 10.3 ns at ss_cold and is still not
caught.

A separate operating-point deck of the schematic comparator alone, at its threshold at
ss_cold with its 2 uA bias, puts 0.152 V across each cascode against a saturation voltage of
0.071 V, a margin of 82 mV, with c1 and c2 18 mV below x and vc equal to vb. With mismatch
(seeds 1 to 10 of the same deck) vc - vb spread from -113 to +38 mV, and the smallest margin
was 17 mV. The margins at tt and ff_hot were 174 and 327 mV with nominal devices.

Review of the mismatch budget
-----------------------------

The circuit with the slice extracted was read against the kit's mismatch figures, with a
Monte Carlo of the comparator alone at each corner, and the project's 100-sample model
records and a test of independent samples at ss, 1.62 V and 85 C were measured beside it.
The aim it set is |mean| + 3.7 sigma of every comparator's untrimmed threshold at most
0.9 LSB at tt, ss_cold and ff_hot, so that fewer than one converter in 1,000 has a comparator
beyond the trim span less margin.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 7 of 100 converters at tt have a comparator whose untrimmed offset lies beyond the
       trim span, so the threshold error after trim reaches 0.674 LSB and one DNL 0.643 LSB.
       In a 60-sample Monte Carlo of the comparator alone the untrimmed sigma was 0.53 uA at
       tt, 0.62 at ff_hot and 0.37 at ss_cold, about 0.46 uA of it from the first inverter's
       trip point against its replica.
     - serious
     - Partly fixed. The follower bias went from 12.5 to 4.2 uA with a catcher on node a, the
       feedback device and its copies went to 0.7/2.86 um, and the first inverter and
       replica to 2.25 times the minimum width with a 74 kOhm load. The comparator alone is
       now 0.17 uA at tt, 0.15 at ss_cold and 0.19 at ff_hot (40 samples each). The mirror
       legs keep 1/2 um, because the same area in stronger inversion (0.7/2.86 um) lowers the
       gate line's transconductance by a third and needs 1.27 V of gate voltage at 11.5 uA
       at ss_cold. The 100 samples a corner show that comparator 7's largest term is the
       splitter device, whose mismatch every leg copies. Legs and splitter device at 0.8/2.5
       um and a splitter device of four times the area were tried and not built (Design
       failures), so comparator 7 stays at 0.98 to 0.99 LSB of |mean| + 3.7 sigma.
     - make untrimmed (Untrimmed thresholds); make model-linearity and
       make model-linearity-corners (Model linearity); project row untrimmed_error
   * - 2
     - The trim span is set by a 4/1 um sink pair in weak inversion, 9.2 % for the pair.
     - serious
     - Sinks of 2/16 um on their own diode of four such units at 4 uA. A single 8/16 um diode
       gave 12 % less sink current (Design failures).
     - trim bench: dac_step_min_lsb and dac_step_max_lsb; make untrimmed
   * - 3
     - The drift bench runs nominal devices and shows only the common drift.
     - serious
     - Project rows drift_threshold_samples and drift_dnl_samples run the drift bench on
       the two mismatch samples at ff_hot.
     - drift bench with samples 1 and 2 at ff_hot
   * - 4
     - A catcher that sources current into x below its resting level must leak under 5 nA at
       threshold yet source about 5 uA at the top of the range, which costs about 0.3 V of
       x at 85 C.
     - serious
     - The catcher acts on node a, which rests about 0.3 V above the level where it
       conducts, not on x. With nominal devices x stays at 0.506 V at ff_hot with an 8.5 uA
       pull (comparator alone). Its leakage at threshold at ff_hot was 3 nA on average and
       19 nA at worst over 30 samples, but a later review put its tail at 0.2 to 0.4 uA at
       the one-in-1,000 level (see the next table).
     - delay bench: x_window; drift rows; make untrimmed at ff_hot
   * - 5
     - Trim sinks of 2/16 um take their gate line to 1.5 to 2 pF, beyond what 1 uA charges
       within the 1.4 us reset.
     - serious
     - Their diode runs at 4 uA. Each slice's own trim line, charged from 1 uA, was the
       slower one and moved the first calibration's codes, so RST_N is now held for 2.0 us
       after the supply is up (Design failures, first calibration before the trim lines
       settled).
     - adc bench at every corner and sample: busy_calibration compares the first and the
       second calibration's codes
   * - 6
     - The replica inverter draws about 12 uA a slice at tt and 48 uA at ff_hot.
     - moderate
     - Not fixed. The decision still rests on the replica, now at 2.25 times the width, so
       it draws more. The analog power fell from 0.889 to 0.708 mW at tt through the
       follower's cut, against the 0.5 mW that was aimed for (signoff/pending).
     - adc bench: power row
   * - 7
     - Independent levels 0.3 LSB inside a code leave only 1.4 ns before the sampling edge
       at ss, 1.62 V and 85 C.
     - moderate
     - Not fixed. The new comparator is no slower in the range-end step (30.5 ns at ss_cold
       against 32.2 before, schematic splitter with the extracted slice), but `make
       crossings` on it found one wrong sample of 71 at ss, 1.62 V and 85 C: after a step
       from -0.5 to 6.5 LSB, comparator 7 trips on the gate line's overshoot and returns
       2.9 ns after the sampling edge. A splitter bypass of twice the area moved it by
       0.08 ns. The overshoot is the splitter loop's, for the change of its bias.
     - make crossings (ss_hot, sample_errors); delay bench: range_step

Review of the comparator change
-------------------------------

Two changes were reviewed before they were built, each by one reviewer who had only the
specification and the plan. The first proposal kept the follower bias per slice at the
slice's own worst pull and decided with an NMOS pair comparing b with a replica line. The
reviewer found it too slow, short of headroom at ss_cold and short of the yield aim, and
asked for a catcher with a uniform bias instead. The second proposal was that catcher with
a 4.3 uA bias, a first inverter and replica 1.5 times longer and wider, and the other sizes
above. The built circuit answers the second review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pair's tail, a copy of the slice's bias, slews node p at 0.5 to 1.7 uA: 17 to
       80 ns at 0.5 LSB, and the pair adds about 170 fF of Miller load to b.
     - serious
     - The pair was not built. The decision stays with the first inverter and its replica.
     - slice row delay_extracted; delay bench: delay, resolution
   * - 2
     - The pair's common mode, two gate-source voltages high, leaves its diode side 16 to
       80 mV at ss_cold and gives 0.42 LSB of drift.
     - serious
     - As 1.
     - drift rows
   * - 3
     - A follower bias that follows each slice's worst pull leaves slices 1 and 2 at about
       10 uA, so their untrimmed sigma stays near the old one.
     - serious
     - One bias of about 4.2 uA for every slice, with the catcher on node a.
     - make untrimmed
   * - 4
     - The per-slice bias and the trim diode's branch put the core at 0.52 to 0.56 mW.
     - moderate
     - As 3; the wider replica then spent most of the saving (0.708 mW at tt).
     - adc bench: power
   * - 5
     - A 2/16 um diode at 4 uA copied into 2/16 um sinks gives 4 uA a sink.
     - moderate
     - The diode is four 2/16 um units, so each sink carries 1.00 uA at tt.
     - trim bench: dac steps of 0.063 LSB
   * - 6
     - The splitter device at 0.7/2.86 um needs 1.27 V of gate voltage at 11.5 uA at
       ss_cold.
     - moderate
     - The splitter device and the mirror legs keep 1/2 um.
     - not changed
   * - 7
     - The same gate area at 0.7/2.86 um has two thirds of the transconductance, which slows
       the gate line by about 1.5.
     - moderate
     - As 6.
     - not changed
   * - 8
     - The 1/6 um PMOS bias devices stop ngspice at ss with a negative Pclm (model bin 26).
     - serious
     - 1.05/6 um, with the copies at 9.45/6 um.
     - every bench at ss_cold
   * - 9
     - x at an 8.5 uA pull is 0.492 V at ff_hot, and with mismatch its lowest was 0.40 V of
       40 samples (sigma 54 mV, from the minimum-size follower replica).
     - serious
     - The follower is three times wider at about a quarter of its replica's current
       density: 0.506 V nominal at ff_hot with an 8.5 uA pull. The spread from the replica is
       not reduced (signoff/pending).
     - delay bench: x_window (nominal devices)
   * - 10
     - Wide diodes of 2/1 um lift vb to 1.49 V at ss_cold and leave its PMOS copy in triode.
     - moderate
     - The wide diodes stay 4/0.5 um; vb is 1.46 V at ss_cold.
     - stability and delay benches at ss_cold
   * - 11
     - The longer first inverter and the 74 kOhm load give about 32.5 ns of tap decision
       before routing, about 35.7 ns with 10 fF on a and b.
     - moderate
     - The first inverter and replica are of minimum length. The tap decision is 32.4 ns at
       ss_cold (it was 39.1 ns with the longer inverter).
     - delay bench: tap_decision, resolution
   * - 12
     - The catcher's leakage has a log-normal tail: 0.2 to 0.4 uA at the one-in-1,000 level,
       and 0.13 LSB of change across the fast corners there.
     - moderate
     - Not fixed. A longer catcher cuts the tail (0.7 nA at worst of 30 samples with 0.3 um)
       but lets x fall to 0.45 V at ff_hot with an 8.5 uA pull (signoff/pending).
     - make untrimmed at ff_hot; drift rows with samples
