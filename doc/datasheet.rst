GOMRA datasheet
===============

GOMRA is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2, built from sg13_lv
MOS only. A power-management chip keeps its regulator configuration and trim
words in it through standby, so retention leakage is its main figure. It runs
from one supply of 1.08 to 1.32 V over -40 to 85 C. Sense-enable is timed by a
current-starved delay line that mirrors the chip's reference current, and three
static pins trim that delay. A production procedure picks the trim code of each
part from a pattern test and a model of the bitline split.

A synthesisable SystemVerilog sequencer registers the address and data and
orders precharge, wordline, write and sense-enable from the clock. The array and
its periphery are transistors. One column is drawn, and the whole-macro figures
below come from 16 copies of its extracted netlist with the schematics of the
decoder, dummy wordline, phase control and delay line.

::

            ADDR[3:0] DIN[15:0] WE EN RST_N CLK                 TRIM[2:0]  IREF
                 |        |      |  |   |    |                      |        |
          +------v--------v------v--v---v----v--+              +----v--------v------+
          | gomra_seq (SystemVerilog)           |              | gomra_dline        |
          | registers, latch clock gates        |--SEN-------->| 1:6 mirror ramp,   |
          +--+-----------+--------+--------+----+              | 1:2:4 trim caps    |
             | A_Q       | PCH_N  | WDEN   | D_Q               |                    |
      +------v-------+   |        |        |          DWL ---->| start              |
      | gomra_predec |   |        |        |                   +---------+----------+
      | gomra_wldriver ==> WL[15:0]        |                         SAE = SEN AND line
      | gomra_dummywl |--DWL (replica wordline, also gates precharge)   |
      +---------------+   v        v        v                            v
              +---------------------------------------------------------------+
              | column x16: gomra_precharge, gomra_blload,                    |
              | 16 x gomra_bitcell, gomra_wdriver, gomra_senseamp,            |
              | gomra_outlatch                                                |--> DOUT[15:0]
              +---------------------------------------------------------------+

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current into IREF, RST_N high
     -
     - 10
     -
     - uA
   * - Clock period, 50% duty cycle, as simulated
     -
     - 20
     -
     - ns

Every clocked bench runs a 20 ns clock with a 10 ns high phase. No shorter cycle
and no other duty cycle has been simulated. The reference
current was simulated at 10 uA only, from a source with 10 MOhm across it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - One read or write per cycle, access while high, precharge while low
   * - RST_N
     - in
     - Asynchronous reset, low active, which is also the retention state
   * - EN, WE
     - in
     - Cycle enable and write select, registered at the rising edge of CLK
   * - ADDR[3:0]
     - in
     - Word address, registered at the rising edge of CLK
   * - DIN[15:0]
     - in
     - Write data, registered at the rising edge of CLK
   * - DOUT[15:0]
     - out
     - Read data from the output latches, 0 in reset, held until the next read
   * - TRIM[2:0]
     - in
     - Sense-enable delay code, 0 the shortest, static
   * - IREF
     - in
     - Reference current of 10 uA sunk into the macro
   * - VDD, VSS
     -
     - Supply and ground. The array supply VDDAR is its own net, tied to VDD at the top level

The integrator must keep these rules:

- IREF must be off while RST_N is low. The retention figures count the IREF pin
  with the macro's supply, and the delay-line mirror legs are cut in reset.
- The first access may start no earlier than 200 ns after RST_N rises, so that
  the delay-line bias has settled.
- TRIM[2:0] carry the part's code from the trim table and must be static. No
  bench changes them while the macro runs.
- VDD must stay within 1.08 to 1.32 V and the die within -40 to 85 C.
- DOUT drives 20 fF of routing and one kit inverter (sg13g2_inv_1) in every bench.
  A larger load has not been simulated.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Use
   * - Macro level, SPICE
     - spice/gomra_macro.sp
     - The analog core (spice/gomra_core.sp and the cells below it) with the
       sequencer, on the pins above. The sequencer runs as its RTL in ngspice's
       d_cosim behind kit buffers, so VSS must be node 0. The sequencer is
       gomra_seq_drive in benches/include/gomra_seq_harness.sp, which names its
       d_cosim library as ``$ROOT/build/rtl/gomra_seq_cosim.so``. ngspice does
       not expand ``$ROOT``, so it must be replaced by the checkout's root, with
       the library built by ``make rtl``, before ngspice reads the file. The
       project's benches do this before each run. The trim bench simulates the
       macro at this level.
   * - Sequencer RTL
     - rtl/gomra_seq.sv
     - Synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow
       by benches/seq_flow.py (doc/sequencer.rst)
   * - Behavioural model
     - rtl/gomra_macro_model.sv
     - The real sequencer with a behavioural array and output latches, for the
       integrator's logic simulation, under the cocotb testbench
   * - Column layout
     - layout/gomra_column.tcl
     - One column drawn in Magic, DRC and LVS clean, extracted for the
       whole-macro benches

