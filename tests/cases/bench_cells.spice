* Small cells for the loop-breaking tests

.subckt fvf_comparator x fvf_bias out vdd vss
XMPS a fvf_bias vdd vdd pfet w=4 l=3
XMN1 a vb x vss nfet w=0.84 l=0.15
XMN2 x a vss vss nfet w=1 l=2
XMN3 b a vss vss nfet w=1 l=2
XMN4 x b vss vss nfet w=1 l=2
XMN5 x a tail vss nfet w=1 l=2
XMPI y1 b vdd vdd pfet w=0.84 l=0.5
XMNI y1 b vss vss nfet w=0.42 l=0.5
XMP7 out b vdd vdd pfet w=1.68 l=0.15
.ends fvf_comparator

.subckt splitter iin tap_in n_gate v_spl vdd vss
XMSW tap_in en iin vss nfet w=2 l=0.15
XM1 n_gate v_spl tap_in vss nfet w=3 l=0.5
XM2 tap_in n_gate vss vss nfet w=1.5 l=3
XMD n_gate n_gate vss vss nfet w=1.5 l=3
.ends splitter

.subckt splitter_twin iin tap_in n_gate vdd vss
XM2A tap_in n_gate vss vss nfet w=1.5 l=3
XM2B tap_in n_gate vss vss nfet w=1.5 l=3
.ends splitter_twin
