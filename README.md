# barley-pipe

barley-pipe is a 10-bit, 10 MS/s two-stage pipelined SAR ADC macro on SKY130 at 1.8 V, for current-shunt and
position sensing beside a motor-control chip's switching logic. A 5-bit stage with one redundant step resolves
the coarse code on a bottom-plate-sampled MIM array. An open-loop integrating amplifier of gain gm·t/C = 8
dumps the residue onto the 7-bit second-stage array, and a 6-bit tail-current DAC, biased by a
switched-capacitor constant-gm loop, holds that gain. The circuits are hand-written SPICE on the sky130A kit,
and the sequencer is synthesizable SystemVerilog that runs inside ngspice through d_cosim and Verilator.

```
 vinp/vinn ──50 Ω── bootstrap ─┐
                               ▼
 vref ──10 Ω── 40 pF MIM ── cdac1 (16 8 4 2 1 1) ── top1p/top1n ─┬─ comparator 1 ─┐
                                                                 │                │
                                              current_dac ─tail─ residue_amp      │
                                         (SC constant-gm loop)   │  (x8, 12.5 ns) │
                                                                 ▼                │
                                            cdac2 (32..1) ── top2p/top2n ─ comparator 2
                                                                                  │
 clk 160 MHz ─ clock buffer ─────────────────────────── sequencer (d_cosim) ◄─────┘
                                                          │
                                                          └─► code[9:0], valid, cal_code[5:0]
```

## Results

