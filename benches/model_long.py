#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "host"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from wimbex_host import DecodeError  # noqa: E402
from wimbex_host.spectrum import largest_spur, power_spectrum, sndr_db  # noqa: E402
from model_run import NAMES, read_model_parameters, write_model_parameters  # noqa: E402
from model_blocks import block_parameters  # noqa: E402
from model_sndr import CYCLES, LENGTH, SAMPLE_RATE_HZ, SEED, convert, describe, sine_volts  # noqa: E402

# The ramp runs a few LSB past both ends of the full scale, so codes 0 and 1023 collect the overrange and
# are left out of the density.
RAMP_CONVERSIONS = 24576
RAMP_START_V = -0.605
RAMP_STOP_V = 0.605
MIN_HITS = 16
LEVELS_DBFS = [-40, -30, -20, -10, -6, -3, -1, 0]


# CODE DENSITY
def linearity(codes):
    """DNL and INL (LSB) of codes 1..1022 from the hits of a linear ramp, INL with its end points at zero."""
    hits = np.bincount(np.asarray(codes), minlength=1024)[1:1023]
    if hits.mean() < MIN_HITS:
        raise ValueError(f"ramp gave {hits.mean():.1f} hits a code, fewer than {MIN_HITS}")
    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return hits, dnl, inl


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="model parameter file, in place of block runs at the signoff corner")
    parser.add_argument("--out", help="result folder (default $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--noise-off", action="store_true")
    args = parser.parse_args()

    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        parser.error("no --out and no SIGNOFF_DIR")
    os.makedirs(out, exist_ok=True)
    if args.params:
        params = read_model_parameters(args.params)
    else:
        params = block_parameters(os.path.join(out, "blocks"),
                                  os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    write_model_parameters(os.path.join(out, "model.params"), params)

    try:
        ramp = list(np.linspace(RAMP_START_V, RAMP_STOP_V, RAMP_CONVERSIONS))
        found, codes = convert(os.path.join(out, "ramp"), params, ramp, seed=args.seed, noise=not args.noise_off)
        hits, dnl, inl = linearity(codes)

        levels = []
        for index, level in enumerate(LEVELS_DBFS):
            found_level, codes_level = convert(os.path.join(out, f"level{index}"), params, sine_volts(level),
                                               seed=args.seed + 1 + index, noise=not args.noise_off)
            levels.append((level, sndr_db(codes_level, CYCLES), *largest_spur(codes_level, CYCLES),
                           found_level["beta"]))
            if level == -1:
                spectrum = power_spectrum(codes_level)
    except (DecodeError, ValueError, RuntimeError) as failure:
        print(f"model_long: {failure}", file=sys.stderr)
        return 1

    # RESULTS
    with open(os.path.join(out, "linearity.csv"), "w") as handle:
        handle.write("code,hits,dnl_lsb,inl_lsb\n")
        for index, (count, step, bend) in enumerate(zip(hits, dnl, inl), 1):
            handle.write(f"{index},{count},{step:.5f},{bend:.5f}\n")
    with open(os.path.join(out, "sndr_level.csv"), "w") as handle:
        handle.write("level_dbfs,sndr_db,spur_bin,spur_dbc,beta\n")
        for level, sndr, spur_bin, spur_dbc, beta in levels:
            handle.write(f"{level},{sndr:.3f},{spur_bin},{spur_dbc:.2f},{beta:.6f}\n")
    # Full scale is a sine of 512 codes amplitude.
    with open(os.path.join(out, "spectrum.csv"), "w") as handle:
        handle.write("bin,frequency_hz,power_dbfs\n")
        for index, power in enumerate(spectrum):
            level = 10 * np.log10(max(power, 1e-30) / (512 ** 2 / 2))
            handle.write(f"{index},{index * SAMPLE_RATE_HZ / LENGTH:.2f},{level:.3f}\n")

    missing = int(np.sum(hits == 0))
    summary = describe(params) if "terms" in params else [f"# parameter {name} {params[name]:.6g}" for name in NAMES]
    summary += [f"# ramp {RAMP_CONVERSIONS} conversions from {RAMP_START_V} to {RAMP_STOP_V} V, "
                f"{hits.min()} to {hits.max()} hits a code, beta {found['beta']:.5f}, seed {args.seed}, "
                f"noise {'off' if args.noise_off else 'on'}",
                f"# sine bin {CYCLES} of {LENGTH}, {CYCLES * SAMPLE_RATE_HZ / LENGTH:.1f} Hz"]
    summary += [f"# level {level:+d} dBFS sndr {sndr:.2f} dB, largest spur bin {spur_bin} at {spur_dbc:.1f} dBc"
                for level, sndr, spur_bin, spur_dbc, _ in levels]
    summary += [f"dnl_lsb = {np.abs(dnl).max():.3f}",
                f"inl_lsb = {np.abs(inl).max():.3f}",
                f"missing_codes = {missing}",
                f"sndr_db = {dict((level, sndr) for level, sndr, *_ in levels)[-1]:.3f}"]
    with open(os.path.join(out, "summary.txt"), "w") as handle:
        handle.write("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
