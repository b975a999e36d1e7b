Split model
===========

The model gives the sense-node split that the latch sees at SAE, its spread over
the macro's cells, and the bit-error probability, at each trim code. The trim
procedure takes from it the lowest code whose weakest-cell split reaches 90 mV.
Every parameter comes from block runs that the model makes itself, at the
corner and point it is asked about, through the sign-off header and netlist
(model/blocks.py); the equations are in model/split_model.py.

Equations
---------

Each side of the column is taken as two nodes, the bitline (C_B) and the sense
node (C_S), joined by the isolation PMOS. The two sense nodes are coupled by C_X, which stands
for their own coupling and for the latch's floating tail between them. From the
wordline's 50% crossing (t = 0) to SAE's:

.. code-block:: text

   C_B dV_B/dt = -I_cell(V_WL(t), V_B) - I_iso
   C_S dV_S/dt + C_X d(V_S - V_S')/dt = I_iso
   I_iso = g_iso(V_ISO(t), (V_B + V_S)/2) (V_B - V_S)

The low side carries the reading cell's current, the high side the current that
the same cell draws on its stored 1, which is nearly nil. The split is V_S' - V_S
at SAE 50%, the lower of BL reading and BLB reading. The isolation conductance
follows the edge of ISO, which rises with SAE from a driver of its own, so the
sense nodes stop following the bitlines as ISO closes the isolation devices. Integration is fourth-order Runge-Kutta at 2 ps
steps.

The spread of the split has three parts:

- sigma_cell, from the cell's read current: one device at a time moved by one
  sigma in each of the kit's four mismatch terms (delvto, factuo, dW, dL), each
  integrated through the equations, and added in quadrature;
- sigma_window, the window's spread times the split's slope against time at SAE;
- sigma_offset and sigma_noise of the sense amplifier, which enter the failure
  probability only.

With k = 2.83, the expected largest of 256 standard normal draws, computed by the
model:

.. code-block:: text

   weakest = mean - k sqrt(sigma_cell^2 + sigma_window^2)
   p_fail  = Phi(-mean / sqrt(sigma_cell^2 + sigma_window^2 + sigma_offset^2 + sigma_noise^2))

The trimmed code of a process is the lowest code whose weakest split reaches
90 mV at 1.08 and 1.32 V and at -40 and 85 C, and 8 when none does.

Inputs
------

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Block run
     - Netlist
   * - I_cell(V_WL, V_BL), nominal and per mismatch term
     - DC sweep of the cell holding 0 on BL, BLB at VDD, wordline -0.05 to
       VDD + 0.05 V, bitline -0.05 to VDD + 0.05 V; the terms on a coarser grid.
       The kit's device line is taken from its model library with delvto,
       factuo, w and l opened to parameters, as the mismatch library draws them,
       and is checked against the kit's device with no shift.
     - gomra_bitcell
   * - g_iso(V_ISO, level)
     - DC sweep of the isolation PMOS with a 10 mV probe across it, body at VDD
     - gomra_senseamp's device between BL and SO
   * - C_B, C_S of each side, C_X
     - Two probe transients of the drawn column, idle with precharge released:
       30 uA drawn from BL, then from BLB. Each side's fall rate and each sense
       node's lag behind its bitline give the capacitances by least squares.
     - gomra_column, extracted
   * - Window WL 50% to SAE 50% at codes 0 to 7, V_WL(t), V_ISO(t)
     - The sense-enable path at code 0: sequencer buffers, decoder, dummy
       wordline, control and delay line, loaded by 16 drawn columns (one
       extracted column with its devices at m=16, since all 16 see the same
       voltages). The delay line alone, started by a bench source, at every code
       gives each code's change from code 0.
     - gomra_predec, gomra_wldriver, gomra_wlswitch, gomra_dummywl, gomra_ctrl,
       gomra_dline, gomra_column
   * - Delay-line spread
     - DC operating points of the delay line with X held by a bench source: the
       ramp current and the trip level for one sigma of each term of the mirror
       and trip-inverter devices. Two more delay-line runs at codes 0 and 7 give
       the window's slope against IREF and against the trip inverter's input.
     - gomra_dline
   * - Wordline to DWL spread
     - 10 fixed seeds of the kit's mismatch library on the decoder and dummy
       wordline with their loads, at the lowest supply and temperature of the
       points, scaled to the other points by the delay from the access edge to
       the wordline
     - as the window
   * - sigma_offset
     - Copies of the sense amplifier with its output latch and the drawn
       bitline capacitance, one mismatch term moved by a hundredth of a sigma in
       each, compared where the latch is still linear
     - gomra_senseamp, gomra_outlatch
   * - sigma_noise
     - .noise of the SO - SOB difference with the isolation devices on, 1 MHz to
       100 GHz
     - gomra_senseamp, gomra_outlatch

The window runs from the selected wordline, the one with the most extracted
wire. The dummy wordline leads or lags it by a few picoseconds nominally, and
that skew is inside the window; its spread under mismatch is carried in
sigma_window.

Assumptions and limits
----------------------

- The cell's storage node follows the bitline quasi-statically. A one-off
  transient run of the cell against a falling bitline at tt drew the DC table's
  current within 0.3%.
- Capacitances are linear, and C_X lumps a coupling that goes partly through the
  latch's tail device; both come from the probe runs at the read's own levels.
- The latch's regeneration and the isolation devices' charge injection before
  SAE 50% are not modelled. The model stays 2.7 to 3.8% above the transistors
  at every corner, most of it from that edge.
- The wordline waveform is taken up to SAE of the code-0 path run, where SAE
  starts to cut the wordline, and held flat after.
- Every spread is first order. The cell and window terms are taken as
  independent for each cell, which overstates the window's share of the
  weakest split: the delay line is common to a macro.
- The wordline to DWL spread comes from 10 seeds (its sigma is known to about a
  quarter) at one point, and is scaled with the path delay to the others.
- The offset sigma counts the sense amplifier's own devices. The output latch
  loads SO and SOB unequally, which gives a systematic offset of about 0.3 mV in
  the schematic; it is not in p_fail, nor is the drawn column's own offset.
- The noise is an estimate from .noise: ngspice has no periodic noise analysis
  and its devices are silent in transient, so the regeneration's own noise is not
  in it.
- The code is taken at four points of the process. A part between them is not
  checked.

Model bench
-----------

The model bench (signoff/gomra.toml, bench model) computes the model code M of
its corner's process, the model at the corner's own supply and temperature, the
offset and noise there, and runs the read bench (benches/read.sp) at M through
the same header and netlist. It compares like with like: the model's sense-node
split, the lower of BL and BLB reading, against the read bench's so_split_mv,
the least of 16 columns over its three reads, both at SAE 50% on the sense nodes.
Where no code reaches 90 mV it compares at code 7.

.. list-table:: Model bench, sign-off run at commit d6428e6, each corner's own supply and temperature
   :header-rows: 1

   * - Corner
     - Code M
     - Sense-node split, model (mV)
     - Sense-node split, transistors (mV)
     - split_error_pct
     - Bitline split, model and transistors (mV)
     - WL to SAE, model and transistors (ps)
   * - tt_1v20_27
     - 3
     - 149.0
     - 144.6
     - 3.06
     - 183.9, 183.4
     - 527.5, 526.6
   * - ss_1v08_m40
     - 3
     - 138.8
     - 135.2
     - 2.66
     - 170.7, 173.9
     - 775.3, 779.8
   * - ff_1v32_85
     - 3
     - 144.1
     - 139.1
     - 3.56
     - 175.3, 173.7
     - 385.2, 384.9
   * - sf_1v08_m40
     - 4
     - 156.6
     - 151.9
     - 3.11
     - 185.2, 187.4
     - 708.8, 709.9
   * - fs_1v08_85
     - 2
     - 102.5
     - 98.8
     - 3.79
     - 135.9, 136.0
     - 509.2, 505.3

The model agrees with the transistors within 3.8% at every corner, against the
15% of the model_agreement row. Its window agrees within 5 ps and its bitline
split within 1.9%; the sense-node split runs 2.7 to 3.8% high, because the
model leaves out what happens on the sense nodes as ISO and SAE rise.

.. list-table:: Spread at code M, model, each corner's own supply and temperature (mV), sign-off run at commit d6428e6
   :header-rows: 1

   * - Corner
     - sigma_cell
     - sigma_window
     - sigma_offset
     - sigma_noise
     - Weakest split
     - p_fail_bit
   * - tt_1v20_27
     - 4.85
     - 4.12
     - 12.07
     - 1.18
     - 131.0
     - 7.1e-28
   * - ss_1v08_m40
     - 5.68
     - 4.03
     - 12.30
     - 1.05
     - 119.1
     - 5.9e-23
   * - ff_1v32_85
     - 4.02
     - 3.68
     - 10.55
     - 1.28
     - 128.7
     - 8.2e-34
   * - sf_1v08_m40
     - 5.98
     - 4.52
     - 12.52
     - 1.03
     - 135.4
     - 4.8e-27
   * - fs_1v08_85
     - 3.48
     - 2.57
     - 11.96
     - 1.31
     - 90.3
     - 5.4e-16

The offset sigma from sensitivities, 10.5 to 12.5 mV, lands near the 10.4 to
12.0 mV that the sa_offset row measured with 30 samples, though on the drawn
bitline's capacitance rather than that bench's schematic load.

The trimmed code is 3 for tt, ss and ff, 2 for fs and 4 for sf, so the stretch
row trim_code_max (at most 5) holds on the model. At every process the binding
point is 1.08 V and 85 C, where fs reaches 90.3 mV at code 2 (trim bench of the
same run).

Against seeded runs
-------------------

``make model-mismatch`` (model/mismatch_check.py) compares the model's spreads
with runs drawn from the kit's mismatch library. We ran it at commit d23848a on
the extracted column.

.. list-table:: Bitcell read current at tt_1v20_27, wordline at VDD, bitline 100 mV below VDD
   :header-rows: 1

   * - Source
     - Mean (uA)
     - Sigma
   * - Model, four terms' sensitivities
     - 29.61
     - 3.22%
   * - 30 fixed seeds, mismatch library
     - 29.53 (27.67 to 31.15)
     - 2.58%

With 30 seeds the seeded sigma is itself known to about 13%, so the model reads
the cell spread about a quarter high, which errs toward a higher code.

For the split with mismatch the model predicts what ``make split-mismatch``
records (Read-bench sweeps, "Split with mismatch"): the least sense-node split of
16 columns over three reads, for each of 20 seeds, at ss_1v08_m40 and code 5.
The delay line's spread is common to a seed, the wordline to DWL spread is
drawn for each read and the cell spread for each cell.

.. list-table:: Sense-node split at ss_1v08_m40, code 5, least of 16 columns over three reads
   :header-rows: 1

   * - Figure
     - Model
     - Read bench, commit dfcfd93
   * - No mismatch (mV)
     - 197.9
     - 193.8
   * - Mean over seeds (mV)
     - 180.3
     - 179.3
   * - Lowest of 20 seeds (mV)
     - 167.6 (expected)
     - 167.0 (seed 2)

The model's sigmas at that point are 7.73 mV for the cell, 5.40 mV for the delay
line and 1.76 mV for the wordline to DWL spread (8.3 ps from 10 seeds), on a
slope of 0.213 mV/ps. Its 10 seeds put the selected wordline (word 15) 21.8 ps
behind to 3.3 ps ahead of DWL, against -5.2 ps without mismatch. The read
bench's -22.5 to 49.0 ps is the largest of three words, and word 0, whose
wordline carries less wire, rises well ahead of DWL even without mismatch.

Cost
----

A call of model_code for the four points of one process took 86 s of CPU at
ss_1v08_m40 on this machine, about 104,000 Newton iterations, most of them in
the cheap DC tables. Each point costs about 15 s: the path run with the
column's load about 4 s, the delay line at its eight codes and four sensitivity
runs about 5 s, the rest 1 to 2 s each. The wordline to DWL sample set at one
point adds about 20 s, because each seed parses its own mismatch draws. The
model bench adds the corner's own point where it is not one of the four (tt),
the offset (about 10 s) and the read bench, and took 2.4 to 2.9 min alone at
each corner.
