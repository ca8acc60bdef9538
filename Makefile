# barley-pipe: build the sequencer for ngspice, test, and sign off.

COSIM := build/cosim/barley_cosim.so
RTL := rtl/barley_sequencer.sv rtl/barley_cosim.v

.PHONY: all cosim test pytest signoff sine accuracy levels clean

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

pytest:
	python3 -m pytest -q tests

signoff: cosim
	signoff run signoff/barley.toml

test: cosim pytest signoff

# one sine record at typical: its codes, then its figures
sine: cosim
	signoff sim signoff/barley.toml sine --corner tt --out build/sine > build/sine.log 2>&1 || (cat build/sine.log; exit 1)
	tr '\n' ' ' < build/sine/spec/sine/tt/codes.txt; echo
	cat build/sine/spec/sine/tt/command.log

# simulator settings against a 20 ps step and reltol 1e-4 on the residue
accuracy: cosim
	signoff sim signoff/barley.toml accuracy --corner tt

# the reference loop's settled levels for barley/reference.py
levels:
	signoff sim signoff/barley.toml levels --corner tt,ss_cold,ff_hot

clean:
	rm -rf build
