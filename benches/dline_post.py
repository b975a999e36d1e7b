#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

CODES = 8


class WindowError(Exception):
    pass


def read_windows(path):
    """Window in seconds for each trim code, from the deck's windows.dat."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not rows or rows[0] != ["code", "window_s"]:
        raise WindowError(f"{path} does not start with the header 'code window_s'")
    windows = {}
    for number, words in enumerate(rows[1:], start=2):
        try:
            code, window = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise WindowError(f"{path} line {number} is not 'code window_s'") from None
        if len(words) != 2 or not 0 <= code < CODES or code in windows:
            raise WindowError(f"{path} line {number} has a bad or repeated code")
        if not math.isfinite(window) or window <= 0:
            raise WindowError(f"{path} line {number} has no positive window")
        windows[code] = window
    if len(windows) != CODES:
        raise WindowError(f"{path} holds {len(windows)} codes, not {CODES}")
    return [windows[code] for code in range(CODES)]


def linearity(windows):
    """Mean step, and the largest deviation of one step from it in percent of the mean."""
    mean = (windows[-1] - windows[0]) / (len(windows) - 1)
    if mean <= 0:
        raise WindowError("the window does not grow from code 0 to code 7")
    steps = [later - earlier for earlier, later in zip(windows, windows[1:])]
    return mean, max(abs(step - mean) for step in steps) / mean * 100


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        windows = read_windows(folder / "windows.dat")
        step, error = linearity(windows)
    except (WindowError, OSError) as failure:
        print(f"dline_post: error: {failure}", file=sys.stderr)
        return 1
    print(f"step_ps = {step * 1e12:.2f}")
    print(f"step_error_pct = {error:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
