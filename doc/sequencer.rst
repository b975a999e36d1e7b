Sequencer
=========

The sequencer (rtl/gomra_seq.sv) registers the address and the write data at
the rising edge of CLK and makes the four phase enables of the analog core. EN,
EN and WE, and EN and not WE are held in three latches that are transparent
while CLK is low, and each enable is CLK AND its latch, so an enable can only
start and end with the high phase. RST_N clears the enables at once and the
registers at the next rising edge. A flop (armed) that RST_N clears and the
first rising edge out of reset sets keeps the enables low through a release in
the high phase.

.. list-table::
   :header-rows: 1

   * - Output
     - Source
     - In reset
   * - A_Q[3:0], D_Q[15:0]
     - registers, loaded at the rising edge with EN (D_Q with EN and WE)
     - 0 after a rising edge
   * - PCH_N, WLEN
     - CLK AND armed AND the access latch
     - 0 at once
   * - WDEN
     - CLK AND armed AND the write latch
     - 0 at once
   * - SEN
     - CLK AND armed AND the read latch
     - 0 at once

The sequencer's behaviour was not changed here. Every whole-macro bench runs the
same RTL through d_cosim.

Model for integrators
---------------------

rtl/gomra_macro_model.sv has exactly the macro's pins except the supplies. IREF
is a logic input that is 1 while the reference current flows. The model
instantiates the real sequencer and puts a behavioural core behind it: the 16 by
16 array, written while WDEN is high, and the output latches, which a read
through SEN loads an access time after CLK rises.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ACCESS_NS
     - 8.0
     - CLK rise to DOUT valid, the specification's limit at the slow corner
   * - OUTPUT_HOLD_NS
     - 0.0
     - CLK rise to the first change of DOUT; no figure is measured, so none is promised
   * - SETTLE_NS
     - 200.0
     - from RST_N and IREF both on to the first access
   * - MESSAGES
     - 1
     - a ``$display`` line for every misuse

DOUT is unknown from time 0 until RST_N first changes. In normal use it is then
0 in reset, unknown from CLK rise to the access time of a read, and holds the
word until the next read. The array keeps its words through
reset. The model makes DOUT or words unknown when the integrator:

- accesses the macro within SETTLE_NS of RST_N or IREF rising, or while IREF is
  off (a read gives an unknown DOUT, a write an unknown word);
- drives EN, or WE during an access, unknown at a rising edge (DOUT and every
  word that the access may have written);
- drives ADDR unknown in an access, or DIN unknown in a write;
- drives RST_N unknown, changes TRIM out of reset, or ends the high phase
  before the access time of a read;
- resets the macro in the high phase of a write (the bits that the write was
  changing become unknown).

Zero-delay RTL can pulse an enable for one delta cycle when CLK and a latch
change in the same time step. The core sees the enables through a 1 ps
inertial delay, which removes those pulses and keeps every real one.

Testbench
---------

benches/seq_bench.py runs two cocotb tests (benches/seq_bench_tests.py) around
the model in Icarus Verilog 13, with seed 1. Inputs change at a random time
inside the cycle, so about half of the changes fall in the high phase of the
access before. A scoreboard in Python keeps the expected words, with a mask of
known bits, and checks DOUT 0.5 ns after the access time and 0.5 ns before the
next edge of every cycle.

- traffic: all words written and read back, 40 write-then-read pairs at one
  address back to back, 40 read-write-read triples, 600 random accesses with
  idle cycles, 12 resets at random points of reads and of the low phase, and 6
  resets that cut a write short.
- misuse: a read 40 to 60 ns after release, a read with IREF off, a read of a
  partly unknown address and an unknown EN in a write, each against the
  unknown output or word that the model promises.

``signoff sim signoff/gomra.toml seq_bench --corner tt_1v20_27`` at commit
ab05f05 made 2437 checks with 0 failures.

Reset test
----------

