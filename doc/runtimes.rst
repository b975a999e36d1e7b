Run times
=========

The whole-macro benches simulate the 256 bitcells and their periphery, about
2,400 PSP transistors, with the sequencer in d_cosim. They set the length of CI.
We count their cost in Newton iterations and timepoints from ngspice's
``rusage`` report, because the seconds depend on what else runs on the machine.
One iteration costs about 18 ms of one thread when a run is alone and about
43 ms with eight runs side by side on the 8 cores.

Every figure here comes from the schematic netlists (``make netlists rtl``), at
tt_1v20_27 unless the row names another corner. Runs marked *tight* use gear
integration at the reltol given; they were made once from the same netlists to
check the faster settings that the decks use.

Read bench
----------

The read bench reads words 15, 0 and 1 from a checkerboard held by ``.ic``, in
110 ns. It uses trapezoidal integration at reltol 2e-3.

.. list-table::
   :header-rows: 1

   * - Run
     - Iterations
     - Timepoints (accepted, rejected)
   * - read, tt_1v20_27, commit 60f3061, trap reltol 2e-3
     - 2,952
     - 730 (570, 154)

The same run gave bit errors 0, access 1.5474 ns and split 283.95 mV, against
1.5522 ns and 282.93 mV in the pattern. When the deck was written, trap at
reltol 2e-3 was checked against gear at reltol 1e-4 on the same reads: split,
access and wordline timing within 2% at a third of the iterations. That check
was not repeated for this version.

Since commit e0f023e the read bench starts from the reset state (doc/failures.rst,
"Operating point with mismatch at ss"), and its operating point takes 26 to 40
iterations on the extracted column at ss, tt and ff, where it took 335 to 359
with gmin stepping. The transient's iterations moved by less than 1%.

Pattern
-------

The pattern writes the checkerboard to all 16 words, reads and inverts each word
on the way up through the addresses, and reads the inverse on the way down. That
is 64 accesses of 20 ns after two idle cycles, 1330 ns in all. Every word is
written and read with both the checkerboard and its inverse. The run ends with
the last read's cycle. The budget is 60,000 iterations at tt with the figures of
a tight run (bit errors equal, access_ns and split_mv within 2%).

.. list-table::
   :header-rows: 1

   * - Figure
     - Tight: gear, reltol 1e-3
     - Deck: trap, reltol 2e-3
     - Difference
   * - Newton iterations
     - 72,250
     - 45,673
     - -37%
   * - Timepoints (accepted, rejected)
     - 19,790 (14,683, 4,979)
     - 12,095 (9,172, 2,795)
     - -39%
   * - bit_errors
     - 0
     - 0
     -
   * - access_ns
     - 1.5469
     - 1.5522
     - +0.34%
   * - split_mv
     - 281.83
     - 282.93
     - +0.39%
   * - clk_wl_ns
     - 0.7488
     - 0.7556
     - +0.91%

Both runs are pattern at tt_1v20_27 from commit c157525, schematic. The deck's
run is ``signoff sim signoff/gomra.toml pattern --corner tt_1v20_27``. The tight
run is the same deck with its ``.option`` line changed, because at reltol 1e-4
an earlier pattern had not finished in 30 minutes.

Before this change the pattern had 80 accesses: after the up pass it read the
inverse and wrote the checkerboard back on the way down, and it ran one idle
cycle past the last access (1670 ns). At commit e3c6f02, same netlists, it took
55,954 iterations and 14,858 timepoints (11,326 accepted, 3,372 rejected) with
trap at reltol 2e-3, against 88,849 iterations and 24,322 timepoints for gear at
reltol 1e-3. Its figures were bit errors 0 and 0, access 1.5525 and 1.5469 ns,
and split 282.93 and 281.59 mV. Dropping the 16 write-backs and the idle cycle
saved 18% of the iterations and left the figures of every read unchanged to
within 0.1%. An address that selects another row in place of its own is still
caught for every pair of words. The down pass no longer writes, though, so a
write that also reaches a lower word of the same parity (56 of the 240 ordered
pairs) is no longer caught. The 80-access pattern already missed the 64 pairs
of opposite parity.

The other settings were tried on the first 530 ns of the 80-access pattern (the
16 writes and the first 4 read-invert pairs) and compared with the tight run
over the same reads.

