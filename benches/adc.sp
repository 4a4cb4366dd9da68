* Tacmir whole-circuit conversion bench

* Timing: 40 ns clock from 120 ns. Reset is held for 1.4 us after the supply is up, while
* the gate lines charge, and released mid-cycle at 1530 ns, so edge n of the first
* calibration is at 1520 + 40 n ns and cal_done is due on edge 46 (3360 ns). The ramp
* starts at -0.5 LSB one edge before that and climbs 1/8 LSB per clock to 8.5 LSB at
* 6200 ns. From 6201 ns the column takes 71 independent levels, one every clock, each
* 1 ns after a rising edge; the last is sampled on the edge at 9040 ns. Reset falls again
* at 9130 ns with 4.5 uA held on the column and is released at 9250 ns for the second
* calibration, due at 11080 ns. The held current is a code centre, so the code shown with
* cal_done is 4 whatever the trimmed thresholds.

* Levels above the leaf blocks
.include ip/slice.spice
.include ip/tacmir_core.spice

* Supply ramp from zero; the bench sources follow it
Vvdd vdd 0 pwl(0 0 100n {vdd})

* Column input through the standard source; the sequence after the ramp is typed by
* python3 -m tacmir.sequence adc
Iin 0 iin_s pwl(0 0 3281n 0 3282n -0.5u 3320n -0.5u 6200n 8.5u
+ 6201n 8.5u 6202n 0.5u 6241n 0.5u 6242n 8.5u 6281n 8.5u 6282n 1.5u 6321n 1.5u 6322n 8.5u
+ 6361n 8.5u 6362n 6.5u 6401n 6.5u 6402n -0.5u 6441n -0.5u 6442n 7.5u 6481n 7.5u 6482n -0.5u
+ 6521n -0.5u 6522n 6.5u 6561n 6.5u 6562n 0.5u 6601n 0.5u 6602n 7.5u 6641n 7.5u 6642n 0.5u
+ 6681n 0.5u 6682n 6.5u 6721n 6.5u 6722n 1.5u 6761n 1.5u 6762n 7.5u 6801n 7.5u 6802n 1.5u
+ 6841n 1.5u 6842n 6.5u 6881n 6.5u 6882n 2.5u 6921n 2.5u 6922n 7.5u 6961n 7.5u 6962n 2.5u
+ 7001n 2.5u 7002n 6.5u 7041n 6.5u 7042n 3.5u 7081n 3.5u 7082n 7.5u 7121n 7.5u 7122n 3.5u
+ 7161n 3.5u 7162n 6.5u 7201n 6.5u 7202n 8.5u 7241n 8.5u 7242n 7.5u 7281n 7.5u 7282n 4.5u
+ 7321n 4.5u 7322n 0.5u 7361n 0.5u 7362n 5.5u 7401n 5.5u 7402n 0.5u 7441n 0.5u 7442n 4.5u
+ 7481n 4.5u 7482n 7.5u 7521n 7.5u 7522n 5.5u 7561n 5.5u 7562n 1.5u 7601n 1.5u 7602n 5.5u
+ 7641n 5.5u 7642n 2.5u 7681n 2.5u 7682n 5.5u 7721n 5.5u 7722n 7.5u 7761n 7.5u 7762n 6.5u
+ 7801n 6.5u 7802n 4.5u 7841n 4.5u 7842n 1.5u 7881n 1.5u 7882n 4.5u 7921n 4.5u 7922n 6.5u
+ 7961n 6.5u 7962n 5.5u 8001n 5.5u 8002n 3.5u 8041n 3.5u 8042n 0.5u 8081n 0.5u 8082n 3.5u
+ 8121n 3.5u 8122n 5.5u 8161n 5.5u 8162n 4.5u 8201n 4.5u 8202n 2.5u 8241n 2.5u 8242n 4.5u
+ 8281n 4.5u 8282n 3.5u 8321n 3.5u 8322n 1.5u 8361n 1.5u 8362n 3.5u 8401n 3.5u 8402n 2.5u
+ 8441n 2.5u 8442n 0.5u 8481n 0.5u 8482n 2.5u 8521n 2.5u 8522n 1.5u 8561n 1.5u 8562n -0.5u
+ 8601n -0.5u 8602n 1.5u 8641n 1.5u 8642n 0.5u 8681n 0.5u 8682n -0.5u 8721n -0.5u 8722n 0.5u
+ 8761n 0.5u 8762n 1.5u 8801n 1.5u 8802n 2.5u 8841n 2.5u 8842n 3.5u 8881n 3.5u 8882n 4.5u
+ 8921n 4.5u 8922n 5.5u 8961n 5.5u 8962n 6.5u 9001n 6.5u 9002n 7.5u
+ 9130n 7.5u 9131n 4.5u 11160n 4.5u)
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
Vrst rst_s 0 pwl(0 0 1530n 0 1530.5n {vdd} 9130n {vdd} 9130.5n 0 9250n 0 9250.5n {vdd})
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
tran 0.1n 11160n 0 0.5n uic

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
