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

Every figure below is from transistor-level simulation by the sign-off command
`signoff run signoff/tacmir.toml` in the run of record named under the tables. The slice
(mirror leg, units, trim DAC and comparator) is drawn and simulated from its extracted
netlist with wiring capacitance in every bench; splitter, reference and bias are schematics
with estimated wire loads between the slices. "Extracted" in the tables means that mix.
Rows that are not met, and parts not built yet, are listed with their reasons in
signoff/pending, which CI prints.

| Row | Limit | Figure | From | Where |
|---|---|---|---|---|
| DNL after calibration (dnl) | within 0.5 LSB | 0.388 LSB | extracted | ff_hot sample 1, worst of tt, ss_cold, ff_hot with 2 mismatch samples each |
| Missing codes (missing_codes) | 0 | 0 | extracted | every corner and sample |
| Conversion, typical (convert_tt) | 0 code errors | 0 | extracted | tt |
| Conversion, every corner (convert) | 0 code errors | 0 | extracted | every corner and sample |
| Threshold error after trim (threshold_error) | at most 0.25 LSB | 0.139 LSB | extracted | tt, worst of 10 mismatch samples |
| Threshold error before trim (stretch) | printed | 1.106 LSB | extracted | tt, worst of 10 mismatch samples |
| Calibration time (cal_cycles) | at most 48 cycles | 46 | extracted | every corner and sample |
| Comparator delay at 0.5 LSB (delay) | at most 15 ns, extracted slice | 7.41 ns | extracted | ss_cold, worst corner |
| Whole-ADC power (power) | at most 1.3 mW with the logic | 0.868 mW, analog core | extracted | tt; the logic's share awaits the flow |
| ENOB on the model (enob) | at least 2.5 bits | not built | | pending |
| Model against transistors (model_agreement) | within 0.1 LSB | not built | | pending |
| Loop phase margin (stability) | at least 45 degrees | 49.4 degrees | extracted | tt, worst of the splitter at 100 and 300 fF and every comparator's follower |
| Input-referred noise from .noise (stretch) | at most 30 nA rms | 16.8 nA rms, an estimate | extracted | ss_cold |
| Logic testbench, reset test, slack, route violations | 0 failures, 0 unknowns, 0 ns, 0 | not built | | pending |

The project's own rows, from its design review, are held in the same run.

| Row | Limit | Figure | From | Where |
|---|---|---|---|---|
| Ramp thresholds from k LSB (ramp_thresholds) | at most 0.375 LSB | 0.351 LSB | extracted | ff_hot sample 1 |
| First code at CAL_DONE (first_code) | 0 | 0 | extracted | every corner and sample |
| Trim codes with 4.5 uA held through calibration (busy_calibration) | 0 differing | 1, not met | extracted | ss_cold sample 1 |
| Independent samples, 100 fF (sample_errors) | 0 wrong of 71 | 0 | extracted | every corner and sample |
| First code after a busy calibration (busy_first_code) | 4 | 4 | extracted | every corner and sample |
| Independent samples, 300 fF (wide_column_samples) | 0 wrong of 71 | 1, not met | extracted | ss_cold and ff_hot |
| Smallest trim DAC step (dac_monotonic) | at least 0 | 0.038 LSB | extracted | tt, 10 mismatch samples |
| Threshold error after supply and temperature drift (drift_threshold) | at most 0.25 LSB | 0.383 LSB, not met | extracted | ff_hot |
| DNL after drift (drift_dnl) | within 0.5 LSB | 0.054 LSB | extracted | ff_hot |
| Tap edge to 0.1 LSB decision (tap_decision) | at most 35 ns | 25.0 ns | extracted | ss_cold |
| 0.1 LSB resolution (resolution) | at most 30 ns | 14.4 ns | extracted | ss_cold |
| Full-scale step to the final code (full_scale_step) | at most 35 ns | 20.3 ns | extracted | ss_cold |
| Range-end step to 0.25 LSB past each threshold, 100 fF (range_step) | at most 38 ns | 31.2 ns | extracted | ff_hot |
| The same through 300 fF (stretch) | printed | 55.9 ns | extracted | worst of three corners |
| The same to 0.1 LSB past each threshold (stretch) | printed | 29.6 ns | extracted | worst of three corners |
| Lowest comparator input voltage (x_window) | at least 0.45 V | 0.531 V | extracted | ff_hot |

