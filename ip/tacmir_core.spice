* Tacmir analog core
.subckt tacmir_core iin iref ib input_en tap_en tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 c1 c2 c3 c4 c5 c6 c7 vdd vss

* input enable complement
XMPEN input_en_b input_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNEN input_en_b input_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shared blocks; the pedestal feeds the gate line and the tap feeds the splitter input
XREF iref tap_en tap0 tap1 tap2 tap_in n_gate p_casc trim_bias1 trim_bias2 trim_bias3 trim_bias4 trim_bias5 trim_bias6 trim_bias7 vdd vss reference
XBIAS ib v_spl dummy_bias fvf_bias1 fvf_bias2 fvf_bias3 fvf_bias4 fvf_bias5 fvf_bias6 fvf_bias7 vdd vss bias
XSPL iin tap_in dummy_bias n_gate v_spl input_en input_en_b vdd vss splitter

* slices; groups 1, 2 and 4 strapped to k
XS1 n_gate iref p_casc trim_bias1 p_casc vdd vdd fvf_bias1 trim0 trim1 trim2 trim3 trim4 c1 vdd vss slice
XS2 n_gate iref p_casc trim_bias2 vdd p_casc vdd fvf_bias2 trim5 trim6 trim7 trim8 trim9 c2 vdd vss slice
XS3 n_gate iref p_casc trim_bias3 p_casc p_casc vdd fvf_bias3 trim10 trim11 trim12 trim13 trim14 c3 vdd vss slice
XS4 n_gate iref p_casc trim_bias4 vdd vdd p_casc fvf_bias4 trim15 trim16 trim17 trim18 trim19 c4 vdd vss slice
XS5 n_gate iref p_casc trim_bias5 p_casc vdd p_casc fvf_bias5 trim20 trim21 trim22 trim23 trim24 c5 vdd vss slice
XS6 n_gate iref p_casc trim_bias6 vdd p_casc p_casc fvf_bias6 trim25 trim26 trim27 trim28 trim29 c6 vdd vss slice
XS7 n_gate iref p_casc trim_bias7 p_casc p_casc p_casc fvf_bias7 trim30 trim31 trim32 trim33 trim34 c7 vdd vss slice
.ends tacmir_core
