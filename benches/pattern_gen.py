#!/usr/bin/env python3
"""Cycle plan and input waveforms of the whole-macro pattern benches.

`python3 benches/pattern_gen.py` rewrites the stimulus, initial-state and save
includes in benches/include/ from the plans below; the post scripts import the
same plans for the expected data.
"""
import pathlib
import sys

PERIOD_NS = 20.0
FIRST_RISE_NS = 10.0
EDGE_NS = 0.1
WORDS = 16
BITS = 16
SOURCE_OHMS = 1000       # source impedance of every bench input
IREF_AMPS = 10e-6
IREF_SHUNT_OHMS = 10e6

SAVED_COLUMNS = (0, 1, 14, 15)
CHECKER = [0x5555 if w % 2 == 0 else 0xAAAA for w in range(WORDS)]
MASK = (1 << BITS) - 1


def march():
    """Checkerboard written to all words, read and inverted word by word up
    through the addresses, then the inverse read back down. A word that aliases
    another row reads that row's last write, so decoder faults show as bit errors."""
    plan = [("write", w, CHECKER[w]) for w in range(WORDS)]
    for w in range(WORDS):
        plan += [("read", w, CHECKER[w]), ("write", w, ~CHECKER[w] & MASK)]
    plan += [("read", w, ~CHECKER[w] & MASK) for w in reversed(range(WORDS))]
    return plan


def readback():
    return [("read", w, CHECKER[w]) for w in range(WORDS)]


def leakage_reads():
    """(time in ns at which DOUT is sampled, word, expected data) of every read of
    the leakage bench. The opposed read is sampled 5.8 ns after its edge, before
    RST_N falls and clears DOUT; the read-back late in each cycle."""
    reads = [(LEAKAGE.rise_ns(LEAK_OPPOSED_READ) + 5.8, 15, OPPOSED[15])]
    reads += [(rise + 0.95 * PERIOD_NS, word, data)
              for rise, word, data in LEAKAGE.read_cycles(readback(), offset=LEAK_READ)]
    return reads


class Timeline:
    """Clock and reset timing of one bench. Access cycle 0 rises idle_cycles
    periods after the first clock edge. Inputs change setup_ns before each
    rising edge. With iref_at_start, IREF is on from t=0 rather than from the
    first RST_N release, so that the delay-line mirror settles in the operating
    point."""

    def __init__(self, idle_cycles, reset_release_ns, setup_ns, iref_at_start):
        self.idle_cycles = idle_cycles
        self.reset_release_ns = reset_release_ns
        self.setup_ns = setup_ns
        self.iref_at_start = iref_at_start

    def rise_ns(self, cycle):
        """Rising edge of access cycle `cycle`."""
        return FIRST_RISE_NS + PERIOD_NS * (self.idle_cycles + cycle)

    def read_cycles(self, plan, offset=0):
        """(rise time, word, expected data) of each read in the plan."""
        return [(self.rise_ns(offset + k), word, data)
                for k, (op, word, data) in enumerate(plan) if op == "read"]


# BENCH TIMING
# Every whole-macro bench runs IREF from t=0 and releases RST_N in the low phase
# of the first cycle. The sequencer arms at the next rising edge, and the first
# access follows one cycle later. Inputs change with the falling clock edge, so
# that they add no breakpoints of their own.
# In the leakage bench IREF then follows RST_N, off through the reset and on again
# at the release, so its read-back still waits for the bias to settle.
FAST = Timeline(idle_cycles=2, reset_release_ns=25.0, setup_ns=PERIOD_NS / 2, iref_at_start=True)
LEAKAGE = FAST


def rise_ns(cycle):
    """Rising edge of access cycle `cycle` of the pattern."""
    return FAST.rise_ns(cycle)


def read_cycles(plan, offset=0):
    return FAST.read_cycles(plan, offset)


