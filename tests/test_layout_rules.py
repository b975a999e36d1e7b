"""Known-answer tests of layout/rules.py (LU.b and wide-line spacing on IHP SG13G2)."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, METAL1, METAL2 = (1, 0), (14, 0), (8, 0), (10, 0)

# The test cases are written by the same python that runs the script, because the
# klayout module is often missing from the one that runs pytest.
WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for spec, box in json.loads(sys.argv[2]):
    top.shapes(layout.layer(*spec)).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="module")
def python():
    tried = []
    for exe in (os.environ.get("PYTHON_EXE"), sys.executable):
        if not exe or exe in tried:
            continue
        tried.append(exe)
        try:
            if subprocess.run([exe, "-c", "import klayout.db"], capture_output=True).returncode == 0:
                return exe
        except OSError:
            continue
    pytest.fail(f"no python with the klayout module (tried {', '.join(tried)}); set PYTHON_EXE to one")


def run(python, *args):
    done = subprocess.run([python, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value.split()[0])
    return done.returncode, figures, done.stdout + done.stderr


def write(python, path, shapes):
    """shapes: [(layer, (x1, y1, x2, y2) in um)]."""
    done = subprocess.run([python, "-c", WRITER, str(path), json.dumps(shapes)], capture_output=True, text=True)
    assert done.returncode == 0 and path.is_file(), done.stderr
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 0.5, y + 0.5)), (PSD, (x - 0.03, y - 0.03, x + 0.53, y + 0.53))]


def test_passing_case(python, tmp_path):
    # two Metal1 lines 0.5 um wide, 2 um side by side at 0.25 um; Metal2 at 0.25 um;
    # an N+ area whose far corner is 5.5 um from a tie
    gds = write(python, tmp_path / "pass.gds", [
        (METAL1, (0, 0, 2, 0.5)), (METAL1, (0, 0.75, 2, 1.25)),
        (METAL2, (0, 0, 2, 0.5)), (METAL2, (0, 0.75, 2, 1.25)),
        (ACTIV, (5.5, 0, 6, 0.5)), *tie(0, 0)])
    code, figures, text = run(python, gds)
    assert code == 0, text
    assert figures["Metal1_w0.3_s0.22_violations"] == 0
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(5.5, abs=0.01)


def test_wide_metal1_at_0p20_fails(python, tmp_path):
    gds = write(python, tmp_path / "m1.gds", [(METAL1, (0, 0, 2, 0.5)), (METAL1, (0, 0.7, 2, 1.2)), *tie(0, 0)])
    code, figures, text = run(python, gds)
    assert code == 1, text
    assert figures["Metal1_w0.3_s0.22_violations"] == 1
    assert "least space 0.200" in text


def test_narrow_metal1_at_0p20_passes(python, tmp_path):
    # neither line is wider than 0.3 um, so 0.20 um (above M1.b's 0.18) is legal
    gds = write(python, tmp_path / "narrow.gds", [(METAL1, (0, 0, 2, 0.3)), (METAL1, (0, 0.5, 2, 0.8)), *tie(0, 0)])
    code, figures, text = run(python, gds)
    assert code == 0, text


def test_wide_metal2_at_0p22_fails(python, tmp_path):
    gds = write(python, tmp_path / "m2.gds", [(METAL2, (0, 0, 2, 0.5)), (METAL2, (0, 0.72, 2, 1.22)), *tie(0, 0)])
    code, figures, text = run(python, gds)
    assert code == 1, text
    assert figures["Metal2_w0.39_s0.24_violations"] == 1


def test_nplus_25um_from_tie_fails(python, tmp_path):
    # the N+ area's far edge is 25 um from the tie
    gds = write(python, tmp_path / "lub.gds", [(ACTIV, (24.5, 0, 25.5, 0.5)), *tie(0, 0)])
    code, figures, text = run(python, gds)
    assert code == 1, text
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)


def test_missing_input_fails(python, tmp_path):
    code, _, text = run(python, tmp_path / "no_such.gds")
    assert code == 2, text


def test_garbled_input_fails(python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a GDS stream file, only text\n")
    code, _, text = run(python, garbled)
    assert code == 2, text


def test_column_is_clean(python):
    gds = ROOT / "build" / "layout" / "gomra_column.gds"
    assert gds.exists(), "the column is not built (make -f Makefile -f layout/layout.mk layout)"
    code, figures, text = run(python, gds)
    assert code == 0, text
