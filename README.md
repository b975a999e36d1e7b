# GOMRA

GOMRA is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2 (sg13_lv MOS). It
keeps the regulator configuration and trim words of a power-management chip
through standby, from one supply of 1.08 to 1.32 V over -40 to 85 C. Sense-enable
is timed by a current-starved delay line mirrored from the chip's reference
current and trimmed by three static pins.

Every analog block is on transistors, and the sequencer is synthesisable
SystemVerilog that runs inside ngspice through d_cosim. One column (16 bitcells,
precharge, bitline load, write driver, sense amplifier and output latch) is drawn
in Magic by layout/gomra_column.tcl, and the whole-macro benches run on 16
copies of its extracted netlist. The decoder, delay line, dummy wordline and
phase control are schematics with estimated wire loads.

```
          ADDR[3:0] DIN[15:0] WE EN RST_N CLK                 TRIM[2:0]  IREF
               |        |      |  |   |    |                      |        |
        +------v--------v------v--v---v----v--+              +----v--------v------+
        | gomra_seq (SystemVerilog, d_cosim)  |              | gomra_dline        |
        | registers, latch clock gates        |--SEN-------->| 1:6 mirror ramp,   |
        +--+-----------+--------+--------+----+              | 1:2:4 trim caps    |
           | A_Q       | PCH_N  | WDEN   | D_Q               |                    |
    +------v-------+   |        |        |          DWL ---->| start              |
    | gomra_predec |   |        |        |                   +---------+----------+
    | gomra_wldriver ==> WL[15:0]        |                         SAE = SEN AND line
    | gomra_dummywl |--DWL (replica wordline, also gates precharge)   |
    +---------------+   v        v        v                            v
            +---------------------------------------------------------------+
            | column x16, drawn: gomra_precharge, gomra_blload,             |
            | 16 x gomra_bitcell, gomra_wdriver, gomra_senseamp,            |
            | gomra_outlatch                                                |--> DOUT[15:0]
            +---------------------------------------------------------------+
```

## Results

The figures come from `signoff run` in the CI run of 2026-12-26 at commit d6428e6
(`bash .ci/run` in a clean clone, doc/runtimes.rst). The whole-macro benches and
the address race run on 16 copies of the extracted column and on the schematics
of the other blocks; the block benches (snm, sa_offset, dline) run on
schematics. The model's figures come from the split model (model/), fed by block
runs at each corner. The column's own row and its area come from
signoff/column.toml, on its extracted layout. Limits marked with a star are the
project's own; the others are the specification's.

| Figure | Result | Limit | Bench, netlist |
|---|---|---|---|
| Trimmed code, one static code per process | 3 at tt, ss and ff, 2 at fs, 4 at sf | at most 5 (stretch) | trim, model |
| Bit errors of the pattern at the trimmed code, macro level | 0 at tt, ss, ff, sf and fs | 0 | trim, extracted column |
| CLK to data valid at the trimmed code, ss 1.08 V | 3.80 ns at -40 C, 3.88 ns at 85 C | at most 8 ns | trim, extracted column |
| Bitline split at SAE at the trimmed code, over the five sign-off corners | 138.8 (fs) to 187.3 mV (sf); 143.2 mV at ss, 1.08 V and 85 C, where the trim bench also runs for read access | at least 90 mV | trim, extracted column |
| Model against transistors, sense-node split at the trimmed code | 2.7 (ss) to 3.8% (fs) | at most 15% | model, model and extracted column |
| Read failure probability per bit at the trimmed code | at most 5.4e-16 (fs) | at most 1e-6 (stretch) | model |
| Bit errors of the pattern, code 5 | 0 at tt, ss, ff, sf and fs | 0 | pattern, extracted column |
| CLK to data valid, code 5 | 2.55 ns (tt), 3.95 ns (ss) | | pattern, extracted column |
| Sense-node split at SAE, code 5 | 172 (fs) to 206 mV (tt); bitline split 214 to 252 mV | | read, extracted column |
| Fall of the low bitline after SAE, code 5 | at most 128 mV (ff) | at most 150 mV * | read, extracted column |
| WL 50% to DWL 50% | 16 (ff) to 31 ps (fs) | within 40 ps * | read, extracted column |
| CLK to selected wordline | 0.80 ns (tt), 1.12 ns (ss) | at most 1.6 ns at ss * | pattern, extracted column |
| Precharge to wordline, wordline to precharge, SAE to precharge | at least 305, 210 and 409 ps (ff) | at least 0 * | pattern, extracted column |
| Read energy, code 5 | 3.30 pJ at tt, not met (restore 0.50, sense 0.77, outputs 1.03, decoder 0.32, control 0.20, delay line 0.49) | at most 1.5 pJ | energy, extracted column |
| Reference current, 10 uA for a 20 ns cycle | 0.24 pJ at tt, apart from the read energy | | energy, extracted column |
| Retention leakage, VDD and IREF pins, in reset, worst stored state | 1.34 uA at ff, checkerboard (array 0.69 uA, periphery 0.65 uA of which the IREF pin 0.12 uA); 0.92 uA after a read that opposes every column; 0.08 uA at ss | at most 2 uA at ff | leakage, extracted column |
| Sequencer leakage in reset, kit Liberty | 118 nW (fast_1p32V_m40C), 198 nW (slow_1p08V_125C), not added | | seq_flow |
| Storage nodes off their rail, and bits lost, after reset and release | 0 and 0 at ff and ss | 0 and 0 * | leakage, extracted column |
| Read SNM, mean less 3 sigma of 30 samples | 177 mV at fs, the lowest corner | at least 70 mV | snm, schematic |
| Sense-amplifier offset sigma, 30 samples | 10.4 to 12.0 mV (ss the highest) | at most 15 mV | sa_offset, schematic |
| Drawn sense-amplifier offset in its column, no mismatch | 0.75 to 1.14 mV | within 3 mV * | column_offset, extracted column |
| DWL to SAE at code 0 | 191 ps (ff), 264 ps (tt), 400 ps (ss) | at most 250 ps at ff * | dline, schematic |
| Trim step, and its largest deviation from the mean | 68.8 (ff) to 136.4 ps (ss), at most 6.2% (ss) | at most 10% * | dline, schematic |
| Highest unselected wordline at an address change | 0.72 mV (tt), 0.62 mV (ss), 0.91 mV (ff) | at most 100 mV * | addr_race, extracted column |
| Sequencer testbench around the behavioural macro model | 0 failures in 2437 checks | 0 | seq_bench, RTL |
| Unknown outputs after reset | 0 on the RTL and on the synthesised gates | 0 | seq_reset |
| Sequencer through OpenROAD | 0 route violations; setup slack 5.49 / 5.81 ns, hold slack 0.43 / 0.18 ns (slow / fast), 5% derate | none, at least 0, 5% | seq_flow |
| Column area | 868.67 um2 (5.4 um pitch) | | column layout |