.. list-table::
   :header-rows: 1

   * - Setting (trap, reltol 2e-3, unless named)
     - Iterations
     - Result
   * - as in the deck
     - 16,486
     - access 1.5516 ns, split 284.48 mV (tight 1.5469 ns, 282.26 mV)
   * - ``xtrtol=7``
     - 10,460
     - 64 bit errors, the sense nodes split by 79 mV in place of 216 mV
   * - ``xtrtol=2``
     - 13,362
     - access +1.2%, split +0.6%, but clk_wl_ns +3.6%
   * - maximum step 4 ns in place of 1 ns
     - 16,154
     - figures unchanged, 2% fewer iterations
   * - 10 ns bench cycle (earlier run on 700 ns)
     - 1 to 4% fewer
     - timepoints follow the edges, not the time

With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 unless
``xtrtol`` is set, so the truncation error of the whole macro is held seven
times tighter than in a plain deck. Restoring 7 broke the reads, and 2 moved
the clock-to-wordline row by more than the 2% that we allow, so the decks keep
the default. The 4 ns step was not worth a change to the deck. Inputs already
change with the falling clock edge and IREF is on from t=0, so the stimulus
adds no breakpoints of its own and no bias settling.

Other whole-macro benches
-------------------------

Up to commit 0511890 the leakage bench writes the checkerboard (its change
after that commit is described before "Whole CI run" below), resets the macro
3 ns into a write with CLK stopped high and IREF off, averages the supply current from 300 ns
after the reset to 10 ns before the release, and reads every word back after
the bias has settled again. Its rows are at ff_1v32_85 (retention current,
storage nodes off their rail, read-back errors) and ss_1v08_m40 (read-back
errors).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before: gear, reltol 1e-3, 1750 ns
     - Tight: gear, reltol 1e-3, 1510 ns
     - Deck: trap, reltol 2e-3, 1510 ns
   * - Newton iterations
     - 40,394
     - 38,499
     - 24,704
   * - Timepoints (accepted, rejected)
     - 11,858 (9,277, 2,516)
     - 11,045 (8,465, 2,515)
     - 6,986 (5,719, 1,202)
   * - i_vdd_ua
     - 2.1200
     - 2.1200
     - 2.1200
   * - retention_errors, mid_rail_nodes
     - 0, 0
     - 0, 0
     - 0, 0

All three are leakage at ff_1v32_85, schematic. The first is the deck of commit
e3c6f02, the other two are the deck of commit 60f3061 with the tight one's
``.option`` line changed. A tight run at reltol 1e-4 was not made. The new
stimulus turns IREF on at t=0 and off only through the reset, as in the other
whole-macro benches, so the first write follows the arming edge after two idle
cycles in place of thirteen. Its inputs also change with the falling clock edge
in place of 5 ns before the rising one. That saved 5% of the iterations and
trapezoidal integration another 36%, with every figure equal to five digits.
At ss_1v08_m40 the deck's settings took 27,560 iterations and 7,410 timepoints
(5,908 accepted, 1,437 rejected) and gave 0 read-back errors, 0 storage nodes
off their rail and 0.088 uA (commit 60f3061, schematic).

