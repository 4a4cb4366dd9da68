# Tacmir

Tacmir is a self-calibrating 3-bit current-mode flash ADC on SKY130 for compute-in-memory
columns. It digitises one column's summed bitline current, 0 to 8 uA with a 1 uA LSB, at
25 MS/s from 1.62 to 1.98 V over 0 to 85 C. A flipped-voltage-follower (FVF) splitter copies
the column current into seven slices. Each slice weighs its copy against k unit currents in
an FVF current comparator, and a 5-bit trim DAC per slice is set once at reset release by a
SystemVerilog controller that feeds known currents into the splitter from a calibration tap.

```
 IIN ──[steering pair]──┬── FVF splitter (pedestal 3 units is its bias) ── n_gate ──┐
          │             │                                                          │
          └── dummy diode                                                          ▼
 calibration tap (k·Iref/8 + Iref/256) ─┘       slice k (k = 1..7): mirror leg ── x_k ── FVF comparator ── C_k
                                                 2 + k units, trim DAC + half step ┘
 IREF, IB ── reference and bias: unit and cascode gates, trim and comparator bias lines
 CLK, RST_N ── logic: reset synchroniser, calibration controller, sampler, encoder ── B[2:0], CAL_DONE
```

## Results

Every figure below is from the sign-off command `signoff run signoff/tacmir.toml` in the
run of record named under the tables. Analog figures are from transistor-level simulation:
the slice (mirror leg, units, trim DAC and comparator) is drawn and simulated from its
extracted netlist with wiring capacitance in every bench, and splitter, reference and bias
are schematics with estimated wire loads between the slices. "Extracted" in the tables
means that mix. "Model" is the Verilog-A model with the real logic, "RTL" the logic's
testbench in Icarus, and "routed" the logic after the stock OpenROAD flow. Rows that are not
met are listed with their reasons in signoff/pending, which CI prints. The datasheet
(doc/datasheet.md) has every row in one table, generated from the same run.

| Row | Limit | Figure | From | Where |
|---|---|---|---|---|
| DNL after calibration (dnl) | within 0.5 LSB | 0.149 LSB | extracted | ff_hot sample 1, worst of tt, ss_cold, ff_hot with 2 mismatch samples each |
| Missing codes (missing_codes) | 0 | 0 | extracted | every corner and sample |
| Conversion, typical (convert_tt) | 0 code errors | 0 | extracted | tt |
| Conversion, every corner (convert) | 0 code errors | 0 | extracted | every corner and sample |
| Threshold error after trim (threshold_error) | at most 0.25 LSB | 0.144 LSB | extracted | tt sample 8, worst of 10 mismatch samples |
| Threshold error before trim (stretch) | printed | 0.500 LSB | extracted | tt sample 7, worst of 10 mismatch samples |
| Calibration time (cal_cycles) | at most 48 cycles | 46 | extracted | every corner and sample |
| Comparator delay at 0.5 LSB (delay) | at most 15 ns, extracted slice | 11.34 ns | extracted | ss_cold, worst corner |
| Analog power (power) | at most 1.3 mW | 0.708 mW | extracted | tt |
| Whole-ADC power, analog and logic (goal adc_power_mw) | at most 1.3 mW | 0.847 mW | extracted and routed | tt |
| ENOB on the model (enob) | at least 2.5 bits | 2.982 bits | model | tt sample 1, worst of 10 mismatch samples |
| Model against transistors (model_agreement) | within 0.1 LSB | 0.074 LSB | model against extracted | tt sample 9, worst of 10 mismatch samples |
| Loop phase margin (stability) | at least 45 degrees | 49.4 degrees | extracted | tt, worst of the splitter at 100 and 300 fF and every comparator's follower |
| Input-referred noise from .noise (stretch) | at most 30 nA rms | 18.9 nA rms, an estimate | extracted | tt |
| Logic testbench (logic_bench) | 0 failures | 0 | RTL | one run |
| Reset test in Icarus (logic_reset) | 0 unknown output bits | 0 | RTL | one run |
| Slack at the slow Liberty (slack_slow) | at least 0 ns | 0.162 ns | routed | ss_100C_1v60, 5% derate |
| Slack at the fast Liberty (slack_fast) | at least 0 ns | 0.086 ns | routed | ff_n40C_1v95, 5% derate |
| Detailed-route violations (route_violations) | 0 | 0 | routed | one run |
| Logic power at 25 MHz (stretch) | printed | 0.139 mW | routed | tt_025C_1v80, vectorless |

