Design failures
===============

Each failure met in simulation is kept here with its cause and its fix. Figures
name the run that showed them; all come from the schematic.

Trim steps that grew with the code
----------------------------------

The first delay line put each trim capacitor to VSS through a PMOS switch at the
top plate. At tt its steps grew from 21.5 ps at code 0 to 29.1 ps at code 7, a
17% deviation from the mean step (dline bench, tt_1v20_27), where 10% is allowed.
Near the trip point the switch had only about 0.6 V of gate drive, so each
capacitor lagged X by an RC comparable to the ramp. A longer ramp let the
capacitors follow more closely, so every added unit counted for more. Wider
switches halved the lag but loaded X with their junctions.

The capacitors now sit between X and a bottom-plate node that a PMOS switch ties
to VDD with the full gate drive. An unused unit floats between the rails, in
series with only its switch junction. The deviation is 4.85% at tt.

Sense-enable window too long
----------------------------

The same first cut gave 269 ps from DWL to SAE at code 0 and tt, against the
0.25 ns allowed at ff. Of this, 190 ps was logic: a small trip inverter into a
4 um NAND, and a P8/N4 driver into an SAE load that an AC run put at 97 to 128 fF.
The mirror was raised from 1:4 to 1:6 (60 uA), the trip inverter to P2/N0.5, the
NAND to P3/N4 and the driver to P12/N6. The window at code 0 is now 241 ps at tt.

Sense amplifier slow to decide and pulled by its output latch
-------------------------------------------------------------

The offset search printed no offset at tt. The weak latch pull-ups (W0.8 L0.5)
let SO and SOB sink together to about 0.45 V, where the NMOS pair has little
gain, so near the offset the latch had not decided 1.1 ns after SAE. The output
latch hung straight on SO and SOB, and its Q output, rising while the decision
was still open, pushed SOB and added about +14 mV of systematic offset. The
pull-ups became W1.6 L0.25 (same gate area, four times the W/L), and identical
inverters now isolate SO and SOB from a new set/reset latch. At tt the offset
sigma is 6.6 mV over 30 samples.

Output latch following a write
------------------------------

The first whole-macro pattern at tt ended with no bit errors, but the access
measure found no DOUT edge in the read of word 0 at 630 ns. DOUT had already
changed in the write before it. The isolation devices of the sense amplifier
are on whenever SAE is low, so in a write the driven bitlines pulled SO or SOB
to ground, and the output latch took that as a read. DOUT must hold until the
next read. The latch inputs are now NOR gates of SO (or SOB) and an inverted
SAE, so the latch moves only while SAE is high.

Leakage figures lost to a saved-vector rule
-------------------------------------------

The leakage bench averaged ``par('-i(vdd)')``. With ``.save`` naming the
vectors to keep, ngspice did not keep the expression's vector, and the
measurement failed after a full run. The averages now take the source currents
themselves and negate them in the parameters.

Operating point at ss
---------------------

In the first CI run the pattern and the address race at ss_1v08_m40 hit their
time-outs of 60 and 30 minutes, and the leakage bench there ran over 50
minutes, though the same decks took about half an hour at the other corners; in
the next run, with longer time-outs, the address race at ss was still running
after 54 minutes when the run was stopped. The transient was not the cause: with
the bitlines precharged and every wordline low, each of the 256 bitcells has a
metastable DC solution with Q equal to QB, and at ss and -40 C dynamic gmin
stepping crept towards it. The address-race deck cut to 30 ns was still in its
operating point after 10 minutes, where tt finished it in 321 iterations.

A nodeset on every storage pair made the operating point quick (325
iterations), but it still ended with every cell at Q = QB = 0.53 V, and the
pattern at ss then stopped at 60.35 ns with a time step too small, as the cells
left that point together. The benches now hold every storage pair at Q low, QB
high with an .ic for the operating point (benches/gen_ic.py), which ngspice lets
go when the transient starts. In the CI run of 2026-12-25 at commit 4c99880
(schematic) the pattern at ss ran in 1833 s with no bit errors, the leakage
bench at ss in 833 s and the address race at ss in 511 s (stray wordline
0.39 mV).

Leakage bench run twice
-----------------------

The retention-leakage row had no value in a CI run although the log printed
1.21 uA at ff_1v32_85. Batch ngspice had run the leakage transient a second
time after the deck's .control block, whose last commands (linearize, wrdata)
left the block without a quit; in that second pass every param measure failed,
and it doubled the bench's run time (1466 s at ff in place of about 730). The
block now ends with quit.

