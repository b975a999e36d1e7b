import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import macro_post as post  # noqa: E402
import sweep  # noqa: E402

CODES = 8
COLUMNS = 16
WORDS = 16
IREF_AMPS = 10e-6
IREF_SHUNT_OHMS = 10e6
SOURCE_OHMS = 1000
EDGE_S = 100e-12
MISMATCH_TERMS = ("delvto", "factuo", "dw", "dl")
# Transients run at the read bench's integration, which keeps its timing within 2% of
# the header's gear at 1e-4; DC tables and the offset keep the header's own.
OPTIONS = ".option method=trap reltol=2e-3"


class ModelError(Exception):
    pass


class BlockError(ModelError):
    """A block run that failed or gave output that could not be read."""


# HEADER
def point_header(header_text, vdd, temp):
    """The corner's header with its .temp and vdd lines set to one supply and
    temperature point. Both lines must be there exactly once."""
    lines = header_text.splitlines()
    temps = [k for k, line in enumerate(lines) if line.split()[:1] == [".temp"]]
    supplies = [k for k, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise BlockError("the header needs exactly one .temp line and one .param vdd line")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def models_folder(header_text):
    """Folder of the kit's ngspice models, from the header's MOS library line."""
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerMOSlv.lib"):
            return pathlib.Path(words[1]).parent
    raise BlockError("the header has no .lib line of cornerMOSlv.lib")


def mos_section(header_text):
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerMOSlv.lib"):
            return words[2]
    raise BlockError("the header has no .lib line of cornerMOSlv.lib")


def mismatch_coefficients(models):
    """The kit's per-device mismatch terms: {'nmos': {'delvto': V um, 'factuo': um,
    'dw': m, 'dl': m}, 'pmos': {...}}, read from sg13g2_moslv_mismatch.lib."""
    path = pathlib.Path(models) / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", line, re.I)
        if match:
            try:
                found.setdefault(match[1].lower(), {})[match[2].lower()] = float(match[3])
            except ValueError:
                raise BlockError(f"{path}: {match[2]} of {match[1]} is not a number") from None
    for kind in ("nmos", "pmos"):
        missing = [term for term in MISMATCH_TERMS if term not in found.get(kind, {})]
        if missing:
            raise BlockError(f"{path}: no {', '.join(missing)} for {kind}")
    return found


# NETLIST
def subckt_lines(netlist_text, name):
    """Body of a subcircuit (continuations joined), without its .subckt and .ends lines."""
    lines = join_continuations(netlist_text.splitlines())
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = k
            break
    if start is None:
        raise BlockError(f"subcircuit {name} is not in the netlist")
    body = []
    for line in lines[start + 1:]:
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            return lines[start], body
        body.append(line)
    raise BlockError(f"subcircuit {name} has no .ends")


def join_continuations(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def mos_devices(netlist_text, name):
    """Kit MOS instances of a subcircuit: [{name, nodes, model, params}] in netlist order."""
    _, body = subckt_lines(netlist_text, name)
    devices = []
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        models = [k for k, word in enumerate(words) if word in ("sg13_lv_nmos", "sg13_lv_pmos")]
        if not models:
            continue
        k = models[0]
        params = {}
        for word in words[k + 1:]:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        devices.append({"name": words[0], "nodes": words[1:k], "model": words[k], "params": params})
    if not devices:
        raise BlockError(f"subcircuit {name} holds no sg13_lv MOS")
    return devices


def si_value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise BlockError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
             "t": 1e12, None: 1.0}[match[2]]
    return float(match[1]) * scale


def net_capacitance(netlist_text, cell, nets):
    """Extracted wire capacitance on each net of a cell, every capacitor that
    touches the net counted to ground: {net: farads}."""
    _, body = subckt_lines(netlist_text, cell)
    totals = {net: 0.0 for net in nets}
    for line in body:
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        value = si_value(words[3])
        for net in nets:
            if net in words[1:3] and words[1] != words[2]:
                totals[net] += value
    empty = [net for net, value in totals.items() if value <= 0]
    if empty:
        raise BlockError(f"{cell}: no extracted capacitance on {', '.join(empty)}")
    return totals


def core_wire_loads(nets):
    """Estimated wire loads of the analog core (spice/gomra_core.sp) on the given nets."""
    text = (ROOT / "spice" / "gomra_core.sp").read_text()
    _, body = subckt_lines(text, "gomra_core")
    loads = {}
    for line in body:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and words[1] in nets and words[2].upper() == "VSS":
            loads[words[1]] = loads.get(words[1], 0.0) + si_value(words[3])
    missing = [net for net in nets if net not in loads]
    if missing:
        raise BlockError(f"gomra_core has no wire estimate on {', '.join(missing)}")
    return loads


# RUNS
def run_deck(text, folder, name):
    """One ngspice batch run of a deck in its own folder; returns the log. Any
    non-zero exit, error line or interruption fails."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(sweep.spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk")))
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False).returncode
    log = log_path.read_text(errors="replace")
    check_log(log, f"{name} (exit {status}, see {log_path})")
    if status != 0:
        raise BlockError(f"{name}: ngspice exited with {status}, see {log_path}")
    return log


def check_log(log, what):
    for line in log.splitlines():
        low = line.strip().lower()
        if (low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low
                or low.startswith("warning: singular matrix") or "no such vector" in low
                or "doanalyses" in low):
            raise BlockError(f"{what}: {line.strip()}")


def iterations(log):
    """Newton iterations of a log: the sum of its 'Total iterations' lines. Every
    deck here resets between analyses, which restarts the count."""
    total = 0
    for line in log.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == "Total iterations":
            try:
                total += int(float(value))
            except ValueError:
                raise BlockError(f"unreadable iteration count: {line.strip()}") from None
    return total


def read_table(path):
    """Transient wrdata file: a header of vector names, one time scale."""
    try:
        return post.read_table(path)
    except post.MeasureError as error:
        raise BlockError(str(error)) from None


def read_columns(path):
    """wrdata file of any analysis: a header of vector names and rows of numbers,
    every row as long as the header."""
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BlockError(f"{path}: missing or empty")
    lines = path.read_text().splitlines()
    names = [name.lower() for name in lines[0].split()]
    if not names:
        raise BlockError(f"{path}: no header of vector names")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BlockError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for values, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise BlockError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise BlockError(f"{path}:{number}: {field!r} is not a finite number")
            values.append(value)
    if not columns[0]:
        raise BlockError(f"{path}: no rows")
    return dict(zip(names, columns))


def column(table, name):
    try:
        return post.vector(table, name)
    except post.MeasureError as error:
        raise BlockError(str(error)) from None


# KIT DEVICES WITH MISMATCH TERMS
def mismatch_subckts(models):
    """The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits as the model library
    writes them, renamed gomra_mm_nmos and gomra_mm_pmos, with the instance terms
    that the mismatch library draws (delvto, factuo and the shifts of w and l) as
    parameters dvt, fuo, dw and dl. The junction areas still follow the drawn w, as
    in the mismatch library."""
    path = pathlib.Path(models) / "sg13g2_moslv_mod.lib"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    text = path.read_text()
    out = []
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.subckt sg13_lv_{kind} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BlockError(f"{path}: no subcircuit sg13_lv_{kind}")
        lines = match[0].splitlines()
        lines[0] = lines[0].replace(f"sg13_lv_{kind}", f"gomra_mm_{kind}", 1)
        counts = dict.fromkeys(("w", "l", "delvto", "factuo", "include", "params"), 0)
        for k, line in enumerate(lines):
            stripped = line.strip()
            if k == 1 and stripped.startswith("+"):
                lines[k] = line + " dvt=0 fuo=1 dw=0 dl=0"
                counts["params"] += 1
            elif re.fullmatch(r"\+\s*w=w", stripped):
                lines[k], counts["w"] = "+ w='w+dw'", counts["w"] + 1
            elif re.fullmatch(r"\+\s*l=l", stripped):
                lines[k], counts["l"] = "+ l='l+dl'", counts["l"] + 1
            elif re.fullmatch(r"\+\s*delvto=0", stripped):
                lines[k], counts["delvto"] = "+ delvto=dvt", counts["delvto"] + 1
            elif re.fullmatch(r"\+\s*factuo=1", stripped):
                lines[k], counts["factuo"] = "+ factuo=fuo", counts["factuo"] + 1
            elif re.fullmatch(r"\.include\s+sg13g2_moslv_parm\.lib", stripped, re.I):
                lines[k], counts["include"] = f".include {pathlib.Path(models) / 'sg13g2_moslv_parm.lib'}", 1
        # Each device line of the kit subcircuit carries w, l, delvto and factuo
        if counts["params"] != 1 or counts["include"] != 1 or not (
                counts["w"] == counts["l"] == counts["delvto"] == counts["factuo"] > 0):
            raise BlockError(f"{path}: sg13_lv_{kind} is not written as expected ({counts})")
        out += lines
    return out


def sigma_of(term, kind, w, l, coefficients):
    """One-sigma size of a mismatch term for a device of w x l (metres), as the
    kit's mismatch library draws it."""
    area = w * l * 1e12
    value = coefficients[kind][term]
    return value / math.sqrt(area) if term in ("delvto", "factuo") else value


def perturbed(subckt_text_lines, new_name, device, term, size):
    """A copy of a subcircuit with one device moved by `size` in one mismatch term."""
    head, body = subckt_text_lines
    words = head.split()
    out = [" ".join([words[0], new_name] + words[2:])]
    found = False
    for line in body:
        fields = line.split()
        if fields and fields[0] == device:
            model = next(f for f in fields if f in ("sg13_lv_nmos", "sg13_lv_pmos"))
            kind = model[-4:]
            values = {"delvto": ("dvt", size), "factuo": ("fuo", 1 + size), "dw": ("dw", size),
                      "dl": ("dl", size), "none": ("dvt", 0.0)}[term]
            line = line.replace(model, f"gomra_mm_{kind}") + f" {values[0]}={values[1]:.6g}"
            found = True
        out.append(line)
    if not found:
        raise BlockError(f"device {device} is not in {words[1]}")
    return out + [".ends"]


def device_size(device):
    try:
        return si_value(device["params"]["w"]), si_value(device["params"]["l"])
    except KeyError:
        raise BlockError(f"device {device['name']} has no w or l") from None


# DC TABLES
def sweep_grid(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + k * step for k in range(count + 1)]


def dc_table(path, inner, outer, names):
    """Columns of a wrdata file of a two-source DC sweep, each reshaped to
    (len(outer), len(inner)). The sweep column must step through the inner grid."""
    table = read_columns(path)
    sweep = column(table, "v-sweep")
    if len(sweep) != len(inner) * len(outer):
        raise BlockError(f"{path}: {len(sweep)} rows, expected {len(inner) * len(outer)}")
    for k, value in enumerate(sweep):
        if abs(value - inner[k % len(inner)]) > 1e-6:
            raise BlockError(f"{path}: row {k + 2} sweeps {value:.6g}, expected {inner[k % len(inner)]:.6g}")
    shaped = {}
    for name in names:
        values = column(table, name)
        shaped[name] = [values[k * len(inner):(k + 1) * len(inner)] for k in range(len(outer))]
    return shaped


CELL_WL_STEP = 0.025
CELL_BL_STEP = 0.025
CELL_TERM_WL_STEP = 0.1
CELL_TERM_BL_STEP = 0.05
CELL_MARGIN = 0.05            # beyond the rails, for the wordline edge's kick


def cell_deck(header, netlist_path, models, variant_lines, count, wl_grid, bl_grid, name):
    lines = [f"GOMRA model block: bitcell read current, {name}", header.rstrip(),
             f".include {netlist_path}"] + mismatch_subckts(models) + variant_lines + [
        "vdd VDD 0 {vdd}",
        "vwl WL 0 0",
        "vbl BLS 0 {vdd}"]
    for k in range(count):
        lines += [f"vlow{k} BLS BL{k} 0", f"vhigh{k} VDD BLB{k} 0",
                  f"x{k} BL{k} BLB{k} WL VDD 0 cell{k}",
                  f".nodeset v(x{k}.q)=0 v(x{k}.qb)={{vdd}}"]
    wl, bl = wl_grid, bl_grid
    currents = " ".join(f"i(vlow{k}) i(vhigh{k})" for k in range(count))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vwl {wl[0]:.6g} {wl[-1]:.6g} {wl[1] - wl[0]:.6g} vbl {bl[0]:.6g} {bl[-1]:.6g} {bl[1] - bl[0]:.6g}",
              f"wrdata {name}.dat {currents}", "rusage totiter", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_tables(header, netlist_path, netlist_text, vdd, folder):
    """Read current of the bitcell against wordline and bitline voltage, nominal and
    with each device moved by one sigma in each of the kit's four mismatch terms.
    The cell holds 0 on the read side (BL) and its other side sits at VDD. Returns
    the grids, the tables (variant, V_WL, V_BL) of the current drawn from BL and
    from BLB, the variant names and the Newton iterations."""
    models = models_folder(header)
    coefficients = mismatch_coefficients(models)
    cell = subckt_lines(netlist_text, "gomra_bitcell")
    devices = mos_devices(netlist_text, "gomra_bitcell")
    wl_fine = sweep_grid(-CELL_MARGIN, vdd + CELL_MARGIN, CELL_WL_STEP)
    # A strong cell at code 7 can take the bitline most of the way down
    bl_fine = sweep_grid(-CELL_MARGIN, vdd + CELL_MARGIN, CELL_BL_STEP)
    wl_coarse = sweep_grid(-CELL_MARGIN, vdd + CELL_MARGIN, CELL_TERM_WL_STEP)
    bl_coarse = sweep_grid(-CELL_MARGIN, vdd + CELL_MARGIN, CELL_TERM_BL_STEP)

    # Nominal cell, and the cell with its BL access device in the mismatch form and
    # no shift, which must draw the same current
    access = [d["name"] for d in devices if "BL" in (d["nodes"][0].upper(), d["nodes"][2].upper())]
    if not access:
        raise BlockError("gomra_bitcell has no device on BL")
    nominal = [" ".join(cell[0].split()[:1] + ["cell0"] + cell[0].split()[2:])] + cell[1] + [".ends"]
    check = perturbed(cell, "cell1", access[0], "none", 0.0)
    deck = cell_deck(header, netlist_path, models, nominal + check, 2, wl_fine, bl_fine, "cell")
    iterations_used = iterations(run_deck(deck, folder, "cell"))
    fine = dc_table(pathlib.Path(folder) / "cell.dat", wl_fine, bl_fine,
                    ["i(vlow0)", "i(vhigh0)", "i(vlow1)"])
    low = np.array(fine["i(vlow0)"]).T
    high = np.array(fine["i(vhigh0)"]).T
    mismatch_form = np.array(fine["i(vlow1)"]).T
    scale = np.max(np.abs(low))
    if scale < 1e-6:
        raise BlockError("the bitcell draws under 1 uA at full wordline")
    if np.max(np.abs(mismatch_form - low)) > 1e-6 * scale:
        raise BlockError("the kit device in its mismatch form does not match the kit device")

    # Variants on a coarse grid
    names, lines, sigmas = [], [], []
    for device in devices:
        w, l = device_size(device)
        kind = "nmos" if device["model"].endswith("nmos") else "pmos"
        for term in MISMATCH_TERMS:
            size = sigma_of(term, kind, w, l, coefficients)
            k = len(names) + 1
            lines += perturbed(cell, f"cell{k}", device["name"], term, size)
            names.append(f"{device['name']}.{term}")
            sigmas.append(size)
    base = [" ".join(cell[0].split()[:1] + ["cell0"] + cell[0].split()[2:])] + cell[1] + [".ends"]
    deck = cell_deck(header, netlist_path, models, base + lines, len(names) + 1, wl_coarse, bl_coarse, "cell_terms")
    iterations_used += iterations(run_deck(deck, folder, "cell_terms"))
    coarse = dc_table(pathlib.Path(folder) / "cell_terms.dat", wl_coarse, bl_coarse,
                      [f"i(v{side}{k})" for k in range(len(names) + 1) for side in ("low", "high")])
    low_tables, high_tables = [low], [high]
    for k in range(1, len(names) + 1):
        for side, store, nominal_table in (("low", low_tables, low), ("high", high_tables, high)):
            delta = np.array(coarse[f"i(v{side}{k})"]).T - np.array(coarse[f"i(v{side}0)"]).T
            store.append(nominal_table + regrid(delta, wl_coarse, bl_coarse, wl_fine, bl_fine))
    return {"wl": wl_fine, "bl": bl_fine, "low": np.array(low_tables), "high": np.array(high_tables),
            "names": ["nominal"] + names, "sigmas": [0.0] + sigmas, "iterations": iterations_used}


def regrid(values, x, y, new_x, new_y):
    """Bilinear resampling of a (len(x), len(y)) table onto another grid within it."""
    values = np.asarray(values, float)
    rows = np.array([np.interp(new_y, y, row) for row in values])
    return np.array([np.interp(new_x, x, rows[:, j]) for j in range(len(new_y))]).T


# ISOLATION DEVICE
ISO_GATE_STEP = 0.02
ISO_LEVEL_STEP = 0.025
ISO_PROBE_V = 0.005


def isolation_device(netlist_text):
    """The sense amplifier's isolation PMOS between BL and SO, gated by ISO."""
    for device in mos_devices(netlist_text, "gomra_senseamp"):
        drain, gate, source, _ = device["nodes"]
        if (device["model"] == "sg13_lv_pmos" and gate.upper() == "ISO"
                and {drain.upper(), source.upper()} == {"SO", "BL"}):
            return device
    raise BlockError("gomra_senseamp has no PMOS from BL to SO gated by ISO")


def isolation_table(header, netlist_path, netlist_text, vdd, folder):
    """Channel conductance of the isolation device against gate voltage and the
    level of its channel, from a 10 mV probe across it; body at VDD."""
    device = isolation_device(netlist_text)
    params = " ".join(f"{key}={value}" for key, value in device["params"].items())
    gate = sweep_grid(-CELL_MARGIN, vdd + CELL_MARGIN, ISO_GATE_STEP)
    level = sweep_grid(-CELL_MARGIN, vdd + CELL_MARGIN, ISO_LEVEL_STEP)
    lines = ["GOMRA model block: isolation device conductance", header.rstrip(),
             "vdd VDD 0 {vdd}", "vgate G 0 0", "vlevel MID 0 {vdd}",
             f"vplus S MID {ISO_PROBE_V:g}", f"vminus MID D {ISO_PROBE_V:g}",
             f"xiso D G S VDD sg13_lv_pmos {params}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"dc vgate {gate[0]:.6g} {gate[-1]:.6g} {ISO_GATE_STEP:g} "
             f"vlevel {level[0]:.6g} {level[-1]:.6g} {ISO_LEVEL_STEP:g}",
             "wrdata iso.dat i(vplus)", "rusage totiter", "quit", ".endc", ".end"]
    used = iterations(run_deck("\n".join(lines) + "\n", folder, "iso"))
    table = dc_table(pathlib.Path(folder) / "iso.dat", gate, level, ["i(vplus)"])
    # vplus carries the channel current from S to D as current out of its + node
    conductance = -np.array(table["i(vplus)"]).T / (2 * ISO_PROBE_V)
    if conductance[0, -1] <= 0:
        raise BlockError("the isolation device does not conduct with its gate low")
    return {"gate": gate, "level": level, "conductance": conductance, "iterations": used}


# COLUMN CAPACITANCE
COLUMN_PROBE_AMPS = 30e-6
COLUMN_PROBE_START = 0.4e-9
COLUMN_FIT = (0.7e-9, 1.0e-9)     # steady ramp, after the lag has settled


def column_pins(netlist_text):
    head, _ = subckt_lines(netlist_text, "gomra_column")
    return head.split()[2:]


def column_deck(header, netlist_path, netlist_text, pdk_root):
    """The drawn column, extracted, idle with precharge released and every
    wordline low. A bench current source draws a cell-like current from one bitline
    at a time (BL, then BLB), with the isolation devices on, so that the slope gives
    the side's whole capacitance and the sense node's lag behind the bitline gives
    its share."""
    pins = column_pins(netlist_text)
    expected = {f"WL{w}" for w in range(WORDS)} | {"PCHB", "WDE", "SAE", "ISO", "D", "RST_N", "DOUT", "VDDAR",
                                                  "VDDPCH", "VDDOUT", "VDD", "VSS"}
    if set(pins) != expected:
        raise BlockError(f"gomra_column pins {' '.join(pins)} are not the expected ones")
    nets = {pin: pin for pin in pins}
    for w in range(WORDS):
        nets[f"WL{w}"] = "WLOFF"
    nets.update(VDDAR="VDD", VDDPCH="VDD", VDDOUT="VDD", VSS="0", ISO="SAE")
    release = 0.1e-9
    lines = ["GOMRA model block: bitline and sense-node capacitance of the drawn column", header.rstrip(),
             f".include {netlist_path}"] + stdcell_include(netlist_text, pdk_root) + [
        OPTIONS,
        ".param ibl=0 iblb=0",
        "vdd VDD 0 {vdd}",
        "vload VDDLOAD 0 {vdd}",
        f"vpchb PCHB_src 0 pwl(0 0 {release:.4g} 0 {release + EDGE_S:.4g} {{vdd}})",
        f"rpchb PCHB_src PCHB {SOURCE_OHMS}",
        "vwl WLOFF_src 0 0", f"rwl WLOFF_src WLOFF {SOURCE_OHMS}",
        "vwde WDE_src 0 0", f"rwde WDE_src WDE {SOURCE_OHMS}",
        "vsae SAE_src 0 0", f"rsae SAE_src SAE {SOURCE_OHMS}",
        "vd D_src 0 0", f"rd D_src D {SOURCE_OHMS}",
        "vrst RST_N_src 0 {vdd}", f"rrst RST_N_src RST_N {SOURCE_OHMS}",
        "xcol " + " ".join(nets[pin] for pin in pins) + " gomra_column",
        "cdout DOUT 0 20f",
        "xdout_load LOAD DOUT VDDLOAD 0 sg13g2_inv_1",
        f"ibl xcol.bl 0 pwl(0 0 {COLUMN_PROBE_START:.4g} 0 {COLUMN_PROBE_START + 50e-12:.4g} {{ibl}})",
        f"iblb xcol.blb 0 pwl(0 0 {COLUMN_PROBE_START:.4g} 0 {COLUMN_PROBE_START + 50e-12:.4g} {{iblb}})",
        ".ic " + " ".join(f"v(xcol.xc{k}_q)={{vdd*{k % 2}}} v(xcol.xc{k}_qb)={{vdd*{1 - k % 2}}}"
                          for k in range(WORDS)),
        ".control", "save v(xcol.bl) v(xcol.blb) v(xcol.so) v(xcol.sob)",
        "set wr_singlescale", "set wr_vecnames"]
    for side in ("bl", "blb"):
        lines += [f"alterparam ibl={COLUMN_PROBE_AMPS if side == 'bl' else 0:g}",
                  f"alterparam iblb={COLUMN_PROBE_AMPS if side == 'blb' else 0:g}", "reset",
                  f"tran 10p {COLUMN_FIT[1] + 20e-12:.4g}",
                  f"wrdata column_{side}.dat v(xcol.bl) v(xcol.blb) v(xcol.so) v(xcol.sob)",
                  "rusage totiter", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column_caps(header, netlist_path, netlist_text, isolation, folder, pdk_root):
    """Capacitances of the drawn column's read path (farads), from the probe runs.

    Each side is a bitline (C_B) and a sense node (C_S) joined by the isolation
    device, and the sense nodes are coupled by C_X, which stands for their own
    coupling and for the latch's floating tail between them. With a constant
    current I from one bitline the probed side falls at s1 and the other side at
    s2, and each sense node lags or leads its bitline by d = V_S - V_B. In the
    steady ramp, with g the isolation conductance at the side's level:

        probed side:  C_B s1 = I - g d1        (C_S + C_X) s1 - C_X s2 = g d1
        other side:   C_B' s2 = -g' d2         (C_S' + C_X) s2 - C_X s1 = g' d2

    Both probes (BL, then BLB) give C_B of the probed side directly, and the four
    sense-node equations give C_S, C_S' and C_X by least squares."""
    used = iterations(run_deck(column_deck(header, netlist_path, netlist_text, pdk_root), folder, "column"))
    gate = np.asarray(isolation["gate"])
    gate_low = isolation["conductance"][np.argmin(np.abs(gate))]
    probes = {}
    for side in ("bl", "blb"):
        table = read_table(pathlib.Path(folder) / f"column_{side}.dat")
        time = column(table, "time")
        figures = {}
        for node in ("bl", "blb"):
            line = column(table, f"xcol.{node}")
            sense = column(table, f"xcol.{'so' if node == 'bl' else 'sob'}")
            t0, t1 = COLUMN_FIT
            rate = -((value_at(time, line, t1) + value_at(time, sense, t1))
                     - (value_at(time, line, t0) + value_at(time, sense, t0))) / 2 / (t1 - t0)
            samples = np.linspace(t0, t1, 7)
            lag = np.mean([value_at(time, sense, t) - value_at(time, line, t) for t in samples])
            level = np.mean([value_at(time, line, t) for t in samples])
            figures[node] = (rate, lag, float(np.interp(level, isolation["level"], gate_low)))
        probes[side] = figures
        if figures[side][0] <= 0:
            raise BlockError(f"column probe on {side}: the bitline does not fall")

    caps = solve_caps(probes, COLUMN_PROBE_AMPS)
    caps["iterations"] = used
    return caps


def solve_caps(probes, current):
    """C_B, C_S of each side and C_X from the probe figures {probed side: {side:
    (fall rate, sense-node lag, isolation conductance)}} (see column_caps)."""
    caps = {}
    rows, rhs = [], []
    index = {"bl": 0, "blb": 1}
    for probed, other in (("bl", "blb"), ("blb", "bl")):
        s1, d1, g1 = probes[probed][probed]
        s2, d2, g2 = probes[probed][other]
        caps[probed] = (current - g1 * d1) / s1
        # unknowns: C_S of BL, C_S of BLB, C_X
        row = [0.0, 0.0, s1 - s2]
        row[index[probed]] = s1
        rows.append(row)
        rhs.append(g1 * d1)
        row = [0.0, 0.0, s2 - s1]
        row[index[other]] = s2
        rows.append(row)
        rhs.append(g2 * d2)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    caps["so_bl"], caps["so_blb"], caps["so_x"] = (float(v) for v in solution)
    if min(caps.values()) <= 0:
        raise BlockError(f"column probes give a capacitance of zero or less: {caps}")
    caps["residual"] = float(np.max(np.abs(np.array(rows) @ solution - np.array(rhs))) / current)
    return caps


def value_at(time, values, t):
    try:
        return post.value_at(time, values, t)
    except post.MeasureError as error:
        raise BlockError(str(error)) from None


# LOADS
def stdcell_include(netlist_text, pdk_root):
    if re.search(r"^\.subckt\s+sg13g2_inv_1\s", netlist_text, re.I | re.M) and \
            re.search(r"^\.subckt\s+sg13g2_buf_2\s", netlist_text, re.I | re.M):
        return []
    return [f".include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]


def stdcell_text(netlist_text, pdk_root):
    if re.search(r"^\.subckt\s+sg13g2_inv_1\s", netlist_text, re.I | re.M):
        return netlist_text
    return (pathlib.Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()


def parallel_copy(netlist_text, name, count):
    """A subcircuit whose every device stands for `count` identical copies in parallel
    (m on the kit's devices, which the kit hands to the model, and capacitors scaled),
    named NAME_xCOUNT. Loads that see the same voltages in every copy cost one copy's
    devices so."""
    head, body = subckt_lines(netlist_text, name)
    words = head.split()
    lines = [" ".join([words[0], f"{name}_x{count}"] + words[2:])]
    for line in body:
        fields = line.split()
        if fields and fields[0][0] in "xX" and ("sg13_lv_nmos" in fields or "sg13_lv_pmos" in fields):
            multiple = count
            kept = []
            for field in fields:
                key, _, value = field.partition("=")
                if key.lower() == "m":
                    multiple = count * int(si_value(value))
                else:
                    kept.append(field)
            lines.append(" ".join(kept + [f"m={multiple}"]))
        elif fields and fields[0][0] in "cC" and len(fields) == 4:
            lines.append(" ".join(fields[:3] + [f"{count * si_value(fields[3]):.6g}"]))
        elif fields and fields[0][0] in "cCrRlLvViIeEfFgGhHdDqQjJxX":
            raise BlockError(f"{name}: parallel_copy does not scale {fields[0]}")
        else:
            lines.append(line)
    return lines + [".ends"]


# SENSE-ENABLE WINDOW
CHAIN_START = 0.2e-9
CHAIN_STOP = 2.2e-9           # past SAE at code 0 at the slowest point
LINE_STOP_STEP = 0.6          # stop of the delay line alone, in code-0 windows per code
LINE_STOP_MARGIN = 0.8e-9
CHAIN_STEP = 20e-12
IREF_STEP = 0.02              # relative IREF step for the window's slope against ramp current
TRIP_STEP_V = 0.01            # trip inverter input step for the window's slope against trip level
SENSITIVITY_CODES = (0, CODES - 1)


def heaviest_word(netlist_text):
    """The wordline with the most extracted wire in the drawn column, the first of equals."""
    caps = net_capacitance(netlist_text, "gomra_column", [f"WL{w}" for w in range(WORDS)])
    most = max(caps.values())
    return min(w for w in range(WORDS) if caps[f"WL{w}"] >= most * (1 - 1e-9))


def mismatch_header(header, seed):
    """The header with the kit's mismatch library of its MOS section and a seed."""
    section = mos_section(header)
    if section.endswith("_mismatch"):
        raise BlockError("the header already draws mismatch")
    lines, seeded = [], False
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerMOSlv.lib"):
            line = f"{words[0]} {words[1]} {section}_mismatch"
        elif words[:1] == [".option"] and not seeded:
            line = " ".join(w for w in words if not w.lower().startswith("seed=")) + f" seed={seed}"
            seeded = True
        lines.append(line)
    if not seeded:
        raise BlockError("the header has no .option line to take the seed")
    return "\n".join(lines) + "\n"


def shifted_dline(netlist_text):
    """gomra_dline_shifted: the delay line whose trip inverter sees X plus tripshift,
    through a source in series with its gates."""
    head, body = subckt_lines(netlist_text, "gomra_dline")
    words = head.split()
    trip = {d["name"] for d in ramp_devices(netlist_text) if d["nodes"][1].upper() == "X"}
    lines = [" ".join([words[0], "gomra_dline_shifted"] + words[2:] + ["tripshift=0"])]
    for line in body:
        fields = line.split()
        if fields and fields[0] in trip:
            fields[2] = "XSHIFTED"
            line = " ".join(fields)
        lines.append(line)
    return lines + ["vtripshift XSHIFTED X {tripshift}", ".ends"]


def chain_deck(header, netlist_path, netlist_text, pdk_root, codes, word, decoder, column_load, name,
               nodesets=(), stops=None, extra_runs=()):
    """The sense-enable path through one access for each code, from its operating
    point: PCH_N, SEN and WLEN rise together from the sequencer's kit buffers at
    CHAIN_START, as at a read clock edge, with precharge on, every wordline low,
    reset released and IREF on before.

    With decoder, WLEN runs through the row decoder, whose low predecoder starts
    the dummy wordline. Without it, a bench source (1 kOhm, 100 ps edge) drives the
    dummy wordline's enable, for the delay line alone at a fraction of the cost.
    With column_load the wordlines, SAE, PCHB, WDE and DOUT carry 16 drawn columns
    (one extracted column with every device at m=16, as all 16 see the same
    voltages); without it, the selected wordline carries 16 bitcells and the
    extracted wire, SAE 16 sense amplifiers and output latches and the wire, and
    ISO the 16 sense amplifiers' isolation devices and the wire.

    extra_runs are (label, code, {'iref': scale, 'tripshift': volts}) for the
    delay line's sensitivities: IREF scaled, or the trip inverter's input moved
    above X by a source in series with its gates. Without them the delay line is
    the netlist's own."""
    wire = net_capacitance(netlist_text, "gomra_column", [f"WL{word}", "SAE", "ISO", "PCHB", "WDE"])
    core = core_wire_loads(["WLCUT", "CUT"])
    access = f"pwl(0 0 {CHAIN_START:.4g} 0 {CHAIN_START + EDGE_S:.4g} {{vdd}})"
    lines = [f"GOMRA model block: sense-enable window, {name}", header.rstrip(),
             f".include {netlist_path}"]
    if decoder:
        lines.append(f".include {ROOT}/spice/gomra_decoder.sp")
    lines += stdcell_include(netlist_text, pdk_root)
    if column_load:
        lines += parallel_copy(netlist_text, "gomra_column", COLUMNS)
        lines += parallel_copy(stdcell_text(netlist_text, pdk_root), "sg13g2_inv_1", COLUMNS)
    else:
        lines += parallel_copy(netlist_text, "gomra_senseamp", COLUMNS)
        lines += parallel_copy(netlist_text, "gomra_outlatch", COLUMNS)
        lines += parallel_copy(netlist_text, "gomra_bitcell", COLUMNS // 2)
    if extra_runs:
        lines += shifted_dline(netlist_text)
    lines += [".param trim0=0 trim1=0 trim2=0 irefscale=1 tripshift=0", OPTIONS, "",
              "* SUPPLIES",
              "vdd VDD 0 {vdd}",
              "vseq VDDSEQ 0 {vdd}",
              "vload VDDLOAD 0 {vdd}",
              f"iiref VDD IREF {{{IREF_AMPS:g}*irefscale}}",
              f"riref VDD IREF {IREF_SHUNT_OHMS:g}",
              "",
              "* SEQUENCER OUTPUTS AND PINS"]
    for net in ("PCH_N", "SEN") + (("WLEN",) if decoder else ()):
        lines += [f"v{net.lower()} {net}_src 0 {access}", f"xbuf_{net.lower()} {net} {net}_src VDDSEQ 0 sg13g2_buf_2"]
    lines += ["vwden WDEN_src 0 0", "xbuf_wden WDEN WDEN_src VDDSEQ 0 sg13g2_buf_2"]
    if decoder:
        for bit in range(4):
            level = "{vdd}" if (word >> bit) & 1 else "0"
            lines += [f"va{bit} A{bit}_src 0 {level}", f"xbuf_a{bit} A{bit} A{bit}_src VDDSEQ 0 sg13g2_buf_2"]
    else:
        lines += [f"vena ENA_src 0 {access}", f"rena ENA_src ENA {SOURCE_OHMS}"]
    lines += ["vrst RST_N_src 0 {vdd}", f"rrst RST_N_src RST_N {SOURCE_OHMS}"]
    for bit in range(3):
        lines += [f"vtrim{bit} TRIM{bit}_src 0 {{trim{bit}*vdd}}", f"rtrim{bit} TRIM{bit}_src TRIM{bit} {SOURCE_OHMS}"]
    wls = " ".join(f"WL{w}" for w in range(WORDS))
    lines += ["", "* BLOCKS"]
    if decoder:
        lines.append(f"xdec A0 A1 A2 A3 WLEN WLCUT ENA {wls} VDD 0 gomra_decoder_ena")
    lines += ["xdwl ENA DWL VDD 0 gomra_dummywl",
              "xctl PCH_N DWL SAE CUT WDEN RST_N PCHB WDE WLCUT VDD 0 gomra_ctrl",
              "xdl IREF DWL SEN TRIM0 TRIM1 TRIM2 RST_N SAE CUT ISO VDD 0 "
              + ("gomra_dline_shifted tripshift={tripshift}" if extra_runs else "gomra_dline"),
              "", "* LOADS"]
    if column_load:
        pins = column_pins(netlist_text)
        nets = {pin: pin for pin in pins}
        nets.update(VDDAR="VDD", VDDPCH="VDD", VDDOUT="VDD", VSS="0")
        if not decoder:
            for w in range(WORDS):
                nets[f"WL{w}"] = "WLOFF"
            lines += ["vwloff WLOFF 0 0"]
        lines += ["vd D_src 0 0", "xbuf_d D D_src VDDSEQ 0 sg13g2_buf_2",
                  f"xcol {' '.join(nets[pin] for pin in pins)} gomra_column_x{COLUMNS}",
                  f"cdout DOUT 0 {COLUMNS * 20e-15:.6g}",
                  f"xdout_load LOAD DOUT VDDLOAD 0 sg13g2_inv_1_x{COLUMNS}",
                  ".ic " + " ".join(f"v(xcol.xc{k}_q)={{vdd*{k % 2}}} v(xcol.xc{k}_qb)={{vdd*{1 - k % 2}}}"
                                    for k in range(WORDS))]
    else:
        if decoder:
            lines += [f"xwl0 VDD VDD WL{word} VDD 0 gomra_bitcell_x{COLUMNS // 2}",
                      f"xwl1 VDD VDD WL{word} VDD 0 gomra_bitcell_x{COLUMNS // 2}",
                      f"cwl WL{word} 0 {COLUMNS * wire[f'WL{word}']:.6g}",
                      ".ic v(xwl0.q)=0 v(xwl0.qb)={vdd} v(xwl1.q)={vdd} v(xwl1.qb)=0"]
        lines += [f"xsa VDD VDD SAE ISO PCHB SO SOB VDD 0 gomra_senseamp_x{COLUMNS}",
                  f"xol SO SOB SAE RST_N DOUT VDD 0 gomra_outlatch_x{COLUMNS}",
                  f"cdout DOUT 0 {COLUMNS * 20e-15:.6g}",
                  f"csae SAE 0 {COLUMNS * wire['SAE']:.6g}",
                  f"ciso ISO 0 {COLUMNS * wire['ISO']:.6g}",
                  f"cpchb PCHB 0 {COLUMNS * wire['PCHB']:.6g}",
                  f"cwde WDE 0 {COLUMNS * wire['WDE']:.6g}"]
    lines += [f"cwlcut WLCUT 0 {core['WLCUT']:.6g}", f"ccut CUT 0 {core['CUT']:.6g}"]
    lines += list(nodesets)
    saved = (f"v(wl{word}) " if decoder else "") + "v(dwl) v(sae) v(iso)"
    lines += ["", ".control", f"save {saved}", "set wr_singlescale", "set wr_vecnames"]
    runs = [(code, code, {}) for code in codes] + list(extra_runs)
    for label, code, changes in runs:
        settings = {"trim0": code & 1, "trim1": (code >> 1) & 1, "trim2": (code >> 2) & 1,
                    "irefscale": changes.get("iref", 1), "tripshift": changes.get("tripshift", 0)}
        lines += [f"alterparam {key}={value:.6g}" for key, value in settings.items()]
        lines += ["reset", f"tran {CHAIN_STEP:.3g} {(stops or {}).get(label, CHAIN_STOP):.4g}",
                  f"wrdata {name}{label}.dat {saved}", "rusage totiter", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_nodesets(deck, folder, name):
    """Node voltages of a deck's operating point as .nodeset lines, so that the
    runs that follow converge by Newton alone rather than by gmin stepping."""
    body = deck.split("\n.control\n")[0]
    op_deck = body + "\n.control\nop\nset wr_vecnames\nwrdata " + name + ".dat all\nrusage totiter\nquit\n.endc\n.end\n"
    used = iterations(run_deck(op_deck, folder, name))
    values = read_columns(pathlib.Path(folder) / f"{name}.dat")
    nodes = [f"v({node})={volts[0]:.6g}" for node, volts in values.items()
             if not node.startswith("i(") and "#" not in node]
    if not nodes:
        raise BlockError(f"{name}: the operating point holds no node voltages")
    return [".nodeset " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8)], used


def chain_edges(folder, name, vdd, codes, word, decoder):
    """{code: (table, WL, DWL, SAE)} with the 50% rising crossings in seconds; WL is
    None without the decoder. A missing edge fails."""
    half = vdd / 2
    out = {}
    for code in codes:
        path = pathlib.Path(folder) / f"{name}{code}.dat"
        table = read_table(path)
        time = column(table, "time")
        found = []
        for net in ((f"wl{word}",) if decoder else ()) + ("dwl", "sae"):
            t = post.crossing(time, column(table, net), half, "rise", CHAIN_START, time[-1])
            if t is None:
                raise BlockError(f"{path}: {net.upper()} does not rise")
            found.append(t)
        out[code] = (table,) + ((tuple(found)) if decoder else (None,) + tuple(found))
    return out


def window_params(header, netlist_path, netlist_text, vdd, folder, pdk_root):
    """Wordline to SAE window at every code, and the wordline and ISO waveforms.

    The whole path with the drawn column's loads runs at code 0; the delay line
    alone runs at every code, and its change from code 0 is added. The wordline
    waveform is kept up to SAE of the code-0 run, where SAE also starts to cut the
    wordline, and held at its last value after."""
    word = heaviest_word(netlist_text)
    used = 0
    full = chain_deck(header, netlist_path, netlist_text, pdk_root, [0], word, True, True, "path")
    used += iterations(run_deck(full, folder, "path"))
    table, t_wl, t_dwl, t_sae = chain_edges(folder, "path", vdd, [0], word, True)[0]

    extra = [(f"iref{code}", code, {"iref": 1 + IREF_STEP}) for code in SENSITIVITY_CODES]
    extra += [(f"trip{code}", code, {"tripshift": TRIP_STEP_V}) for code in SENSITIVITY_CODES]
    line = chain_deck(header, netlist_path, netlist_text, pdk_root, range(CODES), word, False, False, "line",
                      extra_runs=extra)
    nodesets, op_used = operating_nodesets(line, folder, "line_op")
    # Each run ends soon after SAE, so a step of 0.6 code-0 windows per code covers the window
    code0 = t_sae - t_wl
    stops = {}
    for label, code in [(c, c) for c in range(CODES)] + [(label, code) for label, code, _ in extra]:
        stops[label] = CHAIN_START + LINE_STOP_MARGIN + code0 * (1 + LINE_STOP_STEP * code)
    line = chain_deck(header, netlist_path, netlist_text, pdk_root, range(CODES), word, False, False, "line",
                      nodesets, stops, extra_runs=extra)
    used += op_used + iterations(run_deck(line, folder, "line"))
    labels = list(range(CODES)) + [label for label, _, _ in extra]
    delays = {label: t_s - t_d for label, (_, _, t_d, t_s) in
              chain_edges(folder, "line", vdd, labels, word, False).items()}

    # Window against the ramp current and the trip level, linear between the codes
    per_current = {c: (delays[f"iref{c}"] - delays[c]) / math.log1p(IREF_STEP) for c in SENSITIVITY_CODES}
    per_level = {c: -(delays[f"trip{c}"] - delays[c]) / TRIP_STEP_V for c in SENSITIVITY_CODES}
    low, high = SENSITIVITY_CODES
    ramp = []
    for code in range(CODES):
        share = (code - low) / (high - low)
        ramp.append({"per_current": per_current[low] + share * (per_current[high] - per_current[low]),
                     "per_level": per_level[low] + share * (per_level[high] - per_level[low])})
    windows = [(t_sae - t_wl) + delays[code] - delays[0] for code in range(CODES)]
    if any(later <= earlier for earlier, later in zip(windows, windows[1:])):
        raise BlockError("the window does not grow with the code")

    time = np.array(column(table, "time"))
    wl = np.array(column(table, f"wl{word}"))
    iso = np.array(column(table, "iso"))
    keep = time <= t_sae
    wordline = (np.append(time[keep] - t_wl, 1.0), np.append(wl[keep], value_at(list(time), list(wl), t_sae)))
    return {"windows": windows, "wl_dwl": t_dwl - t_wl, "wl_at": t_wl, "wordline": wordline,
            "isolation_gate": (time - t_sae, iso), "word": word, "ramp": ramp, "iterations": used}


# WINDOW SPREAD
RAMP_PROBE_V = 0.002
TRIP_SWEEP_STEP = 0.002
SKEW_SEEDS = range(1, 11)
SKEW_MARGIN = 0.1e-9


def ramp_devices(netlist_text):
    """Devices of the delay line that set the ramp: the mirror (gate on IREF) and
    the trip inverter (gate on X)."""
    chosen = [d for d in mos_devices(netlist_text, "gomra_dline") if d["nodes"][1].upper() in ("IREF", "X")]
    gates = {d["nodes"][1].upper() for d in chosen}
    if gates != {"IREF", "X"}:
        raise BlockError("gomra_dline has no mirror on IREF or no trip inverter on X")
    return chosen


def dline_copies(header, netlist_path, netlist_text, models, variants, tail):
    lines = ["GOMRA model block: delay-line ramp sensitivity", header.rstrip(), f".include {netlist_path}"]
    lines += mismatch_subckts(models) + ["vdd VDD 0 {vdd}", "vdwl DWL 0 {vdd}", "vsen SEN 0 0",
                                         "vrst RST_N 0 {vdd}", "vtrim TRIM 0 0", "vxs XS 0 {vdd}"]
    dline = subckt_lines(netlist_text, "gomra_dline")
    for k, (device, term, size) in enumerate(variants):
        name = f"line{k}"
        if device is None:
            head = dline[0].split()
            lines += [" ".join(head[:1] + [name] + head[2:])] + dline[1] + [".ends"]
        else:
            lines += perturbed(dline, name, device, term, size)
        lines += [f"iref{k} VDD IREF{k} {IREF_AMPS:g}", f"rref{k} VDD IREF{k} {IREF_SHUNT_OHMS:g}",
                  f"x{k} IREF{k} DWL SEN TRIM TRIM TRIM RST_N SAE{k} CUT{k} ISO{k} VDD 0 {name}",
                  f"vx{k} XS x{k}.x 0"]
    return lines + tail


def ramp_sensitivity(header, netlist_path, netlist_text, vdd, folder):
    """First-order change of the ramp current and of the trip level for one sigma
    of each mismatch term of each ramp device, from operating points with X held
    by a bench source. Returns {'names', 'current' (relative change at the middle
    of the ramp), 'trip' (volts of trip level, up when the trip comes earlier)}."""
    models = models_folder(header)
    coefficients = mismatch_coefficients(models)

    # Trip level of the nominal line: X where LINE crosses VDD/2
    low, high = vdd / 4, vdd
    deck = dline_copies(header, netlist_path, netlist_text, models, [(None, None, 0.0)], [
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vxs {low:.6g} {high:.6g} {TRIP_SWEEP_STEP:g}", "wrdata trip.dat v(x0.line) i(vx0)",
        "rusage totiter", "quit", ".endc", ".end"])
    used = iterations(run_deck("\n".join(deck) + "\n", folder, "trip"))
    table = read_columns(pathlib.Path(folder) / "trip.dat")
    sweep, line = column(table, "v-sweep"), column(table, "v(x0.line)")
    trip = post.crossing(sweep, line, vdd / 2, "fall", low, high)
    if trip is None:
        raise BlockError("LINE does not cross VDD/2 as X rises")
    middle = (vdd + trip) / 2

    variants = [(None, None, 0.0)]
    names = []
    for device in ramp_devices(netlist_text):
        w, l = device_size(device)
        kind = "nmos" if device["model"].endswith("nmos") else "pmos"
        for term in MISMATCH_TERMS:
            variants.append((device["name"], term, sigma_of(term, kind, w, l, coefficients)))
            names.append(f"{device['name']}.{term}")
    count = len(variants)
    currents = " ".join(f"i(vx{k})" for k in range(count))
    lines_out = " ".join(f"v(x{k}.line)" for k in range(count))
    tail = [".control", "set wr_vecnames",
            f"alter vxs dc={middle:.6g}", "op", f"wrdata ramp_current.dat {currents}", "rusage totiter",
            f"alter vxs dc={trip:.6g}", "op", f"wrdata ramp_trip.dat {lines_out}", "rusage totiter",
            f"alter vxs dc={trip + RAMP_PROBE_V:.6g}", "op", f"wrdata ramp_gain.dat {lines_out}", "rusage totiter",
            "quit", ".endc", ".end"]
    log = run_deck("\n".join(dline_copies(header, netlist_path, netlist_text, models, variants, tail)) + "\n",
                   folder, "ramp")
    used += last_iterations(log)
    current = read_columns(pathlib.Path(folder) / "ramp_current.dat")
    at_trip = read_columns(pathlib.Path(folder) / "ramp_trip.dat")
    above = read_columns(pathlib.Path(folder) / "ramp_gain.dat")
    nominal_current = column(current, "i(vx0)")[0]
    if nominal_current <= 0:
        raise BlockError("the delay line draws no ramp current from X")
    gain = (column(above, "v(x0.line)")[0] - column(at_trip, "v(x0.line)")[0]) / RAMP_PROBE_V
    if gain >= 0:
        raise BlockError("LINE does not fall as X rises at the trip")
    relative, shift = [], []
    for k in range(1, count):
        relative.append(column(current, f"i(vx{k})")[0] / nominal_current - 1)
        shift.append((column(at_trip, f"v(x{k}.line)")[0] - column(at_trip, "v(x0.line)")[0]) / -gain)
    return {"names": names, "current": relative, "trip": shift, "trip_level": trip, "iterations": used}


def last_iterations(log):
    """Iterations of a deck whose analyses run without reset, so that the count adds up."""
    counts = [int(float(line.partition("=")[2])) for line in log.splitlines()
              if line.partition("=")[0].strip() == "Total iterations"]
    if not counts:
        raise BlockError("the log holds no iteration count")
    return counts[-1]


def ramp_sigma(sensitivity, ramp):
    """Spread of the delay line's window at each code (seconds): each mismatch term
    moves the ramp current and the trip level, and the window follows by its slopes
    against both."""
    sigma = []
    for slopes in ramp:
        moves = [slopes["per_current"] * current + slopes["per_level"] * level
                 for current, level in zip(sensitivity["current"], sensitivity["trip"])]
        sigma.append(math.sqrt(sum(m * m for m in moves)))
    return sigma


def skew_spread(header, netlist_path, netlist_text, window, folder, pdk_root, seeds=SKEW_SEEDS):
    """Spread of the wordline to DWL delay under mismatch (seconds), from a
    fixed-seed sample set of the decoder and dummy wordline with their loads, run
    through the kit's mismatch library until DWL has risen."""
    word = window["word"]
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M)[1])
    stop = {0: window["wl_at"] + window["wl_dwl"] + SKEW_MARGIN + max(0.0, -window["wl_dwl"])}
    deck = chain_deck(header, netlist_path, netlist_text, pdk_root, [0], word, True, False, "skew")
    nodesets, used = operating_nodesets(deck, folder, "skew_op")
    skews = []
    for seed in seeds:
        deck = chain_deck(mismatch_header(header, seed), netlist_path, netlist_text, pdk_root, [0], word,
                          True, False, f"skew{seed}_", nodesets, stop)
        used += iterations(run_deck(deck, folder, f"skew{seed}"))
        skews.append(dwl_skew(pathlib.Path(folder) / f"skew{seed}_0.dat", vdd, word))
    return {"sigma": float(np.std(skews, ddof=1)), "skews": skews, "seeds": list(seeds), "iterations": used}


def dwl_skew(path, vdd, word):
    table = read_table(path)
    time = column(table, "time")
    edges = [post.crossing(time, column(table, net), vdd / 2, "rise", CHAIN_START, time[-1])
             for net in (f"wl{word}", "dwl")]
    if None in edges:
        raise BlockError(f"{path}: the wordline or DWL does not rise")
    return edges[1] - edges[0]


def point_params(header_text, netlist_path, netlist_text, vdd, temp, folder, pdk_root=None):
    """Every block figure of the model at one supply and temperature point, but the
    wordline to DWL spread (skew_spread), which is sampled at one point only."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = pathlib.Path(folder)
    header = point_header(header_text, vdd, temp)
    cell = cell_tables(header, netlist_path, netlist_text, vdd, folder)
    iso = isolation_table(header, netlist_path, netlist_text, vdd, folder)
    caps = column_caps(header, netlist_path, netlist_text, iso, folder, pdk_root)
    window = window_params(header, netlist_path, netlist_text, vdd, folder, pdk_root)
    ramp = ramp_sensitivity(header, netlist_path, netlist_text, vdd, folder)
    used = sum(part["iterations"] for part in (cell, iso, caps, window, ramp))
    return {"vdd": vdd, "temp": temp, "header": header, "cell": cell, "isolation": iso, "caps": caps, **window,
            "ramp_sigma": ramp_sigma(ramp, window["ramp"]), "ramp_terms": ramp, "iterations": used}


# SENSE AMPLIFIER
OFFSET_TERM_SHARE = 0.01      # each term is moved by a hundredth of its sigma, so the latch stays linear
OFFSET_INPUT_V = 1e-4         # reference input split
OFFSET_READ_V = 0.01          # latch split at which the copies are compared
OFFSET_LINEARITY = 0.1        # twice the input must give twice the latch split within this share
SA_RELEASE = 0.3e-9
SA_SPLIT = (0.5e-9, 1.0e-9)
SA_ENABLE = 1.1e-9
SA_STOP = 2.0e-9


def amplifier_deck(header, netlist_path, netlist_text, models, variants, caps, inputs):
    """Copies of the sense amplifier with its output latch (the next stage) and the
    drawn column's bitline capacitance, each with its own bitlines. Precharge is
    released at 0.3 ns, a bench current pulse builds the input split from 0.5 to
    1.0 ns, and SAE rises at 1.1 ns with a 100 ps edge through 1 kOhm, as in the
    sense-amplifier offset bench. ISO follows SAE out of reset, so it takes SAE's source."""
    amplifier = subckt_lines(netlist_text, "gomra_senseamp")
    lines = ["GOMRA model block: sense-amplifier offset sensitivities", header.rstrip(),
             f".include {netlist_path}"] + mismatch_subckts(models) + [
        "vdd VDD 0 {vdd}",
        f"vpchb PCHB_src 0 pwl(0 0 {SA_RELEASE:.4g} 0 {SA_RELEASE + EDGE_S:.4g} {{vdd}})",
        f"vsae SAE_src 0 pwl(0 0 {SA_ENABLE:.4g} 0 {SA_ENABLE + EDGE_S:.4g} {{vdd}})",
        "vrst RST_src 0 {vdd}"]
    pulse_width = SA_SPLIT[1] - SA_SPLIT[0]
    for k, (device, term, size) in enumerate(variants):
        name = f"amp{k}"
        if device is None:
            head = amplifier[0].split()
            lines += [" ".join(head[:1] + [name] + head[2:])] + amplifier[1] + [".ends"]
        else:
            lines += perturbed(amplifier, name, device, term, size)
        split = inputs[k]
        # The pulse draws the split from one bitline: its charge over the line's capacitance
        amps = abs(split) * caps["bl"] / pulse_width
        line = "BL" if split > 0 else "BLB"
        lines += [f"cbl{k} BL{k} 0 {caps['bl']:.6g}", f"cblb{k} BLB{k} 0 {caps['blb']:.6g}"]
        # Every copy has its own source resistors, so that each sees the same edges
        lines += [f"rpchb{k} PCHB_src PCHB{k} {SOURCE_OHMS}", f"rsae{k} SAE_src SAE{k} {SOURCE_OHMS}",
                  f"rrst{k} RST_src RST_N{k} {SOURCE_OHMS}",
                  f"xsa{k} BL{k} BLB{k} SAE{k} SAE{k} PCHB{k} SO{k} SOB{k} VDD 0 {name}",
                  f"xol{k} SO{k} SOB{k} SAE{k} RST_N{k} DOUT{k} VDD 0 gomra_outlatch",
                  f"cdout{k} DOUT{k} 0 20f",
                  f".ic v(BL{k})={{vdd}} v(BLB{k})={{vdd}}",
                  f"rbl{k} VDD BL{k} 1e12", f"rblb{k} VDD BLB{k} 1e12"]
        if split:
            lines.append(f"isplit{k} {line}{k} 0 pwl(0 0 {SA_SPLIT[0]:.4g} 0 {SA_SPLIT[0] + 10e-12:.4g} {amps:.6g} "
                         f"{SA_SPLIT[1]:.4g} {amps:.6g} {SA_SPLIT[1] + 10e-12:.4g} 0)")
    saved = " ".join(f"v(so{k}) v(sob{k}) v(bl{k}) v(blb{k})" for k in range(len(variants)))
    lines += [".control", f"save {saved}", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {SA_STOP:.4g}", f"wrdata amplifier.dat {saved}", "rusage totiter",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_sigma(header, netlist_path, netlist_text, caps, folder):
    """Input offset sigma of the sense amplifier (volts) from first-order
    sensitivities. Every copy follows the same large-signal path through SAE, and
    they differ only in small ones: one copy gets a 0.1 mV input split, one 0.2 mV,
    one none, and each other one device moved by a hundredth of a sigma in one
    mismatch term. Where the 0.1 mV copy's latch split, less that of the copy with
    no input, reaches 10 mV, still in the linear part of the regeneration, each
    term's latch split over the 0.1 mV copy's gives its input-referred offset.
    caps holds the bitline capacitance of the drawn column."""
    models = models_folder(header)
    coefficients = mismatch_coefficients(models)
    variants = [(None, None, 0.0), (None, None, 0.0), (None, None, 0.0)]
    inputs = [OFFSET_INPUT_V, 2 * OFFSET_INPUT_V, 0.0]
    names = []
    for device in mos_devices(netlist_text, "gomra_senseamp"):
        w, l = device_size(device)
        kind = "nmos" if device["model"].endswith("nmos") else "pmos"
        for term in MISMATCH_TERMS:
            variants.append((device["name"], term, OFFSET_TERM_SHARE * sigma_of(term, kind, w, l, coefficients)))
            inputs.append(0.0)
            names.append(f"{device['name']}.{term}")
    deck = amplifier_deck(header, netlist_path, netlist_text, models, variants, caps, inputs)
    used = iterations(run_deck(deck, folder, "amplifier"))
    table = read_table(pathlib.Path(folder) / "amplifier.dat")
    time = column(table, "time")
    latch = [np.array(column(table, f"so{k}")) - np.array(column(table, f"sob{k}")) for k in range(len(variants))]
    split = [value_at(time, column(table, f"bl{k}"), SA_ENABLE) - value_at(time, column(table, f"blb{k}"), SA_ENABLE)
             for k in range(2)]
    if not all(abs(s) > 0 for s in split):
        raise BlockError("the reference copies build no input split")

    # The output latch loads SO and SOB unequally, so the copy with no input is the zero
    zero = latch[2]
    reference = np.abs(latch[0] - zero)
    crossing = post.crossing(time, list(reference), OFFSET_READ_V, "rise", SA_ENABLE, SA_STOP)
    if crossing is None:
        raise BlockError("the reference copy's latch does not reach 10 mV")
    at = lambda k: value_at(time, list(latch[k] - zero), crossing)  # noqa: E731
    gain = at(0) / split[0]
    if abs(at(1) / split[1] / gain - 1) > OFFSET_LINEARITY:
        raise BlockError(f"the latch is not linear at 10 mV: gains {gain:.4g} and {at(1) / split[1]:.4g}")
    largest = max(abs(value_at(time, list(latch[k]), crossing)) for k in range(len(variants)))
    if largest > 6 * OFFSET_READ_V:
        raise BlockError(f"a copy's latch split is {largest * 1e3:.0f} mV, past its linear part")
    offsets = [-at(k) / gain / OFFSET_TERM_SHARE for k in range(3, len(variants))]
    return {"sigma": math.sqrt(sum(o * o for o in offsets)), "names": names, "offsets": offsets,
            "systematic": -value_at(time, list(zero), crossing) / gain, "read_at": crossing, "iterations": used}


def noise_sigma(header, netlist_path, netlist_text, caps, vdd, folder):
    """Sense-node noise estimate (volts rms) from .noise of the sense amplifier with
    its output latch, isolation devices on and tail off, the bitlines holding the
    drawn column's capacitance at VDD through 1 GOhm: the noise of the SO - SOB
    difference from 1 MHz to 100 GHz, which is what the latch samples when ISO
    opens the isolation devices. ngspice has no periodic noise analysis and its
    devices are silent in transient, so the regeneration's own noise is not in it."""
    lines = ["GOMRA model block: sense-node noise", header.rstrip(), f".include {netlist_path}",
             "vdd VDD 0 {vdd}", "vpchb PCHB 0 {vdd}", "vsae SAE 0 0", "vrst RST_N 0 {vdd}",
             "vlevel LEVEL 0 {vdd} ac 1",
             "rbl LEVEL BL 1e9", "rblb VDD BLB 1e9",
             f"cbl BL 0 {caps['bl']:.6g}", f"cblb BLB 0 {caps['blb']:.6g}",
             "xsa BL BLB SAE SAE PCHB SO SOB VDD 0 gomra_senseamp",
             "xol SO SOB SAE RST_N DOUT VDD 0 gomra_outlatch", "cdout DOUT 0 20f",
             ".control", "noise v(so,sob) vlevel dec 20 1e6 1e11", "setplot noise2",
             "set wr_vecnames", "wrdata noise.dat onoise_total", "rusage totiter", "quit", ".endc", ".end"]
    used = iterations(run_deck("\n".join(lines) + "\n", folder, "noise"))
    values = read_columns(pathlib.Path(folder) / "noise.dat")
    total = column(values, "onoise_total")[-1]
    if not total > 0:
        raise BlockError("the noise analysis gives no output noise")
    return {"sigma": float(total), "iterations": used}
