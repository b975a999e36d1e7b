#!/usr/bin/env python3
"""Writes the datasheet's tables of specification and project rows from a sign-off run."""
import argparse
import csv
import fnmatch
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)


class TableError(Exception):
    pass


# CONFIGURATION
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """Name, rows (included files first), benches and cells of a sign-off configuration."""
    path = pathlib.Path(path)
    data = read_toml(path if path.is_absolute() else root / path)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    rows, benches, cells = [], [], []
    for part in [read_toml(root / name) for name in included] + [data]:
        for row in part.get("spec", []):
            rows.append(dict(row, own=part is data))
        benches += part.get("bench", [])
        cells += part.get("cell", [])
    for row in rows:
        if "." not in row.get("figure", ""):
            raise TableError(f"{path}: row {row.get('name')} has no figure BENCH.NAME")
        if "min" not in row and "max" not in row:
            raise TableError(f"{path}: row {row['name']} has no limit")
    return {
        "name": data.get("name", path.stem),
        "path": path,
        "rows": rows,
        "benches": {bench["name"]: bench for bench in benches},
        "cells": cells,
    }


def deck_text(path, root, seen=None):
    """The deck with every project file that it includes, in order."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    parts = []
    for line in path.read_text().splitlines():
        parts.append(line)
        match = INCLUDE.match(line)
        if not match:
            continue
        target = match.group(1).strip("'\"")
        # The kit's own files hold no cell of ours
        if target.startswith("$PDK_ROOT"):
            continue
        if target.startswith("$ROOT/"):
            target = root / target[len("$ROOT/"):]
        else:
            target = path.parent / target
        parts.append(deck_text(target, root, seen))
    return "\n".join(parts)


def instances(text):
    """Names of the subcircuits that a netlist instantiates."""
    joined = re.sub(r"\n\+", " ", text)
    names = set()
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            names.add(plain[-1].lower())
    return names


def bench_source(config, bench_name, root=ROOT):
    """model, schematic, or the extracted cells that the bench simulates, from the configuration."""
    if bench_name == "model":
        return "model"
    bench = config["benches"].get(bench_name)
    if bench is None:
        return None
    drawn = {cell["name"].lower() for cell in config["cells"] if "layout" in cell}
    if "deck" in bench:
        used = instances(deck_text(root / bench["deck"], root))
    else:
        listed = bench.get("cell", [])
        used = {name.lower() for name in ([listed] if isinstance(listed, str) else listed)}
    extracted = sorted(drawn & used)
    return f"extracted {', '.join(extracted)}" if extracted else "schematic"


# RUN OUTPUT
def read_values(path):
    """Figures of values.csv, each row as a list of (where, value, unit)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [word.strip() for word in lines[0]] != VALUES_HEADER:
        raise TableError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, words in enumerate(lines[1:], start=2):
        if not words:
            continue
        if len(words) != len(VALUES_HEADER):
            raise TableError(f"{path} line {number} has {len(words)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = words
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number}: '{text}' is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise TableError(f"{path} line {number} has no finite value, row or corner")
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_status(path):
    """signoff's own status word for each row label of table.md (met, missed or not measured)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[0].rstrip().endswith("| Status |"):
        raise TableError(f"{path} is not a table of rows with a status")
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path} line {number} does not have 8 cells")
        word = cells[-1].split(" on the ")[0].replace(" (stretch)", "")
        if word not in ("met", "missed", "not measured"):
            raise TableError(f"{path} line {number}: unknown status '{cells[-1]}'")
        status[cells[0]] = word
    return status


def read_pending(path):
    """(key, reason) of every row of signoff/pending."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def own_key(pending, config_name, row_name):
    """The pending key NAME:spec:ROW that holds a row, or None."""
    for key, _ in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row_name, parts[2]):
            return key
    return None


def naming_key(pending, row_name):
    """The first pending row whose reason names the row (a stretch row has no key of its own)."""
    for key, reason in pending:
        if re.search(rf"\b{re.escape(row_name)}\b", reason):
            return key
    return None