Read wordline falling after SAE
-------------------------------

The pattern at tt (commit 84f4ecb, schematic) printed a bitline swing of
1208.6 mV: in the read of word 0 at 590 ns SAE crossed 50% at 591.2 ns, and WL0
fell only at 591.6 to 591.7 ns, when BLB had reached 0 V. The cut went from SAE
through the read-done latch, two inverters, sixteen NAND3 gates with 0.4 um
pull-ups and the wordline inverter, about 400 ps, while the bitline fell 2.5 mV
a picosecond.

The wordline drivers now take their supply from a shared switched line (VWL),
which WLCUT pulls to ground, and a small device in each driver holds a cut
wordline low. WLCUT comes from the read-done latch, which is set by CUT, an
inverter on the delay line's SAEB node. CUT does not wait for the SAE driver and
its load. On the read bench (schematic, commit 003fee5) the fall of the low
bitline after SAE is now 108.5 mV at ss and 113.6 mV at fs at code 5, and
95.5 mV at tt at code 0, against 175 and 155 mV with the cut taken from SAE and
1208 mV before.

Sense window too long for the trim
----------------------------------

At tt the split reached 90 mV 67 to 82 ps after the wordline, while SAE came
373 ps after it at code 5, so every code gave far more split than needed and the
trim would have taken code 0 at every corner. Of the 220 ps from DWL to SAE at
code 0, about 170 ps was the logic after the ramp. The trip inverter's PMOS
barely conducts until X is near 0.4 V, so LINE rose only late in the ramp
whatever the N/P ratio, and the NAND and SAE driver were small for the SAE load.

We took 55 ps out of code 0 with a 4 um trip PMOS, a 5 um NAND stack, a 14 um SAE
driver and nine mirror legs (180 uA), and kept the step near 32 ps at tt with
12.5 fF trim units. A 6 um start switch saved another 18 ps but made the first
step 23% short of the mean, because NSTART takes a share of X's charge that
depends on the code. The sense amplifier's SAE load was then cut by a third
(tail W1.0, isolation W0.6). On the read bench (schematic, commit 003fee5) the
sense-node split at tt is 82 mV at code 0 and 188 to 211 mV at code 5 over the
five corners.

False SAE in the delay-line bench at ss
---------------------------------------

With the larger trim units the dline bench printed no window at codes 1 and 2
at ss_1v08_m40. Its wordline pulse in reset ended at 1.6 ns, but DWL followed it
by about 0.7 ns and was still high when RST_N rose at 2.1 ns, so the legs pulled
X down. DWL then fell, the 1 um restore device brought X back only slowly, and
SEN rose at 2.5 ns while LINE was still high: SAE rose before the counted read.
In the macro DWL always falls a half cycle before the next SEN. The bench's pulse
now ends at 0.9 ns, so DWL falls in reset at every corner.

Overshoot grown by a lighter SAE
--------------------------------

The smaller sense amplifier made SAE about 8 ps faster, and the fall of the low
bitline after SAE rose from 134 to 150 mV at ss and to 152 mV at fs (read bench,
code 5), because the cut still took 314 ps from SAE to the wordline's fall at ss:
CUT 9 ps, the latch's CUTB 84 ps, WLCUT 151 ps. The CUT inverter went to W2.0/1.0
and the latch's set device to W2.5, which brought the overshoot back to 109 mV
at ss and 114 mV at fs.

Wire loads of the first drawn column
------------------------------------

The first extraction of the drawn column put about 30 fF of wire on SAE and
34 fF on each sense node in every column, and 15 to 18 fF on the output latch's
internal nodes, where the periphery had been sized for about 1 fF of SAE wire a
column. With the whole macro on 16 extracted columns at tt, SAE came 463 ps after
the wordline at code 5, the sense-node split was 80 mV and DOUT followed SAE by
about 1.7 ns. The wordline edge also lifted the high bitline above VDD, so the
swing less the split came out negative; the overshoot is now taken from the low
bitline alone.

Sense-node split short on the drawn column
------------------------------------------