benches/seq_reset_tb.sv starts with every input unknown, then runs 40 rounds of
a reset with unknown and random inputs changing at random times, a release at a
random point of the cycle with known inputs from 1 ns before it, and random
traffic. It samples all 24 outputs four times a cycle from the first rising edge
in reset on and counts every bit that is x or z (unknown_outputs). In reset it
also counts samples whose enables are not 0, or whose registers are not 0 after
a rising edge (reset_value_errors).

The test runs on the RTL and on the flow's own synthesized netlist
(1_2_yosys.v from ``make synth`` of the stock flow) with the kit's cell models.
Icarus 13 cannot read the specify blocks of those models ("ifnone with an
edge-sensitive path"), so the bench reads a copy made at run time without them,
with each timing-check copy of a pin (delayed_D and the like) tied to the pin.
The gate-level run is therefore functional, with zero delays. It was not run on
the routed netlist.

.. list-table:: seq_reset, commit ab05f05
   :header-rows: 1

   * - Netlist
     - Samples
     - unknown_outputs
     - reset_value_errors
   * - RTL
     - 1843
     - 0
     - 0
   * - Synthesized, kit cell models
     - 1843
     - 0
     - 0

The test was checked against a copy of the RTL whose address register keeps its
value in reset: it counted 148 unknown output bits and 405 wrong reset values.
tests/test_seq_reset.py repeats that run.

Flow
----

benches/seq_flow.py runs the kit's stock OpenROAD-flow-scripts (FLOW_HOME,
platform ihp-sg13g2) on the sequencer as a block with a 20 ns clock
(flow/config.mk, flow/gomra_seq.sdc). Everything it writes goes to its work
folder under build/ (or SIGNOFF_DIR). The flow repairs two corners, slow and
fast, with the kit's own Liberty (slow_1p08V_125C and fast_1p32V_m40C), and a
hold margin of 50 ps. The stock platform is linked file by file into the work
folder, and flow/timing.tcl is linked in as its derate.tcl, which the flow
sources after the SDC in every step. It sets the derate (early 0.95, late 1.05)
and the gating checks of the phase latches.

OpenSTA infers clock-gating checks only on gates whose clock reaches registers,
and the enables go to output ports. timing.tcl therefore finds the AND gate
where each phase latch meets the clock and puts two data checks on the latch's
input to it, with a margin of 0.1 ns: the enable must settle before the gate's
clock rises (setup) and must not change before that clock has fallen (hold).
armed and RST_N meet the clock too and get no such check. armed rises once, at
the first edge out of reset, which can only make that high phase late and
short. RST_N ends the enables at once by design.

A run of the same flow without these checks (and with the platform's copy of
the Liberty) showed why they are needed. Clock-tree synthesis balanced the
gated clock against the latch clocks with three delay buffers, so the gated
clock fell about 0.4 ns after the latches opened. At a write followed by a
read, SEN would then pulse for up to about 0.3 ns at the end of the write. The
same hold checks, put on that routed netlist afterwards, read -0.41 ns at slow
and -0.23 ns at fast. With the checks in the flow, repair_timing after the tree found the 3
violations and inserted 6 hold buffers.

A short OpenROAD script (flow/report.tcl) then times the routed netlist with
its SPEF at both corners. benches/seq_flow.py reads its reports, takes the least
slack over every endpoint, and measures the derate as the ratio of one register
path's arrival with and without it (late at slow, early at fast).

.. list-table:: seq_flow, signoff sim at commit ab05f05, routed netlist
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Detailed-route violations
     - 0
     - 0
   * - Setup slack, slow, fast
     - 5.49, 5.81 ns (input to the phase latches)
     - at least 0
   * - Hold slack, slow, fast
     - 0.43, 0.18 ns (D_Q registers)
     - at least 0
   * - Gating checks, setup and hold, slow
     - 8.98, 0.71 ns
     -
   * - Gating checks, setup and hold, fast
     - 9.50, 0.24 ns
     -
   * - Derate, read back
     - 5.00% early and late
     - at least 5%
   * - Leakage in reset, kit Liberty
     - 198.4 nW (slow_1p08V_125C), 79.5 nW (typ_1p20V_25C), 118.1 nW
       (fast_1p32V_m40C)
     -
   * - CPU time of the flow and the report
     - 119 s
     -

