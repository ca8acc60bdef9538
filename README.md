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

Every figure below comes from a transistor-level schematic run (the analog blocks as transistors with estimated
wire loads, the sequencer as RTL in d_cosim) by `signoff run signoff/barley.toml`, named by its bench. Nothing
here is extracted from layout, and there is no model yet.

RESULTS_TABLE

Figures that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending`, which CI prints.

## Tools

The project needs the machine's EDA tools: ngspice 45, Verilator, Icarus Verilog, Yosys, OpenSTA and the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges every bench against the
specification's rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list. The scripts need Python 3 with numpy and pytest.

## Use

Convert a sine at typical and print its codes and SNDR (about 15 minutes on 5 cores):

    make cosim && signoff sim signoff/barley.toml sine --corner tt && cat build/signoff/barley.sim.sine/spec/sine/tt/codes.txt

Run the tests and the whole sign-off, as CI does:

    make test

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