Operation
---------

Each cycle starts at the rising edge of CLK, which registers EN, WE, ADDR and
DIN. While CLK is high the macro makes its access, and while CLK is low it
precharges the bitlines and sense nodes.

- CLK rises and precharge and equalize are released. The decoder raises one
  wordline, and the dummy wordline DWL rises through an identical leg with the
  load of one wordline.
- In a read, DWL starts the delay line, so the window from wordline to
  sense-enable does not depend on the decoder's speed. SAE is SEN AND the delay
  line's output. It fires the 16 sense amplifiers and cuts the read wordline at
  the drivers, so the bitline swing stays near the split. ISO rises beside SAE
  from a driver of its own and turns the isolation devices off, so each latch
  is free of its bitlines. The output latches take the data while SAE is high.
- In a write, the write drivers pull BL or BLB from the registered data for the
  whole high phase, enabled by WDEN and DWL.
- CLK falls, and SAE falls one gate after SEN. Precharge returns only when the
  phase enable, DWL and SAE are all low.

In reset every wordline, DWL, SAE and the write enable are low, the output
latches hold 0, the wordline supply is at ground and the delay-line mirror legs
are cut. ISO is high, so the isolation devices are off and the bitlines float
whatever the last access left in the sense amplifiers. The stored words are
kept. The leakage bench holds two states. In the first, word 15 opposes words 0
to 14 in every column, and RST_N falls 6 ns into a read of word 15, after SAE.
In the second, the checkerboard is written and RST_N falls 3 ns into a write of
a word's own data with CLK stopped high. Reset is then released with CLK high
and all 16 words are read back. No bit was lost at ff_1v32_85 and ss_1v08_m40,
and no storage node sat more than 10% of VDD away from its rail in either state
(leakage bench, sign-off run at commit d6428e6).

Timing
------

A part runs at the trimmed code of its process (Trim, below). The trim bench
runs the pattern on the macro level at that code, and its figures are the
datasheet's timing. It integrates with xtrtol=2, which reads access up to 2.3%
long against the pattern bench's setting (Run times, "Trim and model benches").

.. list-table:: Timing at the trimmed code, macro level, extracted column, trim bench, sign-off run at commit d6428e6
   :header-rows: 1

   * - Parameter
     - tt_1v20_27
     - ss_1v08_m40
     - ss, 1.08 V, 85 C
     - ff_1v32_85
     - sf_1v08_m40
     - fs_1v08_85
   * - Trimmed code
     - 3
     - 3
     - 3
     - 3
     - 4
     - 2
   * - Read access, CLK 50% to DOUT 50%, slowest bit of any read, ns
     - 2.43
     - 3.80
     - 3.88
     - 1.77
     - 3.05
     - 2.98
   * - CLK 50% to the selected wordline 50%, ns
     - 0.83
     - 1.17
     - 1.24
     - 0.65
     - 0.99
     - 1.04
   * - Selected wordline 50% to SAE 50%, ns
     - 0.52
     - 0.78
     - 0.75
     - 0.38
     - 0.70
     - 0.51

The figures below are at trim code 5 on the extracted column, from the same
sign-off run. Read access and CLK to wordline come from the pattern bench, which
reads every word twice, and CLK to SAE from the read bench.

.. list-table:: Timing at trim code 5, extracted column, sign-off run at commit d6428e6
   :header-rows: 1

   * - Parameter
     - tt_1v20_27
     - ss_1v08_m40
     - ff_1v32_85
     - sf_1v08_m40
     - fs_1v08_85
     - Bench
   * - Read access, CLK 50% to DOUT 50%, slowest bit of any read, ns
     - 2.55
     - 3.95
     - 1.87
     - 3.06
     - 3.15
     - pattern
   * - CLK 50% to the selected wordline 50%, ns
     - 0.80
     - 1.12
     - 0.64
     - 0.94
     - 0.99
     - pattern
   * - CLK 50% to SAE 50%, ns
     - 1.50
     - 2.18
     - 1.15
     - 1.74
     - 1.77
     - read
   * - Selected wordline 50% to SAE 50%, ns
     - 0.71
     - 1.05
     - 0.52
     - 0.81
     - 0.79
     - pattern

