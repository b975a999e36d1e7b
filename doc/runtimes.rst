Run times
=========

The whole-macro benches simulate 256 bitcells and their periphery, about 2,400
PSP transistors, with the sequencer in d_cosim. They set the length of CI.
Every figure here comes from the schematic netlists and from ngspice's own
``rusage`` report, in the CI run of 2026-12-25 at commit 4c99880 unless the row
says otherwise.

Pattern
-------

The budget for one pattern run is 12 minutes of one thread. It is not met: the
pattern takes 25 to 31 minutes of one thread at every corner.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Elapsed
     - Iterations
     - Timepoints (accepted, rejected)
   * - pattern, tt_1v20_27, reltol 1e-3, in CI with four other patterns and
       the block benches on the 8 cores
     - 1890 ns, 80 access cycles
     - 1706 s
     - 92,544
     - 25,845 (19,245, 6,440)
   * - pattern, ss_1v08_m40, the same run
     - 1890 ns
     - 1832 s
     - 95,594
     - 26,319 (19,558, 6,601)
   * - pattern, ff_1v32_85, sf_1v08_m40 and fs_1v08_85, the same run
     - 1890 ns
     - 1617, 1690 and 1515 s
     - 87,636, 95,824 and 85,001
     - 25,206, 26,476 and 24,073
   * - pattern, tt_1v20_27, before the output latch was gated by SAE, six other
       runs on the machine (an earlier run)
     - 1890 ns
     - 2263 s
     - 103,584
     - 28,226 (20,739, 7,327)

In the last run of the table ngspice spent 1890 s of the 2256 s analysis in the
matrix load, that is in the device models, at about 18 ms an iteration. A run
of the first 400 ns alone took 163 s for 9,752 iterations (16 ms each), so the
cost is the device count and not the load on the machine. Every cycle needs
about 320 timepoints for its clock, address, data, wordline, sense and output
edges, and a quarter of all timepoints are rejected.

At the reltol of 1e-4 that the sign-off configuration sets for the block
benches, a pattern run had not finished after 30 minutes, so the whole-macro
decks set the default reltol of 1e-3, which still resolves their picosecond
gaps. The next step is to cut the rejected timepoints.

Other whole-macro benches
-------------------------

In the same CI run the leakage bench took 723 s at ff_1v32_85 and 833 s at
ss_1v08_m40, the address race 452, 511 and 647 s at ff, ss and tt, and the
energy bench 193 s at tt (from the deck's writing to its log's last change). Before its deck ended with quit, the leakage bench ran
its transient twice (1466 s at ff); before the bitcells were given an initial
state, every array bench at ss_1v08_m40 spent most of its time in the operating
point (doc/failures.rst, "Operating point at ss").

Whole CI run
------------

``bash .ci/run`` in a clean clone with an empty HOME, on this 8-core machine,
took 2375 s (40 minutes) in the run named above: build and the 96 Python tests
in under a minute, then ``signoff run signoff/gomra.toml`` in 2352 s, eight
ngspice runs at a time. The five patterns run side by side from the start and
end after 25 to 31 minutes; the leakage benches and the address races follow,
and the planted fault takes 10 s. It ended SIGNOFF OPEN with every failing row
on signoff/pending.

Earlier CI runs did not finish: in the first the pattern and the address race
at ss_1v08_m40 ended at their time-outs (60 and 30 minutes), in the next the
address race at ss was still in its operating point after 54 minutes when the
run was stopped, and in the one after that the pattern at ss stopped at 60 ns
with a time step too small and the leakage row had no value. doc/failures.rst
gives the causes and fixes.