With 16 extracted columns (commit 626bdb9) the sense-node split at code 5 was 52
to 64 mV over the five corners, against 188 to 211 mV on the schematic column, so
no code of 5 or less gave the 150 mV that the trim needs. The window and the
step had been set on the schematic, and the drawn column was heavier in two
places. The figures in this entry that name no commit come from read-bench,
dline-bench and column_offset runs on the extracted column, made while the
changes below were tried one at a time and not committed in between.

- Every metal3 track from the sense amplifier up was drawn over the full pitch,
  so that each trunk and its mirror crossed the same nets. That put 3.8 fF
  between BL and BLB and about 4 fF more on each sense node, SON and SOBN. A
  track now spans its own drops and trunk, and one that crosses a trunk of a pair
  is stretched over the mirror trunk as well. The wire on SO went from 28.3 to
  24.7 fF, on BL from 25.0 to 19.7 fF and on SON from 10.4 to 6.2 fF, and the
  drawn offset stays within 1.2 mV (column_offset).
- SO trailed BL through the 0.6 um isolation device. At tt and code 5 the
  bitline split was 121 mV and the sense-node split 72 mV with the new tracks.
  The isolation devices are now W1.2, which gave 83 mV.

We also took out the VSS shields beside the sense-node tracks, which saved
another 4.7 fF on SO. SO then saw 0.04 fF more of SAEB than SOB did, and the
drawn offset rose to 3.6 mV at ff (limit 3 mV), so the shields stayed.

The rest is the window. The delay line's mirror went from nine legs (180 uA) to
three (60 uA) and the trim unit from 2.9 to 3.2 um, so a step is about 69 ps at
ff and 96 ps at fs (dline bench). On the read bench the sense-node split at code
5 is 172 to 207 mV over the five corners, and 53 mV at tt and code 0 (doc/sweeps.rst).

The bitline load stays. Without it the bitline fell twice as fast, but after SAE
isolates the sense node the cell discharges the lighter bitline alone until the
wordline falls, and the fall after SAE grew to 236 mV at tt and 262 mV at ff
(limit 150 mV, code 5, nine mirror legs). Delaying the sense amplifier's tail behind SAE by two inverters
changed that fall by less than 3 mV, so it is the cell's current and not the
latch's kickback.

Uneven trim steps at 60 uA
--------------------------

With three mirror legs the first trim step at ff was 61 ps against a mean of
72 ps (dline bench, step_error_pct 15.6, limit 10), and the steps grew with the
code. A trim unit joins the ramp only after the RC of its bottom-plate switch,
1.2 um for 15 fF, and that delay is a larger share of the short ramps at the low
codes. A fixed unit on X evened the steps only to 10.7% and took the code-0
window to 227 ps at ff. Switches three times wider (3.6 um a unit) brought the
steps within 5.7% of their mean at ff and 2.1% at fs, with code 0 at 188 ps. In
the CI run at commit 8f31ad2 the largest deviation over the five corners is 6.1%
(ss). The earlier figures in this entry come from dline-bench runs of the
schematic that were not committed.

Read energy above its limit
---------------------------

The read energy at tt, code 5, was 2.43 pJ at commit 84f4ecb against at most
1.5 pJ. Each attempt below is an energy-bench run at tt_1v20_27 on the
schematic column.

- The wordline cut of the first entry above ended the full-rail bitline swing.
  With the new delay line the read took 1.99 pJ, then 2.09 pJ once the re-centred
  window had raised the delay line to 0.45 pJ.
- A smaller sense amplifier (pair W1.2 L0.25, tail W1.0, isolation W0.6) cut the
  sense group from 0.37 to 0.27 pJ and, through the lighter SAE, the delay line
  from 0.45 to 0.37 pJ: 1.90 pJ.
- A dummy wordline started from the predecoder's enable, a smaller PCHB buffer, a
  read-done latch that no longer lets the WLCUT inverter conduct through a slow
  edge, and a narrower supply switch took the decoder group from 0.31 to 0.29 pJ
  and the phase control from 0.25 to 0.19 pJ: 1.81 pJ (commit 25c4e11).

What is left is mostly set by the loads: the 20 fF on each DOUT costs 0.30 pJ
when 8 outputs rise, the wordline and the dummy wordline take about 50 fJ each,
and every sense node swings full rail. With 16 extracted columns the read took
3.38 pJ (commit ae345aa), because the drawn sense nodes, latch nodes and
bitlines carry 10 to 28 fF of wire each.

