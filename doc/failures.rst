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
