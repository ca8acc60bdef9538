Design review
=============

The plan was reviewed twice against the specification, by reading and
arithmetic, before it was built. The first review's fixes are in the plan
and in this design. The second review's cases came after the first
transistor-level build and were checked against it where a short simulation
could show them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - With a poly resistor in the bias and 1 x 1 um MIM halves, the
       mid-code gain spreads from about 5.7 (ss_cold) to 11.4 (ff_hot),
       beyond a +-30% current DAC.
     - The constant-gm reference's resistor is a switched capacitor of
       stage-2 unit cells at 160 MHz, and the DAC spans +-20% in steps under
       0.9%.
     - gain bench at every corner (residue_gain, residue_gain_mid_code)
   * - 2
     - serious
     - While stage 1 tracks, the amplifier's gates sit at vdd with its source
       floating, and the pair would join the stage-2 top plates during the
       stage-2 conversion.
     - NMOS switches in series with both drains, on only during integration.
     - gain bench hold figure at every corner (gain.hold_lsb); dc bench at
       ff_hot
   * - 3
     - serious
     - A move at 8.0 is compared at 8.5, and about 1 ns of logic and driver
       delay at ss_cold leaves about 2 ns to settle.
     - Settling is budgeted on half a period less the logic delay. The
       stage-1 and stage-2 vref switches are wide LVT devices, because the
       NMOS sees only vdd - vref of gate drive.
     - gain bench settling figures at every corner (gain.settle_lsb for the
       stage-1 MSB, gain.settle2_lsb for the stage-2 MSB); dc bench at
       ss_cold
   * - 4
     - serious
     - A sine is not uniform inside the coarse steps near its peaks, which
       biases the gain estimate by 5 to 7%.
     - Count a conversion only when its coarse code lies 96 LSB inside the
       previous block's extremes.
     - calibration row of the model bench (not built yet, listed in
       signoff/pending)
   * - 5
     - serious
     - With 1.6% DAC steps and a dead zone the loop visits a code outside the
       gain row, and the row's verdict depends on where the record ends.
     - DAC steps under 0.9%, sign-sign loop on blocks of 2^16 near the
       target, and a figure that is the last conversion on a code outside
       the row.
     - gain bench max_step_pct; calibration row (not built yet)
   * - 6
     - serious
     - A start-up bench that compares the current with its own final value
       passes a reference stuck at zero.
     - The bench judges the current against the design value of a second
       copy started at its operating point.
     - startup bench; the planted fault that drops the start-up device
   * - 7
     - serious
     - The noise bench had no operating point, because the integrating
       outputs have no DC path.
     - Hold both drains at the middle of the window with 0 V sources, refer
       their noise current through gm, weight by sinc^2 over the window and
       add the precharge kT/C.
     - noise bench, with its white-noise result against 4kT gamma / (gm t)
   * - 8
     - serious
     - Flip-flops and clock gates on every 160 MHz edge put the logic near
       290 uW, not 200.
     - Logic budgeted at 300 uW, and the sequencer synthesized in the first
       step so its power is known early.
     - logic bench (logic.logic_power_uw); power row pending until the logic
       is routed
   * - 9
     - serious
     - About 650 devices at 160 MHz cost 38 to 85 s of one core per 100 ns,
       so the first bench list held 2 to 5 core-hours.
     - Time one conversion first and size every record from it; no ngspice
       run over 12 conversions; at most 150 whole-converter conversions in
       CI.
     - sine bench conversion_s; the CI run time in the README
   * - 10
     - minor
     - A gain error e gives 32e of DNL at each s6 boundary, so 1% costs 0.32
       LSB.
     - DNL budget of 0.5 LSB after calibration.
     - dnl row (model, not built yet)
   * - 11
     - minor
     - At -0.5 dBFS, 59 dB allows 599 uV rms in all.
     - Budget corrected.
     - sndr_stretch row (model, not built yet)
   * - 12
     - minor
     - A calibration record of exactly 2^22 conversions that prints its
       length when the loop never settles meets the limit.
     - Run 2^22 + 2^18 conversions.
     - calibration row (not built yet)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - serious
     - At ss_cold with tau = 0.75 ns, the first stage-1 move is still 16 LSB
       short at its comparison. The redundancy hides it from the code, but
       s6 takes the wrong sign in 3% of conversions and the gain estimate
       reads 6% low.
     - The stage-1 MSB move is held to about 1 LSB at its comparison. In
       this design it leaves 0.36 LSB at ss_cold (gain bench). Each
       decision's settling error goes into the calibration model when it
       is built.
     - own row stage1_settling on gain.settle_lsb at every corner
   * - 2
     - serious
     - An input that rests at one level between full-scale bursts fills the
       s6 = -1 count with one D2s value, and the loop walks to code 63.
     - A block is discarded unless the D2s histogram of each s6 sign is
       flat. The loop is not built yet, so the rule stands in the design
       note.
     - pending (calibration loop not built)
   * - 3
     - serious
     - After a spell of small signal no conversion lies 96 LSB inside the
       range, the block never ends, and calibration stops until reset.
     - The range is measured over a fixed number of all conversions and
       each block restarts with the new range. Rule in the design note.
     - pending (calibration loop not built)
   * - 4
     - serious
     - A settled sign-sign loop with no dead zone keeps stepping out to a
       code at +1.12% about 13% of the time, and the calibration figure can
       still pass.
     - A dead zone of about +-0.5% on the fine steps, and a record of at
       least 16 fine blocks past 2^22 that fails if any of them uses a code
       outside the gain row. Rule in the design note.
     - pending (calibration loop not built)