- Signal tracks of the drawn column kept to their own span (the entry "Sense-node
  split short on the drawn column" above) took the sense group from 0.88 to
  0.76 pJ and the outputs from 1.12 to 1.03 pJ. The re-centred window makes the
  bitline swing at code 5 about 370 mV instead of 240 mV, which raised the
  restore group from 0.44 to 0.50 pJ, and the delay line went from 0.42 to
  0.47 pJ: 3.28 pJ (CI run at commit 8f31ad2).

The limit needs less than half of that, and the loads of this architecture
alone take more than the limit at tt (1.2 V), from the extracted column:

- Every read swings one sense node of each column full rail: 16 x about 33 fF
  (24.7 fF of wire and the devices) x 1.44 V2, 0.76 pJ.
- The outputs: 8 rising DOUT of 20 fF (0.23 pJ), SAEB of every output latch
  with about 12 fF (0.28 pJ) and one of SON and SOBN in every column with about
  8 fF (0.18 pJ), 0.69 pJ.
- The bitline restore: 16 x about 47 fF x 0.37 V x 1.2 V, 0.33 pJ.

That is 1.78 pJ before the decoder, the wordline and the delay line. Meeting
1.5 pJ needs a sense amplifier whose nodes do not swing full rail and an output
stage without a full-swing SAEB in every column, which changes the architecture
and needs its review. The row stays on signoff/pending with its best
figure.

Retention leakage over its limit
--------------------------------

With the 0.5 um access devices the leakage bench gave 2.05 to 2.12 uA at
ff_1v32_85 (limit 2 uA). The kit's lv NMOS leaks more at 0.5 um than at 0.13 um
(1.9 nA/um at 0.13 um, 9.9 nA/um at 0.3 um, VDS 1.32 V at 85 C), so each
bitline loses tens of nanoamperes into the cells that store a 0. In reset the
precharge is off, and the sense amplifier's pull-ups feed the bitlines through
the isolation devices, which is why the sense group showed 1.03 uA. The
decoder group added 0.32 uA, mostly the 16 wordline drivers' 3.2 um PMOS
leaking from the wordline supply. Reset now holds the wordline cut, so that
supply sits at ground, and the leakage is 1.87 uA at ff (decoder 0.14 uA,
commit d7cb18e with the column extracted).

Operating point with mismatch at ss
-----------------------------------

``make split-mismatch`` stopped at its first round: with the kit's mismatch
library at ss_1v08_m40 the read bench's operating point failed dynamic and true
gmin stepping and source stepping at seeds 2 to 5, and ngspice ended with
"Transient op failed, timestep too small". Seed 1 converged by source stepping
after about 500 s. Without mismatch the same point needed dynamic gmin stepping,
335 iterations of its operating point.

The operating point had two weak spots. Newton from the all-zero start failed on
the whole macro even without mismatch, so every run relied on the stepping that
follows. The columns are the part that mismatch changes. In reset the phase
control holds PCHB high, so the precharge is off, and SAE is low, so the
isolation devices join each bitline to its sense node. BL, BLB, SO and SOB are
then held only by the sense amplifier's cross-coupled pull-ups against the
leakage of the cells and the write driver. This is a latch with a metastable DC
solution, and without mismatch all 16 columns settled there, at BL = BLB = SO =
SOB = 0.845 V. With mismatch the columns no longer share that point, and some of
them resolve. We checked this at seed 2:

- With ``.ic`` on the four column nodes alone, gmin and source stepping still
  failed.
- With the ``.ic`` and nodesets on the sequencer's outputs, the core nets and the
  phase control, delay line and dummy wordline, Newton alone failed. Adding the
  decoder's internal logic nodes made it converge.
- With all those nodesets and no ``.ic``, Newton alone converged in about 270
  iterations.
  Fourteen columns came out between 0.837 and 0.861 V, and columns 10 and 11
  resolved to BL at 0.43 V and BLB at 1.08 V.

The read bench now starts from the reset state, in
benches/include/read_reset.sp, which benches/pattern_gen.py generates (commit
e0f023e):

- An ``.ic`` at VDD holds BL, BLB, SO and SOB of every column, where the last
  precharge leaves them. They stay at 1.0800 V until RST_N rises at 25 ns, and
  the first precharge then finds them as it did before.
- A ``.nodeset`` gives 150 nodes their reset level: the sequencer's outputs,
  DOUT, PCHB, SAE, DWL, WLCUT, the wordlines, and the logic nodes of the phase
  control, delay line, dummy wordline and decoder. None lies in the extracted
  column. Each level agrees within 20 mV with the operating point that gmin
  stepping found without mismatch.

Every operating point of the 20 seeds now converges by Newton alone, in 44 to 60
iterations (doc/sweeps.rst, "Split with mismatch"). Without mismatch the figures
moved by no more than 1.3% (extracted column, code 5):

.. list-table::
   :header-rows: 1

   * - Corner, read bench
     - Sense-node split, mV
     - Bitline split, mV
     - Access, ns
     - Fall after SAE, mV
     - Bit errors
     - Iterations, operating point and transient
     - Timepoints
   * - ss_1v08_m40, commit d82d23f
     - 64.39
     - 107.87
     - 3.914
     - 105.1
     - 0
     - 335, 2,701
     - 723
   * - ss_1v08_m40, commit e0f023e
     - 64.39
     - 107.87
     - 3.914
     - 106.5
     - 0
     - 40, 2,699
     - 722
   * - tt_1v20_27, commit d82d23f
     - 58.07
     - 104.39
     - 2.412
     - 114.4
     - 0
     - 359, 2,668
     - 728
   * - tt_1v20_27, commit e0f023e
     - 58.07
     - 104.39
     - 2.412
     - 115.5
     - 0
     - 38, 2,664
     - 728
   * - ff_1v32_85, commit d82d23f
     - 52.22
     - 94.56
     - 1.737
     - 124.7
     - 0
     - 338, 2,435
     - 678
   * - ff_1v32_85, commit e0f023e
     - 52.21
     - 94.55
     - 1.737
     - 126.4
     - 0
     - 26, 2,413
     - 675

Only the fall after SAE moved beyond 0.03%, up by 0.9 to 1.3%. The operating
point now takes about a tenth of its former iterations.

Gated clock delayed by the sequencer's clock tree
-------------------------------------------------

The first run of the sequencer through the stock OpenROAD flow had no check on
the AND gates where the phase latches meet the clock, because OpenSTA infers
clock-gating checks only where the gated clock reaches registers and here it
reaches output ports. Clock-tree synthesis then balanced the gated clock against
the latch clocks with three delay buffers, so the clock at those gates fell
about 0.4 ns after the latches had opened. At a write followed by a read, SEN
would pulse for up to about 0.3 ns at the end of the write, the hazard that the
latch clock gates are there to avoid. Hold checks put on that routed netlist
afterwards read -0.41 ns at the slow corner and -0.23 ns at the fast one.

flow/timing.tcl now puts a setup and a hold check on each latch's input to its
AND gate, and the flow's hold repair inserts buffers until they pass (Sequencer,
"Flow"). Their slack is among the endpoints of the setup and hold slacks that
the seq_flow bench prints, so the rows seq_hold_slow and seq_hold_fast hold it
(0.24 ns at the fast corner, seq_flow at commit ab05f05).

