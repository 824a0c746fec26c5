"""Delay against code at three corners, from the model bench's parameters."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.line import CODES, Line
from model.parameters import read_parameters

# Only the line's steps are drawn
LINE_NAMES = ("coarse_even_ps", "coarse_odd_ps", *(f"fine_ps_{index}" for index in range(1, 9)))


def main(image_path, parameter_paths):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    codes = np.arange(CODES)

    # Draw one line a corner, the corner taken from the file's first line
    for path in parameter_paths:
        with open(path) as stream:
            title = stream.readline().strip("# \n")
        corner = title.split(" at ")[-1].split(",")[0]
        line = Line.from_parameters(read_parameters(path, LINE_NAMES))
        axis.plot(codes, line.delay(codes) / 1000.0, label=corner)

    axis.set_xlabel("code (unit x 8 + weight)")
    axis.set_ylabel("delay from code 0 (ns)")
    axis.set_title("cdl delay against code, model on the measured steps (schematic)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image_path)
    print(f"plot_delay: wrote {image_path} from {len(parameter_paths)} corners")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_delay.py IMAGE.png PARAMETERS.txt...")
    main(sys.argv[1], sys.argv[2:])
