* Tacmir whole-circuit bench with a 300 fF column

* Timing: 40 ns clock from 120 ns. Reset is held for 2.0 us after the supply is up and
* released mid-cycle at 2130 ns, so edge n of the calibration is at 2120 + 40 n ns and
* cal_done is due on edge 46 (3960 ns). The column steps from idle to 8.5 LSB 1 ns after
* edge 44, and from 3921 ns it takes the 71 independent levels of the whole-circuit bench,
* one every clock, each 1 ns after a rising edge; the last is sampled on the edge at
* 6760 ns and reaches B on the edge at 6800 ns.

* Levels above the leaf blocks
.include ip/slice.spice
.include ip/tacmir_core.spice

* Supply ramp from zero; the bench sources follow it
Vvdd vdd 0 pwl(0 0 100n {vdd})

* Column input through the standard source, with the largest column of the application;
* the sequence is typed by python3 -m tacmir.sequence adc300
Iin 0 iin_s pwl(0 0 3881n 0 3882n 8.5u
+ 3921n 8.5u 3922n 0.5u 3961n 0.5u 3962n 8.5u 4001n 8.5u 4002n 1.5u 4041n 1.5u 4042n 8.5u
+ 4081n 8.5u 4082n 6.5u 4121n 6.5u 4122n -0.5u 4161n -0.5u 4162n 7.5u 4201n 7.5u 4202n -0.5u
+ 4241n -0.5u 4242n 6.5u 4281n 6.5u 4282n 0.5u 4321n 0.5u 4322n 7.5u 4361n 7.5u 4362n 0.5u
+ 4401n 0.5u 4402n 6.5u 4441n 6.5u 4442n 1.5u 4481n 1.5u 4482n 7.5u 4521n 7.5u 4522n 1.5u
+ 4561n 1.5u 4562n 6.5u 4601n 6.5u 4602n 2.5u 4641n 2.5u 4642n 7.5u 4681n 7.5u 4682n 2.5u
+ 4721n 2.5u 4722n 6.5u 4761n 6.5u 4762n 3.5u 4801n 3.5u 4802n 7.5u 4841n 7.5u 4842n 3.5u
+ 4881n 3.5u 4882n 6.5u 4921n 6.5u 4922n 8.5u 4961n 8.5u 4962n 7.5u 5001n 7.5u 5002n 4.5u
+ 5041n 4.5u 5042n 0.5u 5081n 0.5u 5082n 5.5u 5121n 5.5u 5122n 0.5u 5161n 0.5u 5162n 4.5u
+ 5201n 4.5u 5202n 7.5u 5241n 7.5u 5242n 5.5u 5281n 5.5u 5282n 1.5u 5321n 1.5u 5322n 5.5u
+ 5361n 5.5u 5362n 2.5u 5401n 2.5u 5402n 5.5u 5441n 5.5u 5442n 7.5u 5481n 7.5u 5482n 6.5u
+ 5521n 6.5u 5522n 4.5u 5561n 4.5u 5562n 1.5u 5601n 1.5u 5602n 4.5u 5641n 4.5u 5642n 6.5u
+ 5681n 6.5u 5682n 5.5u 5721n 5.5u 5722n 3.5u 5761n 3.5u 5762n 0.5u 5801n 0.5u 5802n 3.5u
+ 5841n 3.5u 5842n 5.5u 5881n 5.5u 5882n 4.5u 5921n 4.5u 5922n 2.5u 5961n 2.5u 5962n 4.5u
+ 6001n 4.5u 6002n 3.5u 6041n 3.5u 6042n 1.5u 6081n 1.5u 6082n 3.5u 6121n 3.5u 6122n 2.5u
+ 6161n 2.5u 6162n 0.5u 6201n 0.5u 6202n 2.5u 6241n 2.5u 6242n 1.5u 6281n 1.5u 6282n -0.5u
+ 6321n -0.5u 6322n 1.5u 6361n 1.5u 6362n 0.5u 6401n 0.5u 6402n -0.5u 6441n -0.5u 6442n 0.5u
+ 6481n 0.5u 6482n 1.5u 6521n 1.5u 6522n 2.5u 6561n 2.5u 6562n 3.5u 6601n 3.5u 6602n 4.5u
+ 6641n 4.5u 6642n 5.5u 6681n 5.5u 6682n 6.5u 6721n 6.5u 6722n 7.5u
+ 6840n 7.5u)
Rin iin_s 0 10meg
Cin iin_s 0 300f
Viin iin_s iin 0

* Reference current drawn from IREF, and IB, through the same source
Iref iref_s 0 pwl(0 0 100n 8u)
Riref iref_s 0 10meg
Ciref iref_s 0 100f
Viref iref iref_s 0
Iib 0 ib_s pwl(0 0 100n 4u)
Rib ib_s 0 10meg
Cib ib_s 0 100f
Vib ib_s ib 0