The run ended SIGNOFF PASS for the column and SIGNOFF OPEN for the macro, with
only the read energy failing. That row stands on signoff/pending with its best
figure after four recorded attempts and an analysis of its load floor
(doc/failures.rst). All four planted faults were caught: the bitcell size swap
by the read-SNM row, the trim units wired 2:1:4 by the step-linearity row, the
open bitline contact by LVS and the sequencer's phase latches of the wrong
polarity by the sequencer's testbench. `make trim-sweep` ran the trim
procedure in full on the circuit before the isolation enable (doc/sweeps.rst,
doc/trim_table.rst), and the read-bench sweeps (split against code, crossings
and 20 mismatch seeds) and the retention current of 16 stored states at ff
(`make leakage-cases`) are in doc/sweeps.rst. The model, its inputs and its
comparison with seeded runs are in doc/model.rst, and the sequencer's bench,
reset test and flow in doc/sequencer.rst.

![Split at SAE against trim code on the extracted column](doc/split_sweep.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | One read or write per cycle, access while high, precharge while low |
| RST_N | in | Asynchronous reset, low active; reset is the retention state |
| EN, WE | in | Cycle enable and write select, taken at the rising edge |
| ADDR[3:0], DIN[15:0] | in | Registered at the rising edge |
| DOUT[15:0] | out | Output latches, 0 in reset, held until the next read |
| TRIM[2:0] | in | Sense-enable delay code, static, 0 is the shortest |
| IREF | in | 10 uA sunk into the macro, off while RST_N is low |
| VDD, VSS | | One supply; the array supply VDDAR is tied to VDD at the top |

The first access may start 200 ns after RST_N rises, so that the delay-line bias
has settled.

Timing, energy, leakage, the trim table and the area are in doc/datasheet.rst.

## Use

The project needs the `signoff` command of this machine, ngspice 45 with
Verilator for `ngspice vlnggen`, xschem, Magic, a Python with the klayout module
in `PYTHON_EXE` (for layout/rules.py and its tests), the IHP SG13G2 kit under
`PDK_ROOT` (default /opt/pdk), Icarus Verilog 13 with cocotb 2.1 from PyPI for the
sequencer's benches, and OpenROAD-flow-scripts in `FLOW_HOME` (default
/opt/orfs/flow) for its flow.

```
make        # builds everything and runs the whole macro through its pattern at tt
make test   # builds, runs the Python tests and signoff run on every configuration
make split-sweep crossings split-mismatch   # read-bench sweeps, recorded in doc/sweeps.rst
make trim-sweep                             # the trim procedure at every corner, doc/trim_table.rst
make leakage-cases                          # retention current of stored patterns and reset times, doc/sweeps.rst
make model-mismatch                         # the model's spreads against seeded runs, doc/model.rst
make seq-bench seq-reset seq-flow           # the sequencer's benches and flow, doc/sequencer.rst
make addr-race-routed                       # the routed sequencer driving the decoder, doc/sequencer.rst
```

`make test` is what `.ci/run` calls. It prints signoff/pending, the list of rows
that are not met yet and of parts not built yet. The last line of `signoff run`
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols of the leaf cells, with the reason for each size beside its device |
| spice/ | column, array, row decoder, analog core and the macro level (gomra_macro) as SPICE subcircuits |
| rtl/ | the sequencer, its d_cosim wrapper and the behavioural model of the macro for integrators |
| flow/ | configuration, constraints and timing scripts of the sequencer's OpenROAD flow |
| benches/ | ngspice decks and the Python that reads their output |
| model/ | bitcell sizing from the read-upset and write equations, and the split model with its bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the column's Magic script, its rule checks and the make rules for its GDS |
| doc/ | datasheet, design review table, design failures, run times, sweeps, split model, sequencer, column layout |
| tests/ | tests of every measurement script, with their inputs in tests/cases/ |
