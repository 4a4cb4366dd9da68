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

Every figure below comes from the schematic (no block is drawn yet), simulated by the
sign-off command `signoff run signoff/tacmir.toml` in the CI run named in the last column.
Rows that are not met, and parts not built yet, are listed with their reasons in
signoff/pending.

| Row | Limit | Figure | From | Where |
|---|---|---|---|---|
| DNL after calibration (dnl) | within 0.5 LSB | 0.149 LSB | schematic | ss_cold sample 1, worst of tt, ss_cold, ff_hot with 2 mismatch samples each |
| Missing codes (missing_codes) | 0 | 0 | schematic | every corner and sample |
| Conversion, typical (convert_tt) | 0 code errors | 0 | schematic | tt |
| Conversion, every corner (convert) | 0 code errors | 0 | schematic | every corner and sample |
| Threshold error after trim (threshold_error) | at most 0.25 LSB | 0.160 LSB | schematic | tt, worst of 10 mismatch samples |
| Threshold error before trim (stretch) | printed | 0.556 LSB | schematic | tt, worst of 10 mismatch samples |
| Calibration time (cal_cycles) | at most 48 cycles | 46 | schematic | every corner and sample |
| Comparator delay at 0.5 LSB (delay) | at most 15 ns, extracted slice, worst corner | 12.4 ns | schematic; the slice is not drawn yet | ss_cold |
| Whole-ADC power (power) | at most 1.3 mW with the logic | 0.418 mW, analog core | schematic | tt; the logic's share awaits the flow |
| ENOB on the model (enob) | at least 2.5 bits | not built | | pending |
| Model against transistors (model_agreement) | within 0.1 LSB | not built | | pending |
| Comparator loop phase margin (stability) | at least 45 degrees | 70.0 degrees | schematic | tt, worst of every loop at threshold and both range ends |
| Input-referred noise from .noise (stretch) | at most 30 nA rms | 18.8 nA rms, an estimate | schematic | ff_hot |
| Logic testbench, reset test, slack, route violations | 0 failures, 0 unknowns, 0 ns, 0 | not built | | pending |

The project's own rows, from its design review, are held in the same run.

| Row | Limit | Figure | From | Where |
|---|---|---|---|---|
| Ramp thresholds from k LSB (ramp_thresholds) | at most 0.375 LSB | 0.223 LSB | schematic | ss_cold sample 2 |
| First code at CAL_DONE (first_code) | 0 | 0 | schematic | every corner and sample |
| Trim codes with 4 uA held through calibration (busy_calibration) | 0 differing | 0 | schematic | every corner and sample |
| Smallest trim DAC step (dac_monotonic) | at least 0 | 0.043 LSB | schematic | tt, 10 mismatch samples |
| Threshold error after supply and temperature drift (drift_threshold) | at most 0.25 LSB | 0.155 LSB | schematic | ff_hot |
| DNL after drift (drift_dnl) | within 0.5 LSB | 0.053 LSB | schematic | ss_cold |
| Tap edge to 0.1 LSB decision (tap_decision) | at most 35 ns | 37.6 ns, not met | schematic | ss_cold |
| 0.1 LSB resolution (resolution) | at most 30 ns | 27.0 ns | schematic | ss_cold |
| Full-scale step to the final code (full_scale_step) | at most 35 ns | 33.4 ns | schematic | ss_cold |
| Lowest comparator input voltage (x_window) | at least 0.45 V | 0.144 V, not met | schematic | ss_cold |

Run of record: .ci/run in a clean clone of commit 38ee486 on 2026-12-24, which ran
`signoff run signoff/tacmir.toml` to the verdict SIGNOFF OPEN, with every failing item in
signoff/pending. The delay row's figure is from the schematic; the specification asks for
the extracted slice, which is not drawn yet.

## Getting started

You need the sign-off command `signoff`, which judges every figure against the
specification; only a run whose last line reads SIGNOFF PASS is signed off. You also need
ngspice 45 with its shared library, Verilator, Yosys, and Python 3.11 with numpy and pytest.
From the project's root, two commands do the work:

```
make typical    # every bench at typical through signoff sim, nominal devices
make test       # builds the logic library and runs the unit tests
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
| splitter | ip/splitter.spice | NMOS steering pair, dummy diode, FVF input stage whose gate line feeds the slices |
| reference | ip/reference.spice | IREF diode under a low-voltage cascode, cascode gate, trim bias sinks, pedestal, 3-bit tap with half step |
| bias | ip/bias.spice | IB diode, one 2 uA comparator bias for each slice, splitter follower gate and dummy bias |
| fvf_comparator | ip/fvf_comparator.spice | FVF input with series R-C compensation, current-comparing gain stage loaded by a resistor to a replica inverter, inverter chain |
| trim_dac | ip/trim_dac.spice | 31 separate 62.5 nA units in binary groups, PMOS steering, always-on half step |
| slice | ip/slice.spice | mirror leg, base and strapped unit groups, trim diode, DAC, comparator |
| tacmir_core | ip/tacmir_core.spice | the analog top |
| logic | rtl/*.sv | tacmir_logic and its blocks; tacmir_cosim wraps them for d_cosim |

The calibration and its schedule, the error budget and the benches are described in
doc/design_review.rst, and the failures met while designing in doc/failures.rst.

## Benches

| Bench | What it does | CPU minutes in the run of record |
|---|---|---|
| adc | Whole core with the logic through d_cosim: supply ramp, calibration, ramp from -0.5 to 8.5 LSB at 1/8 LSB a clock, then a second calibration with 4 uA on the column | 53.1 (7 runs) |
| trim | Static calibration search with the tap, thresholds bisected at the chosen and at mid code, every DAC swept with its input held | 31.2 (10 runs) |
| drift | Codes found at one end of supply and temperature, thresholds measured at the other, both ways | 9.2 (3 runs) |
| delay | Toggles of 0.5 and 0.1 LSB about each trimmed threshold, tap steps at 0.1 LSB overdrive, full-scale step | 29.3 (3 runs) |
| stability | Middlebrook loop gain of the splitter and of each comparator's follower, at threshold and both range ends | 6.4 (3 runs) |
| noise | .noise of comparator 4 at its threshold, referred to IIN and integrated from 1 kHz to 10 GHz | 0.6 (3 runs) |

The run of record took 129.7 CPU minutes and 20 minutes on eight cores. The minutes are the
summed run times of each bench's single-threaded runs, printed by `python3 -m tacmir.runtimes`
at the end of .ci/run.

The whole-circuit bench (adc) runs the logic through ngspice's d_cosim with a Verilator
library that `make build` makes in build/cosim. ngspice's stock Verilator shim reads output
bits with a 32-bit mask, which loses bits 32 to 43 of the 44-bit output vector, so the
build stages a copy of the shim with 64-bit masks in build/ and never edits the installed
one.
