#!/usr/bin/env python3
"""Area of the drawn column and an estimate of the whole macro from device footprints."""
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
COLUMNS = 16
NETLISTS = ["build/xschem/*.spice", "spice/gomra_decoder.sp", "spice/gomra_column.sp"]

# name in the datasheet, subcircuit
BLOCKS = [
    ("row decoder and wordline drivers", "gomra_decoder_ena"),
    ("dummy wordline", "gomra_dummywl"),
    ("phase control", "gomra_ctrl"),
    ("delay line", "gomra_dline"),
]

# FOOTPRINT MODEL
# Fitted to the boxes that the kit's Magic generator draws (doc/footprints.tcl), in um.
# Fingers narrower than a contact get wider source and drain ends.
NARROW = 0.3
END, END_NARROW = 0.68, 0.74            # gate edge to the device's edge, both ends together
SPACE, SPACE_NARROW = 0.38, 0.44        # between fingers, contact included
NMOS_HEIGHT, NMOS_LEAST = 0.55, 0.71    # added to the finger width, and the least height
PMOS_HEIGHT = 0.68                      # added to the finger width, which counts as at least NARROW
PMOS_WELL = 0.62                        # n-well past the active, both ends together
MIM_BORDER = 1.2                        # Metal5 around the MIM plate, both sides together

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class AreaError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise AreaError(f"'{text}' is not a SPICE number")
    try:
        value = float(match.group(1))
    except ValueError:
        raise AreaError(f"'{text}' is not a SPICE number") from None
    return value * SUFFIX.get(match.group(2), 1.0)


def mos_box(kind, width, length, fingers):
    """Width and height in um of one generated MOS; width is the whole device's, in um."""
    finger = width / fingers
    narrow = finger < NARROW
    across = fingers * length + (fingers - 1) * (SPACE_NARROW if narrow else SPACE) \
        + (END_NARROW if narrow else END)
    if kind == "nmos":
        return across, max(finger + NMOS_HEIGHT, NMOS_LEAST)
    if kind == "pmos":
        return across + PMOS_WELL, max(finger, NARROW) + PMOS_HEIGHT
    raise AreaError(f"no footprint for a {kind}")


def mim_box(width, length):
    return width + MIM_BORDER, length + MIM_BORDER


