* Tacmir cosim, comparators 1 and 7 toggled through their search

.param vdd=1.8

* Clock and reset
vclk clk_a 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
vrst rst_n_a 0 pwl(0 0 110n 0 110.2n {vdd})

* Comparator levels
vc1 c1_a 0 pwl(0 {vdd} 240n {vdd} 240.2n 0 280n 0 280.2n {vdd} 400n {vdd} 400.2n 0)
vc2 c2_a 0 {vdd}
vc3 c3_a 0 {vdd}
vc4 c4_a 0 0
vc5 c5_a 0 0
vc6 c6_a 0 0
vc7 c7_a 0 pwl(0 0 1680n 0 1680.2n {vdd} 1720n {vdd} 1720.2n 0 1840n 0 1840.2n {vdd})

* Bridges into the logic
.model tacmir_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
abridge_in [clk_a rst_n_a c1_a c2_a c3_a c4_a c5_a c6_a c7_a] [clk rst_n c1 c2 c3 c4 c5 c6 c7]
+ tacmir_adc

* Logic
.model tacmir_logic d_cosim simulation="build/cosim/tacmir_cosim.so" delay=1n
alogic [c7 c6 c5 c4 c3 c2 c1 rst_n clk] [trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27
+ trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13
+ trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 tap2 tap1 tap0
+ tap_en input_en cal_done b2 b1 b0] tacmir_logic

* Bridges out of the logic
.model tacmir_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
abridge_out [b0 b1 b2 cal_done input_en tap_en tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19
+ trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33
+ trim34] [b0_a b1_a b2_a cal_done_a input_en_a tap_en_a tap0_a tap1_a tap2_a trim0_a trim1_a
+ trim2_a trim3_a trim4_a trim5_a trim6_a trim7_a trim8_a trim9_a trim10_a trim11_a trim12_a
+ trim13_a trim14_a trim15_a trim16_a trim17_a trim18_a trim19_a trim20_a trim21_a trim22_a trim23_a
+ trim24_a trim25_a trim26_a trim27_a trim28_a trim29_a trim30_a trim31_a trim32_a trim33_a
+ trim34_a] tacmir_dac

.control
set num_threads=1
tran 0.2n 2300n

* Dump the digital nodes
eprvcd -t 1p clk rst_n c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 cal_done input_en tap_en tap0 tap1 tap2 trim0 trim1
+ trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16
+ trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30
+ trim31 trim32 trim33 trim34 > build/cosim/run/cosim_search.vcd

* Print the final analog levels
let last = length(time) - 1
print v(b0_a)[last] v(b1_a)[last] v(b2_a)[last] v(cal_done_a)[last] v(input_en_a)[last]
+ v(tap_en_a)[last] v(tap0_a)[last] v(tap1_a)[last] v(tap2_a)[last] v(trim0_a)[last]
+ v(trim1_a)[last] v(trim2_a)[last] v(trim3_a)[last] v(trim4_a)[last] v(trim5_a)[last]
+ v(trim6_a)[last] v(trim7_a)[last] v(trim8_a)[last] v(trim9_a)[last] v(trim10_a)[last]
+ v(trim11_a)[last] v(trim12_a)[last] v(trim13_a)[last] v(trim14_a)[last] v(trim15_a)[last]
+ v(trim16_a)[last] v(trim17_a)[last] v(trim18_a)[last] v(trim19_a)[last] v(trim20_a)[last]
+ v(trim21_a)[last] v(trim22_a)[last] v(trim23_a)[last] v(trim24_a)[last] v(trim25_a)[last]
+ v(trim26_a)[last] v(trim27_a)[last] v(trim28_a)[last] v(trim29_a)[last] v(trim30_a)[last]
+ v(trim31_a)[last] v(trim32_a)[last] v(trim33_a)[last] v(trim34_a)[last]
.endc

.end
