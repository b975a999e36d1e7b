Read-bench sweeps
=================

The read bench (benches/read.sp) reads words 15, 0 and 1 of a checkerboard held
by ``.ic`` with the whole macro on transistors, the sequencer in d_cosim and the
16 columns taken from the extracted layout. benches/sweep.py runs it outside the
sign-off corners, one ngspice process a point, and writes its tables to
build/sweeps/. The figures below are copied from those tables. Every run here
used the extracted column (``signoff extract signoff/gomra.toml gomra_column``)
and the schematics of the other blocks, at commit dfcfd93.

The sense-node split (so_split_mv) is the split between SO and SOB at SAE 50%, the
one that the latch decides on; split_mv is the bitline split at the same instant.
Both are the lowest of the 16 columns over the three reads.

Split against trim code
-----------------------

``make split-sweep`` ran codes 0 to 7 at the five sign-off corners, 40 runs with
no bit errors.

.. image:: split_sweep.png

.. list-table:: Sense-node split at SAE in mV, and WL 50% to SAE 50% in ps
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
     - WL to SAE, code 0 to 7
   * - tt_1v20_27
     - 53
     - 83
     - 114
     - 144
     - 176
     - 207
     - 239
     - 270
     - 251 to 898
   * - ss_1v08_m40
     - 51
     - 79
     - 107
     - 136
     - 165
     - 194
     - 224
     - 253
     - 382 to 1322
   * - ff_1v32_85
     - 53
     - 80
     - 109
     - 139
     - 168
     - 197
     - 227
     - 256
     - 185 to 653
   * - sf_1v08_m40
     - 51
     - 76
     - 101
     - 126
     - 152
     - 178
     - 203
     - 227
     - 306 to 1004
   * - fs_1v08_85
     - 50
     - 74
     - 99
     - 122
     - 148
     - 172
     - 197
     - 220
     - 311 to 977

The bitline split at code 0 is 74 to 81 mV and at code 7 267 to 319 mV. The
split rises with the code at every corner, and at tt the sense-node split at code
0 is 53 mV, below the 90 mV at which a typical part needs its trim. Every corner
reaches 150 mV at code 5 or below: code 4 at tt, ss, ff and sf (152 to 176 mV)
and code 5 at fs (172 mV). The sense node trails the bitline by 23 to 54 mV at
SAE, the isolation device's on-resistance times the drawn sense node.

Over the sweep the fall of the low bitline after SAE was at most 132 mV (ff, code
0), WL to DWL at most 31 ps (fs), and the longest access 4.21 ns (ss, code 7). The
40 runs took 105,213 Newton iterations.

Crossings
---------

``make crossings`` ran code 5 at the five processes, at 1.08 and 1.32 V and at
-40 and 85 C, 20 runs with no bit errors (52,079 iterations).

.. list-table:: Code 5, extracted column
   :header-rows: 1

   * - Process
     - Sense-node split, mV (lowest point)
     - Bitline split, mV (lowest point)
     - Fall after SAE, mV (highest)
     - WL to DWL, ps (largest)
     - Access, ns (longest point)
   * - tt
     - 50.7 (1.08 V, 85 C)
     - 90.4
     - 125.3
     - 26.0
     - 3.06 (1.08 V, 85 C)
   * - ss
     - 52.5 (1.08 V, 85 C)
     - 90.8
     - 118.8
     - 31.1
     - 4.00 (1.08 V, 85 C)
   * - ff
     - 49.2 (1.08 V, 85 C)
     - 87.4
     - 128.4
     - 22.0
     - 2.37 (1.08 V, 85 C)
   * - sf
     - 46.9 (1.08 V, 85 C)
     - 78.9
     - 114.6
     - 21.7
     - 3.05 (1.08 V, 85 C)
   * - fs
     - 54.7 (1.08 V, 85 C)
     - 102.7
     - 135.8
     - 30.8
     - 3.08 (1.08 V, 85 C)

The macro reads correctly at every crossing. The lowest split is at low supply
and high temperature, where the cells are weakest, and the lowest of all is sf at
1.08 V and 85 C (46.9 mV on the sense nodes), below the sign-off corners' 52 mV.
The fall of the low bitline after SAE stays under 150 mV at every crossing
(135.8 mV at fs, 1.32 V, -40 C), and WL to DWL within 31.1 ps.

Split with mismatch
-------------------

``make split-mismatch`` runs code 5 at ss_1v08_m40 with the kit's mismatch
library and fixed seeds 1 to 20, and reports the lowest split of the 16 columns
over the seeds. We ran it once in full with ``--workers 3``, on the extracted
column at commit 6bc4d2b (the read bench's reset state from commit e0f023e).
All 20 seeds ran, and none gave a bit error.

.. list-table:: Code 5, ss_1v08_m40, mismatch, extracted column, lowest of the 16 columns
   :header-rows: 1

   * - Seed
     - Sense-node split, mV
     - Bitline split, mV
     - Bit errors
   * - 1
     - 59.0
     - 97.6
     - 0
   * - 2
     - 57.3
     - 96.1
     - 0
   * - 3
     - 57.2
     - 97.6
     - 0
   * - 4
     - 55.5
     - 94.5
     - 0
   * - 5
     - 56.6
     - 94.5
     - 0
   * - 6
     - 58.5
     - 96.5
     - 0
   * - 7
     - 58.7
     - 97.6
     - 0
   * - 8
     - 56.0
     - 95.2
     - 0
   * - 9
     - 58.3
     - 98.1
     - 0
   * - 10
     - 59.8
     - 100.0
     - 0
   * - 11
     - 60.5
     - 100.1
     - 0
   * - 12
     - 54.3
     - 93.1
     - 0
   * - 13
     - 57.1
     - 97.7
     - 0
   * - 14
     - 58.2
     - 96.6
     - 0
   * - 15
     - 57.6
     - 98.0
     - 0
   * - 16
     - 55.6
     - 94.5
     - 0
   * - 17
     - 54.6
     - 92.8
     - 0
   * - 18
     - 58.1
     - 96.6
     - 0
   * - 19
     - 60.2
     - 101.9
     - 0
   * - 20
     - 60.9
     - 101.4
     - 0

The lowest sense-node split is 54.3 mV (seed 12) and the lowest bitline split
92.8 mV (seed 17), against 64.4 and 107.9 mV without mismatch. Over the seeds the
sense-node split averages 57.7 mV, so mismatch takes about 6.7 mV off the mean
and another 3.4 mV off the worst seed. The longest access is 4.16 ns (seed 18),
and the fall of the low bitline after SAE stays at or below 116.4 mV. The
wordline to DWL delay spreads from -22.5 to 47.8 ps over the seeds, so at some
seeds the dummy wordline rises ahead of the selected one.

Every operating point converged by Newton alone in 44 to 60 iterations. The 20
runs took 962 iterations in their operating points, 55,675 in their transients
and 14,540 timepoints (714 to 742 a run). Before the reset state was added, the
run at seed 1 needed source stepping and seeds 2 to 5 failed
(doc/failures.rst, "Operating point with mismatch at ss").
