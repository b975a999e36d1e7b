#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = "gomra_bitcell"
MIN_W_UM = 0.15
MIN_L_UM = 0.13
VDS_LINEAR = 0.05  # drain bias of the threshold and k' sweeps, V

# Sizing rules, checked with the equations at the corners below
ACCESS = (0.15, 0.5)    # long, so the read current suits the trimmed sense window
PULLUP = (0.15, 0.5)    # as long as the access device, so the write level holds
PULLDOWN_WIDTHS = [round(0.15 + 0.05 * step, 2) for step in range(18)]
READ_CORNERS = ["fs_1v08_85", "ff_1v32_85"]
WRITE_CORNERS = ["sf_1v08_m40"]
READ_RISE_SHARE = 0.5   # dV at most this share of VTn
WRITE_LEVEL_SHARE = 0.5  # V_Q at most this share of VTn


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    w: float  # um
    l: float  # um

    def __post_init__(self):
        for name, value, least in (("width", self.w, MIN_W_UM), ("length", self.l, MIN_L_UM)):
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise SizingError(f"device {name} {value!r} is not a number")
            if value <= 0:
                raise SizingError(f"device {name} {value} um must be positive")
            if value < least - 1e-9:
                raise SizingError(f"device {name} {value} um is below the kit minimum of {least} um")

    @property
    def ratio(self):
        return self.w / self.l

    def __str__(self):
        return f"{self.w:g}/{self.l:g} um"


@dataclass(frozen=True)
class Parameters:
    vdd: float
    vtn: float
    vtp: float      # magnitude
    vdsatn: float
    vdsatp: float   # magnitude
    mobility_ratio: float  # k'p of the pull-up over k'n of the access
    pulldown_gain: float = 1.0  # k'n of the pull-down over k'n of the access


@dataclass(frozen=True)
class Cell:
    pulldown: Device
    access: Device
    pullup: Device


# LECTURE EQUATIONS

def cell_ratio(pulldown, access):
    return pulldown.ratio / access.ratio


def pullup_ratio(pullup, access):
    return pullup.ratio / access.ratio


def effective_cell_ratio(pulldown, access, params):
    return cell_ratio(pulldown, access) * params.pulldown_gain


def read_rise(cr, params):
    """Rise dV of the 0 node in a read: pull-down linear, access velocity saturated."""
    if not cr > 0:
        raise SizingError(f"cell ratio {cr} must be positive")
    overdrive = params.vdd - params.vtn
    vdsat = params.vdsatn
    root = math.sqrt(vdsat ** 2 * (1 + cr) + cr ** 2 * overdrive ** 2)
    return (vdsat + cr * overdrive - root) / cr


def write_level(pr, params):
    """Level V_Q of the 1 node in a write: access linear, pull-up velocity saturated."""
    if not pr > 0:
        raise SizingError(f"pull-up ratio {pr} must be positive")
    overdrive = params.vdd - params.vtn
    pullup = (params.vdd - params.vtp) * params.vdsatp - params.vdsatp ** 2 / 2
    radicand = overdrive ** 2 - 2 * params.mobility_ratio * pr * pullup
    if radicand < 0:
        raise SizingError(f"pull-up ratio {pr:.3f} is too strong: the access device can't pull the node down")
    return overdrive - math.sqrt(radicand)


# PARAMETER EXTRACTION

def linear_threshold(vgs, ids, vds):
    """Threshold by extrapolation of the linear-region current at its largest slope."""
    slopes = [(ids[k + 1] - ids[k - 1]) / (vgs[k + 1] - vgs[k - 1]) for k in range(1, len(vgs) - 1)]
    best = max(range(len(slopes)), key=slopes.__getitem__)
    point = best + 1
    if slopes[best] <= 0:
        raise SizingError("the linear sweep has no rising current")
    return vgs[point] - ids[point] / slopes[best] - vds / 2


