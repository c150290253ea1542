# clocks
# div_clk runs up to 80 MHz during a search (23 oscillator cycles at 1.84 GHz), so it is
# constrained at 12 ns; the power step sets 15.625 ns, its rate in lock
if {[info exists ::env(ESPARTO_DIV_PERIOD)]} {
    set div_period $::env(ESPARTO_DIV_PERIOD)
} else {
    set div_period 12.0
}
create_clock -name ref_clk -period 15.625 [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set ref_inputs [get_ports {fcw[*] reg_addr[*] reg_wdata[*] reg_write}]
set async_inputs [get_ports {rst_n enable window}]
set div_outputs [get_ports {p[*] s[*]}]
set ref_outputs [get_ports {reg_rdata[*] bank[*] hold bypass icp[*] lock fault}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $ref_inputs $async_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock ref_clk -max 4.7 $ref_inputs
set_input_delay -clock ref_clk -min 0.5 $ref_inputs
set_output_delay -clock ref_clk -max 4.7 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs
set_output_delay -clock div_clk -max 3.6 $div_outputs
set_output_delay -clock div_clk -min 0.0 $div_outputs

# rst_n, enable and window are asynchronous and each enters at a synchroniser's first stage
# or its clear, so they keep only a bound. The input delay only gives the bound a start
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay 6.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# crossings
# every single-bit and Gray-coded crossing lands on the first stage of a two-flop synchroniser,
# so it keeps a bound with no hold check. 6 ns is under half the shortest source period, so the
# bits of a Gray count (edge_gray, ref_gray) reach their synchroniser in order
set div_to_ref [get_pins {acknowledge_sync.first*/D direct_ack_sync.first*/D
                          reference_lost_sync.first*/D edge_gray_sync.first*/D}]
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks div_clk] -to $div_to_ref
set_false_path -hold -from [get_clocks div_clk] -to $div_to_ref

set ref_to_div [get_pins {request_sync_reg*/D direct_sync_reg*/D ref_gray_sync.first*/D}]
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $ref_to_div
set_false_path -hold -from [get_clocks ref_clk] -to $ref_to_div

# reference_lost and reference_late clear two reference-side reset synchronisers at once;
# their release is retimed by the synchronisers' own two stages
set reset_clears [get_pins {sequencer_reset_sync.*/RESET_B bank_release_sync.*/RESET_B}]
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks div_clk] -to $reset_clears
set_false_path -hold -from [get_clocks div_clk] -to $reset_clears

# sent_word is taken on div_clk's falling edge. In lock div_clk rises with ref_clk, so the
# word has half a divided period; before lock the handshake holds it still for two periods.
# The bound is half of 12 ns and counts both clock trees
set word_capture [get_pins modulator_word*/D]
set_max_delay 6.0 -from [get_clocks ref_clk] -to $word_capture
set_false_path -hold -from [get_clocks ref_clk] -to $word_capture

# fault and the status register show reference_lost at once, since the reference that would
# synchronise it has stopped. The bound is one reference period, output delay included
set_max_delay 15.625 -ignore_clock_latency -from [get_clocks div_clk] -to [get_ports {fault reg_rdata[*]}]
set_false_path -hold -from [get_clocks div_clk] -to [get_ports {fault reg_rdata[*]}]