The inputs are timed in the sequencer's OpenROAD flow as arriving 4 ns after the
rising edge of CLK (a fifth of the 20 ns cycle), with a 5% derate. With that
the least setup slack is 5.49 ns at the slow Liberty view and 5.81 ns at the
fast one, and the least hold slack 0.43 and 0.18 ns (seq_flow bench, commit
50f50df). The benches change every input at the falling edge of CLK. Setup and
hold times of the pins themselves were not derived. Over the crossings of supply
and temperature at code 5, the longest read access was 3.96 ns (ss, 1.08 V,
85 C, read bench on the extracted column at commit dfcfd93, Read-bench sweeps,
section "Crossings").

A read at code 5, not to scale. At tt the wordline rises 0.80 ns, SAE 1.50 ns
and the slowest DOUT 2.55 ns after the rising edge of CLK. The read wordline falls soon
after SAE, while DWL and SAE stay high until CLK falls::

                    setup hold
                    |<-->|<-->|
   ADDR DIN EN WE ==X==valid==X====================================================
                          ___________________________________________
   CLK            _______/   access                                  \_precharge___
                                    _________
   WL             _________________/         \_____________________________________
                                     _________________________________
   DWL            __________________/                                 \____________
                                            __________________________
   SAE            _________________________/                          \____________

   DOUT           XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX new data, held until the next read

.. figure:: read_waveform.png

   One read of word 0 (0x5555) at tt: CLK, the selected wordline WL0, DWL and SAE,
   the bitlines and sense nodes of column 0, and DOUT0. Read bench,
   tt_1v20_27, code 5, extracted column, commit 5608243 (whose circuit is that of
   8f31ad2), 2,752 Newton iterations and 739 timepoints. The run printed the
   same figures as the sign-off run at 8f31ad2 (access 2.53 ns, CLK to SAE
   1.50 ns).

Specification rows
------------------

Every row of the specification and every row of the project's own is listed
below with its worst figure over the corners that the row names. The source is
that of the bench in the sign-off configuration. The whole-macro benches
(pattern, trim, read, leakage, energy, addr_race) simulate the extracted column
with the schematics of the other blocks, and the block benches (snm, sa_offset,
dline) simulate schematics. The model bench compares the split model, fed by
its own block runs, with a read on the extracted column. The sequencer's rows
come from its RTL, its synthesised gates and its routed netlist. A row marked
open stands on signoff/pending with the reason given there.

.. include:: spec_rows.rst

The bl_split figure is the least over the five sign-off corners. The trim bench
also runs the pattern at ss, 1.08 V and 85 C for the read_access row, and the
least bitline split there is 143.2 mV (the same sign-off run).

The read static noise margin is the mean less 3 sigma of 30 mismatch samples of
the schematic bitcell. The nominal butterfly at tt gives 269.60 mV in read and
463.95 mV in hold (snm bench, tt_1v20_27, no mismatch, schematic, commit
5608243).

.. figure:: read_butterfly.png

   Read (solid) and hold (dashed) transfer curves of the bitcell, each pair from
   one instance with one storage node forced. snm bench, tt_1v20_27, no
   mismatch, schematic, commit 5608243.

Trim
----

The delay line has eight codes, and a longer code gives a larger split at SAE.
The trim procedure sweeps the codes with the write and read pattern and takes the
lowest passing code. It then adds codes until the model's weakest-cell split
(the mean less 2.83 sigma, the expected weakest of the 256 cells) reaches 90 mV
at 1.08 and 1.32 V and at -40 and 85 C. Each process gets one static code, and
the trim bench runs the pattern at that code at the five sign-off corners and at
ss, 1.08 V and 85 C.

.. include:: trim_table.rst

The table comes from ``make trim-sweep`` at commits a93850c and e05a39e, before
the isolation devices had an enable of their own, and was not run again. The
trim bench of the sign-off run at commit d6428e6 gives the same codes except at
fs, where the model's weakest-cell split at code 2 is now 90.3 mV and the
trimmed code is 2 (Timing, above).

The pattern reads without error at code 0 at every corner, so the trimmed code
is the model's. The model's weakest-cell split is lowest at 1.08 V and 85 C in
every process, and that point sets the code. The trim bench repeats the
procedure in every sign-off run (rows rw_trimmed, read_access and bl_split in
the rows table), and ``make trim-sweep`` ran it in full once, with its results
in the read-bench sweeps notes (section "Trim procedure").