Retention current held up by the sense amplifiers
-------------------------------------------------

The isolation devices were gated by SAE alone, so in reset, with SAE low and the
precharge off, they joined each column's bitlines to its sense nodes. The
latch's cross-coupled PMOS pair then held one bitline at VDD, and that bitline
fed about 5.5 nA into every cell that stored a 0 on its side. Which bitline it
held was set by the last access, not by the stored data. The leakage bench
stored only the checkerboard, which puts eight zeros on each side, and entered
reset in a write of the word's own data, so it never showed the worst state. A
read of word 15 with words 0 to 14 opposing it in every column, followed by
RST_N 6 ns after the edge, gave 2.29 uA at ff_1v32_85 with the sense group at
1.58 uA (leakage bench of commit f374be5, extracted column), against 1.93 uA
for the checkerboard.

The isolation devices now have their own enable ISO, the NAND of SAEB and RST_N
beside the SAE driver in the delay line, so ISO follows SAE out of reset and is
high in reset. The bitlines float, and the opposed state gives 0.92 uA and the
checkerboard, now the worst, 1.34 uA at ff_1v32_85 (sense group 0.13 uA). SAE's
driver went from 14 to 8 um, since the isolation gates left its load, and the
window at code 0 moved by 3 to 6 ps (dline bench). The drawn column carries ISO
on a track of its own, which made it 0.42 um taller.
