* Comparator slice resolution at 0.1 LSB

* Timing: the column sits 0.5 LSB below the slice's own threshold, steps to 0.1 LSB above it
* at 20 ns with a 1 ns edge, rises to 0.5 LSB above it at 100 ns and steps to 0.1 LSB below it
* at 150 ns. Each decision runs from the gate line's midpoint crossing to c4 at VDD/2.
* The 50 ns above the threshold are enough: a 300 ns hold moved the second decision by
* 0.04 ns at ss_cold.

* Blocks that drive the slice's lines in the core
.include ip/splitter.spice
.include ip/reference.spice
.include ip/bias.spice
.include ip/trim_dac.spice
.include ip/fvf_comparator.spice
.include ip/slice.spice

* Supply
Vvdd vdd 0 {vdd}

* Column input through the standard source; Iin is set by the search, Istep moves about it
Iin 0 iin_s dc 4u
Istep 0 iin_s pwl(0 -0.5u 20n -0.5u 21n 0.1u 100n 0.1u 101n 0.5u 150n 0.5u 151n -0.1u)
Rin iin_s 0 10meg
Cin iin_s 0 100f
Viin iin_s iin 0

* Reference current drawn from IREF, and IB, through the same source
Iref iref_s 0 8u
Riref iref_s 0 10meg
Ciref iref_s 0 100f
Viref iref iref_s 0
Iib 0 ib_s 4u
Rib ib_s 0 10meg
Cib ib_s 0 100f
Vib ib_s ib 0

* Shared blocks, converting: input steered to the splitter, tap off
XREF iref 0 0 0 0 tap_in n_gate p_casc trim_bias1 trim_bias2 trim_bias3 trim_bias4 trim_bias5
+ trim_bias6 trim_bias7 vdd 0 reference
XBIAS ib v_spl dummy_bias fvf_bias1 fvf_bias2 fvf_bias3 fvf_bias4 fvf_bias5 fvf_bias6 fvf_bias7
+ vdd 0 bias
XSPL iin tap_in dummy_bias n_gate v_spl vdd 0 vdd 0 splitter

* The column of seven slices, groups strapped to k and every trim at mid code; slice 4 is timed
* and the others load the gate and bias lines as in the core
XS1 n_gate iref p_casc trim_bias1 p_casc vdd vdd fvf_bias1 0 0 0 0 vdd c1 vdd 0 slice
XS2 n_gate iref p_casc trim_bias2 vdd p_casc vdd fvf_bias2 0 0 0 0 vdd c2 vdd 0 slice
XS3 n_gate iref p_casc trim_bias3 p_casc p_casc vdd fvf_bias3 0 0 0 0 vdd c3 vdd 0 slice
XS4 n_gate iref p_casc trim_bias4 vdd vdd p_casc fvf_bias4 0 0 0 0 vdd c4 vdd 0 slice
XS5 n_gate iref p_casc trim_bias5 p_casc vdd p_casc fvf_bias5 0 0 0 0 vdd c5 vdd 0 slice
XS6 n_gate iref p_casc trim_bias6 vdd p_casc p_casc fvf_bias6 0 0 0 0 vdd c6 vdd 0 slice
XS7 n_gate iref p_casc trim_bias7 p_casc p_casc p_casc fvf_bias7 0 0 0 0 vdd c7 vdd 0 slice

* Comparator outputs loaded like the logic's inputs
Cc1 c1 0 5f
Cc2 c2 0 5f
Cc3 c3 0 5f
Cc4 c4 0 5f
Cc5 c5 0 5f
Cc6 c6 0 5f
Cc7 c7 0 5f

.control
set num_threads=1
save v(n_gate) v(c4) v(vdd)

* Bracket the threshold between 0.5 and 8.5 uA, as the delay bench does; Istep holds -0.5 uA
* during an operating point
set low = 0.5e-6
set high = 8.5e-6
alter iin dc = $low
op
let level = v(vdd) / 2
set half = "$&level"
if v(c4) > $half
  echo "threshold below the search window"
  quit 1
end
alter iin dc = $high
op
if v(c4) < $half
  echo "threshold above the search window"
  quit 1
end

* Bisect the column current to 1 nA
repeat 13
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter iin dc = $middle
  op
  if v(c4) > $half
    set high = $middle
  else
    set low = $middle
  end
end
let threshold_ua = (($low + $high) / 2 - 0.5e-6) * 1e6
print threshold_ua

* Centre the steps on the threshold
let centre = ($low + $high) / 2 - 0.5e-6
set centre = "$&centre"
alter iin dc = $centre
tran 0.05n 230n 0 0.1n

* Gate-line midpoints from the settled levels on either side of each decision
meas tran gate_below find v(n_gate) at=19.5n
meas tran gate_just_above find v(n_gate) at=99.5n
meas tran gate_above find v(n_gate) at=149.5n
meas tran gate_just_below find v(n_gate) at=229.5n
let gate_rise_middle = (gate_below + gate_just_above) / 2
let gate_fall_middle = (gate_above + gate_just_below) / 2
meas tran gate_rise when v(n_gate)=$&gate_rise_middle rise=1 from=19.5n to=99.5n
meas tran gate_fall when v(n_gate)=$&gate_fall_middle fall=1 from=149.5n to=229.5n
meas tran out_rise when v(c4)=$half rise=1 from=19.5n to=99.5n
meas tran out_fall when v(c4)=$half fall=1 from=149.5n to=229.5n
let resolution_rise_ns = (out_rise - gate_rise) * 1e9
let resolution_fall_ns = (out_fall - gate_fall) * 1e9
if resolution_rise_ns > resolution_fall_ns
  let resolution_ns = resolution_rise_ns
else
  let resolution_ns = resolution_fall_ns
end
print resolution_rise_ns
print resolution_fall_ns
print resolution_ns
.endc
.end
