import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "rtl" / "gomra_seq_cosim.so"

# Clock rises at 10 ns and every 20 ns after. Reset is released at 25 ns,
# pulsed low from 54 to 57 ns in a write (CLK high), and held low from 76 ns
# in a read (CLK high) until 101 ns, across the rising edge at 90 ns.
DECK = """sequencer reset with CLK high
vclk clk 0 pulse(0 1.2 10n 100p 100p 9.9n 20n)
vrst_n rst_n 0 pwl(0 0 25n 0 25.1n 1.2 54n 1.2 54.1n 0 57n 0 57.1n 1.2
+ 76n 1.2 76.1n 0 101n 0 101.1n 1.2)
ven en 0 1.2
vwe we 0 pwl(0 1.2 61n 1.2 61.1n 0)
vaddr3 addr3 0 0
vaddr2 addr2 0 pwl(0 1.2 41n 1.2 41.1n 0)
vaddr1 addr1 0 pwl(0 0 41n 0 41.1n 1.2)
vaddr0 addr0 0 pwl(0 1.2 41n 1.2 41.1n 0 61n 0 61.1n 1.2)
vlow low 0 0

ain [clk rst_n en we addr3 addr2 addr1 addr0
+ low low low low low low low low low low low low low low low low]
+ [d_clk d_rst_n d_en d_we d_a3 d_a2 d_a1 d_a0
+ d_i15 d_i14 d_i13 d_i12 d_i11 d_i10 d_i9 d_i8
+ d_i7 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

aseq [d_clk d_rst_n d_en d_we d_a3 d_a2 d_a1 d_a0
+ d_i15 d_i14 d_i13 d_i12 d_i11 d_i10 d_i9 d_i8
+ d_i7 d_i6 d_i5 d_i4 d_i3 d_i2 d_i1 d_i0]
+ [q_a3 q_a2 q_a1 q_a0
+ q_d15 q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8
+ q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
+ q_pch_n q_wlen q_wden q_sen] sequencer
.model sequencer d_cosim simulation="{library}" delay=10p

aout [q_a3 q_a2 q_a1 q_a0 q_pch_n q_wlen q_wden q_sen]
+ [a_q3 a_q2 a_q1 a_q0 pch_n wlen wden sen] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

benable enable_code 0 v = 8*(v(pch_n) > 0.6) + 4*(v(wlen) > 0.6) + 2*(v(wden) > 0.6) + (v(sen) > 0.6)
baddr addr_code 0 v = 8*(v(a_q3) > 0.6) + 4*(v(a_q2) > 0.6) + 2*(v(a_q1) > 0.6) + (v(a_q0) > 0.6)

.tran 10p 120n
{measures}
.end
"""

# Enable codes are 8*PCH_N + 4*WLEN + 2*WDEN + SEN: 14 in a write, 13 in a read.
SAMPLES = {
    35: (14, 5),   # write
    53: (14, 2),   # write, before the reset pulse
    54.5: (0, 2),  # reset fell with CLK high: enables off, address held
    59: (0, 2),    # released with CLK high: enables stay off
    75: (13, 3),   # read
    76.5: (0, 3),  # reset fell in the read
    95: (0, 0),    # rising edge in reset clears the address
    115: (13, 3),  # first read after release in the low phase
}


def measure_lines():
    lines = []
    for time in SAMPLES:
        tag = str(time).replace(".", "p")
        lines.append(f".meas tran enable_{tag} find v(enable_code) at={time}n")
        lines.append(f".meas tran addr_{tag} find v(addr_code) at={time}n")
    for name in ("wlen", "wden", "pch_n"):
        lines.append(
            f".meas tran {name}_write_drop trig v(rst_n) val=0.6 fall=1 td=50n"
            f" targ v({name}) val=0.6 fall=1 td=53n"
        )
    lines.append(
        ".meas tran sen_read_drop trig v(rst_n) val=0.6 fall=1 td=70n"
        " targ v(sen) val=0.6 fall=1 td=75n"
    )
    return "\n".join(lines)


def parse_figures(text):
    figures = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE):
        figures[match.group(1).lower()] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not LIBRARY.exists():
        pytest.skip("build/rtl/gomra_seq_cosim.so is not built (make rtl)")
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    folder = tmp_path_factory.mktemp("seq_cosim")
    deck = folder / "reset.sp"
    deck.write_text(DECK.format(library=LIBRARY, measures=measure_lines()))
    run = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder,
        capture_output=True, text=True, timeout=120,
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "failed to load" not in output, output
    return parse_figures(output)


def figure(figures, name):
    assert name in figures, f"measure {name} missing from the ngspice output"
    return figures[name]


@pytest.mark.parametrize("time", list(SAMPLES))
def test_enable_levels(figures, time):
    tag = str(time).replace(".", "p")
    assert figure(figures, f"enable_{tag}") == pytest.approx(SAMPLES[time][0], abs=0.1)


@pytest.mark.parametrize("time", list(SAMPLES))
def test_address_register(figures, time):
    tag = str(time).replace(".", "p")
    assert figure(figures, f"addr_{tag}") == pytest.approx(SAMPLES[time][1], abs=0.1)


@pytest.mark.parametrize("name", ["wlen", "wden", "pch_n"])
def test_write_enables_follow_reset_at_once(figures, name):
    # Input bridge, model and output bridge add 10 ps, 10 ps and half of 100 ps.
    delay = figure(figures, f"{name}_write_drop")
    assert 0 < delay < 200e-12


def test_sense_enable_follows_reset_at_once(figures):
    delay = figure(figures, "sen_read_drop")
    assert 0 < delay < 200e-12


def test_parse_figures_reads_measures():
    text = "wlen_write_drop     =  7.012e-11 targ=  5.40e-08\nnoise line\nADDR_35 = 5.0\n"
    assert parse_figures(text) == {"wlen_write_drop": 7.012e-11, "addr_35": 5.0}


def test_missing_measure_fails():
    with pytest.raises(AssertionError, match="missing"):
        figure({"addr_35": 5.0}, "enable_35")