* Clock and reset pins through 1 kOhm with 0.5 ns edges
Vclk clk_s 0 pulse(0 {vdd} 120n 0.5n 0.5n 19.5n 40n)
Rclk clk_s clk_pin 1k
Cclk clk_pin 0 5f
Vrst rst_s 0 pwl(0 0 2130n 0 2130.5n {vdd})
Rrst rst_s rst_pin 1k
Crst rst_pin 0 5f

* Analog core
X1 iin iref ib input_en_a tap_en_a tap0_a tap1_a tap2_a trim0_a trim1_a trim2_a trim3_a trim4_a
+ trim5_a trim6_a trim7_a trim8_a trim9_a trim10_a trim11_a trim12_a trim13_a trim14_a trim15_a
+ trim16_a trim17_a trim18_a trim19_a trim20_a trim21_a trim22_a trim23_a trim24_a trim25_a trim26_a
+ trim27_a trim28_a trim29_a trim30_a trim31_a trim32_a trim33_a trim34_a c1_a c2_a c3_a c4_a c5_a
+ c6_a c7_a vdd 0
+ tacmir_core

* Comparator outputs loaded like the logic's inputs
Cc1 c1_a 0 5f
Cc2 c2_a 0 5f
Cc3 c3_a 0 5f
Cc4 c4_a 0 5f
Cc5 c5_a 0 5f
Cc6 c6_a 0 5f
Cc7 c7_a 0 5f

* Bridges into the logic
.model tacmir_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
abridge_in [clk_pin rst_pin] [clk rst_n] tacmir_adc

* The comparator outputs reach the logic 1 ns later than the clock, so every flop takes C as
* it was 1 ns before the edge. This stands in for the setup time of the kit's slow Liberty
* (up to 0.84 ns for dfrtp_1 and 0.90 ns for dfstp_1), which d_cosim does not model.
.model tacmir_adc_setup adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.1n fall_delay=1.1n)
abridge_c [c1_a c2_a c3_a c4_a c5_a c6_a c7_a] [c1 c2 c3 c4 c5 c6 c7] tacmir_adc_setup

* Logic through d_cosim
.model tacmir_logic d_cosim simulation="$ROOT/build/cosim/tacmir_cosim.so" delay=1n
alogic [c7 c6 c5 c4 c3 c2 c1 rst_n clk] [trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27
+ trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13
+ trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 tap2 tap1 tap0
+ tap_en input_en cal_done b2 b1 b0] tacmir_logic

* Bridges out of the logic, with 0.5 ns edges into the core's gates
.model tacmir_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
abridge_out [b0 b1 b2 cal_done input_en tap_en tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33
+ trim34]
+ [b0_a b1_a b2_a cal_done_a input_en_a tap_en_a tap0_a tap1_a tap2_a trim0_a trim1_a trim2_a
+ trim3_a trim4_a trim5_a trim6_a trim7_a trim8_a trim9_a trim10_a trim11_a trim12_a trim13_a
+ trim14_a trim15_a trim16_a trim17_a trim18_a trim19_a trim20_a trim21_a trim22_a trim23_a trim24_a
+ trim25_a trim26_a trim27_a trim28_a trim29_a trim30_a trim31_a trim32_a trim33_a trim34_a] tacmir_dac

* Output pins loaded
Cb0 b0_a 0 5f
Cb1 b1_a 0 5f
Cb2 b2_a 0 5f
Ccd cal_done_a 0 5f

* Unlike the adc deck, this one keeps the header's reltol of 1e-4: at ss and 0 C, where one
* sample is already about 2.6 ns late, reltol 1e-3 made a second one wrong (2 of 71 against 1)

.control
set num_threads=1
save v(clk_pin) i(viin) i(viref) i(vvdd) v(vdd)
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present;
* xtrtol keeps the analog default. With a 0.5 ns ceiling on the step this halves the run time,
* and on the adc deck at ss and 0 C, mismatch sample 1, it changed no code or trim code and moved
* no ramp threshold by more than 0.5 nA against trtol 1 with a 0.2 ns ceiling (README, benches)
set xtrtol=7
tran 0.1n 6840n 0 0.5n uic

* Write the pin records and the digital nodes for the measurement script
set wr_singlescale
set wr_vecnames
wrdata adc.txt v(clk_pin) i(viin) i(viref) i(vvdd) v(vdd)
eprvcd -t 1p clk rst_n c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 cal_done input_en tap_en tap0 tap1 tap2 trim0
+ trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29
+ trim30 trim31 trim32 trim33 trim34 > adc.vcd
.endc
.end
