#!/usr/bin/env python3
"""Plot the DC code error of adc_dc at each corner from a sign-off run's logs."""
import argparse
import glob
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^# dc ([+-]\d+\.\d+) V record \d{15} code (\d+) ideal ([\d.]+)$")


def read(path):
    points = []
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                volt, code, ideal = float(match.group(1)), int(match.group(2)), float(match.group(3))
                points.append((volt, code - ideal))
    if len(points) != 8:
        raise SystemExit(f"{path}: found {len(points)} DC points, expected 8")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="the sign-off run's spec folder, e.g. build/signoff/wimbex/spec")
    parser.add_argument("--out", default="doc/plots/dc_error.png")
    args = parser.parse_args()
    logs = sorted(glob.glob(os.path.join(args.build, "adc_dc", "*", "command.log")))
    if not logs:
        raise SystemExit(f"no adc_dc logs under {args.build}")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    # Corners can give the same codes, so each gets its own marker size and style to stay visible.
    styles = [("o", 11, "none", "-"), ("s", 7, "none", "--"), ("x", 6, None, ":")]
    for index, path in enumerate(logs):
        corner = os.path.basename(os.path.dirname(path))
        points = read(path)
        marker, size, face, line = styles[index % len(styles)]
        axes.plot([volt for volt, _ in points], [error for _, error in points], marker=marker, markersize=size,
                  markerfacecolor=face, linestyle=line, label=corner)
    axes.axhspan(-2, 2, color="0.9", zorder=0)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code error after gain fit (LSB)")
    axes.set_ylim(-3, 3)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
