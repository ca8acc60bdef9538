* barley-pipe current DAC with switched-capacitor constant-gm reference
.subckt current_dac clk code5 code4 code3 code2 code1 code0 en tail vdd vss
* Matched devices with m > 1 also carry mult = m, because the kit draws one mismatch
* sample an instance and scales its spread by mult, not by m.

* constant-gm loop
* xgm is a finger of the residue amplifier's pair (LVT, 1.5 um wide, two a side there) at twice
* its length, so at an eighth of the tail current at code 32 it runs at the pair's current density
* per square. Half the W/L of a pair finger at half the current halves the loop's static current
* (about 14 uW at tt). Half a finger's width at its length (0.75/0.5 um) did the same, but over
* five seeds the trimmed gain at code 32 spread from 8.10 to 9.53 and one seed trimmed at code 0
* (trim bench, tt, extracted); the longer finger, four times the area, gives 7.61 to 8.36.
* The degenerated side has four such fingers at a quarter of the current, a 16:1 density ratio.
xgm loop_n loop_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgm_wide loop_p loop_n sc_node vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xmirror_n loop_n loop_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xmirror_p loop_p loop_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The PMOS gate holds the loop's dominant pole. The filter shorts the switched capacitor at high
* frequency, and below the PMOS pole that would raise the loop gain towards 1. With these two
* capacitors the loop gain stays under 0.5 at every frequency and corner. At half the loop current
* the enable's kick on loop_p moved loop_n twice as far, 0.60 mV with 14 um (tt, extracted); 22 um
* brings it to about 0.25 mV.
xcloop loop_p vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* start-up
* The sense device is LVT so that it holds start low at every corner once bias is up. With a
* regular device start sat near 0.6 V at ff and -40 C, xstart stayed half on, and the loop rang.
xstart_load start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense start bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart loop_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switched-capacitor resistor
xsc_on sc_top phase1 sc_node vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xsc_off sc_top phase2 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* 9 stage-2 unit cells, each two 1x1 um halves: half a pair finger's W/L in xgm needs half the gm,
* so twice the resistance of the first 40 halves, whose node had about 16 fF of fringe and
* wiring on top. With 20 halves the trim code fell from 20 to 8 at tt (gain bench, extracted),
* as the wiring stayed; each half moves the trim code by about six.
xcsc sc_top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18 mult=18
xcfilter sc_node vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* non-overlapping phases
xclk_inv_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_inv_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnor1_na phase1 clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1_nb phase1 phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1_pa nor1_mid clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1_pb phase1 phase2 nor1_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_na phase2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_nb phase2 phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_pa nor2_mid clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_pb phase2 phase1 nor2_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DAC bias
* Four copies into 16 diode units keep the sink unit current of the first loop, and give the bias
* line the gm to charge the long units' gates after a supply ramp (startup bench). Three copies
* into 12 units let the window charge spread 0.13 % at tt (schematic).
xcopy bias loop_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=12 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=16 mult=16
* No filter capacitor on bias, so the line recovers from a wrong .ic start within a few en periods.
* When en rises every sink leaves triode and hands part of its channel charge to the bias line,
* a 93 mV kick with 0.5/8 um units and nothing to take it back (schematic). xbalance is a MOS
* capacitor of the sinks' own length whose channel forms while en is high, so it takes that
* charge back at every corner. It and xcbalance grew with the sinks' width.
* xcbalance takes the drains' overlap charge back from en_b.
xcbalance bias en_b sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xbalance balance bias balance vss sky130_fd_pr__nfet_01v8 w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58

* base current, 84 units
* Every sink is a 0.75/12 um unit. Against the first 0.5/1 um units the length cut the random
* step error about threefold. Longer units matched better on the schematic, but their channel
* charge and the longer wiring were still settling in the window on the drawn DAC. At 0.5 um the
* sinks left saturation at ss, 125 C and 1.71 V, where the pair's common source sits near 0.35 V,
* and 50 mV less vdd cut the trimmed gain 1.18 %. The width lowers the overdrive by a fifth at the
* same current and step error, and the change is 0.59 % (trim probes, extracted).
* 84 base units give a span of 147/84 = 1.75 between codes 63 and 0.
xbase common bias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=12 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=84 mult=84

* bits, steered at the sink drains
* The sink gates stay on bias, so a code change moves no charge on the bias line. A bit that is
* off runs its sinks into spill during en, so every drain makes the same move at every code and
* the enable's kick on bias does not depend on the code.
* bit 5
xcode5_inv_n code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode5_inv_p code5_b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode5_buf_n code5_d code5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode5_buf_p code5_d code5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode5_sw common code5_d drain5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcode5_spill spill code5_b drain5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink5 drain5 bias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=12 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=32 mult=32

* bit 4
xcode4_inv_n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode4_inv_p code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode4_buf_n code4_d code4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode4_buf_p code4_d code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode4_sw common code4_d drain4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcode4_spill spill code4_b drain4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4 drain4 bias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=12 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=16 mult=16

* bit 3
xcode3_inv_n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode3_inv_p code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode3_buf_n code3_d code3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode3_buf_p code3_d code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode3_sw common code3_d drain3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcode3_spill spill code3_b drain3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3 drain3 bias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=12 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=8 mult=8

* bit 2
xcode2_inv_n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2_inv_p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2_buf_n code2_d code2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2_buf_p code2_d code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2_sw common code2_d drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode2_spill spill code2_b drain2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink2 drain2 bias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=12 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=4 mult=4

* bit 1
xcode1_inv_n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1_inv_p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1_buf_n code1_d code1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1_buf_p code1_d code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1_sw common code1_d drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode1_spill spill code1_b drain1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink1 drain1 bias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=12 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=2 mult=2

* bit 0
xcode0_inv_n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0_inv_p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0_buf_n code0_d code0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0_buf_p code0_d code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0_sw common code0_d drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcode0_spill spill code0_b drain0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink0 drain0 bias vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=12 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* enable
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_buf_n en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_buf_p en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* xbalance's driver. The nfet is wide, to form the 2 pF channel early in the window. The pfet is
* slow on purpose: when en falls the drains take about 10 ns to come down, and a fast release
* doubled the swing on bias (108 against 57 mV) and raised the ripple on loop_n to 0.65 to 0.88 mV.
xbalance_inv_n balance en_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbalance_inv_p balance en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_sw tail en_d common vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* spill follower, a threshold under vdd while en is high, so the idle drains settle before the window
xspill_sw vdd en_d spill vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
