#!/usr/bin/env python3
"""Plot the OTA's differential loop gain in the T, H and P networks from a run of the ota_loop bench."""
import argparse
import glob
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from run_corner import caption  # noqa: E402

NETWORKS = [("t", "T"), ("h", "H"), ("p", "P")]
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)$")


def network_figures(path):
    """Figures printed under each 'network NAME' line of run.log."""
    networks, current = {}, None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("network "):
                current = networks.setdefault(line.split()[1], {})
                continue
            match = FIGURE.match(line)
            if match and current is not None:
                current[match.group(1)] = float(match.group(2))
    return networks


def loop_gain(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    columns = dict(zip(names, zip(*rows)))
    return columns["frequency"], columns["dm_db"], columns["dm_ph"]


def read_case(case):
    networks = network_figures(os.path.join(case, "run.log"))
    missing = [name for name, _ in NETWORKS if "dm_pm_deg" not in networks.get(name, {})]
    if missing:
        raise SystemExit(f"{case}/run.log prints no phase margin for network {', '.join(missing)}")
    return networks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff sim or signoff run that holds ota_loop at one or more corners")
    parser.add_argument("--case", help="corner folder to draw, in place of the one with the lowest margin")
    parser.add_argument("--out", default="doc/plots/loop_gain.png")
    args = parser.parse_args()

    # WORST CASE
    # Every corner folder with the written loop gains is read, and the one with the lowest phase margin of the
    # three networks is drawn.
    cases = sorted(os.path.dirname(path) for path in
                   glob.glob(os.path.join(args.run, "**", "ota_loop", "*", "loop_t.txt"), recursive=True))
    if not cases:
        raise SystemExit(f"no ota_loop/*/loop_t.txt under {args.run}")
    margins = {case: min(read_case(case)[name]["dm_pm_deg"] for name, _ in NETWORKS) for case in cases}
    for case in cases:
        print(f"{os.path.basename(case)}: lowest phase margin of T, H and P {margins[case]:.1f} deg")
    case = min(cases, key=margins.get)
    if args.case:
        chosen = [path for path in cases if os.path.basename(path) == args.case]
        if not chosen:
            raise SystemExit(f"no ota_loop/{args.case} with loop gains under {args.run}")
        case = chosen[0]
    networks = read_case(case)

    # PLOT
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.4), dpi=100)
    for index, (name, label) in enumerate(NETWORKS):
        frequency, magnitude, phase = loop_gain(os.path.join(case, f"loop_{name}.txt"))
        unity = networks[name]["dm_ugf_mhz"] * 1e6
        margin = networks[name]["dm_pm_deg"]
        color = f"C{index}"
        upper.semilogx(frequency, magnitude, color=color, linewidth=1,
                       label=f"{label}: {unity / 1e6:.1f} MHz, {margin:.0f}°")
        lower.semilogx(frequency, phase, color=color, linewidth=1)
        upper.plot([unity], [0], marker="o", markersize=4, color=color)
        lower.plot([unity, unity], [-180, margin - 180], color=color, linewidth=1.5, alpha=0.6)
        lower.plot([unity], [margin - 180], marker="o", markersize=4, color=color)
        for axes in (upper, lower):
            axes.axvline(unity, color=color, linewidth=0.5, linestyle=":")

    upper.axhline(0, color="0.4", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=7, title="unity gain, phase margin", title_fontsize=7, loc="lower left")
    lower.axhline(-180, color="0.4", linewidth=0.6)
    lower.set_ylabel("phase (°)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_yticks(range(-360, 1, 90))
    lower.set_ylim(-370, 10)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)

    caption(figure, case, "ota_loop")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
