#!/usr/bin/env python3
"""Plot the residue settling through the largest P step from a run of the mdac_settle bench."""
import argparse
import glob
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from run_corner import caption  # noqa: E402

BAND = 0.0005  # the specification's settling band, a fraction of the final value
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)$")


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def waveform(path):
    times, residues = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2:
                times.append(float(fields[0]) * 1e9)
                residues.append(float(fields[1]))
    return times, residues


def find_case(folder, case):
    pattern = os.path.join(folder, "**", "mdac_settle", case, "residue_p.txt")
    found = sorted(glob.glob(pattern, recursive=True))
    if not found:
        raise SystemExit(f"no mdac_settle/{case}/residue_p.txt under {folder}")
    return os.path.dirname(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff sim or signoff run that holds mdac_settle")
    # signoff run names the folder ss_temp_-20 and signoff sim --at names it ss_temp_-20.0.
    parser.add_argument("--case", default="ss_temp_-20*", help="corner folder to draw, a glob (default ss_temp_-20*)")
    parser.add_argument("--out", default="doc/plots/residue_settling.png")
    args = parser.parse_args()

    case = find_case(args.run, args.case)
    values = figures(os.path.join(case, "run.log"))
    for name in ("settle_ns", "p1_residue_v"):
        if name not in values:
            raise SystemExit(f"{case}/run.log prints no {name}")

    times, residues = waveform(os.path.join(case, "residue_p.txt"))
    final, settle = values["p1_residue_v"], values["settle_ns"]
    errors = [max(abs(residue - final) / abs(final) * 100, 1e-5) for residue in residues]

    # PLOT
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=100,
                                          gridspec_kw={"height_ratios": [1, 1.4]})
    upper.plot(times, residues, linewidth=1)
    upper.axhline(final, color="0.5", linewidth=0.6, linestyle="--")
    upper.set_ylabel("residue (V)")

    lower.semilogy(times, errors, linewidth=1)
    lower.axhspan(1e-5, BAND * 100, color="0.9", zorder=0)
    lower.axhline(BAND * 100, color="0.4", linewidth=0.6)
    lower.text(times[-1], BAND * 100 * 1.3, f"{BAND * 100:g} % band", ha="right", va="bottom", fontsize=8)
    lower.set_ylim(1e-4, 200)
    lower.set_ylabel("error from final value (%)")
    lower.set_xlabel("time from the start of the amplify phase (ns)")

    for axes in (upper, lower):
        axes.axvline(settle, color="C3", linewidth=0.8, linestyle=":")
        axes.grid(True, linewidth=0.3)
    lower.text(settle, 30, f" {settle:.0f} ns", color="C3", fontsize=8, va="center")
    lower.set_xlim(times[0], times[-1])

    caption(figure, case, "mdac_settle")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
