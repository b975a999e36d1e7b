import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import dline_post as post  # noqa: E402


def write(folder, windows):
    lines = ["code window_s"] + [f"{code} {window:.6e}" for code, window in enumerate(windows)]
    (folder / "windows.dat").write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS

def test_straight_line_has_no_error(tmp_path, capsys):
    write(tmp_path, [200e-12 + 20e-12 * code for code in range(8)])
    assert post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "step_ps = 20.00" in out
    assert "step_error_pct = 0.00" in out


def test_one_long_step():
    # steps 20 except one of 34: mean 22, worst 12 from it, 54.5 %
    windows = [100.0]
    for step in [20, 20, 20, 34, 20, 20, 20]:
        windows.append(windows[-1] + step)
    step, error = post.linearity(windows)
    assert step == pytest.approx(22.0)
    assert error == pytest.approx(12 / 22 * 100)


@pytest.mark.parametrize("where", [0, 6])
def test_short_step_is_found_at_either_end(where):
    steps = [10.0] * 7
    steps[where] = 3.0
    windows = [50.0]
    for step in steps:
        windows.append(windows[-1] + step)
    mean = sum(steps) / 7
    assert post.linearity(windows)[1] == pytest.approx((mean - 3.0) / mean * 100)


def test_falling_line_fails():
    with pytest.raises(post.WindowError):
        post.linearity([300.0 - 10 * code for code in range(8)])


# BROKEN INPUTS

def test_missing_file_fails(tmp_path):
    assert post.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["dline_garbled", "dline_short"])
def test_garbled_or_short_file_fails(case):
    assert post.main([str(CASES / case)]) == 1


def test_repeated_code_fails(tmp_path):
    (tmp_path / "windows.dat").write_text("code window_s\n" + "".join(f"0 {1e-10 * (k + 1)}\n" for k in range(8)))
    with pytest.raises(post.WindowError):
        post.read_windows(tmp_path / "windows.dat")


def test_missing_header_fails(tmp_path):
    (tmp_path / "windows.dat").write_text("".join(f"{k} {1e-10 * (k + 1)}\n" for k in range(8)))
    with pytest.raises(post.WindowError):
        post.read_windows(tmp_path / "windows.dat")
