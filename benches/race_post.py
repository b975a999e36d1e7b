"""Margins of WLEN and WDEN over the registered address and data, from the
waveforms that benches/addr_race_routed.sp writes (race_edges.dat)."""
import os
import sys
from pathlib import Path

ADDRESS = ("v(a0)", "v(a1)", "v(a2)", "v(a3)")
DATA = ("v(dq0)", "v(dq15)")
FIRST_ACCESS_NS = 40.0


class RaceError(Exception):
    pass


def read_table(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise RaceError("the waveform table is empty")
    header = lines[0]
    if header[0] != "time" or len(set(header)) != len(header):
        raise RaceError(f"unread header: {' '.join(header)}")
    columns = {name: [] for name in header}
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise RaceError(f"a row has {len(fields)} fields for {len(header)} columns")
        try:
            for name, field in zip(header, fields):
                columns[name].append(float(field))
        except ValueError:
            raise RaceError(f"unread row: {' '.join(fields)}") from None
    for name in ("v(clk)", "v(wlen)", "v(wden)") + ADDRESS + DATA:
        if name not in columns:
            raise RaceError(f"the waveform table has no {name}")
    return columns


def crossings(time, values, level):
    """Times at which values cross level, by linear interpolation, with their sense."""
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] - level, values[i] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((time[i - 1] + share * (time[i] - time[i - 1]), after >= 0))
    return found


def margins(columns):
    time = columns["time"]
    level = max(columns["v(clk)"]) / 2
    edges = [t for t, rising in crossings(time, columns["v(clk)"], level)
             if rising and t > FIRST_ACCESS_NS * 1e-9]
    if len(edges) < 2:
        raise RaceError("fewer than two clock edges after the arming edge")
    results = {}
    for enable, bits, name in (("v(wlen)", ADDRESS, "address"), ("v(wden)", DATA, "data")):
        enable_edges = crossings(time, columns[enable], level)
        changes = sorted(t for bit in bits for t, _ in crossings(time, columns[bit], level))
        setups, holds = [], []
        for number, edge in enumerate(edges):
            following = edges[number + 1] if number + 1 < len(edges) else time[-1]
            rise = [t for t, rising in enable_edges if rising and edge <= t < following]
            fall = [t for t, rising in enable_edges if not rising and edge <= t < following]
            if not rise:
                continue
            if not fall or fall[0] < rise[0]:
                raise RaceError(f"{enable} does not rise and fall in the cycle at {edge * 1e9:.1f} ns")
            settled = [t for t in changes if edge <= t < fall[0]]
            if settled:
                setups.append(rise[0] - max(settled))
            later = [t for t in changes if t > fall[0]]
            if later:
                holds.append(min(later) - fall[0])
        if not setups or not holds:
            raise RaceError(f"no access in which {enable} met a change of its register")
        results[f"race_{name}_setup_ps"] = min(setups) * 1e12
        results[f"race_{name}_hold_ps"] = min(holds) * 1e12
    return results


def main(argv):
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = margins(read_table((folder / "race_edges.dat").read_text()))
    except (RaceError, OSError) as error:
        print(f"race_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
