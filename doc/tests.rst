Measurement tests
=================

Every measurement that CI runs on a simulation log is product code, and
``make pytest`` checks it against signals whose answer is known: a factor of 2
or a swapped sign must fail, a worst pick must hold with unequal values in
either order, and a missing, garbled or failed simulation must raise instead
of reading as a number. The tests need no simulator. The ngspice logs in
tests/cases/ were written by ngspice 45 for five small decks there, one of
which stops with "Timestep too small".

Each test was tried once against the slip it guards: the slip was made by hand
in the product code (or in a copy of the tree), the test was run and failed,
and the file was restored. No slip is kept as a switch. The table lists every
slip tried and what it did.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Tests
     - Slip
     - Result
   * - test_noise.py
     - kT/C term halved; kT/C of one output only; kT/C left out of the
       total; gamma from 4kT instead of 8kT; sinc window doubled; density
       not squared; white density read at the first point; gm and NaN
       guards removed
     - each failed
   * - test_comparator_offset.py
     - offset from the rising threshold only; hysteresis signed; falling
       ramp not reversed; threshold at the first high input; first decision
       time instead of the slowest; outp edge swapped; timed from the rising
       clock edge; decision 0 timed
     - each failed
   * - test_amp_offset.py
     - offset from one frame only; offset sign swapped; gain over one step
       instead of two; drift signed; inverted amplifier accepted
     - each failed
   * - test_array_weights.py
     - up moves only; offset sign swapped; both sides scaled by one side's
       sum; stage 1's span used for stage 2; first bit instead of the worst;
       largest signed error; NaN step accepted
     - each failed
   * - test_bench.py
     - NaN measures accepted; "Timestep too small", "simulation(s) aborted"
       or Error lines not matched; exit status ignored; logs handed to the
       wrong decks; no CPU time appended; average power with its sign
       swapped, over the whole record, blind to ``#branch`` names, or with a
       NaN current
     - each failed
   * - test_picks.py
     - SFDR from spurs below the signal only; first spur instead of the
       largest; quiet or tone-only record accepted; level error against the
       mean expected level; largest signed error
     - each failed
   * - test_psrr.py
     - fraction scale halved; sign swapped; bit 0 not cleared; first shift
       instead of the largest; signed largest shift; NaN, step, clip, shape
       and empty checks removed; residue read in the sample's own
       conversion; step read across the wrong move
     - each failed
   * - test_psrr.py
     - residue read at phase 7.0 instead of 6.5
     - passed: the synthetic record holds the residue until 7.2, and in the
       circuit the two readings differ by a comparator kickback of about
       0.005 LSB, so the test was left as it is (listed miss)
   * - test_residue.py
     - trim prediction over codes 1 to 62 only; a straight line instead of
       the parabola; transfer gain halved; offset not referred through the
       slope; compression from the first end instead of the larger;
       falling transfer accepted; frame count without its one-line check
     - each failed
   * - test_budget.py
     - a bench without counts read as zero; counts overwritten instead of
       added; a missing run folder accepted
     - each failed
