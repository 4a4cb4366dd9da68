* Tacmir whole-circuit conversion bench

* Timing: 40 ns clock from 120 ns. Reset is held for 2.0 us after the supply is up, while
* each slice's trim diode charges its gate line from 1 uA, and released mid-cycle at 2130 ns,
* so edge n of the first calibration is at 2120 + 40 n ns and cal_done is due on edge 46
* (3960 ns). The ramp starts at -0.5 LSB one edge before that and climbs 1/8 LSB per clock to
* 8.5 LSB at 6800 ns. From 6801 ns the column takes 71 independent levels, one every clock,
* each 1 ns after a rising edge; the last is sampled on the edge at 9640 ns. Reset falls again
* at 9730 ns with 4.5 uA held on the column and is released at 9850 ns for the second
* calibration, due at 11680 ns. The held current is a code centre, so the code shown with
* cal_done is 4 whatever the trimmed thresholds.

* Levels above the leaf blocks
.include ip/slice.spice
.include ip/tacmir_core.spice

* Supply ramp from zero; the bench sources follow it
Vvdd vdd 0 pwl(0 0 100n {vdd})

* Column input through the standard source; the sequence after the ramp is typed by
* python3 -m tacmir.sequence adc
Iin 0 iin_s pwl(0 0 3881n 0 3882n -0.5u 3920n -0.5u 6800n 8.5u
+ 6801n 8.5u 6802n 0.5u 6841n 0.5u 6842n 8.5u 6881n 8.5u 6882n 1.5u 6921n 1.5u 6922n 8.5u
+ 6961n 8.5u 6962n 6.5u 7001n 6.5u 7002n -0.5u 7041n -0.5u 7042n 7.5u 7081n 7.5u 7082n -0.5u
+ 7121n -0.5u 7122n 6.5u 7161n 6.5u 7162n 0.5u 7201n 0.5u 7202n 7.5u 7241n 7.5u 7242n 0.5u
+ 7281n 0.5u 7282n 6.5u 7321n 6.5u 7322n 1.5u 7361n 1.5u 7362n 7.5u 7401n 7.5u 7402n 1.5u
+ 7441n 1.5u 7442n 6.5u 7481n 6.5u 7482n 2.5u 7521n 2.5u 7522n 7.5u 7561n 7.5u 7562n 2.5u
+ 7601n 2.5u 7602n 6.5u 7641n 6.5u 7642n 3.5u 7681n 3.5u 7682n 7.5u 7721n 7.5u 7722n 3.5u
+ 7761n 3.5u 7762n 6.5u 7801n 6.5u 7802n 8.5u 7841n 8.5u 7842n 7.5u 7881n 7.5u 7882n 4.5u
+ 7921n 4.5u 7922n 0.5u 7961n 0.5u 7962n 5.5u 8001n 5.5u 8002n 0.5u 8041n 0.5u 8042n 4.5u
+ 8081n 4.5u 8082n 7.5u 8121n 7.5u 8122n 5.5u 8161n 5.5u 8162n 1.5u 8201n 1.5u 8202n 5.5u
+ 8241n 5.5u 8242n 2.5u 8281n 2.5u 8282n 5.5u 8321n 5.5u 8322n 7.5u 8361n 7.5u 8362n 6.5u
+ 8401n 6.5u 8402n 4.5u 8441n 4.5u 8442n 1.5u 8481n 1.5u 8482n 4.5u 8521n 4.5u 8522n 6.5u
+ 8561n 6.5u 8562n 5.5u 8601n 5.5u 8602n 3.5u 8641n 3.5u 8642n 0.5u 8681n 0.5u 8682n 3.5u
+ 8721n 3.5u 8722n 5.5u 8761n 5.5u 8762n 4.5u 8801n 4.5u 8802n 2.5u 8841n 2.5u 8842n 4.5u
+ 8881n 4.5u 8882n 3.5u 8921n 3.5u 8922n 1.5u 8961n 1.5u 8962n 3.5u 9001n 3.5u 9002n 2.5u
+ 9041n 2.5u 9042n 0.5u 9081n 0.5u 9082n 2.5u 9121n 2.5u 9122n 1.5u 9161n 1.5u 9162n -0.5u
+ 9201n -0.5u 9202n 1.5u 9241n 1.5u 9242n 0.5u 9281n 0.5u 9282n -0.5u 9321n -0.5u 9322n 0.5u
+ 9361n 0.5u 9362n 1.5u 9401n 1.5u 9402n 2.5u 9441n 2.5u 9442n 3.5u 9481n 3.5u 9482n 4.5u
+ 9521n 4.5u 9522n 5.5u 9561n 5.5u 9562n 6.5u 9601n 6.5u 9602n 7.5u
+ 9730n 7.5u 9731n 4.5u 11760n 4.5u)
Rin iin_s 0 10meg
Cin iin_s 0 100f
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
Vrst rst_s 0 pwl(0 0 2130n 0 2130.5n {vdd} 9730n {vdd} 9730.5n 0 9850n 0 9850.5n {vdd})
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

* The transient's relative tolerance is ngspice's own 1e-3 rather than the header's 1e-4,
* which the operating-point searches of the command benches keep. With the header's KLU
* solver, on the adc deck at tt, at ss and 0 C mismatch sample 2 and at ff and 85 C sample 1,
* it changed no code, trim code or cycle count against 1e-4 with the Sparse solver, moved no
* ramp threshold by more than 0.4 nA and took at most 0.35 ns off the smallest sample margin;
* the run took half the CPU time (Design failures, sign-off run over its CPU budget)
.option reltol=1e-3

.control
set num_threads=1
save v(clk_pin) i(viin) i(viref) i(vvdd) v(vdd)
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present;
* xtrtol keeps the analog default. With a 0.5 ns ceiling on the step this halves the run time,
* and on the adc deck at ss and 0 C, mismatch sample 1, it changed no code or trim code and moved
* no ramp threshold by more than 0.5 nA against trtol 1 with a 0.2 ns ceiling (README, benches)
set xtrtol=7
tran 0.1n 11760n 0 0.5n uic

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
