* FVF current comparator
.subckt fvf_comparator x fvf_bias out vdd vss

* bias mirror, fed with the slice's own 2 uA copy of IB; the follower and both first-stage copies
* run at 11.5 to 13.5 uA, above the 8.5 uA that slice 1 must absorb at the top of the range
XMPB fvf_bias fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS a fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPC1 b fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPC2 b fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMPR vb fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower gate: follower replica over a wide diode, so x sits one weak-inversion vgs above vss
XMN1R vb vb vw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNW vw vw vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate line: a second replica equal to vb's, separate so that b couples into vc alone
XMPRC vc fvf_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1RC vc vc vwc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNWC vwc vwc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flipped voltage follower; 1/2 um feedback device for speed at the follower's gate, follower
* at the replica's current density so that x sits at the wide diode's voltage
XMN1 a vb x vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMN2 x a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop compensation: series R-C at the follower's high-impedance node, for margin at the range ends
XRC a rc vss sky130_fd_pr__res_high_po w=0.35 l=20
XCC rc vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* first gain stage: two copies of the feedback current against two copies of its bias; two, not
* four, because the drains of the wide bias copies load node b
XMN31 c1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN32 c2 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain-stage cascodes, each a copy of the follower over its feedback device, so c1 and c2 sit
* at x's voltage whatever b does; the gates sit on vc and not on vb, because through their
* gate-drain capacitance b reached the follower's gate and closed a second loop round a
XMK31 b vc c1 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMK32 b vc c2 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14

* gain stage load: a resistor to a replica of the first inverter, input tied to output, holds
* b within a few hundred millivolts of the inverter's trip point, so a small overdrive is
* decided quickly; unlike feedback round the inverter it stays monotonic when the inverter's
* gain falls below one near its trip point at 1.62 V and 0 C
XMPM vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNM vm vm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRF b vm vss sky130_fd_pr__res_high_po w=0.35 l=50

* inverter chain, the first inverter equal to the replica; minimum length on both, because
* node b carries their gates and the first inverter must slew y1 from a few millivolts of
* overdrive at 0.1 LSB (0.5 um doubled the 0.1 LSB decision at ss and 0 C)
XMP4 y1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 y1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 y3 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
XMP7 out y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XMN7 out y3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends fvf_comparator
