* Input splitter
.subckt splitter iin tap_in dummy_bias n_gate v_spl input_en input_en_b vdd vss

* steering pair: into the splitter while converting, into the dummy diode while calibrating
XMSW tap_in input_en iin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD dummy_bias input_en_b iin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy diode, biased at 1 uA so it sits at the splitter input's voltage with the column idle
XMDUM dummy_bias dummy_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flipped voltage follower; the pedestal, fed into n_gate, is its bias
XM1 n_gate v_spl tap_in vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 tap_in n_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower gate bypass: the replica diode is a high impedance at the loop's crossover, and
* without it the loop has under 45 degrees with a 300 fF column
XCV v_spl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends splitter
