#!/usr/bin/env python3
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import split_model as model  # noqa: E402

sys.path.insert(0, str(blocks.ROOT / "benches"))
import sweep  # noqa: E402

STDCELLS = ("sg13g2_inv_1", "sg13g2_buf_2")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
            pathlib.Path(os.environ["SIGNOFF_DIR"]), vdd, temp)


def transistor_split(header_text, netlist_path, netlist_text, folder, vdd, code, pdk_root):
    """The read bench (benches/read.sp) at the code through the corner's header and
    netlist. The kit's standard cells come from the netlist when it holds them."""
    stdcells = f"{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    listed = all(f".subckt {cell} " in netlist_text.lower() for cell in STDCELLS)
    text = sweep.assemble(f"(model bench, code {code})", header_text.splitlines(), [netlist_path], pdk_root, code,
                          dropped=(stdcells,) if listed else ())
    return sweep.run_read("read", text, folder, vdd, pdk_root)


def main():
    try:
        header_path, netlist_path, folder, vdd, temp = environment()
        header_text = header_path.read_text()
        netlist_text = netlist_path.read_text()
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

        # MODEL CODE OF THIS PROCESS, AND THE MODEL AT THIS CORNER
        extra = [] if (vdd, temp) in model.POINTS else [(vdd, temp)]
        figures, params, skew = model.evaluate(header_text, netlist_path, folder / "model", model.POINTS, extra)
        code = model.trimmed_code(figures[:len(model.POINTS)])
        compared = min(code, blocks.CODES - 1)
        index = len(model.POINTS) if extra else model.POINTS.index((vdd, temp))
        corner, corner_params = figures[index], params[index]

        # SENSE AMPLIFIER AT THIS CORNER
        offset = blocks.offset_sigma(corner_params["header"], netlist_path, netlist_text, corner_params["caps"],
                                     folder / "amplifier")
        noise = blocks.noise_sigma(corner_params["header"], netlist_path, netlist_text, corner_params["caps"],
                                   vdd, folder / "amplifier")

        # TRANSISTORS
        read = transistor_split(header_text, str(netlist_path), netlist_text, folder / "read", vdd, compared,
                                pdk_root)
    except (BenchError, blocks.BlockError, model.ModelError, sweep.SweepError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # FIGURES
    # The model's split is the lower of BL and BLB reading, on the heaviest wordline;
    # the transistors' is so_split_mv, the least of 16 columns over three reads, both
    # at the sense nodes at SAE 50%
    mean = corner["mean_mv"][compared]
    sigma_cell = corner["sigma_cell_mv"][compared]
    sigma_window = corner["sigma_window_mv"][compared]
    transistors = read["so_split_mv"]
    p_fail = model.fail_probability(mean, sigma_cell, sigma_window, offset["sigma"] * 1e3, noise["sigma"] * 1e3)
    cost = sum(p["iterations"] for p in params) + skew["iterations"] + offset["iterations"] + noise["iterations"]
    lines = {
        "code": code,
        "compared_code": compared,
        "model_split_mv": mean,
        "transistor_split_mv": transistors,
        "split_error_pct": abs(mean - transistors) / transistors * 100,
        "model_bitline_split_mv": corner["bitline_mv"][compared],
        "transistor_bitline_split_mv": read["split_mv"],
        "weakest_split_mv": corner["weakest_mv"][compared],
        "p_fail_bit": p_fail,
        "sigma_cell_mv": sigma_cell,
        "sigma_window_mv": sigma_window,
        "sigma_offset_mv": offset["sigma"] * 1e3,
        "sigma_noise_mv": noise["sigma"] * 1e3,
        "window_ps": corner["window_ps"][compared],
        "transistor_window_ps": read["wl_sae_ps"],
        "skew_sigma_ps": corner["skew_sigma_ps"],
        "model_iterations": cost,
        "read_iterations": read.get("iterations", 0) + read.get("op_iterations", 0),
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    for point in figures[:len(model.POINTS)]:
        print(f"model_bench: {point['vdd']:.2f} V {point['temp']:g} C, weakest split by code (mV): "
              + " ".join(f"{v:.1f}" for v in point["weakest_mv"]), file=sys.stderr)
    if not math.isfinite(p_fail):
        print("model_bench: the failure probability is not a number", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