The residue amplifier and the current DAC are drawn, pass signoff's DRC and LVS, and are simulated as extracted
from their layouts (capacitance only; the DAC's parallel units folded into one instance each) in every bench. The
other analog blocks are schematics with junction areas and estimated wire loads, and the sequencer runs as RTL in
d_cosim. There is no model yet. Each figure names its run: "CI" is the clean-clone `bash .ci/run` of commit
946961b (empty HOME), whose `make test` is the README's test command, "design" a `signoff sim` of that bench made
while designing, after the last circuit change, and `make sine` the README's first command on a fresh clone.

| Row (specification) | Limit | Figure | Corner | Bench (run) | Source |
|---|---|---|---|---|---|
| sine_typical: SNDR, 4.69 MHz, -0.5 dBFS, 32 points | at least 56 dB | 60.40 dB (SFDR 66.0 dB, code 18) | tt | sine (CI) | extracted amplifier and DAC, with the sequencer |
| dc_levels: largest error of 8 DC levels | at most 2 LSB | 0, 0, 1.0 LSB | tt, ss_cold, ff_hot | dc (CI) | as above |
| residue_gain: best \|G/8 - 1\| over the trim search's codes | at most 1 % | 0.121, 0.173, 0.002 % (codes 18, 27, 4) | tt, ss_cold, ff_hot | gain (CI) | extracted |
| residue_gain_mid_code: \|G/8 - 1\| at code 32 (reported) | - | 7.10, 2.11, 17.30 % | tt, ss_cold, ff_hot | gain (CI) | extracted |
| residue_noise: .noise estimate | at most 200 uV rms | 102.2, 87.5, 122.9 uV rms | tt, ss_cold, ff_hot | noise (CI) | extracted |
| supply_rejection: largest shift of the mean of 16 codes over three ripple phases | at most 1 LSB | 0.0088, 0.0209 LSB | tt, ss_cold | psrr (CI) | extracted amplifier and DAC |
| bias_startup: reference within 2 % after the ramp | at most 2000 ns | 188, 586, 551 ns, the DAC enabled throughout at code 32 into 15 kohm from vdd | tt, ss_cold, ff_hot | startup (CI) | extracted DAC |
| power: supplies and vref, plus routed logic | at most 500 uW | missed by the built parts: 198.68 uW analog and 564 uW synthesized sequencer, 763 uW against 500; pending | tt | sine and logic (CI) | as above; logic synthesized, not routed |
| logic_reset: unknown outputs after reset | 0 | 0 | - | logic (CI) | RTL in Icarus |

residue_gain is judged on the trim search: codes 8, 32 and 56, then the predicted code and its neighbours, each as
the slope between residues of -16 and +16 LSB after eight warm-up frames (the row's locked wording still says 64
codes). The calibration, SNDR over corners, DNL and model-agreement rows need the real-number model, and the logic
rows need the routed logic; they and every other unmet figure are in `signoff/pending`, which CI prints.

The start-up figures are of the current DAC outside the converter. In the converter the DAC is enabled for three
of each conversion's 16 periods and feeds the residue amplifier; no CI row times that start-up.

The gain does not follow the capacitor corner closely enough for the current DAC's range: the trim codes run from
1 (ss at -40 C, 1.71 V, passives low) to 61 (ff at 125 C, 1.89 V, passives high), and ff_hot trims at code 4,
against the 6 to 54 that leave room for mismatch; every other crossing and corner trims between 12 and 27 (make
crossings, doc/crossings.rst). The cause (the loop's gm R law in moderate inversion, and wiring on the switched
capacitor) and the reference that would mend it are in doc/design_review.rst; those three rows and
reference_window_spread at ss_cold_rclow (0.1004 % against 0.1) are pending.

| Own row (signoff/barley.toml, crossings.toml, current_dac.toml) | Limit | Figure | Bench (run) | Source |
|---|---|---|---|---|
| stage1_settling, stage2_hold | 1 LSB, 0.1 LSB | 0.004, 0.378, 0.016 LSB; at most 1.2e-4 LSB (tt, ss_cold, ff_hot) | gain (CI) | extracted amplifier and DAC |
| gain_ss_hot_low, gain_ff_cold_high, gain_ff_hot_rchigh, gain_ss_cold_rclow: trimmed \|G/8 - 1\| | at most 1 % | 0.123 % (code 27), 0.192 % (code 21), 0.061 % (code 61), 0.207 % (code 1) | trim and trim_supply (CI, signoff/crossings.toml) | extracted |
| trim_code (tt, ss_cold, ff_hot), trim_code_ss_cold_rclow, trim_code_ff_hot_rchigh | 6 to 54 | 18, 27, 4; 1; 61: ff_hot and both passive crossings pending | gain, trim, trim_supply (CI) | extracted |
| supply_gain: trimmed gain's change for 50 mV less vdd, both from the same single-code run at each supply (ss_hot_low, ff_hot_rchigh) | at most 1 % | 0.990, 0.105 % | trim_supply (CI) | extracted |
| gain_trim_mismatch: trimmed gain, 5 seeds | at most 1 % | 0.030 to 0.530 % (codes 14 to 27) | trim (CI) | extracted |
| dac_step: largest current step, 5 seeds | at most 1.35 % | 1.224 to 1.312 % | dac_mismatch (CI) | extracted DAC |
| dac_span: I(63)/I(0) | at least 1.7 | 1.80, 1.79, 1.85 | dac_mismatch (CI, signoff/current_dac.toml) | extracted DAC |
| reference_ripple | at most 0.6 mV | 0.23, 0.23, 0.25 mV; 0.13 to 0.43 mV at the nine crossings | reference_stability (CI) | extracted DAC |
| reference_window_spread | at most 0.1 % | 0.046, 0.044, 0.085 %; 0.027 to 0.086 % at the crossings, 0.1004 % at ss_cold_rclow: pending | reference_stability (CI) | extracted DAC |
| reference_window_current: tail in the window over 29 f C_sc V(sc_node) | 0.8 to 1.5 | 1.30, 1.37, 1.25; 1.15 to 1.50 at the crossings | reference_stability (CI) | extracted DAC |
| startup_settle: bias_startup at the nine crossings | at most 2000 ns | 520 to 802 ns, the DAC enabled throughout at code 32 into 15 kohm from vdd | startup (CI, signoff/crossings.toml) | extracted DAC |
| topplate_max, stage1_tracking (ff_hot), at +-1.0 V; topplate_max_crossings (ff_cold_high, ff_hot_rchigh) | 1.95 V, 0.25 LSB | 1.930 V, 0.010 LSB; 1.932 and 1.944 V | topplate (CI) | schematic cdac1, extracted amplifier and DAC |
| overrange_clip, overrange_recovery (ss_cold, ff_hot) | 0 codes, 2 LSB | 1023 and 0 exact; 0 LSB after them | overrange (CI) | extracted amplifier and DAC |
| residue_linearity: departure at +-48 LSB | at most 4 % | 2.10, 2.35, 2.47 % | gain (CI) | extracted amplifier and DAC |
| amp_offset: 5 seeds | at most 16 LSB | 1.02 to 5.80 LSB | amp_offset (CI) | extracted amplifier and DAC |
| stage1_weights, stage2_weights: 5 seeds | at most 0.125 LSB | 0.054 and 0.008 LSB | array_weights (CI) | schematic arrays |
| comparator_offset (5 seeds, tt), comparator_decision (ss_cold) | 16 mV, 2 ns | 11.15 mV, 0.84 ns | comparator_offset (CI) | schematic |

| Design figure | Value | Run |
|---|---|---|
| analog power at tt (supplies and vref, 10 MS/s) | 198.68 uW, within the analog side's 200 uW share (207.6 uW on e8a5da7, before the stage-1 hold gates were halved and the clock buffer made smaller); by block in doc/design.rst | sine (CI) |
| crossed corners | doc/crossings.rst, made by `make crossings` on 4e98f57 (the circuits of 946961b): the seven crossings other than the passive ones trim at codes 12 to 27 within 0.32 %, ss_cold_rclow at code 1 (0.207 %) and ff_hot_rchigh at 61 (0.061 %) | make crossings on 4e98f57 |
| residue amplifier noise breakdown | the four pair fingers carry 98 %; the fitted gamma of 1.7 is the kit's LVT noise model | per-device .noise on the extracted amplifier, [doc/design.rst](doc/design.rst) |
| supply rejection by ripple phase | fractional shifts with the ripple's edges at the sampling instant, the stage-1 MSB decision and the integration: 0.0088, 0.0083 and 0.0082 LSB at tt, 0.0198, 0.0203 and 0.0209 LSB at ss_cold; no whole code moved; the quiet record's four conversions spread 0.009 and 0.012 LSB | psrr (CI) |

The gain against the current-DAC code at the three corners (the datasheet's first curve), from `make gain-curve`
run on commit 7ca0c8f (the circuits of 946961b; extracted amplifier and DAC, both residue signs at every code after
eight warm-up frames, two runs of 32 codes a corner; recorded in doc/gain_curve.txt). Its best codes are 18, 27
and 4 at tt, ss_cold and ff_hot, within 0.12, 0.17 and 0.14 %, and its largest step between codes is 0.78, 0.94
and 0.85 %. Its codes follow each other within a run, so they read up to 0.16 % apart from the gain bench's, which
reaches each code from the probe codes:

![gain against code](doc/img/gain_vs_code.png)

### CI time and budget

The clean-clone `bash .ci/run` of 946961b (empty HOME) exited 0 in 98.8 minutes on 8 cores: current_dac and
residue_amp ended SIGNOFF PASS, and barley and crossings SIGNOFF OPEN with only rows of `signoff/pending` open. Its
`make test` took
5921 s wall, 37525 s user and 249 s system CPU (about 630 core-minutes), with `make crossings` and design probes
sharing the cores for most of it. The earlier CI of 6518166 took 51.2 minutes and about 394 core-minutes. At this
load a whole-converter conversion cost 54 to 63 s of one core (conversion_s of the sine, dc and psrr benches). This
is far over the 30 minutes and the 150 core-minutes aimed at: a 2-core machine of this speed would need about five
and a quarter hours, beyond CI's two. The supply-rejection records are the largest part (120 conversions), then
the trim searches (five mismatch seeds and four crossings, two of them with the supply step) and the converter
benches' own trim searches. CI prints these counts after `make test`:

| Bench | Runs | Residue-path frames | Whole-converter conversions |
|---|---|---|---|
| amp_offset (5 seeds; amplifier, DAC and stage 2 only) | 5 | 30 | 0 |
| array_weights (5 seeds) | 5 | 20 | 0 |
| dc | 3 | 45 | 30 |
| gain | 3 | 111 | 0 |
| overrange | 2 | 30 | 12 |
| psrr | 2 | 30 | 120 |
| sine | 1 | 15 | 40 |
| topplate (ff_hot, and 2 crossings) | 3 | 12 | 0 |
| trim (5 seeds, and 2 crossings) | 7 | 208 | 0 |
| trim_supply (2 crossings) | 2 | 104 | 0 |
| total | | 605 | 202 |

The budget is 560 frames and 150 conversions, and both are missed. The conversions cannot meet theirs: the locked
rows need 32 (sine) and 24 (dc), the overrange rows 8, and the three supply-rejection records of 16 at two
corners 96, which is 160 before each run's two fill conversions after reset. The frames are 45 over, the supply
step's own two runs of 11 frames at each of two crossings being part of it. The miss is listed as `ci_budget` in
`signoff/pending`.

The drawn blocks, from `make layout-png`:

| residue_amp (1050.5 um2) | current_dac (22970 um2) |
|---|---|
| ![residue amplifier layout](doc/img/residue_amp.png) | ![current DAC layout](doc/img/current_dac.png) |

## Tools

The project needs the machine's EDA tools: ngspice 45, Verilator, Icarus Verilog, Yosys, OpenSTA, Magic, netgen,
KLayout with its Python module (`$PYTHON_EXE`) and the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off
command. `signoff run` judges every bench against the specification's rows and, for the drawn blocks, runs DRC,
LVS and extraction. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list. The scripts need Python 3 with numpy and pytest, and `make curves`
needs matplotlib.

## Use

Convert a sine at typical and print its 32 codes and SNDR (7.6 minutes on a fresh clone of ceb1bf6, with the 8
cores shared with another simulation):

    python3 -m pip install numpy pytest && make sine

The converter samples when the stage-1 top-plate reset opens at phase 6.5, but its input must hold until the
sampling segments open: 0.75 ns after the clock edge at 7.0 at ff_hot and 1.5 ns at ss_cold. A multiplexer in
front of it should switch after that. A large step inside that window lifts a floating top plate above vdd, and
the reset then leaks part of the sample (doc/failures.rst).

Install what the project uses, build it and pass the tests with the whole sign-off, as CI does (the README's
test command is `make test`):

    bash .ci/run

Other targets: `make layout` draws the two blocks into build/layout and folds the DAC's extraction,
`make layout-png` renders them, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges into doc/crossings.rst, `make gain-curve` measures the gain at all 64 codes at the three
corners (about 58 core-minutes a corner on 7ca0c8f) and records it in doc/gain_curve.txt, `make curves` draws the curves from
that record, and `make accuracy` checks the simulator settings on the residue path.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and adc_core.sp, the top level with the sequencer |
| layout/ | the klayout.db scripts that draw residue_amp and current_dac, and their renderer |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | the benches that signoff runs |
| barley/ | measurement and bench code (FFT, code reading and fractional codes, deck generation, netlist folding, tables, curves and the CI budget count) |
| tests/ | pytest tests with their cases (tests/cases), the sequencer's Icarus tests, planted faults |
| flow/ | synthesis and power estimate of the sequencer |
| doc/ | design note, design review, design failures, crossed corners, measurement tests and the slips they were tried against, the recorded gain curve, the README's pictures |
| signoff/ | the configurations (barley, crossings, residue_amp, current_dac), the locked limits and the pending list |