Review of the first converter
-----------------------------

The first converter was read as netlists, benches and run logs, and a few
cases were worked again with short runs. Findings 14 and 16 belong to the
routed logic and stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 13
     - serious
     - In the kit's combined models a device's mismatch is scaled by its
       mult parameter, not by the instance's m, so a group of m units drew
       one unit's spread (an nfet 0.5/1 with m = 32 spread 5.2% against
       0.64%).
     - Every multiplied device that matches another carries mult = m: the
       array halves, the DAC's groups and base, the mirrors, the loop's
       degenerated side and the switched capacitor.
     - own mismatch rows with samples = 5: gain_trim_mismatch, amp_offset,
       dac_step and the array and comparator rows
   * - 14
     - serious
     - The synthesized sequencer draws 564 uW on its free-running clock,
       over the power row with the analog side.
     - Clock gating with the routed logic; not part of this step.
     - pending (power, routed_logic)
   * - 15
     - moderate
     - The gain was taken at one residue, while the model needs the
       amplifier's transfer over both signs out to +-48 LSB.
     - The gain bench, after its 64 codes, prints D2s at nine residues
       from -48 to +48 LSB at its best code, the offset, and the departure
       from the line through +-16 LSB, and writes them to transfer.txt for
       the model (a bench of its own until the CI time was cut).
     - own row residue_linearity at every corner
   * - 16
     - moderate
     - The sequencer's output delay in d_cosim is typed per process.
     - Taken from the routed logic's timing once it is routed; not part of
       this step.
     - pending (routed_logic)
   * - 17
     - minor
     - The amplifier's white noise fits gamma = 1.6 to 1.8 against 2/3.
     - The per-device breakdown on the extracted amplifier puts 98% of the
       noise in the four pair fingers. The kit's LVT model gives a lone
       3/0.5 um device the same 1.70 at any drain voltage and gm/Id, so it
       is the model's thermal-noise form, not the circuit (design note,
       Noise).
     - residue_noise and the amplifier's own noise row, extracted
   * - 18
     - moderate
     - At the start of tracking the stage-1 top plates overshoot to 2.12 V
       at tt, over the 1.95 V that the kit's 1.8 V devices are rated for.
     - See the design failure note on the top-plate overshoot.
     - own row topplate_max at ff_hot
   * - 19
     - serious
     - At ff, -40 C and 1.89 V the constant-gm reference rang near 20 MHz
       and no code met the gain row.
     - The start-up sense device was half on there. It is now LVT, and the
       loop devices were resized (design failure notes).
     - own rows reference_ripple and reference_window_spread at every
       corner and crossing, gain_ff_cold_high
   * - 20
     - serious
     - At ss, 125 C and 1.71 V the amplifier's outputs ran out of headroom
       and the gain fell with more current.
     - Integration capacitors of 512 fF a side, which the code-domain gain
       does not see.
     - own row gain_ss_hot_low

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges that the locked corners leave out (``make crossings``,
table in doc/crossings.rst, extracted amplifier and DAC, no mismatch). The
figures below are from its last run, on the half-current constant-gm loop
of commit ceb1bf6.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Result
     - Covered by
   * - ss, 125 C, 1.71 V: amplifier headroom (finding 20)
     - trims to code 35 at 0.04%
     - own row gain_ss_hot_low in signoff/crossings.toml
   * - ff, -40 C, 1.89 V: reference stability (finding 19)
     - trims to code 17 at 0.22%; loop ripple 0.13 mV, window charge
       repeats within 0.06%
     - own rows gain_ff_cold_high, reference_ripple and
       reference_window_spread in signoff/crossings.toml
   * - ff, 125 C, 1.71 V; sf and fs at -40 C and 125 C
     - every one trims within 0.34% (codes 16 to 35) and keeps the
       stage-1 settling under 0.4 LSB; amplifier noise 86 to 128 uV;
       top plates at most 1.84 V; comparator decides 1 mV in 0.59 to
       0.65 ns
     - the table only
   * - ss, -40 C, 1.71 V with passives low
     - trims to code 2 at 0.20%, two codes from the DAC's end
     - the table only
   * - ff, 125 C, 1.89 V with passives high
     - the gain reaches only 7.75 at code 63, 3.2% under 8 (7.79 with the
       whole-current loop), so no code meets the gain row there
     - listed in signoff/pending (crossing_ff_hot_rchigh)
   * - every crossing: reference ripple
     - loop_n averaged over a clock period moves 0.13 to 0.49 mV with the
       22 um loop capacitor (6.5 to 7.6 mV before en_b was routed away
       from loop_p)
     - own row reference_ripple in signoff/crossings.toml