class Wave:
    """Piecewise-linear logic waveform with EDGE_NS edges."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def set(self, t_ns, level):
        last_t, last = self.points[-1]
        if level == last:
            return
        if t_ns < last_t + EDGE_NS:
            raise ValueError(f"edges overlap at {t_ns} ns")
        self.points += [(t_ns, last), (t_ns + EDGE_NS, level)]

    def spice(self, name, node):
        body = " ".join(f"{t:.3f}n {'{vdd}' if level else 0}" for t, level in self.points)
        return (f"v{name} {node}_src 0 pwl({body})\n"
                f"r{name} {node}_src {node} {SOURCE_OHMS}")

    def current(self, name, node, amps):
        if len(self.points) == 1:
            return f"i{name} VDDIREF {node} {self.points[0][1] * amps:g}"
        body = " ".join(f"{t:.3f}n {level * amps:g}" for t, level in self.points)
        return f"i{name} VDDIREF {node} pwl({body})"


def stimulus(timeline, segments, stop_ns, title, clock_stops=()):
    """segments: [(start cycle, plan)], or (cycle, "reset_low" or "reset_high", offset_ns)
    for an RST_N edge at that cycle's rising edge plus offset_ns. clock_stops holds
    (first, last, level): level 1 holds CLK high from the rise of cycle `first` to the
    fall of cycle `last`, level 0 holds it low from the fall of cycle `first` - 1 to the
    rise of cycle `last`."""
    rise = timeline.rise_ns
    clk = Wave(0)
    t = FIRST_RISE_NS
    while t < stop_ns:
        if any(level and rise(first) < t <= rise(last) or not level and rise(first) <= t < rise(last)
               for first, last, level in clock_stops):
            t += PERIOD_NS
            continue
        clk.set(t, 1)
        if not any(level and rise(first) <= t < rise(last) for first, last, level in clock_stops):
            clk.set(t + PERIOD_NS / 2, 0)
        t += PERIOD_NS
    rst = Wave(0)
    rst.set(timeline.reset_release_ns, 1)
    en, we = Wave(0), Wave(0)
    addr = [Wave(0) for _ in range(4)]
    din = [Wave(0) for _ in range(BITS)]
    for segment in segments:
        if len(segment) == 3:
            cycle, edge, offset = segment
            rst.set(rise(cycle) + offset, 1 if edge == "reset_high" else 0)
            continue
        start, plan = segment
        for k, (op, word, data) in enumerate(plan):
            t_in = rise(start + k) - timeline.setup_ns
            if t_in < timeline.reset_release_ns:
                raise ValueError(f"access {start + k} sets its inputs before RST_N rises")
            en.set(t_in, 1)
            we.set(t_in, 1 if op == "write" else 0)
            for bit in range(4):
                addr[bit].set(t_in, (word >> bit) & 1)
            if op == "write":
                for bit in range(BITS):
                    din[bit].set(t_in, (data >> bit) & 1)
        en.set(rise(start + len(plan)) - timeline.setup_ns, 0)

    # IREF follows RST_N: the chip turns it off in reset, on again with RST_N
    iref = Wave(1 if timeline.iref_at_start else 0)
    for t_end, level in rst.points[2::2]:
        t_start = t_end - EDGE_NS
        iref.set(t_start - EDGE_NS if level == 0 else t_start, level)

    lines = [f"* {title}", GENERATED,
             clk.spice("clk", "CLK"), rst.spice("rst", "RST_N"), en.spice("en", "EN"), we.spice("we", "WE"),
             iref.current("iref", "IREF", IREF_AMPS), f"riref VDDIREF IREF {IREF_SHUNT_OHMS}"]
    lines += [addr[bit].spice(f"addr{bit}", f"ADDR{bit}") for bit in range(4)]
    lines += [din[bit].spice(f"din{bit}", f"DIN{bit}") for bit in range(BITS)]
    return "\n".join(lines) + "\n"


GENERATED = "* generated by benches/pattern_gen.py; edit the script, not this file"
PATTERN_STOP_NS = FAST.rise_ns(len(march()))

# Leakage: two retention states in one run, each held for LEAK_HOLD_CYCLES and
# averaged over the last LEAK_WINDOW_NS before its release.
# Opposed: words 0 to 14 hold 0x5555 and word 15 holds 0xAAAA (.ic), so word 15
# opposes the rest of every column. Word 15 is read, RST_N falls 6 ns after that
# rising edge, once SAE has fired, and CLK stays low until the release.
# Checkerboard: 200 ns after the release, the odd words 1 to 13 are written to
# 0xAAAA, which gives the checkerboard. RST_N falls 3 ns into a write of word 15
# with its own data, and CLK stops high. RST_N rises with CLK still high; CLK runs
# again one cycle after, and the words are read back 12 idle cycles later (past
# the 200 ns settling).
LEAK_HOLD_CYCLES = 200
LEAK_WINDOW_NS = 1000.0
OPPOSED = [0x5555] * (WORDS - 1) + [0xAAAA]
LEAK_OPPOSED_READ = 0
LEAK_OPPOSED_RESET_NS = LEAKAGE.rise_ns(LEAK_OPPOSED_READ) + 6.0
LEAK_OPPOSED_RELEASE = LEAK_OPPOSED_READ + LEAK_HOLD_CYCLES
LEAK_OPPOSED_RELEASE_NS = LEAKAGE.rise_ns(LEAK_OPPOSED_RELEASE) - 5.0
LEAK_WRITES = LEAK_OPPOSED_RELEASE + 11
LEAK_WRITE_PLAN = [("write", w, CHECKER[w]) for w in range(1, WORDS - 1, 2)]
LEAK_ABORT = LEAK_WRITES + len(LEAK_WRITE_PLAN)
LEAK_RESET_NS = LEAKAGE.rise_ns(LEAK_ABORT) + 3.0
LEAK_RELEASE_CYCLE = LEAK_ABORT + LEAK_HOLD_CYCLES
LEAK_RELEASE_NS = LEAKAGE.rise_ns(LEAK_RELEASE_CYCLE) + 2.0
LEAK_CLOCK_STOPS = ((LEAK_OPPOSED_READ + 1, LEAK_OPPOSED_RELEASE, 0), (LEAK_ABORT, LEAK_RELEASE_CYCLE + 1, 1))
LEAK_READ = LEAK_RELEASE_CYCLE + 13
LEAK_CASES = {"opposed": LEAK_OPPOSED_RELEASE_NS - 10.0, "checker": LEAK_RELEASE_NS - 10.0}
LEAKAGE_STOP_NS = LEAKAGE.rise_ns(LEAK_READ + WORDS)

# Energy: write two words, then read them; the second read is the one counted, and
# the idle figure is taken over the cycle in which the sequencer arms
ENERGY_PLAN = [("write", 0, CHECKER[0]), ("write", 1, CHECKER[1]),
               ("read", 0, CHECKER[0]), ("read", 1, CHECKER[1]), ("read", 0, CHECKER[0])]
ENERGY_COUNTED = 3
ENERGY_IDLE = -1
ENERGY_STOP_NS = FAST.rise_ns(len(ENERGY_PLAN)) + PERIOD_NS

# Read: the cells start in the checkerboard, so there are no writes. Word 15 first,
# so that every DOUT moves in every read and both polarities reach each column.
READ_PLAN = [("read", 15, CHECKER[15]), ("read", 0, CHECKER[0]), ("read", 1, CHECKER[1])]
READ_STOP_NS = FAST.rise_ns(len(READ_PLAN))


def read_cycles_of_read():
    return FAST.read_cycles(READ_PLAN)


def checkerboard_ic(prefix="xcore.xarr.", words=CHECKER, title="Checkerboard"):
    """.ic lines that put every cell in the state of `words`. They must follow the
    fixture, whose own .ic lines put every Q low, because the last .ic on a node wins.
    The nodes are named as in the extracted column (xc0_q), as in the fixture's."""
    lines = [f"* {title} state of the bitcells of the whole-macro fixture", GENERATED]
    for col in range(BITS):
        for row in range(WORDS):
            cell = f"{prefix}xcol{col}.xc{row}_"
            q = (words[row] >> col) & 1
            lines.append(f".ic v({cell}q)={'{vdd}' if q else 0} v({cell}qb)={0 if q else '{vdd}'}")
    return "\n".join(lines) + "\n"


