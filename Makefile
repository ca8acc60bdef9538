# barley-pipe: build the sequencer for ngspice, test, and sign off.

COSIM := build/cosim/barley_cosim.so
RTL := rtl/barley_sequencer.sv rtl/barley_cosim.v

.PHONY: all cosim test pytest signoff sine accuracy clean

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

# One sine record at typical: its codes, then its figures. signoff sim exits
# non-zero while a row of the sine bench (power) has no figure, so its verdict
# is printed, and the target fails only when the bench printed no SNDR.
SINE := build/sine/spec/sine/tt
sine: cosim
	rm -rf build/sine
	-signoff sim signoff/barley.toml sine --corner tt --out build/sine > build/sine.log 2>&1
	@test -s $(SINE)/codes.txt && grep -q '^sndr_db = ' $(SINE)/command.log || (cat build/sine.log; exit 1)
	tr '\n' ' ' < $(SINE)/codes.txt; echo
	cat $(SINE)/command.log
	grep '^row ' build/sine.log || true

# simulator settings against a 20 ps step and reltol 1e-4 on the residue
accuracy: cosim
	signoff sim signoff/barley.toml accuracy --corner tt

clean:
	rm -rf build
