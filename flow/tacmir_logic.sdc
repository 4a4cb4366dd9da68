# Tacmir logic timing

# Clock
create_clock -name clk -period 40.0 [get_ports clk]
# Keep 0.1 ns for the jitter of the tile's clock, which the specification does not state
set_clock_uncertainty 0.1 [get_clocks clk]
# Derate cells and nets by 5% both ways
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# Port groups
set comparators [get_ports {c[*]}]
set analog_controls [get_ports {trim[*] tap[*] tap_en input_en}]
set tile_outputs [get_ports {b[*] cal_done}]

# Drivers and loads
# CLK and RST_N arrive with the 0.5 ns edges that the benches give them
set_input_transition 0.5 [get_ports {clk rst_n}]
# Each comparator ends in an inverter of 1.68 and 0.84 um, about an inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $comparators
# A trim line runs up to 700 um to slice 7 at 0.12 fF/um, plus its DAC inverter and switch
set_load 0.09 [get_ports {trim[*]}]
# Tap and steering lines run 50 um to the foot of the column into a few gates
set_load 0.02 [get_ports {tap[*] tap_en input_en}]
# Assume a short wire and a few gates of the tile's logic, which lies beside the foot
set_load 0.02 $tile_outputs

# Comparator outputs
# A column step 1 ns after an edge settles within 38 ns, so C is stable from 1 ns before the next edge
set_input_delay -clock clk -max 39.0 $comparators
# C follows a column step, 1 ns after the edge, or a tap or trim step, which takes longer to decide.
# A comparator that is still resolving at the edge gives a metastable capture, not a hold miss.
set_input_delay -clock clk -min 1.0 $comparators

# Controls of the analog core
# The tap step and the decision may take the 35 ns of tap_decision, and C must settle 1 ns before the next edge
set_output_delay -clock clk -max 36.0 $analog_controls
# The core has no clock, so it only needs the outputs to hold until the edge
set_output_delay -clock clk -min 0.0 $analog_controls

# Outputs to the tile
# Half the clock is left to the tile's wiring and logic ahead of its flops
set_output_delay -clock clk -max 20.0 $tile_outputs
# The tile's flops take B and CAL_DONE on the same edge and may hold up to it
set_output_delay -clock clk -min 0.0 $tile_outputs

# Asynchronous reset
# RST_N is timed from the clock only as a reference for the bound below
set_input_delay -clock clk 0.0 [get_ports rst_n]
# The synchroniser resolves the release, so only its wire is bounded, to one clock
set_max_delay 40.0 -ignore_clock_latency -from [get_ports rst_n]
# Removal at the synchroniser is resolved by its second flop
set_false_path -hold -from [get_ports rst_n]