The delay, drift, stability, noise, delay-bench rows and the 300 fF samples are run with
nominal devices at each corner, because their mismatch samples would not fit the CI
budget. The mismatch of the independent samples is covered by sample_errors, which runs
with the mismatch samples of the adc rows.

The untrimmed spread reaches 1.1 LSB since the first inverter was shortened, and a few
trim codes reach the ends of their range (0 and 28 of 31 in the adc runs), so the trim
range has little margin left. DNL (0.388 LSB) and the ramp thresholds (0.351 LSB) are
close to their limits at ff_hot sample 1 for the same reason.

Run of record: .ci/run in a clean clone of commit 82a8e39 on 2026-12-24, which ran
`signoff run` on signoff/tacmir.toml and signoff/slice.toml to the verdict SIGNOFF OPEN for
both, with every failing item in signoff/pending. The analog core's power rose from
0.418 mW to 0.868 mW at typical with the comparator's larger follower bias and its
minimum-length first inverter and replica.

## Slice layout

![Slice layout](doc/img/slice_layout.png)

layout/slice.py draws the slice with klayout.db from the sizes in the netlists, 331.1 by
99.6 um (32,973 um2), and `make layout` writes build/gds/slice.gds. The units, the trim
diode and the DAC are interdigitated in rows with dummies at both ends, under guard rings,
and the gate lines and supplies cross the slice as met4 stripes at a fixed pitch, so seven
slices abut in a column. Every port and the probed inner nets (x, xcmp_a, xcmp_b) are
labelled. signoff/slice.toml signs off the slice alone: no DRC violation, an LVS match of
108 devices and 16 ports, 1,130 fF of extracted wiring, and the comparator delay at 0.5 LSB
of 4.50 ns at tt, 6.85 ns at ss_cold and 4.09 ns at ff_hot against 15 ns, with its gate
and bias lines made by the other blocks' schematics as the core would drive them.

## Getting started

You need the sign-off command `signoff`, which judges every figure against the
specification; only a run whose last line reads SIGNOFF PASS is signed off. You also need
ngspice 45 with its shared library, Verilator, Yosys, Magic and Netgen (which the sign-off
calls for DRC, LVS and extraction), a Python with the klayout module for the layout
(`$PYTHON_EXE` here), and Python 3.11 with numpy and pytest. From the project's root:

