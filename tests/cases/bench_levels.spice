* Small upper levels for the probe copies

.subckt slice n_gate fvf_bias c vdd vss
XMNL x n_gate vss vss nfet w=1.5 l=3
XCMP x fvf_bias c vdd vss fvf_comparator
.ends slice

.subckt tacmir_core iin c1 c2 c3 vdd vss
XSPL iin tap_in n_gate v_spl vdd vss splitter
XS1 n_gate bias1 c1 vdd vss slice
XS2 n_gate bias2 c2 vdd vss slice
XS3 n_gate bias3 c3 vdd vss slice
.ends tacmir_core
