Design review
=============

The plan was reviewed twice before circuit work, by reading it against the
specification and the locked limits. The table keeps each failing case that held,
how severe it was, what the design does about it, and the run or test that covers
it. Findings R1 to R12 come from the first review and S1 to S4 from the second.
D1 to D8 come from a review of the first cut's simulations, and D10 from a
review of the built design.
"Pending" means that the covering part is not built yet; every such part is listed
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read wordline held for the whole 10 ns high phase empties the bitlines,
       and restoring 16 of them costs 0.5 to 0.9 pJ, so a read exceeds 1.5 pJ.
     - serious
     - SAE ends the read wordline. gomra_ctrl latches a read-done flag on SAE and
       clears it only when precharge starts, so the wordline NAND3 cannot rise
       again when SAE falls with CLK. Writes keep the full phase.
     - energy bench (read_energy), pattern figure bl_swing_mv
   * - R2
     - PCH_N and WLEN leave the sequencer on the same edge and only WLEN goes
       through the decoder, so precharge would return about 1 ns before the
       wordline falls at ss.
     - serious
     - A dummy wordline (replica enable delay, predecoder leg and driver, one
       wordline's load) gates precharge: PCHB stays high until PCH_N, DWL and SAE
       are all low.
     - pattern figures pch_wl_gap_ps and wl_pch_gap_ps, project rows at least 0 at
       every corner
   * - R3
     - A starved line delays the falling edge of SAE as well, so SAE stays high up
       to 2.5 ns into precharge and EQ shorts a conducting latch.
     - serious
     - SAE = SEN AND line output, so it falls one gate after SEN, and precharge
       waits for SAE low.
     - pattern figure sae_pch_gap_ps (project row at least 0), bit_errors
   * - R4
     - A linear I t / C split model predicts more than VDD at ff, code 0.
     - serious
     - The delay line starts from DWL; the model integrates
       C dV/dt = -I_cell(V_WL, V_BL) to the sense nodes.
     - dline figure window_code0_ps; model bench (model_agreement, 1.6 to 3.4%
       at the five corners, Split model, "Model bench")
   * - R5
     - A trim sweep from code 0 plus a rerun chains past the 30 minute bench limit
       and CI's time.
     - serious
     - The trim bench computes the model code first and runs the pattern there,
       stepping up on a failure; the full sweep is a make target.
     - trim bench (rows rw_trimmed, read_access, bl_split), one pattern run a
       corner when the model's code passes; ``make trim-sweep`` (doc/sweeps.rst,
       "Trim procedure"); CI time in doc/runtimes.rst
   * - R6
     - A leakage run held in reset from the start measures an unwritten array
       whose cells can sit at their trip point.
     - serious
     - The leakage bench starts from the checkerboard held by ``.ic`` (written
       and read at every corner by the pattern), resets 3 ns into a write,
       counts storage nodes away from their rails, releases reset and reads all
       words back.
     - leakage bench, project rows mid_rail_nodes and retention_errors
   * - R7
     - IREF kept sinking 10 uA in retention while only VDD was counted.
     - serious
     - IREF is off while RST_N is low (pin rule, modelled in the benches with its
       10 MOhm shunt), and the leakage figure adds the IREF pin to VDD.
     - leakage bench (retention_leakage), figure i_iref_na
   * - R8
     - Enables made as CLK AND a flag registered on the same edge pulse at a
       write-to-read boundary.
     - serious
     - The sequencer holds its enables in latches transparent while CLK is low.
     - pattern (every read follows a write of the word before it); seq_flow
       gating checks on the phase latches (Sequencer, "Flow"), which made the
       flow repair a 0.4 ns hold miss that clock-tree synthesis had made
   * - R9
     - Reads with no output transition hide a slow or stuck output.
     - minor
     - Every read of the pattern toggles every output, DOUT resets to 0, and the
       access measure fails on a missing crossing.
     - tests/test_macro_post.py
   * - R10
     - CLK to wordline had two budgets.
     - minor
     - One budget, 1.6 ns at ss from CLK 50% to WL 50%, sequencer buffer included.
     - pattern figure clk_wl_ns, project row at ss_1v08_m40
   * - R11
     - The kit has no Liberty view at ff and 85 C for the sequencer's leakage.
     - minor
     - Report the Liberty figure with its corner named and the sum of the
       sequencer's cells in kit SPICE.
     - seq_flow figures seq_leak_slow_1p08V_125C_nw and the other two views
       (Sequencer, "Flow"); the sum in kit SPICE at ff 85 C is pending
   * - R12
     - A cell-current spread from threshold mismatch alone misses about 4%.
     - minor
     - The model takes all four mismatch terms.
     - model bench figure sigma_cell_mv; ``make model-mismatch`` against 30
       seeded cells (Split model, "Against seeded runs")
   * - S1
     - At a rising edge the enables follow CLK through one gate while A_Q and D_Q
       follow a flop, so a write could hit the previous word with stale data.
     - serious
     - The predecoder delays the rising edge of its enable by four long-channel
       inverters (about 0.35 ns at tt) and ends it at once; the write drivers are
       enabled by WDEN AND DWL, so both wait for the settled address and data.
     - addr_race bench (kit flip-flops and clock gate stand in for the sequencer,
       decoder loaded by 16 idle extracted columns, eight reads across 3 to 4,
       7 to 8, 15 to 0; project row stray_wordline, at most 100 mV at tt, ss and
       ff). seq_flow's STA of the routed sequencer at its slow and fast Liberty
       corners: WLEN rises at least 0.149 ns after the last A_Q bit and WDEN
       0.142 ns after the last D_Q bit (Sequencer, "Address race"). make
       addr-race-routed, the routed netlist in kit SPICE driving the decoder:
       0.89 mV stray and 0.21 ns margins at ff_1v32_85; ss_1v08_m40 pending
   * - S2
     - A code trimmed at one supply and temperature is kept over the whole range,
       where the split can fall below 90 mV.
     - serious
     - The model's code of a process is the lowest code whose weakest-cell split
       reaches 90 mV at 1.08 and 1.32 V and at -40 and 85 C, so one static code
       holds over the range. The trim bench runs the pattern at that code at every
       corner and at both temperature ends of ss.
     - trim bench (model_code and the code it runs), read_access at ss -40 and 85 C;
       ``make trim-sweep``
   * - S3
     - RST_N falling while CLK is high in a write, then released with CLK high,
       could write word 0 with zeros.
     - serious
     - The enables are cleared at once by RST_N and rearmed only by a rising edge
       out of reset; A_Q and D_Q clear synchronously, so they never move while a
       wordline is up.
     - leakage bench (reset 3 ns into a write of word 9, CLK stopped high, release
       with CLK high, then all words read back), tests/test_seq_cosim.py,
       benches/seq_smoke.sp
   * - S4
     - The checkerboard passes with three address bits ignored.
     - serious
     - After the checkerboard, each word is read and inverted in turn, upward and
       then downward.
     - pattern bench, tests/test_macro_post.py
   * - D1
     - The read wordline fell about 400 ps after SAE (pattern at tt, commit
       84f4ecb), so every read emptied a bitline: bl_swing_mv 1208.6.
     - serious
     - A switched wordline supply that WLCUT pulls down, started by CUT from the
       delay line's SAEB, ahead of the SAE driver (doc/failures.rst).
     - read bench figure bl_overshoot_mv, project row bl_overshoot_mv (at most
       150 mV at every corner)
   * - D2
     - The sense window was several times what the split needs (805 mV at SAE at
       tt, code 5), so the trim would take code 0 at every corner.
     - serious
     - Faster logic after the ramp and a lighter SAE load, so code 0 is short.
       On the drawn column: signal tracks kept to their own span, isolation
       devices W1.2, and a 60 uA mirror with 3.2 um trim units, so a step is
       about 69 ps at ff and 96 ps at fs (doc/failures.rst, "Sense-node split
       short on the drawn column").
     - read bench so_split_mv at codes 0 and 5; ``make split-sweep`` (codes 0 to
       7 at the five corners, doc/sweeps.rst)
   * - D3
     - Read energy 2.43 pJ at tt against at most 1.5 pJ.
     - serious
     - Wordline cut (D1), a smaller sense amplifier and SAE load, a lighter
       decoder, dummy wordline and phase control. Not met: listed in
       signoff/pending with its best figure.
     - energy bench, one figure a block group (e_restore_pj to e_dline_pj) beside
       e_read_pj and e_iref_pj; row read_energy
   * - D4
     - The pattern took 92,544 Newton iterations at tt, and CI grew towards its
       limit.
     - serious
     - Trapezoidal integration at reltol 2e-3 in the whole-macro decks, each
       checked against a tight run, and a shorter pattern (doc/runtimes.rst).
     - doc/runtimes.rst, the CI run recorded there
   * - D5
     - Four periphery cells were typed out by a schematic generator with few
       reasons for their sizes.
     - minor
     - gomra_predec, gomra_wldriver, gomra_dummywl and gomra_ctrl are ordinary
       xschem schematics with a reason beside every device; the generator is gone.
     - the schematics themselves; netlists built by ``make netlists``
   * - D6
     - The latch decides on the sense-node split, which trails the bitline split
       and which no bench measured.
     - serious
     - The read bench saves SO and SOB and prints so_split_mv beside split_mv; D2
       is judged on the sense-node split, and the split model integrates to the
       sense nodes through the isolation devices.
     - read bench, tests/test_read_post.py; model bench (model_agreement on the
       sense-node split at the trimmed code)
   * - D7
     - The sense window starts at DWL while the split starts at WL, and the dummy
       wordline was no replica (32 gates of 0.3 um); WL led DWL by 45 ps at tt.
     - serious
     - The dummy wordline carries 32 access gates of 0.15/0.5, half of them on a
       stored 1, and the light end of the drawn wordline wire, and starts from
       the low predecoder's enable; the dline bench loads SAE with 16 sense
       amplifiers and output latches and the drawn SAE wire.
     - read bench figure wl_dwl_ps, project row dwl_skew (at most 40 ps either
       way at every corner); ``make split-mismatch`` gives its spread under
       mismatch, up to 49 ps at ss, which the model carries from the wordline
       (model bench figures window_ps and skew_sigma_ps)
   * - D8
     - The array's share of retention leakage was booked as periphery, because
       the bitline leakage into stored zeros enters through the precharge supply.
     - minor
     - The leakage bench meters the precharge supply on its own and prints the
       bitline share apart (i_bitline_ua).
     - leakage bench
   * - D10
     - Reset after a read opposing every column left each sense amplifier
       holding a bitline at VDD: 2.29 uA at ff.
     - serious
     - ISO, SAE or reset, gates the isolation devices.
     - leakage bench; ``make leakage-cases``
