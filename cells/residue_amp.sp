* barley-pipe open-loop integrating residue amplifier
.subckt residue_amp inp inn outp outn tail pre_b steer vdd vss

* steer buffer
xsteer_inv_n steer_b steer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer_inv_p steer_b steer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteer_buf_n steer_d steer_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteer_buf_p steer_d steer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* precharge buffer
xpre_inv_n pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_inv_p pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_buf_n pre_d pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_buf_p pre_d pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair
* The tail pin is the common source. The pair carries the tail current from the moment the
* current DAC turns on, and steering happens at the drains, so the tail node does not move at 14.0.
* LVT at gm/Id near 10 (tt) keeps the tail pin above 0.45 V at ss_cold and the gain within 4% at 85 mV.
xpair_p drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpair_n drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* drain switches, crossed for a non-inverting gain
* With the outputs near vdd they run as cascodes and isolate the pair from the output swing.
xdrain_sw_p outn steer_d drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrain_sw_n outp steer_d drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drain dump to vdd while steer is low
xdump_p drain_p steer_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_n drain_n steer_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output precharge
* Long channel because at l=0.15 the off-state leakage at ff_hot moved the held differential by 1.3 mV.
xpre_p outp pre_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpre_n outn pre_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integration capacitors, bottom plate on vss
* 512 fF keeps the outputs in saturation at ss, 125 C, 1.71 V. The code-domain gain does not
* depend on this capacitance, because the stage-2 steps share the node.
xcint_p outp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcint_n outn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends
