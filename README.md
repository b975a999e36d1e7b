# GOMRA

GOMRA is a 16-word by 16-bit 6T SRAM hard macro on IHP SG13G2 (sg13_lv MOS). It
keeps the regulator configuration and trim words of a power-management chip
through standby, from one supply of 1.08 to 1.32 V over -40 to 85 C. Sense-enable
is timed by a current-starved delay line mirrored from the chip's reference
current and trimmed by three static pins.

This is the first cut: every analog block is on transistors, the sequencer is
synthesisable SystemVerilog that runs inside ngspice through d_cosim, and no
block is drawn yet.

```
          ADDR[3:0] DIN[15:0] WE EN RST_N CLK                 TRIM[2:0]  IREF
               |        |      |  |   |    |                      |        |
        +------v--------v------v--v---v----v--+              +----v--------v------+
        | gomra_seq (SystemVerilog, d_cosim)  |              | gomra_dline        |
        | registers, latch clock gates        |--SEN-------->| 1:6 mirror, starved|
        +--+-----------+--------+--------+----+              | stage, 1:2:4 caps  |
           | A_Q       | PCH_N  | WDEN   | D_Q               |                    |
    +------v-------+   |        |        |          DWL ---->| start              |
    | gomra_predec |   |        |        |                   +---------+----------+
    | gomra_wldriver ==> WL[15:0]        |                         SAE = SEN AND line
    | gomra_dummywl |--DWL (replica wordline, also gates precharge)   |
    +---------------+   v        v        v                            v
            +---------------------------------------------------------------+
            | column x16: gomra_precharge, 16 x gomra_bitcell,              |
            | gomra_wdriver, gomra_senseamp, gomra_outlatch                 |--> DOUT[15:0]
            +---------------------------------------------------------------+
```

## Results

All figures come from the schematic; no block is drawn or extracted yet. They
were printed by `signoff run signoff/gomra.toml` in the CI run of 2026-12-25 at
commit 4c99880, recorded in doc/runtimes.rst, except the two ratio rows and the
leakage figures at tt, which come from `signoff sim signoff/gomra.toml ratio
--corner tt_1v20_27` and `signoff sim signoff/gomra.toml leakage --corner
tt_1v20_27` on the same commit. Each names
its bench and corner. Limits marked with a star are the project's own; the
others are the specification's.

| Figure | Result | Limit | Bench, corner |
|---|---|---|---|
| Bit errors of the pattern, code 5 | 0 at tt, ss, ff, sf and fs | 0 | pattern, each corner |
| CLK to data valid, code 5 | 1.54 ns (tt), 2.31 ns (ss) | | pattern |
| Bitline split at SAE, code 5 | 805 mV (tt), 616 mV (sf) | | pattern |
| CLK to selected wordline | 0.78 ns (tt), 1.13 ns (ss) | at most 1.6 ns at ss * | pattern |
| Precharge to wordline, wordline to precharge, SAE to precharge | at least 334, 243 and 433 ps (ff) | at least 0 * | pattern |
| Read SNM, mean less 3 sigma of 30 samples | 115 mV at fs, the lowest corner | at least 70 mV | snm, each corner |
| Sense-amplifier offset sigma, 30 samples | 6.3 to 6.7 mV (ss the highest) | at most 15 mV | sa_offset, each corner |
| DWL to SAE at code 0 | 174 ps (ff), 241 ps (tt), 378 ps (ss) | at most 250 ps at ff * | dline |
| Trim step, and its largest deviation from the mean | 11.5 to 25.8 ps, at most 8.4% (fs) | at most 10% * | dline, each corner |
| Highest unselected wordline at an address change | 0.52 mV (tt), 0.39 mV (ss), 0.69 mV (ff) | at most 100 mV * | addr_race |
| Retention leakage, VDD and IREF pins, in reset | 1.21 uA (array 0.25 uA) at ff; 0.12 uA at tt; 0.08 uA at ss | at most 2 uA at ff | leakage |
| Storage nodes off their rail, and bits lost, after reset and release | 0 and 0 at ff, tt and ss | 0 and 0 * | leakage |
| Read energy, code 5 | 2.43 pJ, not met | at most 1.5 pJ | energy, tt_1v20_27 |
| Read rise of the bitcell, equation and simulation | 136.5 and 145.0 mV | | ratio, tt_1v20_27 |
| Write level of the bitcell, equation and simulation | 64.7 and 65.4 mV | | ratio, tt_1v20_27 |

The run ended SIGNOFF OPEN: the read energy misses its limit, and the trim and
model benches, the sequencer's own bench and flow, and the drawn column are not
built yet; signoff/pending lists them with every figure that is not met. The
planted fault (bitcell pull-down and access sizes swapped) was caught by the
read-SNM row in the same run.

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

## Use

The project needs the `signoff` command of this machine, ngspice 45 with
Verilator for `ngspice vlnggen`, xschem, and the IHP SG13G2 kit under
`PDK_ROOT` (default /opt/pdk).

```
make        # builds everything and runs the whole macro through its pattern at tt
make test   # builds, runs the Python tests and signoff run on every configuration
```

`make test` is what `.ci/run` calls. It prints signoff/pending, the list of rows
that are not met yet and of parts not built yet. The last line of `signoff run`
is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols of the leaf cells, with the reason for each size beside its device |
| spice/ | column, array, row decoder and analog core as SPICE subcircuits |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and the Python that reads their output |
| model/ | bitcell sizing from the read-upset and write equations |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, run times |
| tests/ | tests of every measurement script, with their inputs in tests/cases/ |
