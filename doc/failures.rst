Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from schematic
simulations at typical (tt, 1.8 V, 27 C) unless a corner is named.

Plain diode splitter starved the steering switch
------------------------------------------------

The planned splitter, an NMOS diode with a low-voltage cascode, holds its input at the
diode's gate voltage. With leg devices long enough for matching (1.5/3 um) that is 0.9 to
1.0 V at 11.5 uA, and 0.8 V even for 4/2 um devices at ss and 0 C. An NMOS steering switch
of 4/0.15 um with its gate at 1.62 V passes only 2 to 6 uA into a 0.8 V node at ss and 0 C,
because of body effect, so the upper codes would go missing. The splitter is now a flipped
voltage follower: the pedestal biases it, its input sits near 0.57 V whatever the current,
and only the gate line moves with IIN. The dummy diode is a copy of the wide diode that sets
the follower's input level, so the column sees the same voltage in both positions.

Shared bias nodes made the comparator's loop regenerative
---------------------------------------------------------

A first comparator had cascodes on both sides of its first gain stage with their gates
shared with the follower (the follower's gate line and one PMOS cascode gate). At the
trip point the gain stage's output drove these shared nodes through gate-drain capacitance
and back into the follower, a positive-feedback path that showed as phase rising with
falling gain in the loop gain. The cascodes were removed. The bias source and its
fourfold copy now see nearly the same drain voltage without them, because the follower's
gate node and the gain stage's trip point both sit near 0.8 V.

Slow follower node and large first-stage swing
----------------------------------------------

With 2/3 um feedback devices and four copies in the gain stage, the follower's gate node
settled in about 15 ns, and the gain stage's output had to slew most of the supply with
0.4 uA at 0.1 LSB. In the whole core the delay at 0.5 LSB was 15.9 ns and the 0.1 LSB
resolution 34 ns at typical. The feedback devices are now 1/2 um, and the gain stage's
output is loaded by a 93 kOhm poly resistor to a replica of the first inverter, input tied
to output. The output then stays within a few hundred millivolts of the inverter's trip
point, and in the comparator alone the 0.1 LSB decision takes 9 ns at typical and 17 ns at
ss, 1.62 V and 0 C.

Feedback round the first inverter reversed at ss and cold
---------------------------------------------------------

The resistor was first placed as feedback round the first inverter. That was fast at typical
(7 ns at 0.5 LSB in the core), but at ss, 1.62 V and 0 C the supply barely exceeds the sum of
the two threshold voltages, the inverter's gain near its trip point falls below one against
93 kOhm, and the stage became non-inverting there. The comparator then read high at 0.5 LSB
below its threshold, the drift bench found 0.42 LSB of error, and the ramp had code errors.
A current-starved inverter fixed the gain but could not absorb the gain stage's full current,
which reversed the output at large overdrive. The resistor now goes to a replica inverter,
a passive load whose transfer stays monotonic whatever the inverter's gain.

Gate lines too slow at power-up
-------------------------------

The first whole-circuit run calibrated to nonsense (codes 00000, 00011 and 11111) because
the bias lines had not settled when reset was released 230 ns after the supply. The unit
gate line carries about 7 pF and charges from the 8 uA of IREF in about 0.6 us, the
cascode gate waited for it, and a single trim gate line of about 3.5 pF fed from 1 uA
needed several microseconds. Each slice now has its own trim diode fed with 1 uA, the
cascode bias runs at 4 uA, and the benches held RST_N low for 1.4 us after the supply was
up. The datasheet gives the hold as the power-up time before reset release, now 2.0 us
(First calibration before the trim lines settled).

Binary-weighted DAC from scaled widths was not monotonic
-------------------------------------------------------

The trim DAC's bits were first single devices of width 0.5 to 8 um at 8 um length. In weak
inversion the kit's narrow devices carry far more current per micron: 127 nA/um at
0.5 um against 26 nA/um at 8 um. Bit 0 gave 174 nA instead of 62.5 nA, and code 15 lay
above code 16. Every bit is now made of separate 0.5/8 um units, 1 to 16 of them, and the
trim diode is sixteen of the same units.

Always-on half step did not centre the search
---------------------------------------------

A half step that is always on shifts every trial threshold by the same amount, so the
binary search cancels it and still leaves the threshold up to one step below the tap.
The DAC keeps its half step, which centres the trim range at about +-0.97 LSB, and the
reference adds a half step (Iref/256) to the tap while the tap is enabled. The search then
ends within half a step of the tap on either side.

Comparator follower collapsed after a step down
-----------------------------------------------

The follower was biased at 3.4 uA. Slice 1 must absorb about 8.5 uA net from its input at
the top of the range, so above about k + 3.4 LSB the feedback device turned off and x fell
to about 0.15 V, with node a near 0.15 V and b pinned near the rail. A ramp and a full-scale
step to -0.5 uA hid it because their final overdrive is large, but a step from the top of
the range to 0.25 LSB past a lower threshold needed about 40 ns to recover at ss, 1.62 V and
0 C, and independent samples at 25 MS/s came out wrong. The follower and both first-stage
bias copies now run at 11.5 to 13.5 uA (18/3 um PMOS copies of the 2 uA bias), and the
follower device is 3.78/0.15 um, at its replica's current density, so that x still sits at
the wide diode's voltage. The lowest x in the delay bench's range steps is now 0.624 V at
ss_cold against the 0.45 V limit (schematic slice with wire estimates, delay bench at
ss_cold).

Tap decision too slow at ss and 0 C
-----------------------------------

After a tap step in calibration the gate line settled in 12.5 ns and the comparator then
needed about 23 ns for 0.1 LSB at 1.62 V and 0 C, 37.6 ns in all against 35 ns (schematic).
The mirror legs and the splitter's diode device went from 1.5/3 um to 1/2 um, which lightens
the gate line at 1.5 times the mismatch of the longer leg, well inside the trim range. The
first gain stage keeps two copies of the feedback current instead of four, because the wider
bias copies would otherwise load node b with their drains, and its load resistor is halved
to 50 um. With the tap bench in the calibration condition (column on the dummy diode) that
gave 32.4 ns at ss_cold on the schematic slice.

The extracted slice then gave 43.4 ns, with the 0.1 LSB resolution at 33.2 ns against
30 ns (delay bench at ss_cold). Each drawn slice adds about 11 fF of stripe to the gate
line, and its settling after a tap step went from 7.8 to 13.2 ns. The rest was the
comparator. A
probe of the slice alone at 0.1 LSB showed the first inverter's output taking 20 ns to
slew: node b stands only a few millivolts past the trip point, and the 0.5 um first
inverter and replica were slow to respond and loaded b with their gates. Both are now of
minimum length. The 0.1 LSB decision of the slice alone fell from 36 to 17.7 ns, the tap
decision to 25.0 ns and the resolution to 14.4 ns (extracted slice, delay bench at
ss_cold). The shorter replica draws more current at fast corners (94 uA more for the
seven slices at typical and 390 uA more at ff_hot, slice bench) and its trip point matches the first inverter less closely,
which widens the untrimmed threshold spread but leaves the trim codes well inside their
range.

Splitter loop under 45 degrees with a 300 fF column
---------------------------------------------------

With the column at 300 fF the splitter's loop had 44.9 degrees of phase margin at typical
and 45.1 at ss_cold, at the top of the range where the diode-side device carries 11.5 uA
(stability bench, extracted slices). A wider follower device made it worse (41.1 degrees at
ff_hot), because the follower is close to weak inversion, so its transconductance barely
rose while its gate capacitance grew. A capacitor on the gate line was reviewed and
rejected, because it would slow the tap decision by more than its margin. The follower's
gate comes from a replica diode at 1 uA, which is a high impedance at the loop's crossover,
and a 200 fF MIM bypass on it raised the worst margin to 49.4 degrees at typical, 49.9 at
ss_cold and 50.6 at ff_hot, with no cost in speed.

First extracted slice four times slower than its schematic
----------------------------------------------------------

In the first drawing of the slice the inverter chain stood apart from the gain stage and
the comparator's nets ran along long tracks. Extracted, the gain stage's output (node b)
carried up to 68 fF of wire, and the comparator's delay at 0.5 LSB was 32.9 ns at typical against 8.2 ns on the
schematic. Node b is a high-impedance node held near the inverter's trip point by a 47 kOhm
load, so every femtofarad there costs delay. The inverter chain is now drawn next to the
gain stage, both transistor rows face one routing channel, and the probed high-impedance
nets are kept apart from the other tracks. After the redraw the extracted slice gave 7.43 ns at
typical and 13.56 ns at ss_cold against 15 ns (slice configuration), and the shorter first
inverter described above brought ss_cold to 6.85 ns.

300 fF column one code high after a large step up
-------------------------------------------------

Open. With a 300 fF column the independent samples come out right except one: the step from
-0.5 to 6.5 LSB reads code 7 at the next edge, 1.9 ns short of settling at ss_cold and 1.8 ns
at ff_hot (adc300 bench, extracted slice, nominal devices). On a large step up the follower
turns off and only the 3 uA pedestal charges the gate line, while the column's excess
current charges its own capacitance. The diode-side device then discharges that charge
through the mirror, and the slices see a current above the final value for most of a clock.
Three attempts were recorded at ss_cold. The 200 fF bypass on the follower's gate, which
raised the loop's margin at 300 fF to 49.9 degrees, leaves one wrong sample (margin
-1.94 ns). A further 50 fF on the gate line makes it four wrong samples (margin -7.8 ns),
because it lengthens the slew. An 800 fF bypass in place of 200 fF gives the same one
wrong sample (margin -1.90 ns). The remedy is about twice the follower's current or a
lower-impedance input, which changes the splitter's topology and the reference's
pedestal and must be reviewed first. The 100 fF column, the application condition of the
conversion rows, converts every sample right at every corner.

