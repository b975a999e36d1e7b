import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))
import sizing  # noqa: E402

# Round figures, not the kit's, so that the answers can be checked by hand
PARAMS = sizing.Parameters(vdd=1.2, vtn=0.4, vtp=0.4, vdsatn=0.3, vdsatp=0.5, mobility_ratio=0.5)
CORNER = {"SIGNOFF_CORNER": "tt_1v20_27", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}


def read_balance(dv, cr, p):
    """Access current less pull-down current in the read, in units of k' of the access."""
    access = (p.vdd - dv - p.vtn) * p.vdsatn - p.vdsatn ** 2 / 2
    pulldown = cr * ((p.vdd - p.vtn) * dv - dv ** 2 / 2)
    return access - pulldown


def write_balance(vq, pr, p):
    """Access current less pull-up current in the write, in units of k' of the access."""
    access = (p.vdd - p.vtn) * vq - vq ** 2 / 2
    pullup = p.mobility_ratio * pr * ((p.vdd - p.vtp) * p.vdsatp - p.vdsatp ** 2 / 2)
    return access - pullup


# EQUATIONS

def test_read_rise_known_answer():
    # (0.3 + 2 * 0.8 - sqrt(0.09 * 3 + 4 * 0.64)) / 2
    assert sizing.read_rise(2.0, PARAMS) == pytest.approx(0.108870, abs=1e-6)


def test_write_level_known_answer():
    # 0.8 - sqrt(0.64 - 2 * 0.5 * 1 * (0.8 * 0.5 - 0.125))
    assert sizing.write_level(1.0, PARAMS) == pytest.approx(0.195848, abs=1e-6)


@pytest.mark.parametrize("cr", [0.5, 1.2, 2.0, 4.0])
def test_read_rise_balances_the_currents(cr):
    assert read_balance(sizing.read_rise(cr, PARAMS), cr, PARAMS) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("pr", [0.3, 1.0, 1.8])
def test_write_level_balances_the_currents(pr):
    assert write_balance(sizing.write_level(pr, PARAMS), pr, PARAMS) == pytest.approx(0.0, abs=1e-12)


def test_stronger_pulldown_lowers_the_rise_and_stronger_pullup_raises_the_level():
    assert sizing.read_rise(3.0, PARAMS) < sizing.read_rise(1.5, PARAMS)
    assert sizing.write_level(1.5, PARAMS) > sizing.write_level(0.5, PARAMS)


def test_pullup_too_strong_to_write_fails():
    with pytest.raises(sizing.SizingError, match="too strong"):
        sizing.write_level(5.0, PARAMS)


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan])
def test_nonsense_ratio_fails(ratio):
    with pytest.raises(sizing.SizingError, match="must be positive"):
        sizing.read_rise(ratio, PARAMS)
    with pytest.raises(sizing.SizingError, match="must be positive"):
        sizing.write_level(ratio, PARAMS)


# RATIOS FROM THE NETLIST

def test_ratios_of_a_drawn_cell():
    read, write = sizing.bench_cell(sizing.read_cell(CASES / "sizing_bitcell.spice"))
    assert sizing.cell_ratio(read.pulldown, read.access) == pytest.approx(2.0)
    assert sizing.pullup_ratio(write.pullup, write.access) == pytest.approx(0.325)


def test_swapped_pulldown_and_access_are_caught():
    read, write = sizing.bench_cell(sizing.read_cell(CASES / "sizing_swapped.spice"))
    assert sizing.cell_ratio(read.pulldown, read.access) == pytest.approx(0.5)
    assert sizing.pullup_ratio(write.pullup, write.access) == pytest.approx(0.1625)


def test_ratios_are_not_inverted():
    pulldown, access, pullup = sizing.Device(0.35, 0.13), sizing.Device(0.15, 0.13), sizing.Device(0.15, 0.25)
    assert sizing.cell_ratio(pulldown, access) == pytest.approx(0.35 / 0.15)
    assert sizing.pullup_ratio(pullup, access) == pytest.approx(0.52)


# EXTRACTION

def test_square_law_device_gives_back_its_parameters():
    vt, k_prime, vdsat, ratio, vdd, vds = 0.45, 200e-6, 0.3, 2.0, 1.2, sizing.VDS_LINEAR
    vgs = [vdd * k / 240 for k in range(241)]
    linear = [k_prime * ratio * max(0.0, (v - vt) * vds - vds ** 2 / 2) for v in vgs]
    saturated = k_prime * ratio * ((vdd - vt) * vdsat - vdsat ** 2 / 2)
    assert sizing.device_parameters(vdd, vgs, linear, saturated, ratio) == pytest.approx((vt, k_prime, vdsat), rel=1e-6)


def test_kit_extraction_at_typical():
    cell = sizing.Cell(sizing.Device(0.35, 0.13), sizing.Device(0.15, 0.13), sizing.Device(0.15, 0.25))
    params = sizing.extract("tt", 1.2, 27, cell)
    assert 0.3 < params.vtn < 0.7
    assert 0.3 < params.vtp < 0.7
    assert 0.1 < params.mobility_ratio < 0.6


# BAD INPUT

@pytest.mark.parametrize("width, length, message", [
    (0.1, 0.13, "below the kit minimum"),
    (0.15, 0.1, "below the kit minimum"),
    (-0.2, 0.13, "must be positive"),
    (0.0, 0.13, "must be positive"),
])
def test_nonsense_size_fails(width, length, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Device(width, length)


@pytest.mark.parametrize("name, message", [
    ("sizing_negative.spice", "must be positive"),
    ("sizing_narrow.spice", "below the kit minimum"),
    ("sizing_absent.spice", "missing"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_cell(CASES / name)


def test_garbled_size_fails():
    with pytest.raises(sizing.SizingError, match="can't be read"):
        sizing.parse_size("0.15um")


# RATIO BENCH

def fixed_extraction(process, vdd, temp, cell):
    return PARAMS


def test_bench_prints_equation_and_simulation(monkeypatch, capsys):
    monkeypatch.setattr(sizing, "extract", fixed_extraction)
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "sizing_run"))
    assert sizing.main(["--bench"]) == 0
    printed = capsys.readouterr().out
    assert "dv_read_mv = 145" in printed
    assert "vq_write_mv = 65.45" in printed
    assert "cell_ratio = 2\n" in printed
    assert "pullup_ratio = 0.325" in printed
    # CR 2 reads a rise of 108.9 mV, 24.9% under the 145.0 mV of the deck
    assert "dv_read_eq_mv = 108.9" in printed
    assert "dv_read_error_pct = -24.9" in printed


@pytest.mark.parametrize("folder, message", [
    ("sizing_unfinished", "did not finish"),
    ("sizing_garbled", "not a number"),
    ("sizing_absent", "missing"),
])
def test_bench_with_bad_run_fails(folder, message, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "extract", fixed_extraction)
    for name, value in CORNER.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / folder))
    assert sizing.main(["--bench"]) == 1
    assert message in capsys.readouterr().err


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sizing.main(["--bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
