#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the run folders of single benches."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import macro_post  # noqa: E402
import snm_post  # noqa: E402

SIZE = (6, 4)   # inches at 100 dpi
READ_START, READ_STOP = 69.8e-9, 74.0e-9   # the read of word 0, CLK rising at 70 ns
COLUMN = 0


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def butterfly(folder, out):
    """Read and hold transfer curves of the bitcell, Q against QB."""
    plot = pyplot()
    figure, axes = plot.subplots(figsize=SIZE, dpi=100)
    for condition, style in (("read", "-"), ("hold", "--")):
        forced_q = snm_post.read_curve(folder / f"{condition}_q.dat")
        forced_qb = snm_post.read_curve(folder / f"{condition}_qb.dat")
        margin = snm_post.snm(forced_q, forced_qb) * 1e3
        line, = axes.plot([q for q, _ in forced_q], [qb for _, qb in forced_q], style,
                          label=f"{condition}, SNM {margin:.2f} mV")
        axes.plot([q for q, _ in forced_qb], [qb for _, qb in forced_qb], style, color=line.get_color())
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("V(QB) (V)")
    axes.set_aspect("equal")
    axes.grid(True)
    axes.legend(fontsize="small", loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plot.close(figure)


def window(time, values):
    pairs = [(t * 1e9, v) for t, v in zip(time, values) if READ_START <= t <= READ_STOP]
    if len(pairs) < 2:
        raise macro_post.MeasureError("the waveform holds no read of word 0")
    return [t for t, _ in pairs], [v for _, v in pairs]


def read_waveform(folder, out):
    """One read at the pins, the wordlines and SAE, and one column's bitlines and sense nodes."""
    table = macro_post.read_table(folder / "read.dat")
    time = macro_post.vector(table, "time")
    column = f"xcore.xarr.xcol{COLUMN}"
    panels = [
        ([("CLK", "clk"), ("WL0", "xcore.wl0"), ("DWL", "xcore.dwl"), ("SAE", "xcore.sae")], "center right"),
        ([("BL", f"{column}.bl"), ("BLB", f"{column}.blb"), ("SO", f"{column}.so"), ("SOB", f"{column}.sob")],
         "lower left"),
        ([(f"DOUT{COLUMN}", f"dout{COLUMN}")], "upper left"),
    ]
    plot = pyplot()
    figure, axes = plot.subplots(len(panels), 1, sharex=True, figsize=SIZE, dpi=100,
                                 gridspec_kw={"height_ratios": [3, 3, 1.5]})
    for panel, (signals, corner) in zip(axes, panels):
        for label, name in signals:
            panel.plot(*window(time, macro_post.vector(table, name)), label=label, linewidth=1)
        panel.set_ylabel("V")
        panel.grid(True)
        panel.legend(fontsize="x-small", loc=corner, ncol=2)
    axes[-1].set_xlim(READ_START * 1e9, READ_STOP * 1e9)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out)
    plot.close(figure)


PLOTS = {"butterfly": butterfly, "read": read_waveform}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("folder", type=pathlib.Path, help="the bench's run folder")
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](args.folder, args.out)
    except (snm_post.ButterflyError, macro_post.MeasureError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
