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

Every figure below comes from one whole `signoff run signoff/barley.toml` (the CI run; the whole of `.ci/run` took 17 and 25 minutes in two runs on 8 cores),
named by its bench, on the schematics: the analog blocks as transistors with junction areas and estimated wire
loads, the sequencer as RTL in d_cosim. Nothing here is extracted from layout, and there is no model yet.

| Row (specification) | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| sine_typical: SNDR, 4.69 MHz, -0.5 dBFS, 32 points | at least 56 dB | 61.3 dB (SFDR 68.5 dB) | tt | sine | transistors with the sequencer |
| dc_levels: largest error at 8 DC levels | at most 2 LSB | 0 LSB at every level | tt, ss_cold, ff_hot | dc | transistors with the sequencer |
| residue_gain: best \|G/8 - 1\| over 64 codes | at most 1 % | 0.057 % (code 27), 0.006 % (code 51), 0.32 % (code 11) | tt, ss_cold, ff_hot | gain | schematic, not yet extracted |
| residue_gain_mid_code: gain error at code 32 | reported | 3.3 %, 10.9 %, 16.2 % | tt, ss_cold, ff_hot | gain | schematic, not yet extracted |
| residue_noise: input-referred, .noise estimate | at most 200 uV rms | 99.8, 84.9, 120.2 uV rms | tt, ss_cold, ff_hot | noise | schematic, not yet extracted |
| supply_rejection: mean-code shift under 50 mV, 2.5 MHz ripple | at most 1 LSB | 0 LSB | tt, ss_cold | psrr | transistors with the sequencer |
| bias_startup: settling after a 1 us supply ramp | at most 2000 ns | 0, 7.9, 0 ns (0: settled before the ramp ended) | tt, ss_cold, ff_hot | startup | schematic |
| power: supplies and vref at 10 MS/s, plus routed logic | at most 500 uW | analog 120.8 uW; synthesized sequencer 564 uW | tt | sine, logic | transistors; logic synthesized, not routed |
| logic_reset: unknown outputs after reset | 0 | 0 | - | logic | RTL in Icarus |

The sine and dc figures are one noiseless transient each: the current-DAC code comes from each corner's trim
search on the residue path, and the sequencer runs as RTL. The calibration, SNDR over corners, DNL and
model-agreement rows need the real-number model, and the logic rows need the routed logic; neither is built
yet.

| Design figure | Value | Run |
|---|---|---|
| stage-1 MSB move left at its comparison (own row stage1_settling) | 0.036, 0.363, 0.086 LSB (tt, ss_cold, ff_hot) | gain bench |
| stage-2 MSB move left at its comparison | 0.009, 0.059, 0.002 LSB | gain bench |
| stage-2 hold while stage 1 tracks, 1.0 to 6.5 (own row stage2_hold) | 0.00003 LSB or less at every corner | gain bench |
| largest gain step between neighbouring DAC codes | 0.96, 0.98, 0.99 % (near code 0) | gain bench |
| CPU time of one whole-converter conversion | 19.7 s (tt, sine), 23.9 s (tt, dc), 23.6 s (ss_cold, dc), 23.0 s (ff_hot, dc) | sine and dc benches |
| residue white noise against 4kT gamma / (gm t) | 93.1 uV measured against 58.8 uV for gamma = 2/3 at tt, so the fitted gamma is 1.67 (1.58 ss_cold, 1.77 ff_hot) | noise bench |
| simulator settings on the residue | gain differs 0.13 % from a 20 ps step at reltol 1e-4 | `make accuracy` |
| synthesized sequencer | 275 cells, 564 uW (512 uW in its 71 flip-flops) | logic bench, OpenSTA with the bench's activity |

Figures that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending`, which CI prints.

## Tools

The project needs the machine's EDA tools: ngspice 45, Verilator, Icarus Verilog, Yosys, OpenSTA and the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges every bench against the
specification's rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list. The scripts need Python 3 with numpy and pytest.

## Use

Convert a sine at typical and print its 32 codes and SNDR (about 6 minutes on 4 cores):

    python3 -m pip install numpy pytest && make sine

Install what the project uses, build it and pass the tests with the whole sign-off, as CI does (the README's
test command is `make test`):

    bash .ci/run

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and adc_core.sp, the top level with the sequencer |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | the benches that signoff runs |
| barley/ | measurement and bench code (FFT, code reading, deck generation) |
| tests/ | pytest tests, the sequencer's Icarus tests, planted faults |
| flow/ | synthesis and power estimate of the sequencer |
| doc/ | design note, design review, design failures |
| signoff/ | the configuration, the locked limits and the pending list |
