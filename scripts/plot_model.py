#!/usr/bin/env python3
import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6, 3.5)
DPI = 100


def read(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: run benches/model_long.py first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def plot_spectrum(folder, out):
    rows = read(folder, "spectrum.csv")[1:]
    frequency = [float(row["frequency_hz"]) / 1e3 for row in rows]
    power = [float(row["power_dbfs"]) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(frequency, power, linewidth=0.5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, frequency[-1])
    axes.set_ylim(-140, 5)
    level = next(row for row in read(folder, "sndr_level.csv") if float(row["level_dbfs"]) == -1)
    axes.set_title(f"-1 dBFS: SNDR {float(level['sndr_db']):.2f} dB, largest spur {float(level['spur_dbc']):.1f} dBc",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_spectrum.png"))
    plt.close(figure)


def plot_linearity(folder, out):
    rows = read(folder, "linearity.csv")
    codes = [int(row["code"]) for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.plot(codes, [float(row["dnl_lsb"]) for row in rows], linewidth=0.5)
    lower.plot(codes, [float(row["inl_lsb"]) for row in rows], linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.set_ylim(-1, 1)
        axes.grid(True, linewidth=0.3)
    lower.set_xlim(0, 1023)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_linearity.png"))
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Spectrum at -1 dBFS and INL and DNL of the model's long records.")
    parser.add_argument("folder", help="the result folder of benches/model_long.py")
    parser.add_argument("--out", help="folder for the PNG files (default: the result folder)")
    args = parser.parse_args()
    out = args.out or args.folder
    os.makedirs(out, exist_ok=True)
    plot_spectrum(args.folder, out)
    plot_linearity(args.folder, out)


if __name__ == "__main__":
    main()
