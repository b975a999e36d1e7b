Run times
=========

The whole-macro benches simulate 256 bitcells and their periphery, about 2,400
PSP transistors, with the sequencer in d_cosim. They set the length of CI.

Pattern at tt
-------------

The budget for one pattern run is 12 minutes of one thread. It is not met.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Elapsed
     - Iterations
     - Timepoints (accepted, rejected)
   * - pattern, tt_1v20_27, schematic, reltol 1e-3, in the CI run with seven
       other ngspice runs on the 8 cores
     - 1890 ns, 80 access cycles
     - 1876 s
     - 92,525
     - 25,838 (19,241, 6,437)
   * - the same bench before the output latch was gated by SAE, six other runs
       on the machine
     - 1890 ns
     - 2263 s
     - 103,584
     - 28,226 (20,739, 7,327)

In the second run ngspice spent 1890 s of the 2256 s analysis in the matrix load, that is in the
device models, at about 18 ms an iteration. A run of the first 400 ns alone
took 163 s for 9,752 iterations (16 ms each), so the cost is the device count
and not the load on the machine. Every cycle needs about 350 timepoints for
its clock, address, data, wordline, sense and output edges, and a quarter of
all timepoints were rejected.

At the reltol of 1e-4 that the sign-off configuration sets for the block
benches, a pattern run had not finished after 30 minutes, so the whole-macro
decks set the default reltol of 1e-3, which still resolves their picosecond
gaps. The next step is to cut the rejected timepoints.

Whole CI run
------------

The first whole CI run, ``bash .ci/run`` in a clean clone with an empty HOME on
this 8-core machine, built everything and passed the 93 Python tests in about a
minute, and signoff then ran its benches eight at a time. The patterns at tt,
ff, sf and fs ended after 30 to 33 minutes each with no bit errors. The pattern
at ss_1v08_m40 and the address race at ss_1v08_m40 had not finished when their
time-outs of 60 and 30 minutes ended them, so that run could not pass; the
leakage bench at ss_1v08_m40 was still running after 50 minutes. The time-outs
are now 100 minutes for the pattern and the leakage bench and 60 for the
address race. A whole CI run with these time-outs has not been completed yet,
so the length of a passing CI run is not known; it is at least the length of
the pattern at ss, over an hour when the machine is full.
