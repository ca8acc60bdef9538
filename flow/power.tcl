# OpenSTA power of the mapped sequencer from bench activity

# OpenROAD links through its database and needs the LEF views first.
if {[llength [info commands read_lef]]} {
  set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
  read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
  read_lef $cells/lef/sky130_fd_sc_hd.lef
}
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design barley_sequencer

create_clock -name clk -period 6.25 [get_ports clk]
set_propagated_clock [all_clocks]

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation
report_power
report_power -instances [get_cells *] > $::env(INSTANCES)
