Design failures
===============

Each failure met while building the converter, with its cause and fix.

Wide d_cosim output vectors
---------------------------

The first wrapper had one 49-bit output vector. In ngspice the track, reset
and precharge controls then toggled once a conversion, in step with valid.
The shim that ``ngspice vlnggen`` compiles tests each output bit with
``1 << i`` on a 32-bit int, so bits 32 to 48 aliased onto bits 0 to 16. The
fix splits the outputs into two vectors of 20 and 29 bits. vlnggen lists the
vectors in its ``outputs.h`` in the order d_cosim connects them, and the
Makefile compares that file with the expected order, so a reordering fails
the build instead of crossing the controls.

Sequencer reset state
---------------------

The sequencer's own testbench found en2 low and rst2 high during reset, while
every other control held its phase-0 value. Phase 0 is the state after reset,
so both now reset to their phase-0 values (en2 high, rst2 low).

Stage-1 vref switches too weak at ss_cold
-----------------------------------------

The first residue-path run at ss_cold left 22 LSB of the stage-1 MSB move at
its comparison, against 0.1 LSB at tt. The NMOS switch to vref sees only
vdd - vref = 0.91 V of gate drive with its source at 0.8 V. A 1.9 um LVT
device measured 3.4 kohm at ss_cold (1.25 kohm at tt), a regular device over
20 kohm. The vref switches are now LVT devices of 0.4 um per 20 fF cell
(6.4 um on the MSB half) in stage 1 and 2.2 um on the 85 fF stage-2 MSB half.
The MSB move now leaves 0.37 LSB at ss_cold and the stage-2 MSB 0.06 LSB.

Residue amplifier compression
-----------------------------

At the plan's gm/Id of about 13 the pair compressed the gain by 6.6% (tt)
and 8.9% (ss_cold) at an 85 mV residue, which a corrected stage-1 decision
error can reach. The pair now runs near gm/Id = 10 at tt (LVT, 3/0.5 um,
about 48 uA of tail), which keeps the compression under 4% there.

Comparator hysteresis
---------------------

With the StrongARM's latch nodes wired straight into a NAND set-reset latch,
a 0.5 mV input failed after an opposite decision at tt, because the latch's
input load depended on the decision it held. An inverter on each latch node
gives both sides the same load, and 0.25 mV now resolves after a 5 mV
opposite decision.

Current DAC that did not track the amplifier
--------------------------------------------

The first reference loop used a regular NMOS at gm/Id 15 while the pair is
LVT at gm/Id 10, so the DAC gave 41 uA at every corner while the amplifier
needed 44 to 71 uA. The loop's gm devices are now LVT at the pair's length
and current density, and the gain at code 32 spreads from -11% (ss_cold) to
+16% (ff_hot), inside the DAC's span.

Reference loop instability and slow settling
--------------------------------------------

With only a filter on the switched-capacitor node the loop oscillated,
because the filter shorts the resistor at high frequency where the loop gain
is about 4. A capacitor on the PMOS gate now sets the dominant pole. The
first loop also took several hundred ns to settle from a generic start, and
with large filter and bias capacitors the DAC current during an enable pulse
depended on how long ago the previous one was. The residue path then showed
the gain rising with time instead of with the code. The filters are now
smaller, each corner's converter runs start the loop at its own settled
levels, and the residue path runs the sequencer's timing with a warm-up
frame, so its gain curve is smooth.

Code changes that disturbed the DAC bias
----------------------------------------

The first DAC switched each bit's sink gate between the bias line and
ground. Every code change pulled charge off the bias line and gave gain dips
of 3.6% at codes 8, 24, 40 and 56. The bits now switch the sink drains and the
gates stay on the bias line.

Time step of the residue-path runs
----------------------------------

A keyword argument for the transient's time step was shadowed by a local
variable in the residue-path deck, so its runs went out with ``.tran 115``,
a 115 s step, and ngspice chose its own largest step. The gain and accuracy
runs of that build were discarded. The argument is now ``timestep``.

Current-DAC gain step above 0.9%
--------------------------------

With I = Iunit * (88 + code) and the gain near I^0.74, the step from code 0
to 1 is 0.96 to 0.99% over the corners (gain bench), above the plan's 0.9%.
One attempt raised the base to 100 units and cut the bias copy to 0.9 of the
loop current. The gain at code 32 then rose by about 5% instead of holding,
ff_hot's best code fell to 1 (gain 7.92 at code 0) and its largest step grew
to 1.22%, so the change was taken back. The step stays on the pending list.

