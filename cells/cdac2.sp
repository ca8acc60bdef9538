* Stage-2 CDAC, top plates shared with the residue amplifier

* two-input NOR
.subckt cdac2_nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp2 y b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends

* two-input NAND
.subckt cdac2_nand2 a b y vdd vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

* One flip of a bit. hold drives the half's starting switch and moved the
* other one. moved waits for hold to fall, so the two never overlap, and rst
* returns every half to its starting switch.
.subckt cdac2_flip flip rst rst_b hold moved vdd vss
xhold flip rst_b hold vdd vss cdac2_nand2
xmoved hold rst moved vdd vss cdac2_nor2
.ends

* One half: n cells of 1 x 1 um and two drive switches.
* mult = n gives the half the mismatch of its whole area, since the kit's
* models scale it by their mult parameter and not by the instance's m.
.subckt cdac2_half top vref gref ggnd vss n=1 wr=0.42 wg=0.42
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m={n} mult={n}
xref bottom gref vref vss sky130_fd_pr__nfet_01v8_lvt w={wr} l=0.15 ad={0.29*wr} as={0.29*wr} pd={2*(wr+0.29)} ps={2*(wr+0.29)} $ low threshold for overdrive at 0.8 V, ss_cold
xgnd bottom ggnd vss vss sky130_fd_pr__nfet_01v8 w={wg} l=0.15 ad={0.29*wg} as={0.29*wg} pd={2*(wg+0.29)} ps={2*(wg+0.29)}

* bottom plate to substrate, estimated
cbottom bottom vss {0.15e-15*n}
.ends

* One capacitor of weight n units: four halves, two flips
.subckt cdac2_bit topp topn vref up dn rst rst_b vdd vss n=1 wr=0.42 wg=0.42
xup up rst rst_b up_hold up_moved vdd vss cdac2_flip
xdn dn rst rst_b dn_hold dn_moved vdd vss cdac2_flip
xpa topp vref dn_hold dn_moved vss cdac2_half n={n} wr={wr} wg={wg}
xpb topp vref up_moved up_hold vss cdac2_half n={n} wr={wr} wg={wg}
xna topn vref up_hold up_moved vss cdac2_half n={n} wr={wr} wg={wg}
xnb topn vref dn_moved dn_hold vss cdac2_half n={n} wr={wr} wg={wg}
.ends

.subckt cdac2 topp topn vref rst up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss

* capacitors 32 16 8 4 2 1 units, halves of n cells
xb5 topp topn vref up5 dn5 rst rst_b vdd vss cdac2_bit n=32 wr=2.2 wg=0.6 $ vref switch 3 kohm at ss_cold, tau 0.25 ns on 90 fF
xb4 topp topn vref up4 dn4 rst rst_b vdd vss cdac2_bit n=16 wr=1.1 wg=0.42
xb3 topp topn vref up3 dn3 rst rst_b vdd vss cdac2_bit n=8 wr=0.55
xb2 topp topn vref up2 dn2 rst rst_b vdd vss cdac2_bit n=4
xb1 topp topn vref up1 dn1 rst rst_b vdd vss cdac2_bit n=2
xb0 topp topn vref up0 dn0 rst rst_b vdd vss cdac2_bit n=1

* dummy unit, its halves fixed at their starting levels
xdpa topp vref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdpb topp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdna topn vref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdnb topn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* reset buffer
xrn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrp rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire loads, estimated until drawn
cwtopp topp vss 15f
cwtopn topn vss 15f
cwrst rst_b vss 20f
.ends