Review of the drawn core
------------------------

The core as drawn and extracted was reviewed once more, with its benches,
tests and CI time. Findings 23, 24, 26, 27 and 28 concern the benches and CI,
and their repairs change no circuit. Findings 21, 22, 25, 29 and 30 need
circuit or logic changes and are listed in signoff/pending until they are
made.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 23
     - serious
     - The reference rows read about zero for a loop that never starts, and
       bias_startup read 0 ns when its design current was not a number.
     - The window current into the amplifier is judged against the switched
       capacitor's design value 29 f C_sc V(sc_node), with C_sc the MIM
       halves at the corner plus the extracted wiring on sc_top and V(sc_node)
       no lower than (kT/q) ln 16: own row reference_window_current, 0.8 to
       1.5, at the locked corners and every crossing. The start-up bench runs
       at every crossing (own row startup_settle). In bias_startup the steady
       copy finds its own operating point and must lie within 0.8 to 1.5 of
       the same design value, or the figure is the whole 3000 ns after the
       ramp.
     - reference_window_current, startup_settle, bias_startup. With
       tests/faults/no_startup.patch applied to a copy (design runs,
       extracted DAC): window_ratio 0.0008 at ff_cold_high, 0.0018 at
       ss_cold_rclow and 0.0007 at fs_hot; bias_startup and startup_settle
       read 3000 ns with the steady copy at 2e-5 of its design value (tt,
       ff_cold_high)
   * - 24
     - moderate
     - The gain bench's four warm-up frames read the ends of the code range
       up to 0.8% low, and residue_gain took its best over all 64 codes.
     - The row is judged on the trim search: codes 8, 32 and 56, then the
       predicted code and its neighbours, each at both residue signs after
       eight warm-up frames. A best code at 0 or 63 is measured again
       alone. The 64-code sweep is ``make gain-curve``, whose result is
       recorded in doc/gain_curve.txt.
     - residue_gain, residue_gain_mid_code; make gain-curve
   * - 26
     - serious
     - The 2.5 MHz ripple is exactly four conversions, so every edge fell
       at the end of the integration, and whole codes hid shifts up to
       2.4 LSB.
     - Three records of 16 conversions with the ripple's 1 ns edges centred
       on the sampling instant (6.5), the stage-1 MSB decision (7.5) and the
       integration (15.0), against a quiet record. Each conversion is read as
       a fractional code from the stage-2 differential after its last
       decision, and the whole codes are judged too, as the fractional
       reading cannot see a stage-2 decision that the ripple turned over.
       code_shift_lsb is the largest of the six shifts.
     - supply_rejection at tt and ss_cold. A design run at tt read inputs
       0.3, -0.4 and 0.7 LSB from a code centre as 0.305 to 0.307, -0.397 and
       0.713 LSB
   * - 27
     - moderate
     - Halving the noise bench's kT/C term, or returning one input of the
       comparator's offset search, left every test passing.
     - Known-answer tests for every measurement that CI runs, worst picks in
       both orders, and failed or garbled logs that must raise. measures()
       now fails on a nan or inf reading, and a NaN step fails the array
       weights.
     - pytest; each test tried against its slip (doc/tests.rst)
   * - 28
     - serious
     - CI took about an hour on 8 cores and would not end within two hours
       on 2.
     - residue_gain on the trim search, the sweep a make target, and the
       frames and conversions of every bench printed and totalled in CI
       against budgets of 500 frames and 150 conversions. The conversions
       cannot meet theirs: the locked rows need 32 (sine) and 24 (dc), the
       overrange rows 8, and three psrr records of 16 at two corners 96,
       which is 160 before any run's fill.
     - the budget lines at the end of CI; CI time in the README

