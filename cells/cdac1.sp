* Stage-1 CDAC, bottom-plate sampled, split halves

* two-input NOR
.subckt cdac1_nor2 a b y vdd vss wn=0.42 wp=1.26
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* three-input NOR
.subckt cdac1_nor3 a b c y vdd vss wn=0.42 wp=1.68
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp3 y c mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* inverter
.subckt cdac1_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* One flip of a bit. hold_gnd and hold_ref drive the starting switches of its
* ground-starting and vref-starting halves, and moved the other switch of both.
* moved waits for both holds to fall, so no half is driven both ways, and it is
* released after the holds at the end of tracking so it cannot glitch on.
* Each hold drives one switch, so it is half the size of the bit's gates (no
* less than the kit's 0.42 um); at full size the two holds cost 2.5 uW at tt
* (supply meters on a sine run).
.subckt cdac1_flip flip busy busy_ref late hold_gnd hold_ref moved vdd vss wn=0.42 wp=1.26
xhold_gnd busy flip hold_gnd vdd vss cdac1_nor2 wn={max(0.42,wn/2)} wp={wp/2}
xhold_ref busy_ref flip hold_ref vdd vss cdac1_nor2 wn={max(0.42,wn/2)} wp={wp/2}
xmoved late hold_gnd hold_ref moved vdd vss cdac1_nor3 wn={wn} wp={1.5*wp} $ three pull-ups in series, half again as wide for the same rise
.ends

* One half: n cells of 3 x 3 um, its sampling segment and two drive switches.
* mult = n gives the half the mismatch of its whole area, since the kit's
* models scale it by their mult parameter and not by the instance's m.
.subckt cdac1_half top vin gate vref gref ggnd vss n=1 ws=0.42 wr=0.42 wg=0.42
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m={n} mult={n}
xsample bottom gate vin vss sky130_fd_pr__nfet_01v8 w={ws} l=0.15 ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)}
xref bottom gref vref vss sky130_fd_pr__nfet_01v8_lvt w={wr} l=0.15 ad={0.29*wr} as={0.29*wr} pd={2*(wr+0.29)} ps={2*(wr+0.29)} $ LVT and wide, the gate sees only vdd - vref with the source at 0.8 V
xgnd bottom ggnd vss vss sky130_fd_pr__nfet_01v8 w={wg} l=0.15 ad={0.29*wg} as={0.29*wg} pd={2*(wg+0.29)} ps={2*(wg+0.29)}

* bottom plate to substrate, estimated
cbottom bottom vss {1e-15*n}
.ends

* One capacitor of weight 2n units: four halves, two flips
.subckt cdac1_bit topp topn vinp vinn gatep gaten vref up dn busy busy_ref late vdd vss n=1 ws=0.42 wr=0.42 wg=0.42 wn=0.42 wp=1.26
xup up busy busy_ref late up_hold_gnd up_hold_ref up_moved vdd vss cdac1_flip wn={wn} wp={wp}
xdn dn busy busy_ref late dn_hold_gnd dn_hold_ref dn_moved vdd vss cdac1_flip wn={wn} wp={wp}
xpa topp vinp gatep vref dn_hold_ref dn_moved vss cdac1_half n={n} ws={ws} wr={wr} wg={wg}
xpb topp vinp gatep vref up_moved up_hold_gnd vss cdac1_half n={n} ws={ws} wr={wr} wg={wg}
xna topn vinn gaten vref up_hold_ref up_moved vss cdac1_half n={n} ws={ws} wr={wr} wg={wg}
xnb topn vinn gaten vref dn_moved dn_hold_gnd vss cdac1_half n={n} ws={ws} wr={wr} wg={wg}
.ends

.subckt cdac1 vinp vinn gatep gaten topp topn vref track rst_top up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss

* Capacitors 16 8 4 2 1 1, halves of n cells. The ground switches of the three
* largest bits are 0.16 um a cell, so the bottom plates going to ground stay
* there while the vref-starting halves start. At 0.08 um a cell they were
* pulled up with the top plate, which still overshot by 67 mV at ff_hot.
xb5 topp topn vinp vinn gatep gaten vref up5 dn5 busy busy_ref late vdd vss cdac1_bit n=16 ws=1.6 wr=6.4 wg=2.6 wn=1.26 wp=3.78 $ vref switch 1 kohm at ss_cold, tau 0.35 ns on 336 fF
xb4 topp topn vinp vinn gatep gaten vref up4 dn4 busy busy_ref late vdd vss cdac1_bit n=8 ws=0.8 wr=3.2 wg=1.3 wn=0.84 wp=2.52
xb3 topp topn vinp vinn gatep gaten vref up3 dn3 busy busy_ref late vdd vss cdac1_bit n=4 ws=0.42 wr=1.6 wg=0.65
xb2 topp topn vinp vinn gatep gaten vref up2 dn2 busy busy_ref late vdd vss cdac1_bit n=2 ws=0.42 wr=0.8 wg=0.42
xb1 topp topn vinp vinn gatep gaten vref up1 dn1 busy busy_ref late vdd vss cdac1_bit n=1 ws=0.42 wr=0.42 wg=0.42
xb0 topp topn vinp vinn gatep gaten vref up0 dn0 busy busy_ref late vdd vss cdac1_bit n=1 ws=0.42 wr=0.42 wg=0.42

* Drive enables. Every drive switch opens when the top-plate reset closes at
* 0.5, so the flips can be cleared at 1.0 without a glitch and the bottom
* plates float up with the top plates meanwhile. late rises before busy there,
* or a moved switch would close for a moment as busy clears the holds. At the
* end of tracking busy falls about 0.3 ns after track, once the bootstrapped
* segments are off, and late another 0.2 ns later.
* busy starts only the ground-starting halves and busy_ref the vref-starting
* ones, about 0.25 ns later at ff_hot, so each top plate is pulled down first
* and approaches its level from below. Started together, the wide LVT vref
* switches ran ahead and the low side's top plate, which settles at vdd at
* overrange, peaked 110 mV above it at ff_hot.
xd1 track t1 vdd vss cdac1_inv l=0.3
xd2 t1 t2 vdd vss cdac1_inv l=0.3
xd3 t2 t3 vdd vss cdac1_inv l=0.3
xd4 t3 t4 vdd vss cdac1_inv l=0.3
xr1 rst_top r1 vdd vss cdac1_inv l=0.3
xr2 r1 r2 vdd vss cdac1_inv l=0.3
xbusy_b r2 track t4 busy_b vdd vss cdac1_nor3
xbusy busy_b busy vdd vss cdac1_inv wn=1.26 wp=2.52
xd5 t4 t5 vdd vss cdac1_inv l=0.3
xd6 t5 t6 vdd vss cdac1_inv l=0.3
xlate_b rst_top track t6 late_b vdd vss cdac1_nor3
xlate late_b late vdd vss cdac1_inv wn=1.26 wp=2.52
xd7 t6 t7 vdd vss cdac1_inv l=0.3 $ as the chain, two stages more for busy_ref
xd8 t7 t8 vdd vss cdac1_inv l=0.3
xbusy_ref_b r2 track t8 busy_ref_b vdd vss cdac1_nor3 $ as busy_b
xbusy_ref busy_ref_b busy_ref vdd vss cdac1_inv wn=1.26 wp=2.52 $ as busy, same load

* Top-plate reset; opening it is the sampling instant. It is wide so that it
* holds the top plates near vdd while the bottom plates move to the input at
* 1.0. The driver's weak pull-up opens it slowly, which cuts its charge kick
* at the sampling instant from about 60 to 20 mV at ff_hot. At l = 0.15 the
* reset leaked 80 to 450 nA at ff_hot, more as the plate fell from vdd, and the
* held residue decayed by 0.28 % a period during the decisions. 38/0.18 um has
* the same on-resistance and about 66 times less leakage slope.
xrst rst_top rst_b vdd vss cdac1_inv wn=6.72 wp=1.68
xresetp topp rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.18 ad=11.02 as=11.02 pd=76.58 ps=76.58
xresetn topn rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.18 ad=11.02 as=11.02 pd=76.58 ps=76.58

* wire loads, estimated until drawn
cwtopp topp vss 30f
cwtopn topn vss 30f
cwbusy busy vss 20f
cwbusy_ref busy_ref vss 20f
cwlate late vss 20f
.ends