Current-DAC steps above 1.35 %
------------------------------

With 0.5/1 um sinks the largest current step between neighbouring codes was
1.53 to 2.36 % over five seeds against 1.35 % (dac_mismatch bench,
schematic), and 1.48 % without mismatch. Besides the units' mismatch, the
sinks of an off bit sat in triode with their drains at ground. The charge
that the sinks hand to the bias line when en rises therefore grew with the
code, and the capacitor balanced at code 32 left the curve bent (span 2.08
where the unit counts give 1.72). An off bit now steers its sinks into a
spill follower during en, so every sink makes the same move at every code,
and a MOS capacitor of the sinks' length on the bias line, driven against
en, takes that charge back. The units are 0.5/12 um, with 84 base units and
four bias copies into 32 diode units to keep start-up near 0.4 us.

The drawn DAC showed three more effects, each at the steps where bit 0 or a
carry changes. The first spill node sat at vdd behind NMOS switches that
could pass only about 1 V, so the idle drains crept up through the window
and coupled into the common side (3.5 to 5.1 %, extracted, 0.5/16 um
units). The spill node is now an NMOS follower a threshold below vdd. Then
the common and drain5 tracks, side by side through every row, had 114 fF
between them, and neighbouring drain tracks now have a vss shield between
them. Last, the tail was still charging the common side when the window
opened. 0.5/16 um units met the row on the schematic (1.19 to 1.22 %) but
not drawn, where their channel charge slowed the tail and bit 0 carries
about 20 fF of wiring for its one unit. 0.5/8 um units settled in time
(1.27 % nominal, extracted) but one schematic seed gave 1.37 %. With
0.5/12 um units the drawn DAC gives 1.23 to 1.25 % over the five seeds.

The balance capacitor's driver first had a fast pfet. When en falls the
drains take about 10 ns to come down, and the fast release doubled the
bias line's swing (108 against 57 mV peak to peak) and raised
reference_ripple to 0.65 and 0.88 mV at tt and ff_hot (extracted). The pfet
is now 0.42/1 um, and the ripple is 0.33, 0.29 and 0.27 mV at tt, ss_cold
and ff_hot.

