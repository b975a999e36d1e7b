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
-40 and 85 C, 20 runs with no bit errors (53,609 iterations).

.. list-table:: Code 5, extracted column
   :header-rows: 1

   * - Process
     - Sense-node split, mV (lowest point)
     - Bitline split, mV (lowest point)
     - Fall after SAE, mV (highest)
     - WL to DWL, ps (largest)
     - Access, ns (longest point)
   * - tt
     - 152.5 (1.08 V, 85 C)
     - 185.6
     - 127.0
     - 25.8
     - 3.08 (1.08 V, 85 C)
   * - ss
     - 153.1 (1.08 V, 85 C)
     - 186.0
     - 121.1
     - 31.0
     - 3.96 (1.08 V, 85 C)
   * - ff
     - 147.9 (1.08 V, 85 C)
     - 179.7
     - 129.0
     - 21.6
     - 2.42 (1.08 V, 85 C)
   * - sf
     - 133.4 (1.08 V, 85 C)
     - 158.7
     - 116.3
     - 21.7
     - 3.05 (1.08 V, 85 C)
   * - fs
     - 172.3 (1.08 V, 85 C)
     - 215.2
     - 136.9
     - 30.6
     - 3.13 (1.08 V, -40 C)

The macro reads correctly at every crossing. The lowest split is at low supply
and high temperature, where the cells are weakest, and the lowest of all is sf at
1.08 V and 85 C (133.4 mV on the sense nodes at code 5). That is below the
150 mV that the sign-off corners reach at code 5 or below, so the trim must take
a higher code for such a part. The fall of the low bitline after SAE stays under
150 mV at every crossing (136.9 mV at fs, 1.32 V, -40 C), and WL to DWL within
31.0 ps.

Split with mismatch
-------------------

``make split-mismatch`` runs code 5 at ss_1v08_m40 with the kit's mismatch
library and fixed seeds 1 to 20, and reports the lowest split of the 16 columns
over the seeds. We ran it once in full with ``--workers 5``, on the extracted
column at commit dfcfd93. All 20 seeds ran, and none gave a bit error.

.. list-table:: Code 5, ss_1v08_m40, mismatch, extracted column, lowest of the 16 columns
   :header-rows: 1

   * - Seed
     - Sense-node split, mV
     - Bitline split, mV
     - WL to DWL, ps
     - Bit errors
   * - 1
     - 177.2
     - 215.0
     - 17.7
     - 0
   * - 2
     - 167.0
     - 201.9
     - 28.5
     - 0
   * - 3
     - 188.0
     - 227.0
     - -16.6
     - 0
   * - 4
     - 187.0
     - 229.1
     - 18.8
     - 0
   * - 5
     - 176.7
     - 212.9
     - -15.4
     - 0
   * - 6
     - 172.8
     - 209.6
     - -22.5
     - 0
   * - 7
     - 178.6
     - 215.6
     - 32.3
     - 0
   * - 8
     - 183.2
     - 221.0
     - 25.1
     - 0
   * - 9
     - 171.9
     - 210.6
     - 19.9
     - 0
   * - 10
     - 186.9
     - 225.6
     - 45.8
     - 0
   * - 11
     - 186.3
     - 224.4
     - 22.1
     - 0
   * - 12
     - 175.8
     - 213.4
     - 22.6
     - 0
   * - 13
     - 184.3
     - 219.8
     - 24.4
     - 0
   * - 14
     - 177.3
     - 214.4
     - 18.0
     - 0
   * - 15
     - 189.4
     - 229.3
     - 25.4
     - 0
   * - 16
     - 176.1
     - 213.4
     - 9.9
     - 0
   * - 17
     - 178.2
     - 216.2
     - 19.5
     - 0
   * - 18
     - 177.0
     - 214.4
     - 49.0
     - 0
   * - 19
     - 173.0
     - 209.3
     - 28.8
     - 0
   * - 20
     - 178.3
     - 215.8
     - 17.1
     - 0

The lowest sense-node split is 167.0 mV and the lowest bitline split 201.9 mV,
both at seed 2, against 193.8 and 237.1 mV without mismatch. Over the seeds the
sense-node split averages 179.3 mV, so mismatch takes about 14.5 mV off the mean
and another 12.3 mV off the worst seed. The longest access is 4.07 ns (seed 8),
and the fall of the low bitline after SAE stays at or below 120.6 mV.

The wordline to DWL delay spreads from -22.5 to 49.0 ps over the seeds, against
27.9 ps without mismatch, and passes the 40 ps of the dwl_skew row at seeds 10
and 18. The dummy wordline and the selected wordline each come from a single
small driver, so their mismatch moves the start of the window against the start
of the split. The split model runs its window from the wordline and carries this
spread in its window sigma (Split model, "Inputs").

Every operating point converged by Newton alone, 17 of them in 43 to 54
iterations and seeds 4, 10 and 14 in 327 to 329. The 20 runs took 1,769
iterations in their operating points, 56,923 in their transients and 14,660
timepoints (724 to 747 a run). Before the reset state was added (commit
e0f023e), the run at seed 1 needed source stepping and seeds 2 to 5 failed
(doc/failures.rst, "Operating point with mismatch at ss").

Trim procedure
--------------

``make trim-sweep`` runs the trim procedure in full at the five sign-off corners
with benches/trim_sweep.py. Its first stage runs the pattern of benches/trim.sp
(the macro level, gomra_macro, writing and reading the checkerboard and its
inverse) from code 0 upward at each corner and keeps the lowest code that reads
without error. Its second stage takes the model's code of each process from
model_code, the lowest code whose weakest-cell split reaches 90 mV at 1.08 and
1.32 V and at -40 and 85 C, takes the higher of the two codes, and runs the
pattern again at that code. It writes doc/trim_table.rst, which the datasheet
includes. Both stages ran on the extracted column with the schematics of the
other blocks and no mismatch.

