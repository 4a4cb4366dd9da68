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
* wire estimates: begin
* Typed out by ip/wire_estimates.py; edit that script, not these lines.
* Floorplan: seven slices in a column, the splitter, reference and bias at its foot and the
* logic beside the foot. Each capacitor is an estimate, wire_cap per um of routing over the
* stated length: feed from the foot to the column, then slice_pitch for each slice passed.
.param wire_cap=0.12f feed=50 slice_pitch=100

* shared lines from the foot to the column; inside the column they belong to the slices
Cw_n_gate n_gate vss {feed*wire_cap}
Cw_iref iref vss {feed*wire_cap}
Cw_p_casc p_casc vss {feed*wire_cap}

* splitter input, column pin and the steering and tap controls at the foot
Cw_tap_in tap_in vss {feed*wire_cap}
Cw_iin iin vss {feed*wire_cap}
Cw_input_en input_en vss {feed*wire_cap}
Cw_input_en_b input_en_b vss {feed*wire_cap}
Cw_tap_en tap_en vss {feed*wire_cap}
Cw_tap0 tap0 vss {feed*wire_cap}
Cw_tap1 tap1 vss {feed*wire_cap}
Cw_tap2 tap2 vss {feed*wire_cap}

* each slice's own bias and trim lines up the column, and its output back to the logic
Cw_trim_bias1 trim_bias1 vss {(feed+0.5*slice_pitch)*wire_cap}
Cw_fvf_bias1 fvf_bias1 vss {(feed+0.5*slice_pitch)*wire_cap}
Cw_c1 c1 vss {(feed+0.5*slice_pitch)*wire_cap}
Cw_trim0 trim0 vss {(feed+0.5*slice_pitch)*wire_cap}
Cw_trim1 trim1 vss {(feed+0.5*slice_pitch)*wire_cap}
Cw_trim2 trim2 vss {(feed+0.5*slice_pitch)*wire_cap}
Cw_trim3 trim3 vss {(feed+0.5*slice_pitch)*wire_cap}
Cw_trim4 trim4 vss {(feed+0.5*slice_pitch)*wire_cap}
Cw_trim_bias2 trim_bias2 vss {(feed+1.5*slice_pitch)*wire_cap}
Cw_fvf_bias2 fvf_bias2 vss {(feed+1.5*slice_pitch)*wire_cap}
Cw_c2 c2 vss {(feed+1.5*slice_pitch)*wire_cap}
Cw_trim5 trim5 vss {(feed+1.5*slice_pitch)*wire_cap}
Cw_trim6 trim6 vss {(feed+1.5*slice_pitch)*wire_cap}
Cw_trim7 trim7 vss {(feed+1.5*slice_pitch)*wire_cap}
Cw_trim8 trim8 vss {(feed+1.5*slice_pitch)*wire_cap}
Cw_trim9 trim9 vss {(feed+1.5*slice_pitch)*wire_cap}
Cw_trim_bias3 trim_bias3 vss {(feed+2.5*slice_pitch)*wire_cap}
Cw_fvf_bias3 fvf_bias3 vss {(feed+2.5*slice_pitch)*wire_cap}
Cw_c3 c3 vss {(feed+2.5*slice_pitch)*wire_cap}
Cw_trim10 trim10 vss {(feed+2.5*slice_pitch)*wire_cap}
Cw_trim11 trim11 vss {(feed+2.5*slice_pitch)*wire_cap}
Cw_trim12 trim12 vss {(feed+2.5*slice_pitch)*wire_cap}
Cw_trim13 trim13 vss {(feed+2.5*slice_pitch)*wire_cap}
Cw_trim14 trim14 vss {(feed+2.5*slice_pitch)*wire_cap}
Cw_trim_bias4 trim_bias4 vss {(feed+3.5*slice_pitch)*wire_cap}
Cw_fvf_bias4 fvf_bias4 vss {(feed+3.5*slice_pitch)*wire_cap}
Cw_c4 c4 vss {(feed+3.5*slice_pitch)*wire_cap}
Cw_trim15 trim15 vss {(feed+3.5*slice_pitch)*wire_cap}
Cw_trim16 trim16 vss {(feed+3.5*slice_pitch)*wire_cap}
Cw_trim17 trim17 vss {(feed+3.5*slice_pitch)*wire_cap}
Cw_trim18 trim18 vss {(feed+3.5*slice_pitch)*wire_cap}
Cw_trim19 trim19 vss {(feed+3.5*slice_pitch)*wire_cap}
Cw_trim_bias5 trim_bias5 vss {(feed+4.5*slice_pitch)*wire_cap}
Cw_fvf_bias5 fvf_bias5 vss {(feed+4.5*slice_pitch)*wire_cap}
Cw_c5 c5 vss {(feed+4.5*slice_pitch)*wire_cap}
Cw_trim20 trim20 vss {(feed+4.5*slice_pitch)*wire_cap}
Cw_trim21 trim21 vss {(feed+4.5*slice_pitch)*wire_cap}
Cw_trim22 trim22 vss {(feed+4.5*slice_pitch)*wire_cap}
Cw_trim23 trim23 vss {(feed+4.5*slice_pitch)*wire_cap}
Cw_trim24 trim24 vss {(feed+4.5*slice_pitch)*wire_cap}
Cw_trim_bias6 trim_bias6 vss {(feed+5.5*slice_pitch)*wire_cap}
Cw_fvf_bias6 fvf_bias6 vss {(feed+5.5*slice_pitch)*wire_cap}
Cw_c6 c6 vss {(feed+5.5*slice_pitch)*wire_cap}
Cw_trim25 trim25 vss {(feed+5.5*slice_pitch)*wire_cap}
Cw_trim26 trim26 vss {(feed+5.5*slice_pitch)*wire_cap}
Cw_trim27 trim27 vss {(feed+5.5*slice_pitch)*wire_cap}
Cw_trim28 trim28 vss {(feed+5.5*slice_pitch)*wire_cap}
Cw_trim29 trim29 vss {(feed+5.5*slice_pitch)*wire_cap}
Cw_trim_bias7 trim_bias7 vss {(feed+6.5*slice_pitch)*wire_cap}
Cw_fvf_bias7 fvf_bias7 vss {(feed+6.5*slice_pitch)*wire_cap}
Cw_c7 c7 vss {(feed+6.5*slice_pitch)*wire_cap}
Cw_trim30 trim30 vss {(feed+6.5*slice_pitch)*wire_cap}
Cw_trim31 trim31 vss {(feed+6.5*slice_pitch)*wire_cap}
Cw_trim32 trim32 vss {(feed+6.5*slice_pitch)*wire_cap}
Cw_trim33 trim33 vss {(feed+6.5*slice_pitch)*wire_cap}
Cw_trim34 trim34 vss {(feed+6.5*slice_pitch)*wire_cap}
* wire estimates: end
.ends tacmir_core