def leakage_measures(cases=None):
    """Average currents of each retention state over its window, and the two halves
    of each window for the settling check. cases maps each state's name to the end
    of its window in ns, LEAK_CASES by default."""
    cases = LEAK_CASES if cases is None else cases
    groups = (("supply", "vdd"), ("array", "varray"), ("iref", "viref"), ("bitline", "vpch"),
              ("sense", "vsense"), ("outputs", "vout"), ("decoder", "vdec"), ("control", "vctl"),
              ("dline", "vdl"))
    lines = ["* Retention current of each state, averaged over its window", GENERATED,
             "* Source currents are negative when they deliver, so the supply currents are negated.",
             "* Every block ammeter runs from VDD to its group, so its current is positive when it feeds the group."]
    for case, end in cases.items():
        start = end - LEAK_WINDOW_NS
        middle = end - LEAK_WINDOW_NS / 2
        for group, source in groups:
            lines.append(f".meas tran {group}_{case} avg i({source}) from={start:.1f}n to={end:.1f}n")
        for half, (a, b) in (("early", (start, middle)), ("late", (middle, end))):
            for group, source in groups[:3:2]:
                lines.append(f".meas tran {group}_{case}_{half} avg i({source}) from={a:.1f}n to={b:.1f}n")
            lines.append(f".meas tran pins_{case}_{half} param='-(supply_{case}_{half}+iref_{case}_{half})'")
        lines += [
            f".meas tran i_vdd_{case}_ua param='-(supply_{case}+iref_{case})*1e6'",
            f".meas tran i_array_{case}_ua param='array_{case}*1e6'",
            f".meas tran i_periphery_{case}_ua param='(-(supply_{case}+iref_{case})-array_{case})*1e6'",
            f".meas tran i_iref_{case}_na param='-iref_{case}*1e9'",
            f".meas tran settle_{case}_pct param='100*abs(pins_{case}_late-pins_{case}_early)"
            f"/(pins_{case}_late+pins_{case}_early)*2'"]
        for group in ("bitline", "sense", "outputs", "decoder", "control", "dline"):
            lines.append(f".meas tran i_{group}_{case}_ua param='{group}_{case}*1e6'")
    worst = {"i_vdd_ua": "i_vdd_{}_ua", "settle_pct": "settle_{}_pct"}
    for figure, each in worst.items():
        names = [each.format(case) for case in cases]
        expression = names[0]
        for name in names[1:]:
            expression = f"max({expression},{name})"
        lines.append(f".meas tran {figure} param='{expression}'")
    return "\n".join(lines) + "\n"