On the residue path the gain steps between neighbouring codes are uneven:
1.7 % from code 20 to 21 at tt and 2.6 % from 28 to 29 at ss_cold (trim
bench, extracted), against about 0.7 % for one unit, while no current step
in the dac_mismatch bench exceeds 1.25 %. The long units' gate load gives
the bias line a time constant of about 130 ns, and the residue path starts
it from the reference run's average level and measures within the first
microsecond. At ss_cold the bias line averaged 0.879, 0.887, 0.890, 0.891
and 0.892 V over frames 1 to 5 of the trim search, a drift of a few percent
of current across the frames being compared. The residue path now runs four
warm-up frames instead of one. At ss_cold the 64-code gain curve's largest
step is then 0.70 % and the trim search's steps 0.28 and 0.58 % (gain and
trim benches, extracted, design runs). With the half-current loop the
settling took longer, and the trim search and the converter benches'
prediction now run eight warm-up frames (see the loop's power note).

Analog power over budget
------------------------

With the long-unit DAC the analog power at tt rose from 163.1 to 221.5 uW
(sine bench, CI run of the long-unit DAC), over the analog side's 200 uW share
of the 500 uW power row, which leaves the logic about 250 uW after routing.
Supply meters on each block of a dc run at tt (design run) put 96 uW in the
DAC, and in it 50 uW in the constant-gm loop: 15 uA in the gm device and its
degenerated side, and 12 uA in the four bias copies. The balance capacitor's
charge, the idle sinks' current into the spill follower and the phase
generator took the rest.

Attempts:

1. One copy into eight diode units (with eight dummy sinks to fill the
   array's rows) brought it to 203.5 uW, still over, and the bias line then
   took 2.0 to 2.3 us to start against the 2 us row, and the window charge
   spread 2.3 to 3.1 % against 0.1 % (startup and reference_stability
   benches, extracted).
2. Two copies into 16 diode units (schematic, tt) cut 8 uW and started in
   0.88 us, too little on its own; one copy with a start-up boost copy
   switched by the start node still took 1.94 us and spread 2.0 %.
3. Half the loop current: the gm device and the degenerated side's fingers
   have half a pair finger's W/L at half the current, so they keep the
   pair's current density, the switched capacitor gives twice the
   resistance, and the four copies at half the current feed 16 diode units,
   so the sinks' unit current stays. Four effects followed, each mended:

   - The enable's kick on loop_p moved loop_n twice as far (ripple 0.60 mV
     at tt, extracted); the loop capacitor went from 14 to 22 um, 0.24 mV.
   - With 20 halves the trim code fell from 20 to 8 at tt, because the
     switched capacitor's node keeps its wiring; 18 halves trim at 21, 27
     and 10 at tt, ss_cold and ff_hot (trim bench, design runs, 0.75/0.5 um
     fingers), and at 23, 31 and 8 with the 1.5/1 um fingers below (gain
     bench, design runs, extracted).
   - Three copies into 12 diode units would save another 3 uW but let the
     window charge spread 0.13 % (schematic, tt), so four stay.
   - With half a pair finger's width (0.75/0.5 um) the trimmed gain spread
     twice as far over the five seeds (gain at code 32 from 8.10 to 9.53
     against 8.37 to 9.10), and one seed trimmed at code 0 with 0.78 %
     (trim bench, tt, extracted). The fingers are now 1.5/1 um, the pair's
     width at twice its length, four times the area: 7.61 to 8.36 at code
     32, trimmed within 0.40 % at codes 23 to 42 with eight warm-up frames
     (0.87 % with four).

   The analog power at tt is now 195.0 uW (sine bench, design run, extracted
   amplifier and DAC), SNDR 61.88 dB.

Amplifier headroom at slow, hot and low supply
----------------------------------------------

At ss, 125 C and 1.71 V, a crossing inside the specification's ranges, the
gain on the residue path rose only to 6.80 at code 18 and then fell with more
current, to 3.40 at code 63. The outputs start at vdd and fall by about
I * t / 2C, and with 145 fF integration capacitors they ended the window near
0.55 V, so the drain switches and the pair left saturation. More tail current
then gave less gain. The integration capacitors are now 512 fF a side. The
code-domain gain does not depend on them, because the stage-2 steps share the
node, and the trim bench at that crossing now finds code 21 at 0.23% from 8
(schematic run of the trim bench at ss_hot_low in signoff/crossings.toml).

Reference loop ringing at fast, cold and high supply
----------------------------------------------------

At ff, -40 C and 1.89 V, a crossing inside the specification's ranges, the
constant-gm reference never settled: loop_n averaged over a clock period
moved 28.9 mV peak to peak, against under 0.2 mV at every other corner, and
the gain on the residue path jumped between neighbouring frames. The
regular-VT start-up sense device sat near its threshold there, so the start
node stayed at 0.59 V and the start device kept 76 nA (14% of the branch
current) flowing into the loop. That second path had enough gain to ring at
every enable edge. The sense device is now LVT, the start device is
0.42/0.5 um against leakage, and the start node sits under 8 mV at every
corner and crossing. The loop devices were resized at the same time (below),
and an .ac check of the loop with the switched capacitor as its equivalent
resistor keeps the loop gain under 0.46 at every frequency at all twelve
corners and crossings (reference_stability bench and .ac decks, schematic).

Current DAC tail spread under mismatch
--------------------------------------

The first mismatch runs of the amplifier's offset showed the tail current at
code 32 spread from -47% to +33% over five seeds, beyond the DAC's span. The
constant-gm loop's two 0.42/0.5 um devices (about 12 mV of threshold spread
each) set the current through a voltage of about 45 mV across the switched
capacitor, at a 4:1 density ratio. The loop's gm device is now one 1.5/0.5 um
finger of the amplifier's pair, and the degenerated side is four such
fingers at a quarter of the current, a 16:1 density ratio. The tail at code
32 now spreads from 41.9 to 51.5 uA over the same five seeds (dac_mismatch
bench, schematic). The loop draws about 20 uA, against 5.6 uA before.

Extracted current DAC too slow to simulate
------------------------------------------