Threshold drift grew with the follower's bias
---------------------------------------------

Fixed by cascoding the gain stage (below). Calibrated at one end of supply and temperature and converted at the other, every
threshold moves by nearly the same amount: 0.34 LSB at tt, 0.27 at ss_cold and 0.38 at
ff_hot against 0.25 LSB, while the DNL after drift stays within 0.06 LSB (drift bench,
extracted slice, CI run of record). It was 0.155 LSB before the follower's bias was raised
from 3.4 to about 12 uA. The gain stage compares copies of the follower's currents whose
drains sit at node b, which follows the inverter's trip point and so the supply, while the
follower's own devices sit at x and a. Their channel-length modulation then leaves an
offset that is a fixed fraction of the bias current and moves with supply and
temperature. Three attempts were recorded at ff_hot. Gain-stage and feedback devices of
4 um length in place of 2 um moved the threshold out of the search window. PMOS bias
copies of 6 um length in place of 3 um gave 0.49 LSB. A follower bias of 5 uA gave
0.147 LSB, which confirms the cause but brings back the follower's collapse at the top of
the range. The remedy is to hold node b's resting level at the follower's drain voltage
or to cascode the gain-stage copies, a topology change of the comparator that must be
reviewed first. With the cascodes on their own gate line (next note) the drift is
0.126 LSB at ff_hot, 0.119 at tt and 0.117 at ss_cold (drift bench, extracted slice,
nominal devices, signoff sim on a copy before the change was merged).

