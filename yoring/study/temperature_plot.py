"""Plot of each cell's mean delay against temperature at tt and ss, from the study's rows."""

import argparse
import sys

from yoring.study import plot, report


def series(rows):
    """{process: {cell: [(temp, mean delay in ps)] by temperature}}."""
    found = {}
    for row in rows:
        found.setdefault(row.process, {}).setdefault(row.cell, []).append((row.temp, 1e3 * row.mean_delay_ns))
    for cells in found.values():
        for points in cells.values():
            points.sort()
            temps = [temp for temp, _ in points]
            if len(set(temps)) != len(temps):
                raise report.StudyReportError("two rows of one cell and process at one temperature")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yoring.study.temperature_plot", description=__doc__)
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("temperatures", help="the temperature rows that make corners writes")
    parser.add_argument("results", nargs="+", help="the study's JSON of the corners at 27 C")
    args = parser.parse_args(argv)
    try:
        _, rows = report.read_rows(args.temperatures)
        for path in args.results:
            rows += list(report.read_result(path)[1].values())
        found = series(rows)
    except report.StudyReportError as error:
        print(f"temperature_plot: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    processes = sorted(found, key=lambda p: (p != "tt", p))
    figure, axes = pyplot.subplots(1, len(processes), figsize=(5 * len(processes), 4.5), sharey=True, squeeze=False)
    for axis, process in zip(axes[0], processes):
        for cell, points in found[process].items():
            style = "-" if cell.startswith("dly_") else "--"
            axis.plot([t for t, _ in points], [d for _, d in points], style, marker="o", markersize=3, label=cell)
        axis.set_title(f"{process}, extracted, kit inverter in and out, 5 fF of wire")
        axis.set_xlabel("temperature (°C)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("mean delay (ps)")
    axes[0][0].legend(fontsize="small", loc="upper left")
    plot.save(figure, args.out, "yoring/study/temperature_plot.py (make corners)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