# FIGURES
def worst(values, low=None, high=None):
    """(where, value) nearest the limit: the highest under a max, the lowest over a min,
    and the least margin to either bound where there are both."""
    if not values:
        raise TableError("no values to pick from")
    if low is not None and high is not None:
        def margin(item):
            return min(item[1] - low, high - item[1])
    elif high is not None:
        def margin(item):
            return high - item[1]
    elif low is not None:
        def margin(item):
            return item[1] - low
    else:
        raise TableError("a row without a limit has no worst value")
    picked = min(values, key=margin)
    return picked[0], picked[1]


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        text = f"at least {number(row['min'])}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def table_rows(config, values, status, pending, root=ROOT):
    """One line of the datasheet for every row of the configuration."""
    known = {row["name"] for row in config["rows"]}
    for name in values:
        if name not in known:
            raise TableError(f"values.csv has row {name}, which {config['path']} does not hold")
    lines = []
    for row in config["rows"]:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        label = row.get("about", name)
        if label not in status:
            raise TableError(f"table.md has no row '{label}' ({name})")
        key = own_key(pending, config["name"], name)
        found = values.get(name, [])
        for where, _, unit in found:
            if row.get("unit") and unit != row["unit"]:
                raise TableError(f"row {name} at {where} is in {unit}, not {row['unit']}")
        word = status[label]
        if not found and word != "not measured":
            raise TableError(f"row {name} is {word} in table.md but has no value in values.csv")
        if found and word == "not measured":
            raise TableError(f"row {name} has values but table.md says not measured")
        if word != "met" and key is None:
            key = naming_key(pending, name)
        if word != "met" and key is None:
            raise TableError(f"row {name} is {word} and is not on signoff/pending")
        if found:
            where, value = worst([(w, v) for w, v, _ in found], row.get("min"), row.get("max"))
            if len(found) > 1 and len({v for _, v, _ in found}) == 1:
                where = f"{where}, all {len(found)} equal"
            unit = f" {row['unit']}" if row.get("unit") else ""
            figure = f"{number(value)}{unit}"
            source = bench_source(config, bench, root)
            if source is None:
                raise TableError(f"row {name} has values but no [[bench]] {bench} in {config['path']}")
        else:
            where, figure, source = "", "not yet measured", ""
        if word == "met":
            state = "met" if key is None else f"met, still on signoff/pending ({key})"
        elif word == "missed":
            state = f"not met, open on signoff/pending ({key})"
        else:
            state = f"open on signoff/pending ({key})"
        lines.append({
            "name": name, "about": label if label != name else "", "limit": limit_text(row),
            "figure": figure, "where": where, "source": source, "bench": bench, "status": state,
            "own": row["own"],
        })
    return lines


# OUTPUT
def list_table(title, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 24 12 10 16 10 8 20", ""]
    header = ["Row", "Limit", "Figure", "Corner", "Source", "Bench", "Status"]
    for cells in [header] + [[line["name"] + (f": {line['about']}" if line["about"] else ""),
                             line["limit"], line["figure"], line["where"], line["source"],
                             line["bench"], line["status"]] for line in lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return out + [""]


def render(commit, runs, command):
    """runs: (config, table lines) in order; the limits file's rows come first."""
    specification = [line for _, lines in runs for line in lines if not line["own"]]
    own = [line for _, lines in runs for line in lines if line["own"]]
    names = " and ".join(str(config["path"]) for config, _ in runs)
    out = [
        ".. Generated by doc/spec_table.py; edit the script, not this file:",
        f"   {command}",
        "",
        "These tables are generated by doc/spec_table.py from spec/values.csv and spec/table.md",
        f"of the sign-off run at commit {commit}, and from {names}. A figure is the worst over",
        "the corners of its row, and its source is that of its bench in the configuration.",
        "",
    ]
    out += list_table(f"Specification rows, sign-off run at commit {commit}", specification)
    out += list_table(f"Project rows, sign-off run at commit {commit}", own)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--commit", required=True, help="commit of the sign-off run")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIG", "SPEC_DIR"),
                        help="a configuration and the spec folder of its run")
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        pending = read_pending(args.pending)
        runs = []
        for config_path, folder in args.run:
            config = load_config(config_path)
            folder = pathlib.Path(folder)
            lines = table_rows(config, read_values(folder / "values.csv"), read_status(folder / "table.md"), pending)
            runs.append((config, lines))
        command = "python3 doc/spec_table.py --commit " + args.commit + "".join(
            f" --run {config} SPEC_DIR" for config, _ in args.run) + " --out " + args.out
        text = render(args.commit, runs, command)
    except TableError as error:
        print(f"spec_table: error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