A gain-stage cascode on the follower's gate made a follower loop unstable
-------------------------------------------------------------------------

Fixed. Tried on a copy after its review, the cascode on each gain-stage copy, gated from the
follower's gate vb, brought the drift to 0.126 LSB at ff_hot on the extracted slice. On the
same copy the stability bench at ff_hot gave -44.4 degrees on comparator 4's follower loop
at its threshold (`signoff sim signoff/tacmir.toml stability --corner ff_hot`). Every
other loop kept at least 85 degrees. At the threshold node b has its full gain, and through
the cascodes' gate-drain capacitance it reaches vb, a high-impedance node. That closes a
second loop around the follower. The fix still to be tried is to give the cascode gates
their own bias line from a replica, or to bypass vb. A second review rejected the bypass,
which would have needed about 300 fF, and accepted a separate line vc from a second replica
equal to vb's (Design review, review of the cascode gate line). With vc every follower loop
keeps at least 76.8 degrees (comparator 4 at its threshold at ff_hot 83.9 degrees) and the
worst loop is the splitter's at 300 fF, 49.5 degrees at tt (stability bench, extracted
slice, signoff sim on a copy before the change was merged).

A long input sequence was cut by ngspice's command length
---------------------------------------------------------

The first run of the overdrive sweep (`make overdrive`) found no falling edge for
comparator 7 at tt and for comparators 4 and 7 at ff_hot after the last step of the
sequence. The column source there read 6.13 A instead of 6.13 uA. ngspice keeps only the
first 1024 characters of a command, and the sequence of 15 levels, written as Python's full
repr of each time and current, came to about 1,400 characters, so the last number lost its
exponent without any message. The benches' sources are now written with ten significant
digits, and the ngspice session refuses any command over 1024 characters instead of running
its cut form. A later CI run showed that a command of exactly 1024 characters is not safe
either: the shared library copies the command into a 1024-byte buffer with strncpy, so the
copy has no terminating zero, and the test command at the old limit ran with bytes from
beyond the buffer (the shell was asked to run a garbled name). The limit is now 1023
characters. With the thresholds of this run at tt, the delay bench's longest sequence
came to 885 characters. A cut number there would have put amperes on the column and
failed the bench's measures, which has not happened in CI, but the margin was small.

