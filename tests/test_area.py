import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/area"
sys.path.insert(0, str(ROOT / "doc"))
import area  # noqa: E402

# Boxes of the kit's generator from doc/footprints.tcl: type, finger width, length, fingers, x, y in um
GENERATED = [
    ("nmos", 0.15, 0.13, 1, 0.870, 0.775), ("nmos", 0.3, 0.13, 1, 0.810, 0.850),
    ("nmos", 0.35, 0.13, 1, 0.810, 0.900), ("nmos", 1.0, 0.13, 1, 0.810, 1.550),
    ("nmos", 3.0, 0.13, 1, 0.810, 3.550), ("nmos", 2.0, 0.13, 2, 1.320, 2.550),
    ("nmos", 1.0, 0.13, 4, 2.340, 1.550), ("nmos", 0.15, 0.5, 1, 1.240, 0.710),
    ("nmos", 0.15, 0.5, 16, 15.340, 0.710), ("nmos", 2.0, 1.0, 1, 1.680, 2.550),
    ("nmos", 1.0, 2.0, 1, 2.680, 1.550), ("pmos", 0.15, 0.13, 1, 1.490, 0.980),
    ("pmos", 0.3, 0.13, 1, 1.430, 0.980), ("pmos", 0.6, 0.13, 1, 1.430, 1.280),
    ("pmos", 1.6, 0.13, 2, 1.940, 2.280), ("pmos", 2.0, 0.13, 3, 2.450, 2.680),
    ("pmos", 1.0, 0.5, 1, 1.800, 1.680), ("pmos", 0.15, 0.5, 16, 15.960, 0.920),
]

# Footprints of the case's devices in um2, from the model
NMOS_03 = 0.81 * 0.85
PMOS_06 = 1.43 * 1.28
NMOS_2X2 = 1.32 * 1.55  # 2 um in two fingers of 1 um
NMOS_1 = 0.81 * 1.55
PMOS_03 = 1.43 * 0.98
NMOS_16 = 15.34 * 0.71
NMOS_LONG = 1.68 * 1.55
MIM = 4.4 * 4.4


def case_netlist():
    return area.parse((CASES / "cells.spice").read_text())


# FOOTPRINT MODEL

@pytest.mark.parametrize("kind, finger, length, fingers, x, y", GENERATED)
def test_footprint_follows_the_generator(kind, finger, length, fingers, x, y):
    across, height = area.mos_box(kind, finger * fingers, length, fingers)
    assert across == pytest.approx(x, rel=0.01)
    assert height == pytest.approx(y, rel=0.1)


def test_mim_box():
    assert area.mim_box(3.2, 3.2) == pytest.approx((4.4, 4.4))


def test_spice_numbers():
    assert area.spice_number("0.13u") == pytest.approx(0.13e-6)
    assert area.spice_number("3.2e-6") == pytest.approx(3.2e-6)
    assert area.spice_number("5f") == pytest.approx(5e-15)
    with pytest.raises(area.AreaError):
        area.spice_number("wide")


# KNOWN ANSWER

def test_devices_of_the_case():
    netlist = case_netlist()
    column = area.devices(netlist, "gomra_column")
    assert len(column) == 5
    periphery = area.devices(netlist, "gomra_column", skip=("gomra_bitcell",))
    assert sum(map(area.footprint, periphery)) == pytest.approx(PMOS_06 + 2 * NMOS_2X2)
    assert len(area.devices(netlist, "gomra_dummywl")) == 1


def test_estimate_of_the_case():
    figures = area.estimate(case_netlist(), (-0.2, 0.15, 5.6, 100.0), 5.4, 60.15)
    utilisation = (PMOS_06 + 2 * NMOS_2X2) / (5.4 * 60.0)
    assert figures["column_area"] == pytest.approx(5.8 * 99.85)
    assert figures["utilisation"] == pytest.approx(utilisation)
    assert figures["array_width"] == pytest.approx(16 * 5.4 + 0.4)
    areas = [block["area"] for block in figures["blocks"]]
    assert areas == pytest.approx([2 * NMOS_1 / utilisation, PMOS_03 / utilisation,
                                   NMOS_16 / utilisation, NMOS_LONG / utilisation + MIM])
    assert figures["macro_area"] == pytest.approx((16 * 5.4 + 0.4) * 99.85 + sum(areas))
    strip = max(areas[0] / (100.0 - 60.15), sum(areas[1:]) / 60.0)
    assert figures["outline_area"] == pytest.approx((16 * 5.4 + 0.4 + strip) * 99.85)


def test_outline_from_the_layout_log():
    assert area.column_outline(CASES / "magic_good.log") == (5.4, 60.0)


# BROKEN INPUTS

def test_log_without_outline_fails():
    with pytest.raises(area.AreaError):
        area.column_outline(CASES / "magic_cut.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.column_outline(tmp_path / "magic.log")


def test_unknown_model_fails():
    with pytest.raises(area.AreaError, match="nand2_mystery"):
        area.devices(area.parse((CASES / "unknown.spice").read_text()), "gomra_ctrl")


def test_missing_block_fails():
    netlist = case_netlist()
    del netlist["gomra_dline"]
    with pytest.raises(area.AreaError, match="gomra_dline"):
        area.estimate(netlist, (-0.2, 0.15, 5.6, 100.0), 5.4, 60.15)


def test_array_outside_the_column_fails():
    with pytest.raises(area.AreaError):
        area.estimate(case_netlist(), (-0.2, 0.15, 5.6, 100.0), 5.4, 120.0)


def test_device_without_length_fails():
    with pytest.raises(area.AreaError):
        area.footprint(("sg13_lv_nmos", {"w": "1u"}))


def test_main_without_a_drawn_column_fails(tmp_path):
    assert area.main(["--log", str(tmp_path / "magic.log"), "--gds", str(tmp_path / "none.gds")]) == 1