The first stage ran at commit a93850c. The pattern read all 16 words in both
polarities without error at code 0 at every corner, so no higher code was run
there.

.. list-table:: Pattern at code 0, trim sweep, commit a93850c
   :header-rows: 1

   * - Corner
     - Bit errors
     - Access, ns
     - Bitline split, mV
     - Sense-node split, mV
     - Iterations
   * - tt_1v20_27
     - 0
     - 2.18
     - 81.0
     - 52.9
     - 43,131
   * - ss_1v08_m40
     - 0
     - 3.45
     - 76.9
     - 49.9
     - 44,414
   * - ff_1v32_85
     - 0
     - 1.59
     - 78.7
     - 52.8
     - 39,099
   * - sf_1v08_m40
     - 0
     - 2.67
     - 73.2
     - 50.2
     - 42,626
   * - fs_1v08_85
     - 0
     - 2.78
     - 78.7
     - 49.1
     - 39,846

The second stage ran with the code of commit e05a39e (commit f3e84ec, which the
table names with "+changes", and the change of e05a39e that joins the cell
netlists into one file for the model). The model's code is 3 for tt, ss, ff and
fs and 4 for sf, and at those codes the pattern again read without error. The
table below is the generated one.

.. include:: trim_table.rst

Note what the sweep can and cannot show. Without mismatch the sense amplifier
resolves even the 49 to 53 mV that code 0 gives, so the pattern passes at every
code and the lowest passing code is 0 at every corner. The failing edge of the
pattern, and so the claim that pass and fail rise with code, is not shown by
this sweep. The code comes from the model, whose 90 mV target covers the
weakest of the 256 cells and the window's spread. At every process the lowest
weakest-cell split over the four supply and temperature points is at 1.08 V and
85 C. At fs, code 2 misses 90 mV there by less than 0.05 mV (Split model, "Model bench"),
so a small change in the circuit can move fs between codes 2 and 3.

The five runs at the trimmed codes took 39,899 to 45,276 iterations each, and
the whole sweep ten pattern runs and five calls of model_code.

Retention cases
---------------

``make leakage-cases`` (benches/leakage_cases.py) holds the whole macro in reset at
ff_1v32_85 for 4 us with IREF off and averages the VDD and IREF pin current over
the last microsecond, as the leakage bench does. Each run starts from a stored
pattern held by ``.ic``, makes one access of word 15 and drops RST_N at a set time
after its rising edge: 6 ns into a read, after SAE has fired (read_high), 0.5 ns
into a read, before SAE (read_early), 6 ns into a write of the inverse of word 0
(write_high), and 16 ns after the edge, in the low phase with precharge under way
(low_phase). The opposed pattern holds 0x5555 in words 0 to 14 and 0xAAAA in word
15. The 16 runs used the extracted column at commit 2d751d8.

.. list-table:: Retention current in uA at ff_1v32_85, and the change between the halves of the window
   :header-rows: 1

   * - Pattern, reset
     - VDD and IREF pins
     - Array (VDDAR)
     - Periphery
     - Sense amplifiers and write drivers
     - Change (%)
   * - checker, read_high
     - 1.338
     - 0.688
     - 0.650
     - 0.131
     - 0.161
   * - checker, read_early
     - 1.320
     - 0.697
     - 0.623
     - 0.105
     - 0.007
   * - checker, write_high
     - 1.338
     - 0.689
     - 0.649
     - 0.130
     - 0.050
   * - checker, low_phase
     - 1.310
     - 0.709
     - 0.601
     - 0.084
     - 0.017
   * - opposed, read_high
     - 0.918
     - 0.265
     - 0.653
     - 0.136
     - 0.248
   * - opposed, read_early
     - 0.876
     - 0.269
     - 0.607
     - 0.092
     - 0.095
   * - opposed, write_high
     - 0.957
     - 0.307
     - 0.650
     - 0.131
     - 0.068
   * - opposed, low_phase
     - 0.863
     - 0.270
     - 0.593
     - 0.079
     - 0.014
   * - zeros, read_high
     - 0.788
     - 0.186
     - 0.602
     - 0.088
     - 0.306
   * - zeros, read_early
     - 0.770
     - 0.186
     - 0.584
     - 0.072
     - 0.044
   * - zeros, write_high
     - 0.963
     - 0.307
     - 0.657
     - 0.138
     - 0.066
   * - zeros, low_phase
     - 0.770
     - 0.186
     - 0.584
     - 0.071
     - 0.042
   * - ones, read_high
     - 0.789
     - 0.186
     - 0.602
     - 0.090
     - 0.320
   * - ones, read_early
     - 0.772
     - 0.187
     - 0.586
     - 0.073
     - 0.044
   * - ones, write_high
     - 0.950
     - 0.307
     - 0.643
     - 0.124
     - 0.067
   * - ones, low_phase
     - 0.770
     - 0.187
     - 0.584
     - 0.072
     - 0.053

The checkerboard is the worst pattern at every reset time (1.338 uA), because with
the isolation devices off in reset the bitlines float, and a floating bitline
carries the most current between the cells when its column holds as many ones as
zeros. With words of one value each bitline faces cells that store the same value
on its side, and the array draws 0.19 uA. Reset in a write gives 0.95 to 0.96 uA
for the opposed and uniform patterns, the most of their four reset times. The
reset time moves the figure by at most 0.19 uA, and no case comes within 0.6 uA of
the 2 uA limit. The runs took 1,158 to 1,573 Newton iterations each. A first run
of the sweep at commit 6e2ca09, whose operating point started without the reset
state's nodesets, agreed within 0.012 uA in every case and gave the same worst
case.
