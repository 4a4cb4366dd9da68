* Small flat slice whose inner nets carry no labels

.subckt slice n_gate fvf_bias c vdd vss
X0 x n_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3
X1 a_120_44# a_88_10# x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 x a_120_44# vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
.ends
