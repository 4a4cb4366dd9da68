* FVF current comparator
.subckt fvf_comparator x fvf_bias out vdd vss

* bias mirror, fed with the slice's own 0.7 uA copy of IB; the follower and both first-stage
* copies run at about 4.2 uA, because every copy's mismatch acts on that current; the catcher
* below, not the bias, absorbs the 8.5 uA that slice 1 must take at the top of the range
XMPB fvf_bias fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=6 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMPS a fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=9.45 l=6 ad=2.7405 as=2.7405 pd=19.48 ps=19.48
XMPC1 b fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=9.45 l=6 ad=2.7405 as=2.7405 pd=19.48 ps=19.48
XMPC2 b fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=9.45 l=6 ad=2.7405 as=2.7405 pd=19.48 ps=19.48
XMPR vb fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=6 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* follower gate: follower replica over a wide diode, so x sits one weak-inversion vgs above vss
XMN1R vb vb vw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNW vw vw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate line: a second replica equal to vb's, separate so that b couples into vc alone
XMPRC vc fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=6 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XMN1RC vc vc vwc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNWC vwc vwc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flipped voltage follower; the follower at about a quarter of its replica's current density, so
* that x stays above 0.5 V at ff_hot while the catcher feeds it; 0.7/2.86 um feedback device, the
* gate area of a 1/2 um one in stronger inversion, for matching, and so that node a rests well
* above the catcher's level
XMN1 a vb x vss sky130_fd_pr__nfet_01v8 w=11.34 l=0.15 ad=3.2886 as=3.2886 pd=23.26 ps=23.26
XMN2 x a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2.86 ad=0.203 as=0.203 pd=1.98 ps=1.98

* catcher: off while node a rests about 0.3 V above the follower stack's diode; when the pull
* on x exceeds the bias, a falls to that level and the catcher feeds the excess through the
* follower, so x and a stay up and the comparator recovers without recharging node a
XMNCL vdd vb a vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* loop compensation: series R-C at the follower's high-impedance node
XRC a rc vss sky130_fd_pr__res_high_po w=0.35 l=20
XCC rc vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* first gain stage: two copies of the feedback current against two copies of its bias
XMN31 c1 a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2.86 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMN32 c2 a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=2.86 ad=0.203 as=0.203 pd=1.98 ps=1.98

* gain-stage cascodes, each a copy of the follower over its feedback device, so c1 and c2 sit
* at x's voltage whatever b does; the gates sit on vc and not on vb, because through their
* gate-drain capacitance b reached the follower's gate and closed a second loop round a
XMK31 b vc c1 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMK32 b vc c2 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14

* gain stage load: a resistor to a replica of the first inverter, input tied to output, holds
* b within a few hundred millivolts of the inverter's trip point, so a small overdrive is
* decided quickly; unlike feedback round the inverter it stays monotonic when the inverter's
* gain falls below one near its trip point at 1.62 V and 0 C
XMPM vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
XMNM vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.945 l=0.15 ad=0.274 as=0.274 pd=2.47 ps=2.47
XRF b vm vss sky130_fd_pr__res_high_po w=0.35 l=75

* inverter chain, the first inverter equal to the replica; both 2.25 times the minimum width,
* because the threshold moves by their trip points' difference over the load, and of minimum
* length, because a longer first inverter slows the 0.1 LSB decision (0.225 um added 3 ns at ss and 0 C)
XMP4 y1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
XMN4 y1 b vss vss sky130_fd_pr__nfet_01v8 w=0.945 l=0.15 ad=0.274 as=0.274 pd=2.47 ps=2.47
XMP5 y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 y3 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
XMP7 out y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMN7 out y3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fvf_comparator