def reset_state():
    """Node levels of the macro in reset at t=0, by node name, as 0 or 1 (VDD).
    The sequencer drives every output low, the phase control holds PCHB high and
    WLCUT high, the delay line holds ISO high and is otherwise idle, as is the dummy
    wordline, and the decoder sees address 0 with WLEN low."""
    level = {}
    for bit in range(4):
        level[f"a_q{bit}"] = 0
    for bit in range(BITS):
        level[f"d_q{bit}"] = 0
        level[f"dout{bit}"] = 0
        level[f"load{bit}"] = 1
    level.update({"pch_n": 0, "wlen": 0, "wden": 0, "sen": 0})

    # CORE NETS
    level.update({"xcore.pchb": 1, "xcore.wde": 0, "xcore.sae": 0, "xcore.iso": 1, "xcore.cut": 0,
                  "xcore.wlcut": 1, "xcore.dwl": 0, "xcore.ena": 0})
    for word in range(WORDS):
        level[f"xcore.wl{word}"] = 0

    # PHASE CONTROL
    for node, value in (("pre", 1), ("prep1", 1), ("prep2", 1), ("pre1", 0), ("pre2", 1), ("rstb", 1),
                        ("cutb", 0), ("done", 0), ("wdeb", 1)):
        level[f"xcore.xctl.{node}"] = value

    # DELAY LINE AND DUMMY WORDLINE
    for node, value in (("x", 1), ("line", 0), ("saeb", 1), ("bot0", 1), ("bot1", 1), ("bot2", 1)):
        level[f"xcore.xdl.{node}"] = value
    for node, value in (("pb", 1), ("p", 0), ("dwlb", 1), ("dvwl", 1)):
        level[f"xcore.xdwl.{node}"] = value

    # DECODER
    # The low predecoder is gated by WLEN, the high one is always enabled.
    level["xcore.xdec.vwl"] = 0
    for name, enable in (("xlow", 0), ("xhigh", 1)):
        prefix = f"xcore.xdec.{name}."
        level.update({prefix + "a0b": 1, prefix + "a0t": 0, prefix + "a1b": 1, prefix + "a1t": 0})
        for stage in range(1, 5):
            level[prefix + f"end{stage}"] = enable if stage % 2 == 0 else 1 - enable
        level[prefix + "enb"] = 1 - enable
        for out in range(4):
            selected = enable and out == 0
            level[prefix + f"y{out}b"] = 0 if selected else 1
    level["xcore.xdec.ena_high"] = 1
    for out in range(4):
        level[f"xcore.xdec.pa{out}"] = 0
        level[f"xcore.xdec.pb{out}"] = 1 if out == 0 else 0
    for word in range(WORDS):
        level[f"xcore.xdec.xwl{word}.wlb"] = 1
    return level