Mends of the drawn core
-----------------------

Findings 21, 22, 25 and 30 of the review of the drawn core were taken up in
the circuits. Two are mended, one is mended with its row, and the gain
range of finding 21 needs the architecture change reviewed below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - #
     - What was found
     - What was done
     - Covered by
   * - 21
     - The gain does not follow the capacitor corner. Measured on the drawn
       DAC at tt: the gain goes as the 0.75 power of the switched
       capacitor's clock (0.69 to 0.82 over the codes), and the 11.5 fF of
       wiring on sc_top is about a fifth of the node. The gm R law is the
       larger term, and without any wiring the two passive crossings would
       still lie about 0.32 apart in ln G against the 0.30 of codes 6 to 54.
     - Not mended. Denser loop devices, a shorter sc_top route, wider
       sinks and a 4:1 loop density ratio were tried (design failure
       notes); the last brought the crossings from 0.313 to 0.273 apart in
       ln G at code 32, about 0.10 short. A reference that sets gm
       against the switched capacitor is reviewed below and is the next
       step.
     - gain_ss_cold_rclow, gain_ff_hot_rchigh, trim_code_ss_cold_rclow and
       trim_code_ff_hot_rchigh (crossings), trim_code (tt, ss_cold,
       ff_hot); make crossings for the rest
   * - 22
     - The 0.5/12 um sinks left saturation at ss, 125 C and 1.71 V: 50 mV
       less vdd cut the trimmed gain 1.18 %. With the tail pin held high the
       change was 0.04 %, so the mirrors are not the cause.
     - Sinks of 0.75/12 um, with xbalance and xcbalance grown with them.
       The same 50 mV now moves the gain 0.59 % at code 35 (trim probe,
       extracted) and 0.99 % at the trimmed code 27, with the gains at
       both supplies from the same single-code run (CI on 946961b; the 0.78 % of
       make test on e8a5da7 compared a fresh run with the trim search's
       gain), for
       5.8 uW more at tt; xbalance's driver, whose capacitor grew with
       them, draws 16.9 uW of the DAC's power (supply meters, tt).
       The bias line now settles with a time constant of about 365 ns at
       ss_cold_rclow, and reference_window_spread reads 0.1004 % there
       (design failure notes).
       reference_stability and the reference runs drive the pair's gates at
       vdd - 0.47 V, the real top-plate level.
     - supply_gain at ss_hot_low and ff_hot_rchigh (trim_supply bench)
   * - 25
     - At +-1.0 V the stage-1 top plates reached 2.014 V at ff_hot, because
       the vref-starting halves ran ahead at the initial state.
     - The ground-starting halves start first and the vref-starting ones
       about 0.25 ns later, and the three largest bits have ground switches
       of twice the width. The topplate bench drives the overrange level.
     - topplate_max at ff_hot, topplate_max_crossings at ff_cold_high and
       ff_hot_rchigh
   * - 30
     - dc_levels read 2.0 LSB at ff_hot. The cause is leakage of the
       32/0.15 um top-plate reset PFETs at 125 C, which let the held residue
       decay by 0.28 % a period during the decisions.
     - Reset PFETs of 38/0.18 um with the same on-resistance. What is left
       is the reset's charge kick, which expands the codes by up to 0.55 LSB
       at ff_hot, and the model must carry it. dc_levels reads 1.0 LSB at
       ff_hot (make test on e8a5da7).
     - dc_levels at ff_hot; model_agreement once the model is built

