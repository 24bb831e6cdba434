# pre-layout timing of velspur_logic: a global placement gives wire loads and repair_design buffers the
# high-fanout nets, since plain sta on the bare netlist would time the table enables with no buffers
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set corner ss_100C_1v60
set period 10.0
set derate 0.05

read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__$corner.lib
read_verilog $::env(NETLIST)
link_design velspur_logic

# clock and ports
create_clock -name ckref -period $period [get_ports ckref]
set_timing_derate -late [expr {1.0 + $derate}]
set_timing_derate -early [expr {1.0 - $derate}]
set_input_delay -clock ckref -max 4.0 [get_ports late]
set_input_delay -clock ckref -min 0.3 [get_ports late]
set_input_delay -clock ckref 0.0 [get_ports {reg_write reg_address* reg_write_data* preset_*}]
# rst_n is asynchronous and enters through its own synchroniser
set_false_path -from [get_ports rst_n]
set_output_delay -clock ckref 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# ckdtc is ckref delayed by the dtc by 0.3 to 2.5 ns. It clocks only divider_restart, which takes
# restart_fall from the falling edge of ckref.
create_clock -name ckdtc -period $period [get_ports ckdtc]
set_clock_latency -source -min 0.3 [get_clocks ckdtc]
set_clock_latency -source -max 2.5 [get_clocks ckdtc]
# removal is not timed at the set of divider_restart, because restart_fall still holds it high when reset
# is released
set_false_path -hold -to [get_pins divider_restart_reg/SET_B]

# ckdiv is its own clock, crossing only through the gray synchronisers
create_clock -name ckdiv -period 10.0 [get_ports ckdiv]
set_clock_groups -asynchronous -group {ckref ckdtc} -group ckdiv

# placement for wire loads
set_dont_use {sky130_fd_sc_hd__clkdlybuf* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal* sky130_fd_sc_hd__probe*
  sky130_fd_sc_hd__lpflow_*}
set_max_fanout 16 [current_design]
initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 4 -site unithd
make_tracks
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
set_wire_rc -signal -layer met2
estimate_parasitics -placement
repair_design
estimate_parasitics -placement
report_checks -path_delay max -group_path_count 400 -endpoint_path_count 1 -format end
report_checks -path_delay max -group_path_count 1 -fields {fanout}
report_worst_slack -max
puts "design repaired, timing repair follows"
repair_timing -setup
estimate_parasitics -placement

report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 -format end
report_checks -path_delay max -group_path_count 3 -fields {fanout}
report_checks -path_delay min
report_worst_slack -max
report_worst_slack -min
