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

RESULTS_TABLE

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
| fvf_comparator | ip/fvf_comparator.spice | FVF input with series R-C compensation, current-comparing gain stage, resistor-feedback inverter, inverter chain |
| trim_dac | ip/trim_dac.spice | 31 separate 62.5 nA units in binary groups, PMOS steering, always-on half step |
| slice | ip/slice.spice | mirror leg, base and strapped unit groups, trim diode, DAC, comparator |
| tacmir_core | ip/tacmir_core.spice | the analog top |
| logic | rtl/*.sv | tacmir_logic and its blocks; tacmir_cosim wraps them for d_cosim |

The calibration and its schedule, the error budget and the benches are described in
doc/design_review.rst, and the failures met while designing in doc/failures.rst.

## Benches

| Bench | What it does | CPU minutes in the run of record |
|---|---|---|
BENCH_TABLE

The whole-circuit bench (adc) runs the logic through ngspice's d_cosim with a Verilator
library that `make build` makes in build/cosim. ngspice's stock Verilator shim reads output
bits with a 32-bit mask, which loses bits 32 to 43 of the 44-bit output vector, so the
build stages a copy of the shim with 64-bit masks in build/ and never edits the installed
one.
