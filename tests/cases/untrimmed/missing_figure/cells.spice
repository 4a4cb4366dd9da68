* The cells of bench untrimmed
* slice, extracted by Magic
.subckt slice n_gate p_gate c vdd vss
X0 c n_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