# NETLISTS
def parse(text):
    """Subcircuits as {name: [(model, parameters, count)]}; capacitors and resistors of
    estimated wire load are left out."""
    text = re.sub(r"\n\+", " ", text)
    subcircuits, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise AreaError("a .subckt line without a name")
            current = words[1].lower()
            subcircuits[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not plain:
                raise AreaError(f"instance {words[0]} names no model")
            count = int(spice_number(parameters.pop("m", "1")))
            subcircuits[current].append((plain[-1].lower(), parameters, count))
    return subcircuits


def read_netlists(patterns=NETLISTS, root=ROOT):
    subcircuits = {}
    for pattern in patterns:
        paths = sorted(root.glob(pattern))
        if not paths:
            raise AreaError(f"no netlist {pattern}; build with make netlists")
        for path in paths:
            subcircuits.update(parse(path.read_text()))
    return subcircuits


def devices(subcircuits, name, skip=()):
    """Every kit device under a subcircuit as (model, parameters), repeated by count."""
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    found = []
    for model, parameters, count in subcircuits[name]:
        if model in skip:
            continue
        if model.startswith("sg13_lv_") or model == "cap_cmim":
            found += [(model, parameters)] * count
        elif model in subcircuits:
            found += devices(subcircuits, model, skip) * count
        else:
            raise AreaError(f"{name} holds {model}, which is neither a kit device nor a subcircuit")
    return found


def footprint(device):
    model, parameters = device
    try:
        width = spice_number(parameters["w"]) * 1e6
        length = spice_number(parameters["l"]) * 1e6
    except KeyError:
        raise AreaError(f"a {model} without w or l") from None
    if model == "cap_cmim":
        x, y = mim_box(width, length)
    else:
        fingers = int(spice_number(parameters.get("ng", "1")))
        x, y = mos_box(model.removeprefix("sg13_lv_"), width, length, fingers)
    return x * y


# DRAWN COLUMN
def column_outline(log_path):
    """Pitch and the bottom of the array, as the layout script reports them."""
    path = pathlib.Path(log_path)
    if not path.is_file():
        raise AreaError(f"{path} is missing; draw the column first")
    match = re.search(r"^COLUMN pitch (\S+) height (\S+) array from (\S+)$", path.read_text(), re.MULTILINE)
    if not match:
        raise AreaError(f"{path} has no line 'COLUMN pitch ... array from ...'")
    return float(match.group(1)), float(match.group(3))


def gds_box(path):
    """(left, bottom, right, top) of the top cell in um."""
    import klayout.db as db
    if not pathlib.Path(path).is_file():
        raise AreaError(f"{path} is missing; draw the column first")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.left, box.bottom, box.right, box.top


def estimate(subcircuits, box, pitch, array_bottom):
    """Figures of the column and of the whole macro's estimate, in um and um2."""
    left, bottom, right, top = box
    width, height = right - left, top - bottom
    if width <= 0 or height <= 0 or not bottom < array_bottom < top or not 0 < pitch <= width:
        raise AreaError("the column outline does not hold its array")
    periphery = devices(subcircuits, "gomra_column", skip=("gomra_bitcell",))
    periphery_footprint = sum(map(footprint, periphery))
    periphery_area = pitch * (array_bottom - bottom)
    utilisation = periphery_footprint / periphery_area
    array_width = COLUMNS * pitch + (width - pitch)
    blocks = []
    for label, name in BLOCKS:
        found = devices(subcircuits, name)
        mos = sum(footprint(device) for device in found if device[0] != "cap_cmim")
        mim = sum(footprint(device) for device in found if device[0] == "cap_cmim")
        # The MIM plates tile at their own footprint and need no device routing beside them
        blocks.append({"block": label, "devices": len(found), "footprint": mos + mim, "mim": mim,
                       "area": mos / utilisation + mim})
    figures = {
        "column_width": width, "column_height": height, "column_area": width * height,
        "pitch": pitch, "periphery_height": array_bottom - bottom, "periphery_devices": len(periphery),
        "periphery_footprint": periphery_footprint, "periphery_area": periphery_area,
        "utilisation": utilisation, "array_width": array_width, "array_area": array_width * height,
        "blocks": blocks,
    }
    figures["macro_area"] = figures["array_area"] + sum(block["area"] for block in blocks)

    # OUTLINE
    # The decoder's drivers sit on the wordline rows beside the array, the other blocks
    # beside the column periphery; the wider of the two strips sets the macro's width.
    array_height = top - array_bottom
    beside_array = blocks[0]["area"] / array_height
    beside_periphery = sum(block["area"] for block in blocks[1:]) / (array_bottom - bottom)
    figures["strip_width"] = max(beside_array, beside_periphery)
    figures["outline_width"] = array_width + figures["strip_width"]
    figures["outline_area"] = figures["outline_width"] * height
    if not all(math.isfinite(value) for value in (utilisation, figures["macro_area"])):
        raise AreaError("the estimate is not finite")
    return figures


def report(figures):
    f = figures
    lines = [
        f"column drawn: {f['column_width']:.2f} x {f['column_height']:.2f} um, {f['column_area']:.2f} um2, "
        f"pitch {f['pitch']:.2f} um",
        f"column periphery: {f['periphery_devices']} devices, footprint {f['periphery_footprint']:.1f} um2 "
        f"in {f['pitch']:.2f} x {f['periphery_height']:.2f} um = {f['periphery_area']:.1f} um2, "
        f"utilisation {f['utilisation']:.3f}",
        f"{COLUMNS} columns: {f['array_width']:.2f} x {f['column_height']:.2f} um, {f['array_area']:.1f} um2",
    ]
    for block in f["blocks"]:
        mim = f" (MIM {block['mim']:.1f})" if block["mim"] else ""
        lines.append(f"{block['block']}: {block['devices']} devices, footprint {block['footprint']:.1f} um2{mim}, "
                     f"estimate {block['area']:.1f} um2")
    lines.append(f"macro without the sequencer: {f['macro_area']:.0f} um2 of blocks, outline "
                 f"{f['outline_width']:.1f} x {f['column_height']:.2f} um = {f['outline_area']:.0f} um2 "
                 f"(strip beside the array {f['strip_width']:.1f} um)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=str(ROOT / "build/layout/gomra_column.gds"))
    parser.add_argument("--log", default=str(ROOT / "build/layout/magic.log"))
    args = parser.parse_args(argv)
    try:
        pitch, array_bottom = column_outline(args.log)
        figures = estimate(read_netlists(), gds_box(args.gds), pitch, array_bottom)
    except (AreaError, OSError) as error:
        print(f"area: error: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