.. figure:: split_sweep.png

   Bitline (solid) and sense-node (dashed) split at SAE against trim code at the
   five sign-off corners. ``make split-sweep``, read bench, extracted column,
   commit dfcfd93.

Energy
------

A read costs 3.30 pJ from VDD at tt, against the specification's 1.5 pJ, which is
not met (see Limits and open items). The energy bench counts the cycle of a read
of word 1 after a read of word 0, so every output toggles, at code 5. The
sequencer is excluded and runs from a supply of its own. Each block group has its
own supply pin in the netlist, so the bench meters them apart.

.. list-table:: Read energy by block group, energy bench, tt_1v20_27, code 5, extracted column, sign-off run at commit d6428e6
   :header-rows: 1

   * - Block group
     - Energy, pJ
   * - Bitline restore (precharge supply)
     - 0.50
   * - Sense amplifiers and write drivers
     - 0.77
   * - Output latches, with 20 fF and a kit inverter on every DOUT
     - 1.03
   * - Decoder and dummy wordline
     - 0.32
   * - Phase control
     - 0.20
   * - Delay line
     - 0.49
   * - Bitcell array (VDDAR)
     - 0.002
   * - Read, VDD pin
     - 3.30

The reference current is not part of the read energy. It flows whenever RST_N is
high, whether or not the macro reads: 10 uA from a 1.2 V source is 12 uW, or
0.24 pJ in a 20 ns cycle (e_iref_pj in the same run). A clock cycle with EN low
took 0.0014 pJ from VDD.

Leakage
-------

The leakage bench holds the macro in reset with IREF off in two states, each for
4 us, and averages each supply current over the last microsecond of each (see
Operation). The VDD figure counts the IREF pin, which the bench's off reference
still feeds through its 10 MOhm into the mirror diode. The current of each state
changes by at most 0.25% between the two halves of its window (row
leakage_settled at ff).

.. list-table:: Retention current by block group in uA, leakage bench, extracted column, sign-off run at commit d6428e6
   :header-rows: 1

   * - Block group
     - ff_1v32_85, checkerboard
     - ff_1v32_85, opposed word read
     - ss_1v08_m40, opposed word read
   * - Bitcell array (VDDAR)
     - 0.689
     - 0.265
     - 0.0004
   * - Bitline restore (precharge supply)
     - 0.022
     - 0.019
     - 0.00001
   * - Sense amplifiers and write drivers
     - 0.129
     - 0.137
     - 0.0002
   * - Output latches
     - 0.130
     - 0.129
     - 0.0001
   * - Decoder and dummy wordline
     - 0.141
     - 0.141
     - 0.0002
   * - Phase control
     - 0.038
     - 0.039
     - 0.0001
   * - Delay line
     - 0.069
     - 0.069
     - 0.0001
   * - IREF pin
     - 0.120
     - 0.120
     - 0.077
   * - VDD and IREF pins
     - 1.337
     - 0.918
     - 0.078
   * - Sequencer, from the kit's Liberty (not added)
     - 0.118 (fast_1p32V_m40C)
     - 0.118 (fast_1p32V_m40C)
     - 0.198 (slow_1p08V_125C)

The specification's limit is 2 uA at ff, 1.32 V and 85 C, for array and
periphery together, and the checkerboard state takes 1.337 uA of it: 0.689 uA
in the array and 0.648 uA in the periphery, including the IREF pin. In reset the
isolation devices are off and the bitlines float, so the stored data sets the
array's share. A floating bitline carries the most current between the cells of
its column when they hold as many ones as zeros, which makes the checkerboard
the worst pattern. At ss the checkerboard state gives 0.078 uA as well. The
sweep of four stored patterns against four reset times (``make leakage-cases``,
read-bench sweeps notes, section "Retention cases") found no state above
1.338 uA at ff.

The sequencer's leakage is reported apart and not added. It comes from the kit's
Liberty through OpenSTA's power report of the routed sequencer with every input
low, so RST_N holds it in reset (seq_flow bench, commit 50f50df). The kit has no
Liberty view at ff and 85 C, so the table gives the fast view (1.32 V, -40 C) in
the ff column and the slow view (1.08 V, 125 C) in the ss column, and the
typical view gives 79 nW. The sum of the sequencer's cells in kit SPICE at ff,
85 C in reset was not run.