The leakage is OpenSTA's report_power on the routed netlist with no clock and
every input low, which holds RST_N low. The kit has no Liberty at ff and 85 C,
so the hottest view (slow, 125 C) is the nearest to the retention row. The
sequencer's share in the leakage bench comes from its stand-in drivers and is
not this figure.

Address race
------------

WLEN must not rise before A_Q has settled at the decoder, and WDEN not before
D_Q at the write drivers, or a wordline of the old address or a write of the
old data could start. report.tcl takes the earliest and latest arrival of each
output at both corners of the routed netlist, with the derate, and seq_flow.py
prints the margins: how long after the latest A_Q (D_Q) bit the earliest WLEN
(WDEN) rises, and how long after the latest fall of WLEN (WDEN) the earliest
bit can change at the next edge.

.. list-table:: Margins at the sequencer's outputs in ns, 25 fF load each, commit ab05f05
   :header-rows: 1

   * - Corner
     - WLEN after A_Q
     - A_Q after WLEN falls
     - WDEN after D_Q
     - D_Q after WDEN falls
   * - slow_1p08V_125C
     - 0.351
     - 9.630
     - 0.334
     - 9.633
   * - fast_1p32V_m40C
     - 0.149
     - 9.838
     - 0.142
     - 9.839

Every margin is positive at both corners, so the routed sequencer raises WLEN
and WDEN only after the address and data have settled at its outputs, and
drops them half a cycle before either changes. The addr_race bench drives the
decoder with the enable ahead of the address (a clock gate against kit flops)
and still sees at most 0.91 mV on an unselected wordline, so we expect no stray
wordline and no write of old data from the routed sequencer.

``make addr-race-routed`` then runs the routed netlist itself in ngspice.
benches/routed_seq.py types 6_final.v out as kit cells from the kit's SPICE,
each net with its total capacitance from the SPEF, and
benches/addr_race_routed.sp lets that netlist drive the decoder and 16 idle
extracted columns (the load of the addr_race bench) through reads of words 3,
7, 15 and 5 and writes of words 4, 8, 0 and 10 with D_Q changing at every
write. WDEN, PCH_N, SEN and each D_Q bit carry a kit inverter and 20 fF.
benches/race_post.py reads the enables, A_Q and two D_Q bits from the
waveforms at half VDD.

.. list-table:: addr_race_routed, extracted column, routed sequencer, commit f9fd241
   :header-rows: 1

   * - Corner
     - Highest unselected wordline
     - Weakest selected wordline
     - WLEN after A_Q
     - WDEN after D_Q
     - Iterations, timepoints
   * - ff_1v32_85
     - 0.89 mV
     - 1323.5 mV
     - 209.5 ps
     - 203.1 ps
     - 15,359, 4,121
   * - ss_1v08_m40
     - not finished
     -
     -
     -
     - stopped twice: after 24 minutes, and after 51 minutes (commit 50f50df's
       tree, of which the operating point took 13)

At ff the address and the data settle at the decoder and the write drivers
about 0.2 ns before their enables rise, and change again only a half cycle
after the enables fall (9.9 ns for A_Q). No unselected wordline reaches 1 mV,
against the project's limit of 100 mV for the stand-in bench, so we see no
stray wordline and no write of old data at ff. The ss run did not finish in
either attempt. The second printed its operating point after 13 minutes and no
more in the next 38, where the ff run took about 10 minutes in all, and why
was not found. The slow corner therefore rests on the STA margins above
(0.35 ns for the address and 0.33 ns for the data at the slow Liberty view). The run is a make target
and not a sign-off bench, because it needs the flow's results and costs about
ten CPU minutes a corner.

Planted fault
-------------

tests/faults/seq_latch_phase.patch makes the phase latches transparent while
CLK is high. The enables then follow EN and WE through the access's own high
phase, so an input change after the rising edge starts or ends WDEN or SEN in
the middle of it. On a patched copy of commit ab05f05 the testbench counted
1264 failures in 2437 checks. signoff's [[fault]] entry applies the same patch
and expects the seq_bench row to fail.
