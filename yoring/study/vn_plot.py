"""Plot of mean delay against VN from the sweeps that python3 -m yoring.study.vn_sweep --corner wrote."""

import argparse
import csv
import sys

from yoring.study import plot


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.vn_plot", description=__doc__)
    parser.add_argument("--cell", default="dly_nvc_1")
    parser.add_argument("--gated", type=float, default=0.65, help="lowest VN that sign-off holds, in V")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("sweeps", nargs="+", help="CORNER=CSV")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for item in args.sweeps:
        corner, _, path = item.partition("=")
        rows = list(csv.DictReader(open(path)))
        if not rows:
            print(f"vn_plot: {path} holds no point", file=sys.stderr)
            return 1
        axes.semilogy([float(row["vn_v"]) for row in rows], [1000 * float(row["mean_ns"]) for row in rows],
                      marker=".", label=corner)
    axes.axvline(args.gated, color="grey", linestyle=":", label=f"lowest gated VN, {args.gated} V")
    axes.set_xlabel("VN (V)")
    axes.set_ylabel("mean delay (ps)")
    axes.set_title(f"{args.cell}, extracted, 0.02 ns input slew into 5 fF")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    plot.save(figure, args.out, "yoring/study/vn_plot.py (make vn-study)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