Sign-off run over its CPU budget
--------------------------------

The clean-clone run of 06aa9f0 took 262.5 CPU minutes against 190. Two causes in the
simulations, both found with ngspice's `rusage` on the trim bench's fixture at tt. Every
operating point went straight to gmin stepping (`option noopiter`, from an early state of
the core where plain Newton from zero did not converge): about 110 Newton iterations of
about 4 ms each, and Sparse 1.3 reordered the 5,196-equation matrix for 0.25 s at every
operating point. And the whole-circuit decks ran at the reltol of 1e-4 that only the
threshold searches need. Fixed: every bench now uses the KLU solver (an option of the
header), which reorders in 3 ms and gives the same figures to the printed digits on the
trim bench at tt and at ss_cold samples 1 and 2, the drift, stability and delay benches at
ss_cold and the model bench at tt samples 1 and 2; the fixture's operating points start with
plain Newton, which converged in 42 iterations, and fall back on gmin stepping where it
fails, except in the delay bench, where it failed on 118 of 167 and cost more than it saved;
and the adc deck runs at reltol 1e-3, which at tt, at ss_cold sample 2 and at ff_hot
sample 1 changed no code, trim code or cycle count, moved no ramp threshold by more than
0.4 nA and took at most 0.35 ns off the smallest sample margin. In the first CI run with
these changes the 300 fF deck, also at reltol 1e-3, gave 2 wrong samples at ss_cold
against 1 (its failing sample is about 2.6 ns late), so it went back to 1e-4; and the noise
bench gave no figure, because ngspice 45 refuses .noise with KLU, so that bench returns to
Sparse 1.3 before it starts. With all three the adc
deck at ss_cold sample 2 took 327 s of CPU against 649 s in the same batch of runs, and the
trim bench at tt 170 s against 274 s. A step ceiling of 1 ns instead of 0.5 ns on the adc
deck saved only 11 % at ss_cold sample 2 and moved the sample margin, and was not taken;
nor was a 0.4 ns step in the delay bench, which saved 10 % at ss_cold and moved the gate
line's settling time by 0.24 ns.

Reruns outside the sign-off simulated another circuit
-----------------------------------------------------

A/B reruns of the adc deck, started as plain `ngspice -b run.sp` in copies of signoff's run
folders, gave at ss_cold sample 2 about 25 uA more supply current from 400 ns on, and trim
codes up to 12 apart from the run of record, with every variant of step and tolerance
agreeing with the others. The cause was not the circuit: signoff starts ngspice with its
own start-up file (SPICE_USERINIT_DIR, with `set ngbehavior=hsa`), and without it the
kit's models read differently. With that start-up file the rerun of the same deck repeated
the run of record to the last printed digit. A rerun of a signoff run folder has to set
SPICE_USERINIT_DIR to the run's spice folder.

