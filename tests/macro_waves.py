"""Synthetic whole-macro waveforms with known edges, splits and access times."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pattern_gen as plan  # noqa: E402

VDD = 1.2
NS = 1e-9
PS = 1e-12
PERIOD = plan.PERIOD_NS * NS
EDGE = 50 * PS
STEP = 10 * PS

# Every logic edge starts at its nominal time and crosses 50% half an edge later
WL_AT = 0.5 * NS
DWL_AT = 0.55 * NS
SAE_AT = 1.5 * NS
SO_SHARE = 0.6      # the sense nodes follow this share of the bitline drop until SAE


def steps(time, start, changes):
    """Logic waveform sampled on `time`: level `start`, then (t, level) edges of EDGE."""
    out = []
    for t in time:
        level = start
        for t_edge, new in changes:
            if t >= t_edge + EDGE:
                level = new
            elif t > t_edge:
                level = level + (new - level) * (t - t_edge) / EDGE
                break
        out.append(level * VDD)
    return out


def reads_of(words, timeline=plan.FAST):
    """Reads whose data alternate, so every bit toggles on every read."""
    return [(timeline.rise_ns(k) * NS, w, 0x5555 if k % 2 == 0 else 0xAAAA) for k, w in enumerate(words)]


def macro(reads, columns=plan.SAVED_COLUMNS, access_ns=2.0, split_v=0.15, swing_v=0.3,
          late=None, wrong_bit=None, wrong_edge=None, split_of=None, swing_of=None, dwl_of=None,
          sae_of=None, no_dwl=(), lift_v=0.0):
    """Waveforms of a macro that reads `reads` [(rise_s, word, data)].

    The selected bitline falls at split_v per ns from the WL 50% point and stops at
    swing_v below VDD, so with the default SAE the split at SAE 50% is split_v x 1 ns.
    split_of[(read, column)], swing_of[(read, column)], dwl_of[read] and sae_of[read]
    change one read's bitline slope, swing, DWL delay and SAE delay (both from the
    clock edge). DWL stays low in the reads listed in no_dwl. The unselected bitline of
    a read rises by lift_v from the WL 50% point, as wordline coupling lifts it."""
    split_of, swing_of = split_of or {}, swing_of or {}
    dwl_of, sae_of = dwl_of or {}, sae_of or {}
    stop = reads[-1][0] + 1.5 * PERIOD
    time = [k * STEP for k in range(int(stop / STEP))]
    table = {"time": time}
    rises = [r for r, _, _ in reads]
    table["clk"] = steps(time, 0, [e for r in rises for e in ((r, 1), (r + PERIOD / 2, 0))])
    table["xcore.sae"] = steps(time, 0, [e for k, r in enumerate(rises)
                                         for e in ((r + sae_of.get(k, SAE_AT), 1), (r + PERIOD / 2 + 0.1 * NS, 0))])
    table["xcore.dwl"] = steps(time, 0, [e for k, r in enumerate(rises) if k not in no_dwl
                                         for e in ((r + dwl_of.get(k, DWL_AT), 1), (r + PERIOD / 2, 0))])
    table["xcore.pchb"] = steps(time, 0, [e for r in rises for e in ((r + 0.1 * NS, 1), (r + PERIOD / 2 + 0.5 * NS, 0))])
    for w in range(plan.WORDS):
        edges = []
        for r, word, _ in reads:
            if word == w:
                edges += [(r + WL_AT, 1), (r + 1.7 * NS, 0)]
        table[f"xcore.wl{w}"] = steps(time, 0, edges)

    level = [0] * plan.BITS
    douts = {bit: [] for bit in range(plan.BITS)}
    for k, (r, _, data) in enumerate(reads):
        delay = (late or {}).get(k, access_ns) * NS
        for bit in range(plan.BITS):
            want = (data >> bit) & 1
            if (k, bit) == wrong_bit:
                want ^= 1
            if want != level[bit] and (k, bit) != wrong_edge:
                douts[bit].append((r + delay, want))
                level[bit] = want
    for bit in range(plan.BITS):
        table[f"dout{bit}"] = steps(time, 0, douts[bit])

    start = WL_AT + EDGE / 2
    for column in columns:
        bl, blb, so, sob = [], [], [], []
        for t in time:
            v_bl = v_blb = v_so = v_sob = VDD
            for k, (r, _, data) in enumerate(reads):
                if r + start <= t <= r + PERIOD / 2:
                    slope = split_of.get((k, column), split_v)
                    drop = min(slope * (t - r - start) / NS, swing_of.get((k, column), swing_v))
                    sense_drop = SO_SHARE * min(drop, slope * (sae_of.get(k, SAE_AT) - WL_AT) / NS)
                    if (data >> column) & 1:
                        v_blb -= drop
                        v_sob -= sense_drop
                        v_bl += lift_v
                    else:
                        v_bl -= drop
                        v_so -= sense_drop
                        v_blb += lift_v
            bl.append(v_bl)
            blb.append(v_blb)
            so.append(v_so)
            sob.append(v_sob)
        prefix = f"xcore.xarr.xcol{column}"
        table[f"{prefix}.bl"], table[f"{prefix}.blb"] = bl, blb
        table[f"{prefix}.so"], table[f"{prefix}.sob"] = so, sob
    return table


def write_table(table, path):
    """The table as ngspice's wrdata writes it, one scale and a header of names."""
    names = list(table)
    rows = zip(*(table[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")
