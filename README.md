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
d_cosim. There is no model yet. Each figure names its run: "CI" is the `bash .ci/run` on a clean clone of this
step, "design" a `signoff sim` of that bench made while designing this step, after the last circuit change.
The CI run of this step did not finish within the session (see below), so several rows carry design figures.

| Row (specification) | Limit | Figure | Corner | Bench (run) | Source |
|---|---|---|---|---|---|
| residue_gain: best \|G/8 - 1\| | at most 1 % | 0.602 % (code 21), 0.338 % (code 9), 0.010 % (code 29) | tt, ff_hot, ss_cold | trim (design) | extracted |
| residue_noise: .noise estimate | at most 200 uV rms | 102.2, 87.5, 122.9 uV rms | tt, ss_cold, ff_hot | noise (CI) | extracted |
| sine_typical: SNDR, 4.69 MHz, -0.5 dBFS, 32 points | at least 56 dB | 62.06 dB (SFDR 65.5 dB, code 28) | tt | `make sine` on a fresh clone | extracted amplifier and DAC, with the sequencer |
| power: supplies and vref, plus routed logic | at most 500 uW | analog 163.1 uW before the current DAC's spill and balance change, which adds 37 uW as schematic and 62 uW drawn (DAC alone at its trim code; `make sine` not rerun); synthesized sequencer 564 uW (not routed) | tt | `make sine`; logic (CI) | as above; logic synthesized |
| logic_reset: unknown outputs after reset | 0 | 0 | - | logic (CI) | RTL in Icarus |

The dc_levels, supply_rejection, bias_startup, stage1_settling and stage2_hold rows were met on the schematics
in the previous step's CI run; their figures on this step's circuits come from CI and are not quoted here. The
calibration, SNDR over corners, DNL and model-agreement rows need the real-number model, and the logic rows need
the routed logic; they and every other unmet figure are in `signoff/pending`, which CI prints.

The gain-against-code curves at the three corners (the datasheet's first curve) come from the gain bench of a
whole sign-off run with `make curves`; no run of this step finished that bench, so the picture is not made yet.

| Own row (signoff/barley.toml, crossings.toml, current_dac.toml) | Limit | Figure | Bench (run) | Source |
|---|---|---|---|---|
| gain_ss_hot_low, gain_ff_cold_high: trimmed \|G/8 - 1\| | at most 1 % | 0.000 % (code 52), 0.095 % (code 18) | trim (design, `make crossings`) | extracted |
| gain_trim_mismatch: trimmed gain, 5 seeds | at most 1 % | 0.279, 0.549, 0.545, 0.727, 0.928 % at seeds 1 to 5 (codes 23, 16, 16, 9, 17) | trim (design) | extracted |
| topplate_max, stage1_tracking (ff_hot) | 1.95 V, 0.25 LSB | 1.929 V (2.553 V before), 0.007 LSB | topplate (CI) | schematic cdac1, extracted amplifier and DAC |
| stage1_weights, stage2_weights: 5 seeds | at most 0.125 LSB | 0.078 and 0.016 LSB | array_weights (design) | schematic arrays |
| comparator_offset (5 seeds, tt), comparator_decision (ss_cold) | 16 mV, 2 ns | 11.2 mV (46 mV before the resize), 0.84 ns | comparator_offset (design) | schematic |
| amp_offset: 5 seeds | at most 16 LSB | 1.0 to 5.9 LSB | amp_offset (CI) | extracted amplifier and DAC |
| dac_span: I(63)/I(0) | at least 1.7 | 1.78, 1.77, 1.81 | dac_mismatch (design, signoff/current_dac.toml) | extracted DAC |
| overrange_clip, overrange_recovery | 0 codes, 2 LSB | ff_hot: 1023 and 0 exact; 508 and 513 after them, 4 LSB: pending (ss_cold met in a design run before the top-plate change) | overrange (CI) | extracted amplifier and DAC |
| residue_linearity: departure at +-48 LSB | at most 4 % | 2.16, 2.37, 1.85 % | transfer (CI) | extracted amplifier and DAC |
| reference_window_spread | at most 0.1 % | 0.040, 0.038, 0.043 % (design); 0.03 to 0.09 % at the nine crossings before the spill change | reference_stability (design, `make crossings`) | extracted DAC |
| reference_ripple | at most 0.6 mV | 0.33, 0.29, 0.27 mV (design); 6.5 to 7.6 mV at the crossings before the en_b and spill changes: pending | reference_stability (design, `make crossings`) | extracted DAC |
| dac_step: 5 seeds | at most 1.35 % | 1.23 to 1.25 %, every step positive (1.53 to 2.36 % with the 0.5/1 um units) | dac_mismatch (design) | extracted DAC |

| Design figure | Value | Run |
|---|---|---|
| `make sine` on a fresh clone | 62.06 dB SNDR, 65.5 dB SFDR, trim code 28, exit 0 after 12.5 minutes | `make sine`, extracted amplifier and DAC |
| analog power at tt (supplies and vref, 10 MS/s) | 163.1 uW (120.8 uW before this step: the reference loop and the larger comparators) | `make sine` |
| CPU time of one whole-converter conversion | 56.6 s of one core at tt | `make sine` |
| crossed corners | every crossing trims within 0.5 % except ff at 125 C, 1.89 V with passives high (3.4 % low at code 63) | `make crossings`, [doc/crossings.rst](doc/crossings.rst) |
| residue amplifier noise breakdown | the four pair fingers carry 98 %; the fitted gamma of 1.7 is the kit's LVT noise model | per-device .noise on the extracted amplifier, [doc/design.rst](doc/design.rst) |

The CI run of this step (`bash .ci/run` on a clean clone, four configurations side by side) was started
once. residue_amp and current_dac ended SIGNOFF PASS (drc, lvs, pex, their rows and the layout fault). In barley
and crossings every bench of the first batch was stopped by its 40-minute (30 for trim) time-out while about 30
ngspice runs shared the 8 cores, so those configurations failed. Every bench now has 110 minutes. From the CPU
time of the runs that finished, a whole CI run needs about 550 core-minutes, about 70 to 100 minutes on 8 cores,
well over the 30 minutes aimed at; the extracted blocks, the mismatch rows and the slower conversions (57 s of
one core each, against 20 s on the first build's schematics) account for it.

The drawn blocks, from `make layout-png`:

| residue_amp (1050.5 um2) | current_dac (22234 um2) |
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

Convert a sine at typical and print its 32 codes and SNDR (12.5 minutes on a fresh clone with 8 cores, 4 of them
busy):

    python3 -m pip install numpy pytest && make sine

Install what the project uses, build it and pass the tests with the whole sign-off, as CI does (the README's
test command is `make test`):

    bash .ci/run

Other targets: `make layout` draws the two blocks into build/layout and folds the DAC's extraction,
`make layout-png` renders them, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges into doc/crossings.rst, `make curves` draws the gain curves from the last sign-off run, and
`make accuracy` checks the simulator settings on the residue path.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and adc_core.sp, the top level with the sequencer |
| layout/ | the klayout.db scripts that draw residue_amp and current_dac, and their renderer |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | the benches that signoff runs |
| barley/ | measurement and bench code (FFT, code reading, deck generation, netlist folding, tables and curves) |
| tests/ | pytest tests, the sequencer's Icarus tests, planted faults |
| flow/ | synthesis and power estimate of the sequencer |
| doc/ | design note, design review, design failures, crossed corners, the README's pictures |
| signoff/ | the configurations (barley, crossings, residue_amp, current_dac), the locked limits and the pending list |