Review of a reference that sets gm
----------------------------------

Today's loop sets a current, and the pair's gm follows f C_sc only as far as
gm R is constant, which it is not in moderate inversion. A loop that
measures gm directly removes that law. A replica finger at the pair's
current density is stepped by a small voltage dV at the switched
capacitor's clock, and the current step it gives is compared each period
with the charge f C_sc dV that a switched capacitor charged to the same dV
delivers. An integrator on the difference drives the replica's current, and
the DAC copies it as today. Then gm = f C_sc at the pair's own inversion
level, and G = f t alpha1 C_sc / C2 is a clock ratio times a capacitor ratio.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Question
     - Reading
     - Consequence
   * - What it removes
     - The gm R law (0.14 to 0.19 in ln G over the capacitor range) and the
       temperature and process terms of gm R.
     - The capacitor spread left is the wiring on the switched capacitor,
       which must then stay under about 5 % of the node
   * - dV
     - dV cancels to first order, as the replica and the switched capacitor
       see the same step. A large-signal step of about the residue's range
       (25 mV times alpha1) sets the average gm over the signal rather than
       the small-signal value.
     - dV from a tap of the stage-1 reference or a ratio of vdd, through
       a switch
   * - Mismatch
     - Two replicas at fixed gates would see their offset against dV (2 mV
       against 25 mV is 8 %). One replica stepped in time has no such
       offset.
     - One replica, stepped
   * - The integrator
     - An OTA and a MIM integrator. Its offset moves the replica's drain,
       not the balance of charge, so it enters through the output resistance
       only.
     - About 10 to 20 uW, against the 5 uW left in the analog budget, so
       the present loop's 50 uW must shrink with it
   * - Start-up and stability
     - A second loop around the present one, or in its place. It must start
       from a dead supply and stay stable at ff, -40 C, 1.89 V, where the
       first reference rang.
     - bias_startup, reference_ripple and the reference rows rerun at every
       crossing
   * - Blocks and pins
     - Inside current_dac, with no new pin.
     - The DAC is drawn again
