"""Added jitter by source, from the jitter bench's printout."""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(log_path, image_path, title):
    with open(log_path) as stream:
        text = stream.read()
    sources = re.findall(r"^rise_([a-z0-9]+)_ps = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    total = re.search(r"^rms_rise_ps = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if not sources or total is None:
        sys.exit(f"plot_jitter: {log_path} holds no jitter by source")

    # Draw each source's rms share of a rising edge, largest first
    sources.sort(key=lambda pair: -float(pair[1]))
    names = [name for name, _ in sources]
    values = [float(value) for _, value in sources]
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.barh(names[::-1], values[::-1])
    axis.set_xlabel("rms jitter, 10 kHz to 400 MHz (ps)")
    axis.set_title(f"{title}: {float(total.group(1)):.2f} ps rms in quadrature (estimate)", fontsize=9)
    axis.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_path)
    print(f"plot_jitter: wrote {image_path} from {len(names)} sources")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_jitter.py LOG IMAGE.png TITLE")
    main(*sys.argv[1:])