Area
----

The drawn column is 5.80 um wide and 149.77 um high, 868.67 um2, read from the
bounding box of its GDS. Columns abut at a pitch of 5.40 um, since the periphery
n-wells reach 0.2 um past each side into the neighbour's same well. The 16
bitcells take the top 64.8 um at 4.05 um each, and the periphery (precharge,
bitline load, write driver, sense amplifier and output latch) the lower
84.82 um.

.. figure:: column_layout.png

   The drawn column, from layout/gomra_column.tcl by layout/snapshot.py, commit
   6e2ca09. Periphery at the bottom, the 16 bitcells above.

The rest of the macro is not drawn, so its area is an estimate. Each block's
devices are taken from its schematic netlist, and each device is given the
footprint that the kit's Magic generator draws for it, from a fit to the boxes
that doc/footprints.tcl prints (exact across the gates and within 9% in height).
The sum of the footprints is divided by the utilisation of the drawn column's
periphery, whose 43 devices have 61.9 um2 of footprint in 458.0 um2, which is
0.135. The delay line's seven MIM trim capacitors are counted at their own
footprint of 4.4 by 4.4 um, side by side. doc/area.py makes the estimate, at
commit 6e2ca09.

.. list-table:: Area, drawn column and estimate of the rest
   :header-rows: 1

   * - Block
     - Devices
     - Footprint, um2
     - Area, um2
     - Source
   * - 16 columns, 86.80 by 149.77 um
     - 16 x 160 (extracted)
     -
     - 13,000
     - drawn
   * - Row decoder and wordline drivers
     - 222
     - 327.0
     - 2,418
     - estimate
   * - Dummy wordline
     - 24
     - 57.8
     - 427
     - estimate
   * - Phase control
     - 34
     - 65.0
     - 480
     - estimate
   * - Delay line
     - 37
     - 239.2, of which MIM 135.5
     - 902
     - estimate
   * - Sequencer, placed and routed
     - 2,653 um2 of cells
     -
     - 5,988
     - OpenROAD flow (core at 44% utilisation)
   * - Macro without the sequencer
     -
     -
     - 17,200
     - estimate
   * - Macro with the sequencer
     -
     -
     - 23,200
     - estimate

Placed as a rectangle, with the wordline drivers beside the array rows and the
other blocks beside the column periphery, the decoder strip is the wider at
37.2 um, so the outline is about 124.0 by 149.77 um, 18,600 um2, before the
sequencer, and about 24,600 um2 with the sequencer's routed core (seq_flow bench,
commit 50f50df) beside it. The estimate leaves out the wiring between blocks and the supply
rings, and fitting the wordline drivers to the 4.05 um row pitch may need more
room than the column's utilisation allows.

Limits and open items
---------------------

- Read energy. 3.30 pJ at tt against at most 1.5 pJ (energy bench, sign-off run
  at commit d6428e6). The loads of this architecture alone take about 1.78 pJ:
  one full-swing sense node in every column, the outputs with a full-swing SAEB
  in every output latch, and the bitline restore. Meeting the limit needs a
  change of architecture (Design failures, section "Read energy above its
  limit"). The row stands on signoff/pending with its best figure.
- Sequencer leakage. The kit's Liberty has no view at ff and 85 C, so the
  sequencer's leakage in reset is given at the views that exist (118 nW at
  fast_1p32V_m40C, 198 nW at slow_1p08V_125C, seq_flow bench) and is not added
  to the retention figure. The sum of its cells in kit SPICE at ff and 85 C was
  not run.
- Address race with the routed sequencer. The flow's timing gives WLEN at least
  0.149 ns after the last A_Q bit and WDEN 0.142 ns after D_Q at the fast
  Liberty view (0.351 and 0.334 ns at slow). ``make addr-race-routed`` ran the
  routed netlist in kit cells against the decoder and 16 drawn columns at
  ff_1v32_85 (0.89 mV on the unselected wordlines), but its run at ss_1v08_m40
  did not finish, so that corner stands on signoff/pending.
- Schematic blocks. The decoder, dummy wordline, phase control and delay line are
  schematics with estimated wire loads, and the read static noise margin and
  sense-amplifier offset come from schematic mismatch.
- Retention leakage. 1.337 uA at ff, in the checkerboard state, leaves 33% to
  the limit (leakage bench, sign-off run at commit d6428e6).
- Area. Only the column is drawn, and the rest of the area is an estimate.