Put back extracted, the current DAC turned every run that holds it several
times slower: the reference settling run went from 25 s to 567 s of one core
and a residue-path frame from 33 s to 79 s. Magic extracts each of the
array's 151 sink units, their dummies and the 48 switched-capacitor units as
devices of their own, 368 in all against 67 in the schematic. make layout now
folds Magic's netlist (barley/netlist.py): devices of one model and size on
the same nets become one instance with m and mult equal to their count, as
the schematic writes them, shorted dummies are dropped, and every extracted
capacitor is kept. signoff judges the folded netlist through the block's
extracted key, which must match the schematic and hold Magic's capacitance.
A 1 us run of the reference then took 17 s against 102 s unfolded.

Gain curve moved by the drawn switched capacitor
------------------------------------------------

Put back extracted, the switched-capacitor node of the constant-gm loop
carried about 18 fF of fringe and wiring beyond its 48 MIM halves (127 fF),
and the loop's gm, and with it the gain, rose by the same share. The trim
code at ff_hot fell to 0 and a mismatch seed at tt fell off the bottom of the
DAC (gain 8.77 at code 0). The capacitor now has 40 halves. On the extracted
blocks the trim bench then finds code 27 at tt, 4 at ff_hot, 52 at ss, 125 C,
1.71 V and 18 at ff, -40 C, 1.89 V (design runs of the trim bench). The
fringe is real for the gain only as far as the stage-2 array's units do not
carry the same, so the count was set on the drawn block, not on the
schematic.

Stage-1 top plates over the device rating
-----------------------------------------

When tracking started, the stage-1 bottom plates stepped from their last
state to the input while the 4 um PMOS reset held the top plates, and the
top plates overshot to 2.49 V at tt and 2.55 V at ff_hot (topplate bench,
schematic), over the 1.95 V that the kit's 1.8 V devices are rated for. The
reset's time constant on the top plate was about 1.2 ns, the bootstrapped
gate rose in about 0.3 ns, and the flips clearing at 1.0 glitched the hold
switches on. The drive switches now all open when the reset closes at 0.5,
the reset is 32 um wide and opened gently, and the bootstrap's top switch is
0.42/0.7 um so the gate rises over about 5 ns. The top plates now peak at
1.84 V at tt and 1.93 V at ff_hot, and the sample still settles to under
0.006 LSB. The two peaks left at ff_hot are the reset's charge kick at 6.5
and the array going to its initial state at 7.0, where the vref switches
are faster than the ground switches. Of the attempts, a 16 um reset alone
gave 2.11 V at tt, 32 um with the drive switches opened at 0.5 gave 1.96 V,
and returning the bootstrap's switch gate to the boot capacitor latched the
switch off for large inputs.

Bootstrap switch off for large inputs
-------------------------------------

While holding, the gate of the bootstrap's top switch returned to the top
of the boot capacitor. From there it conducted whenever the input passed the
PMOS threshold, turned the top switch off and left the segments' gate
floating for inputs above about 1.2 V. It now returns to vdd.

Comparator offset under mismatch
--------------------------------

Over five mismatch seeds the comparator's offset reached 46 mV at tt and
38 mV at ss_cold, nearly all of stage 1's 32 LSB of redundancy. The kit's
combined models multiply the threshold spread of short devices by geometric
factors on top of the area law (about 2.6 times at 0.84/0.15 um and 1.7
times at 3/0.15 um), and the 0.84/0.15 um latch devices added about half as
much as the pair. The pair is now 8/0.3 um and the latch NMOS 2/0.3 um. The
offset is at most 11.2 mV at tt and 9.6 mV at ss_cold, and the decision for
1 mV takes 0.84 ns at ss_cold, against 0.78 ns before (comparator_offset
bench, schematic, five seeds). The two comparators now draw about 37 uW.
The bench's largest step is 9 ps, because 10 ps divides the clock period
and ngspice stopped with a time step too small at the clock edges at
ss_cold.

Offset read as gain
-------------------

The gain bench and the first trim search read G from one residue of -16 LSB,
so any offset of the residue path reads as a gain error of offset / 16. Under
mismatch the amplifier's offset of 1 to 6 LSB then spread the trimmed gain
by up to 35%, and on the extracted blocks at ff_hot even the nominal path has
an offset of about 1.4 LSB (transfer bench, CI run), which put the code that
the converter benches predicted about 9% high (gain 8.73 at code 17, against
code 4 from the two-sign trim bench). The trim search, the converter
benches' prediction and the 64-code gain bench now take G as the slope
between -16 and +16 LSB. The gain bench runs every code at both residues,
now in two runs of 32 codes.

Enable edge on the loop node
----------------------------