First calibration before the trim lines settled
------------------------------------------------

On the comparator of e844765 the first calibration after power-up gave comparator 1 one to
three codes more than the second, busy calibration of the same run, in 6 of the 7 adc runs
(18 against 16 at tt nominal, 26 against 23 at ss_cold sample 2), and once comparator 2 one
more. The codes of the second calibration are the right ones. Each slice's trim diode and
its 31 DAC units put about 1.5 pF on the slice's trim gate line, which starts at VDD at
power-up and is pulled down by the 1 uA of its sink, so it slews for about 1.4 us after
IREF is up. A power-up transient of the core with nominal devices put that line 5.3 mV
above its final level at 1500 ns at tt (8.5 mV at ss_cold), 1.6 mV at 1600 ns and 0.14 mV
at 1800 ns, while the first search's decisions fall from 1560 ns on. One millivolt there
is about 3 % of the trim units' current in weak inversion. The benches now hold RST_N low
for 2.0 us after the supply is up (released at 2130 ns), when the line is within 0.01 mV at
tt and ss_cold, and the datasheet's power-up time is 2.0 us. With that reset the adc bench
at tt gave the same codes in both calibrations on the nominal run and on samples 1 and 2.

Busy calibration one code apart at ss_cold sample 2
----------------------------------------------------

Not fixed; the row busy_calibration stays in signoff/pending. At ss_cold mismatch sample 2
the adc bench's first, idle calibration gives comparator 2 code 20 and the second, with
4.5 uA held on the column, gives 19; the static search of the trim bench at the same sample
gives 19. Reruns of the same deck with signoff's start-up file show what decides it: with
reltol 1e-4 and the Sparse solver (the run of record) the idle calibration gives 20, with
the KLU solver 19, and with reltol 1e-3, with or without KLU, and with a 1 ns step ceiling
again 20; no other code of the sample moved. A last decision that the linear solver's
rounding tips has an overdrive below what the simulation resolves, far below the
comparator's input noise (22.5 nA rms at ff_hot), so the held current is not shown to be its
cause. A row of zero differing codes needs a search whose last decision cannot sit on the
tap; that is a change of the calibration schedule, still to be reviewed.

Longer first inverter slowed the tap decision
---------------------------------------------

To shrink the offset that the first inverter's trip point adds against its replica, both
were first made 1.5 times longer and wider (0.225 um) with a 74 kOhm load on b, at the new
4.2 uA follower bias. The threshold sigma of the comparator alone fell from 0.53 to 0.16 uA
at tt, but its 0.1 LSB decision after 0.5 LSB of the other sign went from 9.9 to 14.5 ns at
ss_cold, and in the core the tap decision took 39.1 ns against 35 (delay bench at ss_cold,
extracted slice, schematic splitter). The same area at minimum length and 2.25 times the
width decides in 11.0 ns alone and gives 32.4 ns of tap decision, at a sigma of 0.17 uA.
The wider replica draws more static current, which is why the power is 0.708 mW at tt and
not below 0.5 mW.

Decision pair too slow and short of headroom
--------------------------------------------

A small NMOS pair comparing b with a replica line was tried on the comparator alone in place
of the first inverter. It removed the trip-point offset (0.26 uA of sigma left at a 12.5 uA
bias, 0.10 uA at 4 uA), but with vm two gate-source voltages high the pair's diode side had
25 mV of drain-source voltage at ss_cold, a long replica inverter put vm below the
cascodes' sources, and a tail that copies the slice's bias slews its output too slowly for
15 ns at 0.5 LSB. It was not built.

Single wide trim diode gave the sinks 12 % less current
-------------------------------------------------------

The new 2/16 um trim sinks were first mirrored from one 8/16 um diode at 4 uA. Each sink
carried 0.875 uA, so the DAC step fell to 0.055 LSB and every mid-code threshold sat about
0.1 LSB low (trim bench at tt). The kit's current per micron changes with width even in
strong inversion, so the diode is now four separate 2/16 um units, and each sink carries
1.00 uA.