The project's own rows, from its design review, are held in the same run.

| Row | Limit | Figure | From | Where |
|---|---|---|---|---|
| Ramp thresholds from k LSB (ramp_thresholds) | at most 0.375 LSB | 0.125 LSB | extracted | ff_hot sample 1 |
| First code at CAL_DONE (first_code) | 0 | 0 | extracted | every corner and sample |
| Trim codes with 4.5 uA held through calibration (busy_calibration) | 0 differing | 0 | extracted | every corner and sample |
| Independent samples, 100 fF (sample_errors) | 0 wrong of 71 | 0 | extracted | every corner and sample |
| First code after a busy calibration (busy_first_code) | 4 | 4 | extracted | every corner and sample |
| Independent samples, 300 fF (wide_column_samples) | 0 wrong of 71 | 3, not met | extracted | ss_cold and ff_hot |
| Worst untrimmed error of the ten samples (untrimmed_error) | at most 0.75 LSB | 0.500 LSB | extracted | tt sample 7 |
| Smallest trim DAC step (dac_monotonic) | at least 0 | 0.029 LSB | extracted | tt sample 1, 10 mismatch samples |
| Threshold error after supply and temperature drift (drift_threshold) | at most 0.25 LSB | 0.031 LSB | extracted | tt, nominal devices at three corners |
| DNL after drift (drift_dnl) | within 0.5 LSB | 0.054 LSB | extracted | ss_cold, nominal devices at three corners |
| The same drift with mismatch (drift_threshold_samples) | at most 0.25 LSB | 0.132 LSB | extracted | ff_hot sample 2 |
| DNL after drift with mismatch (drift_dnl_samples) | within 0.5 LSB | 0.116 LSB | extracted | ff_hot sample 2 |
| Tap edge to 0.1 LSB decision (tap_decision) | at most 35 ns | 32.4 ns | extracted | ss_cold |
| 0.1 LSB resolution (resolution) | at most 30 ns | 19.5 ns | extracted | ss_cold |
| Full-scale step to the final code (full_scale_step) | at most 35 ns | 25.0 ns | extracted | ss_cold |
| Range-end step to 0.25 LSB past each threshold, 100 fF (range_step) | at most 38 ns | 34.1 ns | extracted | ff_hot |
| The same through 300 fF (stretch) | printed | 43.5 ns | extracted | ss_cold, worst of three corners |
| The same to 0.1 LSB past each threshold (stretch) | printed | 34.6 ns | extracted | ss_cold, worst of three corners |
| Lowest comparator input voltage (x_window) | at least 0.45 V | 0.464 V | extracted | ff_hot |

The delay, stability, noise and delay-bench rows, drift_threshold, drift_dnl and the 300 fF
samples are run with nominal devices at each corner, because their mismatch samples would
not fit the CI budget. The mismatch of the independent samples is covered by sample_errors,
which runs with the mismatch samples of the adc rows, and each comparator's own drift by the
two drift rows with samples at ff_hot.