def reset_ic(prefix="xcore.xarr."):
    """Start of the read bench's operating point. In reset the precharge is off, the
    bitlines float and each column's sense nodes form a leakage latch with a
    metastable DC solution, which mismatch splits, so gmin and source stepping
    failed. The .ic puts bitlines and sense nodes at VDD, where the last precharge
    left them. The nodesets let Newton
    converge without stepping (doc/failures.rst)."""
    lines = ["* Reset state of the read bench for its operating point", GENERATED]
    for col in range(BITS):
        nodes = " ".join(f"v({prefix}xcol{col}.{n})={{vdd}}" for n in ("bl", "blb", "so", "sob"))
        lines.append(f".ic {nodes}")
    items = [f"v({node})={'{vdd}' if value else 0}" for node, value in reset_state().items()]
    for k in range(0, len(items), 4):
        lines.append(".nodeset " + " ".join(items[k:k + 4]))
    return "\n".join(lines) + "\n"


def column_saves(columns, title, prefix="xcore.xarr."):
    nodes = [f"v({prefix}xcol{c}.{n})" for c in columns for n in ("bl", "blb", "so", "sob")]
    lines = [f"* {title}", GENERATED]
    for k in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(nodes[k:k + 4]))
    return "\n".join(lines) + "\n"


def storage_saves():
    nodes = [f"v(xcore.xarr.xcol{c}.xc{r}_{n})" for c in range(BITS) for r in range(WORDS) for n in ("q", "qb")]
    lines = ["* Every storage node of the array, for the retention check", GENERATED]
    for k in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(nodes[k:k + 4]))
    return "\n".join(lines) + "\n"


def includes():
    """Every generated include, by file name."""
    return {
        "storage_save.sp": storage_saves(),
        "pattern_stim.sp": stimulus(FAST, [(0, march())], PATTERN_STOP_NS,
                                    "Pattern inputs: checkerboard, read-invert up, read down"),
        "leakage_stim.sp": stimulus(
            LEAKAGE, [(LEAK_OPPOSED_READ, [("read", 15, OPPOSED[15])]),
                      (LEAK_OPPOSED_READ, "reset_low", 6.0), (LEAK_OPPOSED_RELEASE, "reset_high", -5.0),
                      (LEAK_WRITES, LEAK_WRITE_PLAN + [("write", 15, CHECKER[15])]),
                      (LEAK_ABORT, "reset_low", 3.0), (LEAK_RELEASE_CYCLE, "reset_high", 2.0),
                      (LEAK_READ, readback())], LEAKAGE_STOP_NS,
            "Leakage inputs: reset after a read of the word that opposes the rest of every column, "
            "CLK stopped low; checkerboard written, reset during a write with CLK stopped high, "
            "release with CLK high, read back", clock_stops=LEAK_CLOCK_STOPS),
        "leakage_ic.sp": checkerboard_ic(words=OPPOSED, title="Opposed-word"),
        "leakage_meas.sp": leakage_measures(),
        "energy_stim.sp": stimulus(FAST, [(0, ENERGY_PLAN)], ENERGY_STOP_NS,
                                   "Energy inputs: two writes, three reads"),
        "read_stim.sp": stimulus(FAST, [(0, READ_PLAN)], READ_STOP_NS,
                                 "Read inputs: words 15, 0 and 1 from the checkerboard held by .ic"),
        "read_ic.sp": checkerboard_ic(),
        "read_reset.sp": reset_ic(),
        "column_save.sp": column_saves(SAVED_COLUMNS, "Bitlines and sense nodes of the columns the pattern post reads"),
        "read_save.sp": column_saves(range(BITS), "Bitlines and sense nodes of every column, for the read bench"),
        "macro_column_save.sp": column_saves(SAVED_COLUMNS, "Bitlines and sense nodes of the columns the "
                                             "pattern post reads, in the macro-level fixture",
                                             prefix="xmacro.xcore.xarr."),
    }


def main():
    out = pathlib.Path(__file__).resolve().parent / "include"
    out.mkdir(exist_ok=True)
    for name, text in includes().items():
        (out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
