# ASAP7 libraries: times in ps, capacitances in fF
current_design pleat_ctrl

# CLOCK
set period 4000
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty -setup 50 [get_clocks clk_ref]
set_clock_uncertainty -hold 20 [get_clocks clk_ref]
set_clock_transition 20 [get_clocks clk_ref]

# A second read after the tree is built must keep the clock propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_ref]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set bus_in     [get_ports {rst_n cfg_we cfg_addr[*] cfg_wdata[*]}]
set analog_in  [get_ports {fc_q[*] inwin side ack ref_ok}]
set analog_out [get_ports {bias_en cp_en preset_en preset_sel[*] band_en[*] shaped trim[*] pump[*] p[*] s div_rst
                           fc_gate fc_clr bp_sel bp_rst_n}]
set status_out [get_ports {lock ref_lost fail cfg_rdata[*]}]

# DRIVE AND LOAD
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports clk_ref]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 3 [all_outputs]
set_max_fanout 16 [current_design]
set_max_transition 250 [current_design]

# REGISTER BUS AND STATUS
# The bus master and the status reader run on clk_ref too.
set_input_delay -clock clk_ref -max 1600 $bus_in
set_input_delay -clock clk_ref -min 200 $bus_in
set_output_delay -clock clk_ref -max 1600 $status_out
set_output_delay -clock clk_ref -min 0 $status_out

# ANALOG CONTROLS
# Switches, presets and divider codes settle within a reference period; half of it is given to the wires.
set_output_delay -clock clk_ref -max 2000 $analog_out
set_output_delay -clock clk_ref -min 0 $analog_out

# ANALOG INPUTS
# Static, latched or slow, and each reaches only the first stage of its two-flop synchroniser (ref_ok through the
# clear of ref_seen), so they keep a bound of a quarter period with no hold check.
set_input_delay -clock clk_ref 0 $analog_in
set sync_first [get_cells {sync_in.meta* ref_seen*}]
set_max_delay 1000 -ignore_clock_latency -from $analog_in -to $sync_first
set_false_path -hold -from $analog_in
