* Bootstrapped gate drive for the stage-1 sampling segments
.subckt bootstrap vin track gate vdd vss

* track buffer
xin track_b track vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xip track_b track vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* boot capacitor, 4 x the gate load of the twelve segments and this block
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 w=9 l=10

* hold: charge the capacitor to vdd
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on top, the highest node in both phases
xground bottom track_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* track: capacitor between vin and the gate
* xtop is weak on purpose. The gate rises over about 5 ns (0.3 ns with a 2 um
* device), so the bottom plates reach the input slowly enough for the top-plate
* reset to hold the top plates under 1.95 V.
xtop gate pgate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbottom bottom gate vin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate of xtop. It follows the bottom plate while tracking, so xtop sees only
* vdd across its oxide, and sits at vdd, where the top plate is charged, while
* holding. xpg_off returns it to vdd and not to the top plate: from the top
* plate it conducted whenever the input passed |Vtp| and turned xtop off for
* inputs above about 1.2 V.
xpg_on pgate track bottom vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpg_off pgate track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate pull-down, cascoded because the gate reaches vin + vdd
xoff1 gate vdd off_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 off_mid track_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated until drawn
cwgate gate vss 10f
cwtop top vss 8f
cwbottom bottom vss 8f
.ends
