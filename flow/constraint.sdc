current_design murva_byte

# CLOCKS
# ck100 and ck200 come from one divider chain and leave reset on the same ck800 edge, so they are
# edge-aligned and timed as synchronous. s4_clk is the forwarded strobe divided by four.
create_clock -name ck100 -period 10.0 -waveform {0 5.0} [get_ports ck100]
create_clock -name ck200 -period 5.0 -waveform {0 2.5} [get_ports ck200]
create_clock -name s4_clk -period 5.0 -waveform {0 2.5} [get_ports s4_clk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT BUDGETS
# The far end of every port but txd runs on a tree balanced with the byte's own, so each budget
# counts from the mean arrival of its clock at the byte's registers, at each corner (a reference
# pin on the register nearest that mean). Before the tree is built the clocks are ideal and the
# budgets count from the edge. The far end takes 30% of each period for its clock-to-output and
# wiring, on inputs and outputs alike, and the earliest input change is taken at its clock's
# arrival.
source /opt/signoff/sdc.tcl
set budget 0.30

set ck100_inputs [get_ports {reg_address[*] reg_write reg_write_data[*] tx_word[*]}]
set ck100_outputs [get_ports {reg_read_data[*] rx_word[*] rx_valid trained error
  vref_code_rise[*] vref_code_fall[*] drive_code[*] cal_en cal_swap cal_clk
  sel_even[*] sel_odd[*] wb[*] pol strobe_rst_n}]
set ck200_outputs [get_ports {txd[*] dqs_txd[*]}]
set s4_inputs [get_ports {rxd[*]}]

set ck100_far [at_mean_arrival ck100]
set s4_far [at_mean_arrival s4_clk]

set_input_delay {*}$ck100_far -max [expr {$budget * 10.0}] $ck100_inputs
set_input_delay {*}$ck100_far -min 0.0 $ck100_inputs
set_output_delay {*}$ck100_far -max [expr {$budget * 10.0}] $ck100_outputs
set_output_delay {*}$ck100_far -min 0.0 $ck100_outputs

# TRANSMIT LINES
# The serializers take ck200 from the divider that drives this port, ahead of the byte's tree, so
# txd counts from the port's own edge. The lines leave on the ck200 fall. The mux tree's ck200
# stage takes the even lines from the middle of the high phase and latches the odd ones at the
# fall, so every line must change between 0.3 and 3.3 ns after the fall
# (benches/serializer_timing.sp sweeps this window at every corner).
set txd_earliest 0.3
set txd_latest 3.3
set_output_delay -clock ck200 -clock_fall -max [expr {5.0 - $txd_latest}] $ck200_outputs
set_output_delay -clock ck200 -clock_fall -min [expr {-$txd_earliest}] $ck200_outputs

set_input_delay {*}$s4_far -max [expr {$budget * 5.0}] $s4_inputs
set_input_delay {*}$s4_far -min 0.0 $s4_inputs

# ASYNCHRONOUS INPUTS
# rst_n asserts every reset at once and is released through a two-flop synchroniser in each domain.
# cal_high is the comparator's decision, which meets its own two-flop synchroniser.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports cal_high]

# STROBE/4 TO CK100
# Bound each crossing to one period of the faster clock, without the clock trees, and drop its
# hold check. OpenSTA has no -datapath_only, and -ignore_clock_latency is its equivalent.
set crossing 5.0

# Gray write pointers into their synchronisers. Synthesis merges each pointer's top bit with the
# binary count's, so the crossing is named by its launching clock.
set gray_first [get_cells -hierarchical *fifo.gray_sync*.stage.meta*]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks s4_clk] -to $gray_first
set_false_path -hold -from [get_clocks s4_clk] -to $gray_first

# FIFO entries, read two ck100 edges after the pointer that announces them at the earliest
set entries [get_cells -hierarchical *fifo.entries*]
set_max_delay $crossing -ignore_clock_latency -from $entries -to [get_clocks ck100]
set_false_path -hold -from $entries -to [get_clocks ck100]

# fill count into the shared read start
set fill_done [get_cells -hierarchical *receive_words.fill_done*]
set start_first [get_cells -hierarchical *receive_words.start_sync.meta*]
set_max_delay $crossing -ignore_clock_latency -from $fill_done -to $start_first
set_false_path -hold -from $fill_done -to $start_first

# CK100 TO STROBE/4
# strobe_rst_n clears the write-side reset synchroniser asynchronously; its release is synchronised.
set strobe_reset [get_cells -hierarchical *strobe.strobe_rst_n*]
set write_release [get_cells -hierarchical *receive_words.write_release.*]
set_max_delay $crossing -ignore_clock_latency -from $strobe_reset -to $write_release
set_false_path -hold -from $strobe_reset -to $write_release