On the extracted current DAC, loop_n averaged over each clock period moved
6.2 to 7.6 mV once a conversion at every corner and crossing, against 0.05 to
0.25 mV on the schematic. Removing the extracted capacitors one by one from
the netlist showed the cause: 0.73 fF from en_b to loop_p, where the en_b
route to the balance capacitor ran on metal 4 beside the loop_p route for
about 11 um. A 1.8 V edge on it kicked the loop's PMOS gate by about 6 mV. The
loop_p route now runs on the highest metal-4 level with the bias and sc_node
routes between it and en_b (0.02 fF left), and the loop capacitor went from
10 x 10 to 14 x 14 um, which halves what the bias line still couples through
the mirror. The ripple is 0.29, 0.35 and 0.22 mV at tt, ss_cold and ff_hot
and 0.23 to 0.36 mV at the nine crossings (reference_stability, extracted
DAC, design runs). With the kick gone the window current at code 32 fell from
73 to 71 uA at tt, so every corner trims a few codes higher.

Input step before the segments open
-----------------------------------

The DC and overrange benches moved the input with a 1 ns edge starting at
7.0, the clock edge on which track falls. The segments open only a logic
delay and the bootstrap's turn-off later, so the bottom plates followed the
first part of the step while the top plates floated. A 0.5 V step a side
pushed one top plate to 2.15 V at ff_hot, its 32 um reset PFET conducted
backwards and took about 3 mV of the sample. The conversion that suffered was
the one whose tracking the step ended: the mid-scale conversion after +1.0 V
read 509 because the step to -1.0 V began at its own 7.0 (overrange bench,
ff_hot). The converter needs its input held until the segments open, as the
plan's timing has it. The benches now move the input one period after the
sampling instant, at 7.5, and the mid-scale conversions read 513 and 513 at
ff_hot and 512 and 512 at ss_cold (overrange bench, design runs, extracted
amplifier and DAC). The hold time is in the README's use section.

Drawn loop at the new sizes
---------------------------

Two layout slips met while the loop was resized, both caught by the LVS
match in ``make layout``:

- With 0.75 um fingers the degenerated side's loop_p and sc_node met2 tracks,
  placed 0.3 um inside each edge, landed 0.15 um apart and shorted the two
  nets. The tracks now sit 0.16 um inside each edge, their via pads 0.14 um
  apart even on 0.75 um fingers.
- With 18 switched-capacitor halves on rows of eight, the short last row held
  columns 0 and 1 only, missed the exit column 2 that carries the top plates
  down to sc_top, and floated. The rows are now nine long, and the script
  asserts that a short last row reaches the exit column.

CI over its half hour
---------------------

The whole sign-off took 39.6 minutes on 8 cores against 30 (CI run of
ff0e121). Sixteen copies of one residue-path run on the 8 cores took 2.1 times
as long as eight copies (design run), so running fewer jobs at once would not
help: CI is bound by the total simulation work, and the converter and
residue-path runs are most of it. Attempts:

1. KLU as the linear solver on the converter, residue-path, top-plate and
   array-weight decks: the same figures to six or seven digits for a fifth to
   a quarter less CPU a run. On the current DAC's mismatch deck it ran more
   than ten times slower, and on the reference stability deck it moved the
   window spread, so those keep the default solver.
2. The gain bench in two runs of 32 codes instead of four of 16, and the
   amplifier's transfer inside the gain bench at its best code, which saves a
   reference run and a trim search a corner.
3. A larger time step (500 ps and 1 ns largest step) and Gear integration on
   the trim search's first run: no faster, and Gear moved the gain by 0.1 %.

