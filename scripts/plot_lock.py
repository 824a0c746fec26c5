"""Lock transient plot from a loop trace."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(trace_path, image_path, title):
    times, errors, codes = [], [], []
    with open(trace_path, newline="") as stream:
        for row in csv.DictReader(stream):
            times.append(float(row["time_ns"]))
            errors.append(float(row["phase_error_ps"]))
            codes.append(int(row["code"]))
    if not times:
        sys.exit(f"plot_lock: {trace_path} holds no rows")

    # Draw phase error above and code below
    figure, (phase_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    phase_axis.plot(times, errors, ".", markersize=2)
    phase_axis.set_ylabel("fb - ref (ps)")
    phase_axis.set_title(title, fontsize=9)
    phase_axis.grid(True, alpha=0.3)
    code_axis.step(times, codes, where="post")
    code_axis.set_ylabel("code")
    code_axis.set_xlabel("time (ns)")
    code_axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_path)
    print(f"plot_lock: wrote {image_path} from {len(times)} cycles")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py TRACE.csv IMAGE.png TITLE")
    main(*sys.argv[1:])