Narrow long PMOS bias devices failed the model check at ss
----------------------------------------------------------

The comparator's bias diode and replica copies were first drawn 1/6 um. A review's
simulation at ss stopped with the kit model's check "Pclm is not positive" (BSIM4 bin 26)
at every temperature. They are now 1.05/6 um, with the bias copies at 9.45/6 um.

Comparator channel with facing stubs too close
----------------------------------------------

After the comparator's redesign the layout script's first untangled shift of the upper row
left a metal 1 stub of one net 124 nm from another net's stub in the shared channel, and
both DRC decks flagged it. The script now checks metal 1 spacing on the drawn slice and
takes the next untangled shift where it fails.

Mirror legs in stronger inversion slowed the gate line
------------------------------------------------------

To bring comparator 7's untrimmed bound inside 0.9 LSB, the mirror legs and the splitter
device were drawn 0.8/2.5 um (the gate area of 1/2 um at two thirds of the W/L), with the
gain stage's load at 100 um (about 99 kOhm) for a smaller trip-point term. On 40 samples of
the untrimmed bench at tt comparator 7 reached 0.209 LSB sigma and a 0.807 LSB bound, against
0.240 and 0.895 on the same samples before. The lower transconductance on the gate line and
the slower load cost too much time at ss_cold (delay bench at ss_cold alone, on the slice
redrawn and extracted): tap decision 38.1 ns against 35 (32.4 before), resolution 23.1 ns,
range-end step 38.0 ns against 38 and two wrong range-end steps to 0.1 LSB. The pedestal's
cascode kept only 0.15 V at the top of the range at ss_cold, and at ff_hot the leg of slice 7
had 80 mV above its saturation voltage at threshold. It was not built.

Larger splitter device broke the mirror ratio
---------------------------------------------

The covariance of the untrimmed errors over the 100 samples a corner of Untrimmed thresholds
shows that their largest term is common to every comparator and grows with the leg current:
1.78 % of k + 3 uA at tt (1.87 % at ss_cold, 1.59 % at ff_hot), about half of comparator 7's
variance. It is the splitter device, whose mismatch every leg copies, with the IREF diode.
The calibration nulls it, but it still has to fit in the trim span. A splitter device of four
times the area moved the mirror ratio instead (untrimmed bench, nominal devices): a 2/4 um
device gave untrimmed errors of +0.75 to +1.21 LSB at tt and +0.32 to +0.46 LSB at ff_hot,
and two parallel chains of two 1/2 um units in series gave -0.31 to -0.46 LSB at tt, -0.31
to -0.50 at ss_cold and -0.32 to -0.43 at ff_hot, because the kit's current at a given W/L
changes with length and the upper device of each chain sits on a raised source. The splitter
device stays the legs' own 1/2 um unit.

Minimum-size first inverter did not save the power
--------------------------------------------------

The replicas draw 172.7 uA of the core's 404 uA at tt (operating point at 3.5 uA, nominal
devices), 24.7 uA a slice, and the first inverters 54.6 uA. Returning the first inverter and
its replica to 0.84/0.42 um, with the load raised to 112 um so that the trip-point term
keeps its current, would save about 0.23 mW, but the comparator alone then had 0.248 uA of
threshold sigma at tt (60 samples) against 0.169 uA, because at minimum width the kit's
devices match worse than their area predicts. A 150 um load gave 0.201 uA and a 0.1 LSB
decision 3.4 ns slower at ss_cold. A replica of twice the first inverter's length, which
would draw about half the current, put the comparator's threshold 0.65 uA off at tt, 0.35 uA
at ss_cold and 0.82 uA at ff_hot (nominal devices), because the trip point moves with
length, so the offset would drift by about half an LSB over supply and temperature. Neither
was built. A replica shared by the seven slices draws no less for the same stiffness: near
threshold k the other comparators' loads pull vm with up to about 10 uA each, one sign
below k and the other above, so a shared replica as stiff as one slice's today (about
3 kOhm) would move vm by over 100 mV from one threshold to the next.