```
make build      # the logic library for d_cosim and the slice layout, build/gds/slice.gds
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
| RST_N | in | low for at least 1.4 us after VDD is up, then released to calibrate |
| B[2:0] | out | binary code; C sampled on edge n shows on B from edge n + 1, so capture it on edge n + 2 |
| CAL_DONE | out | rises on the 46th rising CLK edge after RST_N rises, with the first conversion on B |

## Blocks

| Block | File | Contents |
|---|---|---|
| splitter | ip/splitter.spice | NMOS steering pair, dummy diode, FVF input stage whose gate line feeds the slices, bypass on the follower's gate |
| reference | ip/reference.spice | IREF diode under a low-voltage cascode, cascode gate, trim bias sinks, pedestal, 3-bit tap with half step |
| bias | ip/bias.spice | IB diode, one 2 uA comparator bias for each slice, splitter follower gate and dummy bias |
| fvf_comparator | ip/fvf_comparator.spice | FVF input at 11.5 to 13.5 uA with series R-C compensation, current-comparing gain stage loaded by a resistor to a replica inverter, inverter chain |
| trim_dac | ip/trim_dac.spice | 31 separate 62.5 nA units in binary groups, PMOS steering, always-on half step |
| slice | ip/slice.spice | mirror leg, base and strapped unit groups, trim diode, DAC, comparator |
| tacmir_core | ip/tacmir_core.spice | the analog top, with the estimated wire loads between slices that ip/wire_estimates.py writes |
| slice layout | layout/slice.py, layout/slice_netlist.py | the slice drawn with klayout.db; layout/slice_picture.py makes doc/img/slice_layout.png (`make layout-picture`) |
| logic | rtl/*.sv | tacmir_logic and its blocks; tacmir_cosim wraps them for d_cosim |

The calibration and its schedule, the error budget and the benches are described in
doc/design_review.rst, and the failures met while designing in doc/failures.rst.

## Benches

| Bench | What it does | CPU minutes in the run of record |
|---|---|---|
| adc | Whole core with the logic through d_cosim: supply ramp, calibration, ramp from -0.5 to 8.5 LSB at 1/8 LSB a clock, 71 independent samples one a clock, then a second calibration with 4.5 uA on the column | 47.2 (7 runs) |
| adc300 | The calibration and the same independent samples through a 300 fF column | 10.2 (2 runs) |
| trim | Static calibration search with the tap, thresholds bisected at the chosen and at mid code, every DAC swept with its input held | 27.8 (10 runs) |
| drift | Codes found at one end of supply and temperature, thresholds measured at the other, both ways | 7.4 (3 runs) |
| delay | Toggles of 0.5 and 0.1 LSB about each trimmed threshold, range-end steps to 0.25 and 0.1 LSB past each threshold through 100 and 300 fF, tap steps at 0.1 LSB overdrive with the column on the dummy diode, full-scale step | 24.5 (3 runs) |
| stability | Middlebrook loop gain of the splitter at 100 and 300 fF and of each comparator's follower, at threshold and both range ends, the follower loop broken at its labelled net in the extracted slice | 6.8 (3 runs) |
| noise | .noise of comparator 4 at its threshold, referred to IIN and integrated from 1 kHz to 10 GHz | 0.6 (3 runs) |
| slice_delay | The slice configuration's deck: seven extracted slices on the gate line, comparator 4 toggled 0.5 LSB about its own threshold | 0.9 (3 runs) |
| planted faults | slice_delay at three corners on each faulted copy of the slice configuration | 2.0 (6 runs) |

The run of record took 127.5 CPU minutes and 18.7 minutes on eight cores, with eight runs
at a time, within the budget of 140 CPU minutes and 30 minutes. Two earlier clean-clone
runs of the same benches took 177.0 and 222.0 CPU minutes: the adc decks then ran with the
trtol of 1 that ngspice sets for the whole circuit when XSPICE devices are present and a
0.2 ns step ceiling, and the delay bench with 0.1 ns steps. The adc decks now keep the
analog trtol of 7 (`set xtrtol=7`) under a 0.5 ns ceiling: on the adc deck at ss_cold,
mismatch sample 1, run alone, this took 451 s against 814 s, changed no code and no trim
code, and moved no ramp threshold by more than 0.5 nA. The delay bench now steps at 0.2 ns:
at ss_cold this moved no row's figure by more than 0.04 ns. The spread between runs on the
machine's shared cores is large (the same benches differed by 45 CPU minutes), so the
margin under 140 is not large. The minutes are the summed run times of each bench's
single-threaded runs over both configurations and the planted faults, printed by
`python3 -m tacmir.runtimes` at the end of .ci/run.

The whole-circuit bench (adc) runs the logic through ngspice's d_cosim with a Verilator
library that `make build` makes in build/cosim. ngspice's stock Verilator shim reads output
bits with a 32-bit mask, which loses bits 32 to 43 of the 44-bit output vector, so the
build stages a copy of the shim with 64-bit masks in build/ and never edits the installed
one.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, which is rebuilt
and rerun. signoff/slice.toml lists two, both judged by the slice's delay row.

| Fault | Slip | Result in the run of record |
|---|---|---|
| first_inverter_length | the first inverter's PMOS drawn 1.5 um long in place of 0.15 um, so it no longer equals the replica and loads node b | caught: 36.1 ns at ss_cold against 15 ns |
| inverters_far_edge | the inverter chain drawn at the slice's far edge, so node b runs across the slice | not caught: 8.77 ns at ss_cold; listed in signoff/pending |

## Runs outside CI

Three make targets run longer sweeps through `signoff sim` with nominal devices and write
their results, failures included. Each run takes one thread, and `JOBS` (3 unless given)
sets how many go at once.

| Target | What it runs | Output |
|---|---|---|
| `make crossings` | trim, delay, stability, adc and hysteresis at each range crossing, hysteresis at tt, delay at ss_cold for comparison | doc/crossings.rst |
| `make settling` | full-scale step against column capacitance from 100 fF to 1 pF at tt, ss_cold and ss_hot | doc/settling.rst, doc/settling.csv |
| `make hysteresis` | the hysteresis bench alone at tt and each crossing, its table printed | terminal |

The crossings are ss_hot (ss, 1.62 V, 85 C), ff_hot_low (ff, 1.62 V, 85 C), ff_cold_high
(ff, 1.98 V, 0 C), sf and fs (1.8 V, 27 C), and ss_cold_passives_low (ss, 1.62 V, 0 C, with
res and cap low). Passives are typical unless named. The documents give each run's time.