The comparator's follower and gain-stage copies now run at about 4.2 uA in place of 12.5 uA,
because every copy's mismatch acts on that current, and a catcher on node a feeds the pull
above that bias at the top of the range, so the follower no longer collapses. The first
inverter and its replica are 2.25 times wider, the feedback device and its copies match
better at the same gate area, and the trim sinks run in strong inversion on their own diode.
Over 100 mismatch samples at each corner (`make untrimmed`, doc/untrimmed.rst) the untrimmed
sigma is 0.18 to 0.26 LSB, and |mean| + 3.7 sigma stays within 0.9 LSB for comparators 1 to 6
at tt, ss_cold and ff_hot but reaches 0.98 to 0.99 LSB for comparator 7. Its largest term is
the splitter device's mismatch, which every leg copies in proportion to its current (k + 3
uA); three ways round it are recorded in doc/failures.rst and none was built. Before, the
worst of the ten sign-off samples alone was 1.23 LSB. The model's long records (`make
model-linearity`, 100 samples at tt, and `make model-linearity-corners`, 50 at ss_cold and 50
at ff_hot) have no converter past 0.25 LSB of threshold error after trim or 0.5 LSB of DNL,
where 7 of 100 were at tt before. The
analog power fell from 0.889 to 0.708 mW at tt, short of the 0.5 mW that was aimed for,
because the wider replica draws more static current (signoff/pending, analog_power_aim).

The time margins are smaller than before. The smallest margin of the independent samples,
the time by which the last code settled before its sampling edge with 1 ns of setup counted,
is 0.094 ns at ff_hot sample 1 and 0.166 ns at ss_cold sample 1 (every other run has at
least 2.1 ns), against 1.709 ns before the comparator's change. The range-end step's worst
is now 34.1 ns at ff_hot against 38, and x comes within 14 mV of its 0.45 V floor at ff_hot.
Outside CI, `make crossings` (doc/crossings.rst) found one wrong independent sample at ss,
1.62 V and 85 C, where the comparator before left 1.4 ns. The step from -0.5 to 6.5 LSB
reads 7 there, because comparator 7 trips on the gate line's overshoot and returns 2.9 ns
after the sampling edge (signoff/pending, crossings).

RST_N is now held for 2.0 us after the supply is up, not 1.4 us. With the shorter reset, each
slice's trim gate line, charged from 1 uA, was still a few millivolts from its level when the
first search began, and the first calibration gave comparator 1 one to three codes more than
the busy calibration (Design failures, first calibration before the trim lines settled). The
ramp thresholds, which follow the first calibration, came down from 0.247 to 0.125 LSB.

Run of record: .ci/run in a clean clone of commit 54a1c67 on 2026-12-25, with an empty HOME
and CI=true, which ran `signoff run` on signoff/tacmir.toml and signoff/slice.toml to the
verdict SIGNOFF OPEN for both, with every failing item in signoff/pending, and exited 0. Its
CPU time is over the budget (see Benches).

## Slice layout

![Slice layout](doc/img/slice_layout.png)

layout/slice.py draws the slice with klayout.db from the sizes in the netlists, 331.1 by
98.0 um (32,451 um2), and `make layout` writes build/gds/slice.gds. The units, the trim
diode and the DAC are interdigitated in rows with dummies at both ends, under guard rings,
and the gate lines and supplies cross the slice as met4 stripes at a fixed pitch, so seven
slices abut in a column. Every port and the probed inner nets (x, xcmp_a, xcmp_b) are
labelled. signoff/slice.toml signs off the slice alone: no DRC violation, an LVS match of
114 devices and 16 ports, 1,176 fF of extracted wiring, the comparator delay at 0.5 LSB of
8.76 ns at tt, 10.97 ns at ss_cold and 8.07 ns at ff_hot against 15 ns, and the 0.1 LSB
decision after 0.5 LSB of the other sign (resolution_extracted) of 14.69, 18.34 and 13.96 ns
against 30 ns, with its gate and bias lines made by the other blocks' schematics as the core
would drive them (run of record).

## Getting started

You need the sign-off command `signoff`, which judges every figure against the
specification; only a run whose last line reads SIGNOFF PASS is signed off. You also need
ngspice 45 with its shared library, Verilator, Icarus Verilog (iverilog and vvp) for the
logic's testbench, Yosys, Magic and Netgen (which the sign-off calls for DRC, LVS and
extraction), OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` for the routed logic,
OpenVAF for the Verilog-A model, a Python with the klayout module for the layout
(`$PYTHON_EXE` here), and Python 3.11 with numpy and pytest (matplotlib too, for the
datasheet's curves).
From the project's root:

```
make build      # the logic library for d_cosim, the slice layout and the model's OSDI library
make typical    # every bench at typical through signoff sim, nominal devices
make test       # builds, then runs the unit tests
```

`make bench BENCH=delay CORNER=ss_cold` runs one bench at one corner, and `make signoff`
runs the whole sign-off with its corners and mismatch samples, as CI does (.ci/run).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IIN | in | column current, sourced into the pin, -0.5 to 8.5 uA |
| IREF | in | 8 uA drawn out of the pin; the pin is the unit gate line |
| IB | in | 4 uA sourced into the pin, comparator and splitter bias |
| CLK | in | 25 MHz |
| RST_N | in | low for at least 2.0 us after VDD is up, then released to calibrate |
| B[2:0] | out | binary code; C sampled on edge n shows on B from edge n + 1, so capture it on edge n + 2 |
| CAL_DONE | out | rises on the 46th rising CLK edge after RST_N rises, with the first conversion on B |

## Blocks

| Block | File | Contents |
|---|---|---|
| splitter | ip/splitter.spice | NMOS steering pair, dummy diode, FVF input stage whose gate line feeds the slices, bypass on the follower's gate |
| reference | ip/reference.spice | IREF diode under a low-voltage cascode, cascode gate, trim bias sinks of 2/16 um on their own diode, pedestal, 3-bit tap with half step |
| bias | ip/bias.spice | IB diode, one 0.7 uA comparator bias for each slice, splitter follower gate and dummy bias |
| fvf_comparator | ip/fvf_comparator.spice | FVF input at about 4.2 uA with series R-C compensation and a catcher on node a that feeds the follower when the pull on x exceeds its bias, current-comparing gain stage whose copies are cascoded from their own replica line vc and loaded by a resistor to a replica inverter, inverter chain |
| trim_dac | ip/trim_dac.spice | 31 separate 62.5 nA units in binary groups, PMOS steering, always-on half step |
| slice | ip/slice.spice | mirror leg, base and strapped unit groups, trim diode, DAC, comparator |
| tacmir_core | ip/tacmir_core.spice | the analog top, with the estimated wire loads between slices that ip/wire_estimates.py writes |
| slice layout | layout/slice.py, layout/slice_netlist.py | the slice drawn with klayout.db; layout/slice_picture.py makes doc/img/slice_layout.png (`make layout-picture`) |
| logic | rtl/*.sv | 0.0 (1 run, under 2 s) |
| logic testbench | tb/*.sv, tacmir/logic.py | self-checking testbench with a behavioural comparator array, and the reset test, both in Icarus (`make logic`) |
| routed logic | flow/run.sh, flow/config.mk, flow/tacmir_logic.sdc, flow/figures.tcl | the stock OpenROAD flow on sky130hd, then slack at the slow and fast Liberty and power at typical from the routed database (`make flow`, outputs in build/flow) |
| model | model/tacmir_core_model.va | 13.1 (10 runs) |

The calibration and its schedule, the error budget and the benches are described in
doc/design_review.rst, and the failures met while designing in doc/failures.rst.

## Benches

| Bench | What it does | Minutes in the run of record of 54a1c67 |
|---|---|---|
| adc | Whole core with the logic through d_cosim: supply ramp, calibration, ramp from -0.5 to 8.5 LSB at 1/8 LSB a clock, 71 independent samples one a clock, then a second calibration with 4.5 uA on the column | 53.3 (7 runs) |
| adc300 | The calibration and the same independent samples through a 300 fF column | 16.8 (2 runs) |
| trim | Static calibration search with the tap, thresholds bisected at the chosen and at mid code, every DAC swept with its input held | 46.5 (10 runs) |
| drift | Codes found at one end of supply and temperature, thresholds measured at the other, both ways, with nominal devices at three corners and with mismatch samples 1 and 2 at ff_hot | 16.2 (5 runs) |
| delay | Toggles of 0.5 and 0.1 LSB about each trimmed threshold, range-end steps to 0.25 and 0.1 LSB past each threshold through 100 and 300 fF, tap steps at 0.1 LSB overdrive with the column on the dummy diode, full-scale step | 36.0 (3 runs) |
| stability | Middlebrook loop gain of the splitter at 100 and 300 fF and of each comparator's follower, at threshold and both range ends, the follower loop broken at its labelled net in the extracted slice | 5.1 (3 runs) |
| noise | .noise of comparator 4 at its threshold, referred to IIN and integrated from 1 kHz to 10 GHz | 1.0 (3 runs) |
| model | Block simulations of the core give the Verilog-A model its parameters and the transistors' trimmed thresholds; the model calibrates through the logic, converts a coherent sine and is swept for its own thresholds | 15.6 (10 runs) |
| slice_delay | The slice configuration's deck: seven extracted slices on the gate line, comparator 4 toggled 0.5 LSB about its own threshold | 2.1 (3 runs) |
| slice_resolution | The slice configuration's second deck: the same setup, comparator 4 held 0.5 LSB to one side of its threshold and stepped to 0.1 LSB past it, both ways | 2.6 (3 runs) |
| logic | The self-checking logic testbench and the reset test in Icarus | 0.0 (1 run, under 2 s) |
| flow | The stock OpenROAD flow on the logic, then slack, route violations and power from the routed database | 2.0 (1 run) |
| planted faults | slice_delay at three corners on each faulted copy of the slice configuration, the logic bench on the faulted logic, and the model bench at tt on two mismatch samples of the faulted reference | 4.7 (7 runs) for the slice and logic faults; the model fault's two runs are inside signoff's own fault command and are not counted by tacmir.runtimes |

The run of record, .ci/run in a clean clone of 54a1c67 with an empty HOME and CI=true on an
otherwise idle eight-core machine, took 209.0 CPU minutes (207.0 of user and 2.1 of system
time, bash `time` round .ci/run) and 35.3 minutes, over the budget of 190 CPU minutes and 30
minutes (signoff/pending, ci_budget); on a machine with two cores that is about 105 minutes
of simulation, within CI's 120 but with little to spare. The minutes in the table are from
that run. Every bench ran slower than in the check run of 61139a4 on the same circuit
(152.7 CPU minutes and 25.8 minutes): trim 46.5 against 35.6 minutes, delay 36.0 against
27.5, model 15.6 against 13.1. This machine shows that spread from run to run, and the trim
bench at tt sample 1, run alone on the idle machine after the run of record, took 258 s of
CPU against the 214 s a run of that check run. The adc runs took 53.3 against 33.9 minutes,
about a fifth more than that pace explains, because the reset is now held 600 ns longer; why
those 600 ns cost more than their share of the deck was not probed. At the check run's pace
the run of record would take about 160 CPU minutes, still over the 140 planned at this
machine's quick pace. A check run of 60cb8b1 (documents and pending text only since the run
of record), made the same way, gave every figure of the results tables to its printed digits
in 208.8 CPU minutes and 34.9 minutes. The run before the new comparator (1fad9a1) took 129.2 CPU minutes
and 22.5 minutes, and one of its check
runs 153.2. Three earlier changes cut the benches' time (Design failures,
sign-off run over its CPU budget): every bench uses the KLU
solver, which reorders the core's matrix in 3 ms where Sparse 1.3 took 0.25 s at every
operating point; the fixture's operating points try plain Newton before gmin stepping,
except in the delay bench, where plain Newton mostly failed; and the adc deck runs at
reltol 1e-3, checked against 1e-4 at tt, ss_cold sample 2 and ff_hot sample 1, where it
changed no code. The 300 fF deck keeps reltol 1e-4, because 1e-3 made a second of its
samples wrong, and the noise bench keeps Sparse 1.3, because ngspice refuses .noise with
KLU. The adc decks keep the analog trtol of 7 (`set xtrtol=7`) under a 0.5 ns step
ceiling, because ngspice otherwise sets trtol to 1 for the whole circuit when XSPICE
devices are present, and the delay bench steps at 0.2 ns. The minutes in the table are the
summed run times of each bench's single-threaded runs over both configurations and the
planted faults, 202.0 in all, printed by `python3 -m tacmir.runtimes` at the end of .ci/run.
They run from each run's command file, which signoff may write before the run gets a core,
so they can exceed the CPU time. The same benches have taken from 0.5 to 1.8 times their
quiet-machine time in earlier runs on this shared machine.

The whole-circuit bench (adc) runs the logic through ngspice's d_cosim with a Verilator
library that `make build` makes in build/cosim. ngspice's stock Verilator shim reads output
bits with a 32-bit mask, which loses bits 32 to 43 of the 44-bit output vector, so the
build stages a copy of the shim with 64-bit masks in build/ and never edits the installed
one.

## Model

model/tacmir_core_model.va is a Verilog-A model of tacmir_core with the core's own pins.
`make model` (part of `make build`) compiles it with OpenVAF to
build/model/tacmir_core_model.osdi. A deck loads it with `pre_osdi` and wraps it in a
subcircuit named tacmir_core, so the model stands where the transistors stand and the
logic drives it through d_cosim as in the adc bench. It has no events. Each comparator is a
smooth threshold through one pole:

```
C_k = VDD/2 * (1 + tanh((I_s - s * T_k) / w))    through a lag of time constant tau_k
T_k = U_k + sum over bits i of (d_i - m_i) * S_k,i
```

U_k is the threshold at mid code 16, S_k,i the current of DAC bit i referred to the column,
d_i the trim bit read as a voltage and m_i the bit of code 16. The DAC's half step cannot be
switched off, so it lies inside U_k. I_s is the column current while input_en is high, and
the tap's level for its code while tap_en is high. s is the current drawn from IREF over the
one at which the parameters were taken, so every current scales with IREF. Logic inputs
switch at half the supply over 30 mV.

The model bench (tacmir/model.py) takes the parameters from block simulations of the core at
the corner and sample that signoff gives it, with the static fixture of the trim bench.

| Parameter | Meaning | Measured by |
|---|---|---|
| untrimmed1 to 7 | U_k, the pin current at the threshold at mid code | bisection of the column source, 3 steps over 0.25 LSB about the threshold that the model predicts from the trimmed one |
| step1_0 to step7_4 | S_k,i | current out of each slice's x, held at its trimmed threshold voltage, at codes 0, 1, 2, 4, 8 and 16, over the mirror gain from one more point with the column 1 LSB higher |
| tap_level1 to 7 | the column current that puts the gate line where the tap puts it at code k | the gate line during the static search, read on a line fitted to the gate line against the pin current of the bisection points nearby |
| tau1 to 7 | tau_k | comparator 4 toggled 0.5 LSB about its trimmed threshold: the mean of its rise and fall delays, from the pin current crossing the threshold to c4 at half the supply, over ln 2; every comparator gets this value |
| iin_voltage, iin_resistance | the column pin | a line fitted to the pin's voltage against its current over every bisection point |
| iref_current, iref_drop, ib_current, ib_voltage | the IREF and IB pins | an operating point |
| iref_resistance, ib_resistance, width, logic_width | 10 kOhm, 10 kOhm, 1 nA and 30 mV | chosen, not measured |

The bench also takes the transistors' trimmed thresholds as the trim bench does: the static
binary search with the tap, then a bisection of the column source, 4 steps over 0.5 LSB
about k LSB, at the chosen codes. It then runs the model in ngspice: the supply ramp, the
calibration through the logic, and a coherent sine of 5 cycles in 512 samples from 0 to
8 uA on the standard column source. B is read half a clock after the edge that follows each
sampling edge, and enob_bits is the ENOB of IEEE 1241 with a full scale of 8 codes. A DC
sweep of the model's column, with the trim codes that its own calibration reached, gives
the model's thresholds, and threshold_mismatch_lsb is the worst difference from the
transistors' trimmed thresholds, in the LSB of the IREF pin current over 8. A bisection
whose threshold lies outside its window is repeated over 1.6 LSB about k LSB.

A sample costs about 92 operating points, one short transient and two model runs. In the
run below, five at a time on a machine shared with the sign-off's own check run, a sample's
bench took 71 to 136 s of CPU, 99 s on average.

The figures below come from `make model-linearity` of commit bbd1bac (the circuit of
e844765), outside a run of record: its samples 1 to 10 are the sign-off's ten samples at
tt. ENOB is from the model. The agreement compares the model with the transistors, the slice
extracted and splitter, reference and bias schematic.

| Figure | Samples 1 to 10 | Samples 1 to 100 |
|---|---|---|
| enob_bits | 2.982 to 3.041 bits | 2.975 to 3.050 bits |
| threshold_mismatch_lsb | 0.021 to 0.074 LSB | 0.010 to 0.090 LSB |
| tau_ns, from comparator 4 | 17.9 to 18.5 ns | 17.8 to 19.3 ns |

Where the model's calibration stops one code away from the transistors' static search, the
difference is about one DAC step (0.063 LSB); elsewhere it is the resolution of the two
bisections together, about 0.021 LSB. The worst of the 100 samples, 0.090 LSB, is within
0.01 LSB of the row's limit, so the row's margin is small. The slower comparator shows in
tau, which was 13.2 to 13.8 ns before.

The long records of the same run are in doc/model_linearity.rst, and those of 50 samples at
ss_cold and at ff_hot (`make model-linearity-corners`) in doc/model_linearity_ss_cold.rst and
doc/model_linearity_ff_hot.rst; the ff_hot samples ran from commit 3327b7c, whose circuit is
that of e844765. No sample passes 0.25 LSB of threshold error after trim or 0.5 LSB of DNL:
the worst are 0.147 and 0.136 LSB at tt, 0.168 and 0.120 LSB at ss_cold and 0.159 and 0.119
LSB at ff_hot, where 7 of the 100 samples at tt passed 0.25 LSB before, each because one
comparator's untrimmed offset lay beyond the trim span. The model's agreement with the
transistors is within 0.088 LSB in every ff_hot sample. The bench's own threshold_error_lsb is
that of the model's thresholds.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, which is rebuilt
and rerun. signoff/slice.toml lists two, both judged by the slice's delay row.
signoff/tacmir.toml lists a logic fault, judged by the logic bench, and a circuit fault,
judged by the model's ENOB: on the faulted copy the sign-off runs `signoff sim` of the model
bench at tt on mismatch samples 1 and 2, which must print the ENOB row as missed. Two
samples stand for the row's ten because the slip moves every sample alike, and the ten
cost about 20 CPU minutes.

| Fault | Slip | Result in the run of record |
|---|---|---|
| first_inverter_length | the first inverter's PMOS drawn 1.5 um long in place of 0.15 um, so it no longer equals the replica and loads node b | caught: 29.2 ns at ss_cold against 15 ns |
| inverters_far_edge | the inverter chain drawn at the slice's far edge, so node b runs across the slice | not caught: 13.4 ns at ss_cold; listed in signoff/pending with the other slips tried |
| bit0_capture_early | trim bit 0 captured on the edge after its trial value is set, one clock early | caught: 39 failed checks against 0 (logic bench) |
| tap_unit_on_group_two | one unit of the tap's group of four wired to the group of two, so tap codes 2 to 5 give 3, 4, 3 and 4 units | caught: ENOB 1.691 and 1.810 bits on samples 1 and 2 at tt against 2.5 (model); `signoff sim` exited with 1 |

## Runs outside CI

These make targets run longer sweeps through `signoff sim` and write their results,
failures included. All but `make model-linearity`, `make model-linearity-corners` and `make untrimmed` use nominal devices.
Each run takes one thread, and `JOBS` (3 unless given) sets how many go at once.

| Target | What it runs | Output |
|---|---|---|
| `make crossings` | trim, delay, stability, adc and hysteresis at each range crossing, hysteresis at tt, delay at ss_cold for comparison | doc/crossings.rst |
| `make settling` | full-scale step against column capacitance from 100 fF to 1 pF at tt, ss_cold and ss_hot | doc/settling.rst, doc/settling.csv |
| `make hysteresis` | the hysteresis bench alone at tt and each crossing, its table printed | terminal |
| `make overdrive` | comparator delay against overdrive (0.05 to 1 LSB) for comparators 1, 4 and 7 at tt, ss_cold and ff_hot | doc/overdrive.rst, doc/overdrive.csv |
| `make datasheet-plots`, `make datasheet-table` | the datasheet's curves and results table from a sign-off run, named by DATASHEET_LABEL (needs matplotlib) | doc/img/*.png, doc/datasheet.md |
| `make model-linearity` | the model bench at tt over 100 mismatch samples, then on each sample's model a ramp at 1/64 LSB a clock for DNL and INL and a coherent sine of 4096 samples | doc/model_linearity.rst |
| `make model-linearity-corners` | the same records at ss_cold and ff_hot over 50 mismatch samples each (MODEL_CORNER_SAMPLES) | doc/model_linearity_ss_cold.rst, doc/model_linearity_ff_hot.rst |
| `make untrimmed` | each comparator's threshold at mid trim code over 100 mismatch samples (UNTRIMMED_SAMPLES) at tt, ss_cold and ff_hot, about 20 CPU seconds a sample at tt | doc/untrimmed.rst |

The crossings are ss_hot (ss, 1.62 V, 85 C), ff_hot_low (ff, 1.62 V, 85 C), ff_cold_high
(ff, 1.98 V, 0 C), sf and fs (1.8 V, 27 C), and ss_cold_passives_low (ss, 1.62 V, 0 C, with
res and cap low). Passives are typical unless named. The documents give each run's time.
