barley-pipe design note
=======================

barley-pipe is a 10-bit, 10 MS/s two-stage pipelined SAR converter on SKY130
at 1.8 V. A 5-bit stage with one redundant step resolves the coarse code on a
bottom-plate-sampled MIM array. Its residue is integrated for two clock
periods by an open-loop NMOS pair straight onto the 7-bit stage-2 array, and
the stage-2 SAR resolves it while stage 1 samples again. The design adapts
the converter of *A 12-Bit 80 MSamples/sec Pipelined SAR ADC* (Siddiqui,
PAF-KIET, 2016) from 55 nm at 1.2 V to SKY130 at 1.8 V, and this note lists
what we changed and why.

Signal path
-----------

The input is 1.6 Vpp differential at 0.9 V. While ``track`` is high the
bootstrapped segments connect every bottom plate to its input and the PMOS
reset holds both top plates at vdd. The sample is taken when the reset opens
at 6.5. At 7.0 the segments open and every bottom plate goes to its starting
level, so each top plate drops to vdd - alpha1 * (vin - 0.4 V).

Between 6.5 and the opening of the segments the top plates float and follow
the input. The input must therefore hold until the segments are open, about
0.75 ns after the clock edge at 7.0 at ff_hot and 1.5 ns at ss_cold (logic
delay and the bootstrap's turn-off, overrange bench decks). A large
step inside that window lifts one top plate above vdd, and its reset PFET
then leaks part of the sample (design failure notes). A band-limited input
moves far too little in that time to matter.

Both arrays use split capacitors. Every capacitor is two equal halves, one
starting at vref and one at ground, so the array starts at mid-code. A
decision moves one half on each side in opposite directions, so the top-plate
common mode never moves and each half switches at most once a conversion.

.. list-table:: Arrays
   :header-rows: 1

   * - Array
     - Capacitors (units a side)
     - Unit
     - Total a side
   * - stage 1
     - 16, 8, 4, 2, 1, 1
     - 40 fF, two 3 x 3 um MIM halves
     - 1.28 pF
   * - stage 2
     - 32, 16, 8, 4, 2, 1 and a fixed 1-unit dummy
     - 5.3 fF, two 1 x 1 um MIM halves
     - 0.34 pF

The stage-1 decisions s1 to s6 weigh 256, 128, 64, 32, 16 and 16 LSB. The
last stage-1 residue lies within +-16 LSB, and stage 2 covers +-64 LSB, so a
stage-1 decision error of up to 48 LSB is corrected digitally. The output
code is 512 + sum(sk * wk) + D2s, clipped to 0 to 1023.

Residue amplifier
-----------------

The amplifier's tail current runs from 13.0, with the pair's drains dumped to
vdd by PMOS switches. At 14.0 the dumps open and NMOS switches join the
drains (crossed, for a non-inverting gain) to the stage-2 top plates, which
were precharged to vdd. For exactly two periods (12.5 ns) the pair's
differential current discharges the plates, and the gain seen by the codes is
G = gm * t * alpha1 / C2. We define G by the codes: G = 8 means a stage-1
move of 16 LSB shifts D2s by 16, so G includes both arrays' attenuation.

The drain switches are on only while the tail current flows in the pair.
While stage 1 tracks, the pair's gates sit at vdd and its common source
floats, and without the switches both devices would join the stage-2 top
plates during the stage-2 conversion.

The outputs start at vdd and fall by about I * t / 2C during integration,
where C is everything on the node. At ss, 125 C and 1.71 V the pair's gm/Id
is lowest, so the tail current is highest, and with 145 fF integration
capacitors the outputs fell to about 0.55 V and pushed the drain switches and
the pair out of saturation. The integration capacitors are now 512 fF a side,
which roughly halves the fall. The stage-2 steps land on the same node, so
the gain seen by the codes does not change with this capacitance, and the
supply charge a conversion (I * t) does not change either.

The pair is an LVT device at L = 0.5 um running near gm/Id = 10 at typical.
The plan's moderate inversion (gm/Id 12 to 15) compressed the gain by 6.6% at
an 85 mV residue, which a stage-1 decision error can reach. At gm/Id = 10 the
compression stays under 4% there and the deviation from a line over the
normal +-21 mV residue is under 0.1 mV at the outputs.

Noise
~~~~~

The amplifier's noise is estimated from .noise with both drains held at the
middle of the output window, weighted by sinc^2 over the 12.5 ns window,
with the precharge kT/C added. On the extracted amplifier at tt (tail
54.8 uA, gm 255 uS) the window noise is 98.8 uV and the kT/C term 27.0 uV.
Almost all of it comes from the four pair fingers, 24.6% each (22.4% channel
thermal, 2.2% flicker). The drain switches add 0.7% each and everything else
less than 0.01%.

The white noise fits a gamma of 1.6 to 1.8 against the textbook 2/3. This is
the kit's model of the LVT device and not the circuit. A lone 3/0.5 um LVT
device at tt gives S_id / (4kT gm) = 1.70 at a drain voltage of 0.3, 0.6 and
0.9 V, and 1.67 to 1.77 for gm/Id from 3.6 to 12.6, so neither the pair's
saturation margin nor its inversion level explains it. The bin that covers
L = 0.5 to 1 um uses the model's second thermal-noise form (tnoimod = 1),
which sets this level. The same model gives 2.0 at L = 1 um and 2.7 at
L = 2 um, so a longer pair would not help. The estimate still leaves the
row with margin (102 uV against 200 uV). These figures come from the noise
bench of signoff/residue_amp.toml and its rerun with per-device output,
made while the block was drawn.

Bias and gain calibration
-------------------------

The tail current comes from a 6-bit binary current DAC on top of a fixed
base. Its reference is a constant-gm loop whose resistor is a switched
capacitor of stage-2 unit cells clocked at 160 MHz, so the reference's gm is
set by f * C_sc. The amplifier's input device copies the loop's gm device in
type, length and current density, so G follows the ratio C_sc / C2 and the
product f * t = 2, and the MIM corner should drop out of it. The current DAC
then trims what is left (device mismatch between the loop and the pair,
moderate-inversion curvature and the arrays' parasitics).

On the drawn DAC the MIM corner drops out only in part. In moderate inversion
the loop's gm R falls as its current rises, so the gain goes as the 0.75
power of f * C_sc at tt (0.69 to 0.82 over the codes), and about a fifth of
the switched capacitor's node is wiring that does not follow the MIM corner
(trim probes at tt, extracted). Between ss at -40 C with passives low and ff
at 125 C with passives high the trim code would have to run from below 0 to
past 63, against the 6 to 54 that leave room for mismatch. The mend is a
reference that sets gm itself against the switched capacitor, reviewed in
doc/design_review.rst and not built yet.

The background calibration loop is not built yet, so the sequencer loads the
current-DAC code from ``cal_init`` at reset and holds it. The transistor
benches search each corner's best code on the residue path alone and load
it.

Sequencer
---------

The sequencer is synthesizable SystemVerilog and runs inside ngspice through
d_cosim and Verilator. A free-running phase counter splits each conversion
into 16 periods, and every array, comparator and amplifier control is a
flip-flop. The sampling instant (rst_top) and the end of the precharge
(pre_b) fall on falling edges, so these two come from negative-edge
flip-flops. The code of the sample taken at 6.5 of conversion n is assembled
at 7.0 of conversion n + 1 and registered at 8.0 with ``valid``.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - First-cut figures (schematic)
   * - bootstrap
     - Boot capacitor (190 fF MIM, four times the gate load) charged to vdd
       while holding and placed between the input and the segments' gate
       while tracking. The gate pull-down is cascoded because the gate
       reaches vin + vdd. The top switch is weak (0.42/0.7 um), so the gate
       rises over about 5 ns and the bottom plates reach the input slowly
       enough for the top-plate reset to hold the top plates. Its gate
       returns to vdd while holding, so it turns on for every input.
     - gate at vin + 1.47 V while tracking at tt (first build; not measured
       again); tracking error under 0.006 LSB before the sampling instant
       (topplate bench, ff_hot)
   * - cdac1
     - Each half has an NMOS sampling segment on the bootstrapped gate, an
       LVT switch to vref and an NMOS switch to ground. The vref switch sees
       only vdd - vref of gate drive, so it is wide (6.4 um for a 320 fF
       half). Two NOR gates per flip keep the starting and the moved switch
       from overlapping, and the drive enables wait 0.3 ns after track falls
       for the segments to open. Every drive switch opens when the top-plate
       reset closes at 0.5, before the flips clear at 1.0, so the bottom
       plates float up with the top plates instead of kicking them. At the
       end of tracking the ground-starting halves start about 0.25 ns before
       the vref-starting ones, so each top plate reaches its level from
       below. The reset is a 38/0.18 um PMOS, opened gently by a weak
       pull-up. Its length keeps its leakage at 125 C off the held residue.
     - alpha1 0.947 at ss_cold; the MSB move leaves 0.38 LSB (ss_cold) at its
       comparison; top plates at most 1.93 V at ff_hot with +-1.0 V inputs
       (gain and topplate benches, CI on 946961b)
   * - comparator
     - StrongARM latch with an NMOS pair (8/0.3 um, latch NMOS 2/0.3 um), evaluating while clk is
       low and en is high, followed by inverters and a NOR set-reset latch.
       The inverters give both latch nodes the same load, which removed about
       0.5 mV of decision-dependent hysteresis.
     - offset at most 11.2 mV over five mismatch seeds at tt; decision in
       0.84 ns at ss_cold for 1 mV beyond the offset; about 280 fJ a
       decision at tt (comparator_offset bench, schematic, design runs)
   * - residue_amp
     - LVT pair 3/0.5 um, NMOS drain switches crossed for a non-inverting
       gain, PMOS dumps that hold the drains at vdd until integration, PMOS
       precharge (L = 0.5 um against leakage at ff_hot) and 512 fF MIM
       integration capacitors.
     - 85 to 120 uV rms input noise over the corners (noise bench); under
       0.1 mV deviation from a line over the normal residue
   * - current_dac
     - Constant-gm loop of 1.5/1 um LVT fingers, a pair finger at twice its
       length and half its current (one for the gm device, four for the
       degenerated side), with a switched capacitor of 18 stage-2 unit halves, a
       10 x 10 um filter and a 22 x 22 um loop capacitor, four bias copies
       into 16 diode units, a
       non-overlap phase generator, and an LVT-sensed start-up device that
       is off at every corner once the DAC bias is up. The DAC is
       I = Iunit * (84 + code) from 0.75/12 um sinks, wide enough to stay saturated
       at the pair's lowest common source. Each bit steers its
       sinks' drains to the common node or, while off, to a spill follower,
       so every sink makes the same move at every code and a code change
       does not disturb the bias line. A MOS capacitor of the sinks' length,
       driven against the enable, takes back the charge that the sinks hand
       to the bias line when the enable turns them on.
     - largest step 1.22 to 1.31 % over five seeds at tt (dac_mismatch
       bench); best codes 18, 27 and 4 at tt, ss_cold and ff_hot (gain
       bench); bias within 2 % 0.19 to 0.59 us after the supply ramp
       (startup bench: the DAC alone, enabled throughout at code 32 into
       15 kohm from vdd); ripple on loop_n 0.23 to 0.25 mV (reference_stability
       bench), all from CI on 946961b with the extracted DAC; a 50 mV
       supply step moves the trimmed gain 0.99 % at ss, 125 C, 1.71 V, both
       gains from the same single-code run at each supply (trim_supply bench, CI). Half the loop current
       brought the converter's analog power at tt from 221.5 to 195.0 uW
       (sine bench, design run)
   * - cdac2
     - The same split switching as stage 1 with 1 x 1 um MIM halves, a NAND
       and a NOR per flip, and an LVT vref switch of 2.2 um on the 85 fF MSB
       half.
     - the MSB move leaves 0.06 LSB at its comparison at ss_cold

Power
-----

The analog side draws 198.68 uW at tt and 10 MS/s (sine bench, CI on 946961b),
within the 200 uW that the logic's budget leaves it. Supply meters on each
block of one sine run at tt (conversions 2 to 9, code 17, design run with the
drawn amplifier and DAC, after the last circuit change) split it as below.
The tail current flows from vdd through the amplifier's precharge devices, so
it is counted in the amplifier.

.. list-table:: Analog power at tt
   :header-rows: 1

   * - Block
     - uW
   * - current DAC
     - 72.0
   * - comparators (both)
     - 34.6
   * - clock buffer
     - 31.2
   * - residue amplifier with the tail current
     - 29.5
   * - stage-1 array (switch drivers, delay chains, reset)
     - 19.5
   * - vref (both arrays)
     - 6.1
   * - stage-2 array
     - 3.4
   * - bootstrap circuits (both)
     - 3.2
   * - total over these conversions
     - 199.5

Meters inside the current DAC on the same conversions (with the earlier
clock buffer, 72.6 uW in the DAC) put 16.9 uW in xbalance's
driver, which returns the channel charge of a 30/12 um MOS capacitor to vdd
once a conversion, 16.5 uW in the spill follower, which feeds the idle sinks
during the window (46 units at code 17), 25.1 uW in the loop, its copies and
the start-up load, 12.3 uW in the phase generator at 160 MHz and 1.9 uW in
the enable buffers. The balance and the spill are the price of a kick on the
bias line that does not depend on the code.

The 0.75/12 um sinks and the stage-1 start order had taken the side from
194.8 to 207.6 uW (make test on e8a5da7). The hold gates, which drive one
switch each, are now half the bit's gate size (2.5 uW less), and the clock
buffer's second stage is 1.5/3 um instead of 3/6 um into its 47 fF line
(5.5 uW less, with edges of 216 and 136 ps against 110 and 77 ps at tt). The
slower clock edges also lowered the residue-path gain by about 1.8 % (design
failure notes).

Layout
------

The residue amplifier and the current DAC are drawn by short klayout.db
scripts (``layout/``) from straight shapes and a few device helpers, and
checked by signoff with the kit's KLayout deck, Magic's full rules, and Magic
and netgen for LVS. Every port is labelled on metal in the top cell.

In the amplifier the input pair is a cross-coupled quad of 1.5/0.5 um LVT
fingers with tied dummies at the row ends, so both devices share one
centroid. Both drains cross inside the rows on metal 2 and the gates on
metal 3. The drain switches, dumps and precharge devices are mirrored about
the pair's axis, and the two 16 x 16 um integration capacitors sit side by
side on one vss plate, symmetric about the same axis (1050 um2).

In the current DAC the 163 sink units of 0.75/12 um (the base, the diode and
the six binary groups) share source strips in rows of four pairs, the lower
half being the point image of the upper half, so every group's centroid is
the array's centre, with dummy rows and row-end dummies. Each row's drain
tracks run out to the buses with a vss shield between neighbours, because
the common and spill sides move apart during the window and the 114 fF
between the unshielded common and drain5 tracks bent the steps. The balance capacitor is a row of ten
3/12 um fingers under the array. The loop's gm device is a finger of the
amplifier's pair at twice its length (1.5/1 um, the same width and device) and
the degenerated side four such fingers, each with tied dummies. The switched
capacitor is 18 1 x 1 um MIM halves in two rows, the stage-2 unit cell. The routes to the capacitors run on four metal-4 levels,
with loop_p on the highest and the bias and sc_node routes between it and
en_b, because 0.73 fF from en_b moved the loop by 6 mV at every enable. The long units make the DAC about 22970 um2.

Benches and simulator settings
------------------------------

Every converter bench drives the input through 50 ohm a side, the clock
through 50 ohm with 100 ps edges, the supply through 1 ohm and vref through
10 ohm onto the core's 40 pF. Level and overrange benches move the input at 7.5, one
period after the sampling instant. The benches that need a current-DAC code find it
first on the residue path alone: the gain at codes 8, 32 and 56 in one run, each
as the slope between residues of -16 and +16 LSB, and a parabola through them. On the 64-code curve of the gain bench at tt
(schematic, with the earlier 145 fF integration capacitors) the parabola was
within 0.05% at every code.
The trim bench then measures the predicted code and its neighbours.

The gain bench runs the same search: the probe run, then one run with the
predicted code and its neighbours at -16 and +16 LSB followed by the rest of
the amplifier's transfer at the predicted code (-48 to +48 LSB). Each code's G
is the slope between its two residues, so the path's offset does not read as
gain. residue_gain takes the best of these six codes. A best code at 0 or 63
has a neighbour on one side only and is measured again alone. The gain at all
64 codes comes from ``make gain-curve`` (two runs of 32 codes a corner, outside
CI), whose result is recorded in doc/gain_curve.txt.

The residue path (gain bench and the trim search) is the core without its
sequencer, driven by bench sources at the sequencer's own timing: every
conversion frame samples, makes six stage-1 moves and integrates, so the
current DAC sees the same enable pattern as in the converter. Its switched
capacitor is open at DC, so an operating point cannot find the loop's bias.
Every bench that needs the loop first runs the current DAC for 3 us from a
supply ramp at the sequencer's enable timing, into the residue amplifier with
its precharge and steering and the stage-2 capacitance on its outputs, and
starts its own runs from the levels that run settles to
(``barley/reference.py``): the loop's nodes averaged over the last 200 ns, and
the bias line one period after the last enable falls, as a run starts with the
DAC off. No bench reads levels from an earlier run, so a new corner needs
nothing typed in. The residue path then runs eight warm-up frames: with four,
the codes of a trim search drifted by up to 0.8 % over the run under mismatch,
and one seed trimmed 0.87 % off against 0.40 % with eight (trim bench, tt,
extracted, design runs). A 30-frame run at code 32 from the reference levels
read the gain 2.8 % low in its first frame and within 0.12 % of its settled
value after eight (design run, tt). The bias line dips 6 mV after the first
window and recovers with a time constant of about three frames, so the state
that settles lies in DAC nodes that the four starting levels do not set.

The converter, residue-path, top-plate and array-weight decks solve with
KLU, which gave the same figures to six or seven digits as ngspice's default
solver for a fifth to a quarter less CPU (trim probe, sine and array_weights
at tt, topplate at ff_hot, design runs). The current DAC's mismatch deck ran
more than ten times slower with KLU, and the reference stability deck moved
its window spread in the third digit, so the DAC's own decks and the small
comparator and amplifier decks keep the default solver.

The transient runs use a 200 ps largest step and ngspice's default reltol of
1e-3. On the residue path at tt (codes 20, 32 and 44, a design run of this
step) the gain with 200 ps was within 0.05% of a 20 ps step at reltol 1e-4,
for 22% of its CPU time, and a 100 ps step gave the same agreement for 28%.
``make accuracy`` repeats the comparison at code 32. Benches that read
millivolt peaks or microvolt steps set their own finer step (topplate,
array_weights, comparator_offset).

The reference rows read the loop from a supply ramp into the amplifier. A
loop that never starts keeps loop_n flat and the window charge steady, so
ripple and spread alone would pass it. The window current is therefore held
against the switched capacitor's design value, 29 f C_sc V(sc_node) at code 32,
with C_sc the MIM halves at the corner plus the 11.5 fF of extracted wiring on
sc_top (a figure of today's layout, to be read again if that node is redrawn).
A working loop reads 1.13 to 1.35 of it at the locked corners and crossings:
the switches' junctions and injection add 5 to 8 %, and the bias line sits
about 20 mV above its mean in the window, where the sinks copy it. A loop at
half its current reads 0.7 at most, and a dead one near zero, as V(sc_node)
is taken no lower than (kT/q) ln 16. The start-up bench holds a second copy on
a steady supply, which must find its own operating point within the same
bounds, or the settling reads the whole run.

Supply rejection is read in three records of 16 conversions, with the
ripple's edges centred on the sampling instant, the stage-1 MSB decision and
the integration, against a quiet record of four. The 2.5 MHz ripple spans four
conversions, so one record puts every edge at one phase. Each conversion is
read to a fraction of an LSB: the code with bit 0 cleared, plus half an LSB,
less 32 V2/dV32 of the stage-2 differential left after the last decision.
Inputs 0.3, -0.4 and 0.7 LSB from a code centre read back within 2 % (design
run, tt). The whole codes are judged as well, because the fraction cannot see
a stage-2 decision that the ripple turned over.

Magic extracts each unit of the current DAC's arrays as a device of its own,
368 in all, and ngspice spent six times longer on that netlist than on the
schematic's 67 instances. ``make layout`` therefore folds the extraction
(``barley/netlist.py``): devices of one model and size on the same nets become
one instance with m and mult equal to their count, shorted dummies are
dropped, and every extracted capacitor is kept. signoff simulates the folded
netlist through the DAC's ``extracted`` key, which must match the schematic
and hold Magic's capacitance. One whole-converter conversion costs about
19 s of one core at tt on the machine of the earlier steps (sine bench, design
run), and 41 to 46 s on this step's machine with every core busy (CI run of
6518166); a residue-path frame about 20 s there (design runs).

Changes from the thesis
-----------------------

.. list-table::
   :header-rows: 1

   * - Thesis (section)
     - barley-pipe
     - Reason
   * - Sub-ranging flash ahead of the stage-1 SAR (3.3.4, 4.3)
     - dropped; stage 1 is a plain 5-bit SAR with one redundant step
     - At 10 MS/s and 16 periods a conversion there is time for six stage-1
       comparisons, and the flash's comparators and their offset calibration
       cost more power and area than they save here.
   * - Sub-binary arrays (4.2)
     - binary arrays with one redundant stage-1 step
     - One redundant step gives 48 LSB of correction, which covers the
       reference droop and settling at the slow corner, and keeps the code
       arithmetic a plain sum.
   * - On-chip reference buffer (4.5)
     - dropped; vref comes from the bench through 10 ohm onto 40 pF of MIM
     - The buffer's power and bandwidth are not needed when the decoupling
       holds the largest switching event's droop inside the redundancy.
   * - Top-plate sampling and monotonic switching (4.2.1)
     - bottom-plate sampling in stage 1 and split-capacitor switching in both
       arrays
     - Split switching keeps the top-plate common mode fixed for the
       comparator and the amplifier, and bottom-plate sampling takes the
       sampling instant from one PMOS reset, independent of the input.
   * - Gain gm * T * beta / C held by a resistor-biased tail (4.6, eq. 4.5)
     - tail from a constant-gm loop with a switched-capacitor resistor, trimmed
       by a 6-bit current DAC
     - With a poly resistor the mid-code gain spread from about 5.7 to 11.4
       over the corners, beyond any DAC range. The switched capacitor ties gm
       to f * C_sc, so the gain follows a capacitor ratio.
   * - Residue amplifier drains tied to the stage-2 array
     - NMOS drain switches, on only while the tail is steered into the pair
     - Stops the pair from joining the stage-2 top plates while stage 1
       tracks with its gates at vdd.
   * - Gain calibration from the extra stage-1 comparison (4.6.1)
     - the same conditional-means estimator, counting a conversion only when
       its coarse code lies at least 96 LSB inside the previous block's
       extremes
     - A sine is not uniform inside the coarse steps near its peaks, which
       biases the plain estimate by 5 to 7%. The window holds the bias within
       0.15% from -3 dBFS to full scale. The loop is not built yet.

Calibration rules for the loop still to be built
------------------------------------------------

The loop must keep to these rules, each from a case worked through the plan:

* The range of coarse codes is measured over a fixed number of all
  conversions, counted or not, and each block restarts with the new range, so
  a spell of small signal cannot freeze the loop until reset.
* A block is discarded unless the D2s histogram of each s6 sign is flat, so
  an input that rests at one level between bursts cannot pull the gain code.
* The fine steps have a dead zone of about +-0.5%, and the calibration record
  runs at least 16 fine blocks past 2^22 conversions, failing if any of them
  uses a code outside the gain row.
* Each stage-1 decision's settling error, taken from the block runs, goes
  into the calibration model.