Note that 2.12 uA is above the 2 uA that the specification allows at ff. The
same current came from the deck and stimulus of commit e3c6f02, so it belonged
to the netlists and not to the bench (doc/failures.rst, "Retention leakage over
its limit"); with the wordline cut held in reset it is 1.87 uA.

The energy bench writes two words and reads words 0, 1 and 0 in 170 ns, and
integrates the macro supply over the read of word 1. It runs at tt_1v20_27 only.

.. list-table::
   :header-rows: 1

   * - Run (energy, tt_1v20_27, schematic)
     - Iterations
     - Timepoints (accepted, rejected)
     - e_read_pj
   * - Tight: gear, reltol 1e-4
     - 12,536
     - 3,552 (2,580, 962)
     - 1.9570
   * - Before: trap, reltol 2e-3 (commit e3c6f02)
     - 4,298
     - 1,107 (873, 224)
     - 1.9921
   * - Deck: gear, reltol 1e-3 (commit 94a80df)
     - 6,490
     - 1,748 (1,324, 414)
     - 1.9534

Trap at reltol 2e-3 read the energy 1.8% high. Gear at reltol 1e-3 is within
0.2% for 2,200 more iterations, about a CPU minute, so the deck now uses it. The
runs were made from copies of the deck with ``rusage`` added, because the deck
itself has no control block.

The address-race bench drives the decoder and a wordline load of sixteen
columns from kit flops and a clock gate, and reports the highest unselected
wordline. It has no XSPICE device, so ngspice keeps its default trtol of 7.
With that and a 1 ns step the run missed part of the stray wordline peak, so
the deck had capped the step at 10 ps, about 17,000 timepoints for 170 ns. The
deck now sets trtol to 1 and lets the truncation error place the timepoints.

.. list-table::
   :header-rows: 1

   * - Run (addr_race, tt_1v20_27, schematic)
     - Iterations
     - Timepoints
     - stray_wl_mv
     - selected_wl_mv
   * - Tight: gear, reltol 1e-4, 10 ps step
     - 37,784
     - 17,201
     - 0.8454
     - 1200.0
   * - Before: reltol 1e-3, 10 ps step (commit e3c6f02)
     - 36,990
     - 17,146
     - 0.8449
     - 1200.0
   * - reltol 1e-3, 1 ns step
     - 3,544
     - 770
     - 0.6667
     - 1210.9
   * - reltol 1e-3, 100 ps step
     - 6,033
     - 2,066
     - 0.6664
     - 1210.9
   * - Deck: reltol 1e-3, trtol 1, 1 ns step (commit 60f3061)
     - 5,875
     - 1,510
     - 0.8425
     - 1202.3

The coarse steps read the stray peak 21% low and let the selected wordline
overshoot by 1%. With trtol 1 both stay within 0.4% of the tight run, at a
sixth of the iterations of the 10 ps cap. The deck printed no ``rusage`` then,
so every run in this table was made from a copy with ``rusage`` added.

The bench now loads the wordlines with 16 instances of the extracted column in
place of its own schematic column (a precharge, 16 bitcells and 10 fF on each
bitline). The columns are held idle with PCHB, WDE, SAE and D low. RST_N is low
for the operating point, so that every output latch starts with DOUT low, and
rises at 5 ns, ahead of the first clock edge. The deck now prints ``rusage``.

.. list-table::
   :header-rows: 1

   * - Run (addr_race, tt_1v20_27)
     - Iterations
     - Timepoints (accepted, rejected)
     - stray_wl_mv
     - selected_wl_mv
   * - Before: schematic column, commit d82d23f
     - 5,947
     - 1,528 (1,187, 341)
     - 0.8441
     - 1201.5
   * - Tight: extracted, gear, reltol 1e-4, 10 ps step
     - 37,876
     - 17,207 (17,175, 32)
     - 0.7407
     - 1200.0
   * - Extracted, gear, reltol 1e-4, trtol 1, 1 ns step
     - 12,196
     - 3,464 (2,545, 919)
     - 0.7371
     - 1200.0
   * - Extracted, gear, reltol 5e-4, trtol 1, 1 ns step
     - 7,587
     - 2,032 (1,517, 515)
     - 0.7369
     - 1201.5
   * - Deck: extracted, gear, reltol 1e-3, trtol 1, 1 ns step (commit 248617b)
     - 5,926
     - 1,539 (1,203, 336)
     - 0.7188
     - 1203.9

The deck keeps its settings. On the extracted column they read the stray peak
3.0% below the tight run, and the stray peak of each cycle 1.8 to 7.2% low. The
selected wordlines peak 0.3 to 0.5% above VDD in every cycle, where the tight
run holds them at 1200.0 mV, so that overshoot comes from the integration.
Reltol 5e-4 would bring the stray peak within 0.5% and the selected wordlines
within 0.2% for 28% more iterations. We did not take it, because the figure is
under 1 mV against a limit of 100 mV. The first row is the deck of commit
d82d23f with ``rusage`` added. The tight and reltol rows are copies of the
deck's run folder with the ``.option`` and ``.tran`` lines changed.

The iterations and timepoints are as before, but each column now has 160 MOS in
place of 99, and one iteration at tt took about 42 ms of one thread in place
of 18 ms (244 to 257 s of analysis against 107 s). At ss_1v08_m40 the deck took
6,223 iterations and 1,543 timepoints (1,209 accepted, 334 rejected) and gave
0.6168 mV, and at ff_1v32_85 5,687 iterations and 1,502 timepoints (1,211, 291)
and 0.9127 mV, both from commit 248617b on the extracted column.

Sequencer benches
-----------------

The three logic benches run no ngspice, so their cost is counted in CPU seconds
of the processes that they start. Each was run alone at commit ab05f05.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - What takes it
   * - seq_flow
     - 119 s (78 s in the flow's own steps)
     - global route 24 s and detailed route 41 s of the stock flow, the rest in
       make, Yosys, the other steps and the sign-off STA
   * - seq_reset
     - 5.0 s
     - the flow's synthesis and two Icarus runs of 1843 samples
   * - seq_bench
     - 0.8 s
     - two cocotb tests, 29.6 us of simulated time

The flow's steps are about 100 cells on one thread (NUM_CORES=1). Its
``minutes`` of 20 is ten times the run alone.

``make addr-race-routed`` is not part of sign-off. At ff_1v32_85 it took 15,359
iterations and 4,121 timepoints (3,021 accepted, 1,100 rejected) in 594 s of
analysis, beside its ss_1v08_m40 run and three runs of another sweep, from
commit f9fd241 on the extracted column. The routed sequencer adds about 190
kit cells to the load of the addr_race bench and runs 210 ns in place of 170 ns.

Trim and model benches
----------------------

The trim bench runs benches/trim.sp, the pattern on the macro level
(gomra_macro), once at the model's code of each corner's process. signoff runs
it at the five corners and again at ss_1v08_m40 for each temperature end of the
read_access row, -40 C included, so it makes seven pattern runs. Before each it
calls model_code, whose block runs at four supply and temperature points took
about 86 s of one thread alone at ss (Split model, "Cost"). The model
bench runs the block runs of its corner, the sense amplifier's offset and noise
and the read bench at the model's code, 2.4 to 2.9 minutes of one thread alone.

In the first CI run with both benches (commit 50f50df) the trim pattern took
39,899 to 45,276 iterations a corner and the whole ``make test`` 3,923 s, past
the 60 minutes that we allow. Two benches were made cheaper:

- The dline bench had run its eight codes with a 2 ps step cap, about 3.3
  minutes a corner, and the planted fault on its trim units reruns it at every
  corner at the end of the run, two at a time. A 10 ps cap moved no window by
  more than 0.6 ps and step_error_pct by at most 0.21 points (tt, ss and ff
  against the CI run), in about a third of the time. The same cap in the
  sa_offset bench left its latch undecided at the fourth step of one of 30
  samples at ss_1v08_m40 (sample 13, split -4.85 mV), a step that the 2 ps cap
  resolves, so that bench keeps 2 ps. Its 150 samples cost about 25 s each with
  the machine full.
- The trim pattern now sets ``xtrtol=2``. The runs below are the trim sweep's
  runs at the trimmed code (commit e05a39e) and copies of their decks with the
  option added.

.. list-table:: Trim pattern at the trimmed code, default trtol against xtrtol=2
   :header-rows: 1

   * - Corner, code
     - Iterations
     - Bit errors
     - access_ns
     - split_mv
     - so_split_mv
     - clk_wl_ns
   * - tt_1v20_27, 3
     - 43,802 / 34,655
     - 0 / 0
     - 2.375 / 2.418
     - 180.1 / 179.6
     - 144.4 / 141.4
     - 0.797 / 0.832
   * - ss_1v08_m40, 3
     - 45,276 / 36,070
     - 0 / 0
     - 3.715 / 3.773
     - 170.0 / 176.1
     - 135.6 / 132.6
     - 1.119 / 1.169
   * - fs_1v08_85, 3
     - 39,899 / 33,251
     - 0 / 0
     - 2.968 / 3.036
     - 159.6 / 160.7
     - 122.1 / 119.7
     - 0.990 / 1.037

xtrtol=2 took 17 to 21% of the iterations away. It read access up to 2.3% long,
the sense-node split up to 2.2% short, the bitline split up to 3.6% high and
CLK to wordline up to 4.7% long, against margins of half or more to the rows
that the trim bench holds (8 ns, 90 mV). The pattern bench keeps the default,
because its clock_to_wordline row has less margin and its figures are compared
with earlier runs. An xtrtol of 7 had lost the reads of the pattern (Pattern,
above).

CPU time of a sign-off run
--------------------------

A sign-off run simulates every whole-macro bench at the corners of its rows.
The table counts the CPU time of one thread from the ``rusage`` analysis time of
the runs above, all made on this machine while it was shared with other runs.
Where a corner was not run, its iterations are estimated from the tt run with
the ratio between corners of the last CI run of the pattern (ss +3%, ff -5%,
sf +4%, fs -8%), and its time from the measured cost per iteration. The read
bench has no row and is counted at all five corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Iterations (all runs)
     - CPU minutes
     - Source
   * - pattern
     - 5
     - 225,000
     - 81
     - tt measured (45,673), four corners estimated
   * - leakage
     - 2
     - 40,639
     - 15
     - ff and ss measured in the CI run at d6428e6, two states of 4 us each
   * - energy
     - 1
     - 6,490
     - 3
     - tt measured
   * - read
     - 5
     - 14,760
     - 9
     - tt measured, four corners taken equal
   * - addr_race
     - 3
     - 17,836
     - 12
     - all three measured, extracted column
   * - whole-macro total
     - 16
     - 304,000
     - 120
     -

Before these changes the pattern alone was 276,000 iterations and 99 CPU
minutes at its five corners, and the address race about 111,000 iterations at
its three. The block benches (snm, ratio, sa_offset, dline) and the planted
fault are not counted here.

With eight runs side by side on eight cores an iteration costs about 43 ms, so
the five patterns, which start together, end after about 34 minutes. A machine
with two cores runs the same work in no less than half of its 120 CPU minutes,
about 60 minutes for the whole-macro benches, and the patterns still set
the end of the run. Each bench's ``minutes`` in signoff/gomra.toml is about
twice the time of its slowest run at 43 ms an iteration. The address race is
the exception, because an iteration on its extracted columns costs about 2.4
times as much. Its 30 minutes are five times its slowest run alone (ss, 5.5
minutes), which leaves room for a loaded two-core machine.

The leakage bench of commit f374be5 onward holds two retention states, each for
4 us, and averages over the last microsecond of each. The cells start with word
15 opposing words 0 to 14, held by ``.ic``; word 15 is read and the reset falls
after SAE. After the release, seven writes give the checkerboard and the reset
falls 3 ns into an eighth, and every word is read back after the second release.
Nothing switches in reset for microseconds, so the deck lets the time step grow
to 20 ns (``.tran 20n``), and the 8 us of reset cost about a thousand timepoints.

.. list-table:: Leakage bench, one state of 250 ns against two of 4 us
   :header-rows: 1

   * - Corner
     - Iterations
     - Timepoints
     - i_vdd_ua
   * - ff_1v32_85
     - 15,041 / 19,395
     - 4,373 / 5,426
     - 1.904 / 1.337
   * - ss_1v08_m40
     - 16,479 / 21,244
     - 4,690 / 5,667
     - 0.094 / 0.078

The first figure of each pair is the bench of commit 9375ecc, the second the CI
run at d6428e6, each on its own circuit of the time. The bench of f374be5 on the
earlier circuit took 19,457 iterations at ff and gave 2.292 uA in the opposed
state (signoff sim, run alone).

Whole CI run
------------

``bash .ci/run`` in a clean clone with an empty HOME, on this 8-core machine with
nothing else running, passed at commit 50f50df in 3,924 s, at commit 0511890 in
3,650 s (60.8 minutes) and at commit d6428e6 in 4,062 s (67.7 minutes), against
the 60 minutes that we aim at. Each ended SIGNOFF PASS for the column and
SIGNOFF OPEN for the macro, with only the read energy failing. At d6428e6 the
macro's spec check took 3,702 s and its faults 240 s. The run at commit 8f31ad2,
before the trim, model and sequencer benches, took 2,026 s.

signoff starts the runs in the order of the rows in the limits: the pattern,
then the trim bench, then the 150 offset and 150 SNM samples, and only then
the model, energy, dline, read, address-race and leakage benches. In the run at
d6428e6 the patterns ended 20 to 28 minutes in, the trim runs 17 to 43 minutes
in, the samples 41 minutes in, the address race at ss 59 minutes in and the
leakage runs last, 60 and 61 minutes in. The leakage run at ff spent 626 of its
1,187 s in the operating point (1,747 iterations), because the bitlines float in
reset and the deck did not yet start from the reset state's nodesets. Commit
2d751d8 adds them, which brought the operating point to 26 iterations with the
same figures (signoff sim, run alone). The CI run at commit 50bf83d, with that
change, passed in 4,048 s (67.5 minutes; spec check 3,624 s, faults 294 s) with
the same figures. There the leakage run at ff ended 52 minutes in, and the
address race at ss was the last to end, 60 minutes in.

The whole-macro benches and the address race ran on 16 extracted columns:

.. list-table::
   :header-rows: 1

   * - Bench (extracted column, commit d6428e6)
     - Iterations
     - Timepoints
   * - pattern tt_1v20_27, ss_1v08_m40, ff_1v32_85, sf_1v08_m40, fs_1v08_85
     - 44,828, 46,514, 41,078, 43,369, 41,297
     - 11,422, 11,512, 10,735, 11,050, 10,727
   * - trim, the same five corners and ss at 85 C (ss at -40 C twice)
     - 34,580, 35,277, 35,426, 34,649, 32,954, 34,269
     -
   * - read, the same five corners
     - 2,741, 2,699, 2,498, 2,686, 2,549
     -
   * - leakage ff_1v32_85, ss_1v08_m40
     - 19,395, 21,244
     - 5,426, 5,667
   * - addr_race tt_1v20_27, ss_1v08_m40, ff_1v32_85
     - 5,601, 5,814, 5,488
     -

The pattern at tt stays under its budget of 60,000 iterations. The 40 runs of
``make split-sweep`` took 105,213 iterations.