CI then took 33.8 minutes (CI run of ceb1bf6), still over. Part of the saving
went into eight warm-up frames for the trim search and the converter benches'
prediction, which the half-current loop needs (see the loop's power note).
Each converter bench still finds its own trim code first, in a residue-path
run of 15 frames before its conversions.

On the next machine the same CI took about twice as long, and a frame of the
residue path cost about 20 s of one core with every core busy (trim bench at
tt, five samples: 60 core-minutes). The gain bench's 64-code sweep was the
largest single part, so the residue_gain row is now judged on the trim search's
codes and the sweep is a make target (``make gain-curve``). What else was
tried on the way down, each on a design run at tt:

4. Starting the trim search's second run from the loop levels that its first
   run ended on, with two warm-up frames instead of eight. The first code read
   1.2 % low and the third 0.3 % low against eight frames from the reference
   run, so the end levels are no better a start than the reference run's. A
   30-frame run at code 32 from the reference levels showed why: the four
   levels that the runs start from are within 0.7 mV of the core's own, but
   the bias line dips 6 mV after the first window and recovers with a time
   constant of about three frames, and the gain follows it (2.8 % low in the
   first frame, 0.12 % after eight). The state that settles lies in nodes of
   the DAC that no run sets. Not kept.
5. ``.save`` of the four measured nodes, and ``bypass=1``: the same CPU time
   within 3 %, because BSIM4 evaluation of the core's 531 transistors is 77 %
   of it (ngspice's own counters on one frame). Not kept.
6. The reference run with a 0.2 us ramp and 2 us in all instead of 1 us and
   4 us: the loop levels agree within 0.05 mV at tt and ss_cold and the bias
   within 1.5 mV, for 17 % less CPU a reference run (64 against 53 s). About 5
   core-minutes over the whole CI, so not taken for now.

With the supply-rejection records at three phases (120 conversions) CI took
51.2 minutes on 8 cores and about 394 core-minutes (CI run of 6518166), for
202 conversions and 495 frames. The conversions cannot meet their budget of
150: the locked rows and the three records of 16 at two corners need 160
before fill. The first run of this step, with the supply-rejection bench
running three of its four records at once, took 63 minutes.

Start-up bench load
-------------------

Once the start-up bench held its steady copy against the switched
capacitor's design value, that copy read only 0.874 of it at ff, 125 C and
1.89 V with passives high. Each copy drove 25 kohm from its supply, so at
76 uA the tail fell to about 0.3 V and the sinks left saturation. The load is
now 15 kohm, which holds the tail near 0.75 V at the largest current, and the
steady copy reads 1.02 to 1.07 of the design value at every corner and
crossing (startup bench, design runs, extracted DAC). bias_startup moved
from 574, 669 and 133 ns to 567, 645 and 102 ns at tt, ss_cold and ff_hot.

Top plates over the rating at overrange
---------------------------------------

The overrange rows drive +-1.0 V differential, and there the low side's top
plate settles at vdd itself after the array's initial state. With every half
starting at once at 7.0, the wide LVT vref switches ran ahead of the ground
switches, and the top plate peaked at 2.014 V at ff_hot (topplate bench at
0.5 V a side, schematic array) against the 1.95 V rating. The ground-starting
halves now start first and the vref-starting ones about 0.25 ns later, from
their own enable busy_ref, and the ground switches of the three largest bits
are twice as wide. The peak at 7.0 is gone below the one at the start of
tracking, and the bench reads 1.930 V at ff_hot, 1.932 V at ff_cold_high and
1.944 V at ff_hot_rchigh (make test on e8a5da7). stage1_settling at ss_cold
moved from 0.324 to 0.367 LSB and the overrange rows still clip and recover
exactly. The extra hold gates cost power (design note). Attempts:

1. The start order alone: 1.969 V. The fast vref halves still lifted the top
   plate and pulled the ground-going bottom plates back up to about 0.27 V
   through their capacitors, because ground switches of 0.08 um a cell could
   not hold them.
2. The start order with a pull-up of a third on the vref holds' driver:
   1.947 V at ff_hot, with no margin for the crossings and a slower initial
   state at ss_cold. Not kept.
3. The start order with the ground switches of the three largest bits at
   0.16 um a cell: kept.

Top-plate reset leakage at ff_hot
---------------------------------

dc_levels read exactly its 2 LSB limit at ff_hot (34 for 32 and 990 for
992) and 0 at tt and ss_cold. The 32/0.15 um reset PFETs, with gate and
source at vdd, leaked 80 nA at ff_hot with the plate at 1.8 V, 205 nA at
1.45 V and 454 nA at 1.1 V (0.1 nA at tt), about 0.49 uA/V against 1.14 pF
of top plate. The held residue therefore decayed by about 0.28 % a period
during the decisions, and the error built up along the SAR path as
-0.0028 times the sum of the six held residues (probe runs of the residue
path on each level's own decisions, schematic array). The reset is now
38/0.18 um, with the same on-resistance (95 ohm at ff_hot, 119 ohm at
ss_cold) and about 66 times less leakage slope. The reset's charge kick at
6.5 is left, which expands the codes by about 0.0011 times the first residue
at ff_hot and 0.0006 at tt, up to 0.55 LSB at the ends of the range. In a
whole-converter run at ff_hot the eight levels then read 31, 192, 352, 511,
512, 672, 832 and 993 (design run, schematic array), and dc_levels reads
1.0 LSB at ff_hot (make test on e8a5da7).

Current-DAC sinks out of saturation
-----------------------------------

At ss, 125 C and 1.71 V the pair's common source sits near 0.35 to 0.4 V, and
the 0.5/12 um sinks held their current only from about 0.65 V: with the tail
pin held by a source the window current read 62.8 uA at 0.35 V, 70.9 at
0.5 V and 73.2 at 0.8 V (code 35, extracted DAC). With the tail pin held at
0.8 V, 50 mV less vdd moved the current only 0.04 %, so the PMOS copies and
the loop mirror are not the problem. On the residue path the trimmed gain
fell 1.18 % for 50 mV less vdd (8.003 to 7.909 at code 35). The sinks are
now 0.75/12 um, which lowers their overdrive by a fifth at the same current.
The step error between codes depends on the length alone at a given current,
so dac_step does not move (1.22 to 1.31 % over five seeds). The change for
50 mV is now 0.59 % at code 35 (trim probe) and 0.78 % at the trimmed code 25
(trim_supply, make test on e8a5da7). That figure compared a fresh run at the
lower supply with the trim search's gain, and runs differ by up to 0.16 %;
with both gains from the same single-code run at each supply it reads 0.99 % at code 27, just inside
the 1 % limit (CI on 946961b). At 1.0/12 um it was 0.33 %, for twice the
gate area on the bias line. The wider sinks cost 5.8 uW at tt, and
reference_window_spread at ss_cold_rclow went from 0.077 to 0.1004 %,
just over its 0.1 % limit, in the same step that moved the pair's gates in
that bench to the real top-plate level.

Fixing the sinks raises the gain wherever they were in triode, and they were
in triode at slow and cold corners as well. At ss, -40 C, 1.71 V with
passives low the gain at code 0 rose from 7.90 to 8.27 (8.5 at 1.0/12 um),
so that crossing, which trimmed at code 2, now cannot reach 8. At ff, 125 C,
1.89 V with passives high the gain at code 63 rose from 7.74 to 7.95. Both
crossings can trim within 1 % only while the gain at code 0 of the first
over the gain at code 63 of the second stays under 1.020. That ratio was
1.021 with 0.5 um sinks, and is 1.041 with 0.75 um (trim probes, extracted
DAC). The narrow sinks therefore hid part of the gain error of the next
note.

Analog power over its share again
---------------------------------

After the top-plate and sink mends the analog side drew 207.6 uW at tt (sine
bench, make test on e8a5da7), over the 200 uW that the logic's budget leaves
it. Supply meters inside the current DAC on one sine run at tt (design run,
extracted DAC) put 16.9 uW in xbalance's driver, which must give the channel
charge of a 30/12 um MOS capacitor back to vdd once a conversion, 16.5 uW in
the spill follower, which feeds the idle sinks during the window, 25.1 uW in
the loop and its copies and 12.3 uW in the phase generator. The balance
capacitor grew with the sinks. The fixes are in the stage-1 array and the
clock buffer, where no row needed the width (stage1_settling at ss_cold
moved from 0.367 to 0.378 LSB, CI on 946961b):

1. The two hold gates of each flip, which drive one switch each, at half the
   bit's gate size: 2.5 uW less (same meters).
2. The clock buffer's second stage at 1.5/3 um instead of 3/6 um into its
   47 fF line: 5.5 uW less, with edges of 216 and 136 ps rising and falling
   against 110 and 77 ps at tt. The slower edges also lowered the
   residue-path gain by 1.8 % at ff_hot (8.062 to 7.914 at code 2 and 9.542
   to 9.380 at code 32, trim probes with only the buffer changed), while
   the reference run's levels moved by only 1 mV on bias. So the gain
   depends on the clock line's edges, whose wire load is still an estimate,
   and every trim code moves up by about three. With only the DAC's clock
   taken from a source of 100 ps edges, the gain returned to 8.062 and
   9.542, so the dependence lies in the DAC's phase generator and switched
   capacitor; which of their edges carries it was not isolated.

Together the meters read 199.5 uW over the same conversions, against 208.3
before. The sine bench's own figure is in the design note.

Bias line slower with the wider sinks
-------------------------------------

reference_window_spread read 0.1004 % at ss, -40 C, 1.71 V with passives low
against its 0.1 % limit. It read 0.077 % there (make crossings on ceb1bf6)
before the sinks went from 0.5/12 to 0.75/12 um and the bench moved the
pair's gates to the real top-plate level. A reference run of 8 us with the
window charge and the bias line printed at every conversion (extracted DAC) shows no steady spread
but a settling tail: the bias line approaches its level with a time constant
of about 365 ns, so the window charge still rises by 0.09 % over the ten
conversions that the row reads, 3 to 4 us after the supply ramp began. The
line carries the gates of 163 units of 0.75/12 um and xbalance, and only the
four copies into the diode units drive it. A fifth copy into 20 diode units
read 0.077 % (the row's own 4 us run with the two groups edited in the
extracted DAC),
for 2.7 uW more at tt. It is not built: 20 diode units make 41 pairs in the
upper half of the point-symmetric array, which its rows of four pairs cannot
hold without a row of dummies, and it would take the analog side over its
share again (about 202 uW on the same meters).
The row stays in signoff/pending with this figure.

Gain outside the DAC's range at the passive crossings
-----------------------------------------------------

ss at -40 C and 1.71 V with passives low trims at code 2 and ff at 125 C and
1.89 V with passives high reaches only 7.75 at code 63. The plan asks for
codes 6 to 54 at every corner. The two terms were measured on the drawn DAC
(trim probes on the residue path at codes 8, 32 and 56, tt, extracted):

* The switched capacitor's clock alone at 0.8 and 1.25 times 160 MHz, which
  changes its resistance with no parasitic change: the gain at code 32 goes
  as the 0.75 power of f (0.82 at code 8, 0.69 at code 56). This is the
  loop's gm R law in moderate inversion.
* The 11.5 fF of extracted wiring on sc_top removed: the gain at code 32 fell
  16.8 %, from 8.36 to 6.95, so the wiring holds about a fifth of the node.

From cap nominal to cap high at tt these give about -6.4 points from the gm R
law and -4.0 points from the wiring. Across the whole capacitor range the gm
R law alone spreads the gain by about 0.14 in ln G at tt and 0.19 at
ff 125 C, and codes 6 to 54 span only about 0.30. With no wiring at all the
two crossings would still be about 0.32 apart, so cutting the wiring cannot
bring them inside the window alone. Attempts:

1. xgm and xgm_wide at 0.75/2 um, four times the pair's current density,
   which in the EKV model brings the exponent near 1: the loop current rose
   so far that the gain at code 8 went from 7.35 to 11.7 at tt and fell with
   the code at ff 125 C with passives high (8.06, 7.17 and 5.90 at codes 8,
   32 and 56), as the amplifier left its range. Centring it again needs about
   ten switched-capacitor halves, twice today's wiring share. Not kept.
2. The exit column of the switched capacitor beside its switches: the
   wiring fell from 11.5 to 10.3 fF. The rest is the array's own straps over
   its bottom plate. Not kept, as it moves the gain about 1 %.
3. Wider sinks (previous note): they widen the spread.
4. A smaller density ratio in the loop. As the ratio K falls, gm R tends to
   ln K at every inversion level, so the law should flatten. With K = 4
   (xgm_wide one finger) and twice the switched capacitor (36 halves, and
   5 fF more wiring estimated for them) the gains at codes 8, 32 and 56 were
   8.26, 9.33 and 10.24 at tt, 9.05, 10.52 and 11.89 at ss_cold_rclow and
   7.45, 8.01 and 8.31 at ff_hot_rchigh (trim probes on the extracted DAC
   with the two devices edited, hsa mode). At code 32 the two crossings came
   from 0.313 to 0.273 apart in ln G, against about 0.10 more that codes 6
   to 54 need, and the gain at ff_hot_rchigh flattened from 0.156 to 0.110
   in ln G between codes 8 and 56, as its tail ran short of headroom. The
   loop's offset also grows as 1/ln K, about 2.5 times with xgm_wide at one
   finger (estimated from the kit's threshold spread, not simulated).
   Not kept.

The mend that remains is a reference that sets gm itself against the switched
capacitor instead of a current, reviewed in doc/design_review.rst. Until it
is built, gain_ss_cold_rclow and the trimmed-code rows stay in
signoff/pending.
