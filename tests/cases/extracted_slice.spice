* Small flat slice as an extraction gives it, with labelled inner nets

.subckt slice n_gate fvf_bias c vdd vss
X0 x n_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3
X1 xcmp_a xcmp_vb x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 x xcmp_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
X3 xcmp_b xcmp_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
X4 c xcmp_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
C0 xcmp_a vss 1.2f
.ends
