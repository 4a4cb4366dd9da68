* Small slice for the layout reader
.subckt slice n_gate c vdd vss
XMNL x n_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPU1 x n_gate
+ vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDAC c x vss vdd vss trim_dac
XCMP x c vdd 0 fvf_comparator
.ends slice

.subckt trim_dac d0 out dump vdd vss
XMT0 out d0 s0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_dac

.subckt fvf_comparator x out vdd vss
XMN2 x a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC a rc vss sky130_fd_pr__res_high_po w=0.35 l=20
XCC rc vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends fvf_comparator
