* Tacmir whole-circuit conversion bench

* Timing: 40 ns clock from 120 ns. Reset is held for 1.4 us after the supply is up, while
* the gate lines charge, and released mid-cycle at 1530 ns, so edge n of the first
* calibration is at 1520 + 40 n ns and cal_done is due on edge 46 (3360 ns). The ramp
* starts at -0.5 LSB one edge before that and climbs 1/8 LSB per clock to 8.5 LSB at
* 6200 ns. Reset falls again at 6290 ns with 4 uA held on the column and is released at
* 6410 ns for the second calibration, due at 8240 ns.

* Levels above the leaf blocks
.include ip/slice.spice
.include ip/tacmir_core.spice

* Supply ramp from zero; the bench sources follow it
Vvdd vdd 0 pwl(0 0 100n {vdd})

* Column input through the standard source
Iin 0 iin_s pwl(0 0 3281n 0 3282n -0.5u 3320n -0.5u 6200n 8.5u 6290n 8.5u 6291n 4u 8320n 4u)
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
Vrst rst_s 0 pwl(0 0 1530n 0 1530.5n {vdd} 6290n {vdd} 6290.5n 0 6410n 0 6410.5n {vdd})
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
abridge_in [clk_pin rst_pin c1_a c2_a c3_a c4_a c5_a c6_a c7_a] [clk rst_n c1 c2 c3 c4 c5 c6 c7] tacmir_adc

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

.control
set num_threads=1
save v(clk_pin) i(viin) i(viref) i(vvdd) v(vdd)
tran 0.1n 8320n 0 0.2n uic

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
