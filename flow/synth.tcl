# Yosys mapping of barley_sequencer onto sky130_fd_sc_hd
yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

read_liberty -lib $liberty
read_slang $::env(RTL) --top barley_sequencer
hierarchy -check -top barley_sequencer
synth -flatten -top barley_sequencer

# cell mapping
# The lpflow isolation and probe cells are for power-gated or test blocks and
# must stay out of plain logic.
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# Tie cells stand in for constants and buffers for feed-through ports, so the
# netlist has no assign statements for OpenSTA and the gate-level bench.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean

check -assert
tee -o $::env(STAT) stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
