# barley-pipe: build the sequencer for ngspice, test, and sign off.

COSIM := build/cosim/barley_cosim.so
RTL := rtl/barley_sequencer.sv rtl/barley_cosim.v
LAYOUT_CELLS := residue_amp current_dac
# a python with the klayout module
PYTHON_EXE ?= python3

.PHONY: all cosim layout layout-png test pytest signoff sine accuracy crossings gain-curve curves clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the .v top and reads the port order from
# Verilator's header. d_cosim connects bits in that order, so check it.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/barley_cosim.v ../../rtl/barley_sequencer.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	printf '/* Generated code: do not edit. */\nVL_DATA(,dout_a,19,0)\nVL_DATA(,dout_b,28,0)\n' | cmp - build/cosim/barley_cosim_obj_dir/outputs.h
	printf '/* Generated code: do not edit. */\nVL_DATA(16,din,10,0)\n' | cmp - build/cosim/barley_cosim_obj_dir/inputs.h
	test -f $(COSIM)

# Drawn blocks. The current DAC's extraction is folded (parallel units as one
# instance) for the benches to simulate.
layout:
	$(PYTHON_EXE) layout/draw.py build/layout $(LAYOUT_CELLS)
	signoff extract layout/extract.toml current_dac > build/layout/extract.log 2>&1 || (cat build/layout/extract.log; exit 1)
	python3 -m barley.netlist build/extracted/current_dac.spice build/extracted/current_dac_folded.spice

# pictures of the drawn blocks for the README
layout-png: layout
	mkdir -p doc/img
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/render.py build/layout/$$cell.gds doc/img/$$cell.png 480 || exit 1; done

pytest:
	python3 -m pytest -q tests

# Every configuration in signoff/, run side by side, each into its own log;
# the logs are printed in turn and any SIGNOFF FAIL or ERROR fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: cosim layout
	mkdir -p build/logs
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

test: cosim pytest signoff

# One sine record at typical: its codes, then its figures. signoff sim exits
# non-zero while a row of the sine bench (power) has no figure, so its verdict
# is printed, and the target fails only when the bench printed no SNDR.
SINE := build/sine/spec/sine/tt
sine: cosim layout
	rm -rf build/sine
	-signoff sim signoff/barley.toml sine --corner tt --out build/sine > build/sine.log 2>&1
	@test -s $(SINE)/codes.txt && grep -q '^sndr_db = ' $(SINE)/command.log || (cat build/sine.log; exit 1)
	tr '\n' ' ' < $(SINE)/codes.txt; echo
	cat $(SINE)/command.log
	grep '^row ' build/sine.log || true

# simulator settings against a 20 ps step and reltol 1e-4 on the residue
accuracy: cosim layout
	signoff sim signoff/barley.toml accuracy --corner tt

# Each block's shortest bench at the crossings that the locked corners leave
# out, once and outside CI; the table goes to doc/crossings.rst. A bench that
# misses a row at a crossing still leaves its figures, so signoff's exit code
# is not used here; a run that printed nothing shows as such in the table.
CROSSINGS := ff_hot_low,ss_hot_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rclow,ff_hot_rchigh
CROSSING_BENCHES := trim reference_stability startup amp_noise comparator_offset topplate
crossings: cosim layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1; \
	done
	python3 -m barley.crossings build/crossings > doc/crossings.rst

# The gain at all 64 codes at the three corners, outside CI: the result is
# recorded in doc/gain_curve.txt and drawn into doc/img/gain_vs_code.png.
GAIN_CURVE := build/gain_curve
gain-curve: cosim layout
	rm -rf $(GAIN_CURVE)
	signoff sim signoff/barley.toml gain_curve --corner tt,ss_cold,ff_hot --out $(GAIN_CURVE) > build/gain_curve.log 2>&1 || (cat build/gain_curve.log; exit 1)
	python3 -m barley.curves record $(GAIN_CURVE)/spec/gain_curve doc/gain_curve.txt
	$(MAKE) curves

# the datasheet's curves from their recorded results
curves:
	python3 -m barley.curves draw doc/gain_curve.txt doc/img

clean:
	rm -rf build