def device_parameters(vdd, vgs, ids_linear, ids_saturated, ratio, vds=VDS_LINEAR):
    """VT, k' and VDSAT of the unified model from one device's sweeps (magnitudes).

    VT comes from the linear sweep, k' from the linear current at VGS = VDD,
    and VDSAT from the current at VGS = VDS = VDD with channel-length
    modulation left out, as the lecture's equations leave it out.
    """
    vt = linear_threshold(vgs, ids_linear, vds)
    overdrive = vdd - vt
    if overdrive <= vds:
        raise SizingError(f"threshold {vt:.3f} V leaves no overdrive at {vdd} V")
    k_prime = ids_linear[-1] / (ratio * (overdrive * vds - vds ** 2 / 2))
    radicand = overdrive ** 2 - 2 * ids_saturated / (k_prime * ratio)
    vdsat = overdrive - math.sqrt(radicand) if radicand > 0 else overdrive
    return vt, k_prime, vdsat


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def spice_init(kit):
    lines = ["set num_threads=1"]
    text = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    for match in re.finditer(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.M):
        path = match[1].replace("$PDK_ROOT", str(kit.parent)).replace("$PDK", "ihp-sg13g2")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def extraction_deck(kit, process, vdd, temp, devices):
    """Each device alone, source and bulk at 0: a linear sweep of VGS, then VGS = VDS = VDD."""
    step = vdd / 240
    lines = ["* bitcell device parameters", f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
             f".temp {temp}"]
    control = [".control", "set wr_singlescale"]
    saturation = ["op"]
    for name, (model, device) in devices.items():
        sign = 1 if model == "nmos" else -1
        lines += [f"x{name} d{name} g{name} 0 0 sg13_lv_{model} w={device.w}u l={device.l}u",
                  f"vd{name} d{name} 0 {sign * VDS_LINEAR}", f"vg{name} g{name} 0 0"]
        control += [f"dc vg{name} 0 {sign * vdd} {sign * step}", f"wrdata {name}.dat {-sign}*i(vd{name})"]
        saturation[:0] = [f"alter vd{name} dc={sign * vdd}", f"alter vg{name} dc={sign * vdd}"]
        saturation.append(f"print {-sign}*i(vd{name})")
    control += saturation + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_columns(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            rows.append([float(word) for word in line.split()])
    if len(rows) < 5:
        raise SizingError(f"{path} holds too few points")
    return [abs(row[0]) for row in rows], [row[1] for row in rows]


def extract(process, vdd, temp, cell):
    """Run ngspice at the corner on the three geometries of the cell."""
    kit = kit_root()
    devices = {"access": ("nmos", cell.access), "pulldown": ("nmos", cell.pulldown), "pullup": ("pmos", cell.pullup)}
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(spice_init(kit))
        (folder / "extract.sp").write_text(extraction_deck(kit, process, vdd, temp, devices))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        result = subprocess.run(["ngspice", "-b", "extract.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=120)
        log = result.stdout + result.stderr
        saturated = re.findall(r"^\s*-?1\*i\(vd\w+\)\s*=\s*(\S+)", log, re.M)
        if result.returncode != 0 or len(saturated) != len(devices) or re.search(r"^\s*error", log, re.I | re.M):
            raise SizingError(f"ngspice failed on the extraction deck at mos_{process}:\n{log[-2000:]}")
        fitted = {}
        for (name, (_, device)), current in zip(devices.items(), saturated):
            vgs, ids = read_columns(folder / f"{name}.dat")
            fitted[name] = device_parameters(vdd, vgs, ids, float(current), device.ratio)
    vtn, k_access, vdsatn = fitted["access"]
    _, k_pulldown, _ = fitted["pulldown"]
    vtp, k_pullup, vdsatp = fitted["pullup"]
    return Parameters(vdd=vdd, vtn=vtn, vtp=vtp, vdsatn=vdsatn, vdsatp=vdsatp,
                      mobility_ratio=k_pullup / k_access, pulldown_gain=k_pulldown / k_access)


# CELL NETLIST

def parse_size(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|m)?", text, re.I)
    if not match:
        raise SizingError(f"size {text!r} can't be read")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match[2] and match[2].lower()]
    return float(match[1]) * scale


def read_cell(path):
    """Sizes of the six devices of gomra_bitcell, found by their connections."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"netlist {path} is missing")
    lines = path.read_text().replace("\n+", " ").split("\n")
    body = None
    devices = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            body = []
        elif body is not None and words and words[0].lower() == ".ends":
            break
        elif body is not None and words and words[0][0].lower() == "x" and len(words) >= 6:
            model = words[5].lower()
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if "w" not in sizes or "l" not in sizes:
                    raise SizingError(f"{words[0]} in {path} has no w or l")
                nodes = [node.lower() for node in words[1:5]]
                devices.append((model, nodes, Device(parse_size(sizes["w"]), parse_size(sizes["l"]))))
    if body is None:
        raise SizingError(f"{path} has no subcircuit {CELL}")
    roles = {}
    for model, (drain, gate, source, _), device in devices:
        ends = {drain, source}
        if model == "sg13_lv_pmos" and "vddar" in ends:
            roles[f"pullup_{(ends - {'vddar'}).pop()}"] = device
        elif model == "sg13_lv_nmos" and gate == "wl":
            roles[f"access_{(ends - {'bl', 'blb'}).pop()}"] = device
        elif model == "sg13_lv_nmos" and "vss" in ends:
            roles[f"pulldown_{(ends - {'vss'}).pop()}"] = device
    wanted = ["pulldown_q", "pulldown_qb", "access_q", "access_qb", "pullup_q", "pullup_qb"]
    missing = [role for role in wanted if role not in roles]
    if missing or len(devices) != 6:
        raise SizingError(f"{CELL} in {path} does not read as a 6T cell (missing {', '.join(missing) or 'none'}, "
                          f"{len(devices)} devices)")
    return roles


def bench_cell(roles):
    """The devices that the ratio bench works: the read rises QB, the write pulls Q."""
    read = Cell(roles["pulldown_qb"], roles["access_qb"], roles["pullup_q"])
    write = Cell(roles["pulldown_q"], roles["access_q"], roles["pullup_q"])
    return read, write


# CORNERS

def corner_table():
    text = (ROOT / "signoff/gomra.limits.toml").read_text()
    return {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}


def corner_from_environment():
    try:
        return (os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise SizingError(f"no --corner given and {error.args[0]} is not set") from None
    except ValueError as error:
        raise SizingError(f"corner from the environment can't be read: {error}") from None


def named_corner(name):
    table = corner_table()
    if name not in table:
        raise SizingError(f"corner {name} is not in signoff/gomra.limits.toml")
    corner = table[name]
    return name, corner["process"], float(corner["vdd"]), float(corner["temp"])


# REPORTS

def header(corner, read, write):
    name, process, vdd, temp = corner
    print(f"sizing at {name} (mos_{process}, {vdd:g} V, {temp:g} C): pull-down {read.pulldown}, "
          f"access {read.access}, pull-up {write.pullup}")


def equation_figures(read, write, params):
    cr = cell_ratio(read.pulldown, read.access)
    pr = pullup_ratio(write.pullup, write.access)
    return {
        "vtn_mv": params.vtn * 1e3,
        "vtp_mv": params.vtp * 1e3,
        "vdsatn_mv": params.vdsatn * 1e3,
        "vdsatp_mv": params.vdsatp * 1e3,
        "mobility_ratio": params.mobility_ratio,
        "pulldown_gain": params.pulldown_gain,
        "cell_ratio": cr,
        "cell_ratio_effective": cr * params.pulldown_gain,
        "pullup_ratio": pr,
        "dv_read_eq_mv": read_rise(cr * params.pulldown_gain, params) * 1e3,
        "vq_write_eq_mv": write_level(pr, params) * 1e3,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


# RATIO BENCH

SIMULATED = {"dv_read": "dv_read_sim_mv", "vq_write": "vq_write_sim_mv"}


def deck_figures(path, names):
    """Measures of the ratio deck as ngspice printed them in its log."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)", path.read_text(errors="replace"), re.M):
        if match[1].lower() in names:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SizingError(f"{match[1]} in {path} is not a number: {match[2]!r}")
            found[match[1].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"{path} has no {', '.join(missing)}: the ratio deck did not finish")
    return found


def side_by_side(equation, simulation):
    """Equation and simulation in a table, then the figures that the rows judge."""
    rows = [("dv_read", "read rise dV of QB"), ("vq_write", "write level V_Q of Q")]
    print(f"{'':24}{'equation':>10}{'simulation':>12}{'error':>8}")
    figures = {}
    for key, label in rows:
        eq, sim = equation[f"{key}_eq_mv"], simulation[SIMULATED[key]]
        if sim <= 0:
            raise SizingError(f"simulated {label} is {sim:.3g} mV, so the deck did not set up the cell")
        error = (eq - sim) / sim * 100
        print(f"{label + ' (mV)':24}{eq:10.1f}{sim:12.1f}{error:7.1f}%")
        figures[f"{key}_mv"] = sim
        figures[f"{key}_error_pct"] = error
    return figures


def bench(folder):
    folder = Path(folder)
    corner = corner_from_environment()
    read, write = bench_cell(read_cell(folder / "cells.spice"))
    simulation = deck_figures(folder / "run.log", list(SIMULATED.values()))
    params = extract(corner[1], corner[2], corner[3], Cell(read.pulldown, read.access, write.pullup))
    header(corner, read, write)
    equation = equation_figures(read, write, params)
    figures = side_by_side(equation, simulation)
    print_figures(equation | figures)


# SIZE CHOICE

def read_limit(params):
    return READ_RISE_SHARE * params.vtn


def write_limit(params):
    return WRITE_LEVEL_SHARE * params.vtn


def choose(extractor=None):
    """Smallest pull-down whose read rise meets its limit at every read corner."""
    extractor = extractor or (lambda name, cell: extract(*named_corner(name)[1:], cell))
    access, pullup = Device(*ACCESS), Device(*PULLUP)

    pr = pullup_ratio(pullup, access)
    for name in WRITE_CORNERS:
        params = extractor(name, Cell(Device(MIN_W_UM, MIN_L_UM), access, pullup))
        level = write_level(pr, params)
        print(f"write at {name}: PR {pr:.3f}, V_Q {level * 1e3:.1f} mV, limit {write_limit(params) * 1e3:.1f} mV")
        if level > write_limit(params):
            raise SizingError(f"pull-up {pullup} is too strong for a write at {name}")

    for width in PULLDOWN_WIDTHS:
        cell = Cell(Device(width, MIN_L_UM), access, pullup)
        results = []
        for name in READ_CORNERS:
            params = extractor(name, cell)
            cr = effective_cell_ratio(cell.pulldown, access, params)
            results.append((name, cr, read_rise(cr, params), read_limit(params)))
        print(f"pull-down {cell.pulldown}: CR {cell_ratio(cell.pulldown, access):.3f}, " + ", ".join(
            f"effective {cr:.3f}, dV {rise * 1e3:.1f} mV (limit {limit * 1e3:.1f}) at {name}"
            for name, cr, rise, limit in results))
        if all(rise <= limit for _, _, rise, limit in results):
            print(f"chosen: pull-down {cell.pulldown}, access {access}, pull-up {pullup}")
            return cell
    raise SizingError("no pull-down width in the range meets the read rise")


def agrees(cell, roles):
    drawn = {roles[f"{role}_{side}"] for role in ("pulldown", "access", "pullup") for side in ("q", "qb")}
    return drawn == {cell.pulldown, cell.access, cell.pullup}


def default_netlist():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and (Path(folder) / "cells.spice").is_file():
        return Path(folder) / "cells.spice"
    return ROOT / f"build/xschem/{CELL}.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(description="6T bitcell ratios from the read-upset and write equations")
    parser.add_argument("--corner", help="a corner of signoff/gomra.limits.toml (default: from SIGNOFF_*)")
    parser.add_argument("--netlist", type=Path, help=f"SPICE file holding {CELL}")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--bench", action="store_true",
                      help="post command of the ratio bench: equation against the deck in $SIGNOFF_DIR")
    mode.add_argument("--choose", action="store_true", help="choose the sizes and compare them with the netlist")
    args = parser.parse_args(argv)
    try:
        if args.bench:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise SizingError("--bench needs SIGNOFF_DIR, the run folder of the ratio deck")
            bench(folder)
            return 0
        netlist = args.netlist or default_netlist()
        if args.choose:
            cell = choose()
            if not netlist.is_file():
                print(f"no netlist at {netlist} to compare")
                return 0
            same = agrees(cell, read_cell(netlist))
            print(f"the netlist {netlist} {'agrees with' if same else 'differs from'} the chosen sizes")
            return 0 if same else 1
        corner = named_corner(args.corner) if args.corner else corner_from_environment()
        read, write = bench_cell(read_cell(netlist))
        params = extract(corner[1], corner[2], corner[3], Cell(read.pulldown, read.access, write.pullup))
        header(corner, read, write)
        print_figures(equation_figures(read, write, params))
    except (SizingError, OSError, tomllib.TOMLDecodeError, subprocess.TimeoutExpired) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
